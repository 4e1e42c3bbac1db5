# TC bracket, attempt 2: density of the VGS unit

Aim as in attempt 1. Change: the VGS unit (MN1, MN3, MN4 together) from 4/1 to 6/2, 4/1.5 and 4/2, so that MN1
runs at a higher overdrive, where VGS1 rises with temperature and rho = VGS3/VGS1 falls faster.

Run as in attempt 1 (default ngspice behaviour; differences count).

| unit | f(-40 C) MHz | f(27 C) MHz | f(125 C) MHz | f TC, ppm/K |
|---|---|---|---|---|
| 4/1 | 36.279 | 35.939 | 34.558 | -288 |
| 6/2 | 35.525 | 35.278 | 34.167 | -232 |
| 4/1.5 | 37.139 | 36.972 | 35.883 | -205 |
| 4/2 | 37.835 | 37.899 | 37.155 | -109 |

Result: 4/2 moves the TC by +180 ppm/K. Its VGS1 is 1.03 V at slow, where the bias bench still gives at least
0.12 V of VDS - VDSAT on every device (signoff sim signoff/retrim_clock.toml bias --corner slow, on the variant).
Kept.
