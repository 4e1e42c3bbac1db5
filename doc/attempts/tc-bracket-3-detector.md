# TC bracket, attempt 3: detector current of the comparator

Aim as in attempt 1. The comparator's delay (about 1.6 ns of a 15.6 ns half period) grows with temperature, and
the detector's threshold (an LVT NMOS VGS) falls with it, which raises the trip current when hot. Both add a
positive share to the period's TC. Change: the detector load from I_B/4 to I_B/16 (with a 4 um detector) and to
I_B/2, with the reference at I_B/4 and at I_B/2.

Run as in attempt 1 (default ngspice behaviour; differences count).

| unit | reference | detector load | f(27 C) MHz | f TC, ppm/K |
|---|---|---|---|---|
| 4/1 | I_B/4 | I_B/4 | 35.939 | -288 |
| 4/1 | I_B/4 | I_B/16 | 32.514 | -359 |
| 4/1.5 | I_B/4 | I_B/2 | 37.594 | -155 |
| 4/1.5 | I_B/2 | I_B/4 | 35.125 | -365 |
| 4/2 | I_B/2 | I_B/2 | 36.306 | -255 |
| 4/2 | I_B/4 | I_B/2 | 38.491 | -70 |

Result: a faster detector helps (+50 ppm/K), a larger reference hurts (MN3 nearer MN1's density). The 4/2 unit
with an I_B/4 reference and an I_B/2 detector load was taken forward; with R raised by 22 % for 32 MHz, the sweep
with signoff's ngspice settings still gave -71 to -345 ppm/K over the tc span (attempt 4).
