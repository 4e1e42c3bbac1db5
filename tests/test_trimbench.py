import pytest

from retrim import trim, trimbench

CODES = trim.Codes(fc=500, tc=12, worst_drift_pct=0.0, predicted_hz=32e6)
MID = {"mid27": 31.0e6, "mid125": 30.5e6}


@pytest.mark.parametrize("cold, hot", [(32.32e6, 31.84e6), (31.68e6, 32.16e6)])
def test_drift_takes_the_larger_deviation_either_side(cold, hot):
    trimmed = {"tm40": cold, "tp27": 32.0e6, "tp75": 32.0e6, "tp125": hot, "v1p62": 31.9e6, "v1p98": 32.064e6}
    table = trimbench.figures(MID, CODES, trimmed, ["tm40", "tp27", "tp75", "tp125"], ["v1p62", "v1p98"])
    assert table["drift_pct"] == pytest.approx(1.0, abs=1e-9)
    assert table["vdd_dev_pct"] == pytest.approx(0.3125, abs=1e-9)
    assert table["f_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_frequency_error_keeps_its_sign():
    trimmed = {"tm40": 31.68e6, "tp27": 31.68e6, "tp75": 31.68e6, "tp125": 31.68e6, "v1p62": 31.68e6, "v1p98": 31.68e6}
    table = trimbench.figures(MID, CODES, trimmed, ["tm40", "tp27", "tp75", "tp125"], ["v1p62", "v1p98"])
    assert table["f_err_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert (table["fc_code"], table["tc_code"]) == (500, 12)


def test_missing_run_fails():
    with pytest.raises(KeyError):
        trimbench.figures(MID, CODES, {"tp27": 32e6}, ["tm40"], [])


def test_deck_sets_the_temperature_after_reset():
    lines = trimbench.deck("h.spice", "n.spice", [("a", -40.0, 1.8, 512, 16), ("b", 125.0, 1.62, 300, 3)]).split("\n")
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert [lines[index + 1] for index in resets] == ["option temp = -40", "option temp = 125"]
    assert "alterparam fcode = 300" in lines and "alterparam supply = 1.62" in lines
