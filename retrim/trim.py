"""Trim procedure: from f(27 C) and f(125 C) at mid codes to the frequency and TC codes.

The half period is modelled as

    t_half(fc, tc, T) = K27 * s(tc) * (1 + alpha(tc) * x + beta * x**2) * (n0 + fc) + tau27 * (1 + gamma * x)
    alpha(tc) = alpha16 + (tc - 16) * alpha_step,   s(tc) = 1 + (tc - 16) * shift_step,   x = T - 27

K27 (time per LSB of capacitance) and alpha16 are the die's own and come from the two measured frequencies. The
rest are fixed design constants from typical simulation; the procedure is never given a corner's parameters.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

TARGET_HZ = 32e6
FC_MID, FC_MAX = 512, 1023
TC_MID, TC_MAX = 16, 31
TRIM_TEMPS = (27.0, 125.0)
RANGE_TEMPS = np.arange(-40.0, 125.0 + 1e-9, 5.0)
PLAUSIBLE_HZ = (16e6, 64e6)
PLAUSIBLE_DRIFT = 0.10


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    n0: float            # base plus fixed parasitics on vint, in LSBs of the frequency array
    tau27: float         # comparator, latch and reset delay per half period at 27 C, s
    gamma: float         # tau's temperature coefficient, 1/K
    beta: float          # curvature of the R*C*rho term, 1/K^2
    alpha_step: float    # change of the R*C*rho term's TC per tc step, 1/K
    shift_step: float    # relative change of R per tc step at 27 C


# first-cut values from typical simulation of the schematic; docs/design-notes.md ("Trim constants") gives the runs
DESIGN = Design(n0=266.0, tau27=2.4e-9, gamma=1.5e-3, beta=1.6e-6, alpha_step=10.8e-6, shift_step=0.0)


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


def half_period(design, k27, alpha16, fc, tc, temp):
    x = np.asarray(temp, float) - 27.0
    alpha = alpha16 + (tc - TC_MID) * design.alpha_step
    scale = 1.0 + (tc - TC_MID) * design.shift_step
    return k27 * scale * (1.0 + alpha * x + design.beta * x**2) * (design.n0 + fc) + design.tau27 * (1.0 + design.gamma * x)


def die(design, f27, f125):
    """K27 and alpha16 of a die from its two mid-code frequencies."""
    t27, t125 = 0.5 / f27, 0.5 / f125
    x = TRIM_TEMPS[1] - TRIM_TEMPS[0]
    k27 = (t27 - design.tau27) / (design.n0 + FC_MID)
    k125 = (t125 - design.tau27 * (1.0 + design.gamma * x)) / (design.n0 + FC_MID)
    if k27 <= 0 or k125 <= 0:
        raise TrimError("the measured half period is shorter than the design's delay")
    return k27, (k125 / k27 - 1.0 - design.beta * x**2) / x


def _fc_for(design, k27, tc):
    exact = (0.5 / TARGET_HZ - design.tau27) / (k27 * (1.0 + (tc - TC_MID) * design.shift_step)) - design.n0
    code = round(exact)
    if not 0 <= code <= FC_MAX:
        raise TrimError(f"the frequency code would be {exact:.1f}, outside 0..{FC_MAX}")
    return code


def worst_drift(design, k27, alpha16, fc, tc):
    """Largest |f(T)/f(27 C) - 1| over -40..125 C, in %."""
    periods = half_period(design, k27, alpha16, fc, tc, RANGE_TEMPS)
    reference = half_period(design, k27, alpha16, fc, tc, 27.0)
    return 100.0 * float(np.max(np.abs(reference / periods - 1.0)))


def codes(f27, f125, design=DESIGN):
    """fc first, for 32 MHz at tc = 16; then the tc code of least worst drift at that fc; then fc again for the tc
    code's predicted shift of R."""
    f27, f125 = _frequency("f27", f27), _frequency("f125", f125)
    if abs(f125 / f27 - 1.0) > PLAUSIBLE_DRIFT:
        raise TrimError(f"f125/f27 = {f125 / f27:.4f} is further than {PLAUSIBLE_DRIFT:.0%} from 1")
    k27, alpha16 = die(design, f27, f125)
    fc = _fc_for(design, k27, TC_MID)
    # the search runs a few codes past each end, so that an optimum beyond the range is seen and refused
    reach = range(-4, TC_MAX + 5)
    drifts = [worst_drift(design, k27, alpha16, fc, tc) for tc in reach]
    tc = reach[int(np.argmin(drifts))]
    if not 0 <= tc <= TC_MAX:
        raise TrimError(f"the TC code would saturate: the least drift lies at {tc}, outside 0..{TC_MAX}")
    fc = _fc_for(design, k27, tc)
    predicted = 0.5 / half_period(design, k27, alpha16, fc, tc, 27.0)
    return Codes(fc, tc, worst_drift(design, k27, alpha16, fc, tc), float(predicted))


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
