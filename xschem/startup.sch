v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/startup.py: edit the script, not this file} -600 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} -600 200 0 0 {name=p5 lab=inj}
C {devices/opin.sym} -600 240 0 0 {name=p6 lab=hold}
T {i_b/8 copy: senses current, not vbp alone} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=Msm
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {cascode: no current until vbpc is up too} 506 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 406 50 0 0 {name=Msc
W=3.75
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
C {devices/lab_pin.sym} 386 50 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 426 80 0 1 {name=l6 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 426 20 0 1 {name=l7 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 426 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {estimated wire load} 876 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 806 50 0 0 {name=cws
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 806 20 0 1 {name=l9 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 806 80 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {long-l weak pull-down: about i_b/40, below the copy at every corner} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=Mpd0
W=0.5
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
C {devices/lab_pin.sym} -20 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=vss}
T {long-l weak pull-down: about i_b/40, below the copy at every corner} 662 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 562 270 0 0 {name=Mpd1
W=0.5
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
C {devices/lab_pin.sym} 542 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 582 240 0 1 {name=l16 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 582 300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 582 270 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 1194 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1124 270 0 0 {name=cwn
m=1
value=3f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 1124 240 0 1 {name=l19 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1124 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mos capacitor 0.5 pf: filters ramp kicks, delays hold past the loop settling} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=Mcs
W=8
L=8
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
C {devices/lab_pin.sym} -20 490 0 0 {name=l21 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 460 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 490 0 1 {name=l24 sig_type=std_logic lab=vss}
T {logic inverter} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 710 0 0 {name=Mip1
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
C {devices/lab_pin.sym} -20 710 0 0 {name=l25 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 740 0 1 {name=l26 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 680 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 710 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum nmos, static load} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 710 0 0 {name=Min1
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
C {devices/lab_pin.sym} 280 710 0 0 {name=l29 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 320 680 0 1 {name=l30 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 320 740 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 710 0 1 {name=l32 sig_type=std_logic lab=vss}
T {logic inverter} 100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 930 0 0 {name=Mip2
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
C {devices/lab_pin.sym} -20 930 0 0 {name=l33 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 960 0 1 {name=l34 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 900 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum nmos, static load} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 930 0 0 {name=Min2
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
C {devices/lab_pin.sym} 280 930 0 0 {name=l37 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 320 900 0 1 {name=l38 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 960 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 930 0 1 {name=l40 sig_type=std_logic lab=vss}
T {hold driver} 100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=Mip3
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
C {devices/lab_pin.sym} -20 1150 0 0 {name=l41 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l42 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum nmos, static load} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=Min3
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
C {devices/lab_pin.sym} 280 1150 0 0 {name=l45 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l46 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} 70 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1370 0 0 {name=cwo
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 0 1340 0 1 {name=l49 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 0 1400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 370 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1370 0 0 {name=cwe
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 300 1340 0 1 {name=l51 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 300 1400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {injector: about 3x i_b when on; regular vt keeps its leakage off at ff 125 c} 100 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1590 0 0 {name=Minj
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
C {devices/lab_pin.sym} -20 1590 0 0 {name=l53 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l54 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l56 sig_type=std_logic lab=vdd}
