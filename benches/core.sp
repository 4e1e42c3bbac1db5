core: rosc_core with a kit resistor for R and kit MIM units for the trim arrays; f and duty of clk
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/startup.spice
.include ../build/xschem/outbuf.spice
.param vdd=1.8

vsup vs 0 pwl(0 0 10n {vdd})
rsup vs vdd 0.5
xcore vdd 0 vr vbp vbpc inj inj rst1 rst2 vint1 vint2 q qb rosc_core
xstart vdd 0 vbp vbpc inj hold startup
xout vdd 0 q qb hold rst1 rst2 clk outbuf
cload clk 0 50f

* R near the trim array's mid code (22 kohm); each trim array's mid-code load as 300 MIM units, about 32 MHz at typical
xr vr 0 0 sky130_fd_pr__res_high_po_5p73 l=400
xc1 vint1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=300
xc2 vint2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=300

* 1 while clk is above half the supply
bhigh hi 0 v = v(clk) > {vdd/2} ? 1 : 0

.tran 0.1n 3u 0 0.1n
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
