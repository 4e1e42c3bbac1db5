import json
import math

import numpy as np
import pytest

from retrim import model
from retrim.measure import MeasureError
from retrim.model import ModelError

LSB = 622.0
SWITCH = 12.0


def plain_resistor(high_tc1=5.0e-4, generic_tc1=9.0e-4, switch_tc1=3.0e-3):
    segments = {"high": [(LSB * 2**bit, high_tc1, 0.0) for bit in range(5)],
                "generic": [(LSB * 2**bit, generic_tc1, 0.0) for bit in range(5)]}
    switches = {kind: [(SWITCH, switch_tc1, 0.0)] * 5 for kind in model.KINDS}
    return model.Resistor(segments, switches)


def plain_side(kappa=0.9e-12, rho=0.7, tau=3.0e-9, vtrip=0.65, a=1.0, sigma=0.0):
    return model.Side((kappa,) * 3, (rho,) * 3, (tau,) * 3, (vtrip,) * 3, a, sigma)


def plain_model(first=None, second=None, array=None):
    array = tuple(0.5e-12 + 1e-15 * np.arange(1024)) if array is None else array
    return model.Model("typical", 1.8, (-40.0, 27.0, 125.0), plain_resistor(), (first or plain_side(), second or plain_side()),
                       array)


def test_parabola_through_three_points():
    values = [1.0 + 2e-3 * (t - 27) + 1e-6 * (t - 27) ** 2 for t in (-40, 27, 125)]
    assert model.parabola((-40, 27, 125), values, 75.0) == pytest.approx(1.0 + 2e-3 * 48 + 1e-6 * 48**2)
    with pytest.raises(ModelError):
        model.parabola((27, 27, 125), values, 75.0)


@pytest.mark.parametrize("code, expected", [(16, [0, 0, 0, 0, 1]), (1, [1, 0, 0, 0, 0]), (31, [1] * 5)])
def test_bits(code, expected):
    assert model.bits(code, 5) == expected


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_bits_refuse_a_code_outside_the_range(code):
    with pytest.raises(ModelError):
        model.bits(code, 5)


def test_resistor_by_hand():
    resistor = plain_resistor()
    # tc 0: every segment high_po; tc 31: every one generic_po; five switches in series either way
    assert resistor.value(0, 27.0) == pytest.approx(31 * LSB + 5 * SWITCH)
    assert resistor.value(31, 127.0) == pytest.approx(31 * LSB * 1.09 + 5 * SWITCH * 1.3)
    # tc 16: bit 4 (16 LSBs) generic, bits 0..3 (15 LSBs) high
    assert resistor.value(16, 77.0) == pytest.approx(16 * LSB * 1.045 + 15 * LSB * 1.025 + 5 * SWITCH * 1.15)
    assert resistor.switch_share(16, 27.0) == pytest.approx(60.0 / (31 * LSB + 60.0))


def test_fit_tc_recovers_its_coefficients():
    temps = np.array([-40.0, -5.0, 27.0, 75.0, 125.0])
    values = 1000.0 * (1 + 5.14e-4 * (temps - 27) + 1.22e-6 * (temps - 27) ** 2)
    assert model.fit_tc(temps, values) == pytest.approx((1000.0, 5.14e-4, 1.22e-6), rel=1e-6)
    with pytest.raises(ModelError):
        model.fit_tc(temps[:2], values[:2])
    with pytest.raises(ModelError):
        model.fit_tc(temps, -values)


def chain(resistor_rows, switch_rows, current, foot):
    """node voltages of a chain with the given segment and switch resistances, bit 0 at the bottom"""
    volts, bottom = {}, 0.0
    for bit in range(5):
        volts[f"{foot}{bit}"] = bottom + switch_rows[bit] * current
        top = volts[f"{foot}{bit}"] + resistor_rows[bit] * current
        volts["vr" if bit == 4 else f"n{bit + 1}"] = top
        bottom = top
    other = "g" if foot == "h" else "h"
    volts |= {f"{other}{bit}": volts["vr" if bit == 4 else f"n{bit + 1}"] for bit in range(5)}
    return volts


def test_segment_drops_by_hand():
    rows, switches = [600.0, 1250.0, 2490.0, 4980.0, 9950.0], [11.0, 12.0, 13.0, 14.0, 10.0]
    volts = chain(rows, switches, 50e-6, "g")
    segments, found = model.segment_drops(volts, 50e-6, "generic")
    assert segments == pytest.approx(rows) and found == pytest.approx(switches)


def test_segment_drops_refuse_the_wrong_kind_or_a_garbled_chain():
    volts = chain([600.0] * 5, [10.0] * 5, 50e-6, "h")
    with pytest.raises(ModelError):
        model.segment_drops(volts, 50e-6, "generic")
    volts["n2"], volts["n3"] = volts["n3"], volts["n2"]
    with pytest.raises(ModelError):
        model.segment_drops(volts, 50e-6, "high")
    with pytest.raises(KeyError):
        model.segment_drops({"vr": 1.0}, 50e-6, "high")


def test_fit_resistor_from_chains():
    temps = (-40.0, 27.0, 125.0)
    runs = {}
    for kind, foot, tc1 in (("high", "h", 5e-4), ("generic", "g", 9e-4)):
        runs[kind] = [(temp, chain([LSB * 2**bit * (1 + tc1 * (temp - 27)) for bit in range(5)],
                                   [SWITCH * (1 + 3e-3 * (temp - 27))] * 5, 40e-6, foot), 40e-6) for temp in temps]
    fitted = model.fit_resistor(runs)
    for tc, temp in ((0, -40.0), (16, 27.0), (31, 125.0), (5, 75.0)):
        assert fitted.value(tc, temp) == pytest.approx(plain_resistor().value(tc, temp), rel=1e-9)
    with pytest.raises(ModelError):
        model.fit_resistor({"high": runs["high"]})


def ramp_waves(ramp1, tau1, ramp2, tau2, vtrip=0.65, stop=1.2e-6, step=0.02e-9, current=(50e-6, 50e-6)):
    """two integrators in turn: each side released, rising linearly to the trip in its ramp time, reset tau later"""
    time = np.arange(0.0, stop, step)
    wave = {name: np.zeros_like(time) for name in ("vint1", "vint2")}
    rst = {1: np.full_like(time, 1.8), 2: np.full_like(time, 1.8)}
    i_r = np.zeros_like(time)
    start, side = 0.1e-6, 1
    parts = {1: (ramp1, tau1), 2: (ramp2, tau2)}
    while start < stop:
        ramp, tau = parts[side]
        inside = (time >= start) & (time < start + ramp + tau)
        wave[f"vint{side}"][inside] = vtrip * (time[inside] - start) / ramp
        rst[side][inside] = 0.0
        i_r[inside] = current[side - 1]
        start, side = start + ramp + tau, 3 - side
    return {"time": time, "vdd": np.full_like(time, 1.8), **wave, "rst1": rst[1], "rst2": rst[2], "i_r": i_r}


def test_ramps_tell_the_sides_apart():
    data = ramp_waves(9e-9, 3.7e-9, 10e-9, 4.0e-9, current=(49e-6, 51e-6))
    first, second = model.ramps(data, (0.65, 0.65), (0.6e-6, 1.2e-6))
    assert first["ramp"] == pytest.approx(9e-9, abs=0.05e-9) and first["tau"] == pytest.approx(3.7e-9, abs=0.05e-9)
    assert second["ramp"] == pytest.approx(10e-9, abs=0.05e-9) and second["tau"] == pytest.approx(4.0e-9, abs=0.05e-9)
    assert first["ib"] == pytest.approx(49e-6, rel=1e-3) and second["ib"] == pytest.approx(51e-6, rel=1e-3)
    swapped = model.ramps(ramp_waves(10e-9, 4.0e-9, 9e-9, 3.7e-9), (0.65, 0.65), (0.6e-6, 1.2e-6))
    assert swapped[0]["ramp"] == pytest.approx(10e-9, abs=0.05e-9) and swapped[1]["tau"] == pytest.approx(3.7e-9, abs=0.05e-9)


def test_ramps_to_a_lower_trip_are_shorter():
    data = ramp_waves(9e-9, 3.7e-9, 9e-9, 3.7e-9)
    first, _ = model.ramps(data, (0.325, 0.65), (0.6e-6, 1.2e-6))
    assert first["ramp"] == pytest.approx(4.5e-9, abs=0.05e-9) and first["tau"] == pytest.approx(8.2e-9, abs=0.05e-9)


def test_ramps_need_whole_half_periods():
    data = ramp_waves(9e-9, 3.7e-9, 9e-9, 3.7e-9, stop=0.62e-6)
    with pytest.raises(MeasureError):
        model.ramps(data, (0.65, 0.65), (0.6e-6, 1.2e-6))
    with pytest.raises(MeasureError):
        model.ramps(ramp_waves(9e-9, 3.7e-9, 9e-9, 3.7e-9), (1.0, 0.65), (0.6e-6, 1.2e-6))


def test_charging_ratio_and_slope_exponent_by_hand():
    # 600 fF more array against 500 fF more charge per volt referred to I_B: a = 1.2
    assert model.charging_ratio(0.9e-12, 1.4e-12, 0.4e-12, 1.0e-12) == pytest.approx(1.2)
    with pytest.raises(ModelError):
        model.charging_ratio(1.4e-12, 0.9e-12, 0.4e-12, 1.0e-12)
    # a ramp four times as long with a delay twice as long: tau ~ ramp^0.5
    assert model.slope_exponent(9e-9, 3e-9, 36e-9, 6e-9) == pytest.approx(0.5)
    assert model.slope_exponent(36e-9, 6e-9, 9e-9, 3e-9) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        model.slope_exponent(9e-9, 3e-9, 9e-9, 6e-9)


def test_period_by_hand():
    built = plain_model(plain_side(tau=3.0e-9), plain_side(kappa=1.0e-12, tau=4.0e-9))
    r16 = 16 * LSB + 15 * LSB + 5 * SWITCH
    expected = r16 * 0.9e-12 * 0.7 + 3.0e-9 + r16 * 1.0e-12 * 0.7 + 4.0e-9
    assert built.period(512, 16, 27.0) == pytest.approx(expected)
    assert built.frequency(512, 16, 27.0) == pytest.approx(1 / expected)
    # 511 codes more of 1 fF each with a = 1 adds 511 fF to each side's charge per volt
    assert built.period(1023, 16, 27.0) == pytest.approx(expected + 2 * r16 * 511e-15 * 0.7)
    assert built.period(0, 16, 27.0) < built.period(512, 16, 27.0)


def test_delay_follows_the_slope():
    built = plain_model(plain_side(sigma=0.5), plain_side(sigma=0.5))
    side = built.sides[0]
    ratio = built.ramp(side, 1023, 16, 27.0) / built.ramp(side, 512, 16, 27.0)
    assert built.delay(side, 1023, 16, 27.0) == pytest.approx(3.0e-9 * math.sqrt(ratio))
    assert built.delay(side, 512, 16, 27.0) == pytest.approx(3.0e-9)


def test_higher_temperature_with_positive_tc_runs_slower():
    built = plain_model()
    assert built.frequency(512, 16, 125.0) < built.frequency(512, 16, 27.0) < built.frequency(512, 16, -40.0)
    assert built.frequency(512, 31, 125.0) < built.frequency(512, 0, 125.0)


def test_record_round_trip(tmp_path):
    built = plain_model(plain_side(sigma=0.3), plain_side(kappa=1.0e-12))
    path = tmp_path / "typical.json"
    path.write_text(json.dumps(built.as_dict()))
    again = model.load(path)
    for fc, tc, temp in ((512, 16, 27.0), (100, 3, -40.0), (1023, 31, 125.0)):
        assert again.period(fc, tc, temp) == pytest.approx(built.period(fc, tc, temp), rel=1e-12)


@pytest.mark.parametrize("garble", ["missing side", "negative tau", "short array", "text", "missing key"])
def test_garbled_record_fails(tmp_path, garble):
    data = plain_model().as_dict()
    if garble == "missing side":
        data["sides"] = data["sides"][:1]
    elif garble == "negative tau":
        data["sides"][1]["tau"] = [3e-9, -3e-9, 3e-9]
    elif garble == "short array":
        data["array_ff"] = data["array_ff"][:1000]
    elif garble == "text":
        data["vdd"] = "high"
    else:
        del data["resistor"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        model.load(path)


def test_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path / "none.json")
    (tmp_path / "half.json").write_text('{"corner": "typ')
    with pytest.raises(ModelError):
        model.load(tmp_path / "half.json")


def test_period_jitter_by_hand():
    # 1 fC of noise charge on 50 uA, 1 mV on 50 mV/ns and kT/C on 1 pF, two halves a period
    kt_c = 1.380649e-23 * 300.0 / 1e-12
    expected = math.sqrt(2 * ((1e-15 / 50e-6) ** 2 + (1e-3 / 50e6) ** 2 + kt_c / 50e6**2))
    assert model.period_jitter(1e-15, 1e-3, 1e-12, 50e-6, 50e6, 300.0) == pytest.approx(expected)
    with pytest.raises(ModelError):
        model.period_jitter(1e-15, 1e-3, 1e-12, 50e-6, 0.0, 300.0)
