* rosc: the oscillator with its start-up, trims and output stage
.subckt rosc vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk
xcore vdd vss vr vbp vbpc inj inj rst1 rst2 vint1 vint2 q qb rosc_core
xstart vdd vss vbp vbpc inj hold startup
xr vr vss vdd tc0 tc1 tc2 tc3 tc4 rtrim
xc1 vint1 vss vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim
xc2 vint2 vss vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim
xout vdd vss q qb hold rst1 rst2 clk outbuf
.ends rosc
