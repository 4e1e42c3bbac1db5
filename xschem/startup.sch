v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: senses current in a cascoded i_b/8 copy, injects into node x until it flows, then releases hold} -60 -560 0 0 0.3 0.3 {}
T {i_b/8 copy: senses
current, not vbp alone} 210 -390 0 0 0.2 0.2 {}
T {cascode: no current
until vbpc is up too} 210 -290 0 0 0.2 0.2 {}
T {mpd0, mpd1: long-l weak pull-down:
about i_b/40, below the copy
at every corner} 210 -60 0 0 0.2 0.2 {}
T {mos capacitor 0.5 pf: filters ramp kicks,
delays hold past the loop settling} 400 60 0 0 0.2 0.2 {}
T {logic inverter} 840 -270 0 0 0.2 0.2 {}
T {minimum nmos, static load} 730 -30 0 0 0.2 0.2 {}
T {logic inverter} 1140 -270 0 0 0.2 0.2 {}
T {minimum nmos, static load} 1030 -30 0 0 0.2 0.2 {}
T {injector: about 3x i_b when on;
regular vt keeps its leakage
off at ff 125 c} 1370 -410 0 0 0.2 0.2 {}
T {hold driver} 1600 -270 0 0 0.2 0.2 {}
T {minimum nmos, static load} 1490 -30 0 0 0.2 0.2 {}
N -60 -460 1480 -460 {lab=vdd}
N -60 160 1480 160 {lab=vss}
N 120 -460 120 -390 {lab=vdd}
N 40 -360 80 -360 {lab=vbp}
N 40 -260 80 -260 {lab=vbpc}
N 120 -330 120 -290 {lab=cs}
N 120 -310 250 -310 {lab=cs}
N 120 -230 120 -130 {lab=sn}
N 80 -100 60 -100 {lab=vdd}
N 60 -100 60 0 {lab=vdd}
N 60 0 80 0 {lab=vdd}
N 40 -50 60 -50 {lab=vdd}
N 120 -70 120 -30 {lab=pd1}
N 120 30 120 160 {lab=vss}
N 120 -180 660 -180 {lab=sn}
N 430 -180 430 -120 {lab=sn}
N 400 -80 460 -80 {lab=vss}
N 430 -80 430 160 {lab=vss}
N 720 -460 720 -290 {lab=vdd}
N 680 -260 660 -260 {lab=sn}
N 660 -260 660 -100 {lab=sn}
N 660 -100 680 -100 {lab=sn}
N 720 -230 720 -130 {lab=on}
N 720 -70 720 160 {lab=vss}
N 720 -180 960 -180 {lab=on}
N 1020 -460 1020 -290 {lab=vdd}
N 980 -260 960 -260 {lab=on}
N 960 -260 960 -100 {lab=on}
N 960 -100 980 -100 {lab=on}
N 1020 -230 1020 -130 {lab=en_n}
N 1020 -70 1020 160 {lab=vss}
N 1020 -180 1420 -180 {lab=en_n}
N 1280 -460 1280 -410 {lab=vdd}
N 1240 -380 1220 -380 {lab=en_n}
N 1220 -380 1220 -180 {lab=en_n}
N 1280 -350 1280 -330 {lab=inj}
N 1280 -330 1320 -330 {lab=inj}
N 1480 -460 1480 -290 {lab=vdd}
N 1440 -260 1420 -260 {lab=en_n}
N 1420 -260 1420 -100 {lab=en_n}
N 1420 -100 1440 -100 {lab=en_n}
N 1480 -230 1480 -130 {lab=hold}
N 1480 -70 1480 160 {lab=vss}
N 1480 -180 1580 -180 {lab=hold}
C {devices/iopin.sym} -60 -460 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 40 -260 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} 1320 -330 0 0 {name=p5 lab=inj}
C {devices/opin.sym} 1580 -180 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -360 0 0 {name=Msm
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
C {devices/lab_pin.sym} 120 -360 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 250 -310 0 0 {name=l2 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=Msc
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
C {devices/lab_pin.sym} 120 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=Mpd0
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
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 120 -50 0 0 {name=l6 sig_type=std_logic lab=pd1}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mpd1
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
C {devices/lab_pin.sym} 120 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 300 -180 0 0 {name=l8 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 430 -100 1 0 {name=Mcs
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=Mip1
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
C {devices/lab_pin.sym} 720 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=Min1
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
C {devices/lab_pin.sym} 720 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 800 -180 0 0 {name=l11 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=Mip2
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
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=Min2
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
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1320 -180 0 0 {name=l14 sig_type=std_logic lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -260 0 0 {name=Mip3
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
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -100 0 0 {name=Min3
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
C {devices/lab_pin.sym} 1480 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -380 0 0 {name=Minj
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
C {devices/lab_pin.sym} 1280 -380 0 1 {name=l17 sig_type=std_logic lab=vdd}
