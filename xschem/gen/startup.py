"""Start-up: senses current in a cascoded i_b/8 copy, injects into node x until it flows, then releases hold."""
from pathlib import Path

from schematic import Schematic

SENSE_WIDTH = 3.75         # msm, msc: i_b/8 of the 30/3 unit copy
SENSE_LENGTH = 3
SENSE_CASCODE_LENGTH = 0.5
PULLDOWN_WIDTH = 0.5       # mpd chain, gates on vdd
PULLDOWN_LENGTH = 20
PULLDOWN_COUNT = 2
FILTER_SIDE = 8            # mcs mos capacitor, w = l
LOGIC_PMOS_WIDTH = 1
LOGIC_NMOS_WIDTH = 0.5
LOGIC_LENGTH = 0.15
INJECTOR_WIDTH = 1         # minj, regular vt pfet
INJECTOR_LENGTH = 0.15

s = Schematic("startup", columns=3)
s.ports(("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbp"), ("ipin", "vbpc"), ("iopin", "inj"), ("opin", "hold"))

s.mos("pfet_01v8_lvt", "Msm", "cs", "vbp", "vdd", "vdd", SENSE_WIDTH, SENSE_LENGTH, 1,
      "i_b/8 copy: senses current, not vbp alone")
s.mos("pfet_01v8_lvt", "Msc", "sn", "vbpc", "cs", "vdd", SENSE_WIDTH, SENSE_CASCODE_LENGTH, 1,
      "cascode: no current until vbpc is up too")
s.wire_load("cws", "cs", "vdd", "2f")
s.row()
for index in range(PULLDOWN_COUNT):
    drain = "sn" if index == 0 else f"pd{index}"
    source = "vss" if index == PULLDOWN_COUNT - 1 else f"pd{index + 1}"
    s.mos("nfet_01v8", f"Mpd{index}", drain, "vdd", source, "vss", PULLDOWN_WIDTH, PULLDOWN_LENGTH, 1,
          "long-l weak pull-down: about i_b/40, below the copy at every corner")
s.wire_load("cwn", "sn", "vss", "3f")
s.row()
s.mos("nfet_01v8", "Mcs", "vss", "sn", "vss", "vss", FILTER_SIDE, FILTER_SIDE, 1,
      "mos capacitor 0.5 pf: filters ramp kicks, delays hold past the loop settling")

for tag, gate, output, pmos_reason in (("1", "sn", "on", "logic inverter"), ("2", "on", "en_n", "logic inverter"),
                                       ("3", "en_n", "hold", "hold driver")):
    s.row()
    s.mos("pfet_01v8", f"Mip{tag}", output, gate, "vdd", "vdd", LOGIC_PMOS_WIDTH, LOGIC_LENGTH, 1, pmos_reason)
    s.mos("nfet_01v8", f"Min{tag}", output, gate, "vss", "vss", LOGIC_NMOS_WIDTH, LOGIC_LENGTH, 1,
          "minimum nmos, static load")
s.row()
s.wire_load("cwo", "on", "vss", "2f")
s.wire_load("cwe", "en_n", "vss", "2f")
s.row()
s.mos("pfet_01v8", "Minj", "inj", "en_n", "vdd", "vdd", INJECTOR_WIDTH, INJECTOR_LENGTH, 1,
      "injector: about 3x i_b when on; regular vt keeps its leakage off at ff 125 c")
s.write(Path(__file__).resolve().parent.parent / "startup.sch")
