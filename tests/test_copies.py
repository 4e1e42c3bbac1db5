import subprocess

import pytest

from retrim import copies
from retrim.measure import MeasureError
from tests.test_post import clock, on_grid, write


def test_unknown_bench_is_refused():
    assert copies.main(["bogus"]) == 2
    assert copies.main([]) == 2


def test_without_the_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    assert copies.main(["supply"]) == 1


def fake_ngspice(frequencies, log="", code=0):
    """a stand-in for ngspice -b NAME.sp: writes NAME.txt with a clock of the copy's frequency, unless told none"""
    def run(command, cwd, stdout, stderr):
        name = command[-1].removesuffix(".sp")
        stdout.write(log)
        if frequencies.get(name):
            grid, (wave,) = on_grid(2.5e-6, clock(frequencies[name], 2.5e-6))
            write(cwd / f"{name}.txt", grid, wave)
        return subprocess.CompletedProcess(command, code)
    return run


def test_each_copy_runs_apart_and_the_figures_are_posts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setattr(copies.subprocess, "run", fake_ngspice(
        {"supply_low": 31.8e6, "supply_mid": 32e6, "supply_high": 32.1e6}))
    assert copies.main(["supply"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dev_pct"]) == pytest.approx(0.625, abs=0.01)
    assert float(printed["f_low_mhz"]) == pytest.approx(31.8, rel=1e-4)
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["supply_high.sp", "supply_low.sp", "supply_mid.sp"]
    assert "pwl(0 0 10n 1.62)" in (tmp_path / "supply_low.sp").read_text()


@pytest.mark.parametrize("log, code, frequencies", [
    ("", 0, {"supply_low": 31.8e6, "supply_mid": 32e6}),
    ("Error: unknown subckt\n", 0, {"supply_low": 31.8e6, "supply_mid": 32e6, "supply_high": 32.1e6}),
    ("", 1, {"supply_low": 31.8e6, "supply_mid": 32e6, "supply_high": 32.1e6})])
def test_a_copy_that_fails_fails_the_bench(tmp_path, monkeypatch, log, code, frequencies):
    monkeypatch.setattr(copies.subprocess, "run", fake_ngspice(frequencies, log, code))
    with pytest.raises(MeasureError):
        for name, (body, vectors) in copies.SUPPLY.items():
            copies.simulate(tmp_path, name, copies.deck("h", "n", name, body, vectors, 2e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    assert copies.main(["supply"]) == 1


def test_a_stale_result_is_not_read(tmp_path, monkeypatch):
    # a NAME.txt left by an earlier run must not stand for a run that wrote none
    grid, (wave,) = on_grid(2.5e-6, clock(32e6, 2.5e-6))
    write(tmp_path / "supply_high.txt", grid, wave)
    monkeypatch.setattr(copies.subprocess, "run", fake_ngspice({}))
    with pytest.raises(MeasureError):
        copies.simulate(tmp_path, "supply_high", "* deck\n.end\n")
    assert not (tmp_path / "supply_high.txt").exists()
