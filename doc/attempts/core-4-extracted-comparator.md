# Core, attempt 4: the comparator on its extraction

Aim: the second cut's rows on the extracted core, with tau back near its 1.5 ns budget.

Starting point: the second cut (clamp RL res_high_po 0.35 x 200 um, about 186 kOhm, to a replica of the detector
threshold; detector and replica loads I_B/8; minimum first inverter) drawn by layout/rosc_core.tcl. On the
extraction `signoff sim signoff/retrim_clock.toml osc --corner typical` gave 21.93 MHz against 32.30 MHz with
`--schematic`, and the cmc bench tau 8.38 ns against 2.35 ns. The extraction put 46 to 53 fF on n1/n2, 21 fF on
d1/d2 and 24 to 31 fF on t1b/t2b, where the schematic had assumed about 1 fF.

Steps, each `signoff sim signoff/retrim_clock.toml cmc --corner typical` on the redrawn, extracted core:

| change | tau ns | t_half ns |
|---|---|---|
| second cut | 8.38 | 22.79 |
| RL 60 um | 6.96 | 21.44 |
| RL 30 um (about 28 kOhm; 20 um stops the layout script: two stubs too close) | 6.25 | 20.81 |
| detector load and replica I_B/2 | 4.00 | 18.49 |
| first inverter 0.65/1.3 | 3.83 | 18.37 |
| detector 4/0.15 at I_B/2, replica half a quarter (I_B/8) | 4.05 | 18.93 |
| detector load I_B/4, replica at half its width (I_B/8) | 4.55 | 15.89 (base 12 units, R LSB 622 Ohm) |

A probe of the node times after the static trip (typical, RL 30 um, detector I_B/2): n1 crosses the replica's
threshold 1.1 ns after it, d1 reaches half supply at 2.4 ns, t1b at 2.9, q at 3.2 and the other side's reset falls
at 3.6 ns. Most of tau is the comparator's two high-impedance nodes charging their wiring.

Power set the detector current. I_B/2 in both the detector and its replica took the macro to 605 uW at typical
(signoff sim power); lowering R for 32 MHz raised I_B to 61 uA and the power to 727 uW. Kept: the detector load
I_B/4 with a half-size replica, the integrator's base cut from 60 to 6 units and R's LSB segment 622 Ohm, which
give 31.98 MHz and 542 uW at typical on the extraction (`signoff sim signoff/retrim_clock.toml osc power --corner
typical`).

Why it fell short: tau is 4.5 ns at typical (5.4 slow, 4.1 fast; cmc bench on the extraction), three times its
budget, because n, d and t*b carry 20 to 50 fF of channel wiring each in the drawn core. The next step is the
layout: the comparator drawn as a local cluster beside the VGS group, with short wiring on those nodes.
