v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: a unit copy of i_b charges vint into the base capacitor, rst discharges it} -60 -500 0 0 0.3 0.3 {}
T {unit copy mirror, 30/3 nf 2:
same device as the copy into r, a = 1} 210 -330 0 0 0.2 0.2 {}
T {unit copy cascode, 30/0.5 nf 2} 210 -230 0 0 0.2 0.2 {}
T {base capacitor: 24 mim units 1x1 um (top plate c0 on vint), the same unit cell as ctrim (dr2)
24 units: with the extracted wiring on vint and r's lsb 670 ohm, 31.9 mhz at mid codes with i_b near 45 ua;
a larger base narrows the array's reach at the fast die} 300 -180 0 0 0.2 0.2 {}
T {reset, W/L 10/0.15 nf 2 (shared drain on vint): ~100 ohm,
1 V to 10 mV in 0.6 ns at code 512 (1.2 ns at 2 pF, slow);
holds 5 mV at I_B; injects ~6 fC} 210 205 0 0 0.2 0.2 {}
N -60 -400 120 -400 {lab=vdd}
N -60 320 1880 320 {lab=vss}
N 120 -400 120 -330 {lab=vdd}
N 40 -300 80 -300 {lab=vbp}
N 120 -270 120 -230 {lab=vc}
N 40 -200 80 -200 {lab=vbpc}
N 120 -170 120 200 {lab=vint}
N 40 230 80 230 {lab=rst}
N 120 260 120 320 {lab=vss}
N 120 -120 1900 -120 {lab=vint}
N 240 -120 240 40 {lab=vint}
N 240 40 1840 40 {lab=vint}
N 300 0 1880 0 {lab=vss}
N 300 160 1880 160 {lab=vss}
N 1880 0 1880 320 {lab=vss}
N 300 -120 300 -90 {lab=vint}
N 300 -30 300 0 {lab=vss}
N 440 -120 440 -90 {lab=vint}
N 440 -30 440 0 {lab=vss}
N 580 -120 580 -90 {lab=vint}
N 580 -30 580 0 {lab=vss}
N 720 -120 720 -90 {lab=vint}
N 720 -30 720 0 {lab=vss}
N 860 -120 860 -90 {lab=vint}
N 860 -30 860 0 {lab=vss}
N 1000 -120 1000 -90 {lab=vint}
N 1000 -30 1000 0 {lab=vss}
N 1140 -120 1140 -90 {lab=vint}
N 1140 -30 1140 0 {lab=vss}
N 1280 -120 1280 -90 {lab=vint}
N 1280 -30 1280 0 {lab=vss}
N 1420 -120 1420 -90 {lab=vint}
N 1420 -30 1420 0 {lab=vss}
N 1560 -120 1560 -90 {lab=vint}
N 1560 -30 1560 0 {lab=vss}
N 1700 -120 1700 -90 {lab=vint}
N 1700 -30 1700 0 {lab=vss}
N 1840 -120 1840 -90 {lab=vint}
N 1840 -30 1840 0 {lab=vss}
N 300 40 300 70 {lab=vint}
N 300 130 300 160 {lab=vss}
N 440 40 440 70 {lab=vint}
N 440 130 440 160 {lab=vss}
N 580 40 580 70 {lab=vint}
N 580 130 580 160 {lab=vss}
N 720 40 720 70 {lab=vint}
N 720 130 720 160 {lab=vss}
N 860 40 860 70 {lab=vint}
N 860 130 860 160 {lab=vss}
N 1000 40 1000 70 {lab=vint}
N 1000 130 1000 160 {lab=vss}
N 1140 40 1140 70 {lab=vint}
N 1140 130 1140 160 {lab=vss}
N 1280 40 1280 70 {lab=vint}
N 1280 130 1280 160 {lab=vss}
N 1420 40 1420 70 {lab=vint}
N 1420 130 1420 160 {lab=vss}
N 1560 40 1560 70 {lab=vint}
N 1560 130 1560 160 {lab=vss}
N 1700 40 1700 70 {lab=vint}
N 1700 130 1700 160 {lab=vss}
N 1840 40 1840 70 {lab=vint}
N 1840 130 1840 160 {lab=vss}
C {devices/iopin.sym} -60 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 320 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -300 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 40 -200 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} 40 230 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} 1900 -120 0 0 {name=p6 lab=vint}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MP1
W=30
L=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 120 -250 0 0 {name=l2 sig_type=std_logic lab=vc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=MP2
W=30
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 230 0 0 {name=MN1
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 230 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 0 0 {name=C1 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -60 0 0 {name=C2 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -60 0 0 {name=C3 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -60 0 0 {name=C4 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -60 0 0 {name=C5 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -60 0 0 {name=C6 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -60 0 0 {name=C7 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -60 0 0 {name=C8 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -60 0 0 {name=C9 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -60 0 0 {name=C10 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -60 0 0 {name=C11 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -60 0 0 {name=C12 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C13 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 100 0 0 {name=C14 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 100 0 0 {name=C15 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=C16 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 100 0 0 {name=C17 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C18 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 100 0 0 {name=C19 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=C20 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 100 0 0 {name=C21 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 100 0 0 {name=C22 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C23 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 100 0 0 {name=C24 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
