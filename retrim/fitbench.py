"""The trim fit bench: frequencies at the codes and temperatures from which retrim.fit takes the procedure's constants.

Run by signoff as a command bench at each fit corner's process and passives (retrim/trimfit.toml). It prints each
frequency as f_<fc>_<tc>_<temp>_mhz and writes them, in Hz, to fit.json in $SIGNOFF_DIR.
"""

import json
import os
import sys
from pathlib import Path

from . import trimbench
from .measure import MeasureError

TEMPS = (-40.0, 27.0, 125.0)
BOW_CODES = (0, 768, 1023)


def name(fc, tc, temp):
    return f"f_{fc}_{tc}_{'m' if temp < 0 else 'p'}{abs(temp):g}"


def plan(vdd):
    """(name, temp, vdd, fc, tc): mid codes and fc = 256 at each temperature, fc = 0, 768 and 1023 at 27 C, tc = 0
    and 31 at mid fc at each temperature"""
    runs = []
    for temp in TEMPS:
        bow = [(fc, 16) for fc in BOW_CODES] if temp == 27.0 else []
        points = [(512, 16), (256, 16)] + bow + [(512, 0), (512, 31)]
        runs += [(name(fc, tc, temp), temp, vdd, fc, tc) for fc, tc in points]
    return runs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    runs = plan(vdd)
    try:
        found = trimbench.simulate(folder, "fit", runs)
    except MeasureError as error:
        print(f"fit bench: {error}", file=sys.stderr)
        return 1
    (folder / "fit.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
                                                 "hz": found}, indent=1) + "\n")
    for run, value in found.items():
        print(f"{run}_mhz = {value / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
