# Design notes

Failures met while designing, each with its cause and fix, and the records that the plan asks to keep. Figures
name the run that made them.

## Records

**TC sweep.** f at -40, 27 and 125 C for tc = 0, 16 and 31, at typical (tt), fc = 512, 1.8 V, from
`make tcsweep` (python3 -m retrim.tcsweep, one ngspice process, 2 us a run, f over 1 to 2 us):

| tc | f(-40 C) MHz | f(27 C) MHz | f(125 C) MHz | (f125/f-40 - 1) / 165 K, ppm/K |
|---|---|---|---|---|
| 0 | 31.4133 | 32.0289 | 32.1795 | +148 |
| 16 | 31.7641 | 32.0287 | 31.7159 | -9 |
| 31 | 32.1108 | 32.0280 | 31.3002 | -153 |

The span brackets zero with about 150 ppm/K to spare on each side. The first sweep of the transistor circuit (VGS
unit 4/1, reference I_B/4) gave -71 to -345 ppm/K and did not; docs/attempts/tc-bracket-*.md record the four
rounds of changes (VGS unit 3/2, reference I_B/8 with a 160 kOhm clamp, detector load I_B/2). The curve is an
inverted parabola: at tc = 16 the frequency is 0.8 % low at -40 C and 1.0 % low at 125 C.

**Frequency trim ratios.** `signoff sim signoff/retrim_clock.toml ctrim --corner typical,slow,fast` (make ctrim
CORNER=...), the whole integrator node with an MN3 load, every code 0 to 1023:

| corner (cap) | C(512) fF | C(0)/C(512) | C(1023)/C(512) | largest step % | smallest step % |
|---|---|---|---|---|---|
| typical (typical) | 939.1 | 0.3420 | 1.6567 | 0.419 | 0.067 |
| slow (high) | 1196.4 | 0.3131 | 1.6852 | 0.468 | 0.071 |
| fast (low) | 729.1 | 0.3807 | 1.6185 | 0.468 | 0.058 |

The array is monotonic and its step stays under 0.5 % at all three. The ratios move with the cap corner more than a
ratiometric array should, because about 45 % of C(0) is not MIM capacitance (switch overlap and junctions, the
charging cascode, the reset switch, MN3's gate). At fast, C(1023)/C(512) = 1.62 is short of the 1.64 that the range
budget asks for.

**Run time.** One osc run (2.5 us, 0.1 ns step cap, one thread) takes 51 s of wall time under
`signoff sim signoff/retrim_clock.toml osc --corner typical --samples 0`, on this machine with other runs going.

**Trim constants.** retrim/trim.py's design constants come from typical runs: n0 = 266 LSBs from the ctrim ratios
above (n0 / (n0 + 512) = 0.342); alpha_step = 10.8 ppm/K a code from rtrim's TC span (336 ppm/K over 31 codes);
beta = 1.6e-6 /K^2 from the curvature of the tc = 16 sweep above; tau27 = 2.4 ns from the cmc bench (2.3 ns with an
ideal 50 uA bias, and I_B is 41 uA in the macro). gamma = 1.5e-3 /K, tau's TC, is an estimate that no bench
measures yet.

## Frequency trim and integrator

The figures in this section come from the ctrim and integ benches (benches/ctrim.sp, benches/integ.sp), run with
`ngspice -b` at tt, 27 C, 1.8 V on scratch copies of the cells while they were being sized.

**Low-bit switches gave uneven off residuals.** Switch width was first scaled with each bit's capacitance, with a
longer L on the low bits to keep R_on*C equal. A minimum switch leaves about 0.4 fF of gate overlap that does not
scale with the bit, so the steps at low codes came out at 0.6 to 0.7 %. Bits 0 to 2 now use minimum switches and
bits 3 to 9 single-finger binary widths from 0.84 um, so that the off residual stays about 9 % of each bit.

**A series pair for the LSB left a floating node.** With the switch at the bottom of the two series units, their
middle node had no DC path and the matrix was singular. A leaker on that node added 0.4 fF to the off path and
made bit 0 worth 0.8 fF instead of 1.2 fF. The switch now shorts the lower unit of the pair, so the step is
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
at 3/2, where the smaller reference helps the TC (docs/attempts/tc-bracket-4-signoff-settings.md).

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
spread of the period's TC; docs/attempts/core-*.md record the three rounds. Sizes now, against the first cut:

| part | first cut | now | why |
|---|---|---|---|
| VGS unit MN1, MN3, MN4 | 3/2 | 3/1 | VGS1 0.94 V at ff, 125 C, 1.62 V (1.17 V before); less R-corner spread of the TC |
| I_B copies (copy into R, into x, vbp diode, integrator sources) | 40/1 nf 4 | 30/3 nf 2, cascodes 30/0.5 | 0.4 % of period sigma from the copy into R (about 1.7 % before) |
| vbp diode Mp3 | unit | half a unit (I_B/2) | power |
| vbpc diode Mbc | 1.6/1 | 1.6/1.5 | copies' VSD about VDSAT + 0.07 V |
| compensation on x | 3 x 20/20 MOS | Rz 2 kOhm in series with 6 x 20/20 MOS | the 30/3 copies lower the vbp pole |
| comparator reference b | 1/8, 5/1 | 1/24, 1.25/3 | TC centred at tc = 16 with the 3/1 unit |
| clamp RL | 160 kOhm to vss | about 200 kOhm to a replica of the detector threshold | trip at b*I_B, not at b*I_B - V_det/RL |
| detector load | I_B/2 | I_B/8, and an I_B/8 replica (MDR, MLR) a side | power |
| start-up sense copy | 5/1 | 3.75/3 | follows the unit copy |
| R | LSB 681, base 2807 Ohm | LSB 607, base 2498 Ohm (x 0.891) | 32 MHz at mid codes |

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

FIGURES_TAU

FIGURES_MISMATCH

FIGURES_POWER

FIGURES_CHARGE

## Open

**Trim misses at slow and stops at fast.** At slow the procedure's codes land 2.68 % high (signoff run, trim bench,
slow). The trim array's off residuals and the parasitics on vint (about 45 % of C(0)) do not scale with the MIM cap
corner, so C(0)/C(512) is 0.313 at cap high against the 0.342 that the procedure assumes (ctrim bench, slow and
typical). At fast the procedure asks for TC code 33 and refuses it as saturating, so the trim, drift and
supply_trimmed rows have no figure there. Not fixed yet: the residual share needs to come down (larger unit cell or
smaller switch junctions), and the tc span needs room for the fast die's period TC.

OPEN_TAU
