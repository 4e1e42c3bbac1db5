startup: clk and ready after a 10 ns supply ramp with rst_n released late and early, and after a start from both integrators charged with the latch cleared
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include clock_bench.spice
.param vdd=1.8
* mid codes: at slow they give a slower clock than the procedure's codes, so the latest ready
.param tgood={10n*1.62/vdd}

* rst_n released at its latest allowed time, 1.0 us after the ramp reaches 1.62 V
vsl vsl 0 pwl(0 0 10n {vdd})
vrl rstl 0 pwl(0 0 {tgood + 1u} 0 {tgood + 1u + 1n} {vdd})
xl vsl clk rstl ready clock_bench_reset fc=512 tc=16

* rst_n released as the ramp reaches 1.62 V
vse vse 0 pwl(0 0 10n {vdd})
vre rste 0 pwl(0 0 {tgood} 0 {tgood + 1n} {vdd})
xe vse clke rste readye clock_bench_reset fc=512 tc=16

* supply already up, vint1 = vint2 = 0.9 V and q = qb = 0 at the start
vhot vh 0 {vdd}
xh vh clkh clock_bench fc=512 tc=16
.ic v(xh.xdut.xrosc.vint1)=0.9 v(xh.xdut.xrosc.vint2)=0.9 v(xh.xdut.xrosc.q)=0 v(xh.xdut.xrosc.qb)=0

* klu solver: same time points, faster
.options klu
* only the nodes written
.save v(clk) v(vsl) v(ready) v(xl.rst_n) v(clke) v(readye) v(xe.rst_n) v(clkh)
.tran 0.1n 4u 0 0.1n
.control
run
wrdata startup.txt v(clk) v(vsl) v(ready) v(xl.rst_n) v(clke) v(readye) v(xe.rst_n) v(clkh)
.endc
.end
