# TC bracket, attempt 1: comparator reference scale b

Aim: move the period's temperature coefficient at tc = 16 to near zero, so that the tc span brackets zero.
Starting point: VGS unit nfet_01v8 4/1, reference I_B/4 with an 80 kOhm clamp, detector load I_B/4.

Change: reference scale b = 1/6, 1/8 and 1/12, with the clamp length scaled by 1/b so that the clamp level stays
near 1.0 V.

Run: a scratch copy of the project per variant, cmc regenerated, then f at -40, 27 and 125 C, tt, 1.8 V, fc = 512,
tc = 16, in one ngspice process (the trim bench's deck writer). These runs used ngspice's default behaviour rather
than signoff's hsa setting, so only the differences between variants count.

| b | f(-40 C) MHz | f(27 C) MHz | f(125 C) MHz | f TC, ppm/K |
|---|---|---|---|---|
| 1/4 | 36.279 | 35.939 | 34.558 | -288 |
| 1/6 | 36.431 | 36.174 | 34.943 | -248 |
| 1/8 | 36.400 | 36.028 | 34.639 | -293 |
| 1/12 | 35.956 | 35.531 | 34.337 | -273 |

Result: b barely moves the TC. With the clamp level held, the trip stays a similar share of the reference, and a
smaller reference slows the comparator, whose delay grows with temperature. b stays at 1/4.
