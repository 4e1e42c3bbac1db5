import numpy as np
import pytest

from retrim import measure
from retrim.measure import MeasureError


def clock_from_edges(rises, falls, stop, edge=50e-12, high=1.8):
    """A piecewise-linear clock, as ngspice records it, whose edges are centred on the given times."""
    points = [(0.0, 0.0)]
    for time, low_to_high in sorted([(time, True) for time in rises] + [(time, False) for time in falls]):
        before, after = (0.0, high) if low_to_high else (high, 0.0)
        points += [(time - edge / 2, before), (time + edge / 2, after)]
    points.append((stop, points[-1][1]))
    time, wave = map(np.array, zip(*points))
    return time, wave


def square(frequency, duty, stop, delay=1e-9):
    rises = delay + np.arange(0.0, stop - delay - 1e-9, 1.0 / frequency)
    return clock_from_edges(rises, rises + duty / frequency, stop)


def test_frequency_and_duty_of_a_known_clock():
    time, clock = square(32e6, 0.40, 2e-6, delay=3e-9)
    assert measure.frequency(time, clock, 0.9, 0.5e-6, 1.5e-6) == pytest.approx(32e6, rel=1e-4)
    assert measure.duty(time, clock, 0.9, 0.5e-6, 1.5e-6) == pytest.approx(40.0, abs=0.1)


def test_duty_tells_high_from_low():
    time, clock = square(32e6, 0.40, 2e-6)
    assert measure.duty(time, 1.8 - clock, 0.9, 0.5e-6, 1.5e-6) == pytest.approx(60.0, abs=0.1)


def test_frequency_is_not_half_or_double():
    time, clock = square(16e6, 0.5, 3e-6)
    assert measure.frequency(time, clock, 0.9, 0.5e-6, 2.5e-6) == pytest.approx(16e6, rel=1e-4)


def test_too_few_cycles_fail():
    time, clock = square(32e6, 0.5, 2e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, clock, 0.9, 1.9e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.9, 0.0, 2e-6)


def test_crossings_by_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert list(measure.crossings(time, value, 1.0, "rise")) == [0.5, 2.5]
    assert list(measure.crossings(time, value, 1.0, "fall")) == [1.5, 3.5]
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 1.0, "up")


def chirp(periods):
    """A clock whose successive periods are given; 50% duty."""
    edges = np.concatenate(([10e-9], 10e-9 + np.cumsum(periods)))
    return clock_from_edges(edges, (edges[:-1] + edges[1:]) / 2, edges[-1] + 20e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_error_takes_the_worst_cycle_either_side(order):
    steady = [31.25e-9] * 140
    slow, fast = 31.25e-9 * 1.03, 31.25e-9 / 1.05
    periods = [31.25e-9] * 48 + [slow, fast][::order] + steady
    time, clock = chirp(periods)
    error, mean = measure.startup_error(time, clock, 0.9, 1.5e-6, 3.5e-6, 4.0e-6)
    assert mean == pytest.approx(32e6, rel=1e-4)
    assert error == pytest.approx(5.0, abs=0.05)


def test_startup_error_ignores_cycles_before_the_judged_time():
    periods = [40e-9] * 20 + [31.25e-9] * 120
    time, clock = chirp(periods)
    error, _ = measure.startup_error(time, clock, 0.9, 1.5e-6, 3.5e-6, 4.0e-6)
    assert error == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_a_ringing_step(sign):
    time = np.linspace(0, 2e-6, 20001)
    value = 50e-6 * (1 - sign * np.exp(-time / 100e-9) * np.cos(2 * np.pi * 5e6 * time) * (time > 0))
    expected = time[np.flatnonzero(np.abs(value / 50e-6 - 1) > 0.05)[-1] + 1]
    assert measure.settle_time(time, value, 0.0, 0.05) == pytest.approx(expected, abs=1e-12)
    assert 250e-9 < expected < 350e-9


def test_settle_time_counts_from_since():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 400e-9, 0.0, 1.0)
    assert measure.settle_time(time, value, 100e-9, 0.05) == pytest.approx(300e-9, abs=1.1e-9)


def test_settle_time_fails_when_unsettled_or_dead():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0.0, 0.05)
    value = np.ones_like(time)
    value[-1] = 2.0
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 0.0, 0.05, final=1.0)


def test_supply_power_over_whole_cycles():
    time, clock = square(32e6, 0.5, 2e-6)
    amps = np.where(clock > 0.9, 300e-6, 100e-6)
    volts = np.full_like(time, 1.8)
    power = measure.supply_power(time, volts, amps, clock, 0.9, 0.5e-6, 1.5e-6)
    assert power == pytest.approx(1.8 * 200e-6, rel=2e-3)


def test_average_needs_its_window_inside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5e-6, 2e-6)


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n2e-9 1.7 2e-9 2.7\n")
    data = measure.read_columns(path, ["a", "b"])
    assert list(data["b"]) == [2, 2.5, 2.7]
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b", "c", "d"])
    path.write_text("0 1 2 3\n1e-9 1.5 2.5 3.5\n")
    assert list(measure.read_columns(path, ["a", "b", "c"])["c"]) == [3, 3.5]
    path.write_text("0 1 2 3 4\n1e-9 1.5 2.5 3.5 4.5\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n2e-9 1.7 2e-9 2.7\n")
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["a", "b"])
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 2.5\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])
    path.write_text("0 1 0 2\n1e-9 x 1e-9 2.5\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])


def test_last_rise_is_the_rise_that_lasts():
    time = np.array([0, 1e-6, 1.001e-6, 1.2e-6, 1.201e-6, 2e-6, 2.001e-6, 3e-6])
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert measure.last_rise(time, value, 0.9) == pytest.approx(2.0005e-6, abs=1e-12)


def test_last_rise_of_a_signal_that_ends_low_or_starts_high_fails():
    time = np.array([0, 1e-6, 1.001e-6, 3e-6])
    with pytest.raises(MeasureError):
        measure.last_rise(time, np.array([0, 0, 1.8, 0.2]), 0.9)
    with pytest.raises(MeasureError):
        measure.last_rise(time, np.array([1.8, 1.8, 1.8, 1.8]), 0.9)
