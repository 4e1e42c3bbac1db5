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


def test_printed_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_low_mhz = 31.9\nnoise\nf_high_mhz = 32.25\n")
    assert plots.printed(log) == {"f_low_mhz": 31.9, "f_high_mhz": 32.25}
    log.write_text("f_low_mhz = fast\n")
    with pytest.raises(ValueError):
        plots.printed(log)


def test_unknown_plot_is_refused():
    assert plots.main(["bogus", "a", "b"]) == 2
    assert plots.main(["supply", "out.png"]) == 2
