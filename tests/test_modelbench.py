import pytest

from retrim import model, modelbench
from retrim.measure import MeasureError
from tests.test_model import plain_model


def test_block_deck_sets_temperature_after_reset_and_counts_its_analyses(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rosc_core a\nX1 xcmc_t1b xcmc_t2b n\n.ends\n")
    plan = {"ramps": [(-40.0, 512), (27.0, 1023)], "trips": (125.0,)}
    text, temps = modelbench.block_deck("h.spice", netlist, plan)
    lines = text.split("\n")
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert [lines[index + 1] for index in resets] == ["option temp = -40", "option temp = 27", "option temp = 125"]
    assert temps == [-40.0, 27.0, 125.0, 125.0]
    # the code net is pulled up for the 1023 run alone, and vint is forced for the static trips alone
    ups = [line for line in lines if line.startswith("alterparam fcup")]
    assert ups == ["alterparam fcup = 1e12", "alterparam fcup = 10", "alterparam fcup = 1e12"]
    assert [line for line in lines if line.startswith("alterparam rforce")][-1] == "alterparam rforce = 1"
    assert "v(xcore.xcmc_t1b)" in text and "rosc_bench.spice" in text and "rosc.spice" not in text.replace("rosc_bench", "")


def test_probe_follows_the_netlist(tmp_path):
    extracted, schematic = tmp_path / "a.spice", tmp_path / "b.spice"
    extracted.write_text("X1 xcmc_t1b q vdd\n")
    schematic.write_text("xcmc vdd vss q qb cmc\n")
    assert modelbench.probe(extracted, "t1b") == "xcore.xcmc_t1b"
    assert modelbench.probe(schematic, "t1b") == "xcore.xcmc.t1b"


def test_read_chain():
    values = " ".join(str(0.1 * index) for index in range(len(modelbench.NODES)))
    found = modelbench.read_chain(f"noise\nchain -40 31 5.1e-05 {values}\n")
    assert found[0][:3] == (-40.0, 31, 5.1e-05)
    assert found[0][3]["vr"] == 0.0 and found[0][3]["g4"] == pytest.approx(0.1 * (len(modelbench.NODES) - 1))
    with pytest.raises(MeasureError):
        modelbench.read_chain("chain -40 31 5.1e-05 0.9 0.1Note: Starting dynamic gmin stepping\n")


def test_read_array_needs_every_code():
    log = "".join(f"array {code} {1e-15 * code + 1e-13}\n" for code in range(1024))
    array = modelbench.read_array(log)
    assert len(array) == 1024 and array[512] == pytest.approx(512e-15 + 1e-13)
    with pytest.raises(MeasureError):
        modelbench.read_array(log.replace("array 700 ", "array 7000 "))


def test_jitter_deck_keeps_the_corner_supply():
    text = modelbench.jitter_deck("h.spice", "n.spice")
    assert ".param vdd" not in text and text.count(".lib") == 0
    assert text.rstrip().endswith(".endc\n.end") and "noise v(inoise) vmid" in text
    assert ".subckt core_fixture" in text and text.count(".include") == 2


@pytest.mark.parametrize("scale, sign", [(1.004, 1), (0.996, -1)])
def test_figures_keep_the_sign_apart_from_the_error(scale, sign):
    built = plain_model()
    f_whole = scale / built.period(512, 16, 27.0)
    table = modelbench.figures(built, 27.0, f_whole)
    assert table["diff_pct"] == pytest.approx(sign * 0.4, abs=1e-6)
    assert table["err_pct"] == pytest.approx(0.4, abs=1e-6)
    assert table["c_eff1_ff"] == pytest.approx(900.0)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelbench.run(tmp_path, "bad", "* bad\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", [27.0])


def test_run_at_another_temperature_fails(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\noption temp = 50\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        modelbench.run(tmp_path, "hot", deck, [27.0])
    modelbench.run(tmp_path, "hot", deck, [50.0])


def test_bench_without_its_header_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modelbench.main() == 1


def test_corner_outside_the_block_temperatures_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert modelbench.main() == 1

