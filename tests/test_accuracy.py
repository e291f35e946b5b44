"""The bench accuracy comparison and the CPU seconds read from run logs."""

import math

import pytest

from kranpath import accuracy, netlist, runtime

import benchrun

LOG = """No. of Data Rows : 60113
Total analysis time (seconds) = 209.432
Total iterations = 177287
"""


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
    text = accuracy.table({("tt", 7e8): (dict(figures(17.05, 14), cpu_s=200), dict(figures(17, 14), cpu_s=800))},
                          "10p", "(10p)/4")
    assert "| tt | 0.7 GHz | gain_db | 17.0500 | 17.0000 | +0.0500 | NO |" in text
    assert "| tt | 0.7 GHz | sel_db | 14.0000 | 14.0000 | +0.0000 | yes |" in text


def test_finer_deck_has_a_quarter_of_the_cap(tmp_path):
    rec = benchrun.default_record()
    deck = accuracy.deck(rec, benchrun.corner("tt"), 7e8, tmp_path / "cells.spice", f"({netlist.TMAX})/4")
    assert f".csparam tmax='({netlist.TMAX})/4'" in deck
    assert deck.splitlines()[1].startswith(".lib ") and ".param flo=700000000" in deck


def test_cpu_seconds():
    assert runtime.cpu_seconds(LOG) == pytest.approx(209.432)


@pytest.mark.parametrize("text, message", [
    ("Total iterations = 3\n", "found 0"),
    (LOG + LOG, "found 2"),
    (LOG.replace("209.432", "2o9.4"), "cannot read '2o9.4'"),
    (LOG.replace("209.432", "nan"), "nan is not a time"),
    (LOG.replace("209.432", "-1"), "-1 is not a time"),
])
def test_cpu_seconds_garbled(text, message):
    with pytest.raises(runtime.RuntimeReadError, match=message):
        runtime.cpu_seconds(text)


def test_runs_of_a_bench(tmp_path):
    for name, seconds in (("tt_flo_1.5e9", "120.5"), ("ff_hot_flo_7e8", "80")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(LOG.replace("209.432", seconds))
    assert runtime.runs(tmp_path) == [("ff_hot_flo_7e8", 80.0), ("tt_flo_1.5e9", 120.5)]


def test_runs_sum_printed(tmp_path, capsys):
    for name, seconds in (("a", "1.5"), ("b", "2")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(LOG.replace("209.432", seconds))
    assert runtime.main([str(tmp_path)]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("sum of 2 runs") and last.endswith("3.5 s")


def test_a_run_without_its_log_fails(tmp_path, capsys):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text(LOG)
    (tmp_path / "b").mkdir()
    assert runtime.main([str(tmp_path)]) == 1
    assert "b/run.log does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("make", ["missing", "empty"])
def test_no_runs_fail(tmp_path, make, capsys):
    folder = tmp_path / "twotone"
    if make == "empty":
        folder.mkdir()
    assert runtime.main([str(folder)]) == 1
    assert "runtime:" in capsys.readouterr().err
