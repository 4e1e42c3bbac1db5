* bias reference loop gain: loop broken between x (inj) and the loop device gate (xg)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/xschem/bias.spice"
.include "../build/xschem/startup.spice"
.include "../build/xschem/rtrim.spice"
.param vdd=1.8

* loop break: a short and an open for the settling transient, then 1 GH and 1 kF for .op and .ac
.param lbrk=1p cbrk=1e-18
* operating point guesses, replaced by the settled transient's node voltages
.param ns_vr=0.9 ns_vbp=1.1 ns_vbpc=0.8 ns_x=0.9
.nodeset v(vrb)={ns_vr} v(vbp)={ns_vbp} v(vbpc)={ns_vbpc} v(inj)={ns_x} v(xg)={ns_x}

vsup sup 0 dc {vdd} pwl(0 0 10n {vdd})
rsup sup vdd 1

xbias vdd 0 vrb vbp vbpc inj xg bias
vir vrb vrt 0
xrtrim vrt 0 vdd tcl tcl tcl tcl tch rtrim
rtl tcl 0 1k
rth tch vdd 1k
xstart vdd 0 vbp vbpc inj hold startup
chold hold 0 5f

lbrk inj xg {lbrk}
cbrk xg ac {cbrk}
vac ac 0 dc 0 ac 1
* x keeps the gate load of the loop device and of the vbpc sink it no longer drives
xlx xs inj xs 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 xs inj xs 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vxs xs 0 0.15

.include bias_loads.spice

.options method=gear reltol=1e-4

.control
tran 0.2n 1.5u
let n = length(time) - 1
let ib_tran_ua = i(vir)[n]*1e6
let a = v(vrb)[n]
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
