"""Datasheet plots from bench run folders and the model's records.

    python3 -m retrim.plots startup RUN_FOLDER OUT.png
    python3 -m retrim.plots clock RUN_FOLDER OUT.png                     the osc bench's run (make demo)
    python3 -m retrim.plots supply RUN_FOLDER [RUN_FOLDER ...] OUT.png     one folder a corner
    python3 -m retrim.plots temperature records/model/f_temp.csv OUT.png
    python3 -m retrim.plots transfer records/model/fc_transfer.csv OUT.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, post  # noqa: E402


def startup(folder, out):
    """the startup bench's copy with rst_n released late (retrim.copies)"""
    data = measure.read_columns(Path(folder) / "startup_late.txt", post.STARTUP_COPIES["late"])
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
    bottom.axvline(1.5, color="tab:red", linewidth=0.8)
    bottom.axvline(measure.last_rise(data["time"], data["ready"], level) * 1e6, color="tab:red", linestyle=":",
                   linewidth=0.8, label="ready (late release)")
    cycle_errors(bottom, begins, periods, mean, "+-2 % of the 3.5-4 us mean")
    figure.suptitle(f"start-up after a 10 ns supply ramp; mean {mean / 1e6:.3f} MHz over 3.5-4 us", fontsize=10)
    save(figure, out)


def cycle_errors(axis, begins, periods, mean, band):
    """each cycle's frequency error against mean, in %, over the +-2 % band"""
    axis.plot(begins * 1e6, 100 * (1 / periods / mean - 1), ".", color="tab:blue")
    axis.axhspan(-2, 2, color="tab:green", alpha=0.15, label=band)
    axis.set_ylim(-10, 10)
    axis.set_ylabel("cycle f error, %")
    axis.set_xlabel("time, us")
    axis.legend(loc="lower right")


def clock(folder, out):
    """clk from supply-on, as the osc bench runs it, and each cycle's frequency against the bench's own mean"""
    data = measure.read_columns(Path(folder) / "osc.txt", ["clk"])
    time = data["time"] * 1e6
    level = post.half(data["clk"])
    begins, periods = measure.cycles(data["time"], data["clk"], level)
    mean = measure.frequency(data["time"], data["clk"], level, *post.MEAN_WINDOW)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time, data["clk"], linewidth=0.5, color="tab:blue", label="clk")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    cycle_errors(bottom, begins, periods, mean, "+-2 % of the mean")
    window = "-".join(f"{edge * 1e6:g}" for edge in post.MEAN_WINDOW)
    figure.suptitle(f"clk after a 10 ns supply ramp, mid codes; mean {mean / 1e6:.3f} MHz over {window} us",
                    fontsize=10)
    save(figure, out)
    return mean


CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def read_record(path):
    """rows of a generated record: csv with '#' comment lines above its header"""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no header and rows")
    return list(csv.DictReader(lines))


def temperature(record, out):
    rows = read_record(record)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, colour in CORNER_COLOURS.items():
        for codes, style in (("procedure", "-"), ("best", ":")):
            chosen = [row for row in rows if row["corner"] == corner and row["codes"] == codes]
            if not chosen:
                continue
            axis.plot([float(row["temp_c"]) for row in chosen], [float(row["dev_pct"]) for row in chosen], style,
                      color=colour, label=f"{corner}, {codes} codes (fc {chosen[0]['fc']}, tc {chosen[0]['tc']})")
    axis.axhspan(-1.5, 1.5, color="tab:gray", alpha=0.12)
    axis.set_xlabel("temperature, C")
    axis.set_ylabel("f from its 27 C value, %")
    axis.legend(fontsize=7)
    figure.suptitle("model: f over temperature, 1.8 V (procedure's codes where it gives them)", fontsize=9)
    save(figure, out)


def transfer(record, out):
    """the model's fc transfer, with the whole macro's points from fc_transistors.csv beside the record"""
    rows = read_record(record)
    points = read_record(Path(record).with_name("fc_transistors.csv"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, colour in CORNER_COLOURS.items():
        chosen = [row for row in rows if row["corner"] == corner]
        top.plot([int(row["fc"]) for row in chosen], [float(row["f_mhz"]) for row in chosen], color=colour,
                 label=f"{corner}, model")
        measured = [row for row in points if row["corner"] == corner and row["clock"] == "1"]
        top.plot([int(row["fc"]) for row in measured], [float(row["f_tran_mhz"]) for row in measured], "o",
                 color=colour, markersize=4, label=f"{corner}, transistors")
        steps = [(int(row["fc"]), float(row["step_pct"])) for row in chosen if row["step_pct"]]
        bottom.plot([code for code, _ in steps], [step for _, step in steps], color=colour, linewidth=0.6)
    top.axhline(32, color="tab:gray", linewidth=0.8)
    top.set_ylabel("f, MHz")
    top.legend(fontsize=6, ncol=3)
    bottom.axhline(0.5, color="tab:gray", linewidth=0.8)
    bottom.set_ylabel("model step, %")
    bottom.set_xlabel("fc code")
    figure.suptitle("fc transfer at 27 C, 1.8 V, tc 16: model (lines), whole macro (points)", fontsize=9)
    save(figure, out)


def supply(folders, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for folder in folders:
        corner = Path(folder).name.split("_temp")[0]
        figures = post.supply(Path(folder))
        volts = [level for _, level in post.SUPPLIES]
        values = [figures[f"f_{name}_mhz"] for name, _ in post.SUPPLIES]
        axis.plot(volts, [100 * (value / values[1] - 1) for value in values], "o-",
                  color=CORNER_COLOURS.get(corner, "tab:gray"), label=f"{corner} ({values[1]:.2f} MHz at 1.8 V)")
    axis.axhspan(-1, 1, color="tab:gray", alpha=0.12)
    axis.set_xlabel("vdd, V")
    axis.set_ylabel("f from its 1.8 V value, %")
    axis.legend(fontsize=7)
    figure.suptitle("drawn macro: f over supply at 27 C, mid codes (supply bench)", fontsize=9)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = {"startup": 3, "clock": 3, "temperature": 3, "transfer": 3}
    if not argv or (argv[0] in kinds and len(argv) != kinds[argv[0]]) or (argv[0] == "supply" and len(argv) < 3) \
            or argv[0] not in set(kinds) | {"supply"}:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        if argv[0] == "supply":
            supply(argv[1:-1], argv[-1])
        else:
            globals()[argv[0]](argv[1], argv[2])
    except (OSError, KeyError, ValueError, measure.MeasureError) as error:
        print(f"plots {argv[0]}: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
