"""Figures of the transient benches, from the wrdata files that each deck leaves in its run folder.

    python3 -m retrim.post BENCH [FOLDER]      FOLDER defaults to $SIGNOFF_DIR
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

MEAN_WINDOW = (1.0e-6, 2.5e-6)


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


def supply(folder):
    data = measure.read_columns(folder / "supply.txt", ["low", "mid", "high"])
    found = {}
    for name, volts in (("low", 1.62), ("mid", 1.8), ("high", 1.98)):
        found[f"f_{name}_mhz"] = measure.frequency(data["time"], data[name], volts / 2, *MEAN_WINDOW) / 1e6
    deviations = [found[f"f_{name}_mhz"] / found["f_mid_mhz"] - 1.0 for name in ("low", "high")]
    found["dev_pct"] = 100.0 * max(map(abs, deviations))
    return found


def startup(folder):
    data = measure.read_columns(folder / "startup.txt", ["clk", "vdd", "clk_ic"])
    time, final = data["time"], float(data["vdd"][-1])
    ramped = measure.crossings(time, data["vdd"], 0.95 * final, "rise")
    if len(ramped) == 0:
        raise MeasureError("the supply never reaches 95 % of its final value")
    found = {}
    for name, clock in (("", data["clk"]), ("_ic", data["clk_ic"])):
        error, mean = measure.startup_error(time, clock, final / 2, 1.5e-6, 3.5e-6, 4.0e-6)
        found[f"err{name}_pct"] = error
        found[f"f{name}_mhz"] = mean / 1e6
    # clk rises with the supply while q is held, so the first clock edge is the first one after the ramp
    found["t_first_ns"] = 1e9 * (measure.first_edge(time, data["clk"], final / 2, after=ramped[0]) - ramped[0])
    # the locked figure is the worse of the ramp start and the charged start
    found["err_pct"] = max(found["err_pct"], found.pop("err_ic_pct"))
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


BENCHES = {"osc": osc, "power": power, "supply": supply, "startup": startup, "bias": bias, "jitter": jitter}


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
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
