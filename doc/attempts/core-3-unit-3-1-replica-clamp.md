# Core, attempt 3: VGS unit 3/1, 30/3 copies, clamp to a replica of the detector threshold

Aim as in attempt 2, with the TC centred at tc = 16.

Change from attempt 2: VGS unit 3/1 (VGS1 0.93 V at typical, 0.94 V at ff, 125 C, 1.62 V); I_B copies 30/3 nf 2
(cascodes 30/0.5); vbpc diode 1.6/1.5; the comparator's clamp resistor RL (about 200 kOhm) taken from vss to a
replica of the detector (MDR, a diode-connected copy of MD fed by a copy of ML), so that the comparator trips where
MN3's current equals b*I_B rather than b*I_B - V_det/RL; b = 1/24, which puts MN3 far enough below MN1's density
to bring the period's TC back to zero at tc = 16; detector and replica loads I_B/4 each; Rz and 20 pF kept.

A scratch copy first gave, with b = 1/16 (`python3 tcq.py` on the trim bench's deck writer, tt, fc = 512,
tc = 16, -40/27/125 C): f TC -86 ppm/K; with b = 1/24: -23 ppm/K at tt, -80 ppm/K at R high and C low
(fc = 610) and +60 ppm/K at R low and C high (fc = 496), against -140 and +205 ppm/K for the first cut.

Figures of the committed design are in doc/design-notes.md ("Core, second cut"), each with its run: every row
met at typical, slow and fast, mismatch 0.69 % over 30 samples, bias_start at ff, 125 C, 1.62 V 126 ns, and the
procedure's tc codes 3 to 27 over the four crossings.

What is still short: tau is 2.3 to 2.6 ns (budget 1.5 ns) and spreads 2.0 to 2.6 ns over the crossings at 27 C,
1.8 V (budget +-0.1 ns); it follows 1/I_B, so it moves with the R corner. The trimmed frequency misses at
ss with R and C low and at ff with R and C high, where the procedure's n0 and tau constants (from the first cut)
no longer hold.
