# Core, attempt 2: VGS unit 6/1 with long-channel copies

Aim: headroom for the copy into R at ff, 125 C, 1.62 V, less mismatch of the I_B copies, and a smaller R-corner
spread of the TC (attempt 1).

Change: VGS unit (MN1, MN3, MN4) 6/1; every I_B copy 24/4 nf 2 (cascodes 24/0.5) in place of 40/1 nf 4, 0.5 %
sigma of current a copy from the kit's VTH coefficient against 1.7 % before; vbpc diode 1.6/2; a 2 kOhm zero
resistor (Rz) in series with 20 pF of MOS capacitance on node x, since the 24/4 copies put the vbp pole near
7 MHz (without Rz the loop had 23 degrees at slow); R scaled by 0.86 for 32 MHz.

Runs and figures:
- `signoff sim signoff/crossings.toml bias --corner ff_hot_low_supply`: bias_start 141 ns (5444 ns before),
  VGS1 0.77 V, 0.85 V across the copy into R.
- `signoff sim signoff/retrim_clock.toml bias_loop --corner slow` and `--corner fast`: 67.5 and 86.0 degrees.
- `signoff sim signoff/retrim_clock.toml power --corner typical`: 480 uW (574 before).
- `make tcsweep` at tt: f TC -24, -132 and -234 ppm/K at tc = 0, 16 and 31. The least-drift code lies below 0.
- `signoff sim signoff/retrim_clock.toml supply --corner slow`: no clock at ss, 27 C, R and C high. I_B fell to
  35 to 39 uA, and the clamp's offset V_det/RL then exceeds b*I_B, so the comparator never trips.
- The same core with the clamp taken to a replica of the detector threshold (trip at b*I_B exactly, b = 1/16,
  scratch copy, cmc bench at tt, -40 and 125 C): ramp term +31 ppm/K, but tau 2.23 to 2.87 ns, +229 ppm/K of
  period TC, since I_B now falls by 17 % over temperature (-1170 ppm/K against -390 with the 3/2 unit). f TC at
  tc = 16 -287 ppm/K.

Why it fell short: the low-density unit makes I_B, and with it the comparator's delay, fall steeply with
temperature; the TC cannot be centred, and with the clamp to vss the comparator stops at the slow corner. Kept
from it: long-channel copies, the zero resistor, the clamp to a replica of the detector threshold.
