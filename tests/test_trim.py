import math

import numpy as np
import pytest

from retrim import trim
from retrim.trim import Design, TrimError

# a die with no curvature and a fixed delay, so that codes follow by hand
PLAIN = Design(n0=278.0, tau27=1.5e-9, gamma=0.0, beta=0.0, alpha_step=12.2e-6, shift_step=0.0)
CURVED = Design(n0=278.0, tau27=1.5e-9, gamma=1.0e-3, beta=1.2e-6, alpha_step=12.2e-6, shift_step=2.0e-4)


def mid_code_frequencies(design, fc_true, alpha16):
    """f(27 C) and f(125 C) at mid codes of a die that needs fc_true for 32 MHz at tc = 16."""
    k27 = (0.5 / 32e6 - design.tau27) / (design.n0 + fc_true)
    f27 = 0.5 / trim.half_period(design, k27, alpha16, 512, 16, 27.0)
    f125 = 0.5 / trim.half_period(design, k27, alpha16, 512, 16, 125.0)
    return float(f27), float(f125)


def test_frequency_code_by_hand():
    # k27 = (15.625 - 1.5) ns / (278 + 600); at mid code t27 = k27 * 790 + 1.5 ns = 14.2096 ns
    f27, f125 = mid_code_frequencies(PLAIN, 600, 0.0)
    assert f27 == pytest.approx(0.5 / (14.125e-9 * 790 / 878 + 1.5e-9))
    assert trim.codes(f27, f125, PLAIN).fc == 600


@pytest.mark.parametrize("steps", [4, -5])
def test_tc_code_by_hand(steps):
    # with no curvature and a fixed delay, zero drift needs alpha(tc) = 0: tc = 16 - alpha16 / alpha_step
    f27, f125 = mid_code_frequencies(PLAIN, 512, -steps * PLAIN.alpha_step)
    found = trim.codes(f27, f125, PLAIN)
    assert found.tc == 16 + steps
    assert found.fc == 512
    assert found.worst_drift_pct == pytest.approx(0.0, abs=1e-6)


def test_higher_frequency_asks_for_more_capacitance():
    low = trim.codes(*mid_code_frequencies(PLAIN, 300, 0.0), PLAIN)
    high = trim.codes(*mid_code_frequencies(PLAIN, 800, 0.0), PLAIN)
    assert (low.fc, high.fc) == (300, 800)


@pytest.mark.parametrize("fc_true, alpha16", [(150, 40e-6), (900, -60e-6), (512, 0.0)])
def test_curved_die_lands_within_a_step(fc_true, alpha16):
    f27, f125 = mid_code_frequencies(CURVED, fc_true, alpha16)
    found = trim.codes(f27, f125, CURVED)
    assert found.predicted_hz == pytest.approx(32e6, rel=0.003)
    k27, alpha = trim.die(CURVED, f27, f125)
    assert alpha == pytest.approx(alpha16, abs=1e-12)
    neighbours = [trim.worst_drift(CURVED, k27, alpha, found.fc, tc) for tc in (found.tc - 1, found.tc + 1)]
    assert found.worst_drift_pct <= min(neighbours)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -32e6, 0.0, "32e6", True, 5e6, 200e6])
@pytest.mark.parametrize("which", [0, 1])
def test_garbled_inputs_fail(bad, which):
    good = list(mid_code_frequencies(PLAIN, 512, 0.0))
    good[which] = bad
    with pytest.raises(TrimError):
        trim.codes(*good, PLAIN)


def test_implausible_temperature_ratio_fails():
    with pytest.raises(TrimError):
        trim.codes(32e6, 40e6, PLAIN)


@pytest.mark.parametrize("fc_true", [-40, 1100])
def test_frequency_code_that_would_saturate_fails(fc_true):
    f27, f125 = mid_code_frequencies(PLAIN, fc_true, 0.0)
    with pytest.raises(TrimError):
        trim.codes(f27, f125, PLAIN)


@pytest.mark.parametrize("steps", [20, -25])
def test_tc_code_that_would_saturate_fails(steps):
    f27, f125 = mid_code_frequencies(PLAIN, 512, -steps * PLAIN.alpha_step)
    with pytest.raises(TrimError):
        trim.codes(f27, f125, PLAIN)


def test_command_line(capsys):
    f27, f125 = mid_code_frequencies(trim.DESIGN, 512, -1.5e-4)
    assert trim.main(["--f27", str(f27), "--f125", str(f125)]) == 0
    out = capsys.readouterr().out
    assert "fc_code = " in out and "tc_code = " in out
    assert trim.main(["--f27", "nan", "--f125", str(f125)]) == 1
    with pytest.raises(SystemExit):
        trim.main(["--f27", str(f27)])
