"""Benches of several copies of the macro, each copy a deck and an ngspice process of its own, run side by side.

Copies in one deck share one time axis, so each copy steps at every other copy's edges: at typical, the startup
bench's three 4 us copies in one deck took 24 minutes on one core, and apart 4 minutes, side by side (CPU 12 minutes).
Run by signoff as a command bench at each corner: it includes $SIGNOFF_HEADER (models, temperature, {vdd}) and
$SIGNOFF_NETLIST (the leaf cells) in its decks, works in $SIGNOFF_DIR, and prints the figures of retrim.post.

    python3 -m retrim.copies supply|startup
"""

import os
import subprocess
import sys
from pathlib import Path

from . import post
from .measure import MeasureError
from .trimbench import at_once

ROOT = Path(__file__).resolve().parent.parent

# supply: one copy on each supply, mid codes, 27 C (the row's at), f over 0.4 to 0.8 us (post.MEAN_WINDOW)
SUPPLY = {f"supply_{name}": ([f"vsup vs 0 pwl(0 0 10n {volts:g})", "xb vs clk clock_bench fc=512 tc=16"], ["v(clk)"])
          for name, volts in post.SUPPLIES}

# startup: mid codes (at slow they give a slower clock than the procedure's codes, so the latest ready); the ramp
# reaches 1.62 V at tgood
RAMP = [".param tgood={10n*1.62/vdd}", "vsup vs 0 pwl(0 0 10n {vdd})"]
STARTUP = {
    # rst_n released at its latest allowed time, 1.0 us after the ramp reaches 1.62 V
    "startup_late": (RAMP + ["vrst rst 0 pwl(0 0 {tgood + 1u} 0 {tgood + 1u + 1n} {vdd})",
                             "xb vs clk rst ready clock_bench_reset fc=512 tc=16"],
                     ["v(clk)", "v(vs)", "v(ready)", "v(xb.rst_n)"]),
    # rst_n released as the ramp reaches 1.62 V
    "startup_early": (RAMP + ["vrst rst 0 pwl(0 0 {tgood} 0 {tgood + 1n} {vdd})",
                              "xb vs clk rst ready clock_bench_reset fc=512 tc=16"],
                      ["v(clk)", "v(vs)", "v(ready)", "v(xb.rst_n)"]),
    # supply already up, vint1 = vint2 = 0.9 V and q = qb = 0 at the start
    "startup_charged": (["vsup vs 0 {vdd}", "xb vs clk clock_bench fc=512 tc=16",
                         ".ic v(xb.xdut.xrosc.vint1)=0.9 v(xb.xdut.xrosc.vint2)=0.9 v(xb.xdut.xrosc.q)=0 "
                         "v(xb.xdut.xrosc.qb)=0"],
                        ["v(clk)"]),
}

BENCHES = {"supply": (SUPPLY, post.MEAN_WINDOW[1]), "startup": (STARTUP, post.STARTUP_STOP)}


def deck(header, netlist, name, body, vectors, stop):
    """one copy's deck: it writes NAME.txt with vectors, on the 0.1 ns steps of the other transient benches"""
    lines = [f"* {name}: one copy of the macro", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'retrim_clock.spice'}", f".include {ROOT / 'benches' / 'clock_bench.spice'}",
             *body,
             # klu gives sparse's time points, faster; only the vectors written are saved
             ".options klu", ".save " + " ".join(vectors), f".tran 0.1n {stop:g} 0 0.1n",
             ".control", "run", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """run one deck in folder; a failed run, an ngspice error or no NAME.txt raises MeasureError"""
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    said = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "Error" in said or "Timestep too small" in said or not (folder / f"{name}.txt").exists():
        raise MeasureError(f"ngspice failed in {folder / name}.sp; see {name}.log")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    copies, stop = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        at_once(simulate, [(folder, name, deck(header, netlist, name, body, vectors, stop))
                           for name, (body, vectors) in copies.items()])
        found = post.BENCHES[argv[0]](folder)
    except (KeyError, MeasureError) as error:
        print(f"{argv[0]} bench: {error}", file=sys.stderr)
        return 1
    post.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
