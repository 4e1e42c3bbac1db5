v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/outbuf.py: edit the script, not this file} -600 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=q}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=qb}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=hold}
C {devices/opin.sym} -600 240 0 0 {name=p6 lab=rst1}
C {devices/opin.sym} -600 280 0 0 {name=p7 lab=rst2}
C {devices/opin.sym} -600 320 0 0 {name=p8 lab=clk}
T {static input} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MHn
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 20 0 1 {name=l2 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 20 80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 sig_type=std_logic lab=vss}
T {static input} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 50 0 0 {name=MHp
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
C {devices/lab_pin.sym} 280 50 0 0 {name=l5 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 80 0 1 {name=l6 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 320 20 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {drives one nand3 input} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MAn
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
C {devices/lab_pin.sym} 580 50 0 0 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 20 0 1 {name=l10 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 620 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives one nand3 input} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 50 0 0 {name=MAp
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
C {devices/lab_pin.sym} 880 50 0 0 {name=l13 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 80 0 1 {name=l14 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 920 20 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 50 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {drives one nand3 input} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MBn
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
C {devices/lab_pin.sym} 1180 50 0 0 {name=l17 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l18 sig_type=std_logic lab=qbn}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drives one nand3 input} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 50 0 0 {name=MBp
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
C {devices/lab_pin.sym} 1480 50 0 0 {name=l21 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l22 sig_type=std_logic lab=qbn}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {rst1 = not(not q and not hold and rst2): falls only with rst2 high} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=MR1n1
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
C {devices/lab_pin.sym} -20 270 0 0 {name=l25 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 20 240 0 1 {name=l26 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 20 270 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3-stack into 15 ff} 656 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 556 270 0 0 {name=MR1n2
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
C {devices/lab_pin.sym} 536 270 0 0 {name=l29 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 576 240 0 1 {name=l30 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 576 300 0 1 {name=l31 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 576 270 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3-stack into 15 ff} 956 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 856 270 0 0 {name=MR1n3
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
C {devices/lab_pin.sym} 836 270 0 0 {name=l33 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 876 240 0 1 {name=l34 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 876 300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 876 270 0 1 {name=l36 sig_type=std_logic lab=vss}
T {rising edge first} 1256 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1156 270 0 0 {name=MR1p1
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
C {devices/lab_pin.sym} 1136 270 0 0 {name=l37 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1176 300 0 1 {name=l38 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 1176 240 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1176 270 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {minimum logic size} 1556 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1456 270 0 0 {name=MR1p2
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
C {devices/lab_pin.sym} 1436 270 0 0 {name=l41 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1476 300 0 1 {name=l42 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 1476 240 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1476 270 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum logic size} 1856 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1756 270 0 0 {name=MR1p3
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
C {devices/lab_pin.sym} 1736 270 0 0 {name=l45 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 1776 300 0 1 {name=l46 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 1776 240 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1776 270 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {rst2 = not(not q and not hold and rst1): falls only with rst1 high} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=MR2n1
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
C {devices/lab_pin.sym} -20 490 0 0 {name=l49 sig_type=std_logic lab=qbn}
C {devices/lab_pin.sym} 20 460 0 1 {name=l50 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l51 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 20 490 0 1 {name=l52 sig_type=std_logic lab=vss}
T {3-stack into 15 ff} 656 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 556 490 0 0 {name=MR2n2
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
C {devices/lab_pin.sym} 536 490 0 0 {name=l53 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 576 460 0 1 {name=l54 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 576 520 0 1 {name=l55 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 576 490 0 1 {name=l56 sig_type=std_logic lab=vss}
T {3-stack into 15 ff} 956 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 856 490 0 0 {name=MR2n3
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
C {devices/lab_pin.sym} 836 490 0 0 {name=l57 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 876 460 0 1 {name=l58 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 876 520 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 876 490 0 1 {name=l60 sig_type=std_logic lab=vss}
T {rising edge first} 1256 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1156 490 0 0 {name=MR2p1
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
C {devices/lab_pin.sym} 1136 490 0 0 {name=l61 sig_type=std_logic lab=qbn}
C {devices/lab_pin.sym} 1176 520 0 1 {name=l62 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 1176 460 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1176 490 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {minimum logic size} 1556 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1456 490 0 0 {name=MR2p2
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
C {devices/lab_pin.sym} 1436 490 0 0 {name=l65 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1476 520 0 1 {name=l66 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 1476 460 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1476 490 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {minimum logic size} 1856 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1756 490 0 0 {name=MR2p3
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
C {devices/lab_pin.sym} 1736 490 0 0 {name=l69 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 1776 520 0 1 {name=l70 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 1776 460 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1776 490 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {clk predriver, fanout 5} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 710 0 0 {name=MC1n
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
C {devices/lab_pin.sym} -20 710 0 0 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 680 0 1 {name=l74 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 20 740 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 710 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clk predriver, fanout 5} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 710 0 0 {name=MC1p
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
C {devices/lab_pin.sym} 280 710 0 0 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 740 0 1 {name=l78 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 320 680 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 710 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clk driver: 150 ps edges into 50 ff} 700 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 710 0 0 {name=MC2n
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
C {devices/lab_pin.sym} 580 710 0 0 {name=l81 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 620 680 0 1 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 740 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 710 0 1 {name=l84 sig_type=std_logic lab=vss}
T {clk driver: 150 ps edges into 50 ff} 1070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 970 710 0 0 {name=MC2p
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
C {devices/lab_pin.sym} 950 710 0 0 {name=l85 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 990 740 0 1 {name=l86 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 990 680 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 990 710 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {estimated wire load} 70 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 930 0 0 {name=Cwr1
m=1
value=3f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 0 900 0 1 {name=l89 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 0 960 0 1 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 370 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 930 0 0 {name=Cwr2
m=1
value=3f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 300 900 0 1 {name=l91 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 300 960 0 1 {name=l92 sig_type=std_logic lab=vss}
T {estimated wire load} 670 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 930 0 0 {name=Cwc
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 600 900 0 1 {name=l93 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 960 0 1 {name=l94 sig_type=std_logic lab=vss}
