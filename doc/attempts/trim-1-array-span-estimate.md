# Trim, attempt 1: less non-MIM charge, the whole of R swapped, n0 estimated from the two frequencies

Aim: the trim rows (trimmed error within 1 %, drift within 1.5 %, trimmed supply within 1 %) at typical, slow, fast
and the four trim crossings, with each corner's trimmed error inside the 0.5 % budget.

Starting point: 45 % of C(0) outside the MIM (n0 = 266 LSBs at cap typical, 224 to 328 over the corners), the tc
span over 88 % of R, and a procedure with one fixed n0, tau 2.4 ns and no R shift: slow +2.68 %, ff with R and C
high +4.04 %, fast and ss with R and C low refused (tc 33 and 35).

Changes:
- ctrim: switches sized for an off residual of 5 % of every bit's step (R_on*C 15 to 100 ps) instead of about 9 %;
  bits 0 to 4 as series pairs, whose residual weighs half; wire loads from a drawn unit cell (1.84 um pitch, one
  met3 plate a bit). n0 becomes 250 LSBs at typical, 224 to 289 over the corners (ctrim bench).
- rtrim: no base, so the whole of R is swapped (757 Ohm LSB segment); the span grows from 336 to about 380 ppm/K.
- procedure: n0 estimated from the die's mid-code period and its TC (a linear fit), the tc step's R shift as one
  slope each side of mid code (low side from the high-R fit corners, high side from the low-R ones), all constants
  fitted by `make trimfit` at tt with R and C high and low, ss, ff, ff with R high and C low, and ss with R low and
  C high.

Run: the trim bench on a scratch configuration whose corners carry each judged corner's process and passives at
27 C and 1.8 V (slow is ss with R and C high, fast is ff with R and C low), `signoff sim build/scratch.toml trim
--corner tt,ss_rc_high,ff_rc_low,ss_rc_low,ff_rc_high,tt_r_high_c_low,tt_r_low_c_high --samples 0 -j 2`.

| corner | f mid MHz | fc / tc | trimmed error % | n0 share % | drift % | supply % |
|---|---|---|---|---|---|---|
| typical | 31.98 | 512 / 14 | -0.06 | 0.00 | 0.94 | 0.25 |
| slow | 22.22 | 267 / 9 | -0.81 | -0.51 | 1.11 | 0.42 |
| fast | 47.26 | 945 / 24 | +0.51 | -0.51 | 0.79 | 0.17 |
| ss, R and C low | 47.83 | 953 / 29 | +1.53 | +0.64 | 0.84 | 0.27 |
| ff, R and C high | 21.67 | 253 / 6 | -0.04 | +0.43 | 1.07 | 0.17 |
| tt, R high, C low | 34.52 | 585 / 6 | +0.34 | +0.14 | 0.95 | 0.29 |
| tt, R low, C high | 30.51 | 468 / 25 | +0.10 | +0.07 | 0.75 | 0.13 |

Every corner now gives codes, and the trimmed error is within 1 % at six of the seven. ss with R and C low misses
at +1.53 %. Runs at fc = 256, 267, 768 and 953 (the trim bench's deck writer, same corners) showed why: the half
period is not linear in fc. It lies 0.44 to 0.48 % above its chord through fc = 0 and 512 at fc = 256 to 267
(slow), and 0.57 % and 1.01 % below it at fc = 768 and 953 (ss with R and C low); the fit corners agree at
fc = 1023 (1.00 to 1.08 % below). A procedure that takes t(fc) as a straight line misses by that much at either
end of the range. The n0 estimate leaves 9 to 15 LSBs at the corners far from 32 MHz, about 0.5 %, because the
process moves n0 and tau by about 8 LSBs, which neither frequency shows apart from R and C.
