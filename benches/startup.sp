startup: clk after a 10 ns supply ramp, and after a start from both integrators charged with the latch cleared
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include clock_bench.spice
.param vdd=1.8

vsup vs 0 pwl(0 0 10n {vdd})
xb vs clk clock_bench fc=512 tc=16

* second copy: supply already up, vint1 = vint2 = 0.9 V and q = qb = 0 at the start
vhot vh 0 {vdd}
xh vh clkh clock_bench fc=512 tc=16
.ic v(xh.xdut.xrosc.vint1)=0.9 v(xh.xdut.xrosc.vint2)=0.9 v(xh.xdut.xrosc.q)=0 v(xh.xdut.xrosc.qb)=0

.tran 0.1n 4u 0 0.1n
.control
run
wrdata startup.txt v(clk) v(vs) v(clkh)
.endc
.end
