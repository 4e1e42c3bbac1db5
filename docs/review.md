# Review status

Each finding of the design review of the plan (doc/design_review.rst) with the bench, test or run that shows it in
the current design, and its result. Figures are from the schematic (no layout yet). "signoff sim X" stands for
`signoff sim signoff/retrim_clock.toml X`.

| finding | shown by | result | still owed |
|---|---|---|---|
| DR1 bias fits 1.62 V | signoff sim bias --corner slow (hr_* figures) | least VDS - VDSAT 0.116 V (mp1m) at slow; copy_ratio 1.012 | the fast corner's table in the corners work |
| DR2 trim range and step | signoff sim ctrim --corner typical,slow,fast; fc = 0 and 1023 with the trim bench's deck writer at 27 C, 1.8 V | largest step 0.486 % (slow), monotonic; fc = 1023 reaches 31.33 MHz at ss with R and C low, fc = 0 59.8 MHz at slow's process and passives | the 5 % spare at the top of the range (2.1 % today) |
| DR3 R corner against C corner | tests/test_trim.py, tests/test_fit.py; the trim bench passes the procedure two frequencies only; constants fitted at corners other than the judged ones (make trimfit) | f error -0.12, -0.33, -0.49 % at typical, slow, fast (signoff sim trim) | model-made dies with R and C moved apart (with the model) |
| DR4 start-up over ramps | signoff sim bias (four supply cases); fault dead_injector | t_start 146, 168 and 159 ns (typical, slow, fast), injector 0.073 % at worst (fast); the planted fault dead_injector fails bias_start (signoff run, faults) | none at typical |
| DR5 both integrators charging | signoff sim startup (second copy from vint1 = vint2 = 0.9 V, q = qb = 0); signoff sim cmc (both_q, final_q) | both starts oscillate; err_pct at most 0.18 % at all three corners; both_q = both_qb = 1 and final q = 1, qb = 0 in the cmc bench | none at typical |
| DR6 loop at its conducting point | signoff sim bias_loop | phase margin 60.3, 54.3 and 67.3 deg; ib_op_ua equals ib_tran_ua (45.0, 39.5 and 51.9 uA) at typical, slow and fast | none |
| DR7 gate charge and tau in the model | signoff sim integ (c_eff_ff); signoff sim cmc (tau_ns) | c_eff 933 fF, 0.6 % from the AC value (939 fF); tau 2.3 ns with an ideal 50 uA bias | the model row |
| DR8 supply share of switches and delays | signoff sim supply | 0.24, 0.27 and 0.18 % at typical, slow and fast (27 C) | trimmed-code supply row at every corner (trim bench, vdd_dev_pct) |
| DR9 mismatch | mismatch row, 30 samples in signoff run | 1.84 % sigma/mean, missed (signoff/pending) | 200 samples outside CI; extracted core |
| DR10 comparator delay and trip | signoff sim cmc | trip 7.0 uA against a 5.6 uA reference (ideal 50 uA bias), tau 2.3 ns, over the 1.5 ns budget | a faster comparator |
| DR11 READY before the clock settles | ready_time and ready_error rows | not built yet (signoff/pending) | the READY logic |
| DR12 CI time | .ci/run prints each configuration's run time | the whole signoff run took 861 s on 8 cores of this machine (.ci/run in a clean clone; the whole of .ci/run 866 s) | |
| R2-1 tau unknown to the procedure | trim rows at the crossing corners (signoff sim signoff/crossings.toml trim) | +0.48, +0.45, +0.23, +0.16 % at ss R and C low, ff R and C high, tt R high C low, tt R low C high | tau's process spread (1.37 to 2.04 ns) still takes most of the budget |
| R2-2 trimmed supply sensitivity | supply_trimmed row (trim bench) | 0.21, 0.47, 0.21 % (typical, slow, fast); at most 0.35 % at the trim crossings | |
| R2-3 READY deadline | ready_time, ready_error; rst_n release given in README | not built yet (signoff/pending) | the READY logic |
