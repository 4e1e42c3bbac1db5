* rtrim alone: R from vr to vss at every tc code, 40 uA into vr, and its shift per code each side of 16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/xschem/rtrim.spice"

vsup vdd 0 {vdd}
xr vr 0 vdd tc0 tc1 tc2 tc3 tc4 rtrim

* about i_b at mid codes
iin 0 vr 40u

* static code inputs driven from vdd through a driver resistance
vtc0 ts0 0 0
vtc1 ts1 0 0
vtc2 ts2 0 0
vtc3 ts3 0 0
vtc4 ts4 0 0
rtc0 ts0 tc0 1k
rtc1 ts1 tc1 1k
rtc2 ts2 tc2 1k
rtc3 ts3 tc3 1k
rtc4 ts4 tc4 1k

.control
op
let vhop = v(vdd)
setplot const
let vh = op1.vhop
let rv = vector(32)
let code = 0
while code < 32
  let rem = code
  let k = 0
  while k < 5
    let bit = rem - 2*floor(rem/2)
    let val = bit*vh
    alter vtc$&k dc = $&val
    let rem = floor(rem/2)
    let k = k + 1
  end
  op
  let const.rv[code] = v(vr)/40e-6
  destroy all
  let code = code + 1
end
setplot const
* shift against mid code; one straight line each side through code 16 and the end code
let y = 100*(rv/rv[16] - 1)
let slope_low_pct = -y[0]/16
let slope_high_pct = y[31]/15
let n = vector(32)
let line = slope_low_pct*(n - 16)
let line[17,31] = slope_high_pct*(n[17,31] - 16)
let resid_pct = vecmax(abs(y - line))
let r0_kohm = rv[0]/1000
let r16_kohm = rv[16]/1000
let r31_kohm = rv[31]/1000
print r0_kohm r16_kohm r31_kohm slope_low_pct slope_high_pct resid_pct
.endc
.end
