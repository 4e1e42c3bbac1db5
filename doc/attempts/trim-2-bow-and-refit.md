# Trim, attempt 2: the period's bow in fc, and a refit

Aim: close the trimmed error at ss with R and C low (+1.53 % in attempt 1) and bring every judged corner inside the
0.5 % budget.

Changes:
- fit bench: fc = 256 and 768 at 27 C besides 0, 512 and 1023; the fit takes the half period's mean departure from
  its chord through fc = 0 and 512 at 256, 768 and 1023 (+0.48, -0.55 and -1.05 %; each fit corner within 0.12 % of
  that), and the procedure carries it as a curve through those points when it solves for fc.
- rtrim: switches 20 % wider (R_on 0.42 % of R at ss, 125 C, 1.62 V, from 0.51 %).
- the constants refitted by `make trimfit` with both changes.

Run: `signoff sim signoff/retrim_clock.toml trim --corner typical,slow,fast --samples 0 -j 2` and
`signoff sim signoff/crossings.toml trim --corner ss_rc_low,ff_rc_high,tt_r_high_c_low,tt_r_low_c_high --samples 0
-j 2` (27 C, 1.8 V, each corner's process and passives).

| corner | f mid MHz | fc / tc | trimmed error % | n0 share % | drift % | supply % |
|---|---|---|---|---|---|---|
| typical | 32.00 | 513 / 14 | -0.12 | 0.00 | 0.95 | 0.21 |
| slow | 22.24 | 265 / 8 | -0.33 | -0.53 | 1.05 | 0.47 |
| fast | 47.30 | 960 / 24 | -0.49 | -0.64 | 0.77 | 0.21 |
| ss, R and C low | 47.86 | 968 / 29 | +0.48 | +0.56 | 0.79 | 0.27 |
| ff, R and C high | 21.68 | 251 / 6 | +0.45 | +0.39 | 1.17 | 0.25 |
| tt, R high, C low | 34.54 | 587 / 6 | +0.23 | +0.14 | 0.98 | 0.35 |
| tt, R low, C high | 30.53 | 468 / 25 | +0.16 | +0.07 | 0.74 | 0.14 |

Every trim, drift and supply_trimmed row is met at the seven corners, and every trimmed error is within 0.5 %.
What is short of the budget is its split: the n0 share reaches 0.64 % (fast) against the 0.45 % given to n0 and tau
together, because tau runs 1.37 to 2.04 ns over these corners and the ctrim n0 moves with the process, neither of
which two frequencies can tell apart from R and C. The margins at fast (-0.49 %) and at ss with R and C low
(+0.48 %) are 0.01 to 0.02 % inside the budget and 0.5 % inside the specification's limit.
