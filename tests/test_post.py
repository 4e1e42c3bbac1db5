import numpy as np
import pytest

from retrim import post
from retrim.measure import MeasureError
from tests.test_measure import clock_from_edges


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def resample(time, wave, grid):
    return np.interp(grid, time, wave)


def clock(frequency, stop, start=0.3e-6, duty=0.5, high=1.8):
    rises = start + np.arange(0.0, stop - start - 2e-9, 1.0 / frequency)
    return clock_from_edges(rises, rises + duty / frequency, stop, high=high)


def on_grid(stop, *clocks):
    grid = np.unique(np.concatenate([time for time, _ in clocks] + [np.linspace(0, stop, 2001)]))
    return grid, [resample(time, wave, grid) for time, wave in clocks]


def test_osc(tmp_path):
    grid, (wave,) = on_grid(2.5e-6, clock(32e6, 2.5e-6, duty=0.47))
    write(tmp_path / "osc.txt", grid, wave)
    found = post.osc(tmp_path)
    assert found["f_mhz"] == pytest.approx(32.0, rel=1e-4)
    assert found["duty_pct"] == pytest.approx(47.0, abs=0.1)


@pytest.mark.parametrize("low, high, expected", [(31.8e6, 32.1e6, 0.625), (32.3e6, 31.9e6, 0.9375)])
def test_supply_takes_the_larger_deviation_either_side(tmp_path, low, high, expected):
    # each copy on time points of its own, as its own ngspice run writes them
    for name, wave in (("low", clock(low, 2.5e-6, high=1.62)), ("mid", clock(32e6, 2.5e-6)),
                       ("high", clock(high, 2.5e-6, high=1.98))):
        grid, (column,) = on_grid(2.5e-6, wave)
        write(tmp_path / f"supply_{name}.txt", grid, column)
    found = post.supply(tmp_path)
    assert found["dev_pct"] == pytest.approx(expected, abs=0.01)
    assert found["f_mid_mhz"] == pytest.approx(32.0, rel=1e-4)


def test_power(tmp_path):
    grid, (wave,) = on_grid(2.5e-6, clock(32e6, 2.5e-6))
    write(tmp_path / "power.txt", grid, wave, np.full_like(grid, 1.8), np.full_like(grid, 250e-6))
    assert post.power(tmp_path)["p_uw"] == pytest.approx(450.0, rel=1e-3)


SUPPLY = (np.array([0, 10e-9, 4e-6]), np.array([0, 1.8, 1.8]))


def step(at, stop=4e-6, high=1.8):
    return np.array([0, at - 0.5e-9, at + 0.5e-9, stop]), np.array([0, 0, high, high])


def startup_case(path, late=None, early=None, charged=None, ready=(1.3e-6, 0.4e-6), release=(1.009e-6, 9e-9)):
    steady = clock(32e6, 4e-6, start=0.5e-6)
    copies = {"late": [late or steady, SUPPLY, step(ready[0]), step(release[0])],
              "early": [early or steady, SUPPLY, step(ready[1]), step(release[1])], "charged": [charged or steady]}
    # each copy on time points of its own, as its own ngspice run writes them
    for name, waves in copies.items():
        grid, columns = on_grid(4e-6, *waves)
        write(path / f"startup_{name}.txt", grid, *columns)
    return post.startup(path)


def perturbed(index, shift=1.5e-9, start=0.4e-6):
    rises = list(start + np.arange(0, 3.59e-6, 31.25e-9))
    rises[index] += shift
    return clock_from_edges(np.array(rises), np.array(rises) + 15e-9, 4e-6)


@pytest.mark.parametrize("where", ["late", "early", "charged"])
def test_startup_err_pct_is_the_worst_of_three_starts(tmp_path, where):
    # cycle 40 starts at 1.65 us, after 1.5 us: 31.25 ns shortened to 29.75 ns
    found = startup_case(tmp_path, **{where: perturbed(40)})
    assert found["err_pct"] == pytest.approx(100 * (31.25 / 29.75 - 1), rel=1e-3)


def test_startup_first_edge_and_ready_time(tmp_path):
    found = startup_case(tmp_path)
    assert found["t_first_ns"] == pytest.approx(500 - 9.5, abs=0.1)
    assert found["t_ready_ns"] == pytest.approx(1300, abs=0.1)
    assert found["t_ready_early_ns"] == pytest.approx(400, abs=0.1)
    assert found["t_release_ns"] == pytest.approx(1009, abs=0.1)
    assert found["err_after_ready_pct"] < 0.01


@pytest.mark.parametrize("where, expected", [("late", 1.1e-6), ("early", 0.35e-6)])
def test_startup_error_after_ready_is_the_worse_copy(tmp_path, where, expected):
    # one edge 2 ns late just after ready, in one copy only: cycles of 33.25 and 29.25 ns
    index = int(round((expected + 0.1e-6 - 0.4e-6) / 31.25e-9))
    ready = (expected, 0.4e-6) if where == "late" else (1.3e-6, expected)
    found = startup_case(tmp_path, **{where: perturbed(index, shift=2e-9)}, ready=ready)
    assert found["err_after_ready_pct"] == pytest.approx(100 * (31.25 / 29.25 - 1), rel=1e-3)
    other = "early" if where == "late" else "late"
    assert found[f"err_after_ready_{where}_pct"] == pytest.approx(100 * (31.25 / 29.25 - 1), rel=1e-3)
    assert found[f"err_after_ready_{other}_pct"] < 0.01


def test_startup_error_after_ready_skips_cycles_before_ready(tmp_path):
    # the late edge is at 0.9 us, before ready rises at 1.3 us (late) and after it rises at 0.4 us (early)
    late = perturbed(16, shift=2e-9)
    found = startup_case(tmp_path, late=late, early=late)
    assert found["err_after_ready_early_pct"] == pytest.approx(100 * (31.25 / 29.25 - 1), rel=1e-3)
    assert found["err_after_ready_late_pct"] < 0.01
    found = startup_case(tmp_path, late=late)
    assert found["err_after_ready_pct"] < 0.01


def test_startup_ready_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_case(tmp_path, ready=(4.5e-6, 0.4e-6))


def test_startup_ready_before_the_release_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_case(tmp_path, ready=(0.9e-6, 0.4e-6))


def test_startup_with_a_missing_column_or_copy_fails(tmp_path):
    startup_case(tmp_path)
    grid, (wave, vdd) = on_grid(4e-6, clock(32e6, 4e-6), SUPPLY)
    write(tmp_path / "startup_early.txt", grid, wave, vdd, wave)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
    (tmp_path / "startup_early.txt").unlink()
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_supply_with_a_missing_copy_fails(tmp_path):
    grid, (wave,) = on_grid(2.5e-6, clock(32e6, 2.5e-6))
    for name in ("low", "high"):
        write(tmp_path / f"supply_{name}.txt", grid, wave)
    with pytest.raises(MeasureError):
        post.supply(tmp_path)


def test_startup_first_edge_skips_the_supply_ramp(tmp_path):
    # clk held high from power-up, low at 60 ns, first clock edge at 0.5 us
    rises = np.array([5e-9] + list(0.5e-6 + np.arange(0, 3.4e-6, 31.25e-9)))
    falls = np.array([60e-9] + list(0.5e-6 + 15e-9 + np.arange(0, 3.4e-6, 31.25e-9)))
    held = clock_from_edges(rises, falls, 4e-6)
    assert startup_case(tmp_path, late=held)["t_first_ns"] == pytest.approx(500 - 9.5, abs=0.1)


def test_startup_first_edge_skips_a_held_rise_just_after_the_ramp(tmp_path):
    # as at slow: clk snaps high at 9.8 ns, after the ramp's 95 % point (9.5 ns), falls at 170 ns, rises at 191.8 ns
    rises = np.array([9.8e-9] + list(191.8e-9 + np.arange(0, 3.7e-6, 31.25e-9)))
    falls = np.array([170e-9] + list(191.8e-9 + 15e-9 + np.arange(0, 3.7e-6, 31.25e-9)))
    held = clock_from_edges(rises, falls, 4e-6)
    assert startup_case(tmp_path, late=held)["t_first_ns"] == pytest.approx(191.8 - 9.5, abs=0.1)


def bias_case(path, ramp_end, settle_at):
    time = np.linspace(0, ramp_end + 2e-6, 4001)
    vdd = np.clip(time / ramp_end, 0, 1) * 1.8
    current = np.where(time < settle_at, 20e-6, 50e-6)
    inject = np.where(time < settle_at, 30e-6, 0.2e-6)
    write(path, time, vdd, current, inject)


def test_bias_reports_the_worst_case(tmp_path):
    bias_case(tmp_path / "bias_fast.txt", 10e-9, 200e-9)
    bias_case(tmp_path / "bias_slow.txt", 100e-6, 100.3e-6)
    bias_case(tmp_path / "bias_pause.txt", 30e-6, 30.1e-6)
    bias_case(tmp_path / "bias_restart.txt", 10e-9, 50e-9)
    found = post.bias(tmp_path)
    assert found["t_start_slow_ns"] == pytest.approx(300 + 5000, abs=30)
    assert found["t_start_ns"] == found["t_start_slow_ns"]
    assert found["inject_pct"] == pytest.approx(0.4, rel=1e-6)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        post.osc(tmp_path)
    (tmp_path / "osc.txt").write_text("0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        post.osc(tmp_path)
    assert post.main(["osc", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2
    assert post.main(["osc", str(tmp_path / "absent")]) == 2


def test_a_dead_clock_fails(tmp_path):
    grid = np.linspace(0, 2.5e-6, 101)
    write(tmp_path / "osc.txt", grid, np.zeros_like(grid))
    with pytest.raises(MeasureError):
        post.osc(tmp_path)


def jitter_files(folder, slope=5e7, gain=100.0, white=1e-12, comparator=1e-6):
    frequency = np.logspace(3, 13, 2001)
    write(folder / "jitter_source.txt", frequency, np.full_like(frequency, white))
    band = np.logspace(3, 9, 601)
    write(folder / "jitter_comparator.txt", band, np.full_like(band, comparator), np.full_like(band, comparator / gain))
    time = np.linspace(0, 40e-9, 2001)
    write(folder / "jitter_ramp.txt", time, slope * time, np.full_like(time, 0.66), np.full_like(time, 50e-6))


def test_jitter_of_known_spectra(tmp_path):
    jitter_files(tmp_path)
    found = post.jitter(tmp_path, half_period=15.625e-9, kelvin=300.0)
    source = 1e-12 * np.sqrt(15.625e-9 / 2) / 50e-6
    comparator = 1e-6 * np.sqrt(1e9 - 1e3) / 100.0 / 5e7
    reset = np.sqrt(1.380649e-23 * 300.0 / 1e-12) / 5e7
    assert found["sigma_source_ps"] == pytest.approx(1e12 * source, rel=0.01)
    assert found["sigma_comparator_ps"] == pytest.approx(1e12 * comparator, rel=0.01)
    assert found["sigma_reset_ps"] == pytest.approx(1e12 * reset, rel=0.01)
    total = 1e12 * np.sqrt(2 * (source**2 + comparator**2 + reset**2))
    assert found["period_ps"] == pytest.approx(total, rel=0.01)


def test_jitter_follows_slope_and_gain(tmp_path):
    jitter_files(tmp_path)
    base = post.jitter(tmp_path, kelvin=300.0)
    jitter_files(tmp_path, slope=2.5e7, gain=200.0)
    changed = post.jitter(tmp_path, kelvin=300.0)
    assert changed["sigma_comparator_ps"] == pytest.approx(base["sigma_comparator_ps"], rel=0.01)
    assert changed["slope_v_per_ns"] == pytest.approx(base["slope_v_per_ns"] / 2, rel=1e-6)


def test_jitter_needs_a_ramp_that_trips(tmp_path):
    jitter_files(tmp_path, slope=1e7)
    with pytest.raises(MeasureError):
        post.jitter(tmp_path)
    (tmp_path / "jitter_source.txt").unlink()
    with pytest.raises(MeasureError):
        post.jitter(tmp_path)


def halves(stop=1.2e-6, half=15e-9, step=0.05e-9):
    """Side 1 charges in [2kT, 2kT + T) and side 2 in [2kT + T, 2kT + 2T); each reset pin is high while its side rests."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, 2 * half)
    edge = 0.1e-9
    first = np.clip(np.minimum(phase, 2 * half - phase) / edge, 0.0, 1.0)
    rst1 = 1.8 * (1.0 - np.clip((half - phase) / edge, 0.0, 1.0) * np.clip(phase / edge, 0.0, 1.0))
    rst1 = np.where(phase < half, 1.8 * (1.0 - np.clip(np.minimum(phase, half - phase) / edge, 0.0, 1.0)), 1.8)
    rst2 = np.where(phase >= half, 1.8 * (1.0 - np.clip(np.minimum(phase - half, 2 * half - phase) / edge, 0.0, 1.0)), 1.8)
    del first
    return time, phase, rst1, rst2


# each reset pin crosses half supply half an edge (0.05 ns) after its phase boundary
EDGE_MID_NS = 0.05


def write_cmc(folder, trip=0.65, tau1=2e-9, tau2=3e-9, delay=1.5e-9, half=15e-9):
    sweep = np.linspace(0.4, 0.9, 126)
    tripped_b = np.interp(sweep, [0.4, trip - 0.05, trip + 0.05, 0.9], [1.8, 1.8, 0.0, 0.0])
    for side in (1, 2):
        np.savetxt(folder / f"cmc_dc{side}.txt", np.column_stack([sweep, np.full_like(sweep, 1.8), sweep, tripped_b,
                                                                  np.full_like(sweep, 40e-6)]))
    time, phase, rst1, rst2 = halves(half=half)
    vint1 = np.where(phase < half, trip / (half - tau1) * phase, 0.0)
    vint2 = np.where(phase >= half, trip / (half - tau2) * (phase - half), 0.0)
    q_up = half - tau1 + delay
    q = np.where((phase >= q_up) & (phase < half + half - tau2 + delay), 1.8, 0.0)
    columns = [np.full_like(time, 1.8), vint1, vint2, rst1, rst2, q, q, np.full_like(time, 40e-6)]
    np.savetxt(folder / "cmc_tran.txt", np.column_stack([time] + columns))


def test_cmc_finds_trip_tau_and_half_period_of_each_side(tmp_path):
    write_cmc(tmp_path)
    found = post.cmc(tmp_path)
    assert found["vtrip1_v"] == pytest.approx(0.65, abs=1e-3)
    assert found["ib_ua"] == pytest.approx(40.0, rel=1e-6)
    assert found["tau1_ns"] == pytest.approx(2.0 + EDGE_MID_NS, abs=0.02)
    assert found["tau2_ns"] == pytest.approx(3.0 + EDGE_MID_NS, abs=0.02)
    assert found["tau_ns"] == pytest.approx(2.5 + EDGE_MID_NS, abs=0.02)
    assert found["delay_ns"] == pytest.approx(1.5, abs=0.03)
    assert found["t_half_ns"] == pytest.approx(15.0, abs=0.02)


def test_cmc_sides_in_the_other_order(tmp_path):
    write_cmc(tmp_path, tau1=3e-9, tau2=2e-9)
    found = post.cmc(tmp_path)
    assert found["tau1_ns"] == pytest.approx(3.0 + EDGE_MID_NS, abs=0.02)
    assert found["tau2_ns"] == pytest.approx(2.0 + EDGE_MID_NS, abs=0.02)


def test_cmc_refuses_a_sweep_that_never_trips(tmp_path):
    write_cmc(tmp_path)
    data = np.loadtxt(tmp_path / "cmc_dc2.txt")
    data[:, 3] = 1.8
    np.savetxt(tmp_path / "cmc_dc2.txt", data)
    with pytest.raises(MeasureError):
        post.cmc(tmp_path)


def test_cmc_refuses_a_missing_file(tmp_path):
    write_cmc(tmp_path)
    (tmp_path / "cmc_tran.txt").unlink()
    with pytest.raises(MeasureError):
        post.cmc(tmp_path)


def write_integ(folder, slope=0.05e9, current=40e-6, half=15e-9, hold=0.005, dip=-0.003):
    time, phase, rst1, _ = halves(half=half)
    ramp = hold + slope * phase
    ramp = np.where(phase < 0.3e-9, dip, ramp)
    peak = hold + slope * half
    falling = np.maximum(peak * (1.0 - (phase - half) / 1e-9), hold)
    vint = np.where(phase < half, ramp, falling)
    np.savetxt(folder / "integ.txt", np.column_stack([time, np.full_like(time, 1.8), vint, rst1,
                                                      np.full_like(time, current)]))


def test_integ_finds_c_eff_reset_and_hold(tmp_path):
    write_integ(tmp_path)
    found = post.integ(tmp_path)
    # the ramp starts at the 5 mV hold level, so 0.5 V is reached after 0.495 V / 50 mV/ns
    assert found["ramp_ns"] == pytest.approx(9.9 - EDGE_MID_NS, abs=0.02)
    assert found["c_eff_ff"] == pytest.approx(40e-6 * 9.85e-9 / 0.5 * 1e15, rel=2e-3)
    assert found["ib_ua"] == pytest.approx(40.0, rel=1e-6)
    assert found["v_hold_mv"] == pytest.approx(5.0, abs=0.01)
    assert found["v_inj_mv"] == pytest.approx(-3.0, abs=0.01)
    assert found["t_reset_ns"] == pytest.approx((1.0 - 0.01 / (0.005 + 0.05e9 * 15e-9)) + EDGE_MID_NS, abs=0.02)


def test_integ_c_eff_follows_the_slope(tmp_path):
    write_integ(tmp_path, slope=0.025e9, half=30e-9)
    assert post.integ(tmp_path)["c_eff_ff"] == pytest.approx(40e-6 * 19.75e-9 / 0.5 * 1e15, rel=2e-3)


def test_integ_refuses_a_ramp_that_never_reaches_its_level(tmp_path):
    write_integ(tmp_path, slope=0.02e9)
    with pytest.raises(MeasureError):
        post.integ(tmp_path)
