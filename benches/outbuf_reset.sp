outbuf_reset: the output stage alone; q from a latch-sized gate at 32 MHz, qb one gate after it, hold released at 100 ns,
* rst1 and rst2 into the integrators' reset switches, clk into 50 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/outbuf.spice
.param vdd=1.8

vsup vs 0 pwl(0 0 10n {vdd})
rsup vs vdd 0.5
xout vdd 0 q qb hold rst1 rst2 clk outbuf
cload clk 0 50f

* q from the latch's set gate (2.6 and 1.3 um), qb from q through the latch's qb gate (1.3 and 0.65 um), as in
* the comparator; the gates' inputs have 100 ps edges, q's period is 31.2 ns (31.25 ns hits an ngspice breakpoint fault)
vin qi 0 pulse(0 {vdd} 20n 100p 100p 15.5n 31.2n)
xqp q qi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad='2.6*0.29' as='2.6*0.29' pd='2*(2.6+0.29)' ps='2*(2.6+0.29)' nrd='0.29/2.6' nrs='0.29/2.6' sa=0 sb=0 sd=0
xqn q qi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad='1.3*0.29' as='1.3*0.29' pd='2*(1.3+0.29)' ps='2*(1.3+0.29)' nrd='0.29/1.3' nrs='0.29/1.3' sa=0 sb=0 sd=0
xbp qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad='1.3*0.29' as='1.3*0.29' pd='2*(1.3+0.29)' ps='2*(1.3+0.29)' nrd='0.29/1.3' nrs='0.29/1.3' sa=0 sb=0 sd=0
xbn qb q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='0.65*0.29' as='0.65*0.29' pd='2*(0.65+0.29)' ps='2*(0.65+0.29)' nrd='0.29/0.65' nrs='0.29/0.65' sa=0 sb=0 sd=0
* rst1 and rst2 into the integrators' reset switches (10 um in two fingers), their drains held at 0 V
xr1 0 rst1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='5*0.29' as='2*5*0.29' pd='2*(5+0.29)' ps='4*(5+0.29)' nrd='0.29/10' nrs='0.29/10' sa=0 sb=0 sd=0
xr2 0 rst2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='5*0.29' as='2*5*0.29' pd='2*(5+0.29)' ps='4*(5+0.29)' nrd='0.29/10' nrs='0.29/10' sa=0 sb=0 sd=0
* hold from the start-up cell's hold driver (1 and 0.5 um), released at 100 ns
vh hi 0 pwl(0 0 100n 0 100.1n {vdd})
xhp hold hi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
xhn hold hi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nrd='0.29/0.5' nrs='0.29/0.5' sa=0 sb=0 sd=0
* the supply as a source value that the .control block reads
vref ref 0 {vdd}

.tran 5p 800n 0 10p
.control
set num_threads=1
save v(q) v(qb) v(rst1) v(rst2) v(clk)
run
let half = @vref[dc] / 2
let lo = 0.2 * @vref[dc]
let hi = 0.8 * @vref[dc]
* both resets released (below half the supply) at once, in ns once the supply is up; and the lowest that the higher
* of the two falls after hold's release
let both = (v(rst1) lt half) and (v(rst2) lt half)
meas tran overlap integ both from=20n to=800n
let top = v(rst1) * (v(rst1) ge v(rst2)) + v(rst2) * (v(rst2) gt v(rst1))
meas tran floor min top from=110n to=800n
* clk into 50 fF over 16 periods from 300 ns: duty, 20 to 80 % edges, delay from q
meas tran t1 when v(clk)=$&half rise=10
meas tran t2 when v(clk)=$&half rise=26
meas tran r1 when v(clk)=$&lo rise=10
meas tran r2 when v(clk)=$&hi rise=10
meas tran f1 when v(clk)=$&hi fall=10
meas tran f2 when v(clk)=$&lo fall=10
let tqs = t1 - 5n
meas tran tq when v(q)=$&half rise=1 td=$&tqs
* the reset path after q rises: rst1 asserted, then rst2 released
meas tran ta when v(rst1)=$&half rise=1 td=$&tq
meas tran tb when v(rst2)=$&half fall=1 td=$&tq
let high = v(clk) gt half
meas tran t_high integ high from=$&t1 to=$&t2
let overlap_ns = overlap * 1e9
let floor_pct = 100 * floor / @vref[dc]
let duty_pct = 100 * t_high / (t2 - t1)
let rise_ps = (r2 - r1) * 1e12
let fall_ps = (f2 - f1) * 1e12
let delay_ps = (t1 - tq) * 1e12
let reset_ps = (ta - tq) * 1e12
let release_ps = (tb - tq) * 1e12
print overlap_ns floor_pct duty_pct rise_ps fall_ps delay_ps reset_ps release_ps
.endc
.end
