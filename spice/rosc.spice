* rosc: the oscillator with its start-up, trims and output stage, and the wiring between them (rst_n and ready only
* pass through it, on the wires cell's way to the macro's pins)
.include wires.spice
.subckt rosc vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rst_n ready
xcore vdd vss vr vbp vbpc inj inj rst1 rst2 vint1 vint2 q qb rosc_core
xw vdd vss vr vbp vbpc inj hold rst1 rst2 q qb vint1 vint2 clk rst_n ready tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4
+ fc5 fc6 fc7 fc8 fc9 wires
xstart vdd vss vbp vbpc inj hold startup
xr vr vss vdd tc0 tc1 tc2 tc3 tc4 rtrim
xc1 vint1 vss vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim
xc2 vint2 vss vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim
xout vdd vss q qb hold rst1 rst2 clk outbuf
.ends rosc
