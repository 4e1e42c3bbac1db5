Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's model cards;
nothing was simulated in the review itself. Each case below held for the plan. The plan was changed for each,
no limit was eased, and the last column names the bench, test or run that covers it. docs/review.md gives the
state of each of these checks in the current design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A PMOS diode stacked on the loop NMOS and VGS1 needs 1.75 to 2.3 V at slow, so the reference follows
       vdd and may never start at 1.62 V.
     - critical
     - No PMOS VSG on VGS1; low-threshold PMOS mirror; cascodes on the I_B copies; headroom table at slow.
     - bias bench (hr_* figures, copy_ratio)
   * - DR2
     - An 8-bit trim with a large base plate cannot reach 32 MHz at the fast corner, and its step exceeds 0.5 %
       at slow.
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
     - The procedure cannot know tau. With tau at 1.85 ns at ss and the passives low, a procedure that assumes
       a typical tau lands 1.1 to 2.2 % high; the crossings of the plan never oppose R*C to the transistors.
     - major
     - Tau's process spread must fit the 27 C error budget, or tau is cancelled; trim rows at ss with low R and
       C and at ff with high R and C.
     - open: trim at the crossing corners (signoff/pending)
   * - R2-2
     - The supply row is judged at mid codes. At slow, the untrimmed half period is longer than the trimmed one,
       so tau's supply share reads about 1.5 times smaller than in use.
     - major
     - A project row sweeps 1.62 to 1.98 V at 27 C with the procedure's codes at every corner, held to 1 %.
     - supply_trimmed row (trim bench, vdd_dev_pct)
   * - R2-3
     - No row holds READY to its promise, and a late rst_n release can push READY past 1.5 us.
     - major
     - The latest rst_n release after supply-on is specified and applied in the bench; rows for t_ready_ns and
       err_after_ready_pct at every corner.
     - ready_time and ready_error rows (logic not built yet)
