* the blocks of rosc wired as in spice/rosc.spice, for the block benches: 0 V sources read the current in R (vir)
* and the injector's current (vii); the bench joins inj and xg or breaks the loop there; mid codes through 1 kohm
xcore vdd 0 vr vbp vbpc inj xg rst1 rst2 vint1 vint2 q qb rosc_core
vir vr vrt 0
xr vrt 0 vdd tcl tcl tcl tcl tch rtrim
xstart vdd 0 vbp vbpc injs hold startup
vii injs inj 0
xc1 vint1 0 vdd fcl fcl fcl fcl fcl fcl fcl fcl fcl fch ctrim
xc2 vint2 0 vdd fcl fcl fcl fcl fcl fcl fcl fcl fcl fch ctrim
xout vdd 0 q qb hold rst1 rst2 clk outbuf
cclk clk 0 50f
* the wiring between the blocks (spice/wires.spice); rst_n and ready on the supplies, as no ready logic is here
.include ../spice/wires.spice
xw vdd 0 vr vbp vbpc inj hold rst1 rst2 q qb vint1 vint2 clk vdd 0 tcl tcl tcl tcl tch fcl fcl fcl fcl fcl fcl fcl fcl
+ fcl fch wires

rtl tcl 0 1k
rth tch vdd 1k
rfl fcl 0 1k
rfh fch vdd 1k
