Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's model cards;
nothing was simulated in the review itself. Each case below held for the plan. The plan was changed for each,
no limit was eased, and the last column names the bench, test or run that covers it. The status table below gives
the state of each check in the current design.

Findings
--------

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A PMOS diode stacked on the loop NMOS and VGS1 needs 1.75 to 2.3 V at slow, so the reference follows vdd and may never start at 1.62 V.
     - critical
     - No PMOS VSG on VGS1; low-threshold PMOS mirror; cascodes on the I_B copies; headroom table at slow.
     - bias bench (hr_* figures, copy_ratio)
   * - DR2
     - An 8-bit trim with a large base plate cannot reach 32 MHz at the fast corner, and its step exceeds 0.5 % at slow.
     - critical
     - Base and every bit from one MIM unit; 10 bits, base of 240 LSBs.
     - ctrim bench at the three cap corners; trim row at fast
   * - DR3
     - The procedure cannot tell an R corner from a C corner; a bench that passes corner data hides it.
     - major
     - Ratiometric capacitance; the procedure takes two frequencies and fixed constants only.
     - tests/test_trim.py; trim bench
   * - DR4
     - Start-up shown only on a fast ramp passes a dead injector; a vbp-only sense switches off early.
     - major
     - Injector senses current in a cascoded copy; 10 ns, 100 us, paused ramps and a restart.
     - bias bench; planted fault dead_injector
   * - DR5
     - Both integrators charging at once locks the oscillator.
     - critical
     - Set-dominant latch; a tripped or held integrator stays in reset.
     - startup bench, charged start with q = qb = 0
   * - DR6
     - A loop-gain operating point at zero current gives a meaningless phase margin.
     - major
     - Conducting operating point from the start-up cell and a settled transient; I_B printed at both.
     - bias_loop bench (ib_op_ua against ib_tran_ua)
   * - DR7
     - A model with C from capacitors alone misses MN3's gate charge and the real delay by 2 to 3 %.
     - major
     - One-unit MN3; C_eff from an integrator bench; tau measured.
     - integ bench; model row (not built yet)
   * - DR8
     - Switch R_on and the latch delay move f with the supply by up to 0.5 %.
     - major
     - Switched TC segments at the vss end, R_on under 0.5 % of R; tau's supply share budgeted.
     - supply bench at every corner
   * - DR9
     - The resistor and the charging mirror take the mismatch total past its target.
     - major
     - generic_po segments of at least 200 um^2; mirror sized from the kit's coefficients.
     - mismatch row (30 samples)
   * - DR10
     - A small comparator reference gives node time constants of 2 to 5 ns and a trip offset.
     - major
     - Comparator sized from the delay budget; the offset is part of rho.
     - cmc bench (trip current, delay)
   * - DR11
     - READY can rise before the clock settles, or miscount from a runt edge.
     - major
     - Synchronised release; READY held to time and error rows.
     - ready_time and ready_error rows (logic not built yet)
   * - DR12
     - The locked rows imply 80 to 130 whole-circuit transients with no time budget.
     - minor
     - Every transient capped; the time of each configuration's run printed.
     - .ci/run
   * - R2-1
     - The procedure cannot know tau. With tau at 1.85 ns at ss and the passives low, a procedure that assumes a typical tau lands 1.1 to 2.2 % high; the crossings of the plan never oppose R*C to the transistors.
     - major
     - Tau's process spread must fit the 27 C error budget, or tau is cancelled; trim rows at ss with low R and C and at ff with high R and C.
     - open: trim at the crossing corners (signoff/pending)
   * - R2-2
     - The supply row is judged at mid codes. At slow, the untrimmed half period is longer than the trimmed one, so tau's supply share reads about 1.5 times smaller than in use.
     - major
     - A project row sweeps 1.62 to 1.98 V at 27 C with the procedure's codes at every corner, held to 1 %.
     - supply_trimmed row (trim bench, vdd_dev_pct)
   * - R2-3
     - No row holds READY to its promise, and a late rst_n release can push READY past 1.5 us.
     - major
     - The latest rst_n release after supply-on is specified and applied in the bench; rows for t_ready_ns and err_after_ready_pct at every corner.
     - ready_time and ready_error rows (logic not built yet)
   * - R5-1
     - The kit's generic_po model has no contact heads; each drawn piece adds two (about 11 Ohm, 17 at res high), so a die that trims at a low tc code, with the longest generic_po segment switched in, has R 0.6 to 2 % below what the procedure predicts, while every row passes on a netlist without heads.
     - major
     - Each piece's heads in the rtrim schematic through the model's r parameter, the count taken from the layout script; every bit built from equal pieces, so that the heads' share is alike in every bit; the shift slopes refitted on that netlist.
     - rtrim configuration (R shift per tc code at res typical, high and low, heads included); trim rows at slow and at tt with R high and C low
   * - R5-2
     - Signoff lists leaves only, and a bench that instantiates a drawn block that its configuration does not list silently simulates the schematic: the jitter bench ran schematic bias, integ and cmc under an "extracted core" label, the ctrim bench a schematic integ with a typed MN3; wiring between blocks was in no listed cell.
     - major
     - The wiring between blocks drawn as the leaf "wires" (wires and labels, its nets as ports), instantiated by spice/rosc.spice and the fixtures; the top cell holds instances only; a deck test refuses a bench that takes a drawn cell's schematic or a part of it.
     - tests/test_decks.py (failed on the jitter and ctrim benches before they took the drawn core whole); the macro's own configuration (DRC, LVS and a row on the flat extraction)
   * - R5-3
     - A bit spread over the array gains links of 1.5 to 3 fF that break the binary weights; at slow four such links on bits 5 to 8 make the 512 carry about 5.8 LSB (0.6 % in f), and no row reads the step.
     - major
     - Each bit's units on one contiguous bottom plate; each switch sized again from its bit's extracted off residual; a project row on the step (at most 0.5 % and above zero over all 1024 codes at three corners).
     - ctrim configuration (the array's DNL); the step row on the drawn core and array (owed by the next piece of work)
   * - R5-4
     - New charge on vint moves high R*C dies below fc 256, where the procedure's bow is the mean of low R*C fit corners (+9.86 %) while such a die has -0.36 %; about 38 fF more, or a 3 sigma die, misses its row.
     - major
     - The bow below 256 fitted against the ramp time at high R*C fit corners (fc 64, 128, 192), or the procedure refuses fc below 256.
     - owed by the next piece of work: trim bench at slow and ff with R and C high; a model-made high R*C die near fc 200
   * - R5-5
     - The fc0 to fc2 switch gates (0.126 um^2 for both arrays) hang on buses that cross the macro and meet a diffusion only at chip level, 4 to 9 times the kit's antenna ratio; signoff's DRC leaves antennas aside.
     - major
     - A kit diode on each code input inside ctrim and rtrim; the long buses on upper metal; Magic's antenna check run by make on the macro, with a pending 'tool:' row since signoff does not check antennas.
     - make antenna on the macro (zero violations); LVS of ctrim and rtrim with the diodes
   * - R5-6
     - The core was drawn by a netlist-driven placer and channel router: 328 x 110 um, more than half empty, 921 fF of wiring, vint1 and vint2 64 to 78 fF each and 14 fF apart, tau 3.0 ns.
     - major
     - A short script with its placement and wires written out, the core redrawn compact (MN1 between MN3 and MN4 as a common centroid, integrators mirrored about the axis, comparator on the axis).
     - rosc_core configuration (per-net wiring from its extraction, before and after, in doc/design-notes.md); the vint and comparator wiring budgets
   * - R5-7
     - Two tc codes of spare at the bottom and none used above 14: slow and tt with R high trim at tc 1, while codes 15 to 31 go unused; the drawn arrays or the heads of R5-1 can push a die past 0.
     - major
     - Recentre the period's TC at mid code so that every judged die's code lies within 4..27.
     - owed by the next piece of work: tc_code of the trim rows at every corner and crossing
   * - R5-8
     - Trimmed error carries a fixed bias: every typical sample lands 0.07 to 0.41 % low, fast -0.67 %, slow +0.68 %, ss with R and C low +0.76 %, three of seven judged dies beyond the plan's +-0.5 %.
     - major
     - Refit on the drawn macro with the bias's cause found (the fit corners' mean tau, n0's estimate, the bow's chord).
     - owed by the next piece of work: trim rows within +-0.5 % at every corner and crossing, or the residue's causes with numbers
   * - R5-9
     - Labels and names that did not hold: jitter labelled "extracted core" while it ran schematics; ready_time's text named trimmed codes while its bench runs mid codes; the review table was not where the specification names it; .ci/run did not check FLOW_HOME; make demo on a fresh clone stopped for want of a layout.
     - minor
     - Each text made true; the documents folder is doc/ with this file; .ci/run checks FLOW_HOME and runs make demo before make check; every simulating target builds the layouts.
     - read at the next review; .ci/run on a clean clone
   * - R5-10
     - Drift is bound by curvature: every die drifts 0.99 to 1.23 % with the procedure's codes, about 1.0 % with the best codes, since f(T) bows about 1 % down at both ends and no TC code removes it.
     - minor
     - None in this round: a curvature term is work beyond the specification.
     - owed by the next piece of work: drift rows; f over temperature in the datasheet
   * - R5-11
     - The model agrees at mid codes only: with the procedure's codes its drift at slow is 1.93 % against the trim bench's 1.04 %, as rho and tau are taken at tc 16 and fc 512 for every code.
     - major
     - rho and tau taken where the codes move them, or the curve drawn from transistor runs.
     - owed by the next piece of work: the model's drift at the procedure's codes against the trim bench's at three corners, within 0.2 %
   * - Doc-1
     - Text put the READY logic's fastest clock near 60 MHz; fc 0 runs 109.0 MHz at fast.
     - minor
     - Text corrected; the 10 ns constraint's setup slack at slow covers that period.
     - flow bench; records/model/fc_transistors.csv

Status
------

Each finding with the bench, test or run that shows it in the current design, and its result. Figures of the DR
rows are from the schematic of the first cut unless they say otherwise; the R3 and R4 rows name their netlist.
"signoff sim X" stands for ``signoff sim signoff/retrim_clock.toml X``.

.. list-table::
   :header-rows: 1

   * - finding
     - shown by
     - result
     - still owed
   * - DR1 bias fits 1.62 V
     - signoff sim bias --corner slow (hr_* figures)
     - least VDS - VDSAT 0.116 V (mp1m) at slow; copy_ratio 1.012
     - the fast corner's table in the corners work
   * - DR2 trim range and step
     - signoff sim ctrim --corner typical,slow,fast; fc = 0 and 1023 with the trim bench's deck writer at 27 C, 1.8 V
     - largest step 0.486 % (slow), monotonic; fc = 1023 reaches 31.33 MHz at ss with R and C low, fc = 0 59.8 MHz at slow's process and passives
     - the 5 % spare at the top of the range (2.1 % today)
   * - DR3 R corner against C corner
     - tests/test_trim.py, tests/test_fit.py; the trim bench passes the procedure two frequencies only; constants fitted at corners other than the judged ones (make trimfit)
     - drawn macro, procedure refitted on it (make trimfit): f error -0.16, +0.14, -0.05 % at typical, slow, fast (.ci/run on a clean clone); model-made dies (tests/test_trim.py, seven dies from records/model with R and C moved apart): five meet, two are listed misses (slow_rc_low -1.41 %, fast_rc_high -1.79 %; tests/cases/trim_model_misses.txt)
     - ..
   * - DR4 start-up over ramps
     - signoff sim bias (four supply cases); fault dead_injector
     - drawn macro: t_start 110, 156 and 93 ns (typical, slow, fast), injector 0.094 % at worst (fast); the planted fault dead_injector, on the start-up's schematic and layout script alike, fails bias_start (.ci/run on a clean clone, faults)
     - none at typical
   * - DR5 both integrators charging
     - signoff sim startup (second copy from vint1 = vint2 = 0.9 V, q = qb = 0); signoff sim cmc (both_q, final_q)
     - both starts oscillate; err_pct at most 0.18 % at all three corners; both_q = both_qb = 1 and final q = 1, qb = 0 in the cmc bench
     - none at typical
   * - DR6 loop at its conducting point
     - signoff sim bias_loop
     - phase margin 60.3, 54.3 and 67.3 deg; ib_op_ua equals ib_tran_ua (45.0, 39.5 and 51.9 uA) at typical, slow and fast
     - none
   * - DR7 gate charge and tau in the model
     - signoff sim integ (c_eff_ff); signoff sim cmc (tau_ns)
     - c_eff 933 fF, 0.6 % from the AC value (939 fF); tau 2.3 ns with an ideal 50 uA bias (first cut); model row on the drawn macro: C_eff from the ramp to the trip in the running macro, tau measured, err_pct 0.061, 0.0004, 0.089 % at typical, slow, fast (.ci/run on a clean clone)
     - ..
   * - DR8 supply share of switches and delays
     - signoff sim supply
     - 0.24, 0.27 and 0.18 % at typical, slow and fast (27 C)
     - trimmed-code supply row at every corner (trim bench, vdd_dev_pct)
   * - DR9 mismatch
     - mismatch row, 30 samples in signoff run; make mismatch200; make mismatch_table
     - drawn macro at typical: 0.74 % over 30 samples (.ci/run on a clean clone); contribution table on the drawn macro 0.82 % in all, resistor pieces 0.17 % and MIM units 0.02 % of f (make mismatch_table); 200 samples not rerun on the drawn macro (0.790 % on the core before doc/attempts/core-6) (doc/design-notes.md, Mismatch)
     - ..
   * - DR10 comparator delay and trip
     - signoff sim cmc
     - first cut: trip 7.0 uA against a 5.6 uA reference (ideal 50 uA bias), tau 2.3 ns; drawn macro: tau 2.43 ns at typical, 2.80 slow, 2.18 fast (model bench, records/model), 1.73 to 3.58 ns at the nine crossing corners (cmc bench in a make crossings run cut short), over the 1.5 ns budget
     - a faster comparator (listed: tau)
   * - DR11 READY before the clock settles
     - ready_time and ready_error rows (startup bench, rst_n released late and early); ready_tb (exact edge from a runt first edge, settled check)
     - t_ready 1239.9, 1358.5, 1170.8 ns and err_after_ready 0.118, 0.047, 0.121 % at typical, slow, fast on the drawn macro (.ci/run on a clean clone); ready_tb 0 failures on RTL and gates
     - ..
   * - DR12 CI time
     - .ci/run prints each configuration's run time
     - with every leaf drawn and eight configurations: 69 min on a clean clone, 8 cores of this machine, nothing beside it, every configuration SIGNOFF PASS (retrim_clock 3908 s, crossings 2802 s, macro 2214 s); the supply and startup benches run each copy as an ngspice process of its own (startup 4 min at typical against 24 min in one deck), the trim and model benches three runs at a time, time-outs of 60 minutes on the whole-macro runs that make check's load stretches. Before the leaves were drawn: 45 min
     - ..
   * - R2-1 tau unknown to the procedure
     - trim rows at the crossing corners (signoff sim signoff/crossings.toml trim)
     - drawn macro, refitted procedure: +0.56, -0.32, +0.25, +0.22 % at ss R and C low, ff R and C high, tt R high C low, tt R low C high (.ci/run on a clean clone)
     - tau's spread over the process still moves n0 by up to 17 LSBs (ss with R and C low: n0 248 against an estimate of 231)
   * - R2-2 trimmed supply sensitivity
     - supply_trimmed row (trim bench)
     - drawn macro: 0.17, 0.45, 0.10 % (typical, slow, fast); 0.04 to 0.22 % at the trim crossings (.ci/run on a clean clone)
     - ..
   * - R2-3 READY deadline
     - ready_time, ready_error; rst_n released in the startup bench at the README's latest time (1.0 us after the ramp reaches 1.62 V)
     - ready by 1352.8 ns at slow, the latest of the three corners (signoff sim startup)
     - ..
   * - R3-1 tc span holds every die
     - trim rows at typical, slow, fast (signoff/retrim_clock.toml) and the trim crossings (signoff/crossings.toml)
     - drawn macro, refitted procedure: tc codes 8 to 24 at the seven judged corners, drift 0.88 to 1.12 %, every row met (.ci/run on a clean clone)
     - ..
   * - R3-2 non-MIM charge at vint
     - signoff sim ctrim; trim bench's fc_share_pct; signoff sim integ
     - second cut's schematic: n0 224 to 289 LSBs over the corners (224 to 328 before), fc share at most 0.64 %; extracted core: 107 fF of 888 fF not MIM at code 512
     - the n0 budget's 5 LSBs
   * - R3-3 tc step's R shift
     - the procedure's shift slopes (make trimfit); trim rows at tt with R and C apart
     - second cut's schematic: +0.23 and +0.16 % trimmed error at tt with R high and C low and with R low and C high
     - residue about 0.17 % at slow from the poly CD
   * - R3-4 tau and its spread
     - signoff sim cmc (tau_ns) at each corner
     - schematic 2.35 ns; drawn macro 2.43 ns at typical, 2.18 to 2.80 ns over typical, slow and fast (model bench, records/model); 3.0 ns on the placer-drawn core, 3.9 ns before core-6, 8.38 ns before core-4
     - tau within 1.5 ns and +-0.1 ns of spread (listed: tau)
   * - R3-5 reference at ff, 125 C, 1.62 V
     - signoff sim signoff/crossings.toml bias --corner ff_hot_low_supply; row bias_start of signoff/crossings.toml
     - bias_start 5450 ns before; 149 ns on the drawn macro (.ci/run on a clean clone)
     - ..
   * - R3-6 mismatch
     - mismatch row, 30 samples on the extracted core; make mismatch200; make mismatch_table
     - 0.74 % sigma/mean over 30 samples on the drawn macro (.ci/run on a clean clone; 0.76 % on the placer-drawn core, 1.84 % on the first extraction); the contribution table of the drawn macro sums to 0.82 %: clamps, replicas and detectors 41 %, copy into R 28 %, VGS units 20 %, resistor pieces 4 % of the variance (make mismatch_table; doc/design-notes.md, Mismatch); 200 samples not rerun on the drawn macro
     - larger MD and MDR if the margin is wanted
   * - R3-7 leaves as label grids
     - bias, startup, cmc, outbuf and integ redrawn with wires; each netlist compared, sorted, with the one before (doc/design-notes.md, Leaf schematics); signoff run signoff/rosc_core.toml
     - all five identical after sorting; rosc_core SIGNOFF PASS, 35993 um^2 after doc/attempts/core-6
     - ..
   * - R3-8 power
     - signoff sim power on the extracted core
     - 540 uW at typical on the drawn macro (.ci/run on a clean clone; 507 uW on the placer-drawn core with schematic leaves, 574 uW on the first cut's schematic), over the 450 uW budget
     - a table by branch from runs
   * - R4-1 tc span with two resistors
     - rtrim with the whole of R swapped (span about 380 ppm/K); trim rows
     - drawn macro: tc codes 8 to 24 at the judged corners (.ci/run on a clean clone); tc span in records/model/tc_span.csv (make model-records)
     - ..
   * - R4-2 n0's spread
     - the procedure's n0 estimate from the two frequencies (make trimfit)
     - drawn macro, refitted procedure: at the judged corners the die's own n0 and the estimate differ by 1 to 17 LSBs (trim bench's n0_die_lsb, n0_est_lsb) and every trimmed error is within 0.56 % (.ci/run on a clean clone)
     - ..
   * - R4-3 drawn core and its benches
     - rosc_core's ports inj and xg joined in spice/rosc.spice; bias, bias_loop, cmc and integ benches on benches/rosc_bench.spice; every row of signoff/retrim_clock.toml on the extraction
     - bias_loop pm 66 to 87 deg on the extracted core (signoff sim bias_loop --corner typical,slow,fast); benches/bias_loads.spice deleted; the model's block runs instantiate the extracted core from benches/rosc_bench.spice, and the fault fc_bus_swap at rosc.spice's instance moves err_pct to 16.3 % at typical (by hand on a copy)
     - ..
   * - R4-4 CI time
     - signoff/retrim_clock.toml keeps three corners; crossings in signoff/crossings.toml
     - see DR12
     - ..
   * - R4-5 early rst_n release
     - second startup copy with rst_n released as the ramp reaches 1.62 V; err_after_ready_pct the worse of both copies; the count chosen from both
     - err_after_ready after the early release 0.077, 0.030, 0.197 % at typical, slow, fast; ready at 351, 465, 250 ns (signoff sim startup)
     - ..
   * - R5-1 contact heads of rtrim
     - signoff run signoff/rtrim.toml (rtrim_shift row on the extraction with the heads, retrim/heads.py); trim rows at slow and tt with R high and C low
     - heads in the schematic's r and in the simulated extraction; residual of R(code)/R(16) from its two lines at most 0.010 % over the three corners (limit 0.1 %); trim at slow +0.14 %, tt with R high and C low +0.25 % (.ci/run on a clean clone)
     - ..
   * - R5-2 wiring between blocks and schematic benches
     - tests/test_decks.py; signoff run signoff/macro.toml
     - the deck test failed on the jitter and ctrim benches, which now take the drawn core whole through benches/core_fixture.spice, and passes on every configuration; the wires cell is a leaf of every models configuration (make's own extraction, pending wires-lvs); the flat macro passes DRC and LVS
     - signoff's refusal of a cell with no device (pending wires-lvs)
   * - R5-3 binary weights of the drawn array
     - signoff run signoff/ctrim.toml (ctrim_dnl); signoff sim ctrim (the array on the drawn core)
     - largest step error 0.16 / 0.21 / 0.19 LSB (typical, slow, fast) on the extracted array alone (signoff run signoff/ctrim.toml); each bit on its own plate; on the drawn core the largest step is 0.53 % at typical and 0.60 % at tt with R and C high, near code 0; at the crossing corners 0.46 to 0.61 %, and one step below zero, -0.45 %, at ff, 125 C, 1.62 V (ctrim bench, doc/design-notes.md, Crossings on the drawn macro)
     - the step row at three corners, and osc at fc 255/256 and 511/512 (next piece of work)
   * - R5-4 bow below fc 256
     - trim rows at slow and ff with R and C high
     - on the refitted procedure the bow at fc = 0 is -0.07 % (low codes no longer overrun the trip); slow trims at fc 285, ff with R and C high at 298
     - the bow fitted at high R*C codes, or a refusal below 256, with a model-made die near fc 200 (next piece of work)
   * - R5-5 antennas on the code buses
     - make antenna (every drawn cell and the macro); LVS of ctrim and rtrim with the diodes
     - 0 violations on the macro with the code buses drawn on metal4 and metal5; pending macro-antenna (tool: signoff does not check antennas)
     - ..
   * - R5-6 core drawn by a placer
     - signoff run signoff/rosc_core.toml; doc/design-notes.md, Core redrawn
     - hand-written script; 8097 um^2 (35 993 before), 622 fF of wiring (921), vint1/vint2 26.7/25.8 fF (50.8/40.1), n, d and t*b nodes 4.5 to 7.4 fF; tau 2.44 ns on the drawn macro (3.0 before)
     - vint at 20 fF and tau at 1.5 ns (pending vint-wiring, tau)
   * - R5-7 tc code range
     - trim rows at the three corners and four trim crossings
     - tc codes 8 to 24 on the drawn macro after the refit (within 4..27)
     - recorded as the next piece of work's check
   * - R5-8 trimmed error bias
     - trim rows at the three corners and four trim crossings
     - -0.16 / +0.14 / -0.05 % (typical, slow, fast); +0.56, -0.32, +0.25, +0.22 % at the trim crossings: six of seven within +-0.5 % (.ci/run on a clean clone)
     - ss with R and C low +0.56 % (n0 estimate 17 LSB short); the cause of each residue (next piece of work)
   * - R5-9 labels and names
     - read; .ci/run on a clean clone
     - doc/ with this file; jitter labelled by what it runs; ready_time's text names mid codes; .ci/run checks FLOW_HOME and runs make demo (osc and power at typical, a few minutes), then make check
     - ..
   * - R5-10 drift bound by curvature
     - drift rows
     - 0.88 to 1.12 % at the seven judged corners on the drawn macro (.ci/run on a clean clone)
     - nothing built for it (next piece of work)
   * - R5-11 model off mid codes
     - model row at mid codes
     - 0.061, 0.0004, 0.089 % at typical, slow, fast on the drawn macro (.ci/run on a clean clone)
     - the model's drift at the procedure's codes against the trim bench's (next piece of work)
