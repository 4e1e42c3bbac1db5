import pytest

from retrim import plots
from retrim.measure import MeasureError


def test_record_skips_comments(tmp_path):
    record = tmp_path / "r.csv"
    record.write_text("# generated\ncorner,fc\n# note\ntypical,3\nslow,5\n")
    assert [(row["corner"], row["fc"]) for row in plots.read_record(record)] == [("typical", "3"), ("slow", "5")]


def test_record_without_rows_fails(tmp_path):
    record = tmp_path / "r.csv"
    record.write_text("# generated\ncorner,fc\n")
    with pytest.raises(MeasureError):
        plots.read_record(record)


def test_unknown_plot_is_refused():
    assert plots.main(["bogus", "a", "b"]) == 2
    assert plots.main(["supply", "out.png"]) == 2


def test_clock_plot_of_a_known_clock(tmp_path, capsys):
    # 32 MHz, full swing, one sample each 0.1 ns over 2 us: the plot's mean is 32 MHz, not 16 or 64
    time = [k * 0.1e-9 for k in range(20001)]
    clk = [1.8 if (t * 32e6) % 1 < 0.5 else 0.0 for t in time]
    (tmp_path / "osc.txt").write_text("".join(f"{t:.6e} {v:.3f}\n" for t, v in zip(time, clk)))
    out = tmp_path / "clock.png"
    assert plots.clock(tmp_path, out) == pytest.approx(32e6, rel=1e-3)
    assert out.stat().st_size > 0
    assert plots.main(["clock", str(tmp_path / "none"), str(out)]) == 1
    (tmp_path / "osc.txt").write_text("garbled\n")
    assert plots.main(["clock", str(tmp_path), str(out)]) == 1


def test_startup_plot_reads_the_late_copy(tmp_path):
    from tests.test_post import startup_case
    startup_case(tmp_path)
    out = tmp_path / "startup.png"
    assert plots.main(["startup", str(tmp_path), str(out)]) == 0
    assert out.stat().st_size > 0
    (tmp_path / "startup_late.txt").unlink()
    assert plots.main(["startup", str(tmp_path), str(out)]) == 1
