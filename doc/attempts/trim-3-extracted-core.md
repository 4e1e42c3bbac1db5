# Trim, attempt 3: the procedure on the extracted core

Aim: the trim rows (trimmed error within 1 %, drift within 1.5 %, trimmed supply within 1 %) at typical, slow, fast
and the four trim crossings, now that every bench simulates the extracted rosc_core (doc/attempts/core-4).

Runs and figures:
- The trim bench at typical with the constants of attempt 2, on the layout's third cut with a 6-unit integrator
  base (`signoff sim signoff/retrim_clock.toml trim --corner typical --samples 0`): the procedure refuses, as the
  least drift lies at tc = -3, outside 0..31. Mid codes gave 33.68 MHz at 27 C and 32.71 MHz at 125 C, a TC of
  -295 ppm/K at tc = 16, where the schematic of the second cut had been centred. The resistor trim moves the TC by
  about 11 ppm/K a code and at most +169 ppm/K at tc = 0, so no tc code centres this die.
- `make trimfit` on the committed core (24-unit base): the fit bench stops at ss (27 C, 1.8 V, typical R and C),
  because at fc = 0 and -40 C the clock stops (clk stays high from 1 us on). At tt with R and C low and at ff with
  R high and C low, f(fc = 0) is lower than f(fc = 512): 39.53 against 45.08 MHz and 31.97 against 33.98 MHz. The
  fit does not run, and retrim/constants.py keeps the constants of attempt 2.

Why it fell short: tau is 3.9 ns at typical on the extraction, a quarter of the half period, and falls with I_B as
the temperature rises, which moves the period's TC by about +300 ppm/K; at the low codes the ramp is four to five
times steeper and runs far past the trip during tau, so the half period no longer shortens with C and, at ss and
-40 C, the oscillator locks. Both need a shorter tau (a comparator drawn as a local cluster, with less wiring on its
high-impedance nodes), after which the integrator's base can return to about 60 units and the fit can run again.
