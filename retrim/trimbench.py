"""The trim bench: mid codes at 27 C and 125 C, the procedure's codes, then those codes over temperature and supply.

Run by signoff as a command bench at each corner's process: it reads $SIGNOFF_HEADER (models, vdd) and
$SIGNOFF_NETLIST (the leaf cells) and works in $SIGNOFF_DIR. The procedure sees the two frequencies only. Each run
is an ngspice process of its own, one thread each, and the runs of a step go three at a time.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, post, trim
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
# the osc bench's window, for the procedure's inputs and its checks alike
STOP, WINDOW = post.MEAN_WINDOW[1], post.MEAN_WINDOW
DRIFT_TEMPS = (-40.0, 27.0, 75.0, 125.0)
SUPPLIES = (1.62, 1.98)


def deck(header, netlist, runs):
    """One ngspice deck that runs each (name, temp, vdd, fc, tc) in turn and writes NAME.txt."""
    lines = ["* trim bench", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'retrim_clock.spice'}", f".include {ROOT / 'benches' / 'clock_bench.spice'}",
             ".param supply=1.8 fcode=512 tcode=16",
             "vsup vs 0 pwl(0 0 10n {supply})", "xb vs clk clock_bench fc={fcode} tc={tcode}",
             # klu gives sparse's time points, faster; only clk is written
             ".options klu", ".save v(clk)", ".control"]
    for name, temp, vdd, fc, tc in runs:
        # reset forgets a temperature set before it
        lines += [f"alterparam supply = {vdd:g}", f"alterparam fcode = {fc:d}", f"alterparam tcode = {tc:d}", "reset",
                  f"option temp = {temp:g}", f"tran 0.1n {STOP:g} 0 0.1n", f"wrdata {name}.txt v(clk)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, runs, header=None, netlist=None):
    path = folder / f"{name}.sp"
    path.write_text(deck(header or os.environ["SIGNOFF_HEADER"], netlist or os.environ["SIGNOFF_NETLIST"], runs))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "Timestep too small" in text:
        raise MeasureError(f"ngspice failed in {path}; see {name}.log")
    ran = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(ran) != len(runs) or any(abs(got - temp) > 0.01 for got, (_, temp, *_) in zip(ran, runs)):
        raise MeasureError(f"{name}.log: ran at {ran} C, asked for {[temp for _, temp, *_ in runs]} C")
    found = {}
    for run, temp, vdd, fc, tc in runs:
        data = measure.read_columns(folder / f"{run}.txt", ["clk"])
        found[run] = measure.frequency(data["time"], data["clk"], vdd / 2, *WINDOW)
    return found


# ngspice processes of one bench at once: a whole-macro run holds about 0.46 GB, and a CI run has five trim benches
# (three corners and two crossings) beside three startup and three supply decks of 1.4 GB each, in 23 GB
AT_ONCE = 3


def at_once(job, calls, most=AT_ONCE):
    """job(*call) for every call, at most `most` at a time, each in a thread of its own (each waits on its own ngspice
    process); the first failure is raised once all have ended"""
    with ThreadPoolExecutor(max_workers=min(most, len(calls))) as pool:
        waiting = [pool.submit(job, *call) for call in calls]
    return [done.result() for done in waiting]


def simulate_apart(folder, name, runs):
    """simulate, each run an ngspice process of its own (NAME_RUN.sp), AT_ONCE at a time; one thread each"""
    found = {}
    for part in at_once(lambda run: simulate(folder, f"{name}_{run[0]}", [run]), [(run,) for run in runs]):
        found |= part
    return found


def shares(mid, found, design):
    """The die's own n0 (from fc = 256 and 512 at 27 C, with the design's delay), the procedure's estimate of it,
    and the share of the trimmed error that the difference makes at the chosen fc, in %"""
    t27, low = 0.5 / mid["mid27"], 0.5 / mid["lo27"]
    slope = (t27 - low) / (trim.FC_MID - trim.FC_LOW)
    estimated = trim.estimate(design, mid["mid27"], mid["mid125"])
    error = (slope - estimated.k27) * (found.fc - trim.FC_MID) * 2 * trim.TARGET_HZ
    return {"n0_die_lsb": (t27 - design.tau27) / slope - trim.FC_MID, "n0_est_lsb": estimated.n0,
            "fc_share_pct": -100.0 * error}


def figures(mid, found, trimmed, drift_runs, supply_runs, reference="tp27"):
    """The bench's figures from the mid-code and trimmed frequencies (Hz), by run name."""
    at27 = trimmed[reference]
    drifts = [trimmed[name] / at27 - 1.0 for name in drift_runs]
    supplies = [trimmed[name] / at27 - 1.0 for name in supply_runs]
    table = {"f_mid27_mhz": mid["mid27"] / 1e6, "f_mid125_mhz": mid["mid125"] / 1e6, "fc_code": found.fc,
             "tc_code": found.tc, "f_trim_mhz": at27 / 1e6, "f_err_pct": 100.0 * (at27 / trim.TARGET_HZ - 1.0),
             "drift_pct": 100.0 * max(map(abs, drifts)), "vdd_dev_pct": 100.0 * max(map(abs, supplies))}
    return table | {f"f_{name}_mhz": value / 1e6 for name, value in trimmed.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        mid = simulate_apart(folder, "mid", [("mid27", 27.0, vdd, 512, 16), ("mid125", 125.0, vdd, 512, 16),
                                             ("lo27", 27.0, vdd, trim.FC_LOW, 16)])
        found = trim.codes(mid["mid27"], mid["mid125"])
        runs = [(f"t{temp:+g}".replace("+", "p").replace("-", "m"), temp, vdd, found.fc, found.tc) for temp in DRIFT_TEMPS]
        runs += [(f"v{volts:g}".replace(".", "p"), 27.0, volts, found.fc, found.tc) for volts in SUPPLIES]
        trimmed = simulate_apart(folder, "trimmed", runs)
    except (MeasureError, trim.TrimError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    table = figures(mid, found, trimmed, [name for name, *_ in runs[:len(DRIFT_TEMPS)]],
                    [name for name, *_ in runs[len(DRIFT_TEMPS):]])
    table |= shares(mid, found, trim.fitted())
    for name, value in table.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
