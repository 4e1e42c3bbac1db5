v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: i_b = vgs1/r, cascoded unit copies of i_b, compensation on node x (inj)} -60 -540 0 0 0.3 0.3 {}
T {vbp from the diode and the loop nmos} 40 -490 0 0 0.2 0.2 {}
T {vbpc from a weak diode} 490 -490 0 0 0.2 0.2 {}
T {copy into r} 940 -490 0 0 0.2 0.2 {}
T {copy loading node x, vgs unit} 1390 -490 0 0 0.2 0.2 {}
T {zero and compensation} 1860 -490 0 0 0.2 0.2 {}
T {diode at i_b/2: rz keeps 74 deg at slow;
plain diode since its current only sets x} 210 -330 0 0 0.2 0.2 {}
T {8/1 with rs2: loop gm i_b/0.33 v,
x low enough for mp2c at slow} 210 -130 0 0 0.2 0.2 {}
T {3 kohm: degenerates mn2,
lowers the loop gm} 260 -30 0 0 0.2 0.2 {}
T {1.6/1.5 weak diode at i_b/4:
copies' vsd about vdsat + 0.07 v} 660 -330 0 0 0.2 0.2 {}
T {vbpc sink, a quarter of mn2:
the injector turns it on too} 660 -130 0 0 0.2 0.2 {}
T {four times rs2: i_b/4} 710 -30 0 0 0.2 0.2 {}
T {unit copy into r, 30/3: about 0.6 % sigma
of current against each integrator's copy} 1110 -330 0 0 0.2 0.2 {}
T {cascode L 0.5: copy within 1.2 %
from 0 v to vdd - 0.5 v} 1110 -230 0 0 0.2 0.2 {}
T {to rtrim} 1110 20 0 0 0.2 0.2 {}
T {unit copy loading node x} 1560 -330 0 0 0.2 0.2 {}
T {cascode: x at 1.0-1.1 v,
vds - vdsat 0.13 v at slow} 1560 -230 0 0 0.2 0.2 {}
T {vgs unit 3/1 in two fingers, same as mn3 and mn4:
common centroid with them; i_b = vgs1/r;
vgs1 0.95 v at ff 125 c 1.62 v leaves
the copy into r 0.67 v} 1560 -120 0 0 0.2 0.2 {}
T {2 kohm: a zero below the vbp pole
of the 30/3 copies} 2040 -100 0 0 0.2 0.2 {}
T {mcx0..mcx5: 20/20 mos capacitor,
six make about 20 pf behind rz} 1960 -50 0 0 0.2 0.2 {}
N -60 -420 1470 -420 {lab=vdd}
N -60 160 2490 160 {lab=vss}
N 120 -420 120 -330 {lab=vdd}
N 80 -300 60 -300 {lab=vbp}
N 60 -300 60 -240 {lab=vbp}
N 60 -240 120 -240 {lab=vbp}
N 120 -270 120 -130 {lab=vbp}
N 120 -200 200 -200 {lab=vbp}
N 80 -100 40 -100 {lab=xg}
N 120 -70 120 -40 {lab=sn2}
N 120 20 120 160 {lab=vss}
N 570 -420 570 -330 {lab=vdd}
N 530 -300 510 -300 {lab=vbpc}
N 510 -300 510 -240 {lab=vbpc}
N 510 -240 570 -240 {lab=vbpc}
N 570 -270 570 -130 {lab=vbpc}
N 570 -200 650 -200 {lab=vbpc}
N 530 -100 490 -100 {lab=xg}
N 570 -70 570 -40 {lab=sn5}
N 570 20 570 160 {lab=vss}
N 1020 -420 1020 -330 {lab=vdd}
N 980 -300 940 -300 {lab=vbp}
N 1020 -270 1020 -230 {lab=cp1}
N 980 -200 940 -200 {lab=vbpc}
N 1020 -170 1020 0 {lab=vr}
N 1020 0 1060 0 {lab=vr}
N 1020 -100 1430 -100 {lab=vr}
N 1470 -420 1470 -330 {lab=vdd}
N 1430 -300 1390 -300 {lab=vbp}
N 1470 -270 1470 -230 {lab=cp2}
N 1430 -200 1390 -200 {lab=vbpc}
N 1470 -170 1470 -130 {lab=inj}
N 1470 -150 1900 -150 {lab=inj}
N 1900 -150 1900 -120 {lab=inj}
N 1900 -150 2000 -150 {lab=inj}
N 1470 -70 1470 160 {lab=vss}
N 1900 -60 1900 0 {lab=cx}
N 1900 0 2460 0 {lab=cx}
N 1960 0 1960 20 {lab=cx}
N 2060 0 2060 20 {lab=cx}
N 2160 0 2160 20 {lab=cx}
N 2260 0 2260 20 {lab=cx}
N 2360 0 2360 20 {lab=cx}
N 2460 0 2460 20 {lab=cx}
N 1930 60 2490 60 {lab=vss}
N 2490 60 2490 160 {lab=vss}
C {devices/iopin.sym} -60 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 160 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 1060 0 0 0 {name=p3 lab=vr}
C {devices/opin.sym} 200 -200 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 650 -200 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} 2000 -150 0 0 {name=p6 lab=inj}
C {devices/ipin.sym} 40 -100 0 0 {name=p7 lab=xg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=Mp1m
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
C {devices/lab_pin.sym} 940 -300 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1020 -250 0 0 {name=l3 sig_type=std_logic lab=cp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=Mp1c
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
C {devices/lab_pin.sym} 940 -200 0 0 {name=l4 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -300 0 0 {name=Mp2m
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
C {devices/lab_pin.sym} 1390 -300 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1470 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1470 -250 0 0 {name=l8 sig_type=std_logic lab=cp2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -200 0 0 {name=Mp2c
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
C {devices/lab_pin.sym} 1390 -200 0 0 {name=l9 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1470 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=Mp3
W=15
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
C {devices/lab_pin.sym} 120 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 1470 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=Mn2
W=8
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
C {devices/lab_pin.sym} 120 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 120 -55 0 0 {name=l14 sig_type=std_logic lab=sn2}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -10 0 0 {name=Rs2
L=12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -10 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -300 0 0 {name=Mbc
W=1.6
L=1.5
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
C {devices/lab_pin.sym} 570 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MN5
W=2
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
C {devices/lab_pin.sym} 490 -100 0 0 {name=l17 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 570 -55 0 0 {name=l19 sig_type=std_logic lab=sn5}
C {sky130_fd_pr/res_high_po_1p41.sym} 570 -10 0 0 {name=Rs5
L=51.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 -10 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -90 0 0 {name=Rz
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -90 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1900 -30 0 0 {name=l22 sig_type=std_logic lab=cx}
C {sky130_fd_pr/nfet_01v8.sym} 1960 40 1 0 {name=Mcx0
W=20
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2060 40 1 0 {name=Mcx1
W=20
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 40 1 0 {name=Mcx2
W=20
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2260 40 1 0 {name=Mcx3
W=20
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2360 40 1 0 {name=Mcx4
W=20
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2460 40 1 0 {name=Mcx5
W=20
L=20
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
