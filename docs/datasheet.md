# retrim-clock datasheet

retrim-clock is a 32 MHz clock hard macro in SKY130 for power-gated chips. It needs no crystal and no settling
loop, and its clock is usable 1.5 us after supply-on. It is trimmed at two tester insertions (27 C and 125 C) by a
5-bit temperature-coefficient code and a 10-bit frequency code, both static pins. A small READY block tells the
chip when the clock has settled.

The oscillator is a current-mode relaxation oscillator after Asano et al., "A Sub-1-us Start-Up Time,
Fully-Integrated 32-MHz Relaxation Oscillator for Low-Power Intermittent Systems" (IEICE Trans. Electronics, 2018).
A threshold-referenced loop sets I_B = VGS1/R across the trim resistor. Two MIM integrators charge in turn from
cascoded copies of I_B, and a VGS unit equal to the bias transistor turns each ramp back into a current, which a
current-mode comparator holds against b*I_B. The half period is

    t_half = R * C_eff * rho + tau,   rho = VGS3(b*I_B) / VGS1(I_B)

so f follows 1/(2RC) with the transistors' threshold cancelled to first order. tau is the comparator, latch and
reset delay.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the chip may gate vdd between bursts |
| tc0..tc4 | input, static | temperature-coefficient code (resistor trim); mid code 16 |
| fc0..fc9 | input, static | frequency code (capacitor trim); mid code 512; a higher code lowers f |
| rst_n | input | READY counter reset, low while vdd is not good; release within 1.0 us of vdd reaching 1.62 V |
| clk | output | the clock, full swing, free running from supply-on, rated into 50 fF |
| ready | output | high once clk is within 2 % of its final frequency, and by 1.5 us after supply-on |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.62 to 1.98 V, ramps from 10 ns to 100 us, and a ramp that pauses at 1.0 V |
| junction temperature | -40 to 125 C |
| clk load | 50 fF |
| code pins | static, driven to vdd or vss (the benches drive them through 1 kOhm) |
| rst_n | released at most 1.0 us after vdd reaches 1.62 V |

## Electrical characteristics

The table holds every row of the three sign-off configurations at each of their corners, from the last run of
`make check` (which runs `signoff run` on each configuration). The corners of signoff/retrim_clock.toml are
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C high) and fast (ff, 1.98 V, 125 C, R and C low); the
trim rows run at 27 C and 1.8 V with each corner's process and passives. signoff/crossings.toml holds the trim rows
where process and passives cross. "simulated on" says what each figure comes from: "extracted core" means the
drawn rosc_core as its extraction (capacitance only), with the trim arrays, start-up and output stage as
schematics with estimated wire loads and the READY logic as the flow's gate netlist of kit cells. "no figure"
means the bench printed none at that corner; the status column is signoff's own.

ROWS

## Curves

CURVES

## Trimming

The macro is measured at mid codes (tc = 16, fc = 512) at 27 C and at 125 C. The trim procedure takes the two
frequencies and returns both codes:

    python3 -m retrim.trim --f27 HZ --f125 HZ

It uses fixed design constants only (retrim/constants.py, fitted by `make trimfit` at corners other than those
where the trim rows are judged). It chooses fc for 32 MHz at 27 C first, then the tc code of least worst-case
drift over -40 to 125 C at that fc. It refuses a missing, non-finite or implausible input, and a code that would
saturate, with a message and exit status 1, and never returns a code it cannot stand behind.

EXAMPLE

## Estimates and what was not run

ESTIMATES
