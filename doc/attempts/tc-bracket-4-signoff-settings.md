# TC bracket, attempt 4: the same levers under signoff's ngspice settings

Attempts 1 to 3 ran with ngspice's default behaviour. Under the hsa setting that every signoff run uses, the design
of attempt 3 (4/2 unit, I_B/4 reference, 80 kOhm clamp, I_B/2 detector load, R raised 22 %) gave, at typical,
mid fc, 1.8 V (python3 -m retrim.tcsweep):

| tc | f(-40 C) MHz | f(27 C) MHz | f(125 C) MHz | f TC, ppm/K |
|---|---|---|---|---|
| 0 | 31.8091 | 31.9701 | 31.4373 | -71 |
| 16 | 32.1570 | 31.9695 | 31.0262 | -213 |
| 31 | 32.4942 | 31.9703 | 30.6433 | -345 |

The span did not bracket zero. Variants, each f at -40, 27 and 125 C at tc = 16 with hsa set (scratch copies,
the trim bench's deck writer):

| unit | reference | clamp | f(27 C) MHz | f TC, ppm/K |
|---|---|---|---|---|
| 3/2 | I_B/4 | 80 kOhm | 33.661 | -121 |
| 3/2.5 | I_B/4 | 80 kOhm | 34.465 | fails at 125 C (56.8 MHz: both sides tripped) |
| 4/2 | I_B/4 | 20 kOhm and an LVT diode, 0.5/0.15 | 29.003 | -254 |
| 3/2 | I_B/4 | 20 kOhm and an LVT diode, 0.5/0.15 | 30.602 | -119 |
| 4/2 | I_B/4 | 40 kOhm and an LVT diode, 0.5/0.15 | 28.580 | -276 |
| 4/2 | I_B/8 | 40 kOhm and an LVT diode, 0.42/0.15 | 31.051 | -75 |
| 3/2 | I_B/8 | 40 kOhm and an LVT diode, 0.42/0.15 | 33.215 | +95 |
| 3/2 | I_B/8 | 160 kOhm | 34.662 | +33 |

A diode in series with the clamp makes the trip offset a fixed share of I_B, but it raises MN3's trip current, so
it gains nothing alone. With the 3/2 unit, a smaller reference now helps, since MN3 then runs well below MN1's
density. The design takes the 3/2 unit, an I_B/8 reference and a 160 kOhm clamp, keeps the I_B/2 detector load, and
raises R by a further 9 % for 32 MHz. The recorded sweep in doc/design-notes.md is that design's.
