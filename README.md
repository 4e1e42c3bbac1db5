# retrim-clock

retrim-clock is a 32 MHz on-chip clock hard macro in SKY130 for a power-gated automotive sensor interface. It
needs no crystal and no settling loop: the clock is usable 1.5 us after supply-on. It is trimmed at two tester
insertions (27 C and 125 C) to within 1 % at 27 C and 1.5 % of drift over -40 to 125 C, and runs from 1.62 to
1.98 V in under 600 uW.

The oscillator is the current-mode relaxation oscillator of Asano et al., "A Sub-1-us Start-Up Time,
Fully-Integrated 32-MHz Relaxation Oscillator for Low-Power Intermittent Systems" (IEICE Trans. Electronics,
2018). A threshold-referenced loop makes I_B = VGS1/R. Two MIM integrators charge in turn from copies of I_B, and a
VGS unit equal to the bias transistor turns each ramp back into a current, which a current-mode comparator holds
against a fraction b of I_B. So the half period is

    t_half = R * C_eff * rho + tau,   rho = VGS3(b*I_B) / VGS1(I_B)

Both poly resistors of the kit have a positive temperature coefficient, so the negative share of the period's TC
comes from rho (b < 1, a high-overdrive VGS unit). The resistor trim swaps equal segments of res_high_po and
res_generic_po to set the TC; the capacitor trim is ratiometric, built from one MIM unit cell throughout.

## Block diagram

```
 vdd -> startup --inj--> bias: MN1 VGS across R, cascoded PMOS copies --> vbp, vbpc
          | hold            ^ vr
          |        tc[4:0] -> rtrim (R)
          |  fc[9:0] -> ctrim -+- integ 1: MIM, reset NMOS, I_B --vint1--> MN3 -+
          |          -> ctrim -+- integ 2: MIM, reset NMOS, I_B --vint2--> MN4 -+-> cmc: against b*I_B,
          |                             ^ rst1, rst2                               clamps RL, latch
          +------------------------> outbuf <----------------- q, qb ------------+
                                       +--> clk (50 fF) --> ready logic <-- rst_n
                                                                 +--> ready
```

The ready logic (rtl/ready.sv) synchronises the release of rst_n to clk and raises ready on the eighth clk edge
after it; it is routed by the stock ORFS flow on sky130hd, and every whole-circuit bench simulates its gate netlist
as the kit's cell transistor netlists.

## Results

rosc_core (bias, comparator, both integrators) is drawn (layout/rosc_core.tcl) and every row below simulates its
extraction (capacitance only); the trim arrays, start-up and output stage are schematics with junction areas and
estimated wire loads. Every leaf has since been drawn (layout/CELL.tcl, each with its own configuration; doc/design-notes.md,
Layout and Drawn arrays); the table below predates that. Each figure comes from `signoff run signoff/retrim_clock.toml` (as in `make check`, on a clean
clone) at the corner named; the corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C high) and
fast (ff, 1.98 V, 125 C, R and C low). The trim rows run at 27 C and 1.8 V with each corner's process and passives.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| osc_typical: f at mid codes (osc.f_mhz) | 31.04 to 32.96 MHz | 31.94 | | | met |
| osc_duty: duty of clk into 50 fF (osc.duty_pct) | 45 to 55 % | 50.59 | 50.58 | 50.80 | met |
| trim: trimmed f error at 27 C (trim.f_err_pct) | -1 to 1 % | -0.30 | +0.68 | -0.67 | met |
| drift: -40 to 125 C with the procedure's codes (trim.drift_pct) | at most 1.5 % | 1.12 | 1.04 | 1.16 | met |
| supply: 1.62 to 1.98 V at 27 C, mid codes (supply.dev_pct) | at most 1 % | 0.21 | 0.17 | 0.26 | met |
| startup: cycle error after 1.5 us (startup.err_pct) | at most 2 % | 0.12 | 0.03 | 0.15 | met |
| mismatch: sigma/mean, 30 samples (osc.f_mhz) | at most 1.5 % | 0.76 | | | met |
| power into 50 fF (power.p_uw) | at most 600 uW | 507 | | | met |
| model against transistors (model.err_pct) | at most 1 % | 0.053 | 0.011 | 0.027 | met |
| jitter, stretch, estimate from .noise (jitter.period_ps) | at most 100 ps | 14.4 | 15.4 | 14.2 | met |
| bias_start: reference settled (bias.t_start_ns) | at most 500 ns | 114 | 164 | 111 | met |
| bias_injector_off (bias.inject_pct) | at most 1 % | 0.00009 | 0.000002 | 0.103 | met |
| bias_loop_pm (bias_loop.pm_deg) | at least 45 deg | 75.3 | 64.2 | 83.8 | met |
| supply_trimmed (project row; trim.vdd_dev_pct) | at most 1 % | 0.21 | 0.40 | 0.05 | met |
| ready_bench: failed checks of the READY bench (ready_tb.failures) | 0 | 0 | | | met |
| flow_setup: setup slack at slow (flow.setup_slack_ns) | at least 0 ns | 5.24 | | | met |
| flow_hold: hold slack at fast (flow.hold_slack_ns) | at least 0 ns | 0.056 | | | met |
| flow_route: routing DRC and antenna (flow.violations) | 0 | 0 | | | met |
| ready_time: supply-on to ready, late rst_n (startup.t_ready_ns) | at most 1500 ns | 1230 | 1327 | 1178 | met |
| ready_error: cycle error after ready (startup.err_after_ready_pct) | at most 2 % | 0.095 | 0.032 | 0.184 | met |

The READY logic is simulated in every whole-circuit bench as the flow's gate netlist of the kit's cells
(doc/design-notes.md, READY logic). doc/datasheet.md holds the same figures with the crossing corners, made from
the same run by `make datasheet`.

The trim rows take the procedure's codes from the die's two mid-code frequencies (retrim/trim.py, constants from
`make trimfit` at six other corners) and run them over -40 to 125 C and 1.62 to 1.98 V. The comparator, latch and
reset delay (tau) is 3.0 ns at typical on the extracted core, against 1.5 ns in the plan; it is listed in
signoff/pending with the three attempts that brought it down from 8.4 ns (doc/attempts/core-4 to core-6).

`signoff run signoff/crossings.toml` holds the trim rows at ss with R and C low, ff with R and C high and tt with R
and C apart: trimmed error +0.76, -0.26, +0.29 and +0.29 %, drift 1.06 to 1.23 %, trimmed supply 0.11 to 0.36 %, all
met; bias_start at ff, 125 C, 1.62 V is 155 ns (met). `signoff run signoff/rosc_core.toml` passes DRC, LVS and
its core row, SIGNOFF PASS. doc/crossings.md records the block benches at the crossing corners (`make crossings`)
on the core before doc/attempts/core-6; it was not rerun since.

The rows still open, with their reasons, are listed in signoff/pending, which `make check` prints.

![start-up](doc/startup.png)

Start-up at typical after a 10 ns supply ramp on the extracted core, with rst_n released at its latest allowed time
(the startup bench of the same run, drawn by `make datasheet`; `make demo` makes the same plot in build/demo). Every cycle is within 2 %
of the 3.5 to 4 us mean, and ready rises at 1.23 us.

![rosc_core layout](doc/rosc_core_layout.png)

rosc_core as drawn by `make layout` and pictured by `make layout_png`: 8097 um^2 and 622 fF of extracted wiring
(signoff run signoff/rosc_core.toml). From the bottom: the MOS capacitors, the charging group (integrator 1's source,
the copy into R and integrator 2's source crossed between two rows, so that each has its centroid on the axis),
the VGS row MN3 MN1 MN4 MN4 MN1 MN3, the comparator, and each integrator's MIM array at its own edge.

## Use

    make demo     # typical corner: frequency, power and start-up, and build/demo/startup.png
    make check    # the tests, then signoff run on each configuration in signoff/, then signoff/pending
    make datasheet  # doc/datasheet.md's table and curves from the last make check

`make layout` draws rosc_core, startup, outbuf, ctrim and rtrim (build/layout/CELL.gds, from layout/CELL.tcl) and
assembles the macro, retrim_clock, with the wiring between its leaves as the cell wires (layout/retrim_clock.tcl),
whose own extraction (build/layout/wires.pex.spice) the models configurations simulate with the extracted leaves;
`make layout_png` pictures them (doc/CELL_layout.png); `signoff run signoff/CELL.toml` checks each drawing, and
`signoff run signoff/macro.toml` the flat macro (doc/design-notes.md, Layout). `make lef` writes each drawn cell's
LEF abstract (build/layout/CELL.lef) and `make antenna` runs Magic's antenna check on each, the macro included.
`make BENCH` runs one bench at one corner (`make osc CORNER=slow`); the benches are osc, startup, supply, power,
bias, bias_loop, trim, model, jitter, ctrim, integ, cmc, ready_tb (the ready logic in Icarus, RTL and gates) and
flow (the ready logic through the stock ORFS flow, which `make flow_results` and `make netlist` rerun when rtl/ or
flow/ changed). `make model-records` runs the period model at each corner at 1.8 V and writes its long records
to records/model (about 11 minutes on three cores). `make tcsweep` runs the TC sweep of doc/design-notes.md, and
`make trimfit` refits the trim procedure's constants (about 20 minutes on two cores; it stops on the extracted core,
see signoff/pending). `make crossings` runs the block benches once at the crossing corners and writes
doc/crossings.md (about 15 minutes on 8 cores), `make mismatch200` runs 200 mismatch samples of the osc bench, and `make mismatch_table` the mismatch contribution
table by device group (doc/design-notes.md, Mismatch).
The whole `make check` took 70 minutes on 8 cores of this machine (.ci/run on a clean clone: crossings 798 s,
retrim_clock 3284 s, rosc_core 38 s), over the 30 minutes that CI aims at, because every whole-circuit deck carries
the READY logic's kit transistors (signoff/pending, ready-sim-time). `make check` now starts the three
configurations at once (retrim_clock on `JOBS` cores, default nproc), and the decks use the KLU solver and save
lists; the estimate from measured runs is about 50 minutes, not yet shown by a whole run (doc/design-notes.md, Run
time). `make datasheet` then writes the datasheet's table and curves from that run (build/signoff) and the model's
records. CI runs `.ci/run`, which installs the Python packages and runs `make check`.

The tools are ngspice, xschem, Magic, KLayout, Yosys, OpenROAD with ORFS ($FLOW_HOME), Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib, the SKY130 kit under
$PDK_ROOT, and **signoff**, the project's sign-off command, which must be on PATH. Only a last line of
`SIGNOFF PASS` from signoff means signed off; `SIGNOFF OPEN` means every failure is on the pending list.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the chip gates vdd between bursts |
| tc0..tc4 | in | temperature-coefficient code (resistor trim), static; mid code 16 |
| fc0..fc9 | in | frequency code (capacitor trim), static; mid code 512; a higher code lowers f |
| clk | out | the clock, full swing, free running, rated into 50 fF |
| rst_n | in | ready logic reset, active low, asynchronous assert and release synchronised to clk; it must be released within 1.0 us of vdd reaching 1.62 V |
| ready | out | rises on the eighth rising clk edge after rst_n is released and stays high until rst_n falls; high once f is within 2 % of its final value, and by 1.5 us after supply-on |

## Trim

The procedure (`python3 -m retrim.trim --f27 HZ --f125 HZ`) takes the frequencies measured at 27 C and 125 C at mid
codes and returns fc_code and tc_code. It uses fixed design constants only, chooses fc for 32 MHz first, then the
tc code of least worst-case drift over -40 to 125 C at that fc, and refuses a missing, non-finite or out-of-range
input, or a code that would saturate. The die's n0 (the fixed charge on the integrator node, in LSBs of the
frequency array) follows its cap corner, so the procedure estimates it from the same two frequencies. The constants
are fitted to the circuit at corners other than those where the trim rows are judged: `make trimfit` runs the fit
bench and the ctrim bench there through signoff and writes retrim/constants.py, which is rerun whenever a block of
the core changes. doc/design-notes.md ("Trim arrays and procedure") has the fit and the trim error budget.

## Layout of the sources

| path | contents |
|---|---|
| xschem/CELL.sch | the seven leaf cells: bias, startup, integ, cmc and outbuf drawn with wires; rtrim and ctrim, the regular arrays, typed out |
| xschem/rtrim.py, ctrim.py | the scripts that type out the two arrays, with their writer arrays.py; edit a script and rerun it, not its .sch |
| spice/ | rosc_core (bias, comparator, two integrators), rosc, retrim_clock; wires, the wiring between the leaves (ports only); leaves.spice, the cells every deck includes |
| layout/ | one Magic script a drawn cell, its rows, coordinates and wires written out and its sizes read from the netlists that xschem writes: rosc_core.tcl, startup.tcl, outbuf.tcl, ctrim.tcl, rtrim.tcl; retrim_clock.tcl, the macro's placements and the wires cell; kit.tcl, the kit's device and via calls; png.py for the pictures |
| benches/ | ngspice decks, one a bench |
| rtl/ | ready.sv, the ready logic |
| flow/ | the ready logic's ORFS configuration, constraints, run script and timing report |
| retrim/ | trim procedure, its fit and fitted constants, trim bench, period model and its bench and records, waveform measurements and bench post-processing, plots, the crossing-corner record, the ready logic's bench runners (readytb, flowbench) and gate-netlist converter (gates) |
| signoff/ | the configurations (retrim_clock with its locked limits and its cells, crossings, rosc_core, startup, outbuf, ctrim, rtrim, macro) and pending |
| records/ | the configurations of the crossing-corner record (make crossings) and of the model's records (make model-records), outside CI; records/model holds the model's parameters and tables at each corner |
| doc/ | datasheet, design notes, the design review with its status table (design_review.rst), attempts, the crossing-corner record |
