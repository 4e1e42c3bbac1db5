v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmc: comparators mn3 and mn4 against b*i_b, clamps to a replica of the detector threshold, set-dominant latch q, qb} -60 -580 0 0 0.3 0.3 {}
T {comparator 1: mn3 against b*i_b, rl clamps n1 to the replica's v_det, md detects} 0 -490 0 0 0.2 0.2 {}
T {comparator 2: mn4, the same} 1500 -490 0 0 0.2 0.2 {}
T {b*i_b reference, b = 1/24:
w scales with b} 210 -335 0 0 0.2 0.2 {}
T {cascode of the reference,
same scale} 210 -235 0 0 0.2 0.2 {}
T {vgs unit, same as mn1: two fingers,
common centroid with mn1} 210 10 0 0 0.2 0.2 {}
T {clamp to the replica:
trip at b*i_b, n rests
b*i_b*rl (about 60 mv)
above v_det} 490 -100 0 0 0.2 0.2 {}
T {replica load, half of ml:
saves i_b/8 a side} 710 -335 0 0 0.2 0.2 {}
T {replica of md as a diode:
v_det, the clamp's foot} 710 50 0 0 0.2 0.2 {}
T {detector load i_b/4: d charges
its 11 ff in about 1 ns} 1010 -335 0 0 0.2 0.2 {}
T {detector 4/0.15, twice its
replica at the same density:
flips where its current
equals ml's} 940 -60 0 0 0.2 0.2 {}
T {threshold skewed low (2 / 0.42):
d rises only to about 0.6 v,
same gate area as before} 1240 -40 0 0 0.2 0.2 {}
T {b*i_b reference, b = 1/24:
w scales with b} 1710 -335 0 0 0.2 0.2 {}
T {cascode of the reference,
same scale} 1710 -235 0 0 0.2 0.2 {}
T {vgs unit, same as mn1: two fingers,
common centroid with mn1} 1710 10 0 0 0.2 0.2 {}
T {clamp to the replica:
trip at b*i_b, n rests
b*i_b*rl (about 60 mv)
above v_det} 1990 -100 0 0 0.2 0.2 {}
T {replica load, half of ml:
saves i_b/8 a side} 2210 -335 0 0 0.2 0.2 {}
T {replica of md as a diode:
v_det, the clamp's foot} 2210 50 0 0 0.2 0.2 {}
T {detector load i_b/4: d charges
its 11 ff in about 1 ns} 2510 -335 0 0 0.2 0.2 {}
T {detector 4/0.15, twice its
replica at the same density:
flips where its current
equals ml's} 2440 -60 0 0 0.2 0.2 {}
T {threshold skewed low (2 / 0.42):
d rises only to about 0.6 v,
same gate area as before} 2740 -40 0 0 0.2 0.2 {}
T {minimum logic size} 2930 -335 0 0 0.2 0.2 {}
T {latch, set dominant: q = not(t1b and (lb or t2 and lockb))
mg1p: set edge, twice logic size; mg1n, mg3n, mg4n: the clear edge's stack, twice;
mg2n, mg2p, mg3p, mg4p: hold only, minimum logic size} 200 310 0 0 0.2 0.2 {}
T {latch feedback} 1230 450 0 0 0.2 0.2 {}
T {qb = not(q) or t2
minimum logic size} 1420 310 0 0 0.2 0.2 {}
T {lock = not(t2b or t1b and lockb): both tripped keeps reset off
minimum logic size} 2000 310 0 0 0.2 0.2 {}
T {minimum logic size} 2630 450 0 0 0.2 0.2 {}
N -60 -400 2920 -400 {lab=vdd}
N -60 160 2920 160 {lab=vss}
N 40 -300 80 -300 {lab=vbp}
N 40 -200 80 -200 {lab=vbpc}
N 120 -400 120 -330 {lab=vdd}
N 120 -270 120 -230 {lab=ra1}
N 120 -170 120 -10 {lab=n1}
N 40 20 80 20 {lab=vint1}
N 120 50 120 160 {lab=vss}
N 120 -120 880 -120 {lab=n1}
N 380 -120 380 -90 {lab=n1}
N 380 -30 380 0 {lab=vdet1}
N 380 0 620 0 {lab=vdet1}
N 620 -400 620 -330 {lab=vdd}
N 620 -270 620 30 {lab=vdet1}
N 580 60 560 60 {lab=vdet1}
N 560 60 560 0 {lab=vdet1}
N 620 90 620 160 {lab=vss}
N 920 -400 920 -330 {lab=vdd}
N 920 -270 920 -150 {lab=d1}
N 920 -90 920 160 {lab=vss}
N 920 -200 1160 -200 {lab=d1}
N 1220 -400 1220 -290 {lab=vdd}
N 1220 -70 1220 160 {lab=vss}
N 1180 -260 1160 -260 {lab=d1}
N 1160 -260 1160 -100 {lab=d1}
N 1160 -100 1180 -100 {lab=d1}
N 1220 -230 1220 -130 {lab=t1b}
N 1220 -180 1320 -180 {lab=t1b}
N 1620 -400 1620 -330 {lab=vdd}
N 1620 -270 1620 -230 {lab=ra2}
N 1620 -170 1620 -10 {lab=n2}
N 1540 20 1580 20 {lab=vint2}
N 1620 50 1620 160 {lab=vss}
N 1620 -120 2380 -120 {lab=n2}
N 1880 -120 1880 -90 {lab=n2}
N 1880 -30 1880 0 {lab=vdet2}
N 1880 0 2120 0 {lab=vdet2}
N 2120 -400 2120 -330 {lab=vdd}
N 2120 -270 2120 30 {lab=vdet2}
N 2080 60 2060 60 {lab=vdet2}
N 2060 60 2060 0 {lab=vdet2}
N 2120 90 2120 160 {lab=vss}
N 2420 -400 2420 -330 {lab=vdd}
N 2420 -270 2420 -150 {lab=d2}
N 2420 -90 2420 160 {lab=vss}
N 2420 -200 2660 -200 {lab=d2}
N 2720 -400 2720 -290 {lab=vdd}
N 2720 -70 2720 160 {lab=vss}
N 2680 -260 2660 -260 {lab=d2}
N 2660 -260 2660 -100 {lab=d2}
N 2660 -100 2680 -100 {lab=d2}
N 2720 -230 2720 -130 {lab=t2b}
N 2720 -180 2860 -180 {lab=t2b}
N 2920 -400 2920 -290 {lab=vdd}
N 2920 -70 2920 160 {lab=vss}
N 2880 -260 2860 -260 {lab=t2b}
N 2860 -260 2860 -100 {lab=t2b}
N 2860 -100 2880 -100 {lab=t2b}
N 2920 -230 2920 -130 {lab=t2}
N 2920 -180 3020 -180 {lab=t2}
N -60 400 2620 400 {lab=vdd}
N -60 1060 2620 1060 {lab=vss}
N 320 400 320 470 {lab=vdd}
N 280 500 260 500 {lab=t1b}
N 260 500 260 770 {lab=t1b}
N 260 770 280 770 {lab=t1b}
N 200 640 260 640 {lab=t1b}
N 320 530 320 740 {lab=q}
N 320 690 1160 690 {lab=q}
N 570 400 570 470 {lab=vdd}
N 570 530 570 590 {lab=za}
N 570 560 820 560 {lab=za}
N 820 560 820 590 {lab=za}
N 570 650 570 690 {lab=q}
N 820 650 820 690 {lab=q}
N 320 800 320 840 {lab=ya}
N 320 820 570 820 {lab=ya}
N 570 820 570 840 {lab=ya}
N 570 900 570 940 {lab=yb}
N 570 1000 570 1060 {lab=vss}
N 320 900 320 1060 {lab=vss}
N 1000 690 1000 740 {lab=q}
N 1000 740 1060 740 {lab=q}
N 1180 560 1160 560 {lab=q}
N 1160 560 1160 800 {lab=q}
N 1160 800 1180 800 {lab=q}
N 1220 400 1220 530 {lab=vdd}
N 1220 830 1220 1060 {lab=vss}
N 1220 590 1220 770 {lab=lb}
N 1220 690 1320 690 {lab=lb}
N 1520 400 1520 470 {lab=vdd}
N 1720 400 1720 470 {lab=vdd}
N 1480 500 1460 500 {lab=q}
N 1460 500 1460 770 {lab=q}
N 1460 770 1480 770 {lab=q}
N 1420 640 1460 640 {lab=q}
N 1520 530 1520 740 {lab=qb}
N 1720 530 1720 580 {lab=qb}
N 1520 580 1820 580 {lab=qb}
N 1520 800 1520 840 {lab=yd}
N 1520 900 1520 1060 {lab=vss}
N 2120 400 2120 470 {lab=vdd}
N 2120 530 2120 590 {lab=zb}
N 2120 560 2370 560 {lab=zb}
N 2370 560 2370 590 {lab=zb}
N 2120 650 2120 740 {lab=lock}
N 2370 650 2370 690 {lab=lock}
N 2370 690 2370 740 {lab=lock}
N 2120 690 2560 690 {lab=lock}
N 2120 800 2120 1060 {lab=vss}
N 2370 800 2370 840 {lab=yc}
N 2370 900 2370 1060 {lab=vss}
N 2580 560 2560 560 {lab=lock}
N 2560 560 2560 800 {lab=lock}
N 2560 800 2580 800 {lab=lock}
N 2620 400 2620 530 {lab=vdd}
N 2620 830 2620 1060 {lab=vss}
N 2620 590 2620 770 {lab=lockb}
N 2620 690 2720 690 {lab=lockb}
C {devices/iopin.sym} -60 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -300 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 40 -200 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} 40 20 0 0 {name=p5 lab=vint1}
C {devices/ipin.sym} 1540 20 0 0 {name=p6 lab=vint2}
C {devices/opin.sym} 1060 740 0 0 {name=p7 lab=q}
C {devices/opin.sym} 1820 580 0 0 {name=p8 lab=qb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MR1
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
C {devices/lab_pin.sym} 120 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 120 -250 0 0 {name=l2 sig_type=std_logic lab=ra1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=MRC1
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
C {devices/lab_pin.sym} 120 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=MN3
W=3
L=1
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
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=n1}
C {sky130_fd_pr/res_high_po.sym} 380 -60 0 0 {name=RL1
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 360 -60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=vdet1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -120 0 0 {name=MD1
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
C {devices/lab_pin.sym} 920 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=ML1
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
C {devices/lab_pin.sym} 880 -300 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1040 -200 0 0 {name=l11 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MDR1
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
C {devices/lab_pin.sym} 620 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MLR1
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
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MI1n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=MI1p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l17 sig_type=std_logic lab=t1b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MR2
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
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1620 -250 0 0 {name=l20 sig_type=std_logic lab=ra2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MRC2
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
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=MN4
W=3
L=1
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
C {devices/lab_pin.sym} 1620 20 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1720 -120 0 0 {name=l24 sig_type=std_logic lab=n2}
C {sky130_fd_pr/res_high_po.sym} 1880 -60 0 0 {name=RL2
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1860 -60 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1980 0 0 0 {name=l26 sig_type=std_logic lab=vdet2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -120 0 0 {name=MD2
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
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=ML2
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
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2540 -200 0 0 {name=l30 sig_type=std_logic lab=d2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 60 0 0 {name=MDR2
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
C {devices/lab_pin.sym} 2120 60 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MLR2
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
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=MI2n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -260 0 0 {name=MI2p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -260 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2790 -180 0 0 {name=l36 sig_type=std_logic lab=t2b}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MI3n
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
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -260 0 0 {name=MI3p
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
C {devices/lab_pin.sym} 2920 -260 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l39 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -60 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1060 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 640 0 0 {name=l42 sig_type=std_logic lab=t1b}
C {sky130_fd_pr/nfet_01v8.sym} 300 770 0 0 {name=MG1n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 450 820 0 0 {name=l44 sig_type=std_logic lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 300 870 0 0 {name=MG2n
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
C {devices/lab_pin.sym} 280 870 0 0 {name=l45 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 320 870 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 870 0 0 {name=MG3n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 870 0 0 {name=l47 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 570 870 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 570 920 0 0 {name=l49 sig_type=std_logic lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 550 970 0 0 {name=MG4n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 970 0 0 {name=l50 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 570 970 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MG1p
W=2.6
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
C {devices/lab_pin.sym} 320 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 500 0 0 {name=MG2p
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
C {devices/lab_pin.sym} 530 500 0 0 {name=l53 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 570 500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 700 560 0 0 {name=l55 sig_type=std_logic lab=za}
C {sky130_fd_pr/pfet_01v8.sym} 550 620 0 0 {name=MG3p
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
C {devices/lab_pin.sym} 530 620 0 0 {name=l56 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 570 620 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 620 0 0 {name=MG4p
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
C {devices/lab_pin.sym} 780 620 0 0 {name=l58 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 820 620 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 900 690 0 0 {name=l60 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MI4n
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
C {devices/lab_pin.sym} 1220 800 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=MI4p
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
C {devices/lab_pin.sym} 1220 560 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l63 sig_type=std_logic lab=lb}
C {sky130_fd_pr/nfet_01v8.sym} 2100 770 0 0 {name=MK1n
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
C {devices/lab_pin.sym} 2080 770 0 0 {name=l64 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 770 0 0 {name=MK2n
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
C {devices/lab_pin.sym} 2330 770 0 0 {name=l66 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2370 770 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2370 820 0 0 {name=l68 sig_type=std_logic lab=yc}
C {sky130_fd_pr/nfet_01v8.sym} 2350 870 0 0 {name=MK3n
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
C {devices/lab_pin.sym} 2330 870 0 0 {name=l69 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 2370 870 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MK1p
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
C {devices/lab_pin.sym} 2080 500 0 0 {name=l71 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2250 560 0 0 {name=l73 sig_type=std_logic lab=zb}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=MK2p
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
C {devices/lab_pin.sym} 2080 620 0 0 {name=l74 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2350 620 0 0 {name=MK3p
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
C {devices/lab_pin.sym} 2330 620 0 0 {name=l76 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 2370 620 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2470 690 0 0 {name=l78 sig_type=std_logic lab=lock}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MI5n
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
C {devices/lab_pin.sym} 2620 800 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 560 0 0 {name=MI5p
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
C {devices/lab_pin.sym} 2620 560 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l81 sig_type=std_logic lab=lockb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 770 0 0 {name=MQ1n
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
C {devices/lab_pin.sym} 1520 770 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1520 820 0 0 {name=l83 sig_type=std_logic lab=yd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 870 0 0 {name=MQ2n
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
C {devices/lab_pin.sym} 1480 870 0 0 {name=l84 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MQ1p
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
C {devices/lab_pin.sym} 1520 500 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l87 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MQ2p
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
C {devices/lab_pin.sym} 1680 500 0 0 {name=l88 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l89 sig_type=std_logic lab=vdd}
