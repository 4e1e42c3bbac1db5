startup_off: the start-up cell alone; vbp and vbpc from kit pmos diodes, dead until I_B starts at 200 ns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/startup.spice
.param vdd=1.8
* the smallest I_B of the crossing corners (39.3 uA at ss, 125 C, 1.62 V), the worst case for both the sense
* margin and the ratio
.param ib=39u

vsup vs 0 pwl(0 0 10n {vdd})
rsup vs vdd 0.5
xstart vdd 0 vbp vbpc inj hold startup

* vbp from the bias's vbp diode (15/3 at I_B/2), vbpc from its vbpc diode (1.6/1.5 at I_B/4)
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=15 nf=1 ad='15*0.29' as='15*0.29' pd='2*(15+0.29)' ps='2*(15+0.29)' nrd='0.29/15' nrs='0.29/15' sa=0 sb=0 sd=0
xdc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1.6 nf=1 ad='1.6*0.29' as='1.6*0.29' pd='2*(1.6+0.29)' ps='2*(1.6+0.29)' nrd='0.29/1.6' nrs='0.29/1.6' sa=0 sb=0 sd=0
ibp vbp 0 pwl(0 0 200n 0 210n {ib/2})
ibc vbpc 0 pwl(0 0 200n 0 210n {ib/4})

* the supply and I_B as source values that the .control block reads
vref ref 0 {vdd}
iref ibr 0 {ib}
rref ibr 0 1

* node x held at half the supply, as the settled loop holds it; vinj reads the injector's current
vx x 0 {vdd/2}
vinj inj x 0
* hold into the output stage's hold inverter (0.84 and 0.42 um)
xhp holdn hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0
xhn holdn hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* gear: trapezoidal integration rings on the capacitances between inj and its fixed node
.options method=gear
.tran 0.2n 2u
.control
set num_threads=1
save v(vdd) v(hold) i(vinj)
run
let iinj = abs(i(vinj))
let ibv = @iref[dc]
let thr = 0.01 * ibv
let half = @vref[dc] / 2
* the injector on, before I_B starts; then its release and hold's
meas tran inj_on avg iinj from=150n to=200n
meas tran t_off when iinj=$&thr fall=last
meas tran t_hold when v(hold)=$&half fall=last
* what it still gives once the sense copy conducts, worst over the last 0.5 us
meas tran inj_left max iinj from=1.5u to=2u
let inj_on_ua = inj_on * 1e6
let t_off_ns = (t_off - 200n) * 1e9
let t_hold_ns = (t_hold - 200n) * 1e9
let inject_pct = 100 * inj_left / ibv
print inj_on_ua t_off_ns t_hold_ns inject_pct
.endc
.end
