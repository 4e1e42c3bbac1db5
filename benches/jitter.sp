jitter: period jitter estimated from .noise of the charging source and the comparator on the drawn core (an estimate: ngspice has no periodic noise)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include core_fixture.spice
.param vdd=1.8
.param vtrip=0.66

vsup vdd 0 {vdd}

* resets through 1 kohm: integrator 1 charging, integrator 2 held at 0 V
rlo rlo 0 1k
rhi rhi vdd 1k

* charging source: integrator 1 of one core held at mid ramp by vmid; hsense turns its current into a noiseless voltage
xs vdd vhold vs2 rlo rhi core_fixture
vmid vhold 0 0.35 ac 1
hsense inoise 0 vmid 1

* comparator: side 1 of a second core held at its trip by vin1, side 2 in reset; d1 as the extraction names it
xc vdd vint1 vc2 rlo rhi core_fixture
vin1 vint1 0 {vtrip} ac 1

* ramp: integrator 1 of a third core with a trim array at code 512, released from reset at 5 ns
xramp vdd vramp vr2 rstr rhi core_fixture
xcr vramp 0 vdd fcl fcl fcl fcl fcl fcl fcl fcl fcl fch ctrim
rfl fcl 0 1k
rfh fch vdd 1k
vrst rsts 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rrst rsts rstr 1k

.control
* static trip: side 1's detector output crosses vdd/2. Nearly every dc point of this circuit converges only by gmin
* stepping (seconds a point), so a 10 mV sweep finds the trip and a 1 mV sweep over 20 mV around it places it
dc vin1 0.3 1.0 10m
let half = @vsup[dc] / 2
meas dc vcoarse when v(xc.xcore.xcmc_d1)=half rise=1
let vfrom = vcoarse - 0.01
let vto = vcoarse + 0.01
dc vin1 $&vfrom $&vto 1m
let half = @vsup[dc] / 2
meas dc vtrip_v when v(xc.xcore.xcmc_d1)=half rise=1
set trip = "$&vtrip_v"
alter vin1 dc = vtrip_v
op
let i_charge_ua = i(vmid) * 1e6
echo "i_charge_ua = $&i_charge_ua"
set ich = "$&i_charge_ua"
noise v(inoise) vmid dec 20 1k 10g
* the plots are numbered in the order made (dc1, dc2, op2, then noise2 and its integral noise3)
setplot noise2
wrdata jitter_source.txt onoise_spectrum
noise v(xc.xcore.xcmc_d1) vin1 dec 20 1k 10g
setplot noise4
wrdata jitter_comparator.txt onoise_spectrum inoise_spectrum
tran 20p 40n 0 20p
let trip = 0 * v(vramp) + $trip
let charge = 0 * v(vramp) + $ich * 1e-6
wrdata jitter_ramp.txt v(vramp) trip charge
.endc
.end
