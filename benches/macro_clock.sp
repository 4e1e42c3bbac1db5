macro_clock: f and duty of clk on the drawn macro at mid codes, from a 10 ns supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include clock_bench.spice
.param vdd=1.8

vsup vs 0 pwl(0 0 10n {vdd})
xb vs clk clock_bench fc=512 tc=16

* 1 while clk is above half the supply
bhigh hi 0 v = v(clk) > {vdd/2} ? 1 : 0

* klu solver: same time points, faster
.options klu
.save v(clk) v(hi)
* rise 35 comes at 1.62 us at slow
.tran 0.1n 2u 0 0.1n
.control
run
meas tran tr1 when v(clk)=0.9 rise=15
meas tran tr2 when v(clk)=0.9 rise=35
meas tran hi_avg avg v(hi) from=$&tr1 to=$&tr2
let f_mhz = 20 / (tr2 - tr1) / 1e6
let duty_pct = 100 * hi_avg
print f_mhz duty_pct
.endc
.end
