"""The period model: each half period of the oscillator from its blocks' parameters at one corner.

    t_half = R(tc, T) * (C_eff(fc, T) / a) * rho(T) + tau(T, S),   f = 1 / (t_half1 + t_half2)

R(tc, T) is the trim resistor: five segments of res_high_po or res_generic_po, each R27 (1 + tc1 x + tc2 x^2) with
x = T - 27, and the on-resistance of the switch under it. C_eff / a is the charge on vint per volt (MIM units,
array, MN3's gate, reset switch, wiring) over the charging ratio a, taken from the ramp of the integrator in the
running macro at fc = 512; the array adds (C(fc) - C(512)) / a at other codes. rho = V_trip / (I_B R) is the
comparator's static trip over the bias transistor's VGS, and tau is the comparator, latch and reset delay, which
shortens on a steeper ramp S = V_trip / t_ramp as S^-sigma. Each side of the oscillator has its own C_eff, rho and
tau. Between the three temperatures of the block runs, C_eff / a, rho and tau follow the parabola through them.

Period jitter is the jitter bench's estimate: the charging source's noise integrated over the ramp, the
comparator's noise over the ramp's slope and the reset switch's kT/C, two independent halves a period.
"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings

BITS = 5
KINDS = ("high", "generic")
FC_MID, FC_MAX, TC_MID, TC_MAX = 512, 1023, 16, 31
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


def parabola(temps, values, temp):
    """the parabola through three (temperature, value) points, at temp"""
    if len(temps) != 3 or len(values) != 3 or len(set(temps)) != 3:
        raise ModelError(f"a parabola needs three distinct temperatures, not {list(temps)}")
    temp = np.asarray(temp, float)
    total = 0.0
    for index, (at, value) in enumerate(zip(temps, values)):
        others = [other for place, other in enumerate(temps) if place != index]
        total = total + value * (temp - others[0]) * (temp - others[1]) / ((at - others[0]) * (at - others[1]))
    return total


def bits(code, count):
    if not 0 <= code < 2 ** count or int(code) != code:
        raise ModelError(f"code {code} is outside 0..{2 ** count - 1}")
    return [(int(code) >> bit) & 1 for bit in range(count)]


@dataclasses.dataclass(frozen=True)
class Resistor:
    """R27, tc1 and tc2 of each segment and of each switch, by kind (high_po for a 0 bit, generic_po for a 1)"""
    segments: dict     # kind: BITS rows of (r27, tc1, tc2)
    switches: dict     # kind: BITS rows of (r27, tc1, tc2)

    def value(self, tc, temp):
        x = np.asarray(temp, float) - 27.0
        total = 0.0
        for bit, chosen in enumerate(bits(tc, BITS)):
            kind = KINDS[chosen]
            for r27, tc1, tc2 in (self.segments[kind][bit], self.switches[kind][bit]):
                total = total + r27 * (1.0 + tc1 * x + tc2 * x**2)
        return total

    def switch_share(self, tc, temp):
        x = np.asarray(temp, float) - 27.0
        on = sum(r27 * (1.0 + tc1 * x + tc2 * x**2)
                 for bit, chosen in enumerate(bits(tc, BITS))
                 for r27, tc1, tc2 in [self.switches[KINDS[chosen]][bit]])
        return on / self.value(tc, temp)


@dataclasses.dataclass(frozen=True)
class Side:
    """one integrator and its half of the comparator, at the block runs' temperatures"""
    kappa: tuple       # C_eff / a at fc = 512, F
    rho: tuple         # V_trip / (I_B R)
    tau: tuple         # trip to the other side's release, s
    vtrip: tuple       # static trip, V
    a: float           # charging ratio against I_B, from the ramps at fc = 512 and 1023
    sigma: float       # tau ~ S^-sigma over the ramp's slope S


@dataclasses.dataclass(frozen=True)
class Model:
    corner: str
    vdd: float
    temps: tuple
    resistor: Resistor
    sides: tuple
    array: tuple       # C(fc) of the frequency array, fc = 0..1023, F

    def kappa(self, side, fc, temp):
        codes = np.asarray(fc)
        if np.any(codes < 0) or np.any(codes > FC_MAX) or np.any(codes != np.round(codes)):
            raise ModelError(f"fc {fc} is outside 0..{FC_MAX}")
        step = (np.asarray(self.array)[codes.astype(int)] - self.array[FC_MID]) / side.a
        return parabola(self.temps, side.kappa, temp) + step

    def ramp(self, side, fc, tc, temp):
        """time from release to the static trip"""
        return self.resistor.value(tc, temp) * self.kappa(side, fc, temp) * parabola(self.temps, side.rho, temp)

    def delay(self, side, fc, tc, temp):
        mid = self.ramp(side, FC_MID, TC_MID, temp)
        return parabola(self.temps, side.tau, temp) * (mid / self.ramp(side, fc, tc, temp)) ** -side.sigma

    def half_periods(self, fc, tc, temp):
        return [self.ramp(side, fc, tc, temp) + self.delay(side, fc, tc, temp) for side in self.sides]

    def period(self, fc, tc, temp):
        first, second = self.half_periods(fc, tc, temp)
        return first + second

    def frequency(self, fc, tc, temp):
        return 1.0 / self.period(fc, tc, temp)

    def as_dict(self):
        return {"corner": self.corner, "vdd": self.vdd, "temps": list(self.temps),
                "resistor": {"segments": self.resistor.segments, "switches": self.resistor.switches},
                "sides": [dataclasses.asdict(side) for side in self.sides], "array_ff": [1e15 * c for c in self.array]}


def from_dict(data):
    try:
        resistor = Resistor({kind: [tuple(map(float, row)) for row in data["resistor"]["segments"][kind]]
                             for kind in KINDS},
                            {kind: [tuple(map(float, row)) for row in data["resistor"]["switches"][kind]]
                             for kind in KINDS})
        sides = tuple(Side(**{name: tuple(map(float, value)) if isinstance(value, list) else float(value)
                              for name, value in side.items()}) for side in data["sides"])
        model = Model(str(data["corner"]), float(data["vdd"]), tuple(map(float, data["temps"])), resistor, sides,
                      tuple(1e-15 * float(c) for c in data["array_ff"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"not a model record: {error!r}") from None
    check(model)
    return model


def check(model):
    """refuse a model whose parameters could not come from a working circuit"""
    if len(model.temps) != 3 or len(model.sides) != 2 or len(model.array) != FC_MAX + 1:
        raise ModelError("a model has three temperatures, two sides and 1024 array codes")
    for kind in KINDS:
        for rows in (model.resistor.segments[kind], model.resistor.switches[kind]):
            if len(rows) != BITS or any(len(row) != 3 for row in rows):
                raise ModelError(f"{kind}: {BITS} rows of r27, tc1, tc2 are needed")
    values = [value for side in model.sides for name in ("kappa", "rho", "tau", "vtrip")
              for value in getattr(side, name)] + [side.a for side in model.sides] + list(model.array)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError("a parameter is missing, not finite or not positive")
    if not all(math.isfinite(side.sigma) and -1.0 < side.sigma < 2.0 for side in model.sides):
        raise ModelError("tau's slope exponent is outside -1..2")
    for tc in (0, TC_MID, TC_MAX):
        if not model.resistor.value(tc, 27.0) > 0:
            raise ModelError(f"R at tc {tc} is not positive")


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    return from_dict(data)


# parameter extraction from the block runs

def fit_tc(temps, values):
    """R27, tc1 and tc2 of R(T) = R27 (1 + tc1 x + tc2 x^2), x = T - 27, by least squares"""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if len(temps) < 3 or len(temps) != len(values) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError("a temperature fit needs at least three positive values, one a temperature")
    c2, c1, c0 = np.polyfit(temps - 27.0, values, 2)
    return float(c0), float(c1 / c0), float(c2 / c0)


def segment_drops(volts, current, kind):
    """each segment's and each switch's resistance from the chain's node voltages with one kind selected.

    volts holds vr, n1..n4 (the joints between bits) and h0..h4 or g0..g4 (each segment's foot, above its switch)."""
    if not current > 0:
        raise ModelError(f"the current into R must be positive, not {current}")
    foot = "h" if kind == "high" else "g"
    segments, switches = [], []
    for bit in range(BITS):
        top = volts["vr"] if bit == BITS - 1 else volts[f"n{bit + 1}"]
        bottom = 0.0 if bit == 0 else volts[f"n{bit}"]
        segments.append((top - volts[f"{foot}{bit}"]) / current)
        switches.append((volts[f"{foot}{bit}"] - bottom) / current)
    if min(segments) <= 0 or min(switches) <= 0:
        raise ModelError(f"{kind}: a segment or a switch has no positive drop, so the chain's nodes are garbled")
    return segments, switches


def fit_resistor(runs):
    """Resistor from runs[kind] = [(temp, volts, current), ...] at tc = 0 (high) and tc = 31 (generic)"""
    segments, switches = {}, {}
    for kind in KINDS:
        if kind not in runs or len(runs[kind]) < 3:
            raise ModelError(f"{kind}: at least three temperatures are needed")
        temps = [temp for temp, _, _ in runs[kind]]
        drops = [segment_drops(volts, current, kind) for _, volts, current in runs[kind]]
        segments[kind] = [fit_tc(temps, [drop[0][bit] for drop in drops]) for bit in range(BITS)]
        switches[kind] = [fit_tc(temps, [drop[1][bit] for drop in drops]) for bit in range(BITS)]
    return Resistor(segments, switches)


def next_after(edges, after, before=math.inf):
    later = edges[(edges > after) & (edges < before)]
    return float(later[0]) if len(later) else None


def ramps(data, trips, window, least=3):
    """Each side's ramp time (release to the static trip), delay (trip to the other side's release) and I_B over the
    ramp, averaged over the half periods whose release lies in window.

    data holds time, vdd, vint1, vint2, rst1, rst2 and i_r; trips the static trip voltage of each side."""
    time = data["time"]
    level = 0.5 * float(np.max(data["vdd"]))
    found = []
    for side, other in ((1, 2), (2, 1)):
        releases = crossings(time, data[f"rst{side}"], level, "fall")
        trips_at = crossings(time, data[f"vint{side}"], trips[side - 1], "rise")
        ends = crossings(time, data[f"rst{other}"], level, "fall")
        rows = []
        for release in releases[(releases >= window[0]) & (releases < window[1])]:
            trip = next_after(trips_at, release)
            end = None if trip is None else next_after(ends, trip)
            if end is None:
                continue
            current = np.interp(np.linspace(release, trip, 41), time, data["i_r"]).mean()
            rows.append((trip - release, end - trip, current))
        if len(rows) < least:
            raise MeasureError(f"side {side}: {len(rows)} whole half periods in the window, at least {least} needed")
        ramp, delay, current = np.mean(np.array(rows), axis=0)
        if not current > 0:
            raise MeasureError(f"side {side}: the current in R is not positive")
        found.append({"ramp": float(ramp), "tau": float(delay), "ib": float(current)})
    return found


def charging_ratio(kappa_mid, kappa_top, array_mid, array_top):
    """a from the ramp's charge per volt at fc = 512 and 1023 and the array's capacitance at both codes"""
    if not kappa_top > kappa_mid or not array_top > array_mid:
        raise ModelError("the ramp's charge per volt, or the array, does not grow from fc = 512 to 1023")
    return (array_top - array_mid) / (kappa_top - kappa_mid)


def slope_exponent(ramp_mid, tau_mid, ramp_top, tau_top):
    """sigma of tau ~ S^-sigma, from two ramps of unequal length (S = V_trip / ramp)"""
    if min(ramp_mid, tau_mid, ramp_top, tau_top) <= 0 or ramp_top == ramp_mid:
        raise ModelError("two positive ramps of unequal length and positive delays are needed")
    return math.log(tau_top / tau_mid) / math.log(ramp_top / ramp_mid)


def period_jitter(charge_noise, comparator_noise, capacitance, current, slope, kelvin):
    """rms period jitter from the charging current's noise charge over a ramp (C), the comparator's noise referred
    to vint (V), the capacitance on vint (F), the charging current (A) and the ramp's slope (V/s)"""
    if min(capacitance, current, slope, kelvin) <= 0 or min(charge_noise, comparator_noise) < 0:
        raise ModelError("jitter needs positive capacitance, current, slope and temperature")
    half = (charge_noise / current) ** 2 + (comparator_noise / slope) ** 2 + BOLTZMANN * kelvin / capacitance / slope**2
    return math.sqrt(2.0 * half)
