cmc and outbuf: comparator trip, delay, both-tripped start and reset overlap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ib=50u bref=0.125 vnode=0.65
.csparam vdd={vdd} ib={ib} bref={bref}
.include "../build/xschem/cmc.spice"
.include "../build/xschem/outbuf.spice"

vdd vdd 0 {vdd}

* bench bias fixture, in place of the bias cell
* ideal i_b into a cascoded diode unit copy, vbpc from a weak pmos diode
ibias vbp 0 {ib}
xfm xfa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
xfc vbp vbpc xfa vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
xfd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
icasc vbpc 0 {ib/10}
.nodeset v(vbp)={vdd-0.8} v(xfa)={vdd-0.35}
* end of fixture

xc vdd 0 vbp vbpc vint1 vint2 q qb cmc
xo vdd 0 q qb hold rst1 rst2 clk outbuf

* loads: one integrator reset switch on each rst, 50 fF on clk
xsw1 0 rst1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 0 rst2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cr1 rst1 0 5f
cr2 rst2 0 5f
cclk clk 0 50f

* both tripped until 5 ns, then side 2 ramps and trips, then side 1
vs1 s1 0 pwl(0 0.9 5n 0.9 5.2n 0 29n 0 43n 0.7 45n 0.8 46n 0.8 46.2n 0)
vs2 s2 0 pwl(0 0.9 5n 0.9 5.2n 0 11n 0 25n 0.7 27n 0.8 28n 0.8 28.2n 0)
rs1 s1 vint1 1k
rs2 s2 vint2 1k
vsh sh 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
rsh sh hold 1k

* replicas of one vgs unit for the trip current
xrep1 rd1 vint1 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep2 rd2 vint2 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vrd1 rd1 0 {vnode}
vrd2 rd2 0 {vnode}

.ic v(vint1)=0.9 v(vint2)=0.9 v(q)=0 v(qb)=0 v(xc.lb)={vdd} v(xc.lock)=0

.control
let half = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd
let iref = ib*bref

* static trip: latch input crossing vdd/2 as vint is swept
dc vs1 0.55 0.9 1m
set sweep1 = $curplot
meas dc vtrip1 find v(vint1) when v(xc.t1b)=$&half fall=1
meas dc itrip1 find i(vrd1) when v(xc.t1b)=$&half fall=1
set vt1 = "$&vtrip1"
echo "vtrip_v = $vt1"
if ( itrip1 > -1 )
  let trip_static_ua = -1e6*itrip1
  echo "trip_static_ua = $&trip_static_ua"
end
dc vs2 0.55 0.9 1m
set sweep2 = $curplot
meas dc vtrip2 find v(vint2) when v(xc.t2b)=$&half fall=1
set vt2 = "$&vtrip2"

tran 5p 48n
meas tran both_q find v(q) at=4n
meas tran both_qb find v(qb) at=4n
meas tran final_q find v(q) at=10n
meas tran final_qb find v(qb) at=10n
meas tran delay2 trig v(vint2) val=$vt2 rise=1 td=11n targ v(q) val=$&half fall=1 td=11n
meas tran tau2 trig v(vint2) val=$vt2 rise=1 td=11n targ v(rst1) val=$&half fall=1 td=11n
meas tran vq2 find v(vint2) when v(q)=$&half fall=1 td=11n
meas tran delay1 trig v(vint1) val=$vt1 rise=1 td=29n targ v(q) val=$&half rise=1 td=29n
meas tran tau1 trig v(vint1) val=$vt1 rise=1 td=29n targ v(rst2) val=$&half fall=1 td=29n
meas tran vq1 find v(vint1) when v(q)=$&half rise=1 td=29n
let rstor = v(rst1)*(v(rst1) ge v(rst2)) + v(rst2)*(v(rst2) gt v(rst1))
meas tran min_rst_or min rstor from=0.5n to=48n
meas tran clk_rise trig v(clk) val=$&lo rise=1 td=29n targ v(clk) val=$&hi rise=1 td=29n
meas tran clk_fall trig v(clk) val=$&hi fall=1 td=11n targ v(clk) val=$&lo fall=1 td=11n
if ( delay1 > 0 )
  let delay_ns = 1e9*delay1
  echo "delay_ns = $&delay_ns"
end
if ( delay2 > 0 )
  let delay2_ns = 1e9*delay2
  echo "delay2_ns = $&delay2_ns"
end
if ( tau1 > 0 )
  let tau_ns = 1e9*tau1
  echo "tau_ns = $&tau_ns"
end
if ( tau2 > 0 )
  let tau2_ns = 1e9*tau2
  echo "tau2_ns = $&tau2_ns"
end
if ( clk_rise > 0 )
  let clk_rise_ps = 1e12*clk_rise
  echo "clk_rise_ps = $&clk_rise_ps"
end
if ( clk_fall > 0 )
  let clk_fall_ps = 1e12*clk_fall
  echo "clk_fall_ps = $&clk_fall_ps"
end
set vq1v = "$&vq1"
set vq2v = "$&vq2"

* trip current of one vgs unit at the vint where q switched
setplot $sweep1
meas dc itrip_dyn1 find i(vrd1) when v(vint1)=$vq1v
if ( itrip_dyn1 > -1 )
  let trip_ua = -1e6*itrip_dyn1
  let trip_ratio = -itrip_dyn1/iref
  echo "trip_ua = $&trip_ua"
  echo "trip_ratio = $&trip_ratio"
end
setplot $sweep2
meas dc itrip_dyn2 find i(vrd2) when v(vint2)=$vq2v
if ( itrip_dyn2 > -1 )
  let trip2_ua = -1e6*itrip_dyn2
  let trip2_ratio = -itrip_dyn2/iref
  echo "trip2_ua = $&trip2_ua"
  echo "trip2_ratio = $&trip2_ratio"
end
.endc
.end
