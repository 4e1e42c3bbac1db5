* rosc_core: the drawn core of the oscillator (bias, comparator, two integrators)

.subckt rosc_core vdd vss vr vbp vbpc inj rst1 rst2 vint1 vint2 q qb
* inj and xg are one net here; only the loop bench separates them
xbias vdd vss vr vbp vbpc inj inj bias
xint1 vdd vss vbp vbpc rst1 vint1 integ
xint2 vdd vss vbp vbpc rst2 vint2 integ
xcmc vdd vss vbp vbpc vint1 vint2 q qb cmc
.ends rosc_core
