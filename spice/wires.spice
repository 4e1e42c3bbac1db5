* wires: the wiring between the macro's leaves, a cell of its own drawn by layout/retrim_clock.tcl; its nets are its
* ports and it holds no device, so that its extraction, a leaf, carries the wiring's capacitance (inj also reaches
* rosc_core's xg pin)
.subckt wires vdd vss vr vbp vbpc inj hold rst1 rst2 q qb vint1 vint2 clk rst_n ready tc0 tc1 tc2 tc3 tc4 fc0 fc1
+ fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9
.ends wires
