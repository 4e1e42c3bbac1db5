"""Trimmed resistor r: five binary segments, each high_po or generic_po chosen by tc, switches at each segment's low
end, no base. Every piece is a separate device, as drawn by layout/rtrim.tcl."""
from pathlib import Path

from arrays import Schematic

LSB_RESISTANCE = 645.0     # ohm at 27 c, segment of bit 0; bit k is 2**k times this; every length follows from it
BITS = 5
SWITCHES = [(72, 12), (72, 12), (72, 12), (72, 12), (96, 16)]   # switch W um, nf per bit: r_on 0.28 % of r at tt, 0.42 % at ss, 125 c, 1.62 v
SWITCH_LENGTH = 0.15
INVERTER_PMOS_WIDTH = 1   # code inverters, l 0.15
INVERTER_NMOS_WIDTH = 0.5
DIODE_SIDE = 0.45         # antenna: the tc buses meet a diffusion inside the block

# res_high_po_5p73 (weff 5.729 um): both heads 345.83/(weff+0.1558) ohm, in the model; body 325/weff ohm per um on
# (l+0.247), model tnom 30 c. Pieces of 1, 2 and 4 lsb (bits 0, 1; bits 2 to 4 from 1, 2, 4 of the last):
# nine pieces, so the heads, which have no tc, keep about the span of one piece a bit (5.8 ppm/K more)
HIGH_PO_WIDTH = 5.729
HIGH_PO_HEAD = 345.8312 / (HIGH_PO_WIDTH + 0.1558)
HIGH_PO_PER_UM = 325.0 / HIGH_PO_WIDTH
HIGH_PO_AT_27C = 1 + 0.514e-3 * (27 - 30) + 1.22e-6 * 9
HIGH_PO_PIECES = [1, 1, 1, 2, 4]
HIGH_PO_PIECE = [LSB_RESISTANCE * k for k in (1, 2, 4, 4, 4)]

# res_generic_po w 4 um: 48.2 ohm a square on (w-0.056), model tnom 27 c; its model has no heads. Each bit is 2**k
# equal pieces of one lsb, so that the heads' share is alike in every bit. A head: 11 licon cuts across the 4 um
# end (the kit's 145 ohm a cut, 229 at res high, 61 at res low) and 0.215 um of poly from the cut row to the body
# (layout/rtrim.tcl); two heads a piece, in the model's r, which takes the body's tc (the kit's contact tc is 1.25e-3)
GENERIC_WIDTH = 4.0
GENERIC_CUTS = 11
GENERIC_LEAD = 0.215
GENERIC_HEADS = f"2*(sw_rcp1/{GENERIC_CUTS}+sw_rp1*{GENERIC_LEAD}/{GENERIC_WIDTH})"
GENERIC_HEADS_TT = 2 * (145.0 / GENERIC_CUTS + 48.2 * GENERIC_LEAD / GENERIC_WIDTH)
GENERIC_PER_UM = 48.2 / (GENERIC_WIDTH - 0.056)


def high_po_length(resistance):
    return round((resistance - HIGH_PO_HEAD) / (HIGH_PO_PER_UM * HIGH_PO_AT_27C) - 0.247, 2)


def generic_length():
    return round((LSB_RESISTANCE - GENERIC_HEADS_TT) / GENERIC_PER_UM, 2)


def chain(s, model, name, top, foot, count, body, reason, **size):
    """count pieces in series from top to foot, named NAME_0 .. from the top"""
    nodes = [top] + [f"{foot}_{j}" for j in range(1, count)] + [foot]
    for j in range(count):
        s.resistor(model, f"{name}_{j}", nodes[j], nodes[j + 1], body, reason if j == 0 else "", **size)


s = Schematic("rtrim", columns=4, height=240)
s.ports(("iopin", "vr"), ("iopin", "vss"), ("iopin", "vdd"), *[("ipin", f"tc{bit}") for bit in range(BITS)])

# no base: the whole of r is swapped, the widest tc span that the two resistors give (about 380 ppm/K)
for bit in range(BITS):
    resistance = LSB_RESISTANCE * 2 ** bit
    low = "vss" if bit == 0 else f"n{bit}"
    high = "vr" if bit == BITS - 1 else f"n{bit + 1}"
    width, fingers = SWITCHES[bit]
    s.row()
    s.note(f"bit {bit}: {resistance:.0f} ohm at 27 c, {HIGH_PO_PIECES[bit]} high_po piece"
           f"{'s' if HIGH_PO_PIECES[bit] > 1 else ''} or {2 ** bit} generic_po piece{'s' if bit else ''}")
    chain(s, "res_high_po_5p73", f"Rh{bit}", high, f"h{bit}", HIGH_PO_PIECES[bit], "vss",
          f"{HIGH_PO_PIECE[bit]:.0f} ohm a piece, 5.73 um wide: short head share", L=high_po_length(HIGH_PO_PIECE[bit]))
    s.row()
    chain(s, "res_generic_po", f"Rg{bit}", high, f"g{bit}", 2 ** bit, None,
          f"{LSB_RESISTANCE:.0f} ohm a piece with its heads in r; w*l {GENERIC_WIDTH * generic_length():.0f} um2 a piece",
          W=GENERIC_WIDTH, L=generic_length(), r=GENERIC_HEADS)
    s.row()
    s.mos("nfet_01v8", f"Mh{bit}", f"h{bit}", f"tcb{bit}", low, "vss", width, SWITCH_LENGTH, fingers,
          f"W/L {width}/{SWITCH_LENGTH}: on-r small, source at {low}")
    s.mos("nfet_01v8", f"Mg{bit}", f"g{bit}", f"tc{bit}", low, "vss", width, SWITCH_LENGTH, fingers,
          f"W/L {width}/{SWITCH_LENGTH}: equal to Mh{bit}")
    s.mos("pfet_01v8", f"Mip{bit}", f"tcb{bit}", f"tc{bit}", "vdd", "vdd", INVERTER_PMOS_WIDTH, 0.15, 1,
          "static code inverter")
    s.mos("nfet_01v8", f"Min{bit}", f"tcb{bit}", f"tc{bit}", "vss", "vss", INVERTER_NMOS_WIDTH, 0.15, 1,
          "minimum nmos, static")
    s.diode(f"D{bit}", "vss", f"tc{bit}", DIODE_SIDE**2, 4 * DIODE_SIDE, "antenna: the tc bus meets a diffusion")
s.write(Path(__file__).resolve().parent / "rtrim.sch")
