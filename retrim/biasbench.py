"""The bias bench: the reference's start-up over four supply ramps, each ramp an ngspice process of its own, the four
at once.

benches/bias.sp holds the circuit and the four cases, one after another in its .control section; run as one process
they took 15 to 20 minutes a corner at the end of a clean-clone make check. Here each case (a comment line, then the
alter of the supply's pwl that starts it) runs in a deck of its own, with the circuit and the lines of .control before
the first case. Run by signoff as a command bench at each corner: each deck includes $SIGNOFF_HEADER (models,
temperature, {vdd}) and $SIGNOFF_NETLIST (the leaf cells), works in $SIGNOFF_DIR, and this prints the figures of
retrim.post bias and those that the cases echo.
"""

import os
import re
import sys
from pathlib import Path

from . import copies, post
from .measure import MeasureError
from .trimbench import at_once

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias.sp"


def cases(text, header, netlist):
    """{name: deck} for each case of the bias deck; name is the file that the case writes, without .txt"""
    lines = text.splitlines()
    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise MeasureError(f"{DECK.name}: no .control ... .endc section") from None
    circuit = [lines[0] if lines[0].startswith("*") else f"* {lines[0]}", f".include {header}", f".include {netlist}"]
    for line in lines[1:start]:
        # the header gives the models and the corner's vdd, the netlist the cells
        if re.match(r"\.(lib|include\s+\.\./spice/leaves\.spice)\b|\.param vdd\b", line.strip(), re.I):
            continue
        circuit.append(re.sub(r"^\.include\s+(\S+)$", lambda found: f".include {ROOT / 'benches' / found.group(1)}", line))
    control = lines[start + 1:end]
    starts = [index for index in range(len(control) - 1)
              if control[index].startswith("*") and control[index + 1].startswith("alter @vsup[pwl]")]
    if not starts:
        raise MeasureError(f"{DECK.name}: no case (a comment, then alter @vsup[pwl]) in its .control section")
    decks = {}
    for first, last in zip(starts, starts[1:] + [len(control)]):
        body = control[first:last]
        written = [found.group(1) for line in body if (found := re.match(r"wrdata (bias_\w+)\.txt ", line))]
        if len(written) != 1:
            raise MeasureError(f"{DECK.name}: the case at {control[first]!r} writes {len(written)} files, not one")
        decks[written[0]] = "\n".join(circuit + [".control"] + control[:starts[0]] + body + [".endc", ".end"]) + "\n"
    return decks


def echoed(log):
    """the "name = number" lines that a case's deck echoes"""
    return {name: float(value) for name, value in re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", log, re.M)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        decks = cases(DECK.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        at_once(copies.simulate, [(folder, name, text) for name, text in decks.items()], most=len(decks))
        found = {}
        for name in decks:
            found |= echoed((folder / f"{name}.log").read_text(errors="replace"))
        found |= post.bias(folder)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"bias bench: {error}", file=sys.stderr)
        return 1
    post.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
