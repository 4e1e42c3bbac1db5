"""Writes the schematic text of the regular trim arrays (ctrim, rtrim): ports, kit devices on a grid with labels on
their pins, a reason beside each."""

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# the kit symbol's default source/drain area and perimeter expressions
MOS_DEFAULTS = [
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
    "sa=0 sb=0 sd=0",
]

CHARACTER = 6  # width of a size 0.2 text character in schematic units, with a margin


def number(value):
    if isinstance(value, str):
        return value
    if float(value).is_integer():
        return str(int(value))
    return repr(float(value))


class Schematic:
    def __init__(self, cell, columns=4, pitch=300, height=220):
        self.lines = list(HEADER)
        self.label_count = 0
        self.port_count = 0
        self.text(f"typed out by xschem/{cell}.py: edit the script, not this file", -600, -100)
        self.y = 0
        self.x = 0
        self.column = 0
        self.grid(columns, pitch, height)

    def grid(self, columns, pitch, height):
        """start a new row; later devices wrap after columns, each at least pitch wide"""
        self.row()
        self.columns, self.pitch, self.height = columns, pitch, height

    def row(self):
        if self.column:
            self.y += self.height
        self.x = 0
        self.column = 0

    def place(self, reason, offset):
        """next grid point for a device, with its reason offset to the right; the column widens to fit it"""
        if self.column == self.columns:
            self.row()
        x, y = self.x, self.y + 50
        if reason:
            self.text(reason, x + offset, y - 10)
            self.x += max(self.pitch, offset + CHARACTER * len(reason) + 60)
        else:
            self.x += self.pitch
        self.column += 1
        return x, y

    def text(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def note(self, text):
        self.row()
        self.text(text, 0, self.y)
        self.y += 30

    def label(self, net, x, y, right=True):
        self.label_count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def ports(self, *ports):
        """(kind, net) pairs, kind ipin, opin or iopin; the subcircuit takes its ports in this order"""
        for kind, net in ports:
            self.port_count += 1
            self.lines.append(f"C {{devices/{kind}.sym}} -600 {40 * self.port_count} 0 0 "
                              f"{{name=p{self.port_count} lab={net}}}")

    def instance(self, symbol, name, x, y, attributes):
        text = "\n".join([f"name={name}"] + attributes)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}\n}}")

    def mos(self, model, name, drain, gate, source, body, width, length, fingers, reason):
        x, y = self.place(reason, 100)
        self.instance(f"sky130_fd_pr/{model}.sym", name, x, y,
                      [f"W={number(width)}", f"L={number(length)}", f"nf={fingers}", "mult=1"]
                      + MOS_DEFAULTS + [f"model={model}", "spiceprefix=X"])
        drain_side = 30 if model.startswith("pfet") else -30
        self.label(gate, x - 20, y, right=False)
        self.label(drain, x + 20, y + drain_side)
        self.label(source, x + 20, y - drain_side)
        self.label(body, x + 20, y)

    def resistor(self, model, name, plus, minus, body, reason, **size):
        """res_high_po* (body on the substrate net) or res_generic_po (body None); size holds W and/or L in um"""
        x, y = self.place(reason, 130)
        r = size.pop("r", None)
        # the kit symbol passes W, L and m only: the model's r rides after m
        mult = f"mult=\"1 r='{r}'\"" if r is not None else "mult=1"
        self.instance(f"sky130_fd_pr/{model}.sym", name, x, y,
                      [f"{key}={number(value)}" for key, value in size.items()]
                      + [f"model={model}", "spiceprefix=X", mult])
        self.label(plus, x, y - 30)
        self.label(minus, x, y + 30)
        if body is not None:
            self.label(body, x - 20, y, right=False)

    def mim(self, name, top, bottom, width=1, length=1, reason=""):
        x, y = self.place(reason, 70)
        self.instance("sky130_fd_pr/cap_mim_m3_1.sym", name, x, y,
                      [f"W={number(width)}", f"L={number(length)}", "MF=1", "model=cap_mim_m3_1", "spiceprefix=X"])
        self.label(top, x, y - 30)
        self.label(bottom, x, y + 30)

    def diode(self, name, anode, cathode, area, perim, reason=""):
        """kit junction diode sky130_fd_pr__diode_pw2nd_05v5 (anode the p substrate); area um2, perim um"""
        x, y = self.place(reason, 70)
        self.instance("sky130_fd_pr/diode.sym", name, x, y,
                      ["model=diode_pw2nd_05v5", f"area={number(area)}", f"perim={number(perim)}", "spiceprefix=X"])
        self.label(anode, x, y + 30)
        self.label(cathode, x, y - 30)

    def write(self, path):
        with open(path, "w") as file:
            file.write("\n".join(self.lines) + "\n")
