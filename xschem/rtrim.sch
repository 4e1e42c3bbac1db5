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
T {670 ohm at 27 c, 5.73 um wide: short head share} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 50 0 0 {name=Rh0
L=10.54
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 20 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 80 0 1 {name=l2 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} -20 50 0 0 {name=l3 sig_type=std_logic lab=vss}
T {670 ohm, w*l >= 200 um2 for matching} 602 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 472 50 0 0 {name=Rg0
W=4.5
L=61.8
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 472 20 0 1 {name=l4 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 472 80 0 1 {name=l5 sig_type=std_logic lab=g0}
T {W/L 72/0.15: on-r small, source at vss} 100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 290 0 0 {name=Mh0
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
C {devices/lab_pin.sym} -20 290 0 0 {name=l6 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 20 320 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh0} 488 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 388 290 0 0 {name=Mg0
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
C {devices/lab_pin.sym} 368 290 0 0 {name=l10 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 408 260 0 1 {name=l11 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 408 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 408 290 0 1 {name=l13 sig_type=std_logic lab=vss}
T {static code inverter} 100 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 530 0 0 {name=Mip0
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
C {devices/lab_pin.sym} -20 530 0 0 {name=l14 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 20 560 0 1 {name=l15 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 20 500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 530 0 0 {name=Min0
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
C {devices/lab_pin.sym} 280 530 0 0 {name=l18 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 320 500 0 1 {name=l19 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 320 560 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 530 0 1 {name=l21 sig_type=std_logic lab=vss}
T {1340 ohm at 27 c, 5.73 um wide: short head share} 130 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 770 0 0 {name=Rh1
L=22.37
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 740 0 1 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 800 0 1 {name=l23 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} -20 770 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1340 ohm, w*l >= 200 um2 for matching} 608 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 478 770 0 0 {name=Rg1
W=4.5
L=123.5
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 478 740 0 1 {name=l25 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 478 800 0 1 {name=l26 sig_type=std_logic lab=g1}
T {W/L 72/0.15: on-r small, source at n1} 100 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1010 0 0 {name=Mh1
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
C {devices/lab_pin.sym} -20 1010 0 0 {name=l27 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 20 980 0 1 {name=l28 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l30 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh1} 482 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 1010 0 0 {name=Mg1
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
C {devices/lab_pin.sym} 362 1010 0 0 {name=l31 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 402 980 0 1 {name=l32 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 402 1040 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 402 1010 0 1 {name=l34 sig_type=std_logic lab=vss}
T {static code inverter} 100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=Mip1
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
C {devices/lab_pin.sym} -20 1250 0 0 {name=l35 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=Min1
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
C {devices/lab_pin.sym} 280 1250 0 0 {name=l39 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l40 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l42 sig_type=std_logic lab=vss}
T {2680 ohm at 27 c, 5.73 um wide: short head share} 130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1490 0 0 {name=Rh2
L=46.03
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1460 0 1 {name=l43 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 1520 0 1 {name=l44 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} -20 1490 0 0 {name=l45 sig_type=std_logic lab=vss}
T {2680 ohm, w*l >= 200 um2 for matching} 608 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 478 1490 0 0 {name=Rg2
W=4.5
L=247.1
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 478 1460 0 1 {name=l46 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 478 1520 0 1 {name=l47 sig_type=std_logic lab=g2}
T {W/L 72/0.15: on-r small, source at n2} 100 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1730 0 0 {name=Mh2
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
C {devices/lab_pin.sym} -20 1730 0 0 {name=l48 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l49 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l51 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh2} 482 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 1730 0 0 {name=Mg2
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
C {devices/lab_pin.sym} 362 1730 0 0 {name=l52 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 402 1700 0 1 {name=l53 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 402 1760 0 1 {name=l54 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 402 1730 0 1 {name=l55 sig_type=std_logic lab=vss}
T {static code inverter} 100 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1970 0 0 {name=Mip2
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
C {devices/lab_pin.sym} -20 1970 0 0 {name=l56 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l57 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 400 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1970 0 0 {name=Min2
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
C {devices/lab_pin.sym} 280 1970 0 0 {name=l60 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 320 1940 0 1 {name=l61 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l63 sig_type=std_logic lab=vss}
T {5360 ohm at 27 c, 5.73 um wide: short head share} 130 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2210 0 0 {name=Rh3
L=93.34
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2180 0 1 {name=l64 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 0 2240 0 1 {name=l65 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} -20 2210 0 0 {name=l66 sig_type=std_logic lab=vss}
T {5360 ohm, w*l >= 200 um2 for matching} 608 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 478 2210 0 0 {name=Rg3
W=4.5
L=494.2
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 478 2180 0 1 {name=l67 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 478 2240 0 1 {name=l68 sig_type=std_logic lab=g3}
T {W/L 72/0.15: on-r small, source at n3} 100 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=Mh3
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
C {devices/lab_pin.sym} -20 2450 0 0 {name=l69 sig_type=std_logic lab=tcb3}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l70 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l71 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W/L 72/0.15: equal to Mh3} 482 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 2450 0 0 {name=Mg3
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
C {devices/lab_pin.sym} 362 2450 0 0 {name=l73 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 402 2420 0 1 {name=l74 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 402 2480 0 1 {name=l75 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 402 2450 0 1 {name=l76 sig_type=std_logic lab=vss}
T {static code inverter} 100 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2690 0 0 {name=Mip3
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
C {devices/lab_pin.sym} -20 2690 0 0 {name=l77 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l78 sig_type=std_logic lab=tcb3}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 400 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2690 0 0 {name=Min3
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
C {devices/lab_pin.sym} 280 2690 0 0 {name=l81 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 320 2660 0 1 {name=l82 sig_type=std_logic lab=tcb3}
C {devices/lab_pin.sym} 320 2720 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2690 0 1 {name=l84 sig_type=std_logic lab=vss}
T {10720 ohm at 27 c, 5.73 um wide: short head share} 130 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2930 0 0 {name=Rh4
L=187.97
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2900 0 1 {name=l85 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 0 2960 0 1 {name=l86 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} -20 2930 0 0 {name=l87 sig_type=std_logic lab=vss}
T {10720 ohm, w*l >= 200 um2 for matching} 614 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 484 2930 0 0 {name=Rg4
W=4.5
L=988.4
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 484 2900 0 1 {name=l88 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 484 2960 0 1 {name=l89 sig_type=std_logic lab=g4}
T {W/L 96/0.15: on-r small, source at n4} 100 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3170 0 0 {name=Mh4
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
C {devices/lab_pin.sym} -20 3170 0 0 {name=l90 sig_type=std_logic lab=tcb4}
C {devices/lab_pin.sym} 20 3140 0 1 {name=l91 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l92 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l93 sig_type=std_logic lab=vss}
T {W/L 96/0.15: equal to Mh4} 482 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 382 3170 0 0 {name=Mg4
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
C {devices/lab_pin.sym} 362 3170 0 0 {name=l94 sig_type=std_logic lab=tc4}
C {devices/lab_pin.sym} 402 3140 0 1 {name=l95 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 402 3200 0 1 {name=l96 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 402 3170 0 1 {name=l97 sig_type=std_logic lab=vss}
T {static code inverter} 100 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3410 0 0 {name=Mip4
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
C {devices/lab_pin.sym} -20 3410 0 0 {name=l98 sig_type=std_logic lab=tc4}
C {devices/lab_pin.sym} 20 3440 0 1 {name=l99 sig_type=std_logic lab=tcb4}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {minimum nmos, static} 400 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3410 0 0 {name=Min4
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
C {devices/lab_pin.sym} 280 3410 0 0 {name=l102 sig_type=std_logic lab=tc4}
C {devices/lab_pin.sym} 320 3380 0 1 {name=l103 sig_type=std_logic lab=tcb4}
C {devices/lab_pin.sym} 320 3440 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3410 0 1 {name=l105 sig_type=std_logic lab=vss}
