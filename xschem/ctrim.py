"""Capacitor trim: ten binary bits of the mim unit cell on vint, each switched to vss by an nmos at code 1."""
from pathlib import Path

from arrays import Schematic

BITS = 10
PAIR_BITS = 5              # bits 0 .. 4: 2**k series pairs; bits 5 .. 9: 2**(k-1) units in parallel
UNIT_SIDE = 1              # mim unit 1x1 um, the same cell as the integ base
UNIT_FF = 2.645            # typical: 2.0 fF/um2 on (1 + 0.15 um)**2
MINIMUM_SWITCH = 0.42
SWITCH_LENGTH = 0.15
DIODE_SIDE = 0.45          # kit minimum; the code buses meet a diffusion inside the block

# switch W um, fingers (at most 1.5 um each, the drain on the inner strips of an even count): each brings its bit's
# step per LSB to the array's common value, so that the weights are binary. The drawn array's non-mim charge sets it:
# vint's m4 over a plate adds to the step, the plate's wiring and the off drain (0.86 fF/um one finger, 0.675 shared)
# take from it, and a pair bit counts its upper part 1.5 times and its node 0.5 times. From the ctrim_array deck on
# the extraction (share_k, ideal step over step, less one) at typical; bits 0, 1 and 5 stay at the minimum
SWITCHES = [(0.42, 1), (0.42, 1), (2.0, 2), (4.61, 4), (6.84, 6), (0.42, 1), (3.23, 2), (7.89, 6), (17.33, 12),
            (36.5, 24)]


s = Schematic("ctrim", columns=2, pitch=300, height=100)
s.ports(("iopin", "vint"), ("iopin", "vss"), ("iopin", "vdd"), *[("ipin", f"fc{bit}") for bit in range(BITS)])

s.note("vdd: no connection inside (static fc from outside; nmos bulks on vss)")
s.note("the off switch's drain, the bit's plate and vint's m4 over it are charge that does not follow the mim corner; "
       "switch widths make every bit's step per LSB alike on the drawn array (SWITCHES in ctrim.py)")
s.note("every unit of a bit sits on the bit's own met3 plate: a pair's upper unit has its top on vint, its lower unit "
       "its top on vss")
unit = 0

for bit in range(BITS):
    width, nf = SWITCHES[bit]
    s.grid(3, 300, 100)
    if bit < PAIR_BITS:
        pairs = 2**bit
        s.note(f"bit {bit}: {pairs} series pair{'' if pairs == 1 else 's'}, c/2 each when off; the switch shorts "
               "the lower units, so the step is c/2 a pair from the same unit cell")
    else:
        s.note(f"bit {bit}: {2 ** (bit - 1)} units in parallel")
    s.mos("nfet_01v8", f"MS{bit}", f"b{bit}", f"fc{bit}", "vss", "vss", width, SWITCH_LENGTH, nf,
          f"W/L {width:g}/{SWITCH_LENGTH} nf {nf}: step per LSB as every bit's")
    s.diode(f"D{bit}", "vss", f"fc{bit}", DIODE_SIDE**2, 4 * DIODE_SIDE, "antenna: the code bus meets a diffusion")
    s.grid(32, 60, 100)
    if bit < PAIR_BITS:
        for _ in range(pairs):
            unit += 2
            s.mim(f"C{unit - 1}", "vint", f"b{bit}", UNIT_SIDE, UNIT_SIDE)
            s.mim(f"C{unit}", "vss", f"b{bit}", UNIT_SIDE, UNIT_SIDE)
    else:
        for _ in range(2 ** (bit - 1)):
            unit += 1
            s.mim(f"C{unit}", "vint", f"b{bit}", UNIT_SIDE, UNIT_SIDE)
s.write(Path(__file__).resolve().parent / "ctrim.sch")
