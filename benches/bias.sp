* bias reference start-up in the macro: 10 ns, 100 us and paused supply ramps, restart from charged nodes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include rosc_bench.spice
.param vdd=1.8

* supply with 1 ohm source resistance; the ramp shape is set per case below
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vref ref 0 {vdd}
vxg inj xg 0

* the integrators held near 0 V through 1 kohm: the clock stays still, so that a 100 us ramp runs no cycles
rv1 vint1 0 1k
rv2 vint2 0 1k

.options method=gear reltol=1e-4
.save v(vdd) i(vir) i(vii) v(hold) v(vr) v(vbp) v(vbpc) v(inj)

.control
set wr_singlescale
let vnom = @vref[dc]
set vs = "$&vnom"

* 10 ns ramp
alter @vsup[pwl] = [ 0 0 10n $vs 3u $vs ]
tran 0.2n 3u
let i_r = i(vir)
let i_inj = i(vii)
wrdata bias_fast.txt v(vdd) i_r i_inj

let n = length(time) - 1
let ib_ua = i(vir)[n]*1e6
let vgs1_v = v(vr)[n]
let copy_vsd_v = v(vdd)[n] - v(vr)[n]
echo "ib_ua = $&ib_ua"
echo "vgs1_v = $&vgs1_v"
echo "copy_vsd_v = $&copy_vsd_v"

* 100 us ramp
alter @vsup[pwl] = [ 0 0 100u $vs 103u $vs ]
tran 5n 103u
let i_r = i(vir)
let i_inj = i(vii)
wrdata bias_slow.txt v(vdd) i_r i_inj

* ramp to 1.0 V, pause 20 us, on to vdd
alter @vsup[pwl] = [ 0 0 1u 1.0 21u 1.0 21.5u $vs 24.5u $vs ]
tran 2n 24.5u
let i_r = i(vir)
let i_inj = i(vii)
wrdata bias_pause.txt v(vdd) i_r i_inj

* restart: 2 us on, gated off for 100 ns, 10 ns ramp again; time counted from the second ramp
alter @vsup[pwl] = [ 0 0 10n $vs 2u $vs 2.01u 0 2.11u 0 2.12u $vs 5.12u $vs ]
tran 0.2n 5.12u
let i_r = i(vir)
let i_inj = i(vii)
let vd = v(vdd)
let k = 0
while time[k] < 2.11u
  let k = k + 1
end
let n = length(time) - 1
set ks = "$&k"
set ns = "$&n"
set tp = $curplot
setplot new
let time = {$tp}.time[$ks,$ns] - 2.11u
let vdd = {$tp}.vd[$ks,$ns]
let i_r = {$tp}.i_r[$ks,$ns]
let i_inj = {$tp}.i_inj[$ks,$ns]
setscale time
wrdata bias_restart.txt vdd i_r i_inj
.endc
.end
