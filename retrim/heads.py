"""Contact heads of the drawn res_generic_po pieces, added to Magic's capacitance extraction of a cell.

    python3 -m retrim.heads SCHEMATIC EXTRACTED OUT

The kit's model of res_generic_po is its body alone, so the schematic carries each piece's two heads in the model's
r. A capacitance extraction keeps the drawn bodies and loses the heads: every extracted piece gets the schematic's r
back. Every piece is drawn alike, so one r serves them all; the extraction may hold more pieces than the schematic
(shorted dummies), never fewer.
"""

import re
import sys
from pathlib import Path

MODEL = "sky130_fd_pr__res_generic_po"


class HeadsError(ValueError):
    pass


def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def size(line, key):
    found = re.search(rf"\b{key}=([0-9.eE+-]+)", line, re.I)
    if not found:
        raise HeadsError(f"no {key} in: {line!r}")
    return float(found.group(1))


def pieces(lines):
    return [line for line in lines if re.match(r"^x\S*\s", line, re.I) and MODEL in line.split()]


def heads(schematic, extracted):
    """the extracted netlist with the schematic's r on every res_generic_po piece"""
    drawn = pieces(joined(schematic))
    if not drawn:
        raise HeadsError("the schematic holds no res_generic_po piece")
    values = {re.search(r"\br=('[^']*'|\S+)", line).group(1) if re.search(r"\br=", line) else None for line in drawn}
    if None in values or len(values) != 1:
        raise HeadsError(f"the schematic's pieces carry no single r: {sorted(map(str, values))}")
    sizes = {(size(line, "w"), size(line, "l")) for line in drawn}
    if len(sizes) != 1:
        raise HeadsError(f"the schematic's pieces differ in size: {sorted(sizes)}")
    (r,), ((w, l),) = values, sizes
    out = []
    found = 0
    for line in joined(extracted):
        if line in pieces([line]):
            if re.search(r"\br=", line):
                raise HeadsError(f"an extracted piece already carries r: {line!r}")
            if abs(size(line, "w") - w) > 1e-3 or abs(size(line, "l") - l) > 1e-3:
                raise HeadsError(f"an extracted piece is not drawn as the schematic's {w} x {l} um: {line!r}")
            line = f"{line} r={r}"
            found += 1
        out.append(line)
    if found < len(drawn):
        raise HeadsError(f"{found} pieces extracted against {len(drawn)} in the schematic")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m retrim.heads SCHEMATIC EXTRACTED OUT", file=sys.stderr)
        return 2
    schematic, extracted, out = map(Path, argv)
    try:
        text = heads(schematic.read_text(), extracted.read_text())
    except (OSError, HeadsError) as error:
        print(f"heads: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
