"""Capacitor trim: ten binary bits of the mim unit cell on vint, each switched to vss by an nmos at code 1."""
import math
from pathlib import Path

from arrays import Schematic

BITS = 10
PAIR_BITS = 5              # bits 0 .. 4: 2**k series pairs; bits 5 .. 9: 2**(k-1) units in parallel
UNIT_SIDE = 1              # mim unit 1x1 um, the same cell as the integ base
UNIT_FF = 2.645            # typical: 2.0 fF/um2 on (1 + 0.15 um)**2
RESIDUAL = 0.050           # off residual of every bit, as a share of its step
DRAIN_FF_PER_UM = 0.81     # off nfet_01v8, l 0.15: junctions and overlap
MINIMUM_SWITCH = 0.42
SWITCH_LENGTH = 0.15

# estimated wire loads on each bit node, from the unit cell as drawn: units on a 1.84 um pitch (1 um capm plus
# capm.2a 0.84 um) over one met3 bottom plate a bit that encloses them by 0.14 um (capm.3), 12.37 aF/um2 and
# 40.99 aF/um edge to substrate, and a 3 um strap with its vias down to the switch
PITCH = 1.84
ENCLOSURE = 0.14
MET3_AREA = 0.01237
MET3_EDGE = 0.04099
STRAP = 0.15
VINT_STRAP = "3f"          # met4 trunk from the array to integ


def plate_load(units):
    """fF on a bit node from a met3 bottom plate under this many units"""
    side = PITCH * math.sqrt(units) - PITCH + UNIT_SIDE + 2 * ENCLOSURE
    return MET3_AREA * side**2 + MET3_EDGE * 4 * side + STRAP


def plates(bit):
    """units with their bottom plate on the bit node: the upper unit of each pair, or every unit"""
    return 2**bit if bit < PAIR_BITS else 2 ** (bit - 1)


def switch_width(bit):
    """the width that brings the bit's off residual to RESIDUAL of its step, so that every bit weighs alike; a pair
    bit's residual counts against two units in series"""
    share = 2 if bit < PAIR_BITS else 1
    target = RESIDUAL * share * plates(bit) * UNIT_FF
    return max(MINIMUM_SWITCH, (target - plate_load(plates(bit))) / DRAIN_FF_PER_UM)


s = Schematic("ctrim", columns=2, pitch=300, height=100)
s.ports(("iopin", "vint"), ("iopin", "vss"), ("iopin", "vdd"), *[("ipin", f"fc{bit}") for bit in range(BITS)])

s.note("vdd: no connection inside (static fc from outside; nmos bulks on vss)")
s.note("the off switch's drain (0.81 fF/um) and the bit's plate are charge that does not follow the mim corner; "
       "switch widths bring it to 5 % of every bit's step, r_on*c 15 to 100 ps at tt (980 ohm um)")
s.wire_load("cwv", "vint", "vss", VINT_STRAP, " (met4 trunk to integ)")
unit = 0

for bit in range(BITS):
    width = round(switch_width(bit), 2)
    s.grid(2, 300, 100)
    if bit < PAIR_BITS:
        pairs = 2**bit
        s.note(f"bit {bit}: {pairs} series pair{'' if pairs == 1 else 's'}, c/2 each when off; the switch shorts "
               "the lower units, so the step is c/2 a pair from the same unit cell")
        s.mos("nfet_01v8", f"MS{bit}", f"b{bit}", f"fc{bit}", "vss", "vss", width, SWITCH_LENGTH, 1,
              f"W/L {width:g}/{SWITCH_LENGTH}: off residual {RESIDUAL:.1%} of the step")
        s.wire_load(f"cw{bit}", f"b{bit}", "vss", f"{plate_load(plates(bit)):.3g}f",
                    f" ({pairs} upper bottom plate{'' if pairs == 1 else 's'} and strap)")
        s.grid(32, 60, 100)
        for _ in range(pairs):
            unit += 2
            s.mim(f"C{unit - 1}", "vint", f"b{bit}", UNIT_SIDE, UNIT_SIDE)
            s.mim(f"C{unit}", f"b{bit}", "vss", UNIT_SIDE, UNIT_SIDE)
    else:
        units = 2 ** (bit - 1)
        s.note(f"bit {bit}: {units} units in parallel")
        s.mos("nfet_01v8", f"MS{bit}", f"b{bit}", f"fc{bit}", "vss", "vss", width, SWITCH_LENGTH, 1,
              f"W/L {width:g}/{SWITCH_LENGTH} nf 1: off residual {RESIDUAL:.1%} of the step")
        s.wire_load(f"cw{bit}", f"b{bit}", "vss", f"{plate_load(units):.3g}f", f" ({units} bottom plates and strap)")
        s.grid(32, 60, 100)
        for _ in range(units):
            unit += 1
            s.mim(f"C{unit}", "vint", f"b{bit}", UNIT_SIDE, UNIT_SIDE)
s.write(Path(__file__).resolve().parent / "ctrim.sch")
