# Design notes

Failures met while designing, each with its cause and fix, and the records that the plan asks to keep. Figures
name the run that made them.

## Records

**TC sweep.** f at -40, 27 and 125 C for tc = 0, 16 and 31, at typical (tt), fc = 512, 1.8 V, from
`make tcsweep` (python3 -m retrim.tcsweep, one ngspice process, 2 us a run, f over 1 to 2 us):

| tc | f(-40 C) MHz | f(27 C) MHz | f(125 C) MHz | (f125/f-40 - 1) / 165 K, ppm/K |
|---|---|---|---|---|
| 0 | 31.3426 | 32.0031 | 32.2167 | +169 |
| 16 | 31.7494 | 32.0026 | 31.7085 | -8 |
| 31 | 32.1435 | 32.0023 | 31.2308 | -172 |

The span brackets zero with about 170 ppm/K to spare on each side, now that the whole of R is swapped (with 88 %
of R it was 150 ppm/K). The first sweep of the transistor circuit (VGS unit 4/1, reference I_B/4) gave -71 to
-345 ppm/K and did not; doc/attempts/tc-bracket-*.md record the four rounds of changes (VGS unit 3/2, reference
I_B/8 with a 160 kOhm clamp, detector load I_B/2). The curve is an inverted parabola: at tc = 16 the frequency is
0.8 % low at -40 C and 0.9 % low at 125 C.

**Frequency trim ratios.** `signoff sim signoff/retrim_clock.toml ctrim --corner typical,slow,fast` (make ctrim
CORNER=...), the whole integrator node with an MN3 load, every code 0 to 1023:

| corner (cap) | C(512) fF | C(0)/C(512) | C(1023)/C(512) | n0, LSBs | largest step % | smallest step % |
|---|---|---|---|---|---|---|
| typical (typical) | 956.7 | 0.3284 | 1.6707 | 250.3 | 0.451 | 0.072 |
| slow (high) | 1223.6 | 0.3064 | 1.6926 | 226.1 | 0.486 | 0.075 |
| fast (low) | 739.9 | 0.3580 | 1.6391 | 285.9 | 0.417 | 0.051 |

The array is monotonic and its step stays under 0.5 % at all three. n0 = 1023 C(0) / (C(1023) - C(0)) is the fixed
charge on vint in LSBs; it still moves with the cap corner, because about a third of C(0) is not MIM capacitance
(see "Trim arrays and procedure").

**Run time.** One osc run (2.5 us, 0.1 ns step cap, one thread) takes 51 s of wall time under
`signoff sim signoff/retrim_clock.toml osc --corner typical --samples 0`, on this machine with other runs going.

**Trim constants.** retrim/constants.py, written by `make trimfit`; the runs and the fit are in "Trim arrays and
procedure".

## Frequency trim and integrator

The figures in this section come from the ctrim and integ benches (benches/ctrim.sp, benches/integ.sp), run with
`ngspice -b` at tt, 27 C, 1.8 V on scratch copies of the cells while they were being sized.

**Low-bit switches gave uneven off residuals.** Switch width was first scaled with each bit's capacitance, with a
longer L on the low bits to keep R_on*C equal. A minimum switch leaves about 0.4 fF of gate overlap that does not
scale with the bit, so the steps at low codes came out at 0.6 to 0.7 %. Bits 0 to 2 then took minimum switches and
bits 3 to 9 single-finger binary widths from 0.84 um, so that the off residual stayed about 9 % of each bit (the
first cut; "Trim arrays and procedure" has the array as it stands).

**A series pair for the LSB left a floating node.** With the switch at the bottom of the two series units, their
middle node had no DC path and the matrix was singular. A leaker on that node added 0.4 fF to the off path and
made bit 0 worth 0.8 fF instead of 1.2 fF. The switch shorts the lower unit of the pair, so the step is
C - C/2 from the same unit cell and the middle node always has a DC path.

**Multi-finger switches changed the residual per bit.** Shared drains (nf of 2 or more) halve the drain area per
width, so the residual differs between bits. Every switch has nf = 1.

**A longer bit-1 switch added residual.** L = 0.45 um, to equalise R_on*C, raised the largest step at cap high
to 0.490 %. L = 0.15 um gives 0.479 %.

**A base of 120 units gave C(0)/C(512) of 0.38.** The off residuals and the parasitics on vint (about 155 fF at
code 0) take the place of about 60 units. The base is 60 units. C(512) is then 932 fF instead of about 1 pF.

**The ctrim bench fixture found a false operating point.** Its low-voltage cascode diode has a zero-current
solution (vbp near -1e7 V), and a W = 5 um vbpc diode starved the cascode at slow. The fixture uses a 3/1 vbpc
diode and a .nodeset on vbp.

## Bias, start-up and resistor trim

The figures in this section come from the bias and bias_loop benches and a resistor-trim deck, run with `ngspice -b`
at tt 27 C 1.8 V, ss -40 C 1.62 V and ff 125 C 1.98 V (nominal passives) on scratch copies of the cells while they
were being sized.

**The vbpc sink deadlocked the zero state.** With the vbpc sink (MN5) gated from vr, the zero-current state left
vbpc near vdd and the cascodes off; the injector pulled vbp down but no current flowed. MN5 is now gated from the
loop node (xg) with its own degeneration (Rs5, four times Rs2), so the injector turns it on too.

**hold glitched on the 10 ns ramp.** The sense copy conducted while vbp and vbpc still lagged vdd, the sense node
rose at 20 ns and hold dropped for about 30 ns with the injector off. An 8/8 MOS capacitor on the sense node filters
the kick.

**The loop had 5 degrees of phase margin.** A quarter-current vbp diode and an undegenerated loop NMOS put the vbp
pole at 15 to 45 MHz, and 13 pF on X would have been needed for 53 degrees. The diode runs at the unit current and
Mn2 has 3 kOhm of degeneration, which gives 54 to 67 degrees with about 10 pF of MOS capacitance on X (signoff run,
the three corners). A half-current diode, tried later to save power, gave 33 degrees at slow (signoff sim
signoff/retrim_clock.toml bias_loop --corner slow) and was dropped.

**The cascoded vbp diode sat in triode at fast.** Its cascode got only VSG3 - VSD3 of VSD, about 0.09 V. Mp3 is a
plain diode; its current only sets X, not I_B.

**X sat too high at slow.** With 6 kOhm of degeneration and Mn2 16/1, Mp2's cascode had 14 mV and MN5 50 mV of
VDS - VDSAT at slow. Rs2 is 3 kOhm and Mn2 8/1.

**A 0.42/20 pull-down broke the operating point at ss.** nfet_01v8 at W = 0.42 um, L = 20 um has no valid model bin
at vdd = 0 at the ss corner. The pull-downs are 0.5 um wide.

**Bypass switches across each segment had no overdrive.** The upper switch of the MSB pair had its source at up to
0.8 V. Each segment pair is now two parallel branches (high_po and generic_po) with the switch at the bottom of each
branch, so that switch sources stay at or below 0.4 V; the switches are 60 to 80 um wide.

## Comparator and output stage

The figures in this section come from the cmc bench (benches/cmc.sp, ideal 50 uA bias) run with `ngspice -b` at tt,
27 C, 1.8 V on scratch copies of the cells while they were being sized, except where a command is named.

**An I_B/8 reference with a 116 kOhm clamp tripped at 0.17 of the reference.** The trip is b*I_B - V_det/RL, and
the detector threshold V_det (0.6 to 0.7 V) is close to the clamp level. The reference went to I_B/4 with an
80 kOhm clamp (clamp level near 1.0 V); the TC work later set it to I_B/8 with a 160 kOhm clamp, with the VGS unit
at 3/2, where the smaller reference helps the TC (doc/attempts/tc-bracket-4-signoff-settings.md).

**The comparator node lags the ramp by RL*C_n.** About 10 fF on n1 (reference cascode, MN3's drain, RL, detector)
gives 0.7 ns, the largest part of tau. Not fixed yet: with the I_B/8 reference and 160 kOhm clamp, tau is 2.3 ns
at typical with an ideal 50 uA bias (signoff sim signoff/retrim_clock.toml cmc --corner typical), against a 1.5 ns
budget.

**A set-dominant latch alone followed whichever side released first** after both sides had tripped. A lock flag,
set when both trip and cleared when side 2 releases, blocks the latch's reset input, so q = 1 after release.

**A DC sweep of the whole comparator found a false trip.** The operating point took the q = 1 state. The static
trip is taken at the latch inputs (t1b, t2b), which have no memory.

## Whole circuit

**The power bench read 3 uW.** `wrdata power.txt v(clk) v(vs) -i(vsup)` is read by ngspice as the two vectors
v(clk) and v(vs) - i(vsup). The deck now writes a vector idd = -i(vsup) first.

**The start-up bench gave a negative first-edge time.** clk rises with the supply while q is held high, so the
first edge crossing half supply was the supply ramp itself. The first edge is now the first one after the supply
reaches 95 %.

**The TC sweep first ran at 27 C only.** In the trim deck, `set temp` came before `reset`, which forgets it; every
run was at 27 C. The deck sets `option temp` after `reset`, and the trim bench checks the temperature that each
analysis reports.

**Decks run outside signoff gave 1.4 % higher frequency.** ngspice's default behaviour reads the kit's expressions
differently from the hsa setting that signoff's runs use. `make tcsweep` writes the same .spiceinit as signoff.

**The first transistor run came out at 35.7 MHz and 605 uW.** R was raised by 22 % (LSB segment 625 Ohm, base
2575 Ohm), after the VGS unit change below, which brought mid codes to 31.97 MHz and the power to 599 uW
(signoff sim signoff/retrim_clock.toml osc power --corner typical --samples 0). Power has no margin against the
600 uW limit, and is well over the 450 uW budget: the bias cell (3.25 I_B) and the integrators' charging current,
which flows all the time, take most of it.

## Core, second cut

The core (bias, integ, cmc) was resized for headroom at ff, 125 C, 1.62 V, for mismatch and for the R-corner
spread of the period's TC, then again on its extraction; doc/attempts/core-*.md record the rounds. Sizes now,
against the first cut:

| part | first cut | now | why |
|---|---|---|---|
| VGS unit MN1, MN3, MN4 | 3/2 | 3/1 | VGS1 0.94 V at ff, 125 C, 1.62 V (1.17 V before); less R-corner spread of the TC |
| I_B copies (copy into R, into x, vbp diode, integrator sources) | 40/1 nf 4 | 30/3 nf 2, cascodes 30/0.5 | 0.4 % of period sigma from the copy into R (about 1.7 % before) |
| vbp diode Mp3 | unit | half a unit (I_B/2) | power |
| vbpc diode Mbc | 1.6/1 | 1.6/1.5 | copies' VSD about VDSAT + 0.07 V |
| compensation on x | 3 x 20/20 MOS | Rz 2 kOhm in series with 6 x 20/20 MOS | the 30/3 copies lower the vbp pole |
| comparator reference b | 1/8, 5/1 | 1/24, 1.25/3 | TC centred at tc = 16 with the 3/1 unit |
| clamp RL | 160 kOhm to vss | about 28 kOhm (0.35 x 30 um) to a replica of the detector threshold | trip at b*I_B, not at b*I_B - V_det/RL; RL*C_n on the extraction |
| detector MD and load ML | 2/0.15, I_B/2 | 4/0.15, I_B/4; replica MDR 2/0.15 and MLR 3.75/3 (I_B/8) a side | d slews on its extracted wiring; power |
| first inverter I1, I2 | 0.42/0.42 | nmos 2, pmos 0.42 | threshold near 0.6 V, so d charges less far; same gate area on d |
| latch clear stack MG1n, MG3n, MG4n and set pmos MG1p | 0.65, 1.3 | 1.3, 2.6 | q's extracted wiring; the second side's tau |
| integrator base | 60 units | 24 units | the fast die within the array's reach (fc near 950 of 1023 at ff with R and C low); 48 units left it at 1000 |
| start-up sense copy | 5/1 | 3.75/3 | follows the unit copy |
| R | LSB 681, base 2807 Ohm | LSB 670 Ohm, no base (the whole of R swapped) | 31.9 MHz at mid codes with I_B 45 uA and tau 3.0 ns |

The estimated wire loads of bias, integ and cmc are gone: the drawn core's extraction carries their wiring.

**The reference stuck near 64 uA at ff, 125 C, 1.62 V.** On the 100 us ramp the copy into R ran out of VSD (Mp1c in
triode), the copy ratio fell, and the loop settled at a higher current until the supply stopped rising
(bias_start 5444 ns). VGS1 was 1.17 V there, which left 0.45 V for the copy and its cascode. No vbpc diode fixes
it: with Mbc 1.6/1, 3/1 and 4.5/1, VDS - VDSAT of Mp1m and Mp1c was +0.081/-0.169, 0.000/-0.051 and -0.047/-0.002 V
(scratch transient at ff, 125 C, 1.62 V, device operating points). The 3/1 unit gives VGS1 0.94 V and 0.68 V
across the copy: bias_start 150 ns there (`signoff sim signoff/crossings.toml bias --corner ff_hot_low_supply`).

**The period's TC followed the R corner through MN1's density.** MN1 ran in strong inversion, where VGS's
temperature slope grows with the current, and I_B moves +-15 % with the R corner; MN3 trips near weak inversion and
does not follow. With the 3/1 unit and a trip at b*I_B, the procedure's tc codes span 3 to 27 over the four trim
crossings, against 3 to 37 before (table below).

**The long-channel copies cost the loop its phase margin** (23 degrees at slow with 20 pF on x): the vbp pole fell
to about 7 MHz. Rz puts a zero below it.

**The clamp's offset stopped the comparator at ss with R and C high** in attempt 2: V_det/RL exceeded b*I_B once
I_B fell. With RL's foot on a replica of the detector threshold, the offset is zero by construction, and the
clamp's mismatch and TC no longer enter through a difference of two currents.

**A whole-macro DC sweep ran gmin stepping at every point.** The cmc bench sweeps 0.4 to 0.9 V in 4 mV steps.

**A 100 us ramp of the whole macro would run 3000 clock cycles.** The bias and bias_loop benches hold vint1 and
vint2 near 0 V through 1 kOhm, so the clock stays still; the loads on vbp and vbpc are the real ones.

### Block benches

The bias, bias_loop, cmc and integ benches instantiate rosc_core with its real neighbours (startup, rtrim, two
ctrim at code 512, outbuf, 50 fF on clk) from benches/rosc_bench.spice, wired as in spice/rosc.spice, with 0 V
sources that read the current in R (vir) and the injector's current (vii). bias_loop breaks the loop between the
ports inj and xg. The only inner nets that a block bench probes are the latch inputs xcore.xcmc.t1b and t2b (the
cmc bench's static trip); everything else is a port of rosc_core. The cmc bench reports tau as the time from vint
crossing its static trip to the other side's release, over the half periods after 0.6 us; the integ bench reports
C_eff as I_B times the ramp time from release to 0.5 V, over 0.5 V.

**tau on the extraction.** The cmc bench on the extracted core at mid codes, each corner at its own temperature
and supply (`signoff sim signoff/retrim_clock.toml cmc --corner typical,slow,fast --samples 0`, before the layout's
third cut): 4.53, 5.45 and 4.07 ns; over the crossing corners 2.8 to 5.5 ns (doc/crossings.md). Its history at typical (`signoff sim
signoff/retrim_clock.toml cmc --corner typical --samples 0`): 2.35 ns on the schematic, 8.38 ns on the second cut's
extraction, 3.85 ns now (doc/attempts/core-4 and core-5). After the static trip, n1 crosses the replica's threshold
in about 1.1 ns, d1 reaches half supply about 1.3 ns later, and t1b, q and the other side's reset take about 1.2 ns
more: the comparator's high-impedance nodes charge their extracted wiring (n1 38, n2 46, d1 and d2 17, t1b 17,
t2b 21 fF after the layout's third cut).

**Mismatch.** 0.98 % sigma/mean of f over 30 samples at typical on the extracted core (`signoff sim
signoff/retrim_clock.toml osc --corner typical --samples 30`), against 0.69 % on the second cut's schematic; 0.79 %
over 200 samples. The section Mismatch below has the 200-sample run and the contribution table (0.85 % in
quadrature).

**Power.** 538 uW at typical on the extracted core (`signoff sim signoff/retrim_clock.toml power --corner typical
--samples 0`), against the 540 uW aim and the 450 uW budget. Supply current by branch was not simulated one branch
at a time; by design ratio, in units of I_B (49.3 uA at typical): copy into R 1, copy into x 1, vbp diode 1/2,
vbpc sink 1/4, start-up sense 1/8, two integrator sources 2, two references 1/12, two detector loads 1/2, two
replicas 1/4, about 5.7 I_B (about 510 uW); the logic, the reset of the integrators and clk into 50 fF take the rest.
The integrators' sources run through their reset, which is the largest saving left.

**Charge on vint.** The integ bench on the extracted core (`signoff sim signoff/retrim_clock.toml integ --corner
typical --samples 0`) gives C_eff 888 fF at code 512 (ramp 9.00 ns to 0.5 V at 49.3 uA). The MIM directly on vint at
code 512 is 24 base units, 256 units of bit 9 and 15.5 units of the off pair bits, 295.5 units of 2.645 fF, 782 fF;
about 107 fF (12 %) of C_eff is not MIM (MN3's gate and drain, the reset switch, the off residuals, and 46 to 57 fF of
extracted wiring on vint).

**The base of 24 units raised the array's step near code 0.** The ctrim bench, which runs the schematic integrator
and array without the extracted wiring, gives a largest step of 0.73 % (tt with R low and C high, `make trimfit`'s
ctrim run); the extracted vint's wiring adds about 40 LSBs to n0 and brings it to about 0.53 %, still over the
specification's 0.5 % step. The base stays at 24 units after doc/attempts/core-6: 48 units put the fast die's code
at 1000 of 1023. The step that the specification bounds is the frequency's, which tau dilutes: the period model's
whole transfer on the extraction gives it (records/model/fc_transfer.csv, make model-records).

### Extraction against schematic

| figure (typical) | schematic | extracted, second cut | extracted, now |
|---|---|---|---|
| f at mid codes, MHz (osc) | 32.30 (second cut) | 21.93 | 31.98 |
| tau, ns (cmc) | 2.35 (second cut) | 8.38 | 3.85 |
| power, uW | | | 538 |
| mismatch, sigma/mean over 30 samples | 0.69 % | | 0.98 % |

One extracted osc run (2.5 us, 0.1 ns step cap) takes about 30 s of wall time (`signoff sim
signoff/retrim_clock.toml osc --corner typical --samples 0`, with other runs going).

## Layout

![rosc_core layout](rosc_core_layout.png)

rosc_core as drawn by `make layout` (magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rosc_core.tcl, run in build/layout) and pictured by `make
layout_png` (klayout -zz -r layout/png.py -rd gds=build/layout/rosc_core.gds -rd png=doc/rosc_core_layout.png). The script
is the block's plan: the rows' and tracks' coordinates stand at its top, each finger is placed by name at given
coordinates (the centre of its diffusion), and the wires follow as given paths in the order that the matching
needs. It reads only sizes (W, L, nf and the model) from build/xschem/{bias,integ,cmc}.spice; the kit's device and
via calls are in layout/kit.tcl. x = 0 is the axis, and integrator 2 is integrator 1 mirrored about it. Bottom to
top:

- the six 20/20 MOS capacitors Mcx0..5, three by two, each in its own tap ring, their gates joined between the rows (cx);
- the charging group in one n-well, mirror-cascode pairs (a 15/3 finger beside its 15/0.5 cascode) at a pitch of
  5.6 um in three rows: T = dummy A B C dummy, M = dummy C B A dummy, Bi = dummy Mp2 Mp3 Mp2 Mbc, where A is
  integrator 1's MP1/MP2, B the copy into R (Mp1m/Mp1c) and C integrator 2's. A and C cross between T and M, so
  that both sources and the copy have their centroid on the axis in x and y, and A is C mirrored. vbp runs on
  metal1 above T and between M and Bi, vbpc between T and M and below Bi; each device's two fingers share their
  cascode node as in the netlist;
- beside it Mn2 with Rs2 and Rz (left), MN5 with Rs5 (right), the clamps RL1 and RL2 along y with n at their top
  and MDR and MLR at their vdet end, and each reset switch (two fingers) right under its vint track;
- the tracks vint1, vr and vint2 (metal3), the VGS row MN3 MN1 MN4 MN4 MN1 MN3 between dummies (one finger a unit:
  MN1, MN3 and MN4 have nf = 2 in the schematics), and the tracks n1, n2 and inj over it;
- the comparator: its nmos row in the VGS row's ring, a channel of nine metal3 levels (an nmos-only net below a
  pmos-only one wherever both meet a column), and its pmos row in its own n-well with vbp and vbpc over it. MD1
  sits under the end of the n1 track with MRC1 over it and ML1 outermost; the logic is fourteen columns of a pmos
  over an nmos with one gate, from MI1 (t1b) on the left to MI2 (t2b) on the right;
- each integrator's 24 MIM units, 4 by 6 on one vss bottom plate, beside its own end of the VGS row (MN3's or
  MN4's side) and over its reset switch's riser, their top plates joined on metal4 over the array; the plate
  reaches out to the vss spine at the edge.

Ports sit on the edges on metal2 or metal3: vdd, rst1, rst2, q and qb at the top, vint1 and vint2 at the left and
right, vss, vr, vbp, vbpc, inj and xg at the bottom. Metal4 is used only on the MIM arrays (and their short exits to
the vint tracks), metal5 not at all. The supplies run on metal2 spines: vss at the edges, vdd beside the comparator.

### Core redrawn

Before: the netlist-driven placer and channel router (commit ae9f290); after: the hand-drawn script above. Wiring
from `signoff run signoff/rosc_core.toml` (extraction with capacitance in
build/signoff/rosc_core/netlists/rosc_core.spice; each capacitor counted on each net it touches, the total once);
tau from `signoff sim signoff/retrim_clock.toml cmc --corner typical --samples 0 --out build/cmc-run`, power from
the same with power (--out build/power-run), f and duty from the same with osc (--out build/osc-run), all at
typical (tt, 1.8 V, 27 C) on the drawn core, mid codes.

| figure | before | after | budget |
|---|---|---|---|
| rosc_core.area_um2 | 35993 | 8097 | about 12 000 |
| rosc_core.wiring_fF (all nets) | 921.1 | 621.5 | |
| vint1 / vint2, fF | 50.8 / 40.1 | 26.7 / 25.8 | <= 20 each, within 2 of each other |
| n1 / n2, fF | 17.1 / 17.5 | 7.4 / 6.7 | <= 10 |
| d1 / d2, fF | 10.5 / 11.2 | 6.3 / 6.3 | <= 10 |
| t1b / t2b, fF | 24.1 / 31.1 | 4.5 / 6.0 | <= 10 |
| vr / vbp / vbpc, fF | 20.3 / 126.8 / 67.2 | 20.7 / 84.1 / 40.9 | |
| inj / cx / q, fF | 57.9 / 75.0 / 25.5 | 28.1 / 77.2 / 10.4 | |
| tau, ns (tau1 / tau2) | 3.00 (2.92 / 3.08) | 2.34 (2.34 / 2.34) | 1.5 |
| power, uW | 506.6 | 506.3 | 450 |
| osc f, MHz (duty %) | 31.94 (50.59) | 34.36 (50.44) | 31.04 to 32.96 |
| core_duty at typical / slow / fast, % | 50.58 (the run's figure) | 50.43 / 50.28 / 50.48 | 45 to 55 |

The same run passes DRC (KLayout's deck and Magic's full rules), LVS (13 ports) and the fault vgs_length
(tests/faults/vgs_length.patch now draws the finger of MN4 right of the axis 0.2 um longer; LVS refuses it, the
finger no longer merging with its sibling: 23 nfets against 22): SIGNOFF PASS in about 70 s on two cores.

**vint carries 26.7 and 25.8 fF against the 20 fF budget** (equal within 1 fF). Taking parts out of a copy of the
script and extracting again (Magic, capacitance only) shows where it goes on each side: the MIM array 7.6 fF, of
which 5.6 fF is its metal4 links over its own vss plate; the crossing to the lower charging unit with that unit's
drain column 5.5 fF; the reset switch 2.4 fF; the rest (the upper unit's drain column, the track to the far MN3
finger and the port stub) about 11 fF. A comb-shaped bottom plate with slots under the links saved 1.4 fF but broke
capm.11 (1.34 um from a MIM unit to other metal3, which the comb's other fingers are); cutting the via coverage of
the cascodes' vc columns saved 0.4 fF. Open: the links and the lower unit's branch are where the rest would come
from.

**The frequency at mid codes rose from 31.94 to 34.36 MHz** (osc, typical), above the osc row's 31.04 to 32.96 MHz:
vint1 and vint2 lost 24 and 14 fF of fixed charge and tau 0.66 ns. The trim constants and mid-code centring were
fitted on the old drawing; they are refitted (make trimfit, make model-records, and R's LSB or the base if mid code
is to stay at 32 MHz) when the redrawn core enters the models configuration, which this change does not touch.

**tau fell to 2.34 ns, not to 1.5, and power stayed at 506 uW.** The comparator's nodes now carry 4 to 7 fF each, so
the delay left is the front end's own gain at the trip (signoff/pending, tau); power is the bias and comparator
currents, which the wiring hardly moves.

Failures met while drawing:

- kit::cell read every cell's rectangles in 5 nm units, but Magic writes a cell whose sizes are all on the 10 nm
  grid without a magscale line (10 nm units): the 1.5/1 VGS finger came back at half its size and the wires missed
  it. Fix: kit::cell reads the cell's own magscale.
- A generated cell's origin is the centre of its bounding box, which moves with its gate contacts (0.18 um for a
  15 um finger with a contact on one end only): the vbp bus above row T ran over the cascodes' drain columns and
  shorted vbp to vint. Fix: the script places every finger by the centre of its diffusion.
- The two fingers of an nf = 2 mirror and its cascode each had their own cascode node, so LVS saw 26 pfets against
  18. Fix: each device's two vc nodes joined (the copy on metal2, Mp2 on metal3, A and C crossing).
- Tcl's 3 / 2 is 1: the VGS fingers came out 1 um wide. Fix: sizes divided as doubles.
- The vint tracks ran 0.8 um from the MIM units (capm.11 asks 1.34 um from other metal3). Fix: the arrays moved up.
- A via centred on the middle of a 5 nm step left a 5 nm sliver (via1 width). Fix: kit's contacts and vias round
  their centres to the grid first.
- MDR's and the reset switches' rings reached vss only through the substrate, which signoff's LVS refuses. Fix:
  metal straps from each ring to the vss spine.

### The netlist-driven drawing before it

These notes concern the placer and channel router that drew the core up to commit ae9f290.

**Records.** `signoff run signoff/rosc_core.toml` (45 s in all, 2 heavy jobs at most on the machine): Magic draws
it in 1.5 s (`make -B build/layout/rosc_core.gds`), KLayout's deck on one thread 4.8 s and Magic's full rules 2.2 s
(both clean), LVS 2.1 s (180 devices, 13 ports), extraction 2.0 s; 207.6 x 108.2 um, rosc_core.area_um2 = 22458,
rosc_core.wiring_fF = 982. The core bench (benches/core.sp: a 22 kOhm res_high_po and 300 MIM units on each vint in
place of the trim arrays, startup and outbuf from their schematics):

| corner | duty extracted % | f extracted MHz | f schematic MHz (`--schematic`, no cw* loads) |
|---|---|---|---|
| typical | 50.91 | 25.26 | 32.19 |
| slow | 50.93 | 17.93 | 21.75 |
| fast | 51.03 | 36.16 | 49.39 |

**Third cut: the comparator's nodes.** The nmos groups rise to the top of their row (the bias group excepted, see
below), so their m2 stubs to the channel lose up to 19 um each; each clamp resistor RL turns its n end (higher
impedance) to the comparator and lets vdet (a diode's node) take the 196 um return in the second channel, where n
ran before with n1 and n2 on adjacent tracks (19.8 fF between them). Extracted capacitance by net, fF (cells.spice of
`signoff sim signoff/retrim_clock.toml osc --corner typical --samples 0`, before and after):

| net | n1 | n2 | d1 | d2 | vdet1 | vdet2 | t1b | t2b | q | lockb | vint1 | vint2 | vbp | vbpc | inj | cx |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 46.4 | 47.8 | 20.9 | 21 | 24.0 | 23.5 | 24.3 | 31 | 30 | 24 | 84.4 | 69.9 | 100 | 72 | 44 | 80 |
| after | 17.2 | 17.5 | 15.5 | 15.4 | 40.3 | 41.1 | 16.6 | 20.5 | 21.6 | 16.3 | 77.8 | 63.6 | 100.1 | 71.9 | 41.8 | 80.2 |

The same run gives 23.95 MHz (duty 50.57 %) on the extraction against 21.93 MHz before and 32.30 MHz on the
schematic. `signoff run signoff/rosc_core.toml` passes (40 s wall, two heavy jobs on the machine; DRC 5 s, LVS 2 s,
extraction 2 s, core bench 36 s; Magic draws it in 1.0 to 1.5 s); rosc_core.area_um2 = 32245 (the same before
this cut: 262.8 x 122.7 um), rosc_core.wiring_fF = 992; core_duty 50.52 / 50.44 / 50.51 % at typical / slow / fast. Still open: vint carries about 64 to 78 fF of
wiring against a budget of 20, unequal on the two sides; vdet runs 185 um back on adjacent tracks; the comparator
is not yet one local cluster per side (its devices still reach each other through the shared channel); f is 26 %
below the schematic's.

**Moved up with the rest, the bias group's units stayed behind their wiring** (LVS: sn2, sn5 and xg open). The
group's select-and-move took its paint but not its generator cells. Fix for now: the first group of the nmos row
keeps its place; its nets are static.

**Slots in the MIM bottom plate under vint's m4 strips broke capm.2b and capm.11** (217 and 664 errors: bottom
plates 1.2 um apart, MIM to other metal3 1.34 um) and saved only 3 fF on each vint. Removed; the plate stays whole.

**The first drawing ran 1720 fF of wiring, and its extracted core 21 to 22 MHz with 60.6 % duty at fast** (signoff
run, core bench). Every net had a track across the whole width and a trunk at the right edge; inj and q lay on
adjacent tracks for about 150 um (22 fF between them), so each latch edge kicked the bias. Fix: tracks only as long
as their terminals, risers on m4 near each net's middle, nets ordered in the channel by the row that reaches them,
the comparator's devices grouped by the VGS group and the clamp resistors' ends: 982 fF, duty 50.9 to 51.0 %. Still
open: f is 22 % (typical) to 27 % (fast) below the schematic's. Removing the extracted capacitance of one pair of
nets at a time (typical, ngspice on the extracted netlist of a slightly earlier cut at 24.4 MHz, 2 us) gave +2.1
MHz for n1/n2 (about 22 fF each; RL is 140 kOhm, so each fF there moves tau), +1.8 MHz for d1/d2 (28 fF), +1.0 MHz
for t1b/t2b/t2 and about +1.5 MHz for vint1/vint2 (86 and 75 fF, of which 25 to 30 fF is the MIM array's m4 comb
over the vss bottom plate). The schematic's estimates are 1 fF on n1 and d1 and 5 fF on vint.

**The kit's MIM generator drew 2 x 2 um for a 1 x 1 um unit.** Its lower bound is 2 um although capm.1 allows 1 um.
Fix: the script draws each unit itself (capm, contact 0.2 inside, m4 over it) on one m3 bottom plate.

**1804 DRC errors at every MIM unit.** The unit's size came from the netlist as the string "1", and Tcl's 1 / 2 is
0, so every capm had no size. Fix: sizes read as doubles.

**LVS refused the snake resistors' lengths** (148.75 um extracted for RL's 152, 12.27 for 12, 50.38 for 51.5).
Magic measures the bends otherwise than the generator sizes them. Fix: straight resistors, turned along x and
stacked with their ends staggered.

**"This layer can't abut or partially overlap between subcells" at the resistors' ends.** The straight generator
already puts mcon and metal1 on its contacts, and the script added its own mcon over them. Fix: the via lands on
the generator's metal1.

**Slivers of via and open resistor ends.** Via centres at the middle of a 5 nm step rounded their two edges apart.
Fix: centres rounded to the grid first.

**Magic refuses "/" in a label,** so the probed nets (xcmc/d1 ...) went unlabelled without an error. Fix: labels
xcmc_d1, xcmc_lb, xcmc_lock, xcmc_t1b, xcmc_t2b, which the extracted netlist also uses; `make layout` fails if
Magic refuses a label.

With the comparator of doc/attempts/core-4 and the 24-unit integrator base, the drawn core is 30311 um^2 with
1070 fF of extracted wiring and core_duty 50.7 to 50.9 % (signoff run signoff/rosc_core.toml, .ci/run on a clean
clone, SIGNOFF PASS); n1 and n2 carry 38 and 46 fF, vint1 and vint2 57 and 46 fF (`signoff extract
signoff/rosc_core.toml`, build/extracted/rosc_core.spice).

**The drawing refused two of the core's sizes.** A 20 um clamp resistor stopped layout/rosc_core.tcl (stubs of
xcmc/vdet2 and vss too close), and a 23-unit integrator base stopped it too (23 MIM units do not fill an ABBA
array). Both are the script's own checks, so nothing wrong was drawn. The clamp is 30 um and the base 24 units.

**The ctrim bench's copy of MN3 was stale.** benches/ctrim.sp types one MN3 on vint, and it kept W/L 3/2 after the
unit became 3/1, which overstates the gate charge by about one unit's gate. It is 3/1 now. The ctrim tables of
doc/crossings.md and the ctrim runs of make trimfit named above were taken with the 3/2 copy.

**The comparator's nodes crossed the shared channel.** With the comparator's pmos in the pmos row and its clamps
at the left edge of the resistor row, n1 and n2 carried 38 and 46 fF and d1, d2 17 fF, and tau was 3.9 ns at
typical. Fix (doc/attempts/core-6): the comparator is one cluster of its own pmos and nmos groups in the device row,
its nets take the channel's lowest tracks, its clamps lie over it, and a resistor or MIM net reserves its track only
12 um either side of its stubs (the script stops if a riser lands beyond that). On the drawn core of this cut n1,
n2 carry 17 and 18 fF, d1, d2 11 fF, vint1 and vint2 51 and 40 fF, 921 fF of wiring in all (`signoff run
signoff/rosc_core.toml`, SIGNOFF PASS), and tau is 3.0 ns (`signoff sim signoff/retrim_clock.toml cmc --corner
typical --samples 0`). t1b, t2b and q now carry 24 to 31 fF, as the logic's pmos and nmos groups sit side by side;
they are driven by the 2 um inverters and the doubled latch devices.

**48 base units put the fast die out of the array's reach.** With the shorter tau the base went from 24 to 48 units
to recentre mid codes; the trim bench then refused the fast die (code 1027), since a larger base lowers
C(1023)/C(512). Fix: 24 units and R's LSB 670 Ohm; fc 1023 at the fast corner's process and passives, 27 C, 1.8 V
then gives 30.39 MHz (`signoff sim signoff/retrim_clock.toml osc --corner fast --at temp=27 --at vdd=1.8 --at
fcode=1023 --samples 0`).

### Start-up and output stage drawn

![startup layout](startup_layout.png) ![outbuf layout](outbuf_layout.png)

startup (layout/startup.tcl) and outbuf (layout/outbuf.tcl) are drawn by `make layout`, each in its own folder of
build/layout, and pictured by `make layout_png`. Both lose their estimated wire loads (cws, cwn, cwo, cwe; Cwr1,
Cwr2, Cwc); `make netlist` then differs from the netlists before only in those lines. Pins are on metal3 (signals)
and metal2 (the vdd and vss rails along the top and bottom edges), numbered in the ports' order; nothing is drawn
on metal4 or metal5.

**startup**, 23.62 x 14.73 um (startup.area_um2 = 348): the two 0.5/20 pull-downs lie along the bottom in their
own p ring, in series through their east columns; over them, a second p ring holds the 8/8 mos capacitor and the
inverters' nmos, and an n ring beside it the inverters' and injector's pmos in one row, with the sense cascode and
copy over them. vbp, vbpc, inj and hold leave at the east edge, which faces the bias. sn, on and en_n take metal3
tracks between the inverter row and the sense pair. The sense copy is 1/8 of the unit copy, five times the
pull-down's current, so it needs no matching to the bias's copies and stays in the cell.

**outbuf**, 19.14 x 8.15 um (outbuf.area_um2 = 156): one column a gate input, pmos in an n ring over nmos in a p
ring, the two rows' gate contacts facing each other; west to east the q inverter, the rst1 nand3, the hold
inverter, the rst2 nand3, the qb inverter, the clk predriver and the driver in two halves (4.5 and 2 um as two
units of 2.25 and 1 um, which LVS merges). q, qb, hold, rst1 and rst2 leave at the west edge, which faces the
comparator's latch, and clk at the east edge. Six metal3 tracks cross the cell; nets that switch together lie side
by side (qb and rst2 fall as q and rst1 rise), and hold (static) and the shared track of the short nets qn, holdn
and cn part rst1 from rst2.

Extracted wiring by net, fF, the sum of every capacitance on the net (`signoff run signoff/startup.toml` and
`signoff run signoff/outbuf.toml`, cells.spice of the typical runs; startup.wiring_fF = 44.4, outbuf.wiring_fF =
44.9 in all):

| startup | sn | on | en_n | hold | vbp | vbpc | cs | inj | pd1 |
|---|---|---|---|---|---|---|---|---|---|
| fF | 9.0 | 4.3 | 4.3 | 2.6 | 2.5 | 1.5 | 1.2 | 1.2 | 0.3 |

| outbuf | rst2 | rst1 | q | holdn | cn | clk | qb | qbn | hold | qn | s1a..s2b |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 7.3 | 6.5 | 5.3 | 4.9 | 4.0 | 3.9 | 3.6 | 3.3 | 3.1 | 3.0 | 0.8 each |

**Rows.** Both configurations end SIGNOFF PASS (DRC, LVS, extraction, LEF, spec). benches/startup_off.sp feeds vbp
and vbpc from the bias's own diodes (15/3 at I_B/2, 1.6/1.5 at I_B/4) with I_B = 39 uA, the smallest of the
crossing corners, dead until 200 ns, and holds inj at half the supply; the row is the injector's current once the
sense copy conducts, worst over 1.5 to 2 us, against I_B (at most 1 %, the plan's bias_injector_off).
benches/outbuf_reset.sp drives q from a gate of the latch's size (2.6/1.3 um) with 100 ps input edges at 31.2 ns, qb
one gate (1.3/0.65 um) after it, releases hold from the start-up's hold driver at 100 ns, and loads rst1 and rst2
with the integrators' 10 um reset switches and clk with 50 fF; the row is the time that both resets are released
(both below half the supply) from 20 ns on (must be zero). Each also prints figures that no row judges:

| corner | inject_pct | inj_on_ua | t_off_ns | overlap_ns | floor_pct | release_ps | duty_pct | clk rise / fall ps | q to clk ps |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.000087 | 143 | 107 | 0 | 72.7 | 344 (265) | 49.94 | 113 / 91 | 202 (160) |
| slow | 0.0000021 | 81 | 88 | 0 | 75.0 | 525 (393) | 49.84 | 166 / 113 | 298 (234) |
| fast | 0.088 | 203 | 129 | 0 | 72.4 | 270 (214) | 49.96 | 97 / 82 | 162 (129) |

inj_on_ua is the injector's current before I_B starts, t_off_ns the time from I_B's start until it falls below
1 % of I_B (hold falls with it), floor_pct the lowest that the higher reset falls after hold's release, as a share
of the supply, and release_ps the time from q rising to rst2's release; in brackets the same on the schematic
(`--schematic`, no wire loads). The injector's off current is its leakage at every corner, as in the bias bench on
the whole macro (0.103 % at fast). The output stage's own wiring adds 80 ps (typical) to 130 ps (slow) to the reset
path, which counts in tau. Commands: `signoff run signoff/startup.toml`, `signoff run signoff/outbuf.toml` (three
corners each), and `signoff sim signoff/CELL.toml BENCH --corner C --schematic` for the bracketed figures.

**Abstract and antennas.** `make lef` writes build/layout/CELL.lef from each drawn cell's GDS (Magic `lef write`),
and both configurations check it through their lef key (size, pins on their nets' metal, all metal under PIN or
OBS). `make antenna` extracts each drawn cell in Magic and runs antennacheck: no violations on rosc_core, startup
or outbuf; it fails on any violation, and when the check did not run. A check of one cell cannot see the wiring
that the macro adds to its gate-only inputs (q, qb, hold, vbp, vbpc), which the macro's own check must.

**Every LEF took its size from the last guard ring.** The kit's ring call sets the cell's FIXED_BBOX (the abutment
box that lef write takes as the size) to the ring it draws, so outbuf's LEF was 15.27 x 5.92 um, its n ring alone.
kit::ring now keeps the cell's own. rosc_core's script calls the ring directly and its LEF still reads 50.5 x 17.8
um.

**kit::cell read half of each device drawn on the 0.01 um grid.** The generator writes a cell without magscale when
its shapes fit that grid (the 0.5/20 pull-downs, the 8/8 capacitor), and the script read every cell at 5 nm. It now
reads the cell's magscale.

**N-well width at the n ring's corner** (nwell.1, Magic): the p ring's pwell reaches 0.35 um past its box and the n
ring's nwell 0.6 um, so with 0.9 um between the boxes they overlapped. The boxes are 1.0 um apart.

**A gate strip's metal1 reached its neighbour** (met1.2, 44 places): kit::wire extends a wire by half its width
past its end points, so the strip's extension ended 0.115 um beyond its via. It ends at the via's centre.

**Notches between via pads on a track** (met3.2): a via2's metal3 pad is 0.33 um high and the tracks were 0.30; the
tracks are 0.34.

**rst2 shorted to vss** (LVS) when the rst2 nand3 was drawn turned round: the stack's links joined the source and
drain columns of the wrong sides. The nand3 keeps rst1's order.

**The first outbuf drawing doubled the reset path's delay.** With its pmos row's tops aligned, each gate's
vertical ran 7 um from row to row and rst1 lay next to rst2 and qn along the whole cell; q to rst2's release took
252 ps against 118 ps on the schematic (typical, without the reset switches' load). Facing rows, the nand3s either
side of the hold inverter and the tracks above brought it to 211 ps.

**The injector's current read 0.24 % at typical,** alternating in sign from one time point to the next:
trapezoidal integration rang on the extracted capacitances between inj and its fixed node. The deck uses gear;
the current is then 34 pA.

**ngspice stopped at 51.25 ns** ("timestep too small") with q's period at 31.25 ns, on the schematic too: two
breakpoints of the pulse source fall within round-off. The period is 31.2 ns.

**The startup bench's first edge read 0.3 ns at slow** (0.16 ns at ss_rc_low in doc/crossings.md): clk is held
high while q is held at power-up, and at slow the output stage snaps high at 9.8 ns, just after the ramp's 95 %
point (9.5 ns), so the first rise after that point was the supply's, not the clock's. A rise within twice the 95 %
time of supply-on is now taken as the supply's (no clock edge comes before the bias has started, 90 ns or more), and
the first edge is then the first rise after clk falls: 182.3 ns at slow, 114.8 and 78.3 ns at typical and fast as
before (`python3 -m retrim.post startup` on the clean-clone run's folders; tests/test_post.py has the case).

**The charged start settles 0.08 to 0.25 % below the ramped starts.** In the startup bench the copy that starts
with the supply up and vint1 = vint2 = 0.9 V (q = qb = 0) runs at 32.221 MHz over 3.5 to 4 us at typical, against
32.296 MHz for the copies after a ramp (slow 22.258 / 22.313, fast 46.921 / 46.960; clean-clone run with the copies
apart; 32.226 against 32.295 in one deck, so not a matter of the run). Every cycle of it from 1.5 us on is within
its own mean's 2 % (the startup row), but the two means differ. The same copy run to 8 us at typical (its deck
from the clean-clone run of 1bcffc0 with the stop at 8 us, ngspice alone) holds 32.218 to 32.229 MHz in each 0.5 us
window from 1.5 to 8 us: it is not settling toward the ramped starts' value within the run, so the operating point
that the .ic forces leaves some state that only a slow path (leakage) moves. Which node holds it is not yet found.

### The macro assembled

![retrim_clock layout](retrim_clock_layout.png)

layout/retrim_clock.tcl assembles the macro from the leaves that `make layout` builds and the ready logic's routed
GDS, each read in as built (Magic keeps a read-only cell's GDS as it was); pictured by `make layout_png`
(doc/retrim_clock_layout.png). The script is in named parts: the placements (one `place` line a leaf: its box's
lower-left corner and orientation), then one procedure for each group of wires (supplies, bias, resistor, vint,
latch, clock, codes), each a few `run` lines: a wire starts at a leaf's pin (the centre of its label, read from the
placed leaf) and goes leg by leg through written coordinates, with a via stack where the layer changes. The wiring
is the cell "wires" (wires, vias, labels and one substrate tap, its 31 nets its ports, spice/wires.spice); the top
cell holds the instances and its 20 pins. spice/rosc.spice places the wires cell (rst_n and ready only pass through
it), as do benches/rosc_bench.spice and benches/core_fixture.spice. The macro's schematic for LVS,
build/layout/retrim_clock.spice, is every leaf's netlist, spice/rosc.spice, spice/retrim_clock.spice and the gate
netlist in one file (`make layout`).

Floorplan (um from the lower-left corner): rtrim along the bottom (3, 3), its vr end west; the core 0.8 um above
it with its axis at x = 79; a ctrim array each side of the core, 1.69 um from it, turned a quarter so that its
switch edge faces the core and fc0 is lowest, the east one (turned clockwise) the west one's mirror image about the
axis, both at the height where vint enters (y = 171.32, midway between the core's vint1 pin at 170.67 and vint2 at
171.97); the start-up under the west array beside the core's bias pins; the output stage over the core at its latch
and reset pins; the ready logic east of the east array, beside the output stage's clk; one ring of vss on metal4
under vdd on metal5, 2 um wide, 0.2 um inside the edge, with every leaf's supply pin joined to it (vss on metal4,
vdd on metal5). 218.4 x 209.2 um, retrim_clock.area_um2 = 45689, against the 40 000 aimed at. The leaves take
33 793 um^2 (the core 8097, the arrays 2 x 3918, rtrim 13 756, the ready logic's die 3600, start-up 348, output
stage 156): rtrim is 201.7 um wide, the array row 148.6 um, so the ready logic fills the rest of the width at the
top and leaves 60 x 82 um empty under it; the gaps under the arrays (42 x 39 um each, the start-up in one) and the
ring take the rest. Turning the ready logic a quarter would take about 10 um off the width (2000 um^2); it is left
as the flow placed it.

Pins (build/layout/retrim_clock.lef from `make lef`: 218.4 x 209.2 um, CLASS BLOCK; x of each pin's centre in um):

| edge | layer | pins |
|---|---|---|
| south | metal4 | vss 20.0 (1.2 um wide; the ring's metal4 is vss) |
| south | metal5 | vdd 26.0 (1.6 um wide; the ring's metal5 is vdd) |
| south | metal3 | tc4 70.18, fc0 to fc8 72.0 to 82.4 (1.3 um apart), fc9 83.6, tc3 133.37, tc2 162.02, tc1 182.42, tc0 202.82 |
| north | metal3 | clk 150.0, rst_n 157.45, ready 216.35 |

The signal pins are 0.3 um wide and pass under the ring on metal3.

**The wires cell's wiring by net** (by group, as the script draws them):

- supplies: the core's vss down to its track under the core and west to the ring, its vdd up; the start-up's rails
  west; rtrim's vss west from its rail, its vdd down from its switch row's rail; each array's vss and vdd up from
  its corner nearest the core; the output stage's vdd up, its vss along its bottom rail and up over the cell on
  metal4; the ready logic's metal5 straps east (vss down to metal4 before the ring);
- bias: the start-up's vbp, vbpc and inj down beside it on metal2, east on metal3 tracks under the core (over
  rtrim's heads, 0.8 um apart) and up into the core's bottom pins, inj into both inj and xg;
- resistor: the core's vr down to its track, west, and down on metal4 over rtrim onto its vr track 35 um east of
  its pin;
- vint1 and vint2: each array's vint pin across the 1.69 um gap on metal3 to the core's pin, mirror images with a
  0.65 um jog each (3.1 um of wire a side);
- latch: q, qb and rst1 straight up from the core's top pins and east on metal3 into the output stage's west pins,
  rst2 round its west end under it; hold from the start-up up the west gap and east on metal4, down onto its pin;
- clock: clk from the output stage over the east array's top on metal3 (1.38 um above its plates), down the gap
  beside it on metal2, into the ready logic, and up to its pin; rst_n up from the ready logic on metal4, ready from
  its east side up under the ring on metal3;
- codes: each fc bit on metal5 from the west array's pin over the core to the east array's, and from there down on
  metal4 over the core and rtrim (where neither has metal4) to its pin; each tc bit from rtrim's pin straight down.
  Over the arrays' MIM units no bus runs at all.

Its capacitance, fF, each the sum of every capacitance on the net, from make's extraction of the cell alone
(build/layout/wires.pex.spice; 434 fF in all, to vss through its tap):

| net | vss | vdd | each fc | hold | vbpc | vr | inj | clk | ready | vbp | rst1 | q | rst_n | rst2 | qb | each tc | vint1 | vint2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 310.7 | 192.6 | 22.7 to 31.0 | 16.2 | 10.4 | 9.8 | 9.2 | 9.1 | 5.4 | 4.9 | 4.9 | 3.3 | 2.6 | 2.4 | 0.8 | 0.6 | 0.46 | 0.38 |

vdd to vss is 191 fF (the ring). The largest couplings between signals are between neighbouring fc bits, 9.3 to
12.6 fF (their metal4 drops 1.3 um apart for up to 190 um; static codes), then inj to vbpc 3.7 fF and to vr 3.1 fF,
vbp to vbpc 2.7 fF (the bias tracks under the core), and q to rst1 1.7 fF. vint1 and vint2 carry 0.46 and 0.38 fF
(hold's metal4 crosses vint1's metal3 in the west gap). The whole flat macro extracts to 2500 fF of wiring
(retrim_clock.wiring_fF), its leaves' own wiring included.

**The wires cell as a leaf of the models configurations.** Signoff refuses LVS of a cell that holds no device ("the
schematic holds no device"), so it cannot extract the wires cell for them (a copy of the cell in a configuration of
its own: `signoff run build/scratch/wires.toml --only lvs,pex`). Instead make extracts it itself
(build/layout/wires.pex.spice: Magic, capacitance only, like rtrim.pex), and signoff/retrim_clock.cells.toml lists
it with `netlist = "build/layout/wires.pex.spice"` (included as it is); the command benches (trim, model, trimfit,
model_ends, mismatch_table) list it in their cells. A ptap west of the start-up, on its vss wire, ties the cell's
substrate to vss, so that its extraction refers the capacitance to the substrate to vss rather than to a
floating untied_substrate node. The flat macro's LVS (signoff/macro.toml) checks the wires' connections; the
pending row wires-lvs says so. tests/test_decks.py takes a cell that a script finishes as drawn (the macro's script
finishes the wires cell) and a cell listed with a netlist of its own (netlist or extracted) as taken extracted, so
a configuration whose benches place the wires cell without listing it fails.

**The first clean-clone run stopped at make demo** ("SIGNOFF ERROR: schematic of wires: there is no file
build/xschem/wires.spice", exit 2, after 86 s). With a netlist key, signoff still looks for the cell's schematic,
and the library's pattern named a file that no target writes; the same command failed alike in the working tree. The wires cell now names its schematic, spice/wires.spice (its ports and no
device), beside its netlist; the same `signoff sim signoff/retrim_clock.toml osc --corner typical --samples 0`
then gave 32.294 MHz and 50.45 %.

With the wires in, `signoff sim signoff/retrim_clock.toml osc --corner typical --samples 0 --out build/t-osc` gives
32.267 MHz and 50.492 % at mid codes, against 32.370 MHz and 50.445 % without them (the same run before the wires
cell was listed, --out build/t-osc-nowires): the wiring takes 0.32 % off f and adds 0.05 points of duty.

**Rows.** `signoff run signoff/macro.toml` ends SIGNOFF PASS: DRC (KLayout's deck and Magic's full rules on the
flat macro, the ready logic's cells included), LVS of the flat macro (every leaf drawn, no stand-in), extraction,
LEF, and its row, macro_duty (benches/macro_clock.sp: the macro through benches/clock_bench.spice at mid codes, clk
into 50 fF, 3 us from a 10 ns supply ramp, duty and f over the 15th to 35th rising edge):

| corner | duty % | f MHz |
|---|---|---|
| typical | 50.44 | 33.18 |
| slow | 50.46 | 23.10 |
| fast | 50.54 | 47.72 |

The flat macro runs 33.18 MHz at typical against the assembled leaves' 32.27 MHz (the osc run above). Nearly all of
it is rtrim's contact heads: the models configurations simulate rtrim as its extraction with each generic_po
piece's heads in the model's r (rtrim.pex), and the flat macro's extraction carries none. The same osc run with
rtrim as signoff's own extraction without heads (a copy of the configuration under build/scratch, `signoff sim
build/scratch/noheads.toml osc --corner typical --samples 0`) gives 33.21 MHz and 50.47 %, within 0.1 % of the flat
macro's 33.18 MHz and 50.44 %: what the wires couple into the cells under them moves f by less than that (the two
benches also measure over different windows). The flat f is therefore not the macro's f; the duty is the figure
that the row judges.

`make antenna` checks the macro with the code buses drawn: no violations (Magic's antennacheck on the extracted
macro; the arrays carry a diode on each fc and tc input). The pending row macro-antenna stays, as signoff skips
antennas.

**hold broke the antenna rule.** With hold east on metal3 over the core's top into the output stage, Magic counted
15 violations on it: that metal3 reached the output stage's gates but was joined to the start-up's drain only
through the metal4 riser, so at the metal3 step 41 um of it stood on gates alone. Fix: hold runs east on metal4 and
drops to metal3 on the output stage's pin.

**clk ran too near the east array's plates.** A metal3 riser in the 1.2 um gap between the east array and the
ready logic failed capm.2b (KLayout, 11) and capm.11 (Magic, 52): a MIM's bottom plate keeps 1.34 um from any other
metal3, and the arrays' plates reach their box. Fix: clk comes down the gap on metal2, its metal3 track over the
array's top 1.38 um above the plates, and the ready logic 0.3 um further east, so that its pins' metal3 keeps
1.5 um.

**The ready logic's pins reach past its metal** (0.46 um, to the die's edge), and the LEF check found rst_n and
ready off their net's metal3 where no wire covered them. Fix: each wire into the block covers its pin from the
die's edge.

**A via's pad left a notch.** hold's metal3 pad beside the output stage's 0.34 um track left a 0.19 um gap 0.01 um
deep (m3.2, met3.2). Fix: hold drops onto the pin itself.

**The ready logic's port buffers failed the macro's DRC.** The flow buffered rst_n and ready with
clkdlybuf4s15_1, whose kit layout fails Magic's licon.8a (4 errors); with buf_2 as the buffer instead
(BUFFER_PORTS_ARGS), the new placement put a tap cell beside a dfrtp_1 where KLayout's deck finds psdm.2 (2
errors). Fix: no port buffers (DONT_BUFFER_PORTS in flow/config.mk): 28 cells with a buf_4 on rst_n's fanout, clean
in both decks, and `signoff sim signoff/retrim_clock.toml ready_tb flow --corner typical --samples 0` gives 0
failures, setup slack 6.13 ns at slow, hold slack 0.044 ns at fast (0.056 ns before) and no routing or antenna
violation. The cleanliness of the routed block is the flow's placement's: a change of the logic or the flow must
pass the macro's DRC again.

**Via stacks through metal3 left islands below its least area** (m3.6). Fix: a 0.5 x 0.5 um metal3 pad in every
stack through it.

The first assembly (356 x 254 um, 90 424 um^2) held stand-ins for the trim arrays and the netlist-placed core; its
figures are in the history of this file.

## Trim arrays and procedure

The frequency trim (ctrim), the resistor trim (rtrim) and the trim procedure (retrim/trim.py) as they stand, with
the trim error budget and the failures met on the way. Every figure of this section was taken on the schematic
of the core's second cut, before the core was drawn. On the extracted core of doc/attempts/core-6, with the
procedure of trim-4, every trim row is met at the judged corners: trimmed error -0.30 to +0.76 %, drift 1.04 to
1.23 %, trimmed supply 0.05 to 0.40 % (.ci/run on a clean clone; README). Figures at "judged corners" come from the trim bench at
typical, slow and fast (`signoff sim signoff/retrim_clock.toml trim --corner typical,slow,fast --samples 0`, which
runs them at 27 C and 1.8 V) and at the four trim crossings (`signoff sim signoff/crossings.toml trim --corner
ss_rc_low,ff_rc_high,tt_r_high_c_low,tt_r_low_c_high --samples 0`). Block figures at the same process and passives
come from a scratch configuration under build/ whose corners are those of the judged ones at 27 C and 1.8 V (slow is
ss with R and C high, fast is ff with R and C low), named "scratch" below.

**Frequency trim.** Bits 0 to 4 are 2^k series pairs of the 1x1 um unit, whose switch shorts the lower units
(step C/2 a pair); bits 5 to 9 are 2^(k-1) units in parallel. Until the array was drawn, each switch was as wide as
brought its bit's off residual (drain junctions, overlap and an estimated met3 plate) to 5 % of the bit's step; that
put R_on*C at 15 to 100 ps at tt, and the charge outside the MIM at code 0 at about a third of C(0) (before: 45 %).
Over the judged corners n0 ran 224 to 289 LSBs (scratch, ctrim bench), against 224 to 328 before; C(512) was
956.7 fF at typical, 1.9 % more than before, and R 1.9 % lower to match (31.98 MHz at mid codes, `signoff sim
signoff/retrim_clock.toml osc --corner typical --samples 0`). The drawn array and its switches since: Drawn arrays,
below.

**Resistor trim.** R has no base: the whole of it is swapped between res_high_po and res_generic_po in five binary
segment pairs, the widest TC span that the two resistors give. The figures of this paragraph are those of the first
cut (757 Ohm a step, R at mid code 23.53 kOhm at tt, 27 C); the LSB is 670 Ohm since the core's redraw, and the
pieces and their heads are in Drawn arrays, below. The switches (72 um, 96 um for bit 4) take 0.28 % of R at tt, 27 C, 1.8 V and 0.42 % at ss, 125 C, 1.62 V. A
tc step moves R at 27 C by 0.043 % with R high and 0.078 % with R low, and by nothing at typical R (a resistor-trim
deck with 41 uA into vr, every code). The procedure's codes at the judged corners run from 6 to 29 and at the fit
corners from 5 to 28, inside 0..31 with two codes to spare at the top.

**The procedure and its fit.** The half period is t = K27 s(tc) (1 + alpha x + beta x^2)(n0 + fc)(1 + bow(fc)) +
tau27 (1 + gamma x), as in retrim/trim.py. The die's K27 and alpha16 come from its two frequencies; its n0 is
estimated from the same two figures, as n0 + n0_period ln(2 * 32 MHz * t27) + n0_tc (alpha16 - alpha_ref), since
the mid-code period carries R*C and alpha16 carries the R corner. `make trimfit` runs the fit bench (retrim/fitbench.py:
fc = 256, 512 at -40, 27 and 125 C, fc = 0, 768, 1023 at 27 C, tc = 0 and 31 at mid fc at each temperature) and the
ctrim bench through `signoff sim retrim/trimfit.toml` at the fit corners, tt with R and C high, tt with R and C low,
ss, ff, ff with R high and C low, and ss with R low and C high, and retrim/fit.py writes retrim/constants.py. The
judged corners are none of these. At each fit corner fc = 256 and 512 give K and K (n0 + 256) + tau, and the ctrim
bench's n0 splits them; fc = 0 stays off that line (doc/attempts/trim-4). The constants and what fixes each one
(the values of the second cut's schematic; retrim/constants.py holds those of the extracted core):

| constant | value | taken from |
|---|---|---|
| tau27, gamma | 1.675 ns, 1.62e-3 /K | mean of the fit corners' tau at 27 C; least-squares slope of tau(T) / tau(27 C) |
| beta | 1.26e-6 /K^2 | mean curvature of K(T) over the fit corners at tc = 0, 16, 31 |
| alpha_step | 13.4 ppm/K a code | mean of (alpha(31) - alpha(0)) / 31 |
| shift_low | 0.034 % a code | K(tc = 0) / K(16) at tt and ff with R high |
| shift_high | 0.087 % a code | K(tc = 31) / K(16) at tt and ss with R low |
| bow at fc = 256, 768, 1023 (at 0, 768, 1023 since trim-4) | +0.48, -0.55, -1.05 % | mean departure of t from its chord through fc = 0 and 512 (256 and 512 since trim-4) |
| n0, n0_period, n0_tc, alpha_ref | 250.6, -80.0, 1.23e5 LSB K, -233 ppm/K | least squares of each fit corner's own n0 (the one that puts the procedure's line through its own at fc = 512) |

### Trim error budget

At 27 C the procedure's line t(fc) passes through the die's t(512), so its slope error, which comes from the
error in n0 (and from tau, since n0 is taken with the design's tau), errs at the chosen code by
(n0 error) / (n0 + 512) * (t_mid / t_target - 1). The trim bench prints the die's own n0 (from its fc = 0 run; fc = 256 since trim-4),
the procedure's estimate and that share (fc_share_pct). What is left is the tc code's R shift against the
procedure's slope, what the bow table misses, and half an fc step. Judged corners, 27 C, 1.8 V (the trim bench
runs named above):

| corner | t_mid / t_target - 1 | n0: ctrim / die / estimate, LSBs | tau, ns | fc / tc | n0 share % | rest % | trimmed error % |
|---|---|---|---|---|---|---|---|
| typical | 0.00 | 250.3 / 250.7 / 253.1 | 1.68 | 513 / 14 | 0.00 | -0.12 | -0.12 |
| slow | +0.44 | 226.1 / 242.7 / 233.6 | 2.04 | 265 / 8 | -0.53 | +0.20 | -0.33 |
| fast | -0.32 | 285.9 / 253.7 / 268.6 | 1.37 | 960 / 24 | -0.64 | +0.14 | -0.49 |
| ss, R and C low | -0.33 | 289.3 / 274.9 / 261.7 | 1.51 | 968 / 29 | +0.56 | -0.08 | +0.48 |
| ff, R and C high | +0.48 | 224.0 / 229.9 / 235.9 | 1.85 | 251 / 6 | +0.39 | +0.06 | +0.45 |
| tt, R high, C low | -0.07 | 284.4 / 287.4 / 273.0 | 1.72 | 587 / 6 | +0.14 | +0.09 | +0.23 |
| tt, R low, C high | +0.05 | 226.7 / 223.2 / 232.4 | 1.61 | 468 / 25 | +0.07 | +0.09 | +0.16 |

The ctrim column is the ctrim bench at the same corners (scratch; the slow and fast ones of the records table are at
their own temperature and supply), tau is t(0) - K n0 with the ctrim n0. Every judged corner closes within 0.5 %,
but not in the shares that the architecture sets: the n0 share reaches 0.64 % (fast) against 0.3 % for n0 and 0.15 %
for tau, while the rest stays within 0.20 % against 0.35 %. The n0 that the procedure needs is the array's own n0
plus tau / K, and both move with the process as well as with R and C: tau runs 1.37 to 2.04 ns over the judged
corners (against +-0.1 ns in the budget) and grows with R*C, and the ctrim n0 moves about 7 LSBs between ss and ff.
Two frequencies cannot tell the process apart from R and C, so the estimate leaves 9 to 15 LSBs at the corners far
from 32 MHz, about three times the 5 LSBs budgeted. Half an fc step is at most 0.24 %. The tc shift's residue is at
most about 0.17 % (slow, 8 steps below mid code, where the poly CD adds its share; see below).

**Shrinking the frequency-trim switches broke the binary weights.** Binary switch widths down to 23 um for bit 9
(R_on*C about 40 ps) cut n0's corner spread from -42/+61 to -24/+36 LSBs, but steps of 0.74 to 0.90 % appeared at
codes 128, 256 and 512 (scratch, ctrim bench). A bit's plate edge grows as the square root of its units and the
minimum switch does not shrink, so bits 0 to 6 weighed 1 to 10 % less than bit 9 (against the mean LSB). The widths
now follow a residual target of 5 % of each bit's step, and the low bits are series pairs, whose residual weighs
half; the largest step is 0.49 % (slow).

**Series pairs up to bit 5 raised C(512) by 6 %.** A pair bit holds C/2 a pair of MIM at code 0, so pairs for bits 0
to 5 added 83 fF to C(0) and C(512) rose to 994 fF (ctrim bench, typical), which would cost 6 % of frequency or,
at the same R*C, about as much more power. Bits 0 to 4 are pairs and bit 5 is 16 units in parallel; C(512) is
956.7 fF.

**The half period bows away from a straight line in fc.** With codes from a line through fc = 0 and 512, ss with R
and C low trimmed 1.53 % high (trim bench, scratch). The half period lies 0.33 to 0.56 % above that chord at
fc = 256 and 1.00 to 1.13 % below it at fc = 1023, alike at every fit corner (fit bench), while the array's C(code)
is straight to within its steps (ctrim bench). Part of the delay grows with the ramp's length, but less than in
proportion to it. The procedure carries the bow as a fixed curve from the fit; a block that shortens tau will change
it, so the fit is rerun with the core.

**A tc step moves R with the FET corner's poly CD.** At ss and ff with typical R, tc = 0 and 31 move K at 27 C by
-0.33/+0.36 % and +0.43/-0.27 % (fit bench). The kit narrows res_generic_po by four times the poly CD and widens
res_high_po by twice it, so at ss generic_po rises about 0.5 % and high_po falls about 0.2 %; no width ratio cancels
opposite signs. A generic_po twice as wide would halve it at four times its area (about 0.03 mm^2 more); not done.
The procedure's slopes, each the mean of two fit corners, leave about 0.17 % at slow.

**The resistor-trim switches took 0.51 % of R at ss, 125 C, 1.62 V.** The switches are 20 % wider (72 um, bit 4
96 um): 0.42 %.

### Drawn arrays

![ctrim layout](ctrim_layout.png)

![rtrim layout](rtrim_layout.png)

ctrim and rtrim are drawn by layout/ctrim.tcl and layout/rtrim.tcl (`make netlist layout`) and signed off on their
own configurations, `signoff run signoff/ctrim.toml` and `signoff run signoff/rtrim.toml`: SIGNOFF PASS for both
(DRC in both decks, LVS, extraction and the row). Corners there: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
R and C high), fast (ff, 1.98 V, 125 C, R and C low). "Before" below is the previous schematic of each array, with
its estimated wire loads, netlisted into build/xschem and run by the same deck with `--schematic`; "after" is the
signoff run on the extraction. Both schematics lost their wire loads; the diodes are kit diode_pw2nd_05v5 of
0.45 x 0.45 um, anode on vss, one on each code input.

**ctrim.** Every bit sits on one met3 plate of its own, in columns of 16 units from bit 9 (16 columns) at the left to
bit 0 at the right; a pair bit has its upper units (top plate on vint) under its lower ones (top plate on vss), and
bits 2, 1 and 0 stand under dummy units on the ring's plate. A ring of dummy units surrounds the array. vint's m4
straps run down each column to a bus over the bottom ring and leave by an m4 strap between bits 9 and 8 at the
bottom edge; along that edge stand the ten switches and the antenna diodes, each switch under its bit, its drain
on an m2 strap under the ring to a via2 tab of the plate. Between two bits' plates runs a 0.3 um met3 shield, vint
and vss in turn, so that each bit has one side edge on vint (which adds to its step) and one on vss (which adds to
its residual); an m2 vss shield carries the same gap down between the bits' straps and switches. A unit is the
kit's 1x1 um capm with one contact under a 0.33 um m4 pad. 3918 um^2 (ctrim.area_um2), against the 2500 aimed at:
the nine shields cost 1.5 um of width each, and bits 2 to 0 leave 34 dummy units above them.

The row is ctrim_dnl (benches/ctrim_array.sp): the charge that vint takes over a 0 to 0.7 V ramp of 10 ns from
reset, at each of the 1024 codes, C = Q / 0.7 V; the figure is the largest step error against the mean step, in
LSBs, at most 0.5. The deck also prints the smallest step and each bit's share, its ideal step (one lone unit's C,
halved a pair) over its measured step, less one; equal shares are binary weights.

| corner | dnl LSB (code) | smallest step LSB | C(0) fF | C(512) fF | LSB fF | C(0)/LSB | shares bits 0 .. 9, % |
|---|---|---|---|---|---|---|---|
| typical, before | 0.310 (512) | 0.918 | 108.8 | 753.7 | 1.259 | 86 | 14.4 8.7 5.5 5.2 5.2 5.2 5.0 5.0 5.0 5.0 |
| typical, after | 0.156 (256) | 0.879 | 163.0 | 857.5 | 1.356 | 120 | 10.7 -1.5 -2.6 -2.6 -2.5 -2.6 -2.5 -2.5 -2.5 -2.5 |
| slow, before | 0.217 (704) | 0.933 | 124.3 | 975.4 | 1.662 | 75 | 11.4 6.8 4.3 4.1 4.1 4.0 3.9 3.9 4.0 4.0 |
| slow, after | 0.206 (416) | 0.898 | 179.4 | 1079.7 | 1.758 | 102 | 9.3 -0.7 -1.5 -1.5 -1.6 -1.8 -1.8 -1.7 -1.7 -1.7 |
| fast, before | 0.727 (512) | 0.898 | 95.1 | 571.9 | 0.931 | 102 | 18.4 11.2 7.1 6.7 6.6 6.8 6.5 6.5 6.4 6.4 |
| fast, after | 0.188 (776) | 0.857 | 148.4 | 675.1 | 1.029 | 144 | 12.2 -2.8 -4.3 -4.3 -4.0 -3.7 -3.7 -3.7 -3.7 -3.7 |

The switches (SWITCHES in xschem/ctrim.py) were sized on the extraction, not by the 5 % residual rule: vint's m4
over each plate adds to its bit's step (Magic gives 0.2 to 0.29 fF a unit), so what makes the weights binary is an
equal share as the deck reads it, at typical. Bits 0, 1 and 5 keep the minimum switch; the others were resized in
four rounds of draw, extract and deck, from the share's change with the off drain's charge (0.86 fF/um one finger,
0.675 fF/um shared; the kit's nfet_01v8 at 0.2 V). Bit 0 stays 12 % light and takes 0.12 LSB from every odd step. The
weights hold at every corner because vint's share and the residual's share both follow 1/C of the unit alike.

The schematic alone (no wire loads) is not binary: the same deck gives 1.61 LSB at code 512 on it (typical,
`--schematic`); the widths answer the extraction's wiring. The drawn array holds more fixed and more switched charge
than the estimates: C(512) 16 % and the LSB 8 % above the schematic's, and C(0) in LSBs 120 against 86 at typical.
With both drawn arrays in place of their schematics the oscillator runs at 28.71 MHz at mid codes (typical; a copy
of signoff/retrim_clock.toml under build/ listing both layouts, `signoff sim build/scratch/drawn.toml osc --corner
typical --samples 0`), against 32.40 MHz on the new schematics and 31.94 MHz on the old ones (`signoff sim
signoff/retrim_clock.toml osc --corner typical --samples 0`): the macro's mid-code centre has to be set again when
the arrays join it.

**rtrim.** Each generic_po bit is 2^k pieces of 670 Ohm, 4 x 52.24 um (209 um^2 a piece, so bit 0 holds 200),
with its two heads in the model's r: 11 licon cuts across a 4 um end at the kit's 145 Ohm a cut (229 at res high,
61 at res low) and 0.215 um of poly from the cut row to the body, r = 2*(sw_rcp1/11 + sw_rp1*0.215/4), 31.6 Ohm at
typical. The heads' share is then 4.7 % in every bit. res_high_po pieces of 670, 1340 and 2680 Ohm (one, one, one,
two and four for bits 0 to 4) are separate devices with their heads in the model; nine pieces rather than one a
bit add four heads, which have no tc, and widen the TC span by 6 ppm/K. The switches keep their 72 and 96 um in
6 um fingers. The layout is one row of straight pieces, a block a bit (4, 3, 2, 1, 0 from the left) between two
generic dummies tied to vss: each block's generic pieces stand on both sides of its high_po pieces and its chain
turns over them by a met1 bridge at the top (the high_po pieces are shorter), and under each block stand its
switches, code inverter and antenna diode. Feet and joints reach their switches by m2 risers and m4 stubs to m3
tracks over the feet, with via pairs; a single piece's head comes down by an m4 strap. 14167 um^2
(rtrim.area_um2), against the 10000 aimed at: the generic poly alone is 6480 um^2, the high_po 2040 um^2, and the
heads, the 0.35 to 0.6 um spacings and the switch row add the rest.

The heads exist only in an extraction with resistance, so rtrim is extracted with parasitics "rc" (5 s). The row is
rtrim_shift (benches/rtrim.sp): R from vr to vss at every tc code, 40 uA into vr, codes driven from vdd through
1 kOhm, at 27 C; the figure is the largest departure of R(code)/R(16) - 1 from the two straight lines through code
16 and codes 0 and 31, at most 0.1 %.

| corner | view | R(0) kOhm | R(16) kOhm | R(31) kOhm | slope below 16 %/code | slope above 16 %/code | residual % |
|---|---|---|---|---|---|---|---|
| typical | before | 20.834 | 20.834 | 20.835 | 0.0002 | 0.0002 | 0.003 |
| typical | after, schematic | 20.836 | 20.836 | 20.836 | -0.0001 | 0.0000 | 0.002 |
| typical | after, extraction | 21.025 | 21.110 | 21.180 | 0.025 | 0.022 | 0.054 |
| slow | before | 23.680 | 23.928 | 24.164 | 0.065 | 0.066 | 0.014 |
| slow | after, schematic | 23.682 | 24.115 | 24.524 | 0.112 | 0.113 | 0.012 |
| slow | after, extraction | 23.869 | 24.131 | 24.368 | 0.068 | 0.065 | 0.041 |
| fast | before | 17.797 | 17.959 | 18.107 | 0.056 | 0.055 | 0.022 |
| fast | after, schematic | 17.803 | 17.766 | 17.730 | -0.013 | -0.014 | 0.008 |
| fast | after, extraction | 17.994 | 18.297 | 18.569 | 0.103 | 0.099 | 0.071 |

R at mid code stays at 20.836 kOhm on the schematic (20.834 before). The heads move the shift slopes at the R
corners (slow 0.112 %/code against 0.065, fast -0.013 against 0.056): that is the effect the procedure missed, and
shift_low and shift_high want refitting on the netlist with heads. The extraction disagrees with the schematic in
two ways that come from Magic, not from the drawing: it puts 152 Ohm on a poly contact cut at every corner, and no
tc on any contact or wire. So its slopes at slow and fast keep about the old values, and its TC span is 333 ppm/K
against 385 on the schematic and 379 before (R(0) and R(31) at -40 and 125 C, typical, `signoff sim
signoff/rtrim.toml rtrim --corner typical --at temp=-40,27,125 --samples 0`, with `--schematic` for the schematic).
The kit gives a contact cut tc1 = 1.25e-3, so the schematic, whose heads take generic_po's 0.89e-3, is the closer
of the two. On the extraction R(16) is 1.3 % above the schematic's: Magic's heads (about 3.5 Ohm a piece more than
the kit's) and the wiring.

**Adjacent bit plates coupled.** On the first drawing, plates 1.2 um apart coupled 1.3 fF a boundary (Magic,
build/extracted/ctrim.spice), about one LSB at typical. Such a link enters C as bit_j XOR bit_k, which no switch
size can undo. Fix: a met3 shield in each gap, 0.92 um from both plates (capm.11), vint and vss in turn: the links
fell to 0.05 fF.

**vint's m4 fringe differed between wide and narrow bits.** Magic put 0.28 fF a unit of vint's pads and straps onto
bit 9's plate and 0.20 fF onto a one-column bit's, whose edge units lose fringe into the gap. Fix: 0.42 um of plate
at every bit edge (as between two units of one plate) with the alternating shields, and the switches make up what
is left; a single contact a unit took 11 fF off C(512).

**The drain straps coupled the small bits.** With the shields in, bits 0 to 7 still coupled 0.035 to 0.056 fF to
their neighbours through their m2 straps and switches (Magic's 8 um halo), which put 0.27 fF into the 511 to 512
step (0.2 LSB). Fix: vss m2 between the bits from the plates down to the rail: 0.003 fF.

**An AC measurement at 1 MHz read off switches at Vds = 0.** The off bit nodes float at picovolts there, and BSIM4
takes source and drain by the sign of that offset: bit 0's share swung from +19 % at typical to -18 % at fast, and
0.3 fF of bit 6's node moved with fc0's DC level. Fix: the deck ramps vint from reset as the integrator does, so
that every off node rides up with the ramp; 0.25 ns steps give the same DNL as 20 ps to 0.001 LSB, in 1 minute a
corner.

**A via1 on a high_po head did not connect.** LVS found bit 1's high_po piece open at its head: the via1 sat on
the generator's head pad, which is contact tiles throughout. Fix: every riser starts from a met1 tab beyond its
head.

**The first rtrim drawing missed its row on the extraction by four times** (0.37 to 0.42 %). Its generic bits were
mirrored clusters around the high_po group, so that each generic branch crossed the row (up to 200 um) by single
vias of 4.5 Ohm (via1) and 3.4 Ohm (via2, via3): an offset of 20 to 40 Ohm a bit that its high_po twin lacked, and
that the code's count of ones turns into a departure from the line. Fix: a block a bit with both branches' feet
under it, bridges over the high_po pieces, via pairs and 1.5 um tracks: each generic piece now sits about 5 Ohm
above its high_po twin at typical, nearly alike in every bit.

**The shorted dummies floated.** rtrim's dummy pieces, shorted by met1, were an island that ngspice could solve
only by its transient fallback; they are tied to vss.

### Refit on the drawn macro

With every leaf drawn and the wires cell in, the models configurations simulate the whole macro as extractions
(capacitance only; rtrim with its contact heads, the ready logic as its routed layout). Two changes came first.

**The drawn arrays took 4 % of f at mid codes.** With the redrawn core and both drawn arrays in place the clock ran
at 31.05 MHz at mid codes at typical, just outside osc_typical (`signoff sim signoff/retrim_clock.toml osc --corner
typical --samples 0`): the drawn ctrim holds 980 fF on vint at code 512 with the core (ctrim bench, typical) against
897 fF with its schematic, and rtrim's heads add about 1.3 % of R. Fix: the resistor trim's LSB from 670 to 645 Ohm
(xschem/rtrim.py; every piece's length follows from it, and layout/rtrim.tcl takes the lengths from the netlist):
32.37 MHz, and 32.27 MHz with the wires cell in; power 531 uW (`... power --corner typical`).

`make trimfit` then ran on this netlist (ctrim and fit benches at the six fit corners, about 28 minutes on six
cores with `-j 6`), and retrim/constants.py was written by retrim/fit.py. Against the fit on the core before it:
tau27 3.39 to 2.01 ns, n0 158 to 213 LSB (the drawn array's plates and shields), alpha_ref -72 to -195 ppm/K (the
period's TC at mid code moved negative with the shorter tau), and the bow at fc = 0 from +9.9 % to -0.07 %: the low
codes no longer overrun the trip during tau, so the chord through fc = 256 and 512 now holds down to fc = 0. The
fit corners' own figures are in the header of retrim/constants.py.

The trim rows at the judged corners on the refitted procedure (`signoff sim signoff/retrim_clock.toml trim --corner
typical,slow,fast --samples 0` and `signoff sim signoff/crossings.toml trim --corner
ss_rc_low,ff_rc_high,tt_r_high_c_low,tt_r_low_c_high --samples 0`, each at 27 C and 1.8 V for the trim):

| corner | f at mid codes, MHz | fc / tc | n0 die / estimate, LSB | trimmed error % | drift % | trimmed supply % |
|---|---|---|---|---|---|---|
| typical | 32.293 | 521 / 14 | 212.5 / 220.9 | -0.16 | 1.10 | 0.17 |
| slow | 22.521 | 285 / 8 | 199.6 / 197.6 | +0.14 | 1.05 | 0.45 |
| fast | 47.232 | 947 / 24 | 218.5 / 227.9 | -0.05 | 0.88 | 0.10 |
| ss, R and C low | 45.979 | 911 / 22 | 248.1 / 231.3 | +0.56 | 0.91 | 0.17 |
| ff, R and C high | 22.952 | 298 / 12 | 185.9 / 180.8 | -0.32 | 1.07 | 0.10 |
| tt, R high, C low | 33.389 | 557 / 8 | 266.2 / 258.9 | +0.25 | 1.12 | 0.22 |
| tt, R low, C high | 31.817 | 506 / 22 | 172.5 / 173.6 | +0.22 | 0.97 | 0.04 |

Every row is met at all seven; the tc codes run 8 to 24 and the fc codes 285 to 947, none below 256. Six of the
seven are within the plan's +-0.5 %; ss with R and C low is +0.56 %, where the estimate of n0 falls 17 LSB short of
the die's (fc_share_pct +0.67 %). The figures of the CI run are in the README and the datasheet.

### Crossings on the drawn macro

`make crossings` (`python3 -m retrim.crossings`, its first group `signoff sim records/crossings.toml osc startup
supply bias bias_loop cmc integ ctrim --corner <the nine crossings> --samples 0`) ran at nice 19 beside the
clean-clone CI run and did not finish: its nine startup and nine supply runs hit their time-outs or the kernel's
out-of-memory kills (they, the CI run's own and a mismatch200 run together asked for more than the machine's 23 GB;
the CI run lost three runs to the same kills and was run again alone), and it was stopped before its code-end and
trim groups, so doc/crossings.md was not rewritten. What the first group printed, on the drawn macro at mid codes:

| bench | ss, 125 C, 1.62 V | ff, 125 C, 1.62 V | ff, -40 C, 1.98 V | ss, R and C low | ff, R and C high | tt, R high, C low | tt, R low, C high | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| osc f, MHz | 22.21 | 47.23 | 46.74 | 45.98 | 22.95 | 33.39 | 31.82 | 32.66 | 31.97 |
| osc duty, % | 50.55 | 50.81 | 50.53 | 50.74 | 50.24 | 50.47 | 50.50 | 50.49 | 50.46 |
| bias t_start, ns | 139.2 | 149.4 | 92.2 | 103.7 | 117.7 | 117.9 | 92.1 | 114.2 | 107.4 |
| bias_loop pm, deg | 77.7 | 84.9 | 70.2 | 78.6 | 69.5 | 72.1 | 75.8 | 75.0 | 72.5 |
| cmc tau, ns | 3.58 | 2.26 | 1.73 | 2.23 | 2.64 | 2.63 | 2.24 | 2.49 | 2.38 |
| integ c_eff, fF | 1184.5 | 754.6 | 765.6 | 760.0 | 1193.2 | 766.5 | 1184.0 | 955.0 | 955.5 |
| ctrim largest step, % | 0.614 | 0.492 | 0.477 | 0.475 | 0.610 | 0.457 | 0.597 | 0.545 | time-out |
| ctrim least step, % | +0.044 | **-0.449** | +0.068 | +0.033 | +0.075 | +0.059 | +0.075 | +0.072 | time-out |

Every bias figure meets its row (injector at most 0.048 % of I_B). The ctrim bench (the drawn array on the drawn
core) finds a step below zero, -0.45 %, at ff, 125 C and 1.62 V, and steps of 0.60 to 0.61 % where C is high; no row
judges the step yet (R5-3, the next piece of work's step row at three corners). The slowest comparator is at ss,
125 C, 1.62 V (3.58 ns).

## Leaf schematics

bias, startup, cmc, outbuf and integ are wired xschem schematics, written by hand in xschem's file format with the
kit's sky130_fd_pr symbols: vdd on a rail at the top, vss at the bottom, signal flow left to right, a wire for each
local connection. Labels stand only on ports, supplies and bodies, and on the lines that cross the drawing (vbp and
vbpc at the copies' gates, xg; t1b, t2b, t2, lb, lockb and q in cmc's logic; holdn, rst1, rst2 and q in outbuf).
Every internal net keeps its name through a lab_wire tag on its wire (cp1, sn, n1, vdet1, d1, ya, ...), since the
benches probe such nets and layout/rosc_core.tcl reads the netlists by device and net name. integ's 24 MIM units
are drawn in two rows of 12 under their own names C1 to C24; an instance vector would have renamed them. The reason
for each size stands beside its device; the logic gates of cmc carry one text a gate. ctrim and rtrim, the
regular arrays, stay typed out by xschem/ctrim.py and xschem/rtrim.py through their writer xschem/arrays.py.

**Comparison with the netlists before the redraw.** `make netlist` was run before any change and
build/xschem/*.spice copied outside the repository. After the redraw each leaf's netlist was compared with its
copy once, with continuation lines joined, the sch_path comment dropped and the lines sorted:

    norm() { sed -e ':a;N;$!ba;s/\n+/ /g' "$1" | grep -v '^\*\* sch_path' | tr -s ' ' | sed 's/ *$//' | sort; }
    diff <(norm saved/CELL.spice) <(norm build/xschem/CELL.spice)

bias, startup, cmc, outbuf and integ: identical after sorting (and line for line, since the instances stand in
the old order); ctrim and rtrim: identical after sorting once their scripts had moved. xschem's netlister logs
(build/xschem/*.log) are empty. `signoff run signoff/rosc_core.toml` on the redrawn leaves: SIGNOFF PASS
rosc_core: 6 passed (lock, pex, lvs, drc, spec, faults), rosc_core.area_um2=30311.

**The planted fault dead_injector** now patches xschem/startup.sch: it takes out the wire from Minj's gate to en_n
and labels the gate's stub hold. On a copy of the worktree with the patch applied, `make netlist` changes one line
of build/xschem/startup.spice, `XMinj inj en_n vdd vdd` to `XMinj inj hold vdd vdd`, and
`signoff sim signoff/retrim_clock.toml bias --corner typical --samples 0` there gives bias.t_start_ns = 6707.5
(limit 500) with i_b at 0.24 nA: the reference never starts. tests/faults/vgs_length.patch still applies to
layout/rosc_core.tcl (`patch -p1 --dry-run`).

**The planted fault dead_injector stopped failing once the start-up cell was drawn.** In the clean-clone run its
bias figures were those of the unpatched macro to every digit ("no item of spec:bias_start went from pass to
fail"): the models configurations simulate startup as its extraction, and the patch changed only the schematic.
The patch now makes the same change in both: xschem/startup.sch and layout/startup.tcl, whose stub from Minj's gate
goes down to the hold track instead of up to en_n, so that LVS still passes (`signoff run signoff/startup.toml
--only lvs` on a patched copy: PASS) and the drawn macro runs the fault; its build is `make netlist layout`. On that
copy, `signoff sim signoff/retrim_clock.toml bias --corner slow,typical --samples 0` gives t_start 5372.5 and
5952.5 ns (limit 500) and the injector 58 and 762 % of I_B: bias_start and bias_injector_off both fail.

**outbuf's reason for rst2 named the wrong input.** The text that the script wrote beside MR2n1 read "rst2 =
not(not q and not hold and rst1)": one text served both sides. rst2's own input is qbn, so the drawing reads "not
qb"; the netlist was right.

## READY logic

rtl/ready.sv holds a two-flop synchroniser on rst_n (asserted asynchronously, released on the second clk edge) and a
3-bit counter that it resets. ready rises on the eighth rising clk edge after rst_n is released (two synchroniser
edges and six counted) and stays high until rst_n falls, which clears it at once. The count was chosen from the
startup bench at mid codes (`signoff sim signoff/retrim_clock.toml startup --corner C --samples 0`, C typical, slow
and fast, before the logic was added):

| corner | settled f, MHz | first clock edge after the ramp | cycles outside 2 % |
|---|---|---|---|
| typical | 31.98 | 131 ns | none after the first |
| slow | 22.53 | 197 ns | none after the first |
| fast | 44.66 | 95 ns | the first two (+7.1 %, +3.5 %) |

The late release (1.0 us after the ramp reaches 1.62 V, 1.01 us at slow) leaves 490 ns before the 1.5 us deadline,
11 periods of the slow clock, which bounds the count from above: eight edges take at most 355 ns there, and nine
(a metastable first stage) 400 ns. The early release (as the ramp reaches 1.62 V) at fast bounds it from below: the
clock is within 2 % from its third edge, and within 0.5 % from its sixth. Six counted edges sit between the two
with about two periods to spare at each end. Mid codes at slow give the slowest of the three clocks, so the latest
ready; the trim procedure's codes cannot be used at typical and slow on the extracted core (signoff/pending).

**Flow.** flow/run.sh runs the kit's stock ORFS flow (platform sky130hd) on rtl/ready.sv in build/flow, with the
slow and fast Liberty corners (ss, -40 C, 1.60 V and ff, -40 C, 1.95 V, the fastest cells the kit has, for hold), a
5 % derate in flow/ready.sdc, a 10 ns clock, NUM_CORES 2 and OR_SEED 1. The lowest codes run faster than
100 MHz with fast transistors and passives (109.0 MHz at fc 0 in records/model/fc_transistors.csv); the setup slack
at slow (below) covers that period. The logic uses rising edges only. rst_n is a false path: it only reaches the synchroniser's reset pins. The flow's final netlist
(6_final.v) is the one the benches simulate: retrim/gates.py turns it into build/ready/ready_logic.spice with the
kit's transistor netlists of the cells it uses, junction areas added (the kit's cell netlists have none; 0.29 um of
diffusion either side, as the kit's xschem symbols give). The flow already writes 6_final.v without its tap and fill
cells; the converter would leave out, and list in the file, any cell whose kit netlist holds no device. The whole-circuit benches simulate it without the routing's parasitics. `signoff sim
signoff/retrim_clock.toml flow --corner typical --samples 0` (OpenROAD on the routed database with its extracted
parasitics, one Liberty at a time):

| figure | value |
|---|---|
| setup slack at slow | 6.13 ns |
| hold slack at fast | 0.044 ns |
| setup slack at fast, hold slack at slow | 7.23 ns, 0.67 ns |
| routing DRC, antenna violations | 0, 0 |
| cells (tap and fill cells left out) | 28, of which 6 dfrtp_1 |

These are the flow without port buffers (Layout, "The macro assembled"); with them it gave 5.24 ns, 0.056 ns, 6.93
and 0.66 ns and 29 cells.

**Bench.** benches/ready_tb.sv drives the logic with the recorded clock of each corner (the first ten edges of the
runs in the table above, then the settled period), rst_n released early and late, each with and without a 0.4 ns
runt in the first low phase after the release. It checks that ready rises in the cycle of exactly the eighth edge
after the release (the runt counts as an edge), by 1.5 us for the late release, that every whole cycle after ready
is within 2 % of the settled frequency, that ready never shows X or Z from 20 ns after power-up (every clk edge,
every change and every 1 ns), and that a reset at 2.6 us clears ready within 10 ns and a second release counts
eight edges again. retrim/readytb.py runs the twelve cases on the RTL and on the flow's gate netlist (the kit's
functional cell models, unit delay) in Icarus: `signoff sim signoff/retrim_clock.toml ready_tb --corner typical
--samples 0` gives 45924 checks on each and failures = 0. With tests/faults/ready_sync_bypass.patch applied to a
copy of the tree (`make netlist` rebuilt the flow there), `python3 -m retrim.readytb` gave failures = 48: ready one
edge early in every case, on both netlists.

**Start-up with the logic** (`signoff sim signoff/retrim_clock.toml startup --corner C --samples 0`, mid codes;
supply-on is the start of the 10 ns ramp; rst_n through 1 kohm with a 1 ns edge):

| corner | t_ready_ns, late release | err_after_ready_pct, late / early | ready after early release | err_pct | run time |
|---|---|---|---|---|---|
| typical | 1257.7 | 0.054 / 0.077 | 350.7 ns | 0.063 | 1113 s |
| slow | 1352.8 | 0.027 / 0.030 | 465.0 ns | 0.029 | 1086 s |
| fast | 1167.8 | 0.129 / 0.197 | 249.5 ns | 0.129 | 1222 s |

**The startup deck runs 10 times longer with the logic** (105 s before, 1086 to 1113 s after, one thread at
typical and slow). The kit's cell netlists bring about 300 transistors a copy against about 150 in the analog macro,
and each BSIM4 instance adds its body and contact nodes (879 to 2891 circuit equations for one copy), while the
time points stay the same (3043 over 0.3 us, ngspice rusage). The flow was then set for area (ABC_AREA, a clkbuf_2
tree, a hold margin of 0.02 ns): 382 transistors down to about 300 a copy. The other decks that use clock_bench
(osc, power, supply, the trim bench) carry the same logic, so their run times grow alike: `signoff sim signoff/retrim_clock.toml osc power --corner typical
--samples 0` took 115 s (about 1 min for an osc run before). The same run gives 31.975 MHz, 50.86 % duty and 545 uW
(538 uW without the logic), so the logic draws about 7 uW while it clocks. `signoff sim signoff/retrim_clock.toml
trim --corner fast --samples 0` took 778 s (about 150 s before) and gave f_err_pct +1.73, drift_pct 1.56 and
vdd_dev_pct 0.39 (+1.71, 1.54 and 0.31 in the last whole run without the logic); `signoff sim
signoff/retrim_clock.toml supply --corner typical --samples 0` took 853 s and gave 0.19 %. `make demo` (osc, power and
startup at typical) now takes 20 min and exits 0, with the same figures as the runs above.

**The RTL bench left ready unknown at slow with the early release.** rst_n started at 0, so Icarus saw no falling
edge, and the first clk edge (13.6 ns) came after the release (10.0 ns): the flops were never reset. rst_n now
starts unknown and falls at 1 ps, as a supply ramp with rst_n held low does to level-sensitive resets.

**Icarus hung on a variable declared inside a loop body of an automatic task** (version 13.0); the declarations
moved to the top of the task.

**OpenROAD's STA reports slack in seconds and has no -corner on report_worst_slack**, so flow/report.tcl loads one
Liberty at a time and prints through sta::format_time. The flow's own finish metrics (worst over both corners) agree
within 7 ps: setup 5.134 ns and hold 0.098 ns on the first flow run, 5.134 and 0.105 ns from flow/report.tcl.

**The flow writes the module's ports in an order of its own** (clk, ready, rst_n), so retrim/gates.py takes the
subcircuit's port order from the Makefile and checks it against the module's.

## Open

Every leaf is drawn and the macro is assembled; every row of both models configurations is met on the drawn
macro (README). What the drawing misses of its own budgets:

**tau is 2.43 to 2.44 ns at typical, against 1.5 ns** (`signoff sim signoff/retrim_clock.toml cmc --corner
typical --samples 0`, every leaf drawn and the wires cell in, 2.44 ns; the model bench of the clean-clone run, 2.43
ns). The redrawn core took it from 3.0 ns to 2.34 ns; the drawn
output stage adds about 0.1 ns to the reset path (Start-up and output stage drawn). The comparator's nodes carry 4
to 7 fF of wiring each now, so what remains is the front end's own low gain at the trip (doc/attempts/core-4 to
core-6).

**vint1 and vint2 carry 26.7 and 25.8 fF of the core's wiring, against 20 fF each**, though equal within 1 fF
(Core redrawn); the wires cell adds under 0.5 fF to each.

**The macro is 45 689 um^2 against 40 000** (The macro assembled): rtrim's 202 um sets its width.

**Power is 540 uW at typical against the plan's 450 uW** (the power row of the clean-clone run; 531 uW in an
earlier `signoff sim signoff/retrim_clock.toml power --corner typical --samples 0` during the refit), after the resistor trim's LSB went from 670 to 645 Ohm to recentre the drawn macro at 32 MHz
(Refit on the drawn macro); the specification's limit is 600 uW.

**Not rerun whole on the drawn macro:** `make mismatch200` and `make crossings` (Mismatch; Crossings on the drawn
macro), each stopped beside the clean-clone CI run; both stand in signoff/pending.

**The drawn array's step** is not judged by any row yet: on the drawn core the ctrim bench finds one step below zero
(-0.45 % at ff, 125 C, 1.62 V) and steps up to 0.61 % where C is high (Crossings on the drawn macro).

**The charged start's mean is 0.08 to 0.25 % below the ramped starts', and stays so to 8 us**, cause not yet found (Start-up
and output stage drawn).

**The flat macro's extraction has no contact heads on rtrim's generic_po pieces**, so it runs 2.8 % fast of the
assembled leaves at typical; its row judges the duty (The macro assembled).

## Model

The period model (retrim/model.py) gives each half period as R(tc, T) * (C_eff(fc, T) / a) * rho(T) + tau(T, S)
and the period as the sum of both sides' halves. Its parameters come from block runs that the model bench
(retrim/modelbench.py, bench model) makes at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, on the
extracted core with its real neighbours from benches/rosc_bench.spice, so that the bench's block runs never go
through the instance lines of spice/rosc.spice. The whole macro runs only once, at mid codes and the corner's own
temperature, through benches/clock_bench.spice as in the trim bench, and err_pct is the model's period against it.

| parameter | block run | taken as |
|---|---|---|
| R(tc, T) | rtrim alone fed with the macro's own I_B (from the ramp runs, on a parabola in T), at -40, -5, 27, 75 and 125 C, tc = 0 (every segment high_po) and 31 (every one generic_po), every node of the chain printed | each segment's and each switch's R27, tc1 and tc2 by least squares; R(tc, T) is the sum of the selected ones. It is checked against V(vr) / I at tc = 8, 16 and 24 (r_fit_pct) |
| C_eff / a, each side | the running macro's blocks at fc = 512 at -40, 27 and 125 C (0.8 us, ramps released from 0.4 us on) | I_B over the ramp times the time from release to the static trip, over the trip voltage |
| a, each side | the same at fc = 1023, 27 C, and the array alone (ac at vint = 0.35 V, every code, 27 C) | the array's C(1023) - C(512) over the change of C_eff / a |
| rho, each side | static trip: each side swept with vint forced through 1 ohm and the other side at 0 V, at -40, 27 and 125 C | V_trip over I_B at the trip times R(16, T) |
| tau, sigma, each side | the ramp runs | trip to the other side's release; sigma from tau at fc = 1023 against 512, tau ~ S^-sigma with S = V_trip / t_ramp |
| C(fc) | the array run | C_eff / a moves by (C(fc) - C(512)) / a |
| jitter | the jitter bench's circuit and .noise analyses (benches/jitter.sp, on the schematic leaves, as the jitter row) at the corner | its noise charge over a ramp and the comparator's noise referred to vint, on the model's own C_eff, charging current and slope |

Between -40, 27 and 125 C, C_eff / a, rho and tau follow the parabola through the three runs. The model takes rho
and tau at tc = 16 for every tc code, so a tc code's change of I_B reaches the period through R alone.

Model against transistors at mid codes (`make model-records`: the model bench at typical, slow and fast with vdd at
1.8 V and each corner's temperature, on the extracted core of doc/attempts/core-6 with the 24-unit base and R's
LSB 670 Ohm):

| corner | f transistors MHz | f model MHz | err_pct | R kohm | C_eff fF (side 1 / 2) | a | rho | V_trip V | tau ns (side 1 / 2) | sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 31.935 | 31.951 | 0.053 | 20.84 | 907.4 / 896.9 | 1.025 / 1.026 | 0.690 | 0.646 | 2.92 / 3.08 | 0.16 / 0.16 |
| slow | 22.271 | 22.279 | 0.032 | 22.89 | 1148.2 / 1136.8 | 1.026 / 1.027 | 0.748 | 0.699 | 3.32 / 3.48 | 0.17 / 0.17 |
| fast | 46.045 | 46.070 | 0.055 | 19.39 | 708.4 / 698.3 | 1.022 / 1.023 | 0.611 | 0.579 | 2.63 / 2.78 | 0.14 / 0.13 |

The model reads fast of the transistors at every corner. The resistor's segment model meets V(vr) / I within 0.002,
0.003 and 0.022 % (r_fit_pct). The model's period jitter is 15.0, 16.8 and 14.3 ps at typical, slow and fast (the
same runs). The previous cut's table (tau 3.7 to 4.8 ns, err_pct 0.05 to 0.12 %) is in this file's history.

A run takes about 6.5 minutes of one core a corner (three corners at once on this machine): 2.3 minutes for the four
ramp runs, 2.6 for the six static-trip sweeps, half a minute for the whole macro and 1.3 for the jitter deck, whose
trip sweep steps gmin at each of its 701 points; the resistor and array runs take seconds.

The planted fault tests/faults/fc_bus_swap.patch swaps fc8 and fc9 at the second array's instance in
spice/rosc.spice. Applied by hand to a copy of the project, `signoff sim signoff/retrim_clock.toml model --corner
typical --samples 0` gave err_pct 16.3 % (transistors 37.17 MHz, model 31.96 MHz); `signoff run --only faults`
was not used, as it runs every fault of the configuration at every corner.

At mid codes and the block runs' temperatures, the model's ramp and delay are those of the block runs, so err_pct
there checks the wiring of the whole macro against the blocks' and I_B of the running ramp against the static trip's.
Away from those points the model predicts: R(tc, T) from the segments, the parabola in T, and the array with a and
sigma in fc.

**Long records.** `make model-records` runs the model bench at typical, slow and fast with vdd at 1.8 V
(records/model.toml, whose bench model_ends adds the whole macro at fc = 0, 64, 128, 256, 384 and 1023 at 27 C and
tc 16; about 11 minutes on three cores) and writes records/model: each corner's parameters (CORNER.json) and the
tables trim.csv, f_temp.csv, fc_transfer.csv, tc_span.csv, all of the model, and fc_transistors.csv, the
transistors at those codes against the model:

| fc | typical: transistors / model MHz | slow | fast |
|---|---|---|---|
| 0 | 70.91 / 81.97 | 57.20 / 64.32 | 90.29 / 105.65 |
| 64 | 67.15 / 68.16 | 50.94 / 51.67 | 89.60 / 90.92 |
| 128 | 57.91 / 58.48 | 42.91 / 43.31 | 79.09 / 79.94 |
| 256 | 45.56 / 45.70 | 32.74 / 32.84 | 64.32 / 64.53 |
| 384 | 37.567 / 37.573 | 26.495 / 26.501 | 54.185 / 54.231 |
| 1023 | 20.065 / 20.071 | 13.601 / 13.605 | 30.385 / 30.397 |

The clock runs at every code now, and the transistors' transfer falls monotonically through these codes. From
fc = 384 up the model holds within 0.09 %; at fc = 128 it reads 1 % fast, at 64 1.5 % and at 0 11 to 15 %: at
the lowest codes the ramp (about 2 ns at fc = 0) overruns the trip by far during tau (3 ns), vint rises toward the
supply and the charging source leaves saturation, so every half period there is longer than the model's straight
line in C. The model's own transfer is monotonic with steps of 0.07 to 0.36 % (typical), 0.07 to 0.43 % (slow) and
0.06 to 0.30 % (fast); the transistors' steps at the lowest codes are smaller, as their transfer is flatter there.

The procedure's codes on the model's dies (records/model/trim.csv, constants of doc/attempts/trim-4): typical fc 514,
tc 6, -0.37 % and 1.08 % of drift; slow fc 271, tc 1, +0.64 % and 1.93 %; fast fc 960, tc 14, -0.64 % and 1.24 %.
The best codes by exhaustive search in the model reach -0.05 / 1.02 % (typical, fc 511, tc 5), -0.03 / 1.81 %
(slow, fc 275, tc 0) and +0.02 / 0.92 % (fast, fc 948, tc 18): in the model the slow die's TC lies just past the
resistor trim's span. The tc span at fc = 512 runs from +53 to -252 ppm/K at typical (tc 0 to 31). Of the seven
model-made dies of tests/test_trim.py four meet both limits; slow, ss-like with R and C low, and ff-like with R and
C high stay listed misses (tests/cases/trim_model_misses.txt).

**The array's capacitance table came back as one row.** wrdata of a vector in the const plot wrote a single line.
The deck echoes each code's capacitance and the bench reads them from the log, refusing a table with a code
missing.

**At fast a printed line of the resistor run was broken by a note of ngspice.** "Starting dynamic gmin stepping"
arrived on stderr in the middle of a line on stdout, which were one file. stdout and stderr go to files of their
own, and a garbled line is refused.

## Mismatch

**200 samples** (not rerun on the drawn macro: a run beside the clean-clone CI run was stopped after 24 of its 200
samples, to keep the machine to that run; the figures below are of the core before doc/attempts/core-6, and the
drawn macro's own are the mismatch row's 0.74 % over 30 samples and the contribution table below). `make mismatch200` (`signoff sim signoff/retrim_clock.toml osc --corner typical --samples 200 -j 2
--out build/mismatch200`; extracted core, schematic startup, rtrim, ctrim and outbuf; tt, 1.8 V, 27 C, mid codes;
seeds 1 to 200; about 55 minutes on two cores): f at mid codes has mean 31.964 MHz, least 31.369 and greatest 32.869 MHz,
and sigma/mean 0.790 % (0.72 to 0.88 % at 95 % confidence, from the chi-square of 199 degrees of freedom). Its first
30 samples give 0.976 %, the 30-sample row's 0.98 %, so the row's figure is a high draw of the same spread. Duty
ranges from 50.01 to 51.73 %.

**Contribution table.** `make mismatch_table` (`signoff sim records/mismatch.toml mismatch_table --corner typical
--samples 0 --out build/mismatch-table`; 171 runs of 1 us on five cores, 53 minutes beside the model records' three)
runs retrim/mismatch.py on the netlist that signoff hands to a command bench: the drawn macro, every leaf as its
extraction (rtrim with its contact heads), the wires cell and the READY logic. For each device it steps one
perturbation on a copy of that netlist (benches/mismatch.spice is the fixed part: the macro at fc 512, tc 16, from a
10 ns supply ramp) and takes f over 0.5 to 1.0 us against the unperturbed run (32.297 MHz):

- a MOSFET: one sigma of VT added to delvto, the term where the kit draws its mismatch, through a copy of the kit's
  subcircuit (MODEL_mm, with an instance parameter dvt); sigma is the kit's sw_mm_vth0 of the model over sqrt(w l)
  (for nfet_01v8 times its geometry factor, as models_fet.spice draws it). An extracted device's fingers share its
  terminals and shift together as one unit, by the whole device's sigma;
- a poly resistor: one sigma of R in ohms in series (res_high_po: its head and body drawn apart; res_generic_po:
  0.12 over sqrt(w l), each drawn piece of rtrim on its own);
- the MIM units: one sigma of the charge on vint added as a capacitor (a 1 x 1 um unit is 2.645 fF with 0.41 %
  sigma, area term only; the base and the on bits count once, the off bits' series pairs by their share).

A device of ctrim, which rosc.spice places twice, moves both copies alike, and its shift is divided by sqrt(2). The
kit's diodes on the code inputs draw no mismatch, and 12 dummy transistors of the extractions (every terminal on one
net) are left out. The table adds the groups in quadrature (tests/test_mismatch.py checks the sums, sigmas and
netlist edits):

| group | devices | sigma/mean of f, % | share of variance | largest device, % |
|---|---|---|---|---|
| clamps RL and their replicas | 6 | 0.429 | 27.1 % | cmc.XMDR2 -0.332 |
| copy into R, Mp1m | 1 | 0.317 | 14.8 % | bias.XMp1m -0.317 |
| detectors MD and loads ML | 4 | 0.309 | 14.1 % | cmc.XMD2 +0.223 |
| copy into R, cascode Mp1c | 1 | 0.301 | 13.4 % | bias.XMp1c -0.301 |
| VGS unit MN1 (bias) | 1 | 0.284 | 11.9 % | bias.XMN1 +0.284 |
| VGS units MN3, MN4 | 2 | 0.228 | 7.6 % | cmc.XMN3 -0.162 |
| resistor segments (rtrim) | 42 | 0.173 | 4.4 % | rtrim.X116 -0.047 |
| integrator sources MP1 (I_B copies) | 2 | 0.133 | 2.6 % | int2.XMP1 +0.116 |
| output stage and reset logic | 22 | 0.083 | 1.0 % | outbuf.X16 +0.052 |
| comparator references b*I_B (MR, MRC) | 4 | 0.078 | 0.9 % | cmc.XMR1 -0.059 |
| first inverters and latch | 28 | 0.077 | 0.9 % | cmc.XMI1n -0.048 |
| bias mirror: copy into x, vbp and vbpc diodes, loop devices | 10 | 0.075 | 0.8 % | bias.XMp3 -0.044 |
| integrator cascodes MP2 | 2 | 0.047 | 0.3 % | int2.XMP2 +0.046 |
| start-up | 12 | 0.035 | 0.2 % | startup.X6 -0.027 |
| integrator reset switches | 2 | 0.020 | 0.1 % | int1.XMN1 -0.020 |
| integrator MIM (base and ctrim units) | 2 | 0.020 | 0.1 % | vint1 MIM -0.019 |
| rtrim switches and inverters | 20 | 0.015 | 0.0 % | rtrim.X51 +0.013 |
| ctrim switches | 10 | 0.005 | 0.0 % | ctrim.X155 -0.004 |
| all, in quadrature | 171 | 0.824 | 100 % | |

The sum, 0.82 %, is of the drawn macro at 32.3 MHz. On the core of doc/attempts/core-6 with schematic leaves (139
runs, 31.977 MHz) it was 0.85 %: the comparator's clamps, replicas and detectors 0.455 and 0.358 %, the first
inverters and latch 0.261 %, the copy into R 0.304 and 0.264 %, MN1 0.249 %, the resistor segments 0.094 %. Between
the two runs the first inverters and latch fell from 0.26 to 0.08 % (the comparator redrawn as one cluster) and the
resistor rose from 0.09 to 0.17 % (42 drawn generic_po pieces, each with its heads' own draw, against ten schematic
segments); neither change was traced further. The table assumes that f moves linearly with each device's mismatch, that
the devices draw apart (no gradients), one sigma per device from the kit's coefficients, and mid codes at typical
only. Linearity was checked on the first bench below only: at minus one sigma of gate voltage (`--only` the six
largest devices, `--scale -1`, from a scratch configuration) the shifts were Mp1m 0.460, Mp1c 0.297, MN1 0.233, int1
MP1 0.154, MDR1 0.337 and MD2 0.246 %, against 0.435, 0.296, 0.263, 0.186, 0.337 and 0.263 % at plus one sigma.

What the table says of the design: the comparator's front end (the clamps' replicas MDR against the detectors MD,
lvt devices of 2/0.15 and 4/0.15) makes 41 % of the variance; the copy into R 28 % (Mp1m, and its cascode Mp1c,
probably through Mp1m's VSD, which sits about 0.07 V above VDSAT); the VGS units 20 %; the resistor pieces 4 %; the
integrator sources and cascodes 3 %; the rest, the latch, logic, switches, start-up and MIM units, 4 %. Larger MD
and MDR, and a longer Mp1m, are the levers; the circuit was not changed here.

**A DC source in series with the gate overstated the lvt devices.** The table's first bench shifted each MOSFET by a
source of one sigma in series with its gate, and summed to 0.95 %, above the 200 samples' interval (same command,
at commit d7d5fc6). In the kit's models a shift of delvto moves the drain current less than a gate shift of the same
size for the lvt devices: 300 samples of single devices with the kit's tt_mm library (scratch deck in build/, op at
two gate voltages 1 mV apart, gate-referred shift = current shift over gm) gave 1.22, 1.36 and 1.44 mV for
pfet_01v8_lvt 15/3 at VSG 0.9, 0.7 and 0.6 V against 1.62 mV from the coefficient, 8.97 mV against 9.96 mV for
nfet_01v8_lvt 2/0.15 and 2.16 mV against 2.18 mV for nfet_01v8 3/1 at 0.75 V. The bench now adds the shift to
delvto itself: Mp1m moved from 0.435 to 0.304 %, MDR1 from 0.337 to 0.324 %, MN1 from 0.263 to 0.249 %.

**The table's CSV split its group names.** Group titles hold commas, and devices.csv was written by joining fields
with commas; it is written with Python's csv module now.

**The whole CI run takes 70 minutes with the READY logic in every whole-circuit deck** (.ci/run on a clean clone,
8 cores of this machine: crossings 798 s, retrim_clock 3284 s, rosc_core 38 s; 12 minutes before the logic was
added). The startup deck, three whole-circuit copies each with the logic's kit transistors, is the longest run
(about 20 minutes a corner under the run's load), and the trim bench at the crossings and the 30 mismatch samples
of the osc bench follow. Not fixed yet: the logic keeps six reset flops, and the startup deck its three copies.

## Run time

**Where the time goes.** Each whole-circuit deck simulates the macro with the READY logic's kit transistors, and
the 0.1 ns step cap sets almost all of its time points; the devices' evaluation is about 70 % of a run. Runs of
`signoff sim signoff/retrim_clock.toml BENCH --corner typical --samples 0` (one thread each, with 3 to 9 other
simulations on the 8 cores; the trim bench refuses the typical die after its three mid-code runs):

| bench | copies and length | runs in the retrim_clock configuration | before | after | peak memory, before / after |
|---|---|---|---|---|---|
| startup | 3 x 4 us | 3 corners | 1366 s | 1182 s | 2.44 / 0.90 GB |
| supply | 3 x 2.5 us, now 2.0 us | 3 corners | 925 s | 532 s | 1.87 / 0.89 GB |
| osc | 1 x 2.5 us, now 2.0 us | 3 corners and 30 mismatch samples | about 200 s | about 132 s | 0.63 / 0.31 GB |
| power | 1 x 2.5 us, now 2.0 us | typical | about 200 s | about 132 s | |
| trim | 3 x 2 us (typical, slow), 9 x 2 us (fast) | 3 corners | 278 s (typical) | 281 s (typical), 866 s (fast) | |
| model | blocks, 1 x 2 us whole macro | 3 corners, and 3 more for the fc_bus_swap fault | 509 s | 537 s | 0.31 / 0.31 GB |
| bias, bias_loop, jitter, ctrim, integ, cmc, ready_tb, flow | | 3 corners (ready_tb, flow once) | 310 s of CPU together | | |

osc and power were run together (`osc power`, both at once: 203 s, user 399 s before; 144 s, user 264 s after);
the small benches together with `-j 2` (182 s). The trim and model reruns after the change ran under twice the
load of the runs before it; side by side, at the same time, the trim bench's mid deck took 283 s before and 234 s
after, and the osc deck 206 s and 173 s (doc/attempts/speed-1).

**What signoff runs in parallel.** `signoff run` and `signoff sim` take `-j CORES`; `signoff help` gives no default,
and `signoff sim ... osc power` without it ran both at once. The configuration holds no setting for it: a deck bench
runs once a corner (and once a sample for the mismatch row), a command bench once a corner, and each [[fault]]
rebuilds a patched copy and reruns its row at every corner; a bench's `minutes` is only its time-out. A run is one
ngspice process on one thread (signoff's .spiceinit sets num_threads=1); a deck's copies share that process, and the
30 mismatch samples are 30 runs. Summed over the retrim_clock configuration, the runs above come to about 20000 CPU
seconds before (startup 4100, supply 2800, osc 6600 of which mismatch 6000, model 3100 with the fault's, trim 1600,
the rest 1800), against 26300 core-seconds in the 3284 s that .ci/run took on 8 cores: three quarters of the cores
busy, if its runs took as long as these. crossings adds about 2700 (four trim runs, one bias run) and ran after it.

**Changes, each measured at typical with figures before and after** (doc/attempts/speed-1 to speed-4):
- `.options klu` and a save list in the osc, power, supply and startup decks and in the trim bench's deck (which the
  model bench's whole-macro run shares). KLU is not ngspice's default here (the logs said "Using SPARSE 1.3").
  In the osc deck and the trim bench's mid-code runs the time points and clk are the same to 5 nV; elsewhere the
  solvers part at round-off and f moves by up to 0.01 % (supply dev_pct 0.18619 to 0.19454, startup err_pct
  0.063412 to 0.063393, the trim bench's fc = 0 run 71 ppm), which is how far these decks agree with themselves. 13 to 27 % of run time, and 1.0 to 1.5 GB of memory a three-copy run.
- osc, power and supply ran 2.0 us and measured over 0.5 to 2.0 us (0.8 us since; Shorter runs, below), the same 48 periods as over 1.0 to 2.5 us: at
  typical, slow and fast the clock is settled to 9 ppm by 0.5 us. osc 31.974654 to 31.974656 MHz, duty 50.862778 to
  50.862781 %, power 545.2819 to 545.2825 uW, supply dev_pct 0.18619 to 0.18813 (0.19454 with klu alone).
- `make check` starts the three configurations at once (retrim_clock on nproc cores, crossings and rosc_core on
  two each), so the crossings runs use cores that would otherwise idle.

Not taken: a longer step (0.2 ns moves f by -0.044 %), bypass (-0.018 %, no faster), a shorter lead-in in the trim
bench (its fc = 0 run moves by 372 ppm), and KLU in the model bench's block deck, the core alone, where it was
slower (316 s against 284 s side by side). The 0.1 ns cap itself leaves f about 0.05 % below a 0.025 ns run; trtol =
1 with a 0.5 ns cap lands 0.02 % above it with 28 % fewer iterations, but raises every frequency figure by about
0.07 % and needs the trim constants refitted; on the startup deck it was no faster (915 s against 858 s side by
side) (doc/attempts/speed-2).

**Estimate.** The same sum after the changes is about 15400 CPU seconds for retrim_clock (startup 3500, supply 1600,
osc 4400, model 2900, trim 1300, the rest 1700) and 2300 for crossings. At the three quarters of 8 cores that the
last CI run kept busy that is about 50 minutes for the whole `make check` with its build and tests, and 38 minutes
if every core were busy throughout: over the 30 minutes that CI aims at, down from 70. Not measured: no whole `make
check` was run. The mismatch row's 30 osc runs (4000 CPU seconds) and the three startup runs (3500) remain the
largest parts. The run times move with the machine's load (one osc run took 78 s to 132 s after the change; `signoff
sim signoff/retrim_clock.toml osc --corner typical --samples 2 -j 1` made three runs in 235 s), so the estimate is
good to about a third.

**Measured.** `.ci/run` on a clean clone with an empty HOME, after doc/attempts/core-6 and trim-4, took 45 minutes
from the clone to its end on 8 cores of this machine: `make check` ran retrim_clock in 2611 s on 8 cores, crossings
in 1654 s and rosc_core in 97 s on two cores each, all at once (70 minutes and 3284, 798 and 38 s one after another
before). Still over the 30 minutes that CI then aimed at (then listed: ready-sim-time, since removed; see Green below).

**On the drawn macro.** With every leaf drawn and extracted, eight configurations and `make demo` first, .ci/run took
109 minutes on 8 cores of this machine and failed (`make demo` about 3 minutes; then, all at once, retrim_clock 6238
s, crossings 3283 s, macro 1028 s, ctrim 348 s, rosc_core 209 s, outbuf 117 s, rtrim 12 s, startup 10 s). It ran
beside niced runs of `make crossings` and `make mismatch200`, and the kernel's out-of-memory killer took three of
its ngspice runs (supply at fast, startup at typical and slow, 1.4 GB each): those rows gave no value. Its fault
dead_injector was no longer caught (see Leaf schematics). No run goes beside CI's since. Where it
went, from the run folders' times: the startup bench at fast 41 minutes under that load (its time-out was 45; now 60),
the trim bench 28 minutes a corner and the model bench 21 minutes a corner, each one ngspice process running its
copies in turn, and the model bench again at each corner for the fault fc_bus_swap, two at a time, after everything
else. Three changes, each with figures the same to every printed digit at typical (`signoff sim
signoff/retrim_clock.toml model trim --corner typical --samples 0`: err_pct 0.0615, f_err_pct -0.156259, drift_pct
1.1044, vdd_dev_pct 0.173053, as in the clean-clone run):
- the model bench's block runs (four ramps, the trips at each of three temperatures) are an ngspice process each,
  three at a time, beside its whole-macro run; the trim bench's three mid-code runs, then its six runs at the
  procedure's codes, likewise three at a time (one thread each). All at once, the two benches together took 4 min
  44 s at typical, against 28 and 21 minutes a corner in the loaded run; but in the next clean-clone run five trim
  benches (three corners, two crossings) held 15 whole-macro runs of 0.46 GB each beside the startup and supply
  decks (1.37 GB each), 15.5 GB in all before their six-run step, and that run was stopped before it could reach
  the machine's 23 GB; three at a time bounds a bench's share. In the clean-clone run after it (nothing beside it,
  memory at most 16.0 GB by a 20 s sampling of `free`), crossings took 2520 s (3283 s before) and macro 1838 s, but
  the startup decks at typical and slow were still running after 48 minutes, under a 60-minute time-out: the three
  4 us copies of the startup deck are now the longest part of CI. They ended at 49 to 50 minutes (typical: err_pct
  0.127, ready at 1240.6 ns; slow: 0.076, 1358.6 ns), but the supply decks at all three corners reached their
  30-minute time-out and gave no value; their time-out is 60 minutes now, as the startup deck's, not yet shown by a
  clean-clone run.
- the model bench gives the model's jitter only for the records (`make model-records`); the jitter row has its own
  bench, and the model row never read it (about 7 minutes a run).
- `make demo` runs osc and power (a few minutes) and plots clk from supply-on, not the startup bench, which make
  check runs at every corner.

**Copies apart.** The supply decks' time-out had a cause beyond the load: copies in one deck share one time axis,
so each copy steps at every other copy's edges, and three copies of the macro cost far more than three runs of one.
At typical with nothing else on the machine, the three-copy startup deck took 24 min 13 s on one core, and the
three-copy supply deck had run 13 minutes of CPU, unfinished, when it was stopped; one copy's 2 us osc run takes
2 min 40 s. The supply and startup benches are now command benches (retrim/copies.py): each copy is a deck and an
ngspice process of its own, the three at once, with the same sources, codes, probes, step cap and windows, and
retrim/post.py reads each copy's file on its own time points. `signoff sim signoff/retrim_clock.toml supply
--corner typical --samples 0`: 2 min 14 s (CPU 6 min 17 s), f 32.245 / 32.294 / 32.310 MHz at 1.62 / 1.8 / 1.98 V,
dev_pct 0.149; `... startup ...`: 4 min 5 s (CPU 11 min 47 s), err_pct 0.117 (0.127 in one deck, ci run of
c27e291), ready at 1239.9 ns (1240.6), first edge 114.8 ns (114.9), charged start 32.221 MHz (32.226). The
figures move by the time points alone, as between the solvers above (doc/attempts/speed-5).

**The first clean-clone run with the copies apart** (.ci/run, empty HOME, nothing beside it) took 78 minutes
(4668 s) and failed on one row: retrim_clock passed in 4089 s with every row met at every corner (faults included),
crossings in 2958 s, the leaves' configurations in 8 to 581 s, but macro_duty at typical and slow reached the flat
macro's 20-minute time-out. Those two runs started 4 minutes in, at the peak of the load (load average 35, about 30
ngspice runs on the 8 cores at about 22 % of a core each, memory at most 16.2 GB); the fast run, started later, took
17 minutes, and the same run alone takes 2 min 44 s (`signoff sim signoff/macro.toml macro_clock --corner typical`,
duty 50.436 %). Runs under that load took 4 to 11 times their time alone: startup 29 minutes at typical and slow
(time-out 30), supply 16 to 17, trim 30 a corner. The time-outs of macro_clock, startup and supply are 60 minutes
now; the rows and the runs are unchanged.

**Green.** The next .ci/run on a clean clone (commit 5fe50da, nothing beside it) took 69 minutes (4144 s) and
every configuration ended SIGNOFF PASS: retrim_clock 3908 s, crossings 2802 s, macro 2214 s (macro_clock 22 and 23
minutes at slow and typical), ctrim 570 s, rosc_core 302 s, outbuf 104 s, rtrim 9 s, startup 7 s; memory at most
16.2 GB, load average at most 33. That is within the 75 minutes aimed at, by 6 minutes; the last 8 minutes of
retrim_clock are its faults, run after every row with at most four ngspice runs at once.

**Figures repeat to about 1e-4 between clean-clone runs of the same source.** The two runs above, with the same
benches and codes, gave the trim crossing at ff with R and C high -0.324 and -0.318 %, supply at fast 0.178 and
0.184 %, startup at fast 0.114 and 0.115 %; at typical trim, drift and supply_trimmed agree to every printed digit.
Magic lists the same capacitors of an extraction in another order from run to run (rtrim, the wires cell: the same
lines once sorted), so ngspice orders its matrix otherwise and the runs part at round-off, as between the solvers
in the changes above.

**A slower machine.** .ci/run on a clean clone of dd67ea6 (empty HOME, nothing beside it, 8 cores of another
machine) took 165 minutes and failed on time-outs alone: two of the mismatch row's 30 osc samples at typical (20
minutes; they started at the peak of the load) and the crossings' bias run at ff, 125 C, 1.62 V (20 minutes, in its
restart transient). The jitter stretch rows ran out as well. Every other row was met at every corner, the faults
failed as planted, and the other six configurations passed; the trim runs took 57 to 59 minutes of their 60 and the
ctrim array at slow 9.8 of its 10. On that machine `signoff sim signoff/macro.toml macro_clock --corner typical`
alone took 10 min 26 s against 2 min 44 s above, with the same duty (50.436 %): its cores run ngspice about 3.8
times slower. Every configuration in signoff/ now sets patience = 3, which triples each time-out; the rows, benches
and runs are unchanged.

**Shorter runs.** With patience = 3, the .ci/run of 93bb87c did not end within CI's 120 minutes on that machine:
macro took 4265 s, and crossings and retrim_clock were still running. From the run folders' times of the clean-clone
run above (each run's share of the 8 cores while it ran), its rows came to about 60 000 core-seconds before
retrim_clock's faults: osc 13 800 (most of it the 30 mismatch samples), crossings' trim 12 100, trim 9 000, startup
7 600, model 5 700, supply 4 000, jitter 2 500, macro_clock 2 100, the rest 3 700. A whole-macro run's time follows
its length, as the 0.1 ns cap sets its time points. Changes:
- osc, power and supply run 0.8 us and measure over 0.4 to 0.8 us (12.8 periods at 32 MHz). The trim bench runs
  0.8 us and measures over the same window, for the procedure's inputs and its checks alike, and so does the model
  bench's whole-macro run; the model bench's block ramps run 0.8 us and are measured from 0.4 us.
- macro_clock stops at 2 us instead of 3: its last measured edge (rise 35) comes at 1.62 us at slow.
- .ci/run builds what both of the README's commands need, then runs make demo beside make check.

Checked on that clean-clone run's own records, f over the new window against the old one of the same record: over
the 105 records of osc (three corners and 30 samples), supply and the seven trim benches, f moves by at most 197 ppm
(rms 63 ppm), with both signs and no trend with corner or code: the scatter of single periods on the 0.1 ns steps,
not settling (over 0.5 to 1.0 us at most 124 ppm, rms 43; over 0.3 to 0.7 us 352 ppm). The trim procedure picks the
same codes at all seven trim corners; the mismatch sigma/mean over the 30 samples is 0.7346 % against 0.7354 %;
power 540.143 against 540.163 uW. The model, rebuilt from that run's block files with its ramps measured over 0.4 to
0.8 us, gives f within 30 ppm of the 0.6 to 1.2 us ramps at each corner. Then run with the change (`signoff sim
signoff/retrim_clock.toml BENCH --corner typical --samples 0`, five benches at once, against the clean-clone run):
osc 32.2968 MHz (32.2935), duty 50.451 % (50.462), power 540.14 uW (540.16), supply dev_pct 0.1585 (0.1488), trim
f_err_pct -0.154 (-0.156) with the same codes (fc 521, tc 14), drift_pct 1.102, vdd_dev_pct 0.174, model err_pct
0.050 (0.061); `signoff sim signoff/macro.toml macro_clock --corner slow` gave the same edges to the printed digit
(0.75238 and 1.6183 us) and duty 50.456 %. A 1 us osc run at typical took 203 s alone on that machine. Not taken:
trtol = 1 with a 0.5 ns cap (148 s against 203 s, f 0.127 % higher, doc/attempts/speed-2), and itl2 = 500 in the
model bench's trip sweeps, whose dc points converge by gmin stepping at nearly every point (244 to 252 of 252): it
was slower.

**The last rows.** The clean-clone .ci/run of those changes (d704880) started make check after about 5 minutes; the
configurations other than retrim_clock ended SIGNOFF PASS (crossings 4657 s, macro 3325 s, ctrim 1363 s, rosc_core
957 s, outbuf 227 s, rtrim 28 s, startup 19 s), and retrim_clock's rows, read from its run folders, were met where they
gave a figure: trim -0.154 / +0.144 / -0.135 % (typical, slow, fast), drift 1.10 / 1.06 / 0.91 %, supply 0.159 /
0.164 / 0.188 %, startup 0.117 / 0.047 / 0.117 %, ready 1239.9 / 1358.5 / 1170.8 ns, model 0.050 / 0.0073 / 0.101 %.
At fast the procedure chose fc 948 instead of 947 (mid125 74 ppm lower than in the run before), hence -0.135 against
-0.053 %. Its last rows were the jitter bench's, 15:27 to 15:57 at fast: the dc sweep of the static trip, 351 points
of 2 mV, each converging by gmin stepping in about 5 s. Its faults started 98 minutes after the run's start, and the
bias runs of dead_injector were still going 15 minutes later, when the run was stopped: it would not have ended within
120 minutes. Changes:
- the jitter bench finds the trip with a 10 mV sweep over 0.3 to 1.0 V and places it with a 1 mV sweep over 20 mV
  around that crossing (92 points). `signoff sim signoff/retrim_clock.toml jitter --corner typical,slow,fast
  --samples 0`: 12 minutes a corner, with the model bench at three corners beside it; the trip at fast 0.5926350 V against 0.5926303 V from the
  2 mV sweep of that run; period_ps 13.477 / 14.22 / 13.417, as in the README to its digits.
- the model bench runs its seven block runs at once (about 0.39 GB each), as it is among the last rows and in the
  fault fc_bus_swap, when most cores are idle.
- the bias bench is a command bench (retrim/biasbench.py): each of the four ramps of benches/bias.sp, which stays the
  one deck of the circuit and its cases, runs as a deck and an ngspice process of its own, the four at once, on the
  cells that the deck bench took. In that run the deck took 15 to 20 minutes a corner at the end of the rows, and the
  fault dead_injector runs it again at every corner. `signoff sim signoff/retrim_clock.toml bias --corner typical
  --samples 0`, beside a clean-clone make check: 7 min 55 s, its longest case (the restart) 466 s; t_start_ns 108.29
  (109.93 from the deck in that run), inject_pct 8.3524e-05 (the same), ib_ua 47.784 (the same); `signoff sim
  signoff/crossings.toml bias --corner ff_hot_low_supply`: t_start_ns 149.53 (149.36), inject_pct 0.047944 (the
  same); at slow and fast (`--corner slow,fast`) t_start_ns 154.91 and 96.71 (155.74 and 93.30), inject_pct and
  ib_ua the same. The start times move by up to 3.4 ns with the time points, as each case now steps on its own.

Not taken: the model bench's trip sweeps from 0.48 V instead of 0.4 V (fewer points on the same grid): at fast, side
2's latch input then fell twice over the sweep, as the dc solution at the first point took the latch's other state.

