* cmc in the macro: static trip of each side, then tau and the half period of the running oscillator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include rosc_bench.spice
.param vdd=1.8

vsup sup 0 dc {vdd} pwl(0 0 10n {vdd})
rsup sup vdd 1
vxg inj xg 0

* vint1 and vint2 forced through rforce for the static trip, left free (1 Tohm) for the transient
.param rforce=1e12
vf1 f1 0 dc 0
vf2 f2 0 dc 0
rf1 f1 vint1 {rforce}
rf2 f2 vint2 {rforce}

.options method=gear reltol=1e-4

.control
set wr_singlescale
tran 0.05n 1.2u 0 0.05n
wrdata cmc_tran.txt v(vdd) v(vint1) v(vint2) v(rst1) v(rst2) v(q) v(clk) i(vir)

* static trip: the latch inputs have no memory, so each side is swept with the other held at 0 V
alterparam rforce=1
reset
dc vf1 0.4 0.9 4m
wrdata cmc_dc1.txt v(vdd) v(vint1) v(xcore.xcmc.t1b) i(vir)
dc vf2 0.4 0.9 4m
wrdata cmc_dc2.txt v(vdd) v(vint2) v(xcore.xcmc.t2b) i(vir)
.endc
.end
