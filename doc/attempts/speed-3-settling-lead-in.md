# Run time, attempt 3: a shorter lead-in before the measuring window

The osc, power and supply decks ran 2.5 us and measured over 1.0 to 2.5 us (48 periods at 32 MHz); the trim bench
runs 2 us and measures over 1 to 2 us. The clock settles long before 1 us: from the records of `signoff sim
signoff/retrim_clock.toml osc --corner C --samples 0` (klu and save lists, 2.5 us), the same records measured over
0.5 to 2.0 us against 1.0 to 2.5 us:

| record | f over 1.0 to 2.5 us, MHz | f over 0.5 to 2.0 us | duty |
|---|---|---|---|
| osc, typical | 31.974654 | +0.16 ppm | +0.0000 points |
| osc, slow | 22.528104 | -8.7 ppm | +0.0005 points |
| osc, fast | 44.642290 | +0.4 ppm | +0.0000 points |
| supply, typical, 1.62 / 1.8 / 1.98 V | 31.913781 / 31.970950 / 31.911427 | +4.0 / -39.8 / +17.1 ppm | |

The supply deck's three copies share one time axis, so they move by up to 40 ppm, within the 60 to 90 ppm by which
that deck moves when only the solver changes (attempt 1). The osc, power and supply decks now run 2.0 us and
measure over 0.5 to 2.0 us (retrim/post.py, MEAN_WINDOW), the same 48 periods. Measured at typical (`signoff sim
signoff/retrim_clock.toml osc power --corner typical --samples 0`, both at once): 206 s before, 144 s after
(user time 332 s and 264 s); f 31.974654 to 31.974656 MHz, duty 50.862778 to 50.862781 %, power 545.2819 to
545.2825 uW. supply: see doc/design-notes.md, Run time.

The trim bench was left at 2 us. Its trimmed runs settle as fast (`signoff sim signoff/retrim_clock.toml trim
--corner fast --samples 0`: the six runs at -40 to 125 C and 1.62 and 1.98 V move by -32 to +23 ppm over 0.5 to 1.5 us
against 1 to 2 us), but its run at fc = 0 (lo27, which sets the die's n0 estimate that the bench prints) moves by
+372 ppm at fast and -74 ppm at typical: the low codes settle slower (signoff/pending, fc-low-codes). A lead-in that
differs between the procedure's inputs and its checks would save about 17 % of the bench; it was not taken.
