# Core, attempt 6: the comparator drawn as one cluster

Aim: tau (comparator, latch and reset delay of a half period) down from 3.9 ns on the extracted core towards its
1.5 ns budget, so that the period's TC comes back within the resistor trim's span (doc/attempts/trim-3).

Cause, from the extraction of the committed core: the comparator's high-impedance nodes sat on one channel shared
by the whole core. n1 and n2 carried 38 to 46 fF, most of it a 160 um track in the second channel to the clamp
resistors, which the script stacked at the left edge; d1 and d2 carried 17 fF, as the detectors' pmos loads sat
in the pmos row across a 30-track channel from the detectors. A probe of the cmc run's deck (typical, node times
after vint1 passes the static trip): n1 crosses v_det after 0.6 ns, d1 reaches 0.9 V after 2.35 ns, t1b falls at
2.74, q rises at 3.05, rst2 falls at 3.42 ns. d1 rises at the detector load's I_B/4 (12 uA) only once n1 is some
tens of mV below v_det, and n1 falls at about the ramp's own slope (50 mV/ns), since MN3 trips at I_B/24 in weak
inversion and gm3*RL is near 1.5; so the d nodes' capacitance set most of tau.

Steps, each `make layout`, `signoff run signoff/rosc_core.toml` (DRC, LVS clean each time) and `signoff sim
signoff/retrim_clock.toml cmc --corner typical --samples 0`:

| change | n1 / d1 / t1b wiring fF | tau ns | t_half ns |
|---|---|---|---|
| committed core (last CI run) | 38 / 17 / 17 | 3.9 | |
| clamp resistors centred over their nets; their tracks reserved 12 um either side of the stubs, not the whole width | 17 / 17 / 17 | 3.50 | 15.27 |
| comparator in row 1 as one cluster: logic pmos, logic nmos, loads with the first inverters' pmos, detectors with the first inverters' nmos, references, then the VGS group and the reset switches; row 2 keeps the bias pmos and the charging group | 20 / 11 / 24 | 3.25 | 14.92 |
| first inverters skewed, nmos 2, pmos 0.42 (same gate area): d need only reach about 0.6 V | 20 / 11 / 24 | 3.03 | 14.59 |
| latch: the clear edge's nmos stack (mg1n, mg3n, mg4n) and the set pmos mg1p twice; n1 and n2 risers 3 um apart | 17 / 11 / 24 | 2.85 | 14.43 |

Tried on a scratch copy of the cmc run's extracted deck (widths edited, ngspice, typical, 0.7 us) and not kept:
detector and load twice (MD 8/0.15, ML 15/3) -0.21 ns a half period for about 44 uW more; RL 40 um +0.08 ns and RL
22 um -0.06 ns (RL at 30 um is near the optimum of gain against RL*C_n); the output stage's reset drivers twice
-0.01 ns.

Then the integrator base from 24 to 48 MIM units, to bring mid codes back near 32 MHz with the shorter tau:
`signoff sim signoff/retrim_clock.toml osc --corner typical --samples 0` gave 32.36 MHz and 50.51 % duty.

Trim bench on the 24-unit step (`signoff sim signoff/retrim_clock.toml trim --corner C --samples 0`, constants of
trim-2): the procedure gives codes at typical and slow again. Typical fc 587, tc 10: trimmed -0.39 %, drift
1.08 %, supply 0.22 %. Slow fc 308, tc 2: trimmed +2.17 %, drift 1.17 %, supply 0.44 %; the procedure's constants
were fitted on the second cut's schematic.

With 48 units and the constants refitted (`make trimfit`, which now runs at every fit corner, fc = 0 at ss and
-40 C included), the trim bench gave typical fc 524, tc 9 (f at 27 C -0.17 % from 32 MHz) and slow fc 263, tc 5
(-0.20 %), and refused the fast die: its code would be 1027. `make model-records` on that step put the fast die's
best code at 1000 and the transistors within 2 % of the model down to fc = 0 at every corner. A larger base
narrows the array's reach (C(1023)/C(512) falls as the base grows), so the base went back to 24 units and R's LSB
from 622 to 670 Ohm, which moves every die's code down and keeps mid codes inside the osc row's window:

| run (`signoff sim signoff/retrim_clock.toml ...`) | figure |
|---|---|
| osc --corner typical | 31.94 MHz, duty 50.59 % |
| osc --corner fast --at temp=27 --at vdd=1.8 --at fcode=1023 | 30.39 MHz, so the fast die's code lies near 950 |
| cmc --corner typical | tau 3.00 ns, I_B 44.9 uA, t_half 15.64 ns |
| power --corner typical | 506.6 uW (552 uW with 48 units and 622 Ohm) |

Why it still falls short of the budget: tau is 3.0 ns at typical (2.85 ns before R was raised), twice 1.5 ns.
What is left is the front end's low gain at the trip (n1 falls at the ramp's slope, and MD needs about 100 mV to
turn off) and the d nodes' 11 fF at I_B/4. A faster front end needs more current (the detector and load twice cost
about 44 uW for 0.21 ns; power is now 507 uW of the specification's 600) or a reference above I_B/24, which moves
the TC that b = 1/24 was chosen for (core-3). Each change of the core also needs the procedure's constants refitted
(make trimfit, about 45 minutes on six cores).
