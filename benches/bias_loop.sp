* bias reference loop gain in the macro: loop broken between the core's ports inj (node x) and xg
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include rosc_bench.spice
.param vdd=1.8

* loop break: a short and an open for the settling transient, then 1 GH and 1 kF for .op and .ac
.param lbrk=1p cbrk=1e-18
* operating point guesses, replaced by the settled transient's node voltages
.param ns_vr=0.9 ns_vbp=1.1 ns_vbpc=0.8 ns_x=0.9
.nodeset v(vr)={ns_vr} v(vbp)={ns_vbp} v(vbpc)={ns_vbpc} v(inj)={ns_x} v(xg)={ns_x}

vsup sup 0 dc {vdd} pwl(0 0 10n {vdd})
rsup sup vdd 1

lbrk inj xg {lbrk}
cbrk xg ac {cbrk}
vac ac 0 dc 0 ac 1

* the integrators held near 0 V through 1 kohm: the clock stays still, so that .op has one state
rv1 vint1 0 1k
rv2 vint2 0 1k

.options method=gear reltol=1e-4

.control
save v(vr) v(vbp) v(vbpc) v(inj) v(xg) i(vir)
tran 0.2n 1.5u
let n = length(time) - 1
let ib_tran_ua = i(vir)[n]*1e6
let a = v(vr)[n]
let b = v(vbp)[n]
let c = v(vbpc)[n]
let d = v(inj)[n]
set ib_tran = "$&ib_tran_ua"
set nsa = "$&a"
set nsb = "$&b"
set nsc = "$&c"
set nsd = "$&d"

alterparam lbrk=1e9
alterparam cbrk=1e3
alterparam ns_vr=$nsa
alterparam ns_vbp=$nsb
alterparam ns_vbpc=$nsc
alterparam ns_x=$nsd
reset
op
let ib_op_ua = i(vir)*1e6
echo "ib_op_ua = $&ib_op_ua"
echo "ib_tran_ua = $ib_tran"

ac dec 40 10 10g
let lg = -v(inj)/v(xg)
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
meas ac loop_gain_db find lg_db at=100
meas ac f_unity_hz when lg_db=0 fall=1
meas ac phase_unity find lg_deg when lg_db=0 fall=1
let pm_deg = 180 + phase_unity
echo "pm_deg = $&pm_deg"
.endc
.end
