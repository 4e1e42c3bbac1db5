"""Output buffer: reset drivers rst1/rst2 from q, qb and hold, and the clk driver."""
from pathlib import Path

from schematic import Schematic

HOLD_NMOS, HOLD_PMOS = 0.42, 0.84         # inverter widths, l 0.15
INPUT_NMOS, INPUT_PMOS = 0.65, 1.3
STACK_NMOS, STACK_PMOS = 1.5, 1           # rst nand3
PREDRIVER_NMOS, PREDRIVER_PMOS = 0.5, 1.2
DRIVER_NMOS, DRIVER_PMOS = 2, 4.5
LENGTH = 0.15

s = Schematic("outbuf", columns=6)
s.ports(("iopin", "vdd"), ("iopin", "vss"), ("ipin", "q"), ("ipin", "qb"), ("ipin", "hold"),
        ("opin", "rst1"), ("opin", "rst2"), ("opin", "clk"))

s.inverter("H", "hold", "holdn", HOLD_NMOS, HOLD_PMOS, "static input")
s.inverter("A", "q", "qn", INPUT_NMOS, INPUT_PMOS, "drives one nand3 input")
s.inverter("B", "qb", "qbn", INPUT_NMOS, INPUT_PMOS, "drives one nand3 input")
for side, own, other in (("1", "qn", "rst2"), ("2", "qbn", "rst1")):
    output = f"rst{side}"
    s.row()
    s.mos("nfet_01v8", f"MR{side}n1", output, own, f"s{side}a", "vss", STACK_NMOS, LENGTH, 1,
          f"{output} = not(not q and not hold and {other}): falls only with {other} high")
    s.mos("nfet_01v8", f"MR{side}n2", f"s{side}a", "holdn", f"s{side}b", "vss", STACK_NMOS, LENGTH, 1,
          "3-stack into 15 ff")
    s.mos("nfet_01v8", f"MR{side}n3", f"s{side}b", other, "vss", "vss", STACK_NMOS, LENGTH, 1, "3-stack into 15 ff")
    s.mos("pfet_01v8", f"MR{side}p1", output, own, "vdd", "vdd", STACK_PMOS, LENGTH, 1, "rising edge first")
    s.mos("pfet_01v8", f"MR{side}p2", output, "holdn", "vdd", "vdd", STACK_PMOS, LENGTH, 1, "minimum logic size")
    s.mos("pfet_01v8", f"MR{side}p3", output, other, "vdd", "vdd", STACK_PMOS, LENGTH, 1, "minimum logic size")
s.row()
s.inverter("C1", "q", "cn", PREDRIVER_NMOS, PREDRIVER_PMOS, "clk predriver, fanout 5")
s.inverter("C2", "cn", "clk", DRIVER_NMOS, DRIVER_PMOS, "clk driver: 150 ps edges into 50 ff")
s.row()
s.wire_load("Cwr1", "rst1", "vss", "3f")
s.wire_load("Cwr2", "rst2", "vss", "3f")
s.wire_load("Cwc", "clk", "vss", "2f")
s.write(Path(__file__).resolve().parent.parent / "outbuf.sch")
