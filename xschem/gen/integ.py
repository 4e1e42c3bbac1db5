"""Integrator: unit copy of i_b charges vint into the base capacitor, rst discharges it."""
from pathlib import Path

from schematic import Schematic

BASE_UNITS = 24            # mim units 1x1 um, the unit cell of ctrim
UNIT_SIDE = 1
COPY_WIDTH = 30            # mp1, mp2: unit copy of the bias cell, nf 2
COPY_LENGTH = 3
COPY_FINGERS = 2
CASCODE_LENGTH = 0.5
RESET_WIDTH = 10           # mn1, nf 2 with the shared drain on vint
RESET_LENGTH = 0.15
RESET_FINGERS = 2

s = Schematic("integ", columns=1)
s.ports(("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbp"), ("ipin", "vbpc"), ("ipin", "rst"), ("iopin", "vint"))

s.mos("pfet_01v8_lvt", "MP1", "vc", "vbp", "vdd", "vdd", COPY_WIDTH, COPY_LENGTH, COPY_FINGERS,
      "unit copy mirror, 30/3 nf 2: same device as the copy into r, a = 1")
s.mos("pfet_01v8_lvt", "MP2", "vint", "vbpc", "vc", "vdd", COPY_WIDTH, CASCODE_LENGTH, COPY_FINGERS,
      "unit copy cascode, 30/0.5 nf 2")
s.mos("nfet_01v8", "MN1", "vint", "rst", "vss", "vss", RESET_WIDTH, RESET_LENGTH, RESET_FINGERS,
      "reset, W/L 10/0.15 nf 2 (shared drain on vint): ~100 ohm, 1 V to 10 mV in 0.6 ns at code 512 "
      "(1.2 ns at 2 pF, slow); holds 5 mV at I_B; injects ~6 fC")
s.grid(2, 300, 100)

s.note(f"base capacitor: {BASE_UNITS} mim units 1x1 um (top plate c0 on vint), the same unit cell as ctrim (dr2)")
s.note("24 units: with the extracted wiring on vint, 32 mhz at mid codes with i_b near 49 ua")
s.grid(20, 60, 100)
for unit in range(BASE_UNITS):
    s.mim(f"C{unit + 1}", "vint", "vss", UNIT_SIDE, UNIT_SIDE)
s.write(Path(__file__).resolve().parent.parent / "integ.sch")
