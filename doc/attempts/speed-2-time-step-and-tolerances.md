# Run time, attempt 2: a longer time step, tighter truncation control, bypass

Every whole-circuit deck caps the step at 0.1 ns (`.tran 0.1n STOP 0 0.1n`), which sets almost all of its time
points: 25416 over 2.5 us for one copy, of which the truncation control adds about 400. The matrix load (the
devices' evaluation) takes about 70 % of a run and grows with the time points. The osc bench's circuit (one
clock_bench copy, mid codes, typical) was run by ngspice directly, in a deck made of the header and cells that
`signoff sim signoff/retrim_clock.toml startup --corner typical --samples 0` wrote and the osc deck's lines, with
klu and `.save v(clk)`, 2.5 us (`.tran CAP 2.5u 0 CAP`; `.tran 0.1n 2.5u 0 CAP` with trtol and reltol), f and duty
over 1.0 to 2.5 us by retrim.measure, as the osc bench takes them:

| step cap, options | time points | Newton iterations | f, MHz | duty, % |
|---|---|---|---|---|
| 0.025 ns | 100011 | 272254 | 31.989820 | 50.8648 |
| 0.05 ns | 50126 | 155168 | 31.986994 | 50.8615 |
| 0.1 ns (the decks) | 25416 | 83352 | 31.974654 | 50.8628 |
| 0.2 ns | 13382 | 49555 | 31.960537 | 50.8141 |
| 0.5 ns | 6220 | 27615 | 32.148998 | 50.2936 |
| 1 ns | 4213 | 24850 | 32.648339 | 49.8307 |
| 0.5 ns, trtol = 1 | 14783 | 60363 | 31.997001 | 50.8533 |
| 0.5 ns, reltol = 1e-4 | 17655 | 72980 | 31.992383 | 50.8561 |
| 0.3 ns, trtol = 1 | 16463 | 63794 | 32.000367 | 50.8513 |
| 1 ns, trtol = 1, reltol = 1e-4 | 35480 | 127878 | 31.999760 | 50.8625 |
| 0.1 ns, bypass = 1 | 25389 | 83332 | 31.968856 | 50.8326 |

A 0.2 ns cap halves the time points but moves f by -0.044 % and duty by -0.05 points; 0.5 ns and more move f by
+0.5 to +2 %. Bypass moves f by -0.018 % and was no faster. None of them was taken.

What the table also shows: f rises as the cap shrinks, by 0.044 % from 0.2 to 0.1 ns, 0.039 % from 0.1 to 0.05 ns
and 0.009 % from 0.05 to 0.025 ns, so the decks' 0.1 ns cap leaves f about 0.05 % below the 0.025 ns run. Tighter
truncation control with a longer cap lands above it: trtol = 1 with a 0.5 ns cap by 0.02 % (28 % fewer iterations
and 42 % fewer time points than the 0.1 ns cap; its wall time was not compared side by side), trtol = 1 and reltol =
1e-4 with a 1 ns cap by 0.03 %. trtol = 1 with a 0.5 ns cap needs less work and errs less than the 0.1 ns cap, but
it raises every frequency figure by about 0.07 %, beyond the 0.01 % to which the benches agree with themselves
(attempt 1), and the trim procedure's constants were fitted with the 0.1 ns decks; so it was not taken here. It
would need the constants refitted and every bench rerun.

On the startup deck (three copies, 4 us) trtol = 1 with a 0.5 ns cap did not pay: `signoff sim
signoff/retrim_clock.toml startup --corner typical --samples 0` with the deck so changed (not committed) wrote 27639
time points against 40592 and took 915 s, against 858 s for the committed deck run by ngspice beside it at the same
time; err_pct 0.066559 against 0.063393, t_ready_ns 1256.7 against 1257.7, err_after_ready_pct 0.065105 against
0.077093, f_mhz 31.995 against 31.976.
