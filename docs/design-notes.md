# Design notes

Failures met while designing, each with its cause and fix, and the records that the plan asks to keep. Figures
name the run that made them.

## Frequency trim and integrator

**Low-bit switches gave uneven off residuals.** Switch width was first scaled with each bit's capacitance, with a
longer L on the low bits to keep R_on*C equal. A minimum switch leaves about 0.4 fF of gate overlap that does not
scale with the bit, so the steps at low codes came out at 0.6 to 0.7 %. Bits 0 to 2 now use minimum switches and
bits 3 to 9 single-finger binary widths from 0.84 um, so that the off residual stays about 9 % of each bit.

**A series pair for the LSB left a floating node.** With the switch at the bottom of the two series units, their
middle node had no DC path and the matrix was singular. A leaker on that node added 0.4 fF to the off path and
made bit 0 worth 0.8 fF instead of 1.2 fF. The switch now shorts the lower unit of the pair, so the step is
C - C/2 from the same unit cell and the middle node always has a DC path.

**Multi-finger switches changed the residual per bit.** Shared drains (nf of 2 or more) halve the drain area per
width, so the residual differs between bits. Every switch has nf = 1.

**A longer bit-1 switch added residual.** L = 0.45 um, to equalise R_on*C, raised the largest step at cap high
to 0.490 %. L = 0.15 um gives 0.479 %.

**A base of 120 units gave C(0)/C(512) of 0.38.** The off residuals and the parasitics on vint (about 155 fF at
code 0) take the place of about 60 units. The base is 60 units. C(512) is then 932 fF instead of about 1 pF.

**The ctrim bench fixture found a false operating point.** Its low-voltage cascode diode has a zero-current
solution (vbp near -1e7 V), and a W = 5 um vbpc diode starved the cascode at slow. The fixture uses a 3/1 vbpc
diode and a .nodeset on vbp.
