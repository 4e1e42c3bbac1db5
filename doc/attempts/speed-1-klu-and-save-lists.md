# Run time, attempt 1: the KLU solver and save lists in the whole-circuit decks

ngspice 45 here is built with KLU but does not use it unless asked: every run log of the decks said "Using SPARSE
1.3 as Direct Linear Solver". Nor did any deck have a save list, so each run kept every node and branch of the
circuit at every time point (2.4 GB for the startup deck). The osc, power, supply and startup decks and the trim
bench's deck (retrim/trimbench.py, which the model bench's whole-macro run also uses) now set `.options klu` and
save only what they write.

In the osc deck (one clock_bench copy, 0.5 us and 2.5 us, ngspice directly) and in the trim bench's mid-code runs
KLU takes the same time points as Sparse, and the written clk agreed to 5 nV. In the decks with three copies
(startup, supply) the two solvers part at round-off (1 uV by 0.54 us), the time points then differ, and f moves by
up to 0.01 %; the trim bench's run at fc = 0 moved by 71 ppm. That is how far these decks agree with themselves. Measured at typical (`signoff sim signoff/retrim_clock.toml BENCH --corner typical --samples
0`, one thread, with 3 to 9 other simulations on the machine's 8 cores):

| bench | before: wall, peak memory | after | figures before / after |
|---|---|---|---|
| startup | 1366 s, 2.44 GB | 1182 s, 0.90 GB | err_pct 0.063412 / 0.063393, t_ready_ns 1257.7 / 1257.7, err_after_ready_pct 0.077085 / 0.077093 |
| supply | 925 s, 1.87 GB | 676 s, 0.89 GB | f at 1.62, 1.8, 1.98 V 31.914, 31.971, 31.911 / 31.911, 31.973, 31.911 MHz; dev_pct 0.18619 / 0.19454 |
| osc and power at once | 203 s (user 399 s) | 206 s (user 332 s) | f 31.974654 / 31.974654 MHz, duty 50.8628 / 50.8628 %, power 545.2819 / 545.2819 uW |
| trim (refused at typical) | 278 s | 281 s | f at mid codes, 27 and 125 C: 31.974651, 31.092657 / the same; at fc = 0: 33.090123 / 33.092465 MHz |
| model | 509 s | 537 s | err_pct 0.046979 / 0.046979 and every other figure the same |

The load on the machine changed between the before and after runs (3 to 4 other simulations for the first runs, 8 to
9 for the trim and model reruns), so the same decks were also run side by side, each pair at the same time, by
ngspice on the decks that signoff wrote: the osc deck 205.5 s before and 172.8 s after, the trim bench's mid deck
(three runs of 2 us) 283.2 s and 234.3 s. The gain is 13 to 27 % of run time: the matrix load, the devices'
evaluation, is about 70 % of a run and KLU does not change it; the factor and solve times fall by 40 %. The save
lists cut the memory of the three-copy decks by 1.0 to 1.5 GB a run, which matters when eight run at once.

With the logic, `signoff sim signoff/retrim_clock.toml trim --corner fast --samples 0` took 866 s after (778 s in
the run before the change, doc/design-notes.md, READY logic, under another load) and gave f_err_pct 1.7286,
drift_pct 1.5589, vdd_dev_pct 0.38682 (1.73, 1.56 and 0.39 there).

The model bench's block deck (the core alone, without the logic, 4 ramps and 6 dc sweeps; the deck that `signoff
sim signoff/retrim_clock.toml model --corner typical --samples 0` wrote, run by ngspice directly, side by side) took
284 s with Sparse and 316 s with KLU: for a matrix that small KLU costs more than it saves, and that deck keeps
Sparse.
