"""Comparators and latch: MN3/MN4 against b*i_b, clamps to a replica of the detector threshold, set-dominant q/qb."""
from fractions import Fraction
from pathlib import Path

from schematic import Schematic

UNIT_WIDTH = 30                 # unit copy of i_b in the bias cell
UNIT_LENGTH = 3
REFERENCE_SCALE = Fraction(1, 24)  # b: reference current b*i_b into mn3/mn4 and rl
REFERENCE_FINGERS = 1
CASCODE_LENGTH = 0.5
VGS_WIDTH = 3                   # mn3, mn4: same vgs unit as mn1
VGS_LENGTH = 1
CLAMP_WIDTH = 0.35              # rl, res_high_po, um
CLAMP_LENGTH = 30              # about 28 kohm: rl*c_n near 1 ns on the extracted wiring
DETECTOR_WIDTH = 4              # md, nfet_01v8_lvt, l 0.15
DETECTOR_LENGTH = 0.15
DETECTOR_LOAD_WIDTH = 7.5       # ml, pfet_01v8_lvt: i_b/4
REPLICA_SCALE = 2               # replica md and ml at half the detector's width: same density, i_b/8
DETECTOR_LOAD_LENGTH = 3
DETECTOR_LOAD_FINGERS = 1
MINIMUM_WIDTH = 0.42            # logic widths, l 0.15
MINIMUM_PMOS = 0.84
LOGIC_NMOS = 0.65
LOGIC_PMOS = 1.3
HOLD_PMOS = 0.65                # latch pmos that only hold q
LENGTH = 0.15

s = Schematic("cmc", columns=6)
s.ports(("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbp"), ("ipin", "vbpc"), ("ipin", "vint1"), ("ipin", "vint2"),
        ("opin", "q"), ("opin", "qb"))

for side, vgs in (("1", "MN3"), ("2", "MN4")):
    s.row()
    s.mos("pfet_01v8_lvt", f"MR{side}", f"ra{side}", "vbp", "vdd", "vdd", UNIT_WIDTH * REFERENCE_SCALE, UNIT_LENGTH,
          REFERENCE_FINGERS, f"b*i_b reference, b = {REFERENCE_SCALE}: w scales with b")
    s.mos("pfet_01v8_lvt", f"MRC{side}", f"n{side}", "vbpc", f"ra{side}", "vdd", UNIT_WIDTH * REFERENCE_SCALE,
          CASCODE_LENGTH, REFERENCE_FINGERS, "cascode of the reference, same scale")
    s.mos("nfet_01v8", vgs, f"n{side}", f"vint{side}", "vss", "vss", VGS_WIDTH, VGS_LENGTH, 1, "vgs unit, same as mn1")
    s.resistor("res_high_po", f"RL{side}", f"n{side}", f"vdet{side}", "vss",
               "clamp to the replica: trip at b*i_b, n rests b*i_b*rl (about 60 mv) above v_det", W=CLAMP_WIDTH, L=CLAMP_LENGTH)
    s.mos("nfet_01v8_lvt", f"MD{side}", f"d{side}", f"n{side}", "vss", "vss", DETECTOR_WIDTH, DETECTOR_LENGTH, 1,
          "detector 4/0.15, twice its replica at the same density: flips where its current equals ml's")
    s.mos("pfet_01v8_lvt", f"ML{side}", f"d{side}", "vbp", "vdd", "vdd", DETECTOR_LOAD_WIDTH, DETECTOR_LOAD_LENGTH,
          DETECTOR_LOAD_FINGERS, "detector load i_b/4: d charges its wiring in about 2 ns")
    s.mos("nfet_01v8_lvt", f"MDR{side}", f"vdet{side}", f"vdet{side}", "vss", "vss", DETECTOR_WIDTH / REPLICA_SCALE, DETECTOR_LENGTH, 1,
          "replica of md as a diode: v_det, the clamp's foot")
    s.mos("pfet_01v8_lvt", f"MLR{side}", f"vdet{side}", "vbp", "vdd", "vdd", DETECTOR_LOAD_WIDTH / REPLICA_SCALE,
          DETECTOR_LOAD_LENGTH, DETECTOR_LOAD_FINGERS, "replica load, half of ml: saves i_b/8 a side")
    s.inverter(f"I{side}", f"d{side}", f"t{side}b", LOGIC_NMOS, LOGIC_PMOS, "drives t*b wiring (17 to 21 ff extracted) into the latch")

s.row()
s.inverter("I3", "t2b", "t2", LOGIC_NMOS, LOGIC_PMOS, "minimum logic size")
s.row()
s.mos("nfet_01v8", "MG1n", "q", "t1b", "ya", "vss", LOGIC_NMOS, LENGTH, 1,
      "latch, set dominant: q = not(t1b and (lb or t2 and lockb))")
s.mos("nfet_01v8", "MG2n", "ya", "lb", "vss", "vss", LOGIC_NMOS, LENGTH, 1, "minimum logic size")
s.mos("nfet_01v8", "MG3n", "ya", "t2", "yb", "vss", LOGIC_NMOS, LENGTH, 1, "minimum logic size")
s.mos("nfet_01v8", "MG4n", "yb", "lockb", "vss", "vss", LOGIC_NMOS, LENGTH, 1, "minimum logic size")
s.mos("pfet_01v8", "MG1p", "q", "t1b", "vdd", "vdd", LOGIC_PMOS, LENGTH, 1, "set edge: one pmos")
s.mos("pfet_01v8", "MG2p", "za", "lb", "vdd", "vdd", HOLD_PMOS, LENGTH, 1, "hold only")
s.mos("pfet_01v8", "MG3p", "q", "t2", "za", "vdd", HOLD_PMOS, LENGTH, 1, "hold only")
s.mos("pfet_01v8", "MG4p", "q", "lockb", "za", "vdd", HOLD_PMOS, LENGTH, 1, "hold only")
s.inverter("I4", "q", "lb", MINIMUM_WIDTH, MINIMUM_PMOS, "latch feedback")
s.row()
s.mos("nfet_01v8", "MK1n", "lock", "t2b", "vss", "vss", MINIMUM_WIDTH, LENGTH, 1,
      "lock = not(t2b or t1b and lockb): both tripped keeps reset off")
s.mos("nfet_01v8", "MK2n", "lock", "t1b", "yc", "vss", MINIMUM_WIDTH, LENGTH, 1, "minimum logic size")
s.mos("nfet_01v8", "MK3n", "yc", "lockb", "vss", "vss", MINIMUM_WIDTH, LENGTH, 1, "minimum logic size")
s.mos("pfet_01v8", "MK1p", "zb", "t2b", "vdd", "vdd", MINIMUM_PMOS, LENGTH, 1, "minimum logic size")
s.mos("pfet_01v8", "MK2p", "lock", "t1b", "zb", "vdd", MINIMUM_PMOS, LENGTH, 1, "minimum logic size")
s.mos("pfet_01v8", "MK3p", "lock", "lockb", "zb", "vdd", MINIMUM_PMOS, LENGTH, 1, "minimum logic size")
s.inverter("I5", "lock", "lockb", MINIMUM_WIDTH, MINIMUM_PMOS, "minimum logic size")
s.row()
s.mos("nfet_01v8", "MQ1n", "qb", "q", "yd", "vss", LOGIC_NMOS, LENGTH, 1, "qb = not(q) or t2")
s.mos("nfet_01v8", "MQ2n", "yd", "t2b", "vss", "vss", LOGIC_NMOS, LENGTH, 1, "minimum logic size")
s.mos("pfet_01v8", "MQ1p", "qb", "q", "vdd", "vdd", LOGIC_PMOS, LENGTH, 1, "minimum logic size")
s.mos("pfet_01v8", "MQ2p", "qb", "t2b", "vdd", "vdd", LOGIC_PMOS, LENGTH, 1, "minimum logic size")
s.write(Path(__file__).resolve().parent.parent / "cmc.sch")
