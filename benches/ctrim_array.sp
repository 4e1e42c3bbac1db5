* ctrim alone: charge on vint over a 0 to 0.7 V ramp of 10 ns from reset at every code (the integrator's ramp; off bit nodes ride on it as they do in the macro), c = q/0.7 V, dnl, steps and each bit's off residual
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/xschem/ctrim.spice"

vsup vdd 0 {vdd}
xct vint 0 vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim

* vint ramped by the measuring source from reset to about the trip
vm vint 0 pwl(0 0 10n 0.7 12n 0.7)

* one mim unit alone, the weight of an ideal unit
xu vu 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1
vu vu 0 pwl(0 0 10n 0.7 12n 0.7)

* static code inputs through a driver resistance
vfc0 fs0 0 0
vfc1 fs1 0 0
vfc2 fs2 0 0
vfc3 fs3 0 0
vfc4 fs4 0 0
vfc5 fs5 0 0
vfc6 fs6 0 0
vfc7 fs7 0 0
vfc8 fs8 0 0
vfc9 fs9 0 0
rfc0 fs0 fc0 1k
rfc1 fs1 fc1 1k
rfc2 fs2 fc2 1k
rfc3 fs3 fc3 1k
rfc4 fs4 fc4 1k
rfc5 fs5 fc5 1k
rfc6 fs6 fc6 1k
rfc7 fs7 fc7 1k
rfc8 fs8 fc8 1k
rfc9 fs9 fc9 1k

.options reltol=1e-5 chgtol=1e-20
.control
op
let vhop = v(vdd)
setplot const
let vh = op1.vhop
let cv = vector(1024)
let cu = 0
let code = 0
while code < 1024
  let rem = code
  let k = 0
  while k < 10
    let bit = rem - 2*floor(rem/2)
    let val = bit*vh
    alter vfc$&k dc = $&val
    let rem = floor(rem/2)
    let k = k + 1
  end
  tran 0.25n 12n 0 0.25n
  meas tran qv integ i(vm) from=0 to=12n
  meas tran qu integ i(vu) from=0 to=12n
  let const.cv[code] = -qv/0.7
  let const.cu = -qu/0.7
  destroy all
  let code = code + 1
end
setplot const
* dnl against the mean step over the codes
let lsb = (cv[1023] - cv[0])/1023
let st = (cv[1,1023] - cv[0,1022])/lsb
let dnl = abs(st - 1)
let c0_ff = cv[0]*1e15
let c512_ff = cv[512]*1e15
let lsb_ff = lsb*1e15
let unit_ff = cu*1e15
let dnl_lsb = vecmax(dnl)
let step_min_lsb = vecmin(st)
let dnl_code = 0
let k = 0
while k < 1023
  if dnl[k] = dnl_lsb
    let dnl_code = k + 1
  end
  let k = k + 1
end
print c0_ff c512_ff lsb_ff unit_ff dnl_lsb dnl_code step_min_lsb
* off residual of bit k: its ideal step (pairs cu/2 each, parallel units cu each) over its step, less one
let k = 0
while k < 10
  let code = 2^k
  let ideal = 2^k*cu/2
  if k > 4
    let ideal = 2^(k-1)*cu
  end
  let share = 100*(ideal/(cv[code] - cv[0]) - 1)
  echo share$&k = $&share
  let k = k + 1
end
.endc
.end
