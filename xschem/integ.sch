v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/integ.py: edit the script, not this file} -600 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} -600 240 0 0 {name=p6 lab=vint}
T {unit copy mirror, 30/3 nf 2: same device as the copy into r, a = 1} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=MP1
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit copy cascode, 30/0.5 nf 2} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 270 0 0 {name=MP2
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
C {devices/lab_pin.sym} -20 270 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 300 0 1 {name=l6 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 20 240 0 1 {name=l7 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {reset, W/L 10/0.15 nf 2 (shared drain on vint): ~100 ohm, 1 V to 10 mV in 0.6 ns at code 512 (1.2 ns at 2 pF, slow); holds 5 mV at I_B; injects ~6 fC} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=MN1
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
C {devices/lab_pin.sym} -20 490 0 0 {name=l9 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 460 0 1 {name=l10 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 20 520 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 490 0 1 {name=l12 sig_type=std_logic lab=vss}
T {base capacitor: 24 mim units 1x1 um (top plate c0 on vint), the same unit cell as ctrim (dr2)} 0 660 0 0 0.2 0.2 {}
T {24 units: with the extracted wiring on vint, 32 mhz at mid codes with i_b near 49 ua} 0 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 770 0 0 {name=C1
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 740 0 1 {name=l13 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 0 800 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 770 0 0 {name=C2
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 60 740 0 1 {name=l15 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 60 800 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 770 0 0 {name=C3
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 740 0 1 {name=l17 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 120 800 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 770 0 0 {name=C4
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 740 0 1 {name=l19 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 180 800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 770 0 0 {name=C5
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 740 0 1 {name=l21 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 240 800 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 770 0 0 {name=C6
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 740 0 1 {name=l23 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 300 800 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 770 0 0 {name=C7
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 740 0 1 {name=l25 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 360 800 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 770 0 0 {name=C8
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 740 0 1 {name=l27 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 420 800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 770 0 0 {name=C9
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 740 0 1 {name=l29 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 480 800 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 770 0 0 {name=C10
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 740 0 1 {name=l31 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 540 800 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 770 0 0 {name=C11
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 740 0 1 {name=l33 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 800 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 770 0 0 {name=C12
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 740 0 1 {name=l35 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 660 800 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 770 0 0 {name=C13
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 740 0 1 {name=l37 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 720 800 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 770 0 0 {name=C14
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 740 0 1 {name=l39 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 780 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 770 0 0 {name=C15
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 740 0 1 {name=l41 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 840 800 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 770 0 0 {name=C16
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 740 0 1 {name=l43 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 900 800 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 770 0 0 {name=C17
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 740 0 1 {name=l45 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 960 800 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 770 0 0 {name=C18
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l47 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 770 0 0 {name=C19
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 740 0 1 {name=l49 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 770 0 0 {name=C20
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 740 0 1 {name=l51 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 870 0 0 {name=C21
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 840 0 1 {name=l53 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 0 900 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 870 0 0 {name=C22
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 60 840 0 1 {name=l55 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 60 900 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 870 0 0 {name=C23
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 840 0 1 {name=l57 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 120 900 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 870 0 0 {name=C24
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 840 0 1 {name=l59 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 180 900 0 1 {name=l60 sig_type=std_logic lab=vss}
