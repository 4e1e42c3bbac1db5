import re

import pytest

from retrim import biasbench
from retrim.measure import MeasureError


def test_each_case_of_the_bias_deck_is_a_deck_of_its_own():
    decks = biasbench.cases(biasbench.DECK.read_text(), "h.spice", "n.spice")
    assert list(decks) == ["bias_fast", "bias_slow", "bias_pause", "bias_restart"]
    for name, text in decks.items():
        assert len(re.findall(r"^tran ", text, re.M)) == 1, name
        assert re.findall(r"^wrdata (\S+)\.txt ", text, re.M) == [name]
        assert text.count(".control") == 1 and text.count(".endc") == 1
        # the corner's header and cells in place of the deck's own models, leaves and vdd
        assert ".include h.spice" in text and ".include n.spice" in text
        assert not re.search(r"^\.lib |leaves\.spice|^\.param vdd\b", text, re.M)
        assert re.search(r"^\.include /\S+/benches/rosc_bench\.spice$", text, re.M)
        # the lines before the first case, and no other case's ramp
        assert "set vs = " in text and text.count("alter @vsup[pwl]") == 1
    assert "echo \"ib_ua = $&ib_ua\"" in decks["bias_fast"] and "ib_ua" not in decks["bias_slow"]


def test_a_deck_without_cases_or_control_is_refused():
    with pytest.raises(MeasureError):
        biasbench.cases("* t\nv1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n", "h", "n")
    with pytest.raises(MeasureError):
        biasbench.cases("* t\nv1 a 0 1\n.end\n", "h", "n")
    with pytest.raises(MeasureError):
        biasbench.cases("* t\n.control\n* one\nalter @vsup[pwl] = [ 0 0 ]\ntran 1n 1u\n.endc\n", "h", "n")


def test_echoed_reads_numbers_and_refuses_garble():
    assert biasbench.echoed("ib_ua = 47.5\nNo. of Data Rows : 3\nvgs1_v = 0.61\n") == {"ib_ua": 47.5, "vgs1_v": 0.61}
    with pytest.raises(ValueError):
        biasbench.echoed("ib_ua = $&ib_ua\n")
