osc: frequency and duty of clk at mid codes, from a 10 ns supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include clock_bench.spice
.param vdd=1.8
* mid codes unless a corner sets the frequency code
.param fcode=512

vsup vs 0 pwl(0 0 10n {vdd})
xb vs clk clock_bench fc={fcode} tc=16

* klu solver: same time points, faster
.options klu
* only the nodes written
.save v(clk)
.tran 0.1n 0.8u 0 0.1n
.control
run
wrdata osc.txt v(clk)
.endc
.end
