"""The mismatch contribution table: the frequency's sensitivity to each device's mismatch, times the kit's sigma.

Run by signoff as a command bench (records/mismatch.toml, `make mismatch_table`): it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the drawn macro: every leaf extracted, the wires cell and the READY logic) and works in
$SIGNOFF_DIR. For each device it adds one perturbation to a copy of the netlist: one sigma of VT added to a
MOSFET's delvto, where the kit draws it, one sigma of R (in ohms) in series with a resistor, one sigma of the
integrator's MIM charge on vint. One ngspice process steps them in turn with alterparam (benches/mismatch.spice is
the fixed part) and the table is

    contribution (%) = 100 * |f(perturbed) / f(nominal) - 1|,   group = sqrt(sum of its devices' squares)

The kit's mismatch (combined/continuous models) varies only VT (delvto) of a MOSFET, the body and head of a poly
resistor and the area term of a MIM capacitor; the oxide (current factor) term is commented out in the kit.
It writes table.md (by group) and devices.csv (by device) and prints the unperturbed f and the sum.

    python3 -m retrim.mismatch [--jobs N] [--only REGEX] [--scale S]
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
STOP, WINDOW = 1.0e-6, (0.5e-6, 1.0e-6)
FC, TC = 512, 16

FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_lvt")
# group by cell and device name, or model where the leaf is extracted and its names are the extraction's; the first
# match wins
GROUPS = [
    ("integ", r"MP1$", "integrator sources MP1 (I_B copies)"),
    ("integ", r"MP2$", "integrator cascodes MP2"),
    ("integ", r"MN1$", "integrator reset switches"),
    ("integ", r"MIM$", "integrator MIM (base and ctrim units)"),
    ("bias", r"Mp1m$", "copy into R, Mp1m"),
    ("bias", r"Mp1c$", "copy into R, cascode Mp1c"),
    ("bias", r"MN1$", "VGS unit MN1 (bias)"),
    ("cmc", r"MN[34]$", "VGS units MN3, MN4"),
    ("bias", r"Mp2|Mp3|Mbc|Mn2|MN5|Rs|Rz|Mcx", "bias mirror: copy into x, vbp and vbpc diodes, loop devices"),
    ("cmc", r"MRC?\d$", "comparator references b*I_B (MR, MRC)"),
    ("cmc", r"RL\d$|MDR\d$|MLR\d$", "clamps RL and their replicas"),
    ("cmc", r"MD\d$|ML\d$", "detectors MD and loads ML"),
    ("cmc", r".", "first inverters and latch"),
    ("rtrim", r"Rh|Rg|res_", "resistor segments (rtrim)"),
    ("rtrim", r".", "rtrim switches and inverters"),
    ("ctrim", r".", "ctrim switches"),
    ("startup", r".", "start-up"),
    ("outbuf", r".", "output stage and reset logic"),
]


class MismatchError(ValueError):
    pass


def kit_coefficients(text):
    """the kit's matching constants (sw_mm_* of models_global.spice) and the nominal parameters used here"""
    found = {name: float(value) for name, value in
             re.findall(r"^\s*(?:\+|\.param)\s*(sw_\w+)\s*=\s*\{?\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", text, re.M)}
    if not found:
        raise MismatchError("no sw_ parameters in the kit text")
    return found


def kit():
    text = "".join((KIT / name).read_text() for name in
                   ("models_global.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"))
    return kit_coefficients(text)


def sigma_vt(model, w, l, coefficients):
    """one sigma of delvto (V) of one device of w x l um, as the kit's continuous models draw it"""
    name = "sw_mm_vth0_" + model
    if name not in coefficients:
        raise MismatchError(f"no matching constant {name}")
    sigma = coefficients[name] / math.sqrt(w * l)
    if model == "sky130_fd_pr__nfet_01v8":
        # nfet_01v8 draws inside swx_vth, which delvto scales by its geometry factor
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def sigma_r(model, w, l, coefficients):
    """one sigma of R (ohms) of one resistor, and its nominal value"""
    if model == "sky130_fd_pr__res_generic_po":
        nominal = coefficients["sw_rp1"] * l / w
        return nominal * coefficients["sw_mm_sky130_fd_pr__res_generic_po"] / math.sqrt(w * l), nominal
    if model == "sky130_fd_pr__res_high_po":
        # one head of 345.8312 ohm-um and the body, each with its own draw
        weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
        head = 345.8312 * coefficients["sw_poly_head_res"] / (weff + 0.1558)
        body = coefficients["sw_sky130_fd_pr__res_high_po_rs"] * (l + 0.247) / weff
        dhead = head * coefficients["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(w)
        dbody = body * coefficients["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(w * l)
        return math.hypot(dhead, dbody), head + body
    raise MismatchError(f"no mismatch rule for {model}")


def mim_unit(w, l, coefficients):
    """one MIM unit's capacitance and one sigma of it (F), area term only as in the kit"""
    wc, lc = w + coefficients["sw_cap_mim_dw"] * 1e6, l + coefficients["sw_cap_mim_dw"] * 1e6
    value = coefficients["sw_cap_mim_ca"] * wc * lc
    return value, value * coefficients["sw_mm_cmim"] / math.sqrt(wc * lc)


def mim_units_on(ctrim_units, fc, direct):
    """equivalent number of independent MIM units on vint at code fc: the base and the on bits count 1 each, an off
    bit's series pair counts each unit by the square of its share; ctrim_units is {bit: (top, bottom)}"""
    total = float(direct)
    for bit, (top, bottom) in ctrim_units.items():
        if (fc >> bit) & 1:
            total += top
        elif top and bottom:
            total += top * (bottom / (top + bottom)) ** 4 + bottom * (top / (top + bottom)) ** 4
    return total


@dataclass
class Line:
    cell: str
    index: int
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Unit:
    """a device of the schematic: one line, or the fingers that the extraction split it into"""
    cell: str
    name: str
    model: str
    w: float
    l: float
    lines: list = field(default_factory=list)
    group: str = ""
    sigma: float = 0.0
    kind: str = "vt"


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckts(text):
    """{name: (ports, [lines])} of a netlist, continuation lines joined"""
    found, current = {}, None
    for line in joined(text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def parse(cell, index, line):
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word and "'" not in word)
    plain = [word for word in words[1:] if "=" not in word]
    # quoted expressions (xschem's ad, as) hold spaces; they follow the model, so the plain words before them count
    for position, word in enumerate(words[1:]):
        if "=" in word:
            plain = [item for item in words[1:position + 1]]
            break
    return Line(cell, index, words[0], plain[:-1], plain[-1], params)


def number(value):
    scale = {"u": 1.0, "n": 1e-3}
    value = value.strip("'{} ")
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def family(model):
    return "sky130_fd_pr__res_high_po" if model.startswith("sky130_fd_pr__res_high_po") else model


def width(line):
    """a resistor's width: its parameter, or the fixed-width model's name (res_high_po_0p35)"""
    if "w" in line.params:
        return number(line.params["w"])
    tail = re.search(r"_(\d+)p(\d+)$", line.model)
    if not tail:
        raise MismatchError(f"{line.name}: no width")
    return float(f"{tail.group(1)}.{tail.group(2)}")


def flatten_core(schematic):
    """the schematic core's devices as (name, model, nets, params), with rosc_core's nets as the extraction names them"""
    cells = subckts(schematic)
    ports, lines = cells["rosc_core"]
    flat = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        child = words[-1]
        child_ports, child_lines = cells[child]
        mapping = dict(zip(child_ports, words[1:-1]))
        for index, inner in enumerate(child_lines):
            device = parse(child, index, inner)
            if device is None:
                continue
            nets = [mapping.get(net, f"{words[0].lower()}_{net}") for net in device.nets]
            flat.append((f"{words[0].lower()[1:]}.{device.name}", child, device, nets))
    return flat


def core_units(extracted_lines, schematic):
    """match the extraction's fingers to the schematic's devices by model, gate, source-drain pair and length"""
    def key(model, nets, l):
        if model in FETS:
            return (model, nets[1], frozenset((nets[0], nets[2])), round(l, 3))
        return (family(model), frozenset(nets[:2]))

    units = {}
    for name, child, device, nets in flatten_core(schematic):
        if device.model.endswith("cap_mim_m3_1"):
            continue
        l = number(device.params.get("l", "0"))
        k = key(device.model, nets, l)
        w = number(device.params["w"]) if device.model in FETS else width(device)
        if k in units:
            # devices in parallel (the compensation MOS) draw apart but act as one; they share one line of the table
            units[k].name += "+" + name.split(".")[1]
            units[k].w += w
        else:
            units[k] = Unit(child, name, device.model, w, l)
    spare, found_w = [], {}
    for line in extracted_lines:
        if line.model.endswith("cap_mim_m3_1"):
            continue
        k = key(line.model, line.nets, number(line.params.get("l", "0")))
        if k in units:
            units[k].lines.append(line)
            found_w[k] = found_w.get(k, 0.0) + (number(line.params["w"]) if line.model in FETS else 0.0)
        elif line.model in FETS and len(set(line.nets)) == 1:
            spare.append(line)
        else:
            raise MismatchError(f"extracted {line.name} ({line.model} {' '.join(line.nets)}) matches no device")
    for k, unit in units.items():
        if not unit.lines:
            raise MismatchError(f"schematic {unit.name} has no extracted device")
        if unit.model in FETS and abs(found_w[k] - unit.w) > 1e-6:
            raise MismatchError(f"{unit.name}: extracted width {found_w[k]:g} against {unit.w:g}")
    return list(units.values()), spare


def group_of(cell, name, model=""):
    device = name.split(".")[-1]
    for where, pattern, title in GROUPS:
        if where == cell and (re.search(pattern, device) or re.search(pattern, model)):
            return title
    raise MismatchError(f"no group for {cell} {name}")


def units_of(netlist, schematic, coefficients):
    """every device whose mismatch the kit draws, with its group and one sigma (V of VT, or ohms)"""
    cells = subckts(netlist)
    extracted = [line for index, text in enumerate(cells["rosc_core"][1])
                 if (line := parse("rosc_core", index, text)) is not None]
    units, spare = core_units(extracted, schematic)
    for cell in ("startup", "rtrim", "ctrim", "outbuf"):
        fingers = {}
        for index, text in enumerate(cells[cell][1]):
            line = parse(cell, index, text)
            # MIM units are taken with the integrators (ctrim_units); the kit draws no mismatch for its diodes
            if line is None or line.model.endswith("cap_mim_m3_1") or "__diode_" in line.model:
                continue
            l = number(line.params.get("l", "0"))
            w = number(line.params["w"]) if line.model in FETS else width(line)
            # a drawn device's fingers share its terminals: one unit, shifted together by the whole device's sigma
            key = (line.model, line.nets[1], frozenset((line.nets[0], line.nets[2])), round(l, 3)) \
                if line.model in FETS else None
            if key in fingers:
                fingers[key].w += w
                fingers[key].lines.append(line)
                continue
            unit = Unit(cell, f"{cell}.{line.name}", line.model, w, l, [line])
            units.append(unit)
            if key is not None:
                fingers[key] = unit
    for unit in units:
        unit.group = group_of(unit.cell, unit.name, unit.model)
        if unit.model in FETS:
            # n fingers of w/n each draw apart; their mean shift has the sigma of the whole device
            fingers = [number(line.params["w"]) for line in unit.lines] if unit.cell in ("bias", "integ", "cmc") \
                else [unit.w]
            unit.sigma = math.sqrt(sum((part / unit.w * sigma_vt(unit.model, part, unit.l, coefficients)) ** 2
                                       for part in fingers))
        else:
            unit.kind = "r"
            unit.sigma = sigma_r(family(unit.model), unit.w, unit.l, coefficients)[0]
    return units, spare


def instances(rosc_text):
    """how many times spice/rosc.spice places each leaf"""
    counts = {}
    for line in rosc_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def ctrim_units(netlist):
    """the ctrim array's MIM units: ({bit: (units from vint to the bit's node, units from it to vss)}, units from vint
    to vss)"""
    bits, direct = {}, 0
    for text in subckts(netlist)["ctrim"][1]:
        line = parse("ctrim", 0, text)
        if line is None or not line.model.endswith("cap_mim_m3_1"):
            continue
        nets = set(line.nets[:2])
        node = [int(found.group(1)) for net in nets if (found := re.fullmatch(r"b(\d+)", net))]
        if nets == {"vss"}:
            # the drawn array's dummy ring, both plates on vss
            continue
        if nets == {"vint", "vss"}:
            direct += 1
        elif node and "vint" in nets:
            top, bottom = bits.get(node[0], (0, 0))
            bits[node[0]] = (top + 1, bottom)
        elif node and "vss" in nets:
            top, bottom = bits.get(node[0], (0, 0))
            bits[node[0]] = (top, bottom + 1)
        else:
            raise MismatchError(f"ctrim {line.name}: MIM between {' '.join(line.nets)}")
    return bits, direct


def shifted_models(text, models):
    """copies of the kit's MOSFET subcircuits, named MODEL_mm, whose delvto adds the instance parameter dvt: the
    term where the kit draws its mismatch"""
    out = []
    for model in models:
        found = re.search(rf"^\.subckt\s+{model}\s+(d g s b\s+mult=1)\s*$(.*?)^\.ends {model}\s*$", text, re.M | re.S)
        if not found:
            raise MismatchError(f"no subcircuit {model} in the kit's models")
        body, count = re.subn(r"^(\+ delvto = \{.*)\}\s*$", r"\1 + dvt}", found.group(2), flags=re.M)
        if count != 1:
            raise MismatchError(f"{model}: {count} delvto lines, expected one")
        out += [f".subckt {model}_mm d g s b mult=1 dvt=0", body.strip("\n"), f".ends {model}_mm"]
    return "\n".join(out) + "\n"


def outside(text):
    """the lines of a netlist outside its subcircuits (an .include of a cell listed with a netlist of its own)"""
    found, inside = [], False
    for line in joined(text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif words and not inside:
            found.append(line)
    return found


def perturbed(netlist, units):
    """the netlist with a shift (param mmK, zero by default) at each unit: a MOSFET's delvto (through the MODEL_mm
    copy of its subcircuit), or a resistance in series with a resistor; its lines outside subcircuits kept"""
    cells = subckts(netlist)
    extra = {name: [] for name in cells}
    edits = {}
    for number_, unit in enumerate(units):
        param = f"mm{number_}"
        for line in unit.lines:
            nets = list(line.nets)
            if unit.kind == "vt":
                edits[(line.cell, line.index)] = (line.nets, nets, f"dvt={{{param}}}")
            else:
                nets[1] = f"mmr{number_}"
                edits[(line.cell, line.index)] = (line.nets, nets, "")
        if unit.kind != "vt":
            extra[unit.lines[0].cell].append(f"rmm{number_} mmr{number_} {unit.lines[0].nets[1]} {{1e-3 + {param}}}")
    out = outside(netlist)
    for name, (ports, lines) in cells.items():
        out.append(f".subckt {name} {' '.join(ports)}")
        for index, text in enumerate(lines):
            if (name, index) in edits:
                old, new, shift = edits[(name, index)]
                words = text.split()
                words[1:1 + len(old)] = new
                if shift:
                    words[1 + len(old)] += "_mm"
                    words.append(shift)
                text = " ".join(words)
            out.append(text)
        if name == "rosc_core":
            out += ["cmm1 vint1 vss {1e-21 + mmc1}", "cmm2 vint2 vss {1e-21 + mmc2}"]
        out += extra[name]
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def deck(header, netlist, cases, vdd, params):
    """one ngspice process: the nominal run and each case (name, param, value) in turn, each writing NAME.txt"""
    lines = ["* mismatch sensitivity", f".include {header}", f".include {netlist.parent / 'shifted_models.spice'}",
             f".include {netlist}",
             f".include {ROOT / 'benches' / 'mismatch.spice'}",
             ".param " + " ".join(f"{name}=0" for name in params), f".param vdd_mm={vdd:g}", ".control"]
    for name, param, value in cases:
        if param:
            lines.append(f"alterparam {param} = {value:.6g}")
        lines += ["reset", f"tran 0.1n {STOP:g} 0 0.1n", f"wrdata {name}.txt v(clk)", "destroy all"]
        if param:
            lines.append(f"alterparam {param} = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency(folder, name, vdd):
    data = measure.read_columns(folder / f"{name}.txt", ["clk"])
    return measure.frequency(data["time"], data["clk"], vdd / 2, *WINDOW)


def table(rows, nominal_hz):
    """rows of (group, name, sigma, unit, f_hz) into per-device and per-group contributions in %"""
    devices = []
    for group, name, sigma, unit, hz in rows:
        devices.append((group, name, sigma, unit, 100.0 * (hz / nominal_hz - 1.0)))
    groups = {}
    for group, name, sigma, unit, pct in devices:
        groups.setdefault(group, []).append((name, pct))
    summary = sorted(((group, math.sqrt(sum(p * p for _, p in items)), max(items, key=lambda item: abs(item[1])))
                      for group, items in groups.items()), key=lambda item: -item[1])
    total = math.sqrt(sum(value ** 2 for _, value, _ in summary))
    return devices, summary, total


def markdown(summary, total, counts):
    lines = ["| group | devices | sigma/mean of f, % | share of variance | largest device, % |", "|---|---|---|---|---|"]
    for group, value, (name, pct) in summary:
        share = (value / total) ** 2 if total else 0.0
        lines.append(f"| {group} | {counts[group]} | {value:.3f} | {100 * share:.1f} % | {name} {pct:+.3f} |")
    lines.append(f"| all, in quadrature | {sum(counts.values())} | {total:.3f} | 100 % | |")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--only", help="the devices whose names match this, while designing")
    parser.add_argument("--scale", type=float, default=1.0, help="perturbations in sigmas (a linearity check)")
    args = parser.parse_args()
    jobs = args.jobs
    try:
        coefficients = kit()
        schematic = (ROOT / "build" / "layout" / "rosc_core.spice").read_text()
        text = Path(netlist).read_text()
        units, spare = units_of(text, schematic, coefficients)
        if args.only:
            units = [unit for unit in units if re.search(args.only, unit.name)]
        copies = instances((ROOT / "spice" / "rosc.spice").read_text())
        unit_c, unit_sigma = mim_unit(1.0, 1.0, coefficients)
        direct = {side: sum(1 for line in subckts(text)["rosc_core"][1]
                            if "cap_mim_m3_1" in line and set(line.split()[1:3]) == {f"vint{side}", "vss"})
                  for side in (1, 2)}
        bits, ctrim_direct = ctrim_units(text)
        sigma_c = {side: unit_sigma * math.sqrt(mim_units_on(bits, FC, direct[side] + ctrim_direct))
                   for side in (1, 2)}
        (folder / "mismatch_netlist.spice").write_text(perturbed(text, units))
        (folder / "shifted_models.spice").write_text(
            shifted_models((KIT / "models_fet.spice").read_text(), sorted({unit.model for unit in units
                                                                           if unit.kind == "vt"})))
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        cases = [(f"u{k}", f"mm{k}", args.scale * unit.sigma) for k, unit in enumerate(units)]
        cases += [("c1", "mmc1", args.scale * sigma_c[1]), ("c2", "mmc2", args.scale * sigma_c[2])]
        params = [param for _, param, _ in cases]
        chunks = [cases[part::jobs] for part in range(jobs)]
        chunks[0].insert(0, ("nominal", None, 0.0))
        runs = []
        for part, chunk in enumerate(chunks):
            path = folder / f"part{part}.sp"
            path.write_text(deck(header, folder / "mismatch_netlist.spice", chunk, vdd, params))
            with open(folder / f"part{part}.log", "w") as log:
                runs.append(subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT))
        failed = [part for part, process in enumerate(runs) if process.wait() != 0]
        for part in range(len(chunks)):
            log = (folder / f"part{part}.log").read_text(errors="replace")
            if part in failed or re.search(r"^Error|Timestep too small|singular matrix", log, re.M | re.I):
                raise MeasureError(f"ngspice failed in part{part}.sp; see part{part}.log")
        nominal = frequency(folder, "nominal", vdd)
        rows = []
        for k, unit in enumerate(units):
            hz = frequency(folder, f"u{k}", vdd)
            if copies.get(unit.cell, 1) > 1:
                # one source in the leaf moves every copy alike; the copies draw apart, each with half the shift
                hz = nominal * (1.0 + (hz / nominal - 1.0) / math.sqrt(copies[unit.cell]))
            hz = nominal * (1.0 + (hz / nominal - 1.0) / args.scale)
            rows.append((unit.group, unit.name, unit.sigma, "V" if unit.kind == "vt" else "ohm", hz))
        for side in (1, 2):
            hz = frequency(folder, f"c{side}", vdd)
            rows.append(("integrator MIM (base and ctrim units)", f"vint{side} MIM", sigma_c[side], "F",
                         nominal * (1.0 + (hz / nominal - 1.0) / args.scale)))
    except (MeasureError, MismatchError, KeyError, OSError) as error:
        print(f"mismatch bench: {error}", file=sys.stderr)
        return 1
    devices, summary, total = table(rows, nominal)
    counts = {}
    for group, *_ in devices:
        counts[group] = counts.get(group, 0) + 1
    with open(folder / "devices.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["group", "device", "sigma", "unit", "df_pct"])
        for group, name, sigma, unit, pct in devices:
            writer.writerow([group, name, f"{sigma:.6g}", unit, f"{pct:.6g}"])
    (folder / "table.md").write_text(markdown(summary, total, counts))
    print(f"f_nominal_mhz = {nominal / 1e6:.6g}")
    print(f"sum_pct = {total:.6g}")
    print(f"dummies = {len(spare)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
