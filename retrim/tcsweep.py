"""The TC sweep of the design notes: f at -40, 27 and 125 C for tc = 0, 16 and 31, typical, mid fc, 1.8 V.

    python3 -m retrim.tcsweep [FOLDER]      (make tcsweep; FOLDER defaults to build/tcsweep)
"""

import os
import sys
from pathlib import Path

from .trimbench import ROOT, simulate

TEMPS = (-40.0, 27.0, 125.0)
CODES = (0, 16, 31)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else ROOT / "build" / "tcsweep").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the same ngspice settings as signoff's runs: hsa changes how the kit's expressions are read
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n")
    runs = [(f"tc{tc}_t{temp:+g}".replace("+", "p").replace("-", "m"), temp, 1.8, 512, tc) for tc in CODES for temp in TEMPS]
    found = simulate(folder, "tcsweep", runs, header, ROOT / "spice" / "leaves.spice")
    print("| tc | f(-40 C) MHz | f(27 C) MHz | f(125 C) MHz | (f125/f-40 - 1) / 165 K, ppm/K |")
    print("|---|---|---|---|---|")
    for tc in CODES:
        values = [found[name] / 1e6 for name, _, _, _, code in runs if code == tc]
        slope = (values[2] / values[0] - 1.0) / 165.0 * 1e6
        print(f"| {tc} | {values[0]:.4f} | {values[1]:.4f} | {values[2]:.4f} | {slope:+.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
