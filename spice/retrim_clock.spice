* retrim_clock: the macro's top level, the oscillator and the ready logic (the flow's gate netlist)
.include rosc.spice

.subckt retrim_clock vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rst_n ready
xrosc vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rst_n ready rosc
xready clk rst_n ready vdd vss ready_logic
.ends retrim_clock
