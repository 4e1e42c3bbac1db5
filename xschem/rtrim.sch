v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/rtrim.py: edit the script, not this file} -600 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 40 0 0 {name=p1 lab=vr}
C {devices/iopin.sym} -600 80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 120 0 0 {name=p3 lab=vdd}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=tc0}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=tc1}
C {devices/ipin.sym} -600 240 0 0 {name=p6 lab=tc2}
C {devices/ipin.sym} -600 280 0 0 {name=p7 lab=tc3}
C {devices/ipin.sym} -600 320 0 0 {name=p8 lab=tc4}
T {bit 0: 645 ohm at 27 c, 1 high_po piece or 1 generic_po piece} 0 0 0 0 0.2 0.2 {}
T {645 ohm a piece, 5.73 um wide: short head share} 130 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 80 0 0 {name=Rh0_0
L=10.1
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 50 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 110 0 1 {name=l2 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} -20 80 0 0 {name=l3 sig_type=std_logic lab=vss}
T {645 ohm a piece with its heads in r; w*l 201 um2 a piece} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 320 0 0 {name=Rg0_0
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 290 0 1 {name=l4 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 350 0 1 {name=l5 sig_type=std_logic lab=g0}
T {W/L 72/0.15: on-r small, source at vss} 100 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=Mh0
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} -20 560 0 0 {name=l6 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l7 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 20 590 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 560 0 1 {name=l9 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh0} 488 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 388 560 0 0 {name=Mg0
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} 368 560 0 0 {name=l10 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 408 530 0 1 {name=l11 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 408 590 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 408 560 0 1 {name=l13 sig_type=std_logic lab=vss}
T {static code inverter} 798 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 698 560 0 0 {name=Mip0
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
C {devices/lab_pin.sym} 678 560 0 0 {name=l14 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 718 590 0 1 {name=l15 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 718 530 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 718 560 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 1098 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 998 560 0 0 {name=Min0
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
C {devices/lab_pin.sym} 978 560 0 0 {name=l18 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 1018 530 0 1 {name=l19 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 1018 590 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1018 560 0 1 {name=l21 sig_type=std_logic lab=vss}
T {antenna: the tc bus meets a diffusion} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 800 0 0 {name=D0
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 830 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 770 0 1 {name=l23 sig_type=std_logic lab=tc0}
T {bit 1: 1290 ohm at 27 c, 1 high_po piece or 2 generic_po pieces} 0 990 0 0 0.2 0.2 {}
T {1290 ohm a piece, 5.73 um wide: short head share} 130 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1070 0 0 {name=Rh1_0
L=21.49
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1040 0 1 {name=l24 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 1100 0 1 {name=l25 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} -20 1070 0 0 {name=l26 sig_type=std_logic lab=vss}
T {645 ohm a piece with its heads in r; w*l 201 um2 a piece} 130 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 1310 0 0 {name=Rg1_0
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 1340 0 1 {name=l28 sig_type=std_logic lab=g1_1}
C {sky130_fd_pr/res_generic_po.sym} 526 1310 0 0 {name=Rg1_1
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 526 1280 0 1 {name=l29 sig_type=std_logic lab=g1_1}
C {devices/lab_pin.sym} 526 1340 0 1 {name=l30 sig_type=std_logic lab=g1}
T {W/L 72/0.15: on-r small, source at n1} 100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=Mh1
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} -20 1550 0 0 {name=l31 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l32 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l34 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh1} 482 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 1550 0 0 {name=Mg1
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} 362 1550 0 0 {name=l35 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 402 1520 0 1 {name=l36 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 402 1580 0 1 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 402 1550 0 1 {name=l38 sig_type=std_logic lab=vss}
T {static code inverter} 792 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 692 1550 0 0 {name=Mip1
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
C {devices/lab_pin.sym} 672 1550 0 0 {name=l39 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 712 1580 0 1 {name=l40 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 712 1520 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 712 1550 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 1092 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 992 1550 0 0 {name=Min1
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
C {devices/lab_pin.sym} 972 1550 0 0 {name=l43 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 1012 1520 0 1 {name=l44 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 1012 1580 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1012 1550 0 1 {name=l46 sig_type=std_logic lab=vss}
T {antenna: the tc bus meets a diffusion} 70 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1790 0 0 {name=D1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1760 0 1 {name=l48 sig_type=std_logic lab=tc1}
T {bit 2: 2580 ohm at 27 c, 1 high_po piece or 4 generic_po pieces} 0 1980 0 0 0.2 0.2 {}
T {2580 ohm a piece, 5.73 um wide: short head share} 130 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2060 0 0 {name=Rh2_0
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l49 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l50 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l51 sig_type=std_logic lab=vss}
T {645 ohm a piece with its heads in r; w*l 201 um2 a piece} 130 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 2300 0 0 {name=Rg2_0
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l52 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 2330 0 1 {name=l53 sig_type=std_logic lab=g2_1}
C {sky130_fd_pr/res_generic_po.sym} 526 2300 0 0 {name=Rg2_1
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 526 2270 0 1 {name=l54 sig_type=std_logic lab=g2_1}
C {devices/lab_pin.sym} 526 2330 0 1 {name=l55 sig_type=std_logic lab=g2_2}
C {sky130_fd_pr/res_generic_po.sym} 826 2300 0 0 {name=Rg2_2
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 826 2270 0 1 {name=l56 sig_type=std_logic lab=g2_2}
C {devices/lab_pin.sym} 826 2330 0 1 {name=l57 sig_type=std_logic lab=g2_3}
C {sky130_fd_pr/res_generic_po.sym} 1126 2300 0 0 {name=Rg2_3
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 1126 2270 0 1 {name=l58 sig_type=std_logic lab=g2_3}
C {devices/lab_pin.sym} 1126 2330 0 1 {name=l59 sig_type=std_logic lab=g2}
T {W/L 72/0.15: on-r small, source at n2} 100 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2540 0 0 {name=Mh2
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} -20 2540 0 0 {name=l60 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l61 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l62 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l63 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh2} 482 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 2540 0 0 {name=Mg2
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} 362 2540 0 0 {name=l64 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 402 2510 0 1 {name=l65 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 402 2570 0 1 {name=l66 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 402 2540 0 1 {name=l67 sig_type=std_logic lab=vss}
T {static code inverter} 792 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 692 2540 0 0 {name=Mip2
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
C {devices/lab_pin.sym} 672 2540 0 0 {name=l68 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 712 2570 0 1 {name=l69 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 712 2510 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 712 2540 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 1092 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 992 2540 0 0 {name=Min2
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
C {devices/lab_pin.sym} 972 2540 0 0 {name=l72 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 1012 2510 0 1 {name=l73 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 1012 2570 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1012 2540 0 1 {name=l75 sig_type=std_logic lab=vss}
T {antenna: the tc bus meets a diffusion} 70 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 2780 0 0 {name=D2
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2810 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 2750 0 1 {name=l77 sig_type=std_logic lab=tc2}
T {bit 3: 5160 ohm at 27 c, 2 high_po pieces or 8 generic_po pieces} 0 2970 0 0 0.2 0.2 {}
T {2580 ohm a piece, 5.73 um wide: short head share} 130 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 3050 0 0 {name=Rh3_0
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 3020 0 1 {name=l78 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 0 3080 0 1 {name=l79 sig_type=std_logic lab=h3_1}
C {devices/lab_pin.sym} -20 3050 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 478 3050 0 0 {name=Rh3_1
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 478 3020 0 1 {name=l81 sig_type=std_logic lab=h3_1}
C {devices/lab_pin.sym} 478 3080 0 1 {name=l82 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 458 3050 0 0 {name=l83 sig_type=std_logic lab=vss}
T {645 ohm a piece with its heads in r; w*l 201 um2 a piece} 130 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 3290 0 0 {name=Rg3_0
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 3260 0 1 {name=l84 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 0 3320 0 1 {name=l85 sig_type=std_logic lab=g3_1}
C {sky130_fd_pr/res_generic_po.sym} 526 3290 0 0 {name=Rg3_1
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 526 3260 0 1 {name=l86 sig_type=std_logic lab=g3_1}
C {devices/lab_pin.sym} 526 3320 0 1 {name=l87 sig_type=std_logic lab=g3_2}
C {sky130_fd_pr/res_generic_po.sym} 826 3290 0 0 {name=Rg3_2
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 826 3260 0 1 {name=l88 sig_type=std_logic lab=g3_2}
C {devices/lab_pin.sym} 826 3320 0 1 {name=l89 sig_type=std_logic lab=g3_3}
C {sky130_fd_pr/res_generic_po.sym} 1126 3290 0 0 {name=Rg3_3
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 1126 3260 0 1 {name=l90 sig_type=std_logic lab=g3_3}
C {devices/lab_pin.sym} 1126 3320 0 1 {name=l91 sig_type=std_logic lab=g3_4}
C {sky130_fd_pr/res_generic_po.sym} 0 3530 0 0 {name=Rg3_4
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 3500 0 1 {name=l92 sig_type=std_logic lab=g3_4}
C {devices/lab_pin.sym} 0 3560 0 1 {name=l93 sig_type=std_logic lab=g3_5}
C {sky130_fd_pr/res_generic_po.sym} 300 3530 0 0 {name=Rg3_5
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 300 3500 0 1 {name=l94 sig_type=std_logic lab=g3_5}
C {devices/lab_pin.sym} 300 3560 0 1 {name=l95 sig_type=std_logic lab=g3_6}
C {sky130_fd_pr/res_generic_po.sym} 600 3530 0 0 {name=Rg3_6
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 600 3500 0 1 {name=l96 sig_type=std_logic lab=g3_6}
C {devices/lab_pin.sym} 600 3560 0 1 {name=l97 sig_type=std_logic lab=g3_7}
C {sky130_fd_pr/res_generic_po.sym} 900 3530 0 0 {name=Rg3_7
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 900 3500 0 1 {name=l98 sig_type=std_logic lab=g3_7}
C {devices/lab_pin.sym} 900 3560 0 1 {name=l99 sig_type=std_logic lab=g3}
T {W/L 72/0.15: on-r small, source at n3} 100 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3770 0 0 {name=Mh3
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} -20 3770 0 0 {name=l100 sig_type=std_logic lab=tcb3}
C {devices/lab_pin.sym} 20 3740 0 1 {name=l101 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l102 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l103 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh3} 482 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 3770 0 0 {name=Mg3
W=72
L=0.15
nf=12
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
C {devices/lab_pin.sym} 362 3770 0 0 {name=l104 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 402 3740 0 1 {name=l105 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 402 3800 0 1 {name=l106 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 402 3770 0 1 {name=l107 sig_type=std_logic lab=vss}
T {static code inverter} 792 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 692 3770 0 0 {name=Mip3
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
C {devices/lab_pin.sym} 672 3770 0 0 {name=l108 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 712 3800 0 1 {name=l109 sig_type=std_logic lab=tcb3}
C {devices/lab_pin.sym} 712 3740 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 712 3770 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 1092 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 992 3770 0 0 {name=Min3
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
C {devices/lab_pin.sym} 972 3770 0 0 {name=l112 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 1012 3740 0 1 {name=l113 sig_type=std_logic lab=tcb3}
C {devices/lab_pin.sym} 1012 3800 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1012 3770 0 1 {name=l115 sig_type=std_logic lab=vss}
T {antenna: the tc bus meets a diffusion} 70 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 4010 0 0 {name=D3
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 4040 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 3980 0 1 {name=l117 sig_type=std_logic lab=tc3}
T {bit 4: 10320 ohm at 27 c, 4 high_po pieces or 16 generic_po pieces} 0 4200 0 0 0.2 0.2 {}
T {2580 ohm a piece, 5.73 um wide: short head share} 130 4270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 4280 0 0 {name=Rh4_0
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 4250 0 1 {name=l118 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 0 4310 0 1 {name=l119 sig_type=std_logic lab=h4_1}
C {devices/lab_pin.sym} -20 4280 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 478 4280 0 0 {name=Rh4_1
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 478 4250 0 1 {name=l121 sig_type=std_logic lab=h4_1}
C {devices/lab_pin.sym} 478 4310 0 1 {name=l122 sig_type=std_logic lab=h4_2}
C {devices/lab_pin.sym} 458 4280 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 778 4280 0 0 {name=Rh4_2
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 778 4250 0 1 {name=l124 sig_type=std_logic lab=h4_2}
C {devices/lab_pin.sym} 778 4310 0 1 {name=l125 sig_type=std_logic lab=h4_3}
C {devices/lab_pin.sym} 758 4280 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1078 4280 0 0 {name=Rh4_3
L=44.26
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1078 4250 0 1 {name=l127 sig_type=std_logic lab=h4_3}
C {devices/lab_pin.sym} 1078 4310 0 1 {name=l128 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 1058 4280 0 0 {name=l129 sig_type=std_logic lab=vss}
T {645 ohm a piece with its heads in r; w*l 201 um2 a piece} 130 4510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 4520 0 0 {name=Rg4_0
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 4490 0 1 {name=l130 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 0 4550 0 1 {name=l131 sig_type=std_logic lab=g4_1}
C {sky130_fd_pr/res_generic_po.sym} 526 4520 0 0 {name=Rg4_1
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 526 4490 0 1 {name=l132 sig_type=std_logic lab=g4_1}
C {devices/lab_pin.sym} 526 4550 0 1 {name=l133 sig_type=std_logic lab=g4_2}
C {sky130_fd_pr/res_generic_po.sym} 826 4520 0 0 {name=Rg4_2
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 826 4490 0 1 {name=l134 sig_type=std_logic lab=g4_2}
C {devices/lab_pin.sym} 826 4550 0 1 {name=l135 sig_type=std_logic lab=g4_3}
C {sky130_fd_pr/res_generic_po.sym} 1126 4520 0 0 {name=Rg4_3
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 1126 4490 0 1 {name=l136 sig_type=std_logic lab=g4_3}
C {devices/lab_pin.sym} 1126 4550 0 1 {name=l137 sig_type=std_logic lab=g4_4}
C {sky130_fd_pr/res_generic_po.sym} 0 4760 0 0 {name=Rg4_4
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 4730 0 1 {name=l138 sig_type=std_logic lab=g4_4}
C {devices/lab_pin.sym} 0 4790 0 1 {name=l139 sig_type=std_logic lab=g4_5}
C {sky130_fd_pr/res_generic_po.sym} 300 4760 0 0 {name=Rg4_5
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 300 4730 0 1 {name=l140 sig_type=std_logic lab=g4_5}
C {devices/lab_pin.sym} 300 4790 0 1 {name=l141 sig_type=std_logic lab=g4_6}
C {sky130_fd_pr/res_generic_po.sym} 600 4760 0 0 {name=Rg4_6
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 600 4730 0 1 {name=l142 sig_type=std_logic lab=g4_6}
C {devices/lab_pin.sym} 600 4790 0 1 {name=l143 sig_type=std_logic lab=g4_7}
C {sky130_fd_pr/res_generic_po.sym} 900 4760 0 0 {name=Rg4_7
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 900 4730 0 1 {name=l144 sig_type=std_logic lab=g4_7}
C {devices/lab_pin.sym} 900 4790 0 1 {name=l145 sig_type=std_logic lab=g4_8}
C {sky130_fd_pr/res_generic_po.sym} 0 5000 0 0 {name=Rg4_8
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l146 sig_type=std_logic lab=g4_8}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l147 sig_type=std_logic lab=g4_9}
C {sky130_fd_pr/res_generic_po.sym} 300 5000 0 0 {name=Rg4_9
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 300 4970 0 1 {name=l148 sig_type=std_logic lab=g4_9}
C {devices/lab_pin.sym} 300 5030 0 1 {name=l149 sig_type=std_logic lab=g4_10}
C {sky130_fd_pr/res_generic_po.sym} 600 5000 0 0 {name=Rg4_10
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 600 4970 0 1 {name=l150 sig_type=std_logic lab=g4_10}
C {devices/lab_pin.sym} 600 5030 0 1 {name=l151 sig_type=std_logic lab=g4_11}
C {sky130_fd_pr/res_generic_po.sym} 900 5000 0 0 {name=Rg4_11
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 900 4970 0 1 {name=l152 sig_type=std_logic lab=g4_11}
C {devices/lab_pin.sym} 900 5030 0 1 {name=l153 sig_type=std_logic lab=g4_12}
C {sky130_fd_pr/res_generic_po.sym} 0 5240 0 0 {name=Rg4_12
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 0 5210 0 1 {name=l154 sig_type=std_logic lab=g4_12}
C {devices/lab_pin.sym} 0 5270 0 1 {name=l155 sig_type=std_logic lab=g4_13}
C {sky130_fd_pr/res_generic_po.sym} 300 5240 0 0 {name=Rg4_13
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 300 5210 0 1 {name=l156 sig_type=std_logic lab=g4_13}
C {devices/lab_pin.sym} 300 5270 0 1 {name=l157 sig_type=std_logic lab=g4_14}
C {sky130_fd_pr/res_generic_po.sym} 600 5240 0 0 {name=Rg4_14
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 600 5210 0 1 {name=l158 sig_type=std_logic lab=g4_14}
C {devices/lab_pin.sym} 600 5270 0 1 {name=l159 sig_type=std_logic lab=g4_15}
C {sky130_fd_pr/res_generic_po.sym} 900 5240 0 0 {name=Rg4_15
W=4
L=50.2
model=res_generic_po
spiceprefix=X
mult="1 r='2*(sw_rcp1/11+sw_rp1*0.215/4.0)'"
}
C {devices/lab_pin.sym} 900 5210 0 1 {name=l160 sig_type=std_logic lab=g4_15}
C {devices/lab_pin.sym} 900 5270 0 1 {name=l161 sig_type=std_logic lab=g4}
T {W/L 96/0.15: on-r small, source at n4} 100 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5480 0 0 {name=Mh4
W=96
L=0.15
nf=16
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
C {devices/lab_pin.sym} -20 5480 0 0 {name=l162 sig_type=std_logic lab=tcb4}
C {devices/lab_pin.sym} 20 5450 0 1 {name=l163 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 20 5510 0 1 {name=l164 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 5480 0 1 {name=l165 sig_type=std_logic lab=vss}
T {W/L 96/0.15: equal to Mh4} 482 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 5480 0 0 {name=Mg4
W=96
L=0.15
nf=16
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
C {devices/lab_pin.sym} 362 5480 0 0 {name=l166 sig_type=std_logic lab=tc4}
C {devices/lab_pin.sym} 402 5450 0 1 {name=l167 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 402 5510 0 1 {name=l168 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 402 5480 0 1 {name=l169 sig_type=std_logic lab=vss}
T {static code inverter} 792 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 692 5480 0 0 {name=Mip4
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
C {devices/lab_pin.sym} 672 5480 0 0 {name=l170 sig_type=std_logic lab=tc4}
C {devices/lab_pin.sym} 712 5510 0 1 {name=l171 sig_type=std_logic lab=tcb4}
C {devices/lab_pin.sym} 712 5450 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 712 5480 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 1092 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 992 5480 0 0 {name=Min4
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
C {devices/lab_pin.sym} 972 5480 0 0 {name=l174 sig_type=std_logic lab=tc4}
C {devices/lab_pin.sym} 1012 5450 0 1 {name=l175 sig_type=std_logic lab=tcb4}
C {devices/lab_pin.sym} 1012 5510 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1012 5480 0 1 {name=l177 sig_type=std_logic lab=vss}
T {antenna: the tc bus meets a diffusion} 70 5710 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 5720 0 0 {name=D4
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 5750 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 5690 0 1 {name=l179 sig_type=std_logic lab=tc4}
