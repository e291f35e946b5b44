"""The bench accuracy comparison and its finer deck."""

import math

import pytest

from kranpath import accuracy, netlist

import benchrun

def figures(gain, sel):
    return {"gain_db": gain, "sel_db": sel, "idd_ma": 3.1}


@pytest.mark.parametrize("shift, within", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_just_inside_and_past_the_limit(shift, within):
    rows = accuracy.compare(figures(17 + shift, 14), figures(17, 14))
    assert rows[0][0] == "gain_db" and rows[0][3] == pytest.approx(shift) and rows[0][4] is within
    assert rows[1][4] is True
    rows = accuracy.compare(figures(17, 14 + shift), figures(17, 14))
    assert rows[1][0] == "sel_db" and rows[1][4] is within


def test_difference_is_chosen_minus_finer_in_both_orders():
    low, high = figures(16.9, 13.4), figures(17.0, 13.5)
    assert [row[3] for row in accuracy.compare(low, high)] == pytest.approx([-0.1, -0.1])
    assert [row[3] for row in accuracy.compare(high, low)] == pytest.approx([0.1, 0.1])
    assert not any(row[4] for row in accuracy.compare(high, low))


@pytest.mark.parametrize("broken, message", [
    ({"sel_db": 14.0}, "gain_db is missing from the chosen run"),
    ({"gain_db": math.nan, "sel_db": 14.0}, "gain_db of the chosen run is not finite"),
    ({"gain_db": 17.0, "sel_db": math.inf}, "sel_db of the chosen run is not finite"),
])
def test_missing_or_garbled_figure(broken, message):
    with pytest.raises(accuracy.AccuracyError, match=message):
        accuracy.compare(broken, figures(17, 14))
    with pytest.raises(accuracy.AccuracyError, match=message.replace("chosen", "finer")):
        accuracy.compare(figures(17, 14), broken)


def test_table_marks_a_miss():
    text = accuracy.table({("tt", 7e8): (dict(figures(17.05, 14), cpu_s=200, iterations=90000),
                                         dict(figures(17, 14), cpu_s=800, iterations=600000))})
    assert "| tt | 0.7 GHz | gain_db | 17.0500 | 17.0000 | +0.0500 | NO |" in text
    assert "| tt | 0.7 GHz | sel_db | 14.0000 | 14.0000 | +0.0000 | yes |" in text
    assert "| tt | 0.7 GHz | Newton iterations | 90,000 | 600,000 | | |" in text


def test_finer_deck(tmp_path):
    rec = benchrun.default_record()
    chosen = accuracy.deck(rec, benchrun.corner("tt"), 7e8, tmp_path / "cells.spice")
    finer = accuracy.deck(rec, benchrun.corner("tt"), 7e8, tmp_path / "cells.spice", finer=True)
    assert f".csparam tmax='{netlist.TMAX}'" in chosen and f".options {netlist.OPTIONS}\n" in chosen
    assert f".csparam tmax='({netlist.TMAX})/4'" in finer and ".options klu pivrel=0.1\n" in finer
    assert finer.splitlines()[1].startswith(".lib ") and ".param flo=700000000" in finer
    # twice the settle time, the same window and lookback
    bench = rec["bench"]
    for deck, settle in ((chosen, bench["settle_s"]), (finer, 2 * bench["settle_s"])):
        tstop = settle + bench["window_s"] + bench["lookback_s"]
        assert f".csparam tstop={tstop:.6g}\n" in deck
