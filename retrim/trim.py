"""Trim procedure: from f(27 C) and f(125 C) at mid codes to the frequency and TC codes.

The half period is modelled as

    t_half(fc, tc, T) = K27 * s(tc) * (1 + alpha(tc) * x + beta * x**2) * (n0 + fc) + tau27 * (1 + gamma * x)
    alpha(tc) = alpha16 + (tc - 16) * alpha_step,   x = T - 27
    s(tc) = 1 + (tc - 16) * shift_low below mid code, 1 + (tc - 16) * shift_high above it
    the whole times 1 + bow(fc), a fixed curve through zero at fc = 256 and 512 (the ramp's delays grow more
    slowly than the capacitance, and at the lowest codes the ramp overruns the trip during tau)
    n0 = n0_ref + n0_period * ln(2 * 32 MHz * t27) + n0_tc * (alpha16 - alpha_ref)

K27 and alpha16 are the die's own and come from its two measured frequencies. n0 (the fixed charge on vint in LSBs
of the frequency array) moves with the die's cap corner, so the procedure estimates it from the same two figures:
the mid-code period carries R*C, and alpha16 the R corner. Everything else is a fixed design constant, fitted by
retrim/fit.py (make trimfit) at corners other than those where the trim rows are judged; the procedure is never
given a corner's parameters.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

TARGET_HZ = 32e6
FC_LOW, FC_MID, FC_MAX = 256, 512, 1023
TC_MID, TC_MAX = 16, 31
TRIM_TEMPS = (27.0, 125.0)
RANGE_TEMPS = np.arange(-40.0, 125.0 + 1e-9, 5.0)
PLAUSIBLE_HZ = (16e6, 64e6)
PLAUSIBLE_DRIFT = 0.10


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    n0: float            # fixed charge on vint in LSBs, at the target period and alpha_ref
    n0_period: float     # its change per unit of ln(2 * 32 MHz * t27) at mid codes
    n0_tc: float         # its change per 1/K of alpha16
    alpha_ref: float     # 1/K
    tau27: float         # comparator, latch and reset delay per half period at 27 C, s
    gamma: float         # tau's temperature coefficient, 1/K
    beta: float          # curvature of the R*C*rho term, 1/K^2
    alpha_step: float    # change of the R*C*rho term's TC per tc step, 1/K
    shift_low: float     # relative change of R per tc step at 27 C, below mid code (a high-R die's codes)
    shift_high: float    # the same above mid code (a low-R die's codes)
    bow_0: float         # relative departure of the half period from its chord through fc = 256 and 512, at 27 C
    bow_768: float
    bow_1023: float


@dataclasses.dataclass(frozen=True)
class Die:
    k27: float           # time per LSB at 27 C, mid codes
    alpha16: float       # TC of the R*C*rho term at mid codes, 1/K
    n0: float            # estimated fixed charge on vint, LSBs


def fitted():
    try:
        from .constants import FIT
    except ImportError as error:
        raise ImportError("retrim/constants.py is missing: run make trimfit") from error
    try:
        return Design(**FIT)
    except TypeError as error:
        raise TrimError(f"retrim/constants.py does not match the procedure ({error}): run make trimfit") from None


@dataclasses.dataclass(frozen=True)
class Codes:
    fc: int
    tc: int
    worst_drift_pct: float
    predicted_hz: float


def _frequency(name, value):
    if value is None:
        raise TrimError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TrimError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{name} must be finite and positive, not {value}")
    if not PLAUSIBLE_HZ[0] <= value <= PLAUSIBLE_HZ[1]:
        raise TrimError(f"{name} = {value:.6g} Hz lies outside {PLAUSIBLE_HZ[0]:.3g}..{PLAUSIBLE_HZ[1]:.3g} Hz")
    return value


def shift(design, tc):
    """relative change of R at 27 C from mid code to tc"""
    return (tc - TC_MID) * (design.shift_low if tc < TC_MID else design.shift_high)


def bow(design, fc):
    """relative departure of the half period from the chord through fc = 256 and 512"""
    return float(np.interp(fc, (0, FC_LOW, FC_MID, 768, FC_MAX),
                           (design.bow_0, 0.0, 0.0, design.bow_768, design.bow_1023)))


def half_period(design, die, fc, tc, temp):
    x = np.asarray(temp, float) - 27.0
    alpha = die.alpha16 + (tc - TC_MID) * design.alpha_step
    scale = 1.0 + shift(design, tc)
    chord = (die.k27 * scale * (1.0 + alpha * x + design.beta * x**2) * (die.n0 + fc)
             + design.tau27 * (1.0 + design.gamma * x))
    return chord * (1.0 + bow(design, fc))


def mid_alpha(design, t27, t125):
    """alpha16 from the two mid-code half periods; the die's n0 cancels in it"""
    x = TRIM_TEMPS[1] - TRIM_TEMPS[0]
    held27, held125 = t27 - design.tau27, t125 - design.tau27 * (1.0 + design.gamma * x)
    if held27 <= 0 or held125 <= 0:
        raise TrimError("the measured half period is shorter than the design's delay")
    return (held125 / held27 - 1.0 - design.beta * x**2) / x


def estimate(design, f27, f125):
    """the die's K27, alpha16 and n0 from its two mid-code frequencies"""
    t27, t125 = 0.5 / f27, 0.5 / f125
    alpha16 = mid_alpha(design, t27, t125)
    n0 = design.n0 + design.n0_period * math.log(2.0 * TARGET_HZ * t27) + design.n0_tc * (alpha16 - design.alpha_ref)
    if not 0.0 < n0 < 4.0 * FC_MID:
        raise TrimError(f"the die's estimated n0 of {n0:.1f} LSBs is not plausible")
    return Die(k27=(t27 - design.tau27) / (n0 + FC_MID), alpha16=alpha16, n0=n0)


def _fc_for(design, die, tc):
    exact = 0.0
    for _ in range(8):
        held = 0.5 / TARGET_HZ / (1.0 + bow(design, min(max(exact, 0), FC_MAX)))
        exact = (held - design.tau27) / (die.k27 * (1.0 + shift(design, tc))) - die.n0
    if not -0.5 <= exact <= FC_MAX + 0.5:
        raise TrimError(f"the frequency code would be {exact:.1f}, outside 0..{FC_MAX}")
    near = {code for code in (math.floor(exact), math.ceil(exact)) if 0 <= code <= FC_MAX}
    return min(near, key=lambda code: abs(half_period(design, die, code, tc, 27.0) * 2 * TARGET_HZ - 1.0))


def worst_drift(design, die, fc, tc):
    """Largest |f(T)/f(27 C) - 1| over -40..125 C, in %."""
    periods = half_period(design, die, fc, tc, RANGE_TEMPS)
    reference = half_period(design, die, fc, tc, 27.0)
    return 100.0 * float(np.max(np.abs(reference / periods - 1.0)))


def codes(f27, f125, design=None):
    """fc first, for 32 MHz at tc = 16; then the tc code of least worst drift at that fc; then fc again for the tc
    code's predicted shift of R."""
    design = design or fitted()
    f27, f125 = _frequency("f27", f27), _frequency("f125", f125)
    if abs(f125 / f27 - 1.0) > PLAUSIBLE_DRIFT:
        raise TrimError(f"f125/f27 = {f125 / f27:.4f} is further than {PLAUSIBLE_DRIFT:.0%} from 1")
    found = estimate(design, f27, f125)
    fc = _fc_for(design, found, TC_MID)
    # the search runs a few codes past each end, so that an optimum beyond the range is seen and refused
    reach = range(-4, TC_MAX + 5)
    drifts = [worst_drift(design, found, fc, tc) for tc in reach]
    tc = reach[int(np.argmin(drifts))]
    if not 0 <= tc <= TC_MAX:
        raise TrimError(f"the TC code would saturate: the least drift lies at {tc}, outside 0..{TC_MAX}")
    fc = _fc_for(design, found, tc)
    predicted = 0.5 / half_period(design, found, fc, tc, 27.0)
    return Codes(fc, tc, worst_drift(design, found, fc, tc), float(predicted))


def main(argv=None):
    parser = argparse.ArgumentParser(description="codes from f(27 C) and f(125 C) at mid codes")
    parser.add_argument("--f27", type=float, required=True, help="Hz, at fc = 512 and tc = 16")
    parser.add_argument("--f125", type=float, required=True, help="Hz, at fc = 512 and tc = 16")
    args = parser.parse_args(argv)
    try:
        found = codes(args.f27, args.f125)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"fc_code = {found.fc}\ntc_code = {found.tc}\npredicted_mhz = {found.predicted_hz / 1e6:.5f}")
    print(f"predicted_drift_pct = {found.worst_drift_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
