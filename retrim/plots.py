"""Datasheet plots from a bench's run folder.

    python3 -m retrim.plots startup RUN_FOLDER OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, post  # noqa: E402


def startup(folder, out):
    data = measure.read_columns(Path(folder) / "startup.txt", post.STARTUP_COLUMNS)
    time, vdd = data["time"] * 1e6, data["vdd"]
    level = 0.5 * float(vdd[-1])
    begins, periods = measure.cycles(data["time"], data["clk"], level)
    mean = measure.frequency(data["time"], data["clk"], level, 3.5e-6, 4.0e-6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time, vdd, label="vdd", color="tab:gray")
    top.plot(time, data["clk"], label="clk", linewidth=0.5, color="tab:blue")
    top.plot(time, data["rst_n"], label="rst_n (late)", color="tab:orange")
    top.plot(time, data["ready"], label="ready", color="tab:red")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    bottom.plot(begins * 1e6, 100 * (1 / periods / mean - 1), ".", color="tab:blue")
    bottom.axhspan(-2, 2, color="tab:green", alpha=0.15, label="+-2 % of the 3.5-4 us mean")
    bottom.axvline(1.5, color="tab:red", linewidth=0.8)
    bottom.axvline(measure.last_rise(data["time"], data["ready"], level) * 1e6, color="tab:red", linestyle=":",
                   linewidth=0.8, label="ready (late release)")
    bottom.set_ylim(-10, 10)
    bottom.set_ylabel("cycle f error, %")
    bottom.set_xlabel("time, us")
    bottom.legend(loc="lower right")
    figure.suptitle(f"start-up after a 10 ns supply ramp; mean {mean / 1e6:.3f} MHz over 3.5-4 us", fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "startup":
        print("usage: python3 -m retrim.plots startup RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    startup(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
