"""Capacitor trim: ten binary bits of the mim unit cell on vint, each grounded by an nmos switch at code 1."""
from pathlib import Path

from schematic import Schematic

BITS = 10                  # bit k > 0 holds 2**(k-1) units; bit 0 is two units in series
UNIT_SIDE = 1              # mim unit 1x1 um, the same cell as the integ base
MINIMUM_SWITCH = 0.42      # bits 0 .. 2
BINARY_FROM = 3            # bits 3 .. 9: W doubles from SWITCH_WIDTH, nf 1
SWITCH_WIDTH = 0.84
SWITCH_LENGTH = 0.15
WIRE_PER_UNIT = 0.06       # fF a unit: bottom plate and strap
BIT0_WIRE = "0.12f"        # two plates and strap
ROW = 32                   # units a row in the drawing

REASONS = {
    0: "W/L 0.42/0.15: minimum switch; on it discharges 2 units like bit 2, same r_on*c (~15 ps)",
    1: "W/L 0.42/0.15: minimum switch, r_on*c ~7 ps; kept short, since a longer l adds off residual to the weakest bit",
    2: "W/L 0.42/0.15: minimum switch, r_on*c ~15 ps; its off residual (~0.45 fF with wiring) sets beta ~9 % "
       "for every bit",
}

s = Schematic("ctrim", columns=2, pitch=300, height=100)
s.ports(("iopin", "vint"), ("iopin", "vss"), ("iopin", "vdd"), *[("ipin", f"fc{bit}") for bit in range(BITS)])


def switch(bit):
    width = MINIMUM_SWITCH if bit < BINARY_FROM else round(SWITCH_WIDTH * 2 ** (bit - BINARY_FROM), 2)
    reason = REASONS.get(bit, f"W/L {width:g}/{SWITCH_LENGTH} nf 1: binary width, r_on*c ~13 ps; one finger keeps "
                              "drain area per width, so off residual ~9 % of c_bit like bit 2")
    s.grid(2, 300, 100)
    s.mos("nfet_01v8", f"MS{bit}", f"b{bit}", f"fc{bit}", "vss", "vss", width, SWITCH_LENGTH, 1, reason)


s.note("vdd: no connection inside (static fc from outside; nmos bulks on vss)")

s.note("bit 0: two units in series (c/2) when off; the switch shorts the lower unit when on, step = c - c/2")
s.note("the series node has a dc path through the switch and carries the same unit cell as every bit")
switch(0)
s.wire_load("cw0", "b0", "vss", BIT0_WIRE, " (two plates and strap)")
s.grid(ROW, 60, 100)
s.mim("C1", "vint", "b0", UNIT_SIDE, UNIT_SIDE)
s.mim("C2", "b0", "vss", UNIT_SIDE, UNIT_SIDE)
unit = 2

for bit in range(1, BITS):
    units = 2 ** (bit - 1)
    s.note(f"bit {bit}: {units} unit{'' if units == 1 else 's'} in parallel")
    switch(bit)
    s.wire_load(f"cw{bit}", f"b{bit}", "vss", f"{round(WIRE_PER_UNIT * units, 3):g}f",
                f", {WIRE_PER_UNIT:g} fF a unit (bottom plate and strap)")
    s.grid(ROW, 60, 100)
    for _ in range(units):
        unit += 1
        s.mim(f"C{unit}", "vint", f"b{bit}", UNIT_SIDE, UNIT_SIDE)
s.write(Path(__file__).resolve().parent.parent / "ctrim.sch")
