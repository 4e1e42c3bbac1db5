import pytest

from retrim import readytb
from retrim.readytb import BenchError


def test_a_case_line_is_read():
    text = "FAIL at 10.000 ns: x\ncase slow late runt: checks = 3753 failures = 2\n"
    assert readytb.parse_case(text, "slow", "late", True) == (3753, 2)
    assert readytb.parse_case("case fast early: checks = 12 failures = 0\n", "fast", "early", False) == (12, 0)


def test_a_missing_or_foreign_case_line_fails():
    with pytest.raises(BenchError):
        readytb.parse_case("FAIL at 10.000 ns: x\n", "slow", "late", False)
    with pytest.raises(BenchError):
        readytb.parse_case("case slow late runt: checks = 1 failures = 0\n", "slow", "late", False)
    with pytest.raises(BenchError):
        readytb.parse_case("case slow late: checks = 1 failures = zero\n", "slow", "late", False)


def test_a_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ready_logic (input clk; endmodule\n")
    with pytest.raises(BenchError):
        readytb.compile_bench("rtl", [readytb.BENCH, broken], tmp_path)
    with pytest.raises(BenchError):
        readytb.compile_bench("rtl", [readytb.BENCH, tmp_path / "none.sv"], tmp_path)


def test_the_command_fails_without_a_gate_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readytb.main([str(tmp_path / "none.v")]) == 1
    assert "failures =" not in capsys.readouterr().out


def run_rtl(tmp_path, text):
    design = tmp_path / "ready.sv"
    design.write_text(text)
    image = readytb.compile_bench("rtl", [readytb.BENCH, design], tmp_path)
    return readytb.run_cases("rtl", image, tmp_path)


@pytest.mark.parametrize("change", [("WIDTH'(COUNT - 1)", "WIDTH'(COUNT - 2)"), ("WIDTH'(COUNT - 1)", "WIDTH'(COUNT)"),
                                    ("{sync[0], 1'b1}", "2'b11"), ("negedge run", "posedge run")])
def test_the_bench_catches_a_wrong_count_or_reset(tmp_path, change):
    text = readytb.RTL.read_text()
    checks, failures = run_rtl(tmp_path, text)
    assert checks > 1000 and failures == 0
    assert change[0] in text
    checks, failures = run_rtl(tmp_path, text.replace(*change))
    assert failures > 0
