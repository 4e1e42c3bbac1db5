* integ in the macro: ramp of integ and ctrim at code 512 into MN3, c_eff, reset time and charge injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include rosc_bench.spice
.param vdd=1.8

vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vxg inj xg 0

.options method=gear reltol=1e-4

.control
set wr_singlescale
tran 0.05n 1.2u 0 0.05n
wrdata integ.txt v(vdd) v(vint1) v(rst1) i(vir)
.endc
.end
