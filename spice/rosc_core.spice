* rosc_core: the drawn core of the oscillator (bias, comparator, two integrators)

* inj (node x) and xg (the loop device gates) are joined one level up, so that the loop bench can break the loop
.subckt rosc_core vdd vss vr vbp vbpc inj xg rst1 rst2 vint1 vint2 q qb
xbias vdd vss vr vbp vbpc inj xg bias
xint1 vdd vss vbp vbpc rst1 vint1 integ
xint2 vdd vss vbp vbpc rst2 vint2 integ
xcmc vdd vss vbp vbpc vint1 vint2 q qb cmc
.ends rosc_core
