* integ: ramp of integ + ctrim at code 512 into one MN3 gate, c_eff from ramp time and current, reset time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include "../build/xschem/integ.spice"
.include "../build/xschem/ctrim.spice"

vsup vdd 0 {vdd}

.include bias_fixture.spice

* the integrator; its supply pin through a 0 V source that reads the charging current
vsi vdd vddi 0
xint vddi 0 vbp vbpc rst vint integ
xct vint 0 vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim

* next stage on vint: one MN3 unit, drain held near 0.6 V through a resistor
xmn3 d3 vint 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vd3 v06 0 0.6
rd3 v06 d3 10k

* reset: high (held), released at 3 ns, set again at 22.1 ns with vint near 1 V; 100 ps edges, 500 ohm driver
vrst rsts 0 pulse({vdd} 0 3n 100p 100p 19n 100n)
rrst rsts rst 500

* code 512: fc9 high, the rest low, through a driver resistance
vfc9 fs9 0 {vdd}
rfc9 fs9 fc9 1k
rfc0 fc0 0 1k
rfc1 fc1 0 1k
rfc2 fc2 0 1k
rfc3 fc3 0 1k
rfc4 fc4 0 1k
rfc5 fc5 0 1k
rfc6 fc6 0 1k
rfc7 fc7 0 1k
rfc8 fc8 0 1k

.control
save v(vint) v(rst) v(vdd) i(vsi)
tran 5p 30n 0 20p
let vhalf = 0.5*v(vdd)[0]
* each figure comes from measures taken on waveforms only; a failed measure keeps its sentinel -1
* and the figures built on it are not printed
let t_rel = -1
let t_07 = -1
let t_set = -1
let t_10m = -1
let i_avg = -1
meas tran t_rel when v(rst)=vhalf fall=1
meas tran t_07 when v(vint)=0.7 rise=1
meas tran t_set when v(rst)=vhalf rise=1
meas tran t_10m when v(vint)=0.01 fall=1 from=22n
* charging current over a fixed window inside the ramp at every corner
meas tran i_avg avg i(vsi) from=4n to=12n
meas tran v_hold find v(vint) at=2.9n
meas tran v_min min v(vint) from=3n to=4n
meas tran v_top find v(vint) at=22.05n
if (t_rel > 0) & (t_07 > t_rel) & (i_avg > 0)
  let ramp_ns = (t_07 - t_rel)*1e9
  let i_charge_ua = i_avg*1e6
  let c_eff_ff = i_avg*(t_07 - t_rel)/0.7*1e15
  print c_eff_ff ramp_ns i_charge_ua
end
if (t_set > 0) & (t_10m > t_set)
  let t_reset_ns = (t_10m - t_set)*1e9
  print t_reset_ns
end
let v_hold_mv = v_hold*1e3
let v_inj_mv = v_min*1e3
print v_hold_mv v_inj_mv v_top
.endc
.end
