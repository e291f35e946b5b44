"""The cost table of a bench's runs, read from the ngspice statistics in each run log."""

from pathlib import Path

import pytest

from kranpath import runtime

LOG = (Path(__file__).parent / "fixtures" / "runtime" / "ngspice_statistics.txt").read_text()
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
SOURCE = "Note: Starting source stepping\n"


def run_folder(root, name, text=LOG):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return folder


def test_cost_of_one_run():
    row = runtime.cost(LOG)
    assert row["cpu_s"] == pytest.approx(173.07)
    assert (row["iterations"], row["accepted"], row["rejected"], row["equations"]) == (133695, 54458, 0, 1123)
    # by hand: 4 ASRC + 967 C + 1502 R + 11 V + 134 PSP + 17 r3_cmc = 2635 devices, 134 of them transistors
    assert (row["devices"], row["transistors"]) == (2635, 134)
    assert row["stepping"] == []


@pytest.mark.parametrize("notes, stepping", [(GMIN, ["gmin"]), (SOURCE, ["source"]), (GMIN + SOURCE, ["gmin", "source"]),
                                             ("Note: Starting true gmin stepping\n", ["gmin"])])
def test_stepping_is_read_from_the_notes(notes, stepping):
    assert runtime.cost(notes + LOG)["stepping"] == stepping


@pytest.mark.parametrize("line", ["Total analysis time (seconds) = 173.07", "Total iterations = 133695",
                                  "Accepted timepoints = 54458", "Rejected timepoints = 0", "Circuit Equations = 1123"])
def test_missing_or_repeated_statistic(line):
    assert line in LOG
    with pytest.raises(runtime.RuntimeReadError, match="found 0"):
        runtime.cost(LOG.replace(line + "\n", ""), "run tt_flo_7e8")
    with pytest.raises(runtime.RuntimeReadError, match="found 2"):
        runtime.cost(LOG.replace(line + "\n", line + "\n" + line + "\n"))


@pytest.mark.parametrize("old, new, message", [
    ("Total iterations = 133695", "Total iterations = 1336x5", "cannot read '1336x5'"),
    ("Total iterations = 133695", "Total iterations = 133695.5", "not a whole count"),
    ("Accepted timepoints = 54458", "Accepted timepoints = -3", "not a count or a time"),
    ("Total analysis time (seconds) = 173.07", "Total analysis time (seconds) = nan", "not a count or a time"),
    ("Accepted timepoints = 54458", "Accepted timepoints = 0", "no transient time points"),
    ("PSP103VA: 134", "PSP103VA: many", "cannot read the inventory line"),
    ("Circuit Inventory", "Circuit Stock", "found 0"),
])
def test_garbled_statistic(old, new, message):
    assert old in LOG
    with pytest.raises(runtime.RuntimeReadError, match=message):
        runtime.cost(LOG.replace(old, new))


def test_a_garbled_run_names_its_folder(tmp_path, capsys):
    run_folder(tmp_path, "ss_cold_flo_1.5e9", LOG.replace("Total iterations = 133695", "Total iterations = ?"))
    assert runtime.main([str(tmp_path)]) == 1
    assert "ss_cold_flo_1.5e9: cannot read '?'" in capsys.readouterr().err


def test_table_and_sums(tmp_path, capsys):
    run_folder(tmp_path, "tt_flo_1.5e9")
    run_folder(tmp_path, "ff_hot_flo_7e8", LOG.replace("Total iterations = 133695", "Total iterations = 85871")
               .replace("Accepted timepoints = 54458", "Accepted timepoints = 36209"))
    assert [name for name, _ in runtime.runs(tmp_path)] == ["ff_hot_flo_7e8", "tt_flo_1.5e9"]
    assert runtime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| ff_hot_flo_7e8 | 173.1 | 36,209 | 0 | 85,871 | 2.37 | 1,123 | 2,635 | 134 | none |" in out
    # 133,695 + 85,871 = 219,566 iterations over 54,458 + 36,209 = 90,667 points
    assert "| sum of 2 runs | 346.1 | 90,667 | 0 | 219,566 | 2.42 | | | | |" in out


@pytest.mark.parametrize("budget, status", [(267390, 0), (267389, 3)])
def test_iteration_budget_just_past_its_limit(tmp_path, capsys, budget, status):
    run_folder(tmp_path, "a")
    run_folder(tmp_path, "b")
    assert runtime.main([str(tmp_path), "--budget-iterations", str(budget)]) == status
    out, err = capsys.readouterr()
    assert "Newton iterations 267,390 against a budget of" in out
    assert ("exceed the budget" in err) == bool(status)


def test_stepping_fails_only_when_asked(tmp_path, capsys):
    run_folder(tmp_path, "ss_cold_flo_1.5e9", GMIN + LOG)
    run_folder(tmp_path, "tt_flo_1.5e9")
    assert runtime.main([str(tmp_path)]) == 0
    assert "| ss_cold_flo_1.5e9 |" in capsys.readouterr().out
    assert runtime.main([str(tmp_path), "--direct-op"]) == 1
    assert "1 operating point(s) needed stepping: ss_cold_flo_1.5e9" in capsys.readouterr().err
    # stepping outranks an exceeded budget
    assert runtime.main([str(tmp_path), "--direct-op", "--budget-iterations", "1"]) == 1


def test_a_run_without_its_log_fails(tmp_path, capsys):
    run_folder(tmp_path, "a")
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
