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

Every block is drawn, each by a short Magic script of its own (layout/CELL.tcl), and the macro is assembled from
them (layout/retrim_clock.tcl). Every row below simulates the drawn macro: each leaf as its extraction
(capacitance only; rtrim with the contact heads of its generic_po pieces, which no extraction carries), the wiring
between the leaves as the extraction of the wires cell, and the READY logic as the extraction of its routed
layout. Each figure comes from `signoff run signoff/retrim_clock.toml` (as in `make check`, .ci/run on a clean clone of 5fe50da with every leaf drawn, 8 cores, 69 minutes, nothing beside it) at the corner
named; the corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C high) and fast (ff, 1.98 V,
125 C, R and C low). The trim rows run at 27 C and 1.8 V with each corner's process and passives. These are the figures
of that run, whose whole-macro benches measured f over 0.5 to 2 us (the trim bench over 1 to 2 us); they now measure
over 0.4 to 0.8 us, which on that run's own records moves f by at most 2e-4, and in the next clean-clone run the
procedure chose fc 948 at fast instead of 947, trim -0.135 % (doc/design-notes.md, Run time).

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| osc_typical: f at mid codes (osc.f_mhz) | 31.04 to 32.96 MHz | 32.29 |  |  | met |
| osc_duty: duty of clk into 50 fF (osc.duty_pct) | 45 to 55 % | 50.45 | 50.41 | 50.48 | met |
| trim: trimmed f error at 27 C (trim.f_err_pct) | -1 to 1 % | -0.16 | 0.14 | -0.053 | met |
| drift: -40 to 125 C with the procedure's codes (trim.drift_pct) | at most 1.5 % | 1.10 | 1.05 | 0.88 | met |
| supply: 1.62 to 1.98 V at 27 C, mid codes (supply.dev_pct) | at most 1 % | 0.15 | 0.16 | 0.18 | met |
| startup: cycle error after 1.5 us (startup.err_pct) | at most 2 % | 0.12 | 0.047 | 0.11 | met |
| mismatch: sigma/mean, 30 samples (osc.f_mhz) | at most 1.5 % | 0.74 |  |  | met |
| power into 50 fF (power.p_uw) | at most 600 uW | 540 |  |  | met |
| model against transistors (model.err_pct) | at most 1 % | 0.061 | 0.00029 | 0.089 | met |
| jitter, stretch, estimate from .noise (jitter.period_ps) | at most 100 ps | 13.5 | 14.2 | 13.4 | met (stretch) |
| bias_start: reference settled (bias.t_start_ns) | at most 500 ns | 110 | 156 | 93.3 | met |
| bias_injector_off (bias.inject_pct) | at most 1 % | 8.4e-05 | 1.7e-06 | 0.094 | met |
| bias_loop_pm (bias_loop.pm_deg) | at least 45 deg | 73.7 | 64.5 | 82.1 | met |
| supply_trimmed (project row; trim.vdd_dev_pct) | at most 1 % | 0.17 | 0.45 | 0.098 | met |
| ready_bench: failed checks of the READY bench (ready_tb.failures) | 0 | 0 |  |  | met |
| flow_setup: setup slack at slow (flow.setup_slack_ns) | at least 0 ns | 6.13 |  |  | met |
| flow_hold: hold slack at fast (flow.hold_slack_ns) | at least 0 ns | 0.044 |  |  | met |
| flow_route: routing DRC and antenna (flow.violations) | 0 | 0 |  |  | met |
| ready_time: supply-on to ready, late rst_n (startup.t_ready_ns) | at most 1500 ns | 1240 | 1359 | 1171 | met |
| ready_error: cycle error after ready (startup.err_after_ready_pct) | at most 2 % | 0.12 | 0.047 | 0.12 | met |

`signoff run signoff/crossings.toml` holds the trim rows at ss with R and C low, ff with R and C high and tt with R
and C apart: trimmed error +0.56, -0.32, +0.25 and +0.22 % (codes fc 911/tc 22, 298/12, 557/8 and 506/22), drift 0.91 to
1.12 %, trimmed supply 0.04 to 0.22 %, all met; bias_start at ff, 125 C, 1.62 V is 149 ns (met). Each drawn leaf has a configuration of its own (DRC in KLayout's deck and Magic's, LVS,
extraction, LEF and one row on the leaf alone), and so has the flat macro (signoff/macro.toml: DRC and LVS of the
whole, the READY logic's cells included, and clk's duty on its extraction at three corners); in the same run each gave SIGNOFF PASS: the macro's duty 50.44 to 50.54 % at the three corners, ctrim's largest
step error 0.21 LSB, rtrim's R shift within 0.010 % of its two lines, the start-up's injector at most 0.088 % of I_B
once the sense copy conducts, the output stage's reset overlap 0 ns, and rosc_core's duty 50.34 to 50.67 %. The rows
still open, with their reasons, are listed in signoff/pending, which `make check` prints; doc/datasheet.md holds
every configuration's rows from the same run (`make datasheet`).

![retrim_clock layout](doc/retrim_clock_layout.png)

The macro as `make layout` assembles it and `make layout_png` pictures it: 218.4 x 209.2 um, 45 689 um^2
(retrim_clock.area_um2 of signoff/macro.toml). rtrim runs along the bottom; the core sits on it with a ctrim array
on each side, mirrored, so that vint1 and vint2 are short and alike; the start-up cell is at the core's bias pins,
the output stage over its latch, and the READY block at the top right. A vss/vdd ring on metal4 and metal5 joins
every leaf's supplies. The code buses run on metal4 and metal5, and every code input meets a kit diode inside its
array (Magic's antenna check, `make antenna`: no violation). Pins, from the LEF (`make lef`):

| pins | edge | layer |
|---|---|---|
| vss, vdd | south | metal4, metal5 |
| tc0..tc4, fc0..fc9 | south | metal3 |
| clk, rst_n, ready | north | metal3 |

![start-up](doc/startup.png)

Start-up at typical after a 10 ns supply ramp on the drawn macro, with rst_n released at its latest allowed time.
The plot is the typical run of the startup bench in the run of the table (`python3 -m retrim.plots startup` on its
run folder): the clock runs from its first edge 115 ns after vdd reaches 95 %, every cycle from 1.5 us on is within
0.12 % of the 3.5 to 4 us mean (32.30 MHz), and ready rises at 1239.9 ns with rst_n released at 1009.5 ns; at slow,
0.047 % and 1358.5 ns, at fast 0.11 % and 1170.8 ns.

## Use

    make demo     # typical corner: frequency, duty and power, and clk from supply-on in build/demo/clock.png
    make check    # the tests, then signoff run on each configuration in signoff/, then signoff/pending
    make datasheet  # doc/datasheet.md's table and curves from the last make check

`make layout` draws rosc_core, startup, outbuf, ctrim and rtrim (build/layout/CELL.gds, from layout/CELL.tcl),
writes rtrim's extraction with its contact heads (retrim/heads.py), takes the READY logic's routed GDS with its pins
drawn (layout/ready_pins.py), and assembles the macro, retrim_clock, with the wiring between its leaves as the cell
wires, whose own extraction (build/layout/wires.pex.spice) the models configurations simulate with the extracted
leaves; `make layout_png` pictures them (doc/CELL_layout.png); `signoff run signoff/CELL.toml` checks each
drawing, and `signoff run signoff/macro.toml` the flat macro (doc/design-notes.md, Layout). `make lef` writes each
drawn cell's LEF abstract (build/layout/CELL.lef) and `make antenna` runs Magic's antenna check on each, the macro
included. `make BENCH` runs one bench at one corner (`make osc CORNER=slow`); the benches are osc, startup,
supply, power, bias, bias_loop, trim, model, jitter, ctrim, integ, cmc, ready_tb (the ready logic in Icarus, RTL
and gates) and flow (the ready logic through the stock ORFS flow, which `make flow_results` and `make netlist`
rerun when rtl/ or flow/ changed).

Outside CI: `make trimfit` refits the trim procedure's constants on the circuit as it stands (retrim/constants.py;
about 28 minutes with six jobs, 60 on two); `make model-records` runs the period model at each corner at 1.8 V and
writes its records to records/model; `make crossings` runs the block benches once at the crossing corners and
writes doc/crossings.md; `make mismatch200` runs 200 mismatch samples of the osc bench and `make mismatch_table`
the mismatch contribution table by device group (doc/design-notes.md, Mismatch); `make tcsweep` runs the TC sweep
of doc/design-notes.md. The whole .ci/run on a clean clone of 5fe50da took 69 minutes on 8 cores, nothing beside it (make demo,
then make check with the eight configurations at once: retrim_clock 3908 s, crossings 2802 s, macro 2214 s,
ctrim 570 s, rosc_core 302 s, outbuf 104 s, rtrim 9 s, startup 7 s; doc/design-notes.md, Run time). `make datasheet` then writes the datasheet's table and curves from that run
(build/signoff) and the model's records. On a machine whose cores run ngspice more than three times slower, the whole-macro
benches now run 0.8 us and the jitter, bias and model benches split or shorten their longest runs, so that .ci/run ends
within CI's 120 minutes there (doc/design-notes.md, Run time). CI runs `.ci/run`, which installs the Python packages,
checks PDK_ROOT and FLOW_HOME, builds what both commands need, and runs `make demo` beside `make check`.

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
| retrim/ | trim procedure, its fit and fitted constants, trim bench, the supply and startup benches (a deck a copy), period model and its bench and records, waveform measurements and bench post-processing, plots, the crossing-corner record, the ready logic's bench runners (readytb, flowbench) and gate-netlist converter (gates) |
| signoff/ | the configurations (retrim_clock with its locked limits and its cells, crossings, rosc_core, startup, outbuf, ctrim, rtrim, macro) and pending |
| records/ | the configurations of the crossing-corner record (make crossings) and of the model's records (make model-records), outside CI; records/model holds the model's parameters and tables at each corner |
| doc/ | datasheet, design notes, the design review with its status table (design_review.rst), attempts, the crossing-corner record |
