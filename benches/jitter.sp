jitter: period jitter estimated from .noise of the charging source and the comparator (an estimate: ngspice has no periodic noise)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.param vdd=1.8
.param vtrip=0.66

vsup vdd 0 {vdd}

* the reference at mid tc code, as in the macro
xbias vdd 0 vr vbp vbpc inj inj bias
xstart vdd 0 vbp vbpc inj hold startup
xr vr 0 vdd 0 0 0 0 vdd rtrim
chold hold 0 5f

* charging source held at mid ramp; hsense turns its current into a noiseless voltage
xint vdd 0 vbp vbpc 0 vhold integ
vmid vhold 0 0.35 ac 1
hsense inoise 0 vmid 1

* a ramp of the real integrator and trim array at code 512, released from reset at 5 ns
xramp vdd 0 vbp vbpc rstr vramp integ
xcr vramp 0 vdd 0 0 0 0 0 0 0 0 0 vdd ctrim
vrst rstr 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* comparator with side 1 held at its trip voltage and side 2 off
xc vdd 0 vbp vbpc vint1 0 q qb cmc
vin1 vint1 0 {vtrip} ac 1
cq q 0 5f
cqb qb 0 5f

.control
* static trip: side 1's detector output crosses vdd/2
dc vin1 0.3 1.0 1m
let half = @vsup[dc] / 2
meas dc vtrip_v when v(xc.d1)=half rise=1
set trip = "$&vtrip_v"
alter vin1 dc = vtrip_v
op
let i_charge_ua = i(vmid) * 1e6
echo "i_charge_ua = $&i_charge_ua"
set ich = "$&i_charge_ua"
noise v(inoise) vmid dec 20 1k 10g
setplot noise1
wrdata jitter_source.txt onoise_spectrum
noise v(xc.d1) vin1 dec 20 1k 10g
setplot noise3
wrdata jitter_comparator.txt onoise_spectrum inoise_spectrum
tran 20p 40n 0 20p
let trip = 0 * v(vramp) + $trip
let charge = 0 * v(vramp) + $ich * 1e-6
wrdata jitter_ramp.txt v(vramp) trip charge
.endc
.end
