"""Figures of the transient benches, from the wrdata files that each deck leaves in its run folder.

    python3 -m retrim.post BENCH [FOLDER]      FOLDER defaults to $SIGNOFF_DIR
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

# 12.8 periods at 32 MHz; from 0.4 us on, f over the window is within 2e-4 of f over 1 to 2 us (doc/design-notes.md,
# Run time)
MEAN_WINDOW = (0.4e-6, 0.8e-6)


def half(supply):
    return 0.5 * float(np.max(supply))


def osc(folder):
    data = measure.read_columns(folder / "osc.txt", ["clk"])
    level = half(data["clk"])
    return {"f_mhz": measure.frequency(data["time"], data["clk"], level, *MEAN_WINDOW) / 1e6,
            "duty_pct": measure.duty(data["time"], data["clk"], level, *MEAN_WINDOW)}


def power(folder):
    data = measure.read_columns(folder / "power.txt", ["clk", "vdd", "idd"])
    level = half(data["vdd"])
    return {"p_uw": 1e6 * measure.supply_power(data["time"], data["vdd"], data["idd"], data["clk"], level, *MEAN_WINDOW)}


# the supply bench's copies (retrim.copies): one on each supply, each in its own file
SUPPLIES = (("low", 1.62), ("mid", 1.8), ("high", 1.98))


def supply(folder):
    found = {}
    for name, volts in SUPPLIES:
        data = measure.read_columns(folder / f"supply_{name}.txt", ["clk"])
        found[f"f_{name}_mhz"] = measure.frequency(data["time"], data["clk"], volts / 2, *MEAN_WINDOW) / 1e6
    deviations = [found[f"f_{name}_mhz"] / found["f_mid_mhz"] - 1.0 for name in ("low", "high")]
    found["dev_pct"] = 100.0 * max(map(abs, deviations))
    return found


# the startup bench's copies (retrim.copies), each in its own file with its own time points, and their columns;
# vdd is the supply before the bench's 0.5 ohm
STARTUP_COPIES = {"late": ["clk", "vdd", "ready", "rst_n"], "early": ["clk", "vdd", "ready", "rst_n"],
                  "charged": ["clk"]}
STARTUP_STOP = 4.0e-6


def startup(folder):
    """Start-up of three copies: rst_n released late and early after a 10 ns ramp, and a start from charged
    integrators. Supply-on, from which t_ready_ns counts, is the start of the ramp (time 0), the earliest instant
    that could be called so."""
    copies = {name: measure.read_columns(folder / f"startup_{name}.txt", columns)
              for name, columns in STARTUP_COPIES.items()}
    late = copies["late"]
    final = float(late["vdd"][-1])
    level = final / 2
    ramped = measure.crossings(late["time"], late["vdd"], 0.95 * final, "rise")
    if len(ramped) == 0:
        raise MeasureError("the supply never reaches 95 % of its final value")
    found = {}
    for name, data in copies.items():
        error, mean = measure.startup_error(data["time"], data["clk"], level, 1.5e-6, 3.5e-6, STARTUP_STOP)
        found[f"err_{name}_pct"] = error
        found[f"f_{name}_mhz"] = mean / 1e6
    # clk rises with the supply while q is held, and may do so just after the ramp's 95 % point (0.3 ns after it at
    # slow); a rise within twice that time of supply-on tracks the supply, as no clock edge comes before the bias has
    # started (90 ns or more), so the first clock edge is then the first rise after clk falls
    rises = measure.crossings(late["time"], late["clk"], level, "rise")
    falls = measure.crossings(late["time"], late["clk"], level, "fall")
    search_from = ramped[0]
    if len(rises) and rises[0] < 2 * ramped[0]:
        search_from = falls[0] if len(falls) else late["time"][-1]
    found["t_first_ns"] = 1e9 * (measure.first_edge(late["time"], late["clk"], level, after=search_from) - ramped[0])
    # the locked figure is the worst of the three starts; f_mhz is the late copy's mean
    found["err_pct"] = max(found.pop(f"err_{name}_pct") for name in copies)
    found["f_mhz"] = found.pop("f_late_mhz")
    for name in ("late", "early"):
        data = copies[name]
        release = measure.last_rise(data["time"], data["rst_n"], level)
        ready = measure.last_rise(data["time"], data["ready"], level)
        if ready <= release:
            raise MeasureError(f"ready ({name} release) rises at {ready:g} s, "
                               f"before rst_n is released at {release:g} s")
        after, _ = measure.startup_error(data["time"], data["clk"], level, ready, 3.5e-6, STARTUP_STOP)
        suffix = "" if name == "late" else f"_{name}"
        found[f"t_release{suffix}_ns"] = 1e9 * release
        found[f"t_ready{suffix}_ns"] = 1e9 * ready
        found[f"err_after_ready_{name}_pct"] = after
    found["err_after_ready_pct"] = max(found["err_after_ready_late_pct"], found["err_after_ready_early_pct"])
    return found


def bias(folder):
    cases = {}
    for case in ("fast", "slow", "pause", "restart"):
        data = measure.read_columns(folder / f"bias_{case}.txt", ["vdd", "i_r", "i_inj"])
        time, vdd, current = data["time"], data["vdd"], data["i_r"]
        ramps = measure.crossings(time, vdd, 0.95 * float(vdd[-1]), "rise")
        if len(ramps) == 0:
            raise MeasureError(f"{case}: the supply never reaches 95 % of its final value")
        since = float(ramps[-1])
        settled = measure.settle_time(time, current, since, 0.05)
        final = float(current[-1])
        tail = time >= time[-1] - 0.2 * (time[-1] - since)
        cases[case] = (1e9 * settled, 100.0 * float(np.max(np.abs(data["i_inj"][tail]))) / final)
    found = {f"t_start_{case}_ns": value[0] for case, value in cases.items()}
    found |= {f"inject_{case}_pct": value[1] for case, value in cases.items()}
    found["t_start_ns"] = max(value[0] for value in cases.values())
    found["inject_pct"] = max(value[1] for value in cases.values())
    return found


STEADY_WINDOW = (0.6e-6, 1.2e-6)
RAMP_LEVEL = 0.5


def static_trip(folder, side):
    """vint where a side's latch input falls through half supply, and I_B there, from a dc sweep of that side."""
    data = measure.read_columns(folder / f"cmc_dc{side}.txt", ["vdd", "vint", "tripped_b", "i_r"])
    sweep = data["time"]
    edges = measure.crossings(sweep, data["tripped_b"], half(data["vdd"]), "fall")
    if len(edges) != 1:
        raise MeasureError(f"side {side}: the latch input falls {len(edges)} times over the sweep, not once")
    return float(np.interp(edges[0], sweep, data["vint"])), float(np.interp(edges[0], sweep, data["i_r"]))


def next_after(edges, after, before=math.inf):
    later = edges[(edges > after) & (edges < before)]
    return float(later[0]) if len(later) else None


def cmc(folder):
    trips = [static_trip(folder, side) for side in (1, 2)]
    data = measure.read_columns(folder / "cmc_tran.txt", ["vdd", "vint1", "vint2", "rst1", "rst2", "q", "clk", "i_r"])
    time, level = data["time"], half(data["vdd"])
    q_edges = {1: measure.crossings(time, data["q"], level, "rise"), 2: measure.crossings(time, data["q"], level, "fall")}
    found = {"vtrip1_v": trips[0][0], "vtrip2_v": trips[1][0], "ib_ua": 1e6 * trips[0][1]}
    halves, taus, delays = [], [], []
    for side, other in ((1, 2), (2, 1)):
        releases = measure.crossings(time, data[f"rst{side}"], level, "fall")
        trips_at = measure.crossings(time, data[f"vint{side}"], trips[side - 1][0], "rise")
        ends = measure.crossings(time, data[f"rst{other}"], level, "fall")
        side_taus = []
        for release in releases[(releases >= STEADY_WINDOW[0]) & (releases < STEADY_WINDOW[1])]:
            trip = next_after(trips_at, release)
            end = None if trip is None else next_after(ends, trip)
            edge = None if trip is None else next_after(q_edges[side], trip)
            if end is None or edge is None:
                continue
            halves.append(end - release)
            side_taus.append(end - trip)
            delays.append(edge - trip)
        if len(side_taus) < 3:
            raise MeasureError(f"side {side}: {len(side_taus)} whole half periods in the steady window, at least 3 needed")
        found[f"tau{side}_ns"] = 1e9 * float(np.mean(side_taus))
        taus += side_taus
    found["tau_ns"] = 1e9 * float(np.mean(taus))
    found["delay_ns"] = 1e9 * float(np.mean(delays))
    found["t_half_ns"] = 1e9 * float(np.mean(halves))
    found["tau_share_pct"] = 100.0 * found["tau_ns"] / found["t_half_ns"]
    return found


def integ(folder):
    """Side 1's ramp in the running macro: C_eff from the ramp to RAMP_LEVEL and I_B, reset time, charge injection."""
    data = measure.read_columns(folder / "integ.txt", ["vdd", "vint", "rst", "i_r"])
    time, vint, level = data["time"], data["vint"], half(data["vdd"])
    releases = measure.crossings(time, data["rst"], level, "fall")
    resets = measure.crossings(time, data["rst"], level, "rise")
    reached = measure.crossings(time, vint, RAMP_LEVEL, "rise")
    cleared = measure.crossings(time, vint, 0.01, "fall")
    figures = []
    for release in releases[(releases >= STEADY_WINDOW[0]) & (releases < STEADY_WINDOW[1])]:
        reset = next_after(resets, release)
        ramp_end = None if reset is None else next_after(reached, release, reset)
        done = None if reset is None else next_after(cleared, reset)
        if ramp_end is None or done is None:
            continue
        current = measure.average(time, data["i_r"], release, ramp_end)
        around = (time >= release) & (time <= release + 1e-9)
        holding = float(np.interp(release - 0.2e-9, time, vint))
        peak = float(np.max(vint[(time >= release) & (time <= done)]))
        figures.append((current * (ramp_end - release) / RAMP_LEVEL, ramp_end - release, current, done - reset,
                        holding, float(np.min(vint[around])), peak))
    if len(figures) < 3:
        raise MeasureError(f"{len(figures)} whole ramps in the steady window, at least 3 needed")
    mean = np.mean(np.array(figures), axis=0)
    return {"c_eff_ff": 1e15 * mean[0], "ramp_ns": 1e9 * mean[1], "ib_ua": 1e6 * mean[2], "t_reset_ns": 1e9 * mean[3],
            "v_hold_mv": 1e3 * mean[4], "v_inj_mv": 1e3 * mean[5], "v_top_v": mean[6]}


BOLTZMANN = 1.380649e-23


def band_integral(frequency, density, weight=None):
    """Integral over frequency of density**2 (times a weight), trapezoidal on the given grid."""
    power = np.asarray(density, float) ** 2 * (1.0 if weight is None else weight)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2.0)


def jitter(folder, half_period=0.5 / 32e6, kelvin=None):
    """Period jitter, rms, from the .noise spectra of the charging source and the comparator.

    Each half period adds the charging current's noise integrated over the ramp, the comparator's output noise
    referred to vint and divided by the ramp's slope at the trip, and the kT/C left by the reset switch. The two
    halves are taken as independent, so the period's variance is twice a half's.
    """
    kelvin = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")) if kelvin is None else kelvin
    source = measure.read_columns(folder / "jitter_source.txt", ["onoise"])
    comparator = measure.read_columns(folder / "jitter_comparator.txt", ["onoise", "inoise"])
    ramp = measure.read_columns(folder / "jitter_ramp.txt", ["vint", "trip", "charge"])
    trip, current = float(ramp["trip"][-1]), float(ramp["charge"][-1])
    crossing = measure.crossings(ramp["time"], ramp["vint"], trip, "rise")
    if len(crossing) == 0 or current <= 0:
        raise MeasureError("the ramp never reaches the trip voltage, or the charging current is not positive")
    window = (ramp["time"] > crossing[0] - 0.5e-9) & (ramp["time"] < crossing[0] + 0.5e-9)
    if window.sum() < 3:
        raise MeasureError("too few ramp samples round the trip")
    slope = float(np.polyfit(ramp["time"][window], ramp["vint"][window], 1)[0])
    frequency = source["time"]
    sinc = (np.sin(np.pi * frequency * half_period) / (np.pi * frequency)) ** 2
    charge = np.sqrt(band_integral(frequency, source["onoise"], sinc))
    gain = float(comparator["onoise"][0] / comparator["inoise"][0])
    referred = np.sqrt(band_integral(comparator["time"], comparator["onoise"])) / gain
    capacitance = current / slope
    reset = np.sqrt(BOLTZMANN * kelvin / capacitance)
    parts = {"source": charge / current, "comparator": referred / slope, "reset": reset / slope}
    found = {f"sigma_{name}_ps": 1e12 * value for name, value in parts.items()}
    found["slope_v_per_ns"] = slope * 1e-9
    found["period_ps"] = 1e12 * np.sqrt(2.0 * sum(value**2 for value in parts.values()))
    return found


BENCHES = {"osc": osc, "power": power, "supply": supply, "startup": startup, "bias": bias, "jitter": jitter, "cmc": cmc,
           "integ": integ}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m retrim.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"post: no run folder {str(folder)!r}", file=sys.stderr)
        return 2
    try:
        found = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    report(found)
    return 0


def report(found):
    """figures as signoff reads them, a "name = number" line each"""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
