import time

import pytest

from retrim import trim, trimbench
from retrim.measure import MeasureError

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


def test_fc_share_has_the_sign_of_the_n0_error():
    # the die holds 22 LSBs more fixed charge than the design estimates, so at a low code it runs slow
    design = trim.Design(n0=278.0, n0_period=0.0, n0_tc=0.0, alpha_ref=0.0, tau27=1.5e-9, gamma=0.0, beta=0.0,
                         alpha_step=12e-6, shift_low=0.0, shift_high=0.0, bow_0=0.0, bow_768=0.0, bow_1023=0.0)
    slope = 20e-12
    half = lambda fc: slope * (300.0 + fc) + 1.5e-9
    mid = {"mid27": 0.5 / half(512), "mid125": 0.5 / half(512), "lo27": 0.5 / half(256)}
    codes = trim.Codes(fc=300, tc=16, worst_drift_pct=0.0, predicted_hz=32e6)
    found = trimbench.shares(mid, codes, design)
    assert found["n0_die_lsb"] == pytest.approx(300.0)
    assert found["n0_est_lsb"] == pytest.approx(278.0)
    model = (half(512) - 1.5e-9) / 790.0 * (278.0 + 300) + 1.5e-9
    assert found["fc_share_pct"] == pytest.approx(-100 * (half(300) - model) * 64e6, rel=1e-9)
    assert found["fc_share_pct"] < 0
    high = trim.Codes(fc=800, tc=16, worst_drift_pct=0.0, predicted_hz=32e6)
    assert trimbench.shares(mid, high, design)["fc_share_pct"] > 0


def test_shares_need_the_low_code_run():
    with pytest.raises(KeyError):
        trimbench.shares(MID, CODES, trim.fitted())


def test_at_once_keeps_the_order_and_raises_after_all_ended():
    ended = []

    def job(name, wait):
        time.sleep(wait)
        ended.append(name)
        if name == "bad":
            raise MeasureError("bad run")
        return name

    assert trimbench.at_once(job, [("a", 0.05), ("b", 0.0)]) == ["a", "b"]
    ended.clear()
    with pytest.raises(MeasureError):
        trimbench.at_once(job, [("bad", 0.0), ("slow", 0.1)])
    assert sorted(ended) == ["bad", "slow"]


def test_at_once_holds_to_its_most():
    running, peak = [], []

    def job(name):
        running.append(name)
        peak.append(len(running))
        time.sleep(0.05)
        running.remove(name)
        return name

    assert trimbench.at_once(job, [(name,) for name in "abcdef"], most=2) == list("abcdef")
    assert max(peak) == 2
