"""Trimmed resistor r: base plus five binary segments, each high_po or generic_po chosen by tc, at the vss end."""
from pathlib import Path

from arrays import Schematic

LSB_RESISTANCE = 670.0     # ohm at 27 c, segment of bit 0; bit k is 2**k times this; every length follows from it
BITS = 5
SWITCHES = [(72, 12), (72, 12), (72, 12), (72, 12), (96, 16)]   # switch W um, nf per bit: r_on 0.28 % of r at tt, 0.42 % at ss, 125 c, 1.62 v
SWITCH_LENGTH = 0.15
INVERTER_PMOS_WIDTH = 1   # code inverters, l 0.15
INVERTER_NMOS_WIDTH = 0.5

# res_high_po_5p73 (weff 5.729 um): one head 345.83/(weff+0.1558) ohm, body 325/weff ohm per um on (l+0.247),
# model tnom 30 c
HIGH_PO_WIDTH = 5.729
HIGH_PO_HEAD = 345.8312 / (HIGH_PO_WIDTH + 0.1558)
HIGH_PO_PER_UM = 325.0 / HIGH_PO_WIDTH
HIGH_PO_AT_27C = 1 + 0.514e-3 * (27 - 30) + 1.22e-6 * 9
# res_generic_po w 4.5 um: 48.2 ohm a square on (w-0.056), model tnom 27 c
GENERIC_WIDTH = 4.5
GENERIC_PER_UM = 48.2 / (GENERIC_WIDTH - 0.056)


def high_po_length(resistance):
    return round((resistance - HIGH_PO_HEAD) / (HIGH_PO_PER_UM * HIGH_PO_AT_27C) - 0.247, 2)


def generic_length(resistance):
    return round(resistance / GENERIC_PER_UM, 1)


s = Schematic("rtrim", columns=2, height=240)
s.ports(("iopin", "vr"), ("iopin", "vss"), ("iopin", "vdd"), *[("ipin", f"tc{bit}") for bit in range(BITS)])

# no base: the whole of r is swapped, the widest tc span that the two resistors give (about 380 ppm/K)

for bit in range(BITS):
    resistance = LSB_RESISTANCE * 2 ** bit
    low = "vss" if bit == 0 else f"n{bit}"
    high = "vr" if bit == BITS - 1 else f"n{bit + 1}"
    width, fingers = SWITCHES[bit]
    s.row()
    s.resistor("res_high_po_5p73", f"Rh{bit}", high, f"h{bit}", "vss",
               f"{resistance:.0f} ohm at 27 c, 5.73 um wide: short head share", L=high_po_length(resistance))
    s.resistor("res_generic_po", f"Rg{bit}", high, f"g{bit}", None,
               f"{resistance:.0f} ohm, w*l >= 200 um2 for matching", W=GENERIC_WIDTH, L=generic_length(resistance))
    s.mos("nfet_01v8", f"Mh{bit}", f"h{bit}", f"tcb{bit}", low, "vss", width, SWITCH_LENGTH, fingers,
          f"W/L {width}/{SWITCH_LENGTH}: on-r small, source at {low}")
    s.mos("nfet_01v8", f"Mg{bit}", f"g{bit}", f"tc{bit}", low, "vss", width, SWITCH_LENGTH, fingers,
          f"W/L {width}/{SWITCH_LENGTH}: equal to Mh{bit}")
    s.mos("pfet_01v8", f"Mip{bit}", f"tcb{bit}", f"tc{bit}", "vdd", "vdd", INVERTER_PMOS_WIDTH, 0.15, 1,
          "static code inverter")
    s.mos("nfet_01v8", f"Min{bit}", f"tcb{bit}", f"tc{bit}", "vss", "vss", INVERTER_NMOS_WIDTH, 0.15, 1,
          "minimum nmos, static")
s.write(Path(__file__).resolve().parent / "rtrim.sch")
