v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/bias.py: edit the script, not this file} -600 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 120 0 0 {name=p3 lab=vr}
C {devices/opin.sym} -600 160 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -600 200 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -600 240 0 0 {name=p6 lab=inj}
C {devices/ipin.sym} -600 280 0 0 {name=p7 lab=xg}
T {unit copy into r, 30/3: about 0.6 % sigma of current against each integrator's copy} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=Mp1m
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {cascode L 0.5: copy within 1.2 % from 0 v to vdd - 0.5 v} 758 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 658 50 0 0 {name=Mp1c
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
C {devices/lab_pin.sym} 638 50 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 678 80 0 1 {name=l6 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 678 20 0 1 {name=l7 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 678 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {unit copy loading node x} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 270 0 0 {name=Mp2m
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
C {devices/lab_pin.sym} -20 270 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 20 240 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {cascode: x at 1.0-1.1 v, vds - vdsat 0.13 v at slow} 404 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 304 270 0 0 {name=Mp2c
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
C {devices/lab_pin.sym} 284 270 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 324 300 0 1 {name=l14 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 324 240 0 1 {name=l15 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 324 270 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode at i_b/2: rz keeps 74 deg at slow; plain diode since its current only sets x} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 490 0 0 {name=Mp3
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
C {devices/lab_pin.sym} -20 490 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 460 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {vgs unit 3/1, same as mn3 and mn4: i_b = vgs1/r; vgs1 0.95 v at ff 125 c 1.62 v leaves the copy into r 0.67 v} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 710 0 0 {name=MN1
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
C {devices/lab_pin.sym} -20 710 0 0 {name=l21 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 20 680 0 1 {name=l22 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 20 740 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 710 0 1 {name=l24 sig_type=std_logic lab=vss}
T {8/1 with rs2: loop gm i_b/0.33 v, x low enough for mp2c at slow} 914 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 814 710 0 0 {name=Mn2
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
C {devices/lab_pin.sym} 794 710 0 0 {name=l25 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 834 680 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 834 740 0 1 {name=l27 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 834 710 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3 kohm: degenerates mn2, lowers the loop gm} 1482 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1352 710 0 0 {name=Rs2
L=12
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1352 680 0 1 {name=l29 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1352 740 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1332 710 0 0 {name=l31 sig_type=std_logic lab=vss}
T {1.6/1.5 weak diode at i_b/4: copies' vsd about vdsat + 0.07 v} 100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 930 0 0 {name=Mbc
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
C {devices/lab_pin.sym} -20 930 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 960 0 1 {name=l33 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 900 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {vbpc sink, a quarter of mn2: the injector turns it on too} 626 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 526 930 0 0 {name=MN5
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
C {devices/lab_pin.sym} 506 930 0 0 {name=l36 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 546 900 0 1 {name=l37 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 546 960 0 1 {name=l38 sig_type=std_logic lab=sn5}
C {devices/lab_pin.sym} 546 930 0 1 {name=l39 sig_type=std_logic lab=vss}
T {four times rs2: i_b/4} 1158 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1028 930 0 0 {name=Rs5
L=51.5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1028 900 0 1 {name=l40 sig_type=std_logic lab=sn5}
C {devices/lab_pin.sym} 1028 960 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1008 930 0 0 {name=l42 sig_type=std_logic lab=vss}
T {2 kohm: a zero below the vbp pole of the 30/3 copies} 130 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1150 0 0 {name=Rz
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1120 0 1 {name=l43 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 0 1180 0 1 {name=l44 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l45 sig_type=std_logic lab=vss}
T {20/20 mos capacitor, six make about 20 pf behind rz} 602 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 502 1150 0 0 {name=Mcx0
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
C {devices/lab_pin.sym} 482 1150 0 0 {name=l46 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 522 1120 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 522 1180 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 522 1150 0 1 {name=l49 sig_type=std_logic lab=vss}
T {20/20 mos capacitor, six make about 20 pf behind rz} 1068 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 968 1150 0 0 {name=Mcx1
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
C {devices/lab_pin.sym} 948 1150 0 0 {name=l50 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 988 1120 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 988 1180 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 988 1150 0 1 {name=l53 sig_type=std_logic lab=vss}
T {20/20 mos capacitor, six make about 20 pf behind rz} 100 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1370 0 0 {name=Mcx2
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
C {devices/lab_pin.sym} -20 1370 0 0 {name=l54 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l57 sig_type=std_logic lab=vss}
T {20/20 mos capacitor, six make about 20 pf behind rz} 566 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 466 1370 0 0 {name=Mcx3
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
C {devices/lab_pin.sym} 446 1370 0 0 {name=l58 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 486 1340 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 486 1400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 486 1370 0 1 {name=l61 sig_type=std_logic lab=vss}
T {20/20 mos capacitor, six make about 20 pf behind rz} 1032 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 932 1370 0 0 {name=Mcx4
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
C {devices/lab_pin.sym} 912 1370 0 0 {name=l62 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 952 1340 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 952 1400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 952 1370 0 1 {name=l65 sig_type=std_logic lab=vss}
T {20/20 mos capacitor, six make about 20 pf behind rz} 100 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1590 0 0 {name=Mcx5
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
C {devices/lab_pin.sym} -20 1590 0 0 {name=l66 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l69 sig_type=std_logic lab=vss}
