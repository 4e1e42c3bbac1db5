* rosc_core with its real neighbours, its integrators' inputs and resets left to the bench: rtrim at mid code, the
* start-up cell, and the output stage loading q and qb (its reset outputs on nodes of their own)
.include ../spice/wires.spice
.subckt core_fixture vdd vint1 vint2 rst1 rst2
xcore vdd 0 vr vbp vbpc inj inj rst1 rst2 vint1 vint2 q qb rosc_core
xr vr 0 vdd tcl tcl tcl tcl tch rtrim
xstart vdd 0 vbp vbpc inj hold startup
xout vdd 0 q qb hold rst1o rst2o clk outbuf
cclk clk 0 50f
* the wiring between the blocks on the core's side of each net; no trim array or ready logic here, so their nets lie
* on the supplies
xw vdd 0 vr vbp vbpc inj hold rst1 rst2 q qb vint1 vint2 clk vdd 0 tcl tcl tcl tcl tch 0 0 0 0 0 0 0 0 0 0 wires
rtl tcl 0 1k
rth tch vdd 1k
.ends core_fixture
