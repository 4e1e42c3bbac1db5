* ctrim: capacitance on vint1 of the drawn core and a trim array at every frequency code (ac at 1 MHz, vint1 held at
* 0.35 V), with integrator 1 charging and integrator 2 in reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/leaves.spice
.include core_fixture.spice

vsup vdd 0 {vdd}

xcore vdd vint vint2 rlo rhi core_fixture
xct vint 0 vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim
rlo rlo 0 1k
rhi rhi vdd 1k

* vint1 held at mid-ramp by the measuring source: c = im(i)/(2 pi f)
vm vint 0 dc 0.35 ac 1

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

.control
op
let vhop = v(vdd)
setplot const
let vh = op1.vhop
let cv = vector(1024)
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
  ac lin 1 1e6 1e6
  let ctmp = imag(-i(vm))/(2*pi*1e6)
  let const.cv[code] = ctmp
  destroy all
  let code = code + 1
end
setplot const
let c512_ff = cv[512]*1e15
let ratio_0 = cv[0]/cv[512]
let ratio_1023 = cv[1023]/cv[512]
let n0_lsb = 1023*cv[0]/(cv[1023] - cv[0])
let st = 100*(cv[1,1023]/cv[0,1022] - 1)
let max_step_pct = vecmax(st)
let min_step_pct = vecmin(st)
print c512_ff ratio_0 ratio_1023 n0_lsb max_step_pct min_step_pct
.endc
.end
