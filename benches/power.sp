power: supply power while oscillating at mid codes, 50 fF on clk
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include clock_bench.spice
.param vdd=1.8

vsup vs 0 pwl(0 0 10n {vdd})
xb vs clk clock_bench fc=512 tc=16

* klu solver: same time points, faster
.options klu
* only the nodes written
.save v(clk) v(vs) i(vsup)
.tran 0.1n 0.8u 0 0.1n
.control
run
* the current that vsup delivers; a bare -i() would be read as a difference with the vector before it
let idd = -i(vsup)
wrdata power.txt v(clk) v(vs) idd
.endc
.end
