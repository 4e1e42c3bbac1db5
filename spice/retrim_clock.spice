* retrim_clock: the macro's top level (the ready logic joins it later)
.include rosc.spice

.subckt retrim_clock vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk
xrosc vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rosc
.ends retrim_clock
