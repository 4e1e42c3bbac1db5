from pathlib import Path

import pytest

from retrim import crossings

CASE = (Path(__file__).parent / "cases" / "crossings_sim.txt").read_text()


def test_figures_of_a_printed_run():
    found, _ = crossings.parse(CASE, ["osc"], ["ss_rc_low", "sf"])
    assert found[("osc", "ss_rc_low")] == {"f_mhz": 47.63, "duty_pct": 50.41}
    assert found[("osc", "sf")]["f_mhz"] == 32.06


def test_temperature_and_supply_before_the_figures():
    found, _ = crossings.parse(CASE, ["trim"], ["ff_rc_high"])
    assert found[("trim", "ff_rc_high")]["fc_code"] == 236
    assert found[("trim", "ff_rc_high")]["f_err_pct"] == 4.04


def test_failed_garbled_and_missing_runs_are_recorded_not_dropped():
    found, _ = crossings.parse(CASE, ["bias", "osc"], ["ss_rc_low", "sf", "fs"])
    assert "Error" in found[("bias", "ss_rc_low")]
    assert isinstance(found[("bias", "sf")], str)
    assert found[("osc", "fs")] == "no line printed for this run"
    lines = crossings.table("bias", ["ss_rc_low", "sf", "fs"], found)
    assert sum("no figure" in line for line in lines) == 3


def test_rows_and_netlist():
    _, rows = crossings.parse(CASE, ["osc"], ["ss_rc_low"])
    assert rows == ["osc_duty, met: 50.41 % (at least 45, at most 55) at ss_rc_low"]
    assert crossings.netlist_of(CASE).startswith("Schematic of bias")
    with pytest.raises(crossings.RecordError):
        crossings.netlist_of("osc sf: f_mhz=32\n")


def test_other_corners_and_benches_are_ignored():
    found, _ = crossings.parse(CASE, ["osc"], ["sf"])
    assert set(found) == {("osc", "sf")}


def test_rows_pinned_to_their_corners_leave_the_record(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "osc_typical"\ncorners = ["typical"]\n[[spec]]\nname = "osc_duty"\n')
    names = crossings.pinned([config])
    assert names == {"osc_typical"}
    rows = ["osc_typical, missed: 46.2 MHz at ff_cold_high_supply", "osc_duty, met: 50.4 % at sf"]
    assert crossings.judged_here(rows, names) == ["osc_duty, met: 50.4 % at sf"]
    assert crossings.judged_here(list(reversed(rows)), names) == ["osc_duty, met: 50.4 % at sf"]


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[[spec]\nname = \n")
    with pytest.raises(ValueError):
        crossings.pinned([config])
