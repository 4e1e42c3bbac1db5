# Core, attempt 1: why the period's TC follows the R corner

Aim: find the cause of the spread of the least-drift tc code with the R corner (3 at R high, 33 to 37 at R low).
First suspect: the comparator's trip b*I_B - V_det/RL, a difference of two currents.

Runs: the cmc bench of the first-cut core (VGS unit 3/2, reference I_B/8, 160 kOhm clamp to vss), tc = 16,
fc = 512, 1.8 V, at -40 and 125 C, in a scratch configuration under build/ with the corners tt (typical R and C),
tt with R high and C low, and tt with R low and C high (`signoff sim build/scratch/tc.toml cmc --corner CORNER
--at temp=-40,125`). TC is (x(125 C)/x(-40 C) - 1)/165 K.

| corner | I_B -40/125 C, uA | TC of I_B | V_trip -40/125 C, V | TC of V_trip | tau -40/125 C, ns | TC of t_half |
|---|---|---|---|---|---|---|
| tt | 45.84 / 42.97 | -380 | 0.6615 / 0.6026 | -540 | 2.33 / 2.63 | +8 |
| R high, C low | 38.60 / 35.33 | -510 | 0.6495 / 0.5851 | -600 | 2.41 / 2.75 | +118 |
| R low, C high | 55.51 / 53.58 | -210 | 0.6729 / 0.6224 | -455 | 2.20 / 2.46 | -114 |

The spread comes from I_B, not from the trip: I_B's TC moves by 300 ppm/K between the R corners, V_trip's by
145 ppm/K in the same direction, which cancels half of it. I_B = VGS1/R with R's TC the same at both corners
(+700 ppm/K), so VGS1's TC moves with I_B: MN1 runs in strong inversion (VGS1 1.08 V), where dVGS/dT grows with
the overdrive, and the R corner moves I_B by +-15 %. MN3 trips near weak inversion, where the TC depends far less
on the current, so rho = VGS3/VGS1 does not cancel it.

A check without the comparator: a scratch deck with an ideal loop (I_B = VGS1/R through the real rtrim at
tc = 16, MN3 as a diode at b*I_B), .dc temp -40 to 125, R scaled to keep the ramp time. The ramp term
C*VGS3/I_B then has TCs of -106 / -177 / -257 ppm/K at R high / typical / low, 151 ppm/K of spread, which is
most of what the oscillator shows. The same deck over VGS units and b (ppm/K of the ramp term, R high, tt,
R low, ss with R and C low, ff with R and C high):

| unit | b | ramp TC over the five corners | spread |
|---|---|---|---|
| 3/2 | 1/8 | -106 -177 -257 -267 -102 | 165 |
| 6/2 | 1/8 | +2 -46 -109 | 111 (three corners) |
| 3/1 | 1/12 | -42 -85 -141 -142 -42 | 100 |
| 6/1 | 1/24 | -91 -99 -100 -83 -114 | 31 |
| 8/1 | 1/32 | -327 -336 -341 | 14 (three corners) |

A lower-density unit (larger W/L) shrinks the spread. It also lowers VGS1, but makes I_B fall faster with
temperature, and tau, which follows the comparator's currents, then adds more positive TC (attempt 2).

Result: cause found (MN1's density), not a fix. The clamp's offset is not the cause, but it makes the trip a
difference of two currents, which multiplies the reference copy's mismatch (attempt 3 removes it).
