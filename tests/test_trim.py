import math
import sys
from pathlib import Path

import numpy as np
import pytest

from retrim import model, records, trim
from retrim.trim import Design, Die, TrimError

# a die with no curvature, a fixed delay, a fixed n0 and no R shift, so that codes follow by hand
PLAIN = Design(n0=278.0, n0_period=0.0, n0_tc=0.0, alpha_ref=0.0, tau27=1.5e-9, gamma=0.0, beta=0.0,
               alpha_step=12.2e-6, shift_low=0.0, shift_high=0.0, bow_0=0.0, bow_768=0.0, bow_1023=0.0)
CURVED = Design(n0=250.0, n0_period=60.0, n0_tc=2.0e5, alpha_ref=-20e-6, tau27=1.5e-9, gamma=1.0e-3, beta=1.2e-6,
                alpha_step=12.2e-6, shift_low=4.0e-4, shift_high=8.0e-4, bow_0=0.005, bow_768=-0.006,
                bow_1023=-0.01)
TARGET = 0.5 / 32e6
ROOT = Path(__file__).resolve().parent.parent


def made_die(design, t27, alpha16):
    """a die of the design's own family, given its mid-code half period at 27 C and its alpha16"""
    n0 = design.n0 + design.n0_period * math.log(t27 / TARGET) + design.n0_tc * (alpha16 - design.alpha_ref)
    return Die(k27=(t27 - design.tau27) / (n0 + 512), alpha16=alpha16, n0=n0)


def frequencies(design, die):
    f27 = 0.5 / trim.half_period(design, die, 512, 16, 27.0)
    f125 = 0.5 / trim.half_period(design, die, 512, 16, 125.0)
    return float(f27), float(f125)


def needed_fc(design, die, tc=16):
    """the code, as a real number, whose half period at 27 C is the target's"""
    low, high = -50.0, 1100.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if trim.half_period(design, die, middle, tc, 27.0) < TARGET:
            low = middle
        else:
            high = middle
    return low


def plain_die(fc_true, alpha16=0.0):
    k27 = (TARGET - PLAIN.tau27) / (PLAIN.n0 + fc_true)
    return Die(k27=k27, alpha16=alpha16, n0=PLAIN.n0)


def test_frequency_code_by_hand():
    # k27 = (15.625 - 1.5) ns / (278 + 600); at mid code t27 = k27 * 790 + 1.5 ns
    f27, f125 = frequencies(PLAIN, plain_die(600))
    assert f27 == pytest.approx(0.5 / (14.125e-9 * 790 / 878 + 1.5e-9))
    assert trim.codes(f27, f125, PLAIN).fc == 600


@pytest.mark.parametrize("steps", [4, -5])
def test_tc_code_by_hand(steps):
    # with no curvature and a fixed delay, zero drift needs alpha(tc) = 0: tc = 16 - alpha16 / alpha_step
    f27, f125 = frequencies(PLAIN, plain_die(512, -steps * PLAIN.alpha_step))
    found = trim.codes(f27, f125, PLAIN)
    assert found.tc == 16 + steps
    assert found.fc == 512
    assert found.worst_drift_pct == pytest.approx(0.0, abs=1e-6)


def test_higher_frequency_asks_for_more_capacitance():
    low = trim.codes(*frequencies(PLAIN, plain_die(300)), PLAIN)
    high = trim.codes(*frequencies(PLAIN, plain_die(800)), PLAIN)
    assert (low.fc, high.fc) == (300, 800)


def test_n0_estimate_by_hand():
    # twice the target period and alpha16 5 ppm/K above the reference: n0 = 250 + 60 ln 2 + 2e5 * 5e-6
    design = Design(**{**vars(PLAIN), "n0": 250.0, "n0_period": 60.0, "n0_tc": 2.0e5, "alpha_ref": -20e-6})
    t27 = 2 * TARGET
    t125 = design.tau27 + (t27 - design.tau27) * (1 + -15e-6 * 98)
    found = trim.estimate(design, 0.5 / t27, 0.5 / t125)
    assert found.alpha16 == pytest.approx(-15e-6, abs=1e-12)
    assert found.n0 == pytest.approx(250.0 + 60.0 * math.log(2) + 1.0, abs=1e-9)
    assert found.k27 == pytest.approx((t27 - design.tau27) / (found.n0 + 512))


@pytest.mark.parametrize("t27_ratio, alpha16", [(1.45, -60e-6), (0.68, 30e-6), (1.0, -20e-6), (1.2, 10e-6)])
def test_die_of_the_family_lands_on_its_code(t27_ratio, alpha16):
    die = made_die(CURVED, t27_ratio * TARGET, alpha16)
    f27, f125 = frequencies(CURVED, die)
    found = trim.codes(f27, f125, CURVED)
    assert found.fc == round(needed_fc(CURVED, die, found.tc))
    assert found.predicted_hz == pytest.approx(32e6, rel=0.003)
    estimated = trim.estimate(CURVED, f27, f125)
    assert estimated.n0 == pytest.approx(die.n0, abs=1e-6)
    assert estimated.alpha16 == pytest.approx(alpha16, abs=1e-12)
    neighbours = [trim.worst_drift(CURVED, estimated, found.fc, tc) for tc in (found.tc - 1, found.tc + 1)]
    assert found.worst_drift_pct <= min(neighbours)


def test_n0_that_follows_the_period_moves_the_code():
    # the same die, read by a design whose n0 grows with the period: a slow die is given a smaller code for the
    # larger fixed charge that the design expects of it
    die = plain_die(200)
    f27, f125 = frequencies(PLAIN, die)
    leaning = Design(**{**vars(PLAIN), "n0_period": 60.0})
    assert 0.5 / f27 > TARGET
    assert trim.codes(f27, f125, leaning).fc < trim.codes(f27, f125, PLAIN).fc


@pytest.mark.parametrize("fc, expected", [(0, 0.005), (128, 0.0025), (256, 0.0), (400, 0.0), (512, 0.0),
                                          (640, -0.003), (1023, -0.01)])
def test_bow_by_hand(fc, expected):
    assert trim.bow(CURVED, fc) == pytest.approx(expected)


@pytest.mark.parametrize("fc_true", [140.0, 150.0, 700.0, 980.0])
def test_bowed_die_lands_on_its_code(fc_true):
    # a die whose half period bows like the design's: the code is the one nearest to the bowed curve's target
    bowed = Design(**{**vars(PLAIN), "bow_0": 0.005, "bow_768": -0.006, "bow_1023": -0.01})
    held = TARGET / (1 + trim.bow(bowed, fc_true))
    die = Die(k27=(held - PLAIN.tau27) / (PLAIN.n0 + fc_true), alpha16=0.0, n0=PLAIN.n0)
    f27, f125 = frequencies(bowed, die)
    found = trim.codes(f27, f125, bowed)
    assert found.fc == round(fc_true)
    assert trim.codes(f27, f125, PLAIN).fc != found.fc


@pytest.mark.parametrize("tc, expected", [(10, -6 * 4.0e-4), (20, 4 * 8.0e-4), (16, 0.0), (0, -16 * 4.0e-4),
                                          (31, 15 * 8.0e-4)])
def test_shift_takes_its_slope_by_side(tc, expected):
    assert trim.shift(CURVED, tc) == pytest.approx(expected)


@pytest.mark.parametrize("steps, side", [(-6, "shift_low"), (5, "shift_high")])
def test_code_follows_the_r_shift(steps, side):
    # a tc code that lowers R asks for more capacitance, one that raises it for less
    shifted = Design(**{**vars(PLAIN), side: 1.0e-3})
    die = plain_die(512, -steps * PLAIN.alpha_step)
    f27, f125 = frequencies(PLAIN, die)
    found = trim.codes(f27, f125, shifted)
    assert found.tc == 16 + steps
    assert found.fc == round(needed_fc(shifted, die, 16 + steps))
    assert (found.fc > 512) == (steps < 0)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -32e6, 0.0, "32e6", True, 5e6, 200e6])
@pytest.mark.parametrize("which", [0, 1])
def test_garbled_inputs_fail(bad, which):
    good = list(frequencies(PLAIN, plain_die(512)))
    good[which] = bad
    with pytest.raises(TrimError):
        trim.codes(*good, PLAIN)


def test_implausible_temperature_ratio_fails():
    with pytest.raises(TrimError):
        trim.codes(32e6, 40e6, PLAIN)


def test_implausible_n0_estimate_fails():
    wild = Design(**{**vars(PLAIN), "n0_period": -2000.0})
    with pytest.raises(TrimError):
        trim.codes(*frequencies(PLAIN, plain_die(100)), wild)


@pytest.mark.parametrize("fc_true", [-40, 1100])
def test_frequency_code_that_would_saturate_fails(fc_true):
    f27, f125 = frequencies(PLAIN, plain_die(fc_true))
    with pytest.raises(TrimError):
        trim.codes(f27, f125, PLAIN)


@pytest.mark.parametrize("steps", [20, -25])
def test_tc_code_that_would_saturate_fails(steps):
    f27, f125 = frequencies(PLAIN, plain_die(512, -steps * PLAIN.alpha_step))
    with pytest.raises(TrimError):
        trim.codes(f27, f125, PLAIN)


def test_missing_constants_fail(monkeypatch):
    monkeypatch.setitem(sys.modules, "retrim.constants", None)
    with pytest.raises(ImportError):
        trim.codes(32e6, 31.8e6)


def test_command_line(capsys):
    design = trim.fitted()
    die = made_die(design, TARGET * 1.1, design.alpha_ref)
    f27, f125 = frequencies(design, die)
    assert trim.main(["--f27", str(f27), "--f125", str(f125)]) == 0
    out = capsys.readouterr().out
    assert f"fc_code = {trim.codes(f27, f125).fc}" in out and "tc_code = " in out
    assert trim.main(["--f27", "nan", "--f125", str(f125)]) == 1
    with pytest.raises(SystemExit):
        trim.main(["--f27", str(f27)])


def test_range_temperatures_reach_both_ends():
    assert trim.RANGE_TEMPS[0] == -40.0 and trim.RANGE_TEMPS[-1] == pytest.approx(125.0)
    assert np.all(np.diff(trim.RANGE_TEMPS) > 0)


def test_stale_constants_fail(monkeypatch):
    class Stale:
        FIT = {"n0": 250.0}
    monkeypatch.setitem(sys.modules, "retrim.constants", Stale)
    with pytest.raises(TrimError):
        trim.fitted()


# model-made dies: the period model of each corner (records/model, make model-records), and dies with R and C moved
# apart, which keep one corner's comparator and integrator and take the resistor (every segment and switch) from
# another corner's record and the frequency array from a third; their codes are known by exhaustive search in the
# model
RECORDS = ROOT / "records" / "model"
MISSES = ROOT / "tests" / "cases" / "trim_model_misses.txt"
MOVES = {"typical": ("typical", "typical", "typical"), "slow": ("slow", "slow", "slow"), "fast": ("fast", "fast", "fast"),
         "typical_r_high_c_low": ("typical", "slow", "fast"), "typical_r_low_c_high": ("typical", "fast", "slow"),
         "slow_rc_low": ("slow", "fast", "fast"), "fast_rc_high": ("fast", "slow", "slow")}
DIES = list(MOVES)


def moved(built, resistor_from, array_from):
    """built with another record's resistor and frequency array; the array's change of charge at fc = 512 moves
    each side's charge per volt with it"""
    sides = tuple(model.Side(tuple(k + (array_from.array[512] - built.array[512]) / side.a for k in side.kappa),
                             side.rho, side.tau, side.vtrip, side.a, side.sigma) for side in built.sides)
    return model.Model(built.corner, built.vdd, built.temps, resistor_from.resistor, sides, array_from.array)


def made(name):
    base, resistor_from, array_from = (model.load(RECORDS / f"{corner}.json") for corner in MOVES[name])
    return moved(base, resistor_from, array_from)


def listed_misses():
    """die name: the figure written beside it, from the expected-miss list"""
    found = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, figure = line.split(None, 1)
            found[name] = figure
    return found


def trimmed(die):
    codes, reason = records.procedure(die)
    if codes is None:
        return None, reason
    return records.outcome(die, codes), ""


@pytest.mark.parametrize("name", DIES)
def test_model_made_die(name):
    die = made(name)
    best = records.outcome(die, records.best_codes(die))
    assert 0 <= best["fc"] <= 1023 and 0 <= best["tc"] <= 31
    result, reason = trimmed(die)
    met = result is not None and abs(result["f_err_pct"]) <= 1.0 and result["drift_pct"] <= 1.5
    if name in listed_misses():
        assert not met, f"{name} now meets the limits: remove it from {MISSES.name}"
    else:
        assert met, f"{name}: {reason or result} against best codes {best}"


def test_miss_list_names_only_known_dies():
    assert set(listed_misses()) <= set(DIES)


def test_moved_die_takes_its_parts():
    typical, slow, fast = (made(name) for name in ("typical", "slow", "fast"))
    die = made("typical_r_high_c_low")
    assert die.resistor.value(16, 27.0) == pytest.approx(slow.resistor.value(16, 27.0))
    assert die.resistor.value(16, 27.0) > typical.resistor.value(16, 27.0)
    assert die.array == fast.array and die.sides[0].tau == typical.sides[0].tau
    shift = (fast.array[512] - typical.array[512]) / typical.sides[1].a
    assert die.kappa(die.sides[1], 512, 27.0) == pytest.approx(typical.kappa(typical.sides[1], 512, 27.0) + shift)


def test_missing_or_garbled_model_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "typical.json")
    text = (RECORDS / "fast.json").read_text().replace('"tau"', '"delay"', 1)
    (tmp_path / "fast.json").write_text(text)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "fast.json")
