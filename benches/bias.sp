* bias reference start-up: 10 ns, 100 us and paused supply ramps, restart from charged nodes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/xschem/bias.spice"
.include "../build/xschem/startup.spice"
.include "../build/xschem/rtrim.spice"
.param vdd=1.8

* supply with 1 ohm source resistance; the ramp shape is set per case below
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vref ref 0 {vdd}

* reference with the tc code at mid scale (tc4 high) through 1 kohm
xbias vdd 0 vrb vbp vbpc injb injb bias
vir vrb vrt 0
xrtrim vrt 0 vdd tcl tcl tcl tcl tch rtrim
rtl tcl 0 1k
rth tch vdd 1k
xstart vdd 0 vbp vbpc injs hold startup
vii injs injb 0
chold hold 0 5f

.include bias_loads.spice

* one more unit copy into 0.6 V for the copy ratio
xcp vdd vbp vbpc cpo copy
vcp cpo 0 0.6

.options method=gear reltol=1e-4
.save v(vdd) i(vir) i(vii) v(hold) v(vrb) v(injb) v(vbp) v(vbpc) i(vcp)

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

let ib = i(vir)
let n = length(ib) - 1
let ib_ua = ib[n]*1e6
let vgs1_v = v(vrb)[n]
let copy_ratio = i(vcp)[n]/ib[n]
echo "ib_ua = $&ib_ua"
echo "vgs1_v = $&vgs1_v"
echo "copy_ratio = $&copy_ratio"
let hr = abs(@m.xbias.xmp1m.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp1m.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "hr_mp1m = $&hr"
let hr = abs(@m.xbias.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "hr_mp1c = $&hr"
let hr = abs(@m.xbias.xmp2m.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp2m.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "hr_mp2m = $&hr"
let hr = abs(@m.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "hr_mp2c = $&hr"
let hr = abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "hr_mp3 = $&hr"
let hr = abs(@m.xbias.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "hr_mbc = $&hr"
let hr = abs(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
echo "hr_mn1 = $&hr"
let hr = abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
echo "hr_mn2 = $&hr"
let hr = abs(@m.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat])
echo "hr_mn5 = $&hr"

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
