# Review status

Each finding of the design review of the plan (docs/design-review.md) with the bench, test or run that shows it in
the current design, and its result. Figures of the DR rows are from the schematic of the first cut unless they say
otherwise; the R3 and R4 rows name their netlist. "signoff sim X" stands for
`signoff sim signoff/retrim_clock.toml X`.

| finding | shown by | result | still owed |
|---|---|---|---|
| DR1 bias fits 1.62 V | signoff sim bias --corner slow (hr_* figures) | least VDS - VDSAT 0.116 V (mp1m) at slow; copy_ratio 1.012 | the fast corner's table in the corners work |
| DR2 trim range and step | signoff sim ctrim --corner typical,slow,fast; fc = 0 and 1023 with the trim bench's deck writer at 27 C, 1.8 V | largest step 0.486 % (slow), monotonic; fc = 1023 reaches 31.33 MHz at ss with R and C low, fc = 0 59.8 MHz at slow's process and passives | the 5 % spare at the top of the range (2.1 % today) |
| DR3 R corner against C corner | tests/test_trim.py, tests/test_fit.py; the trim bench passes the procedure two frequencies only; constants fitted at corners other than the judged ones (make trimfit) | extracted core of docs/attempts/core-6 with the procedure of trim-4: f error -0.30, +0.68, -0.67 % at typical, slow, fast (signoff run); model-made dies (tests/test_trim.py, seven dies from records/model with R and C moved apart): four meet, three are listed misses (tests/cases/trim_model_misses.txt) | |
| DR4 start-up over ramps | signoff sim bias (four supply cases); fault dead_injector | t_start 146, 168 and 159 ns (typical, slow, fast), injector 0.073 % at worst (fast); the planted fault dead_injector fails bias_start (signoff run, faults) | none at typical |
| DR5 both integrators charging | signoff sim startup (second copy from vint1 = vint2 = 0.9 V, q = qb = 0); signoff sim cmc (both_q, final_q) | both starts oscillate; err_pct at most 0.18 % at all three corners; both_q = both_qb = 1 and final q = 1, qb = 0 in the cmc bench | none at typical |
| DR6 loop at its conducting point | signoff sim bias_loop | phase margin 60.3, 54.3 and 67.3 deg; ib_op_ua equals ib_tran_ua (45.0, 39.5 and 51.9 uA) at typical, slow and fast | none |
| DR7 gate charge and tau in the model | signoff sim integ (c_eff_ff); signoff sim cmc (tau_ns) | c_eff 933 fF, 0.6 % from the AC value (939 fF); tau 2.3 ns with an ideal 50 uA bias; model row on the extracted core: C_eff from the ramp to the trip in the running macro, tau measured, err_pct 0.052, 0.051, 0.117 % (signoff sim model, each corner) | |
| DR8 supply share of switches and delays | signoff sim supply | 0.24, 0.27 and 0.18 % at typical, slow and fast (27 C) | trimmed-code supply row at every corner (trim bench, vdd_dev_pct) |
| DR9 mismatch | mismatch row, 30 samples in signoff run; make mismatch200; make mismatch_table | extracted core at typical: 0.76 % over 30 samples (signoff run, after docs/attempts/core-6); on the core before it 0.98 % over 30 and 0.790 % over 200 (mean 31.964, 31.369 to 32.869 MHz; `signoff sim signoff/retrim_clock.toml osc --corner typical --samples 200`); resistor segments 0.094 % and MIM units 0.008 % of f in the contribution table (0.85 % in all) (docs/design-notes.md, Mismatch) | |
| DR10 comparator delay and trip | signoff sim cmc | first cut: trip 7.0 uA against a 5.6 uA reference (ideal 50 uA bias), tau 2.3 ns; extracted core: tau 3.0 ns at typical (docs/attempts/core-6), over the 1.5 ns budget | a faster comparator (listed: tau) |
| DR11 READY before the clock settles | ready_time and ready_error rows (startup bench, rst_n released late and early); ready_tb (exact edge from a runt first edge, settled check) | t_ready 1257.7, 1352.8, 1167.8 ns and err_after_ready 0.077, 0.030, 0.197 % at typical, slow, fast (signoff sim startup); ready_tb 0 failures on RTL and gates (signoff sim ready_tb) | |
| DR12 CI time | .ci/run prints each configuration's run time | .ci/run on a clean clone, 8 cores of this machine, with the READY logic's gate netlist in every whole-circuit deck: 45 min in all, the three configurations at once (retrim_clock 2611 s, crossings 1654 s, rosc_core 97 s); 70 min one after another before the run-time changes, 12 min before the logic was added | the 30-minute aim (listed: ready-sim-time) |
| R2-1 tau unknown to the procedure | trim rows at the crossing corners (signoff sim signoff/crossings.toml trim) | extracted core (core-6, trim-4): +0.76, -0.26, +0.29, +0.29 % at ss R and C low, ff R and C high, tt R high C low, tt R low C high | tau's spread over the process still moves n0 by up to 14 LSBs (ss with R and C low) |
| R2-2 trimmed supply sensitivity | supply_trimmed row (trim bench) | extracted core: 0.21, 0.40, 0.05 % (typical, slow, fast); 0.11 to 0.36 % at the trim crossings | |
| R2-3 READY deadline | ready_time, ready_error; rst_n released in the startup bench at the README's latest time (1.0 us after the ramp reaches 1.62 V) | ready by 1352.8 ns at slow, the latest of the three corners (signoff sim startup) | |
| R3-1 tc span holds every die | trim rows at typical, slow, fast (signoff/retrim_clock.toml) and the trim crossings (signoff/crossings.toml) | extracted core of core-6: codes 1 to 14 at the seven judged corners, drift 1.04 to 1.23 %, every row met (the core before it refused typical and slow, least drift at tc = -2 and -4; docs/attempts/trim-3) | two codes of spare at the bottom (slow at tc 1, tt with R high and C low at tc 1) |
| R3-2 non-MIM charge at vint | signoff sim ctrim; trim bench's fc_share_pct; signoff sim integ | second cut's schematic: n0 224 to 289 LSBs over the corners (224 to 328 before), fc share at most 0.64 %; extracted core: 107 fF of 888 fF not MIM at code 512 | the n0 budget's 5 LSBs |
| R3-3 tc step's R shift | the procedure's shift slopes (make trimfit); trim rows at tt with R and C apart | second cut's schematic: +0.23 and +0.16 % trimmed error at tt with R high and C low and with R low and C high | residue about 0.17 % at slow from the poly CD |
| R3-4 tau and its spread | signoff sim cmc (tau_ns) at each corner | schematic 2.35 ns; extracted core 3.0 ns at typical (3.9 ns before core-6, 8.38 ns before core-4); the model bench's tau 2.6 to 3.5 ns over typical, slow and fast (records/model) | tau within 1.5 ns and +-0.1 ns of spread (listed: tau) |
| R3-5 reference at ff, 125 C, 1.62 V | signoff sim signoff/crossings.toml bias --corner ff_hot_low_supply; row bias_start of signoff/crossings.toml | bias_start 5450 ns before; 151 ns on the extracted core (signoff run, .ci/run on a clean clone) | |
| R3-6 mismatch | mismatch row, 30 samples on the extracted core; make mismatch200; make mismatch_table | 0.76 % sigma/mean over 30 samples after docs/attempts/core-6 (0.98 % before it, 1.84 % on the first extraction); on the core before core-6 0.790 % over 200, and the contribution table sums to 0.85 %: clamp replicas and detectors 47 %, copy into R 23 %, VGS units 14 %, the charging sources against the copy into R 4 % of the variance (docs/design-notes.md, Mismatch) | larger MD and MDR if the margin is wanted |
| R3-7 leaves as label grids | bias, startup, cmc, outbuf and integ redrawn with wires; each netlist compared, sorted, with the one before (docs/design-notes.md, Leaf schematics); signoff run signoff/rosc_core.toml | all five identical after sorting; rosc_core SIGNOFF PASS, 35993 um^2 after docs/attempts/core-6 | |
| R3-8 power | signoff sim power on the extracted core | 507 uW at typical after docs/attempts/core-6 (545 uW before it; 574 uW on the first cut's schematic), over the 450 uW budget | a table by branch from runs |
| R4-1 tc span with two resistors | rtrim with the whole of R swapped (span about 380 ppm/K); trim rows | extracted core of core-6: tc span +53 to -252 ppm/K at typical (records/model/tc_span.csv), codes 1 to 14 at the judged corners | |
| R4-2 n0's spread | the procedure's n0 estimate from the two frequencies (make trimfit) | extracted core, procedure of trim-4: each fit corner within 6 LSBs of its estimate; at the judged corners the die's own n0 and the estimate differ by 0 to 14 LSBs (trim bench's n0_die_lsb, n0_est_lsb) and every trimmed error is within 0.76 % | |
| R4-3 drawn core and its benches | rosc_core's ports inj and xg joined in spice/rosc.spice; bias, bias_loop, cmc and integ benches on benches/rosc_bench.spice; every row of signoff/retrim_clock.toml on the extraction | bias_loop pm 66 to 87 deg on the extracted core (signoff sim bias_loop --corner typical,slow,fast); benches/bias_loads.spice deleted; the model's block runs instantiate the extracted core from benches/rosc_bench.spice, and the fault fc_bus_swap at rosc.spice's instance moves err_pct to 16.3 % at typical (by hand on a copy) | |
| R4-4 CI time | signoff/retrim_clock.toml keeps three corners; crossings in signoff/crossings.toml | see DR12 | |
| R4-5 early rst_n release | second startup copy with rst_n released as the ramp reaches 1.62 V; err_after_ready_pct the worse of both copies; the count chosen from both | err_after_ready after the early release 0.077, 0.030, 0.197 % at typical, slow, fast; ready at 351, 465, 250 ns (signoff sim startup) | |
