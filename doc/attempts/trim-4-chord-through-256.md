# Trim, attempt 4: the procedure's line through fc = 256 and 512

Aim: the trim rows at slow and fast on the extracted core of doc/attempts/core-6 (24-unit base, R's LSB 670 Ohm,
tau 3.0 ns at typical), where the procedure gave codes but missed at 27 C.

Starting point: `make trimfit` on that core, with the procedure's line through fc = 0 and 512, then the trim bench
(`signoff sim signoff/retrim_clock.toml trim --corner typical,slow,fast --samples 0`): typical fc 513, tc 6,
-0.30 %, drift 1.12 %; slow fc 283, tc 2, -1.54 %, drift 1.11 %; fast fc 997, tc 12, -3.09 %, drift 1.38 %; the
trimmed supply figure 0.06 to 0.38 %. Drift and supply were met at all three corners; the misses were the
procedure's fc.

Cause: at fc = 0 the ramp (about 2 ns) overruns the trip by far during tau, vint rises toward the supply and the
charging source leaves saturation, so the half period at fc = 0 is longer than the line through the higher codes.
The fit bench then read 3 to 5 % of bow at fc = 256 and +2 to +5 % at fc = 1023 from the chord through fc = 0 and
512 at four of the six fit corners, its tau came out 3.1 to 4.8 ns, and the n0 that the procedure estimates
strayed by up to 40 LSBs from the dies' own. `make model-records` showed the same from the model's side: the
transistors run 11 to 15 % slower than the model's line at fc = 0, 1 to 1.5 % at fc = 64 and 128, and within
0.1 % from fc = 256 up.

Change: the procedure's line and the fit run through fc = 256 and 512 (retrim/trim.py FC_LOW, retrim/fit.py); the
fit bench runs fc = 256 at -40, 27 and 125 C and fc = 0, 768 and 1023 at 27 C (the same 15 runs a corner); the
bow is fitted at fc = 0, 768 and 1023; the trim bench's own-n0 figure uses its fc = 256 run. No die is trimmed
below fc = 256 at the judged corners (the slowest, slow, takes about 270).

Fit (`make trimfit`, six fit corners): bows at 768 and 1023 of -0.07 to -0.19 % and -0.26 to -0.42 %; the bow at
fc = 0 is +4.8 to +16 %; tau 2.96 to 3.86 ns; each corner's n0 within 6 LSBs of the estimate.

Model (records/model/trim.csv): typical -0.37 % and 1.08 % of drift, slow +0.64 % and 1.93 %, fast -0.64 % and
1.24 %; four of the seven model-made dies of tests/test_trim.py now meet (none did before).

Trim bench on the transistors: see README (signoff run of .ci/run) and signoff/pending.
