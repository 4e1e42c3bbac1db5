"""Bias core: vgs/r reference, cascoded unit copies of i_b, loop compensation on node x (inj)."""
from pathlib import Path

from schematic import Schematic

UNIT_WIDTH = 30            # unit copy of i_b, pfet_01v8_lvt, l 3, nf 2
UNIT_LENGTH = 3
UNIT_FINGERS = 2
CASCODE_LENGTH = 0.5
DIODE_SCALE = 0.5        # mp3 carries this share of i_b
VGS_WIDTH = 3              # mn1, same unit as mn3 and mn4 in cmc
VGS_LENGTH = 1
LOOP_WIDTH = 8             # mn2
LOOP_LENGTH = 1
LOOP_DEGENERATION = 12     # rs2 length, res_high_po_1p41, um
CASCODE_DIODE_WIDTH = 1.6  # mbc
CASCODE_DIODE_LENGTH = 1.5
SINK_WIDTH = 2             # mn5, a quarter of mn2
SINK_LENGTH = 1
SINK_DEGENERATION = 51.5   # rs5 length, res_high_po_1p41, um
COMPENSATION_SIDE = 20     # mcx, nfet_01v8 mos capacitors, w = l
COMPENSATION_COUNT = 6
ZERO_LENGTH = 8           # rz, res_high_po_1p41, um: about 2 kohm

s = Schematic("bias", columns=3)
s.ports(("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vr"), ("opin", "vbp"),
        ("opin", "vbpc"), ("iopin", "inj"), ("ipin", "xg"))


def copy(tag, output, mirror_reason, cascode_reason):
    s.row()
    s.mos("pfet_01v8_lvt", f"M{tag}m", f"c{tag}", "vbp", "vdd", "vdd",
          UNIT_WIDTH, UNIT_LENGTH, UNIT_FINGERS, mirror_reason)
    s.mos("pfet_01v8_lvt", f"M{tag}c", output, "vbpc", f"c{tag}", "vdd",
          UNIT_WIDTH, CASCODE_LENGTH, UNIT_FINGERS, cascode_reason)


copy("p1", "vr", "unit copy into r, 30/3: about 0.6 % sigma of current against each integrator's copy",
     "cascode L 0.5: copy within 1.2 % from 0 v to vdd - 0.5 v")
copy("p2", "inj", "unit copy loading node x", "cascode: x at 1.0-1.1 v, vds - vdsat 0.13 v at slow")
s.row()
s.mos("pfet_01v8_lvt", "Mp3", "vbp", "vbp", "vdd", "vdd", UNIT_WIDTH * DIODE_SCALE, UNIT_LENGTH,
      int(UNIT_FINGERS * DIODE_SCALE), "diode at i_b/2: rz keeps 74 deg at slow; plain diode since its current only sets x")

s.row()
s.mos("nfet_01v8", "MN1", "inj", "vr", "vss", "vss", VGS_WIDTH, VGS_LENGTH, 1,
      "vgs unit 3/1, same as mn3 and mn4: i_b = vgs1/r; vgs1 0.95 v at ff 125 c 1.62 v leaves the copy into r 0.67 v")
s.mos("nfet_01v8", "Mn2", "vbp", "xg", "sn2", "vss", LOOP_WIDTH, LOOP_LENGTH, 1,
      "8/1 with rs2: loop gm i_b/0.33 v, x low enough for mp2c at slow")
s.resistor("res_high_po_1p41", "Rs2", "sn2", "vss", "vss",
           "3 kohm: degenerates mn2, lowers the loop gm", L=LOOP_DEGENERATION)
s.row()
s.mos("pfet_01v8_lvt", "Mbc", "vbpc", "vbpc", "vdd", "vdd", CASCODE_DIODE_WIDTH, CASCODE_DIODE_LENGTH, 1,
      "1.6/1.5 weak diode at i_b/4: copies' vsd about vdsat + 0.07 v")
s.mos("nfet_01v8", "MN5", "vbpc", "xg", "sn5", "vss", SINK_WIDTH, SINK_LENGTH, 1,
      "vbpc sink, a quarter of mn2: the injector turns it on too")
s.resistor("res_high_po_1p41", "Rs5", "sn5", "vss", "vss", "four times rs2: i_b/4", L=SINK_DEGENERATION)

s.row()
s.resistor("res_high_po_1p41", "Rz", "inj", "cx", "vss",
           "2 kohm: a zero below the vbp pole of the 30/3 copies", L=ZERO_LENGTH)
for index in range(COMPENSATION_COUNT):
    s.mos("nfet_01v8", f"Mcx{index}", "vss", "cx", "vss", "vss", COMPENSATION_SIDE, COMPENSATION_SIDE, 1,
          "20/20 mos capacitor, six make about 20 pf behind rz")
s.row()
s.write(Path(__file__).resolve().parent.parent / "bias.sch")
