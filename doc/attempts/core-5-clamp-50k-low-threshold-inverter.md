# Core, attempt 5: a 50 kOhm clamp and a low-threshold detector inverter on the extracted core

Aim: bring tau (the comparator, latch and reset delay of a half period) of the extracted core towards the 1.5 ns
budget, and 32 MHz back at mid codes within the specification's power.

Starting point, the second cut on its extraction: 21.93 MHz at mid codes (`signoff sim signoff/retrim_clock.toml
osc --corner typical --samples 0`), tau 8.38 ns of a 22.79 ns half period (`signoff sim signoff/retrim_clock.toml
cmc --corner typical --samples 0`). A probe of the same extracted deck (ngspice on the cmc run's netlist, n1, vdet1,
d1 and the logic saved) placed the delay after vint1 reaches its static trip: n1 was still at its rest level,
0.42 V above v_det, 3 ns before the trip, and d1 reached 0.9 V 6.5 ns after it; t1b, q and rst2 followed 0.8, 0.5
and 0.4 ns later. n1 carries 46 fF on the extraction against about 1 fF assumed, on 200 kOhm.

Changes, with the cmc bench at typical after each (extracted core):

| change | RL | detector load ML / replica | I1, I2 nmos | tau ns | t_half ns |
|---|---|---|---|---|---|
| second cut | 0.35 x 200 um, about 200 kOhm | I_B/8 / I_B/8 | 0.42 | 8.38 | 22.79 |
| a | 0.35 x 50 um, about 50 kOhm | I_B/4 / I_B/8 (MDR 1/0.15, MLR 3.75/3, half of MD and ML) | 0.42 | 5.26 | 19.86 |
| b | as a | as a | 1.0 (lower threshold on d) | 4.91 | 19.50 |

The probe of (a): n1 crosses v_det 1.55 ns after the static trip, d1 reaches 0.9 V 2.0 ns later, and t1b, q and
rst2 take 0.65, 0.40 and 0.43 ns more. The logic chain alone (d to the other side's release) is about 1.5 ns, the
whole budget.

Frequency and power of (b), mid codes, typical (`signoff sim signoff/retrim_clock.toml osc --corner typical
--samples 0` and `... power ...`):

| LSB_RESISTANCE, Ohm | f MHz | duty % | power uW |
|---|---|---|---|
| 674 | 25.63 | 50.96 | 487.2 |
| 544 | 32.00 | 51.15 | 633.5 |
| 495 | 35.29 | 51.27 | 713.0 |

Why it falls short: with tau near 5 ns, R must fall by about a fifth to bring 32 MHz back, and I_B = VGS1/R rises
with it; the bias, the integrators' sources and the detectors all scale with I_B, so power passes the
specification's 600 uW before the frequency is centred. tau must come down to about 2 ns before R can be recentred
within 540 uW. This cut was run beside attempt 4 and not kept: attempt 4 recentres 32 MHz with a smaller
integrator base instead of R, at 539 uW.

The trim bench at typical (`signoff sim signoff/retrim_clock.toml trim --corner typical --samples 0`, procedure's
constants of the second cut) stops: the least drift lies at tc = -4, outside 0..31. tau's share of the half period
(25 %) and its temperature slope have moved the TC off centre.

Not run for this attempt: the slow and fast rows other than those named in doc/design-notes.md, the mismatch
run, the trim bench at slow and fast, the crossings other than bias_start at ff, 125 C, 1.62 V (153.4 ns).
