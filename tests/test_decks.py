import re
from pathlib import Path

import pytest

from retrim import post, trimbench

BENCHES = Path(__file__).resolve().parent.parent / "benches"
WHOLE = {"osc.sp": post.MEAN_WINDOW, "power.sp": post.MEAN_WINDOW, "supply.sp": post.MEAN_WINDOW,
         "startup.sp": (3.5e-6, 4.0e-6)}
UNITS = {"n": 1e-9, "u": 1e-6}


def seconds(text):
    found = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([nu]?)", text)
    if not found:
        raise ValueError(f"not a time: {text!r}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def parts(text):
    """the .tran stop, the .save list and the vectors that wrdata and let read"""
    tran = re.findall(r"^\.?tran\s+(\S+)\s+(\S+)", text, re.M | re.I)
    saves = re.findall(r"^\.?save\s+(.*)$", text, re.M | re.I)
    written = re.findall(r"^(?:wrdata\s+\S+|let\s+\S+\s*=)\s+(.*)$", text, re.M | re.I)
    if len(tran) == 0 or len(saves) == 0 or len(written) == 0:
        raise ValueError("a deck without tran, save or wrdata")
    vectors = {vector for line in written for vector in re.findall(r"[vi]\([^)]*\)", line)}
    return [seconds(stop) for _, stop in tran], {v for line in saves for v in line.split()}, vectors


@pytest.mark.parametrize("name", sorted(WHOLE))
def test_whole_circuit_deck_saves_what_it_writes_and_runs_to_its_window(name):
    text = (BENCHES / name).read_text()
    stops, saved, vectors = parts(text)
    assert vectors and vectors <= saved, f"{name}: written but not saved: {sorted(vectors - saved)}"
    assert stops == [pytest.approx(WHOLE[name][1])]
    assert re.search(r"^\.options\s+klu\b", text, re.M)


def test_window_keeps_48_periods_after_settling():
    start, stop = post.MEAN_WINDOW
    assert start >= 0.5e-6 and (stop - start) * 32e6 >= 48


def test_trim_deck_saves_clk_and_runs_to_its_window():
    text = trimbench.deck("h.spice", "n.spice", [("a", 27.0, 1.8, 512, 16), ("b", 125.0, 1.62, 300, 3)])
    stops, saved, vectors = parts(text)
    assert saved == {"v(clk)"} and vectors == {"v(clk)"}
    assert stops == [pytest.approx(trimbench.WINDOW[1])] * 2
    assert ".options klu" in text.split("\n")


def test_garbled_deck_fails():
    with pytest.raises(ValueError):
        parts("* no analysis\n.end\n")
    with pytest.raises(ValueError):
        seconds("2.5 us")
