"""The model bench: block runs at the corner, the period model built from them, and the whole macro at mid codes.

Run by signoff as a command bench at each corner: it reads $SIGNOFF_HEADER (models, vdd) and $SIGNOFF_NETLIST (the
cells) and works in $SIGNOFF_DIR. The block runs instantiate the cells from benches/rosc_bench.spice, wired as in
spice/rosc.spice but not through it; only the whole-macro run goes through spice/rosc.spice (benches/clock_bench.spice).
It writes the model's parameters to model.json and prints err_pct, the model's period against the transistors'.
With --ends (make model-records) it also gives the model's period jitter (jitter_ps, from the jitter bench's noise
runs on the model's own ramp) and runs the whole macro at fc = 0, 64, 128, 256, 384 and 1023 at 27 C, writing
ends.json. The model row needs neither, and the jitter row has the jitter bench of its own.
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model, post, trimbench
from .measure import MeasureError
from .model import ModelError

ROOT = Path(__file__).resolve().parent.parent
TEMPS = (-40.0, 27.0, 125.0)
RESISTOR_TEMPS = (-40.0, -5.0, 27.0, 75.0, 125.0)
CHECK_CODES = (8, 16, 24)
# the ramps settle by 0.4 us: over 0.6 to 1.2 us the model's f differs by 30 ppm or less (doc/design-notes.md, Run time)
RAMP_STOP, WINDOW = 0.8e-6, (0.4e-6, 0.8e-6)
ARRAY_VOLTS = 0.35
TRIP_SWEEP = (0.4, 0.9, 0.004)
NODES = ["vr"] + [f"n{bit}" for bit in range(1, model.BITS)] + [f"{foot}{bit}" for foot in "hg"
                                                                for bit in range(model.BITS)]


def tag(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}"


def run(folder, name, text, temps):
    """one ngspice process; refuses a failed run and one that ran at other temperatures than asked"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    # ngspice's notes on stderr would break the lines that the deck prints, so they go to a file of their own
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=notes)
    log = (folder / f"{name}.log").read_text(errors="replace")
    notes = (folder / f"{name}.err").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^Error|Timestep too small|singular matrix", log + notes, re.M | re.I):
        raise MeasureError(f"ngspice failed in {path}; see {name}.log")
    ran = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if temps is None:
        temps = ran[:1] * max(len(ran), 1) if ran else [math.nan]
    if len(ran) != len(temps) or any(abs(got - want) > 0.01 for got, want in zip(ran, temps)):
        raise MeasureError(f"{name}.log: analyses at {ran} C, asked for {list(temps)} C")
    return log


def probe(netlist, net):
    """an inner net of the comparator, named as the extraction labels it or as the schematic has it"""
    text = Path(netlist).read_text(errors="replace")
    return f"xcore.xcmc_{net}" if f"xcmc_{net}" in text else f"xcore.xcmc.{net}"


def block_deck(header, netlist, plan):
    """the macro's blocks from rosc_bench.spice: a free-running ramp at each (temp, fc), and the static trip of each
    side at each temperature with vint forced through 1 ohm"""
    lines = ["* model block runs", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches' / 'rosc_bench.spice'}",
             ".param rforce=1e12 fcup=1e12",
             "vsup sup 0 dc {vdd} pwl(0 0 10n {vdd})", "rsup sup vdd 1", "vxg inj xg 0",
             "vf1 f1 0 dc 0", "vf2 f2 0 dc 0", "rf1 f1 vint1 {rforce}", "rf2 f2 vint2 {rforce}",
             "* fc = 1023: the low code net pulled up hard against its 1 kohm to ground",
             "rfu fcl vdd {fcup}",
             ".options method=gear reltol=1e-4", ".control", "set wr_singlescale"]
    trip1, trip2 = probe(netlist, "t1b"), probe(netlist, "t2b")
    temps = []
    for temp, fc in plan["ramps"]:
        up = "10" if fc == model.FC_MAX else "1e12"
        lines += ["alterparam rforce = 1e12", f"alterparam fcup = {up}", "reset", f"option temp = {temp:g}",
                  f"tran 0.05n {RAMP_STOP:g} 0 0.05n",
                  f"wrdata ramp_{tag(temp)}_{fc}.txt v(vdd) v(vint1) v(vint2) v(rst1) v(rst2) i(vir)", "destroy all"]
        temps.append(temp)
    start, stop, step = TRIP_SWEEP
    for temp in plan["trips"]:
        lines += ["alterparam rforce = 1", "alterparam fcup = 1e12", "reset", f"option temp = {temp:g}",
                  f"dc vf1 {start:g} {stop:g} {step:g}", f"wrdata trip_{tag(temp)}/cmc_dc1.txt v(vdd) v(vint1) v({trip1}) i(vir)",
                  f"dc vf2 {start:g} {stop:g} {step:g}", f"wrdata trip_{tag(temp)}/cmc_dc2.txt v(vdd) v(vint2) v({trip2}) i(vir)",
                  "destroy all"]
        temps += [temp, temp]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", temps


def resistor_deck(header, netlist, points):
    """rtrim alone, fed with the macro's I_B at each (temp, tc, current); prints every node of the chain"""
    lines = ["* model rtrim runs", f".include {header}", f".include {netlist}", ".param code=16 ib=50u",
             "vsup vdd 0 {vdd}", "iin 0 vr {ib}", "xr vr 0 vdd t0 t1 t2 t3 t4 rtrim"]
    for bit in range(model.BITS):
        value = f"(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))"
        lines += [f"rt{bit}h t{bit} vdd {{1k + 1e12*(1 - {value})}}", f"rt{bit}l t{bit} 0 {{1k + 1e12*{value}}}"]
    lines += [".control"]
    for temp, tc, current in points:
        lines += [f"alterparam code = {tc:d}", f"alterparam ib = {current:.6e}", "reset", f"option temp = {temp:g}", "op"]
        lines += [f"let p_{node} = v({'vr' if node == 'vr' else 'xr.' + node})" for node in NODES]
        lines += ["echo chain " + f"{temp:g} {tc:d} {current:.6e} " + " ".join(f"$&p_{node}" for node in NODES),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_deck(header, netlist, temp):
    """the frequency array alone on vint held at mid ramp: C at every code from its ac current"""
    lines = ["* model ctrim runs", f".include {header}", f".include {netlist}", "vsup vdd 0 {vdd}",
             "xct vint 0 vdd fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 ctrim", f"vm vint 0 dc {ARRAY_VOLTS} ac 1"]
    lines += [f"vfc{bit} fs{bit} 0 0" for bit in range(10)] + [f"rfc{bit} fs{bit} fc{bit} 1k" for bit in range(10)]
    lines += [".control", f"option temp = {temp:g}", "op", "let vhop = v(vdd)", "setplot const", "let vh = op1.vhop",
              "let code = 0", "while code < 1024", "  let rem = code", "  let k = 0",
              "  while k < 10", "    let bit = rem - 2*floor(rem/2)", "    let val = bit*vh",
              "    alter vfc$&k dc = $&val", "    let rem = floor(rem/2)", "    let k = k + 1", "  end",
              "  ac lin 1 1e6 1e6", "  let ctmp = imag(-i(vm))/(2*pi*1e6)", "  echo array $&code $&ctmp",
              "  destroy all", "  let code = code + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jitter_deck(header, netlist):
    """the jitter bench's circuit and analyses (benches/jitter.sp) on the drawn core and its neighbours of the
    netlist, in this bench's header"""
    body = (ROOT / "benches" / "jitter.sp").read_text().splitlines()[1:]
    # the header gives the corner's vdd, so the deck's own default goes; the netlist holds every cell, wires too
    kept = [line for line in body if not re.match(r"\.(lib|include|end)\b(?!c)|\.param vdd\b", line.strip(), re.I)]
    fixture = [line for line in (ROOT / "benches" / "core_fixture.spice").read_text().splitlines()
               if not re.match(r"\.include\b", line.strip(), re.I)]
    return "\n".join(["* model noise runs", f".include {header}", f".include {netlist}"] + fixture + kept + [".end"]) + "\n"


def jitter(folder, header, netlist, built, temp):
    """the model's period jitter: the noise of the jitter bench's parts, on the model's own ramp"""
    run(folder, "jitter", jitter_deck(header, netlist), None)
    kelvin = 273.15 + temp
    parts = post.jitter(folder, half_period=0.5 * built.period(model.FC_MID, model.TC_MID, temp), kelvin=kelvin)
    charge = measure.read_columns(folder / "jitter_ramp.txt", ["vint", "trip", "charge"])["charge"][-1]
    charge_noise = 1e-12 * parts["sigma_source_ps"] * charge
    comparator_noise = 1e-12 * parts["sigma_comparator_ps"] * 1e9 * parts["slope_v_per_ns"]
    found = []
    for side in built.sides:
        vtrip = float(model.parabola(built.temps, side.vtrip, temp))
        slope = vtrip / built.ramp(side, model.FC_MID, model.TC_MID, temp)
        capacitance = float(model.parabola(built.temps, side.kappa, temp)) * side.a
        found.append(model.period_jitter(charge_noise, comparator_noise, capacitance, capacitance * slope, slope, kelvin))
    return 1e12 * float(np.mean(found))


def read_chain(log):
    found = []
    for line in re.findall(r"^chain (.*)$", log, re.M):
        fields = line.split()
        if len(fields) != 3 + len(NODES):
            raise MeasureError(f"a garbled chain line: {line!r}")
        temp, tc, current = float(fields[0]), int(fields[1]), float(fields[2])
        found.append((temp, tc, current, dict(zip(NODES, map(float, fields[3:])))))
    return found


def read_array(log):
    found = {}
    for code, value in re.findall(r"^array (\S+) (\S+)$", log, re.M):
        found[int(float(code))] = float(value)
    if sorted(found) != list(range(model.FC_MAX + 1)):
        raise MeasureError(f"array.log: {len(found)} codes, not 0..{model.FC_MAX}")
    return [found[code] for code in range(model.FC_MAX + 1)]


def build(folder, header, netlist, vdd, corner):
    """block runs, then the model; returns the model and the block figures it was built from"""
    plan = {"ramps": [(temp, model.FC_MID) for temp in TEMPS] + [(27.0, model.FC_MAX)], "trips": TEMPS}
    for temp in TEMPS:
        (folder / f"trip_{tag(temp)}").mkdir(exist_ok=True)
    # each ramp and each temperature's trips as an ngspice process of its own, all seven at once (one thread and about
    # 0.39 GB each): the model bench is among the last rows of a run and its fault's, when most cores are idle
    parts = [(f"blocks_{tag(temp)}_{fc}", {"ramps": [(temp, fc)], "trips": ()}) for temp, fc in plan["ramps"]]
    parts += [(f"blocks_trip_{tag(temp)}", {"ramps": (), "trips": (temp,)}) for temp in plan["trips"]]
    trimbench.at_once(lambda name, part: run(folder, name, *block_deck(header, netlist, part)), parts, most=len(parts))

    trips = {temp: [post.static_trip(folder / f"trip_{tag(temp)}", side) for side in (1, 2)] for temp in TEMPS}
    names = ["vdd", "vint1", "vint2", "rst1", "rst2", "i_r"]
    found = {}
    for temp, fc in plan["ramps"]:
        data = measure.read_columns(folder / f"ramp_{tag(temp)}_{fc}.txt", names)
        found[temp, fc] = model.ramps(data, [trips[temp][0][0], trips[temp][1][0]], WINDOW)

    # the resistor at the macro's own current, between the block runs' temperatures on a parabola
    currents = [np.mean([side["ib"] for side in found[temp, model.FC_MID]]) for temp in TEMPS]
    points = [(temp, tc, float(model.parabola(TEMPS, currents, temp))) for temp in RESISTOR_TEMPS
              for tc in (0, model.TC_MAX) + CHECK_CODES]
    chain = read_chain(run(folder, "resistor", resistor_deck(header, netlist, points), [p[0] for p in points]))
    if len(chain) != len(points):
        raise MeasureError(f"resistor.log: {len(chain)} chain lines for {len(points)} runs")
    resistor = model.fit_resistor({kind: [(temp, volts, current) for temp, tc, current, volts in chain
                                          if tc == (0 if kind == "high" else model.TC_MAX)] for kind in model.KINDS})
    spread = max(abs(resistor.value(tc, temp) / (volts["vr"] / current) - 1.0) for temp, tc, current, volts in chain)

    array = read_array(run(folder, "array", array_deck(header, netlist, 27.0), [27.0] * (model.FC_MAX + 2)))

    sides = []
    for index in range(2):
        mid = [found[temp, model.FC_MID][index] for temp in TEMPS]
        vtrip = [trips[temp][index][0] for temp in TEMPS]
        kappa = [part["ib"] * part["ramp"] / volts for part, volts in zip(mid, vtrip)]
        rho = [volts / (trips[temp][index][1] * resistor.value(model.TC_MID, temp)) for temp, volts in zip(TEMPS, vtrip)]
        top = found[27.0, model.FC_MAX][index]
        at27 = mid[TEMPS.index(27.0)]
        kappa_top = top["ib"] * top["ramp"] / vtrip[TEMPS.index(27.0)]
        a = model.charging_ratio(kappa[TEMPS.index(27.0)], kappa_top, array[model.FC_MID], array[model.FC_MAX])
        sigma = model.slope_exponent(at27["ramp"], at27["tau"], top["ramp"], top["tau"])
        sides.append(model.Side(tuple(kappa), tuple(rho), tuple(part["tau"] for part in mid), tuple(vtrip), a, sigma))
    built = model.Model(corner, vdd, TEMPS, resistor, tuple(sides), tuple(float(c) for c in array))
    model.check(built)
    blocks = {"r_fit_pct": 100.0 * spread}
    for temp in TEMPS:
        parts = found[temp, model.FC_MID]
        blocks[f"t_half_{tag(temp)}_ns"] = 1e9 * np.mean([part["ramp"] + part["tau"] for part in parts])
    return built, blocks


def figures(built, temp, f_whole):
    """the model's figures at the corner's temperature and mid codes, against the whole macro's frequency"""
    period = built.period(model.FC_MID, model.TC_MID, temp)
    diff = 100.0 * (period * f_whole - 1.0)
    sides = built.sides
    table = {"err_pct": abs(diff), "diff_pct": diff, "f_model_mhz": 1e-6 / period, "f_tran_mhz": f_whole / 1e6,
             "r_kohm": 1e-3 * built.resistor.value(model.TC_MID, temp),
             "switch_share_pct": 100.0 * built.resistor.switch_share(model.TC_MID, temp)}
    for index, side in enumerate(sides, 1):
        table[f"c_eff{index}_ff"] = 1e15 * float(model.parabola(built.temps, side.kappa, temp)) * side.a
        table[f"a{index}"] = side.a
        table[f"rho{index}"] = float(model.parabola(built.temps, side.rho, temp))
        table[f"vtrip{index}_v"] = float(model.parabola(built.temps, side.vtrip, temp))
        table[f"tau{index}_ns"] = 1e9 * float(model.parabola(built.temps, side.tau, temp))
        table[f"sigma{index}"] = side.sigma
    return table


def ends(folder, header, netlist, built, vdd, temp=27.0, codes=(0, 64, 128, 256, 384, model.FC_MAX)):
    """the whole macro at the frequency code's ends, against the model; a clock that stops is recorded as such"""
    runs = [(f"end{fc}", temp, vdd, fc, model.TC_MID) for fc in codes]
    run(folder, "ends", trimbench.deck(header, netlist, runs), [temp] * len(runs))
    found = {}
    for name, _, _, fc, tc in runs:
        data = measure.read_columns(folder / f"{name}.txt", ["clk"])
        try:
            f_tran = measure.frequency(data["time"], data["clk"], vdd / 2, *trimbench.WINDOW)
        except MeasureError:
            f_tran = None
        found[fc] = {"f_model_hz": float(built.frequency(fc, tc, temp)), "f_tran_hz": f_tran, "temp": temp, "tc": tc}
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        if temp not in TEMPS:
            raise ModelError(f"the block runs cover {TEMPS} C, not the corner's {temp:g} C")
        # the whole macro at mid codes runs beside the block runs
        with ThreadPoolExecutor(max_workers=1) as pool:
            whole_run = pool.submit(trimbench.simulate, folder, "whole", [("whole", temp, vdd, model.FC_MID,
                                                                            model.TC_MID)], header, netlist)
            built, blocks = build(folder, header, netlist, vdd, corner)
            whole = whole_run.result()
        (folder / "model.json").write_text(json.dumps(built.as_dict(), indent=1) + "\n")
        table = figures(built, temp, whole["whole"]) | blocks
        if "--ends" in argv:
            table["jitter_ps"] = jitter(folder, header, netlist, built, temp)
            found = ends(folder, header, netlist, built, vdd)
            (folder / "ends.json").write_text(json.dumps({str(fc): value for fc, value in found.items()}, indent=1) + "\n")
            for fc, value in found.items():
                table[f"clock_fc{fc}"] = int(value["f_tran_hz"] is not None)
                if value["f_tran_hz"] is not None:
                    table[f"diff_fc{fc}_pct"] = 100.0 * (value["f_tran_hz"] / value["f_model_hz"] - 1.0)
    except (MeasureError, ModelError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
