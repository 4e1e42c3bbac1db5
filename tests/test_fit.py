import importlib.util
import json
import math

import pytest

from retrim import fit, fitbench, trim
from retrim.fit import FitError

TEMPS = (-40.0, 27.0, 125.0)


def synthetic(n0=260.0, k27=17e-12, tau27=2.0e-9, gamma=1.0e-3, alpha16=-10e-6, beta=1.5e-6, alpha_step=11e-6,
              shift0=-0.004, shift31=0.006, bows=None):
    """fit-bench frequencies of a die that follows the procedure's model exactly"""
    hz = {}
    for temp in TEMPS:
        x = temp - 27.0
        tau = tau27 * (1 + gamma * x)
        bows = bows or {0: 0.004, 768: -0.005, 1023: -0.01}
        for fc, tc in [(512, 16), (0, 16), (256, 16), (768, 16), (1023, 16), (512, 0), (512, 31)]:
            if fc in bows and temp != 27.0:
                continue
            alpha = alpha16 + (tc - 16) * alpha_step
            scale = 1 + {16: 0.0, 0: shift0, 31: shift31}[tc]
            half = (k27 * scale * (1 + alpha * x + beta * x**2) * (n0 + fc) + tau) * (1 + bows.get(fc, 0.0))
            hz[fit.key(fc, tc, temp)] = 0.5 / half
    return hz


def test_fit_bench_plans_every_run_that_the_fit_reads():
    names = {name for name, *_ in fitbench.plan(1.8)}
    assert set(synthetic()) == names
    assert all(fitbench.name(fc, tc, temp) == fit.key(fc, tc, temp) for _, temp, _, fc, tc in fitbench.plan(1.8))


def test_curve_by_hand():
    a, b = 12e-6, -2e-6
    ratio = lambda x: 1 + a * x + b * x**2
    assert fit.curve(ratio(-67.0), ratio(98.0)) == pytest.approx([a, b], rel=1e-9)


def test_corner_recovers_the_die():
    found = fit.corner(synthetic(), 260.0)
    assert found["tau"][27.0] == pytest.approx(2.0e-9, rel=1e-9)
    assert found["tau"][125.0] == pytest.approx(2.0e-9 * (1 + 98e-3), rel=1e-9)
    assert found["k27"] == pytest.approx(17e-12, rel=1e-9)
    assert found["alpha"][16] == pytest.approx(-10e-6, abs=1e-12)
    assert found["alpha"][0] == pytest.approx(-10e-6 - 16 * 11e-6, abs=1e-12)
    assert found["beta"][31] == pytest.approx(1.5e-6, abs=1e-12)
    assert found["shift"][0] == pytest.approx(-0.004, abs=1e-9)
    assert found["shift"][31] == pytest.approx(0.006, abs=1e-9)
    assert found["bow"] == pytest.approx({0: 0.004, 768: -0.005, 1023: -0.01}, abs=1e-12)


def test_corner_with_a_missing_run_fails():
    hz = synthetic()
    del hz[fit.key(256, 16, 125.0)]
    with pytest.raises(FitError):
        fit.corner(hz, 260.0)


def family(slope_period=50.0, slope_tc=3.0e5):
    """corners whose n0 follows the period and alpha16 exactly"""
    corners = {}
    for index, (k27, alpha16, n0_extra) in enumerate([(17e-12, -10e-6, 0), (25e-12, -40e-6, -20), (12e-12, 20e-6, 15),
                                                      (20e-12, 5e-6, -4), (14e-12, -25e-6, 9)]):
        n0 = 260.0 + n0_extra
        corners[f"c{index}"] = fit.corner(synthetic(n0=n0, k27=k27, alpha16=alpha16), n0)
    return corners


def test_fit_recovers_the_shared_constants():
    corners = family()
    design = fit.fit(corners, ["c1"], ["c2"])
    assert design.tau27 == pytest.approx(2.0e-9, rel=1e-9)
    assert design.gamma == pytest.approx(1.0e-3, rel=1e-6)
    assert design.beta == pytest.approx(1.5e-6, rel=1e-6)
    assert design.alpha_step == pytest.approx(11e-6, rel=1e-6)
    # the low side's slope from the high-R corner, the high side's from the low-R one, each of its own sign
    assert design.shift_low == pytest.approx(0.004 / 16, rel=1e-6)
    assert design.shift_high == pytest.approx(0.006 / 15, rel=1e-6)
    assert (design.bow_0, design.bow_768, design.bow_1023) == pytest.approx((0.004, -0.005, -0.01), abs=1e-12)
    for corner in corners.values():
        assert corner["n0_eff"] == pytest.approx(corner["n0"], abs=1e-6)
        assert corner["n0_fit"] == pytest.approx(corner["n0_eff"], abs=30)


def test_fit_regresses_n0_on_period_and_tc():
    corners = family()
    # rebuild each corner so that its n0 is 240 + 40 ln(t27 / target) + 1e5 alpha16, exactly
    rebuilt = {}
    for name, (k27, alpha16) in zip(corners, [(17e-12, -10e-6), (25e-12, -40e-6), (12e-12, 20e-6), (20e-12, 5e-6),
                                              (14e-12, -25e-6)]):
        n0 = 260.0
        for _ in range(50):
            t27 = k27 * (n0 + 512) + 2.0e-9
            n0 = 240.0 + 40.0 * math.log(t27 * 64e6) + 1.0e5 * alpha16
        rebuilt[name] = fit.corner(synthetic(n0=n0, k27=k27, alpha16=alpha16), n0)
    design = fit.fit(rebuilt, ["c1"], ["c2"])
    assert design.n0_period == pytest.approx(40.0, rel=1e-4)
    assert design.n0_tc == pytest.approx(1.0e5, rel=1e-4)
    assert design.n0 + design.n0_tc * (0.0 - design.alpha_ref) == pytest.approx(240.0, abs=1e-3)


def test_fit_needs_enough_corners_and_both_r_sides():
    corners = family()
    with pytest.raises(FitError):
        fit.fit(dict(list(corners.items())[:3]), ["c1"], ["c2"])
    with pytest.raises(FitError):
        fit.fit(corners, ["nowhere"], ["c2"])
    with pytest.raises(FitError):
        fit.fit(corners, ["c1"], [])


def test_written_constants_name_their_generator_and_load(tmp_path):
    corners = family()
    design = fit.fit(corners, ["c1"], ["c2"])
    path = tmp_path / "constants.py"
    fit.write(path, design, corners, ["signoff sim retrim/trimfit.toml trimfit --corner c0"])
    text = path.read_text()
    assert "generated by retrim/fit.py" in text and "do not edit" in text
    spec = importlib.util.spec_from_file_location("constants", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert trim.Design(**module.FIT) == design


def test_reading_bad_bench_output_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read_fit(tmp_path)
    (tmp_path / "fit.json").write_text("{not json")
    with pytest.raises(FitError):
        fit.read_fit(tmp_path)
    (tmp_path / "fit.json").write_text(json.dumps({"hz": {"f_512_16_p27": "nan"}}))
    with pytest.raises(FitError):
        fit.read_fit(tmp_path)
    with pytest.raises(FitError):
        fit.read_n0(tmp_path)
    (tmp_path / "run.log").write_text("c512_ff = 950\n")
    with pytest.raises(FitError):
        fit.read_n0(tmp_path)
    (tmp_path / "run.log").write_text("n0_lsb = 2.5e+02\nn0_lsb = 2.6e+02\n")
    with pytest.raises(FitError):
        fit.read_n0(tmp_path)
    (tmp_path / "run.log").write_text("n0_lsb = 2.5e+02\n")
    assert fit.read_n0(tmp_path) == 250.0


def test_fit_bench_writes_what_it_measured(tmp_path, monkeypatch, capsys):
    measured = {name: 32e6 + index * 1e5 for index, (name, *_) in enumerate(fitbench.plan(1.8))}
    monkeypatch.setattr(fitbench.trimbench, "simulate", lambda folder, name, runs: dict(measured))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fitbench.main() == 0
    assert fit.read_fit(tmp_path) == measured
    assert f"{fit.key(1023, 16, 27.0)}_mhz = " in capsys.readouterr().out


def test_fit_bench_fails_when_a_simulation_does(tmp_path, monkeypatch):
    def failing(folder, name, runs):
        raise fitbench.MeasureError("ngspice failed")
    monkeypatch.setattr(fitbench.trimbench, "simulate", failing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fitbench.main() == 1
    assert not (tmp_path / "fit.json").exists()


def test_fit_command_fails_on_a_missing_corner(tmp_path, capsys):
    out = tmp_path / "constants.py"
    assert fit.main([str(tmp_path), str(tmp_path), "--corners", "tt_rc_high,nowhere", "--out", str(out)]) == 1
    assert "fit:" in capsys.readouterr().err
    assert not out.exists()
