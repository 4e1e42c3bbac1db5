"""A gate netlist from the flow (structural Verilog of sky130_fd_sc_hd cells) as one SPICE file: the module as a
subcircuit with vdd and vss appended to its ports, and a copy of each cell it uses from the kit's transistor netlist.

    python3 -m retrim.gates NETLIST.v KIT.spice OUT.spice [PORT ...]

The ports, when given, set the subcircuit's port order (they must be the module's ports exactly), since the flow
writes them in an order of its own.

The kit's cell netlists carry no junction areas, so each MOSFET copied gets the areas and perimeters that the kit's
xschem symbols give a one-finger device (0.29 um of diffusion either side of the gate). A cell whose kit netlist holds
no device (tap and fill cells) is left out, and the file lists it. Power pins come from the kit's port list: VPWR and
VPB go to vdd, VGND and VNB to vss.
"""

import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
DIFFUSION = 0.29


class NetlistError(ValueError):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def spice_name(name):
    """A Verilog net name (escaped or plain, with an index) as a SPICE node name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$.]*", name):
        raise NetlistError(f"net {name!r} has no SPICE name")
    return name.replace("$", "_")


def parse_verilog(text):
    """The one module of a flat gate netlist: (name, ports in order, {port: direction}, instances, aliases).

    Each instance is (cell, name, {pin: net}); aliases are the (left, right) pairs of its assign statements.
    """
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\\\S+|\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules in the netlist, expected one")
    name, header, body = modules[0]
    ports = [port.strip() for port in header.split(",") if port.strip()]
    directions, instances, aliases, widths = {}, [], [], {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = re.fullmatch(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)", statement)
        if declared:
            kind, _, high, low, names = declared.groups()
            for net in names.split(","):
                net = net.strip()
                if kind != "wire":
                    directions[net] = kind
                if high is not None:
                    widths[net] = (int(high), int(low))
            continue
        assigned = re.fullmatch(r"assign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*(\S+(?:\s*\[\d+\])?)", statement)
        if assigned:
            left, right = (part.replace(" ", "") for part in assigned.groups())
            if re.fullmatch(r"\d*'[bdh][0-9a-fA-F]+", right):
                raise NetlistError(f"assign of a constant ({statement}): the flow should tie it with a cell")
            aliases.append((left, right))
            continue
        placed = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
        if placed:
            cell, instance, pins = placed.groups()
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
                if re.fullmatch(r"\d*'[bdh][0-9a-fA-F]+", net):
                    raise NetlistError(f"{instance}.{pin} is tied to a constant ({net})")
                connections[pin] = net.replace(" ", "") if net else None
            if re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", pins).strip(" ,"):
                raise NetlistError(f"instance {instance}: pins not read: {pins}")
            instances.append((cell, instance, connections))
            continue
        raise NetlistError(f"a statement not read: {statement[:80]}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {missing}")
    buses = [port for port in ports if port in widths]
    if buses:
        raise NetlistError(f"bus ports are not supported: {buses}")
    return name, ports, directions, instances, aliases


def parse_kit(text):
    """{cell: (ports, device lines)} of a SPICE library of subcircuits."""
    cells = {}
    current = None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line.strip())
    return cells


def with_junctions(line):
    """A kit MOSFET line with ad, as, pd and ps added; other devices unchanged."""
    words = line.split()
    if not words[0].upper().startswith("X") or len(words) < 6 or "fet" not in words[5]:
        return line
    parameters = dict(word.split("=", 1) for word in words[6:])
    if any(key in parameters for key in ("ad", "as", "pd", "ps")):
        return line
    width = parameters.get("w")
    if width is None:
        raise NetlistError(f"a MOSFET with no width: {line}")
    # the kit writes widths as 420000u, which its models read as 0.42 um
    micrometres = float(width[:-1]) * 1e-6 if width.endswith("u") else float(width)
    area, perimeter = micrometres * DIFFUSION, 2 * (micrometres + DIFFUSION)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def convert(verilog_text, kit_text, source="the flow's netlist", order=None):
    name, ports, directions, instances, aliases = parse_verilog(verilog_text)
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"ports {list(order)} asked for, the module has {ports}")
        ports = list(order)
    kit = parse_kit(kit_text)
    # assigns join nets; a port keeps its own name
    joined = {}

    def root(net):
        while net in joined:
            net = joined[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if b in ports and a in ports:
            raise NetlistError(f"assign joins two ports, {left} and {right}")
        if b in ports:
            joined[a] = b
        else:
            joined[b] = a

    lines, left_out, used, named = [], {}, {}, {}

    def node(net):
        spice = spice_name(net)
        if named.setdefault(spice, net) != net:
            raise NetlistError(f"nets {named[spice]} and {net} would share the SPICE name {spice}")
        return spice

    for cell, instance, connections in instances:
        if cell not in kit:
            raise NetlistError(f"cell {cell} (instance {instance}) is not in the kit's netlist")
        cell_ports, devices = kit[cell]
        if not devices:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        unknown = set(connections) - set(cell_ports)
        if unknown:
            raise NetlistError(f"instance {instance} of {cell}: pins {sorted(unknown)} are not the cell's")
        nodes = []
        for pin in cell_ports:
            if connections.get(pin):
                nodes.append(node(root(connections[pin])))
            elif pin in POWER and pin not in connections:
                nodes.append(POWER[pin])
            else:
                nodes.append(node(f"nc_{instance.lstrip(chr(92))}_{pin}"))
        lines.append(f"x{node(instance)} {' '.join(nodes)} {cell}")
        used[cell] = cell_ports, devices
    for port in ports:
        if not any(spice_name(port) in line.split()[1:-1] for line in lines):
            raise NetlistError(f"port {port} reaches no cell")

    text = [f"* {name}: generated by retrim/gates.py from {source}; do not edit",
            "* kit cells below from the kit's sky130_fd_sc_hd transistor netlist, with junction areas added"]
    for cell, count in sorted(left_out.items()):
        text.append(f"* left out, no devices in the kit's netlist: {count} x {cell}")
    text.append(f".subckt {name} {' '.join(spice_name(port) for port in ports)} vdd vss")
    text += lines
    text.append(f".ends {name}")
    for cell, (cell_ports, devices) in sorted(used.items()):
        text.append("")
        text.append(f".subckt {cell} {' '.join(cell_ports)}")
        text += [with_junctions(line) for line in devices]
        text.append(".ends")
    return "\n".join(text) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m retrim.gates NETLIST.v KIT.spice OUT.spice [PORT ...]", file=sys.stderr)
        return 2
    netlist, kit, out = map(Path, argv[:3])
    try:
        text = convert(netlist.read_text(), kit.read_text(), source=netlist.name, order=argv[3:] or None)
    except (OSError, NetlistError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
