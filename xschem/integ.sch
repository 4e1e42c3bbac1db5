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
T {base capacitor: 60 mim units 1x1 um (top plate c0 on vint), the same unit cell as ctrim (dr2)} 0 660 0 0 0.2 0.2 {}
T {60 units: c(0)/c(512) = 0.34 at typical with the off-switch residuals and vint parasitics (120 without them)} 0 690 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 870 0 0 {name=C25
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 840 0 1 {name=l61 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 240 900 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 870 0 0 {name=C26
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 840 0 1 {name=l63 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 300 900 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 870 0 0 {name=C27
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 840 0 1 {name=l65 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 360 900 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 870 0 0 {name=C28
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 840 0 1 {name=l67 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 420 900 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 870 0 0 {name=C29
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 840 0 1 {name=l69 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 480 900 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 870 0 0 {name=C30
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 840 0 1 {name=l71 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 540 900 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 870 0 0 {name=C31
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 840 0 1 {name=l73 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 900 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 870 0 0 {name=C32
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 840 0 1 {name=l75 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 660 900 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 870 0 0 {name=C33
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 840 0 1 {name=l77 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 720 900 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 870 0 0 {name=C34
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 840 0 1 {name=l79 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 780 900 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 870 0 0 {name=C35
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 840 0 1 {name=l81 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 840 900 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 870 0 0 {name=C36
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 840 0 1 {name=l83 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 900 900 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 870 0 0 {name=C37
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 840 0 1 {name=l85 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 960 900 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 870 0 0 {name=C38
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l87 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 870 0 0 {name=C39
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 840 0 1 {name=l89 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 870 0 0 {name=C40
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 840 0 1 {name=l91 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 970 0 0 {name=C41
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 940 0 1 {name=l93 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 0 1000 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 970 0 0 {name=C42
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 60 940 0 1 {name=l95 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 970 0 0 {name=C43
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 940 0 1 {name=l97 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 970 0 0 {name=C44
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 940 0 1 {name=l99 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 180 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 970 0 0 {name=C45
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 940 0 1 {name=l101 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 970 0 0 {name=C46
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 940 0 1 {name=l103 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 970 0 0 {name=C47
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 940 0 1 {name=l105 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 970 0 0 {name=C48
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 940 0 1 {name=l107 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 970 0 0 {name=C49
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 940 0 1 {name=l109 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 970 0 0 {name=C50
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 940 0 1 {name=l111 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 970 0 0 {name=C51
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 940 0 1 {name=l113 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 1000 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 970 0 0 {name=C52
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 940 0 1 {name=l115 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 970 0 0 {name=C53
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 940 0 1 {name=l117 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 970 0 0 {name=C54
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 940 0 1 {name=l119 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 970 0 0 {name=C55
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 940 0 1 {name=l121 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 970 0 0 {name=C56
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 940 0 1 {name=l123 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 970 0 0 {name=C57
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 940 0 1 {name=l125 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 970 0 0 {name=C58
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 940 0 1 {name=l127 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 970 0 0 {name=C59
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 940 0 1 {name=l129 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 970 0 0 {name=C60
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 940 0 1 {name=l131 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
