v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/cmc.py: edit the script, not this file} -600 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=vint1}
C {devices/ipin.sym} -600 240 0 0 {name=p6 lab=vint2}
C {devices/opin.sym} -600 280 0 0 {name=p7 lab=q}
C {devices/opin.sym} -600 320 0 0 {name=p8 lab=qb}
T {b*i_b reference, b = 1/24: w scales with b} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=MR1
W=1.25
L=3
nf=1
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {cascode of the reference, same scale} 512 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 412 50 0 0 {name=MRC1
W=1.25
L=0.5
nf=1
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
C {devices/lab_pin.sym} 392 50 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 432 80 0 1 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 432 20 0 1 {name=l7 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 432 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {vgs unit, same as mn1} 888 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 788 50 0 0 {name=MN3
W=3
L=1
nf=1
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
C {devices/lab_pin.sym} 768 50 0 0 {name=l9 sig_type=std_logic lab=vint1}
C {devices/lab_pin.sym} 808 20 0 1 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 808 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 808 50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clamp to the replica: trip at b*i_b, n rests b*i_b*rl (about 60 mv) above v_det} 1218 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1088 50 0 0 {name=RL1
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1088 20 0 1 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1088 80 0 1 {name=l14 sig_type=std_logic lab=vdet1}
C {devices/lab_pin.sym} 1068 50 0 0 {name=l15 sig_type=std_logic lab=vss}
T {detector 4/0.15, twice its replica at the same density: flips where its current equals ml's} 1852 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1752 50 0 0 {name=MD1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1732 50 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1772 20 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1772 80 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1772 50 0 1 {name=l19 sig_type=std_logic lab=vss}
T {detector load i_b/4: d charges its wiring in about 2 ns} 2558 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2458 50 0 0 {name=ML1
W=7.5
L=3
nf=1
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
C {devices/lab_pin.sym} 2438 50 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2478 80 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2478 20 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2478 50 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {replica of md as a diode: v_det, the clamp's foot} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 270 0 0 {name=MDR1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 270 0 0 {name=l24 sig_type=std_logic lab=vdet1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l25 sig_type=std_logic lab=vdet1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vss}
T {replica load, half of ml: saves i_b/8 a side} 554 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 454 270 0 0 {name=MLR1
W=3.75
L=3
nf=1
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
C {devices/lab_pin.sym} 434 270 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 474 300 0 1 {name=l29 sig_type=std_logic lab=vdet1}
C {devices/lab_pin.sym} 474 240 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 474 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {drives t*b wiring (17 to 21 ff extracted) into the latch} 978 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 878 270 0 0 {name=MI1n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} 858 270 0 0 {name=l32 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 898 240 0 1 {name=l33 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 898 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 898 270 0 1 {name=l35 sig_type=std_logic lab=vss}
T {drives t*b wiring (17 to 21 ff extracted) into the latch} 1474 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1374 270 0 0 {name=MI1p
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1354 270 0 0 {name=l36 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1394 300 0 1 {name=l37 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1394 240 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1394 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {b*i_b reference, b = 1/24: w scales with b} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 490 0 0 {name=MR2
W=1.25
L=3
nf=1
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
C {devices/lab_pin.sym} -20 490 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l41 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 20 460 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {cascode of the reference, same scale} 512 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 412 490 0 0 {name=MRC2
W=1.25
L=0.5
nf=1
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
C {devices/lab_pin.sym} 392 490 0 0 {name=l44 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 432 520 0 1 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 432 460 0 1 {name=l46 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 432 490 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {vgs unit, same as mn1} 888 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 788 490 0 0 {name=MN4
W=3
L=1
nf=1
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
C {devices/lab_pin.sym} 768 490 0 0 {name=l48 sig_type=std_logic lab=vint2}
C {devices/lab_pin.sym} 808 460 0 1 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 808 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 808 490 0 1 {name=l51 sig_type=std_logic lab=vss}
T {clamp to the replica: trip at b*i_b, n rests b*i_b*rl (about 60 mv) above v_det} 1218 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1088 490 0 0 {name=RL2
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1088 460 0 1 {name=l52 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1088 520 0 1 {name=l53 sig_type=std_logic lab=vdet2}
C {devices/lab_pin.sym} 1068 490 0 0 {name=l54 sig_type=std_logic lab=vss}
T {detector 4/0.15, twice its replica at the same density: flips where its current equals ml's} 1852 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1752 490 0 0 {name=MD2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1732 490 0 0 {name=l55 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1772 460 0 1 {name=l56 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1772 520 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1772 490 0 1 {name=l58 sig_type=std_logic lab=vss}
T {detector load i_b/4: d charges its wiring in about 2 ns} 2558 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2458 490 0 0 {name=ML2
W=7.5
L=3
nf=1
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
C {devices/lab_pin.sym} 2438 490 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2478 520 0 1 {name=l60 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2478 460 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2478 490 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {replica of md as a diode: v_det, the clamp's foot} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 710 0 0 {name=MDR2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 710 0 0 {name=l63 sig_type=std_logic lab=vdet2}
C {devices/lab_pin.sym} 20 680 0 1 {name=l64 sig_type=std_logic lab=vdet2}
C {devices/lab_pin.sym} 20 740 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 710 0 1 {name=l66 sig_type=std_logic lab=vss}
T {replica load, half of ml: saves i_b/8 a side} 554 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 454 710 0 0 {name=MLR2
W=3.75
L=3
nf=1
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
C {devices/lab_pin.sym} 434 710 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 474 740 0 1 {name=l68 sig_type=std_logic lab=vdet2}
C {devices/lab_pin.sym} 474 680 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 474 710 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {drives t*b wiring (17 to 21 ff extracted) into the latch} 978 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 878 710 0 0 {name=MI2n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} 858 710 0 0 {name=l71 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 898 680 0 1 {name=l72 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 898 740 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 898 710 0 1 {name=l74 sig_type=std_logic lab=vss}
T {drives t*b wiring (17 to 21 ff extracted) into the latch} 1474 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1374 710 0 0 {name=MI2p
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1354 710 0 0 {name=l75 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1394 740 0 1 {name=l76 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1394 680 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1394 710 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {minimum logic size} 100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 930 0 0 {name=MI3n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} -20 930 0 0 {name=l79 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 20 900 0 1 {name=l80 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l82 sig_type=std_logic lab=vss}
T {minimum logic size} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 930 0 0 {name=MI3p
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 930 0 0 {name=l83 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 320 960 0 1 {name=l84 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 320 900 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 930 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {latch, set dominant: q = not(t1b and (lb or t2 and lockb))} 100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MG1n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} -20 1150 0 0 {name=l87 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l88 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l89 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l90 sig_type=std_logic lab=vss}
T {minimum logic size} 608 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 508 1150 0 0 {name=MG2n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} 488 1150 0 0 {name=l91 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 528 1120 0 1 {name=l92 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 528 1180 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 528 1150 0 1 {name=l94 sig_type=std_logic lab=vss}
T {minimum logic size} 908 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 808 1150 0 0 {name=MG3n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} 788 1150 0 0 {name=l95 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 828 1120 0 1 {name=l96 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 828 1180 0 1 {name=l97 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 828 1150 0 1 {name=l98 sig_type=std_logic lab=vss}
T {minimum logic size} 1208 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1108 1150 0 0 {name=MG4n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1088 1150 0 0 {name=l99 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 1128 1120 0 1 {name=l100 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1128 1180 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1128 1150 0 1 {name=l102 sig_type=std_logic lab=vss}
T {set edge: one pmos} 1508 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1408 1150 0 0 {name=MG1p
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1388 1150 0 0 {name=l103 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1428 1180 0 1 {name=l104 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1428 1120 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1428 1150 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {hold only} 1808 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1708 1150 0 0 {name=MG2p
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1688 1150 0 0 {name=l107 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1728 1180 0 1 {name=l108 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1728 1120 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1728 1150 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {hold only} 100 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1370 0 0 {name=MG3p
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1370 0 0 {name=l111 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l112 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l113 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {hold only} 400 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1370 0 0 {name=MG4p
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l115 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l116 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 1340 0 1 {name=l117 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {latch feedback} 700 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1370 0 0 {name=MI4n
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 580 1370 0 0 {name=l119 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 1340 0 1 {name=l120 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l122 sig_type=std_logic lab=vss}
T {latch feedback} 1000 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1370 0 0 {name=MI4p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1370 0 0 {name=l123 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l124 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 920 1340 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {lock = not(t2b or t1b and lockb): both tripped keeps reset off} 100 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1590 0 0 {name=MK1n
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} -20 1590 0 0 {name=l127 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l128 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l130 sig_type=std_logic lab=vss}
T {minimum logic size} 632 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 532 1590 0 0 {name=MK2n
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 512 1590 0 0 {name=l131 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 552 1560 0 1 {name=l132 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 552 1620 0 1 {name=l133 sig_type=std_logic lab=yc}
C {devices/lab_pin.sym} 552 1590 0 1 {name=l134 sig_type=std_logic lab=vss}
T {minimum logic size} 932 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 832 1590 0 0 {name=MK3n
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 812 1590 0 0 {name=l135 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 852 1560 0 1 {name=l136 sig_type=std_logic lab=yc}
C {devices/lab_pin.sym} 852 1620 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 852 1590 0 1 {name=l138 sig_type=std_logic lab=vss}
T {minimum logic size} 1232 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1132 1590 0 0 {name=MK1p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1112 1590 0 0 {name=l139 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1152 1620 0 1 {name=l140 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1152 1560 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1152 1590 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {minimum logic size} 1532 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1432 1590 0 0 {name=MK2p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1412 1590 0 0 {name=l143 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1452 1620 0 1 {name=l144 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 1452 1560 0 1 {name=l145 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1452 1590 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {minimum logic size} 1832 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1732 1590 0 0 {name=MK3p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1712 1590 0 0 {name=l147 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 1752 1620 0 1 {name=l148 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 1752 1560 0 1 {name=l149 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1752 1590 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {minimum logic size} 100 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1810 0 0 {name=MI5n
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} -20 1810 0 0 {name=l151 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l152 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l154 sig_type=std_logic lab=vss}
T {minimum logic size} 400 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1810 0 0 {name=MI5p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l155 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 320 1840 0 1 {name=l156 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1810 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {qb = not(q) or t2} 100 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2030 0 0 {name=MQ1n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} -20 2030 0 0 {name=l159 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l160 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l161 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l162 sig_type=std_logic lab=vss}
T {minimum logic size} 400 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2030 0 0 {name=MQ2n
W=0.65
L=0.15
nf=1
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
C {devices/lab_pin.sym} 280 2030 0 0 {name=l163 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l164 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 320 2060 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l166 sig_type=std_logic lab=vss}
T {minimum logic size} 700 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2030 0 0 {name=MQ1p
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2030 0 0 {name=l167 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 2060 0 1 {name=l168 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {minimum logic size} 1000 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2030 0 0 {name=MQ2p
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 2030 0 0 {name=l171 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 920 2060 0 1 {name=l172 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l174 sig_type=std_logic lab=vdd}
