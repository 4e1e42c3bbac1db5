v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: reset drivers rst1 and rst2 from q, qb and hold, and the clk driver} -60 -500 0 0 0.3 0.3 {}
T {static input} 130 -370 0 0 0.2 0.2 {}
T {drives one nand3 input} 430 -370 0 0 0.2 0.2 {}
T {rising edge first} 730 -370 0 0 0.2 0.2 {}
T {minimum logic size} 900 -370 0 0 0.2 0.2 {}
T {minimum logic size} 1070 -370 0 0 0.2 0.2 {}
T {rst1 = not(not q and not hold and rst2):
falls only with rst2 high} 810 -150 0 0 0.2 0.2 {}
T {3-stack into 15 ff} 810 -40 0 0 0.2 0.2 {}
T {3-stack into 15 ff} 810 60 0 0 0.2 0.2 {}
T {drives one nand3 input} 1480 -370 0 0 0.2 0.2 {}
T {rising edge first} 1780 -370 0 0 0.2 0.2 {}
T {minimum logic size} 1950 -370 0 0 0.2 0.2 {}
T {minimum logic size} 2120 -370 0 0 0.2 0.2 {}
T {rst2 = not(not qb and not hold and rst1):
falls only with rst1 high} 1860 -150 0 0 0.2 0.2 {}
T {3-stack into 15 ff} 1860 -40 0 0 0.2 0.2 {}
T {3-stack into 15 ff} 1860 60 0 0 0.2 0.2 {}
T {clk predriver, fanout 5} 2480 -370 0 0 0.2 0.2 {}
T {clk driver: 150 ps edges
into 50 ff} 2730 -370 0 0 0.2 0.2 {}
N -60 -400 2720 -400 {lab=vdd}
N -60 160 2820 160 {lab=vss}
N 120 -400 120 -310 {lab=vdd}
N 20 -200 60 -200 {lab=hold}
N 80 -280 60 -280 {lab=hold}
N 60 -280 60 -130 {lab=hold}
N 60 -130 80 -130 {lab=hold}
N 120 -250 120 -160 {lab=holdn}
N 120 -200 200 -200 {lab=holdn}
N 120 -100 120 160 {lab=vss}
N 420 -400 420 -310 {lab=vdd}
N 320 -200 360 -200 {lab=q}
N 380 -280 360 -280 {lab=q}
N 360 -280 360 -130 {lab=q}
N 360 -130 380 -130 {lab=q}
N 420 -250 420 -160 {lab=qn}
N 420 -200 660 -200 {lab=qn}
N 420 -100 420 160 {lab=vss}
N 720 -400 720 -310 {lab=vdd}
N 890 -400 890 -310 {lab=vdd}
N 1060 -400 1060 -310 {lab=vdd}
N 680 -280 660 -280 {lab=qn}
N 660 -280 660 -130 {lab=qn}
N 660 -130 680 -130 {lab=qn}
N 720 -250 720 -160 {lab=rst1}
N 890 -250 890 -200 {lab=rst1}
N 1060 -250 1060 -200 {lab=rst1}
N 720 -200 1200 -200 {lab=rst1}
N 720 -100 720 -60 {lab=s1a}
N 720 0 720 40 {lab=s1b}
N 720 100 720 160 {lab=vss}
N 1470 -400 1470 -310 {lab=vdd}
N 1370 -200 1410 -200 {lab=qb}
N 1430 -280 1410 -280 {lab=qb}
N 1410 -280 1410 -130 {lab=qb}
N 1410 -130 1430 -130 {lab=qb}
N 1470 -250 1470 -160 {lab=qbn}
N 1470 -200 1710 -200 {lab=qbn}
N 1470 -100 1470 160 {lab=vss}
N 1770 -400 1770 -310 {lab=vdd}
N 1940 -400 1940 -310 {lab=vdd}
N 2110 -400 2110 -310 {lab=vdd}
N 1730 -280 1710 -280 {lab=qbn}
N 1710 -280 1710 -130 {lab=qbn}
N 1710 -130 1730 -130 {lab=qbn}
N 1770 -250 1770 -160 {lab=rst2}
N 1940 -250 1940 -200 {lab=rst2}
N 2110 -250 2110 -200 {lab=rst2}
N 1770 -200 2250 -200 {lab=rst2}
N 1770 -100 1770 -60 {lab=s2a}
N 1770 0 1770 40 {lab=s2b}
N 1770 100 1770 160 {lab=vss}
N 2470 -400 2470 -310 {lab=vdd}
N 2370 -200 2410 -200 {lab=q}
N 2430 -280 2410 -280 {lab=q}
N 2410 -280 2410 -130 {lab=q}
N 2410 -130 2430 -130 {lab=q}
N 2470 -250 2470 -160 {lab=cn}
N 2470 -200 2660 -200 {lab=cn}
N 2470 -100 2470 160 {lab=vss}
N 2720 -400 2720 -310 {lab=vdd}
N 2680 -280 2660 -280 {lab=cn}
N 2660 -280 2660 -130 {lab=cn}
N 2660 -130 2680 -130 {lab=cn}
N 2720 -250 2720 -160 {lab=clk}
N 2720 -200 2880 -200 {lab=clk}
N 2720 -100 2720 160 {lab=vss}
C {devices/iopin.sym} -60 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=q}
C {devices/ipin.sym} 1370 -200 0 0 {name=p4 lab=qb}
C {devices/ipin.sym} 20 -200 0 0 {name=p5 lab=hold}
C {devices/opin.sym} 1200 -200 0 0 {name=p6 lab=rst1}
C {devices/opin.sym} 2250 -200 0 0 {name=p7 lab=rst2}
C {devices/opin.sym} 2880 -200 0 0 {name=p8 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 100 -130 0 0 {name=MHn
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
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MHp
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
C {devices/lab_pin.sym} 120 -280 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l3 sig_type=std_logic lab=holdn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 0 {name=MAn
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MAp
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
C {devices/lab_pin.sym} 420 -280 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 560 -200 0 0 {name=l6 sig_type=std_logic lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -130 0 0 {name=MBn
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
C {devices/lab_pin.sym} 1470 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -280 0 0 {name=MBp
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
C {devices/lab_pin.sym} 1470 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1610 -200 0 0 {name=l9 sig_type=std_logic lab=qbn}
C {sky130_fd_pr/nfet_01v8.sym} 700 -130 0 0 {name=MR1n1
W=1.5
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
C {devices/lab_pin.sym} 720 -130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 720 -80 0 0 {name=l11 sig_type=std_logic lab=s1a}
C {sky130_fd_pr/nfet_01v8.sym} 700 -30 0 0 {name=MR1n2
W=1.5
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
C {devices/lab_pin.sym} 680 -30 0 0 {name=l12 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 720 20 0 0 {name=l14 sig_type=std_logic lab=s1b}
C {sky130_fd_pr/nfet_01v8.sym} 700 70 0 0 {name=MR1n3
W=1.5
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
C {devices/lab_pin.sym} 680 70 0 0 {name=l15 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 720 70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MR1p1
W=1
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
C {devices/lab_pin.sym} 720 -280 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 870 -280 0 0 {name=MR1p2
W=1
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
C {devices/lab_pin.sym} 850 -280 0 0 {name=l18 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 890 -280 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -280 0 0 {name=MR1p3
W=1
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
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l20 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 1060 -280 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -130 0 0 {name=MR2n1
W=1.5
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
C {devices/lab_pin.sym} 1770 -130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1770 -80 0 0 {name=l23 sig_type=std_logic lab=s2a}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -30 0 0 {name=MR2n2
W=1.5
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
C {devices/lab_pin.sym} 1730 -30 0 0 {name=l24 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1770 20 0 0 {name=l26 sig_type=std_logic lab=s2b}
C {sky130_fd_pr/nfet_01v8.sym} 1750 70 0 0 {name=MR2n3
W=1.5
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
C {devices/lab_pin.sym} 1730 70 0 0 {name=l27 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -280 0 0 {name=MR2p1
W=1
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
C {devices/lab_pin.sym} 1770 -280 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -280 0 0 {name=MR2p2
W=1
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
C {devices/lab_pin.sym} 1900 -280 0 0 {name=l30 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1940 -280 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2090 -280 0 0 {name=MR2p3
W=1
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
C {devices/lab_pin.sym} 2070 -280 0 0 {name=l32 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 2110 -280 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -130 0 0 {name=MC1n
W=0.5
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
C {devices/lab_pin.sym} 2470 -130 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -280 0 0 {name=MC1p
W=1.2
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
C {devices/lab_pin.sym} 2470 -280 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 -200 0 0 {name=l36 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 2580 -200 0 0 {name=l37 sig_type=std_logic lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -130 0 0 {name=MC2n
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
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -280 0 0 {name=MC2p
W=4.5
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
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l39 sig_type=std_logic lab=vdd}
