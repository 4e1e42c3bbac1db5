supply: frequency at 1.62, 1.8 and 1.98 V, mid codes, one copy of the macro on each supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../spice/leaves.spice
.include clock_bench.spice

vlow vlo 0 pwl(0 0 10n 1.62)
vmid vmi 0 pwl(0 0 10n 1.8)
vhigh vhi 0 pwl(0 0 10n 1.98)
xlow vlo clklo clock_bench fc=512 tc=16
xmid vmi clkmi clock_bench fc=512 tc=16
xhigh vhi clkhi clock_bench fc=512 tc=16

* klu solver: same time points, faster
.options klu
* only the nodes written
.save v(clklo) v(clkmi) v(clkhi)
.tran 0.1n 2u 0 0.1n
.control
run
wrdata supply.txt v(clklo) v(clkmi) v(clkhi)
.endc
.end
