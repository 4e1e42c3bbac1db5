"""The trim procedure's design constants, fitted to the fit bench and the ctrim bench at the fit corners.

    python3 -m retrim.fit FIT_FOLDER CTRIM_FOLDER [--out retrim/constants.py]

FIT_FOLDER and CTRIM_FOLDER are the spec folders of `signoff sim retrim/trimfit.toml trimfit` and `... ctrim`
(make trimfit). At each corner the half period is t(fc, tc, T) = K(tc, T) * (n0 + fc) + tau(T): fc = 256 and 512
give K and K * (n0 + 256) + tau, and the ctrim bench's n0 (the array's own ratio) splits them. fc = 0 stays off the
line: there the ramp overruns the trip during tau, and its departure is the bow at 0.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .fitbench import BOW_CODES, TEMPS
from .trim import FC_LOW, FC_MID, TARGET_HZ, TC_MAX, TC_MID, Design, TrimError, mid_alpha

ROOT = Path(__file__).resolve().parent.parent


class FitError(ValueError):
    pass


def key(fc, tc, temp):
    return f"f_{fc}_{tc}_{'m' if temp < 0 else 'p'}{abs(temp):g}"


def read_fit(folder):
    path = Path(folder) / "fit.json"
    try:
        data = json.loads(path.read_text())
        hz = {name: float(value) for name, value in data["hz"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: {error}") from None
    for value in hz.values():
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"{path}: a frequency of {value}")
    return hz


def read_n0(folder):
    path = Path(folder) / "run.log"
    try:
        found = re.findall(r"^n0_lsb = (\S+)$", path.read_text(errors="replace"), re.M)
    except OSError as error:
        raise FitError(f"{path}: {error}") from None
    if len(found) != 1:
        raise FitError(f"{path}: {len(found)} lines of n0_lsb, expected one")
    value = float(found[0])
    if not math.isfinite(value) or not 50 < value < 1000:
        raise FitError(f"{path}: n0_lsb = {value}")
    return value


def curve(ratio_cold, ratio_hot):
    """a and b of K(T)/K(27 C) = 1 + a x + b x**2 through the -40 C and 125 C ratios, x = T - 27"""
    cold, hot = TEMPS[0] - 27.0, TEMPS[2] - 27.0
    matrix = np.array([[cold, cold**2], [hot, hot**2]])
    return np.linalg.solve(matrix, [ratio_cold - 1.0, ratio_hot - 1.0])


def corner(hz, n0):
    """one corner's delay, TC curve and R shift from its frequencies and its array ratio n0"""
    try:
        half = {name: 0.5 / value for name, value in hz.items()}
        k16 = {temp: (half[key(FC_MID, TC_MID, temp)] - half[key(FC_LOW, TC_MID, temp)]) / (FC_MID - FC_LOW)
               for temp in TEMPS}
        tau = {temp: half[key(FC_LOW, TC_MID, temp)] - k16[temp] * (n0 + FC_LOW) for temp in TEMPS}
        k = {TC_MID: k16}
        for tc in (0, TC_MAX):
            k[tc] = {temp: (half[key(FC_MID, tc, temp)] - tau[temp]) / (n0 + FC_MID) for temp in TEMPS}
        bows = {fc: half[key(fc, TC_MID, 27.0)] / (k16[27.0] * (n0 + fc) + tau[27.0]) - 1.0 for fc in BOW_CODES}
    except KeyError as error:
        raise FitError(f"the fit bench gave no {error.args[0]}") from None
    shapes = {tc: curve(k[tc][-40.0] / k[tc][27.0], k[tc][125.0] / k[tc][27.0]) for tc in k}
    return {"n0": n0, "k27": k16[27.0], "tau": tau, "t27": half[key(FC_MID, TC_MID, 27.0)],
            "t125": half[key(FC_MID, TC_MID, 125.0)],
            "alpha": {tc: float(shape[0]) for tc, shape in shapes.items()},
            "beta": {tc: float(shape[1]) for tc, shape in shapes.items()},
            "shift": {tc: k[tc][27.0] / k16[27.0] - 1.0 for tc in (0, TC_MAX)}, "bow": bows}


def fit(corners, high_r, low_r):
    """Design constants from the corners' figures; the tc step's R shift below mid code from the high-R corners and
    above it from the low-R corners"""
    if len(corners) < 4:
        raise FitError(f"{len(corners)} fit corners; the n0 estimate needs at least 4")
    for group, label in ((high_r, "high-R"), (low_r, "low-R")):
        if not group or not set(group) <= set(corners):
            raise FitError(f"no {label} fit corner among {sorted(corners)}")
    tau27 = float(np.mean([c["tau"][27.0] for c in corners.values()]))
    xs = np.array([temp - 27.0 for c in corners.values() for temp in (TEMPS[0], TEMPS[2])])
    ys = np.array([c["tau"][temp] / c["tau"][27.0] - 1.0 for c in corners.values() for temp in (TEMPS[0], TEMPS[2])])
    gamma = float(np.dot(xs, ys) / np.dot(xs, xs))
    beta = float(np.mean([value for c in corners.values() for value in c["beta"].values()]))
    alpha_step = float(np.mean([(c["alpha"][TC_MAX] - c["alpha"][0]) / TC_MAX for c in corners.values()]))
    shift_low = float(np.mean([-corners[name]["shift"][0] / TC_MID for name in high_r]))
    shift_high = float(np.mean([corners[name]["shift"][TC_MAX] / (TC_MAX - TC_MID) for name in low_r]))
    bows = {fc: float(np.mean([c["bow"][fc] for c in corners.values()])) for fc in BOW_CODES}
    shared = dict(tau27=tau27, gamma=gamma, beta=beta, alpha_step=alpha_step, shift_low=shift_low,
                  shift_high=shift_high, bow_0=bows[0], bow_768=bows[768], bow_1023=bows[1023])
    plain = Design(n0=0.0, n0_period=0.0, n0_tc=0.0, alpha_ref=0.0, **shared)

    # the n0 that puts the procedure's line t(fc) through each die's own: equal slopes through t(512)
    rows, targets = [], []
    for c in corners.values():
        alpha16 = mid_alpha(plain, c["t27"], c["t125"])
        c["alpha16"] = alpha16
        c["n0_eff"] = (c["t27"] - tau27) / c["k27"] - FC_MID
        rows.append([1.0, math.log(c["t27"] * 2 * TARGET_HZ), alpha16])
        targets.append(c["n0_eff"])
    rows, targets = np.array(rows), np.array(targets)
    alpha_ref = float(np.mean(rows[:, 2]))
    rows[:, 2] -= alpha_ref
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    for c, predicted in zip(corners.values(), rows @ solution):
        c["n0_fit"] = float(predicted)
    return Design(n0=float(solution[0]), n0_period=float(solution[1]), n0_tc=float(solution[2]), alpha_ref=alpha_ref,
                  **shared)


def write(path, design, corners, sources):
    lines = ['"""The trim procedure\'s design constants: generated by retrim/fit.py (make trimfit); do not edit."""',
             "", "# fitted to these runs:"]
    lines += [f"#   {source}" for source in sources]
    lines += ["# corner: n0 (ctrim bench), n0 for the procedure and its fit, tau at 27 C, alpha16, shift at tc 0 and 31",
              "# (relative change of K at 27 C), the half period's bow from its chord through fc = 256 and 512 at fc = 0,",
              "# 768 and 1023"]
    for name, c in corners.items():
        lines.append(f"#   {name}: n0 {c['n0']:.1f}, {c['n0_eff']:.1f} / {c['n0_fit']:.1f} LSB, tau {c['tau'][27.0] * 1e9:.3f} ns, "
                     f"alpha16 {c['alpha16'] * 1e6:+.1f} ppm/K, shift {c['shift'][0] * 100:+.3f} / "
                     f"{c['shift'][TC_MAX] * 100:+.3f} %, bow "
                     + " / ".join(f"{c['bow'][fc] * 100:+.3f}" for fc in BOW_CODES) + " %")
    lines += ["", "FIT = {"]
    lines += [f"    {name!r}: {value!r}," for name, value in vars(design).items()]
    lines += ["}", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the trim procedure's constants")
    parser.add_argument("fit_folder", help="spec folder of the trimfit bench (holds trimfit/CORNER/fit.json)")
    parser.add_argument("ctrim_folder", help="spec folder of the ctrim bench (holds ctrim/CORNER/run.log)")
    parser.add_argument("--high-r", default="tt_rc_high,ff_r_high_c_low", help="fit corners with R high")
    parser.add_argument("--low-r", default="tt_rc_low,ss_r_low_c_high", help="fit corners with R low")
    parser.add_argument("--corners", required=True, help="the fit corners, with commas between them")
    parser.add_argument("--out", default=str(ROOT / "retrim" / "constants.py"))
    args = parser.parse_args(argv)
    try:
        names = [name for name in args.corners.split(",") if name]
        corners = {name: corner(read_fit(Path(args.fit_folder) / "trimfit" / name),
                                read_n0(Path(args.ctrim_folder) / "ctrim" / name)) for name in names}
        design = fit(corners, args.high_r.split(","), args.low_r.split(","))
    except (FitError, TrimError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    sources = [f"signoff sim retrim/trimfit.toml {bench} --corner {','.join(names)} --samples 0"
               for bench in ("trimfit", "ctrim")]
    write(args.out, design, corners, sources)
    for name, value in vars(design).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
