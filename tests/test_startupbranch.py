"""Netlist copies, verdict and table of the start-up branch study, and one short run of the copy without MS1."""

import json
from pathlib import Path

import numpy as np
import pytest

from kranpath import netlist, opcheck, startupbranch
from kranpath.startupbranch import CASES, Row, StudyError

import benchrun

CASES_DIR = Path(__file__).parent / "cases" / "startupbranch"
CELL = (CASES_DIR / "cell.spice").read_text()
EXTRACTED = (CASES_DIR / "extracted.spice").read_text()

PLAIN, P1, P1_NO_MS1, N1 = CASES
FLOOR = 2.34e-3


def body(text):
    """The element lines between .subckt and .ends."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0] == name)


# Test resistor

@pytest.mark.parametrize("net, other, ohms, line", [
    ("p1", "VDD", 61.4e3, "RTEST_P1_VDD p1 VDD 61400"),
    ("n1", "VSS", 52.7e3, "RTEST_N1_VSS n1 VSS 52700"),
])
@pytest.mark.parametrize("text", [CELL, EXTRACTED], ids=["schematic", "extracted"])
def test_resistor_goes_inside_the_cell(text, net, other, ohms, line):
    copy = startupbranch.with_resistor(text, "npath_gm", net, other, ohms)
    assert body(copy) == body(text) + [line]
    assert copy.splitlines()[-1] == ".ends npath_gm"


def test_resistor_takes_the_netlist_spelling():
    copy = startupbranch.with_resistor(CELL.replace("VDD", "vdd"), "NPATH_GM", "p1", "VDD", 61.4e3)
    assert body(copy)[-1] == "RTEST_P1_VDD p1 vdd 61400"


@pytest.mark.parametrize("text", [CELL, EXTRACTED], ids=["schematic", "extracted"])
def test_missing_net_fails(text):
    # the extraction's p1 is only a subnode then, which is not the net
    renamed = text.replace("p1 ", "p9 ").replace("p1\n", "p9\n")
    with pytest.raises(StudyError, match="has no net p1"):
        startupbranch.with_resistor(renamed, "npath_gm", "p1", "VDD", 61.4e3)


def test_missing_subckt_fails():
    with pytest.raises(StudyError, match="no .subckt npath_gm"):
        startupbranch.with_resistor(CELL.replace("npath_gm", "nokit_gm"), "npath_gm", "p1", "VDD", 61.4e3)


def test_missing_ends_fails():
    with pytest.raises(StudyError, match="has no .ends"):
        startupbranch.with_resistor(CELL.replace(".ends npath_gm", ""), "npath_gm", "n1", "VSS", 52.7e3)


def test_second_test_resistor_fails():
    once = startupbranch.with_resistor(CELL, "npath_gm", "p1", "VDD", 61.4e3)
    with pytest.raises(StudyError, match="already holds an element RTEST_P1_VDD"):
        startupbranch.with_resistor(once, "npath_gm", "p1", "VDD", 61.4e3)


def test_unknown_element_fails():
    garbled = CELL.replace("XMS2", "QMS2")
    with pytest.raises(StudyError, match="cannot read the element 'QMS2"):
        startupbranch.with_resistor(garbled, "npath_gm", "p1", "VDD", 61.4e3)


# MS1 removed

def test_schematic_ms1_drain_is_cut():
    copy = startupbranch.without_ms1(CELL, "npath_gm", 1)
    assert instance(copy, "XMS1")[1:5] == ["ms1_drain_open", "st", "VSS", "VSS"]
    changed = [line for line in body(copy) if line not in body(CELL)]
    assert len(changed) == 1 and changed[0].startswith("XMS1 ")
    assert len(body(copy)) == len(body(CELL))


def test_extracted_fingers_are_cut_on_either_channel_end():
    copy = startupbranch.without_ms1(EXTRACTED, "npath_gm", 2)
    assert instance(copy, "X2")[1:5] == ["ms1_drain_open", "st", "VSS__label4xt3", "VSS__label4xt4"]
    assert instance(copy, "X3")[1:5] == ["VSS__label4xt5", "st", "ms1_drain_open", "VSS__label4xt6"]
    # the continuation is joined onto the rewritten line
    assert "as=0.34p" in instance(copy, "X2")
    assert not any(line.startswith("+") for line in copy.splitlines())
    # MB2 shares p1 but not the gate, and MS3 has st on its drain
    assert instance(copy, "X1") == instance(EXTRACTED, "X1")
    assert instance(copy, "X5") == instance(EXTRACTED, "X5")


@pytest.mark.parametrize("fingers", [1, 3])
def test_finger_count_other_than_the_record_fails(fingers):
    with pytest.raises(StudyError, match=f"found 2 fingers .* MS1 has {fingers}"):
        startupbranch.without_ms1(EXTRACTED, "npath_gm", fingers)


def test_no_ms1_fails():
    without = CELL.replace("XMS1 p1 st", "XMS1 p1 vcas")
    with pytest.raises(StudyError, match="found 0 fingers"):
        startupbranch.without_ms1(without, "npath_gm", 1)


def test_case_netlist_adds_the_resistor_and_cuts_ms1():
    copy = startupbranch.case_netlist(CELL, "npath_gm", P1_NO_MS1, 1)
    assert body(copy)[-1] == "RTEST_P1_VDD p1 VDD 61400"
    assert instance(copy, "XMS1")[1] == "ms1_drain_open"
    assert startupbranch.case_netlist(CELL, "npath_gm", PLAIN, 1) == CELL


# Verdict

def row(case, corner="tt", tramp=1e-8, **values):
    base = {"iop": 3.5e-3, "end": 3.5e-3, "floor": FLOOR, "complete": True}
    return Row(case, corner, tramp, **{**base, **values})


def dead_row(corner="tt", tramp=1e-8, end=1e-5):
    return row(P1_NO_MS1, corner, tramp, iop=1e-5, end=end, failure="the operating point draws 0.01 mA")


def test_all_as_expected_holds():
    rows = [row(P1, start_us=0.6), row(N1, start_us=0.0), dead_row()]
    lines, holds = startupbranch.summary(rows)
    assert holds
    assert lines == ["61.4 kohm p1 to VDD: started in 1 of 1 runs, start_us 0.60 at most",
                     "52.7 kohm n1 to VSS: started in 1 of 1 runs, start_us 0.00 at most",
                     "61.4 kohm p1 to VDD, MS1 removed: stayed dead in 1 of 1 runs (0 of 0 on the slow ramp), "
                     "ending at 0.01 mA at most"]


@pytest.mark.parametrize("first, second", [(0.4, 1.2), (1.2, 0.4)])
def test_latest_start_in_either_order(first, second):
    lines, _ = startupbranch.summary([row(P1, start_us=first), row(P1, tramp=1e-5, start_us=second)])
    assert lines[0].endswith("start_us 1.20 at most")


@pytest.mark.parametrize("first, second", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_highest_dead_current_in_either_order(first, second):
    lines, _ = startupbranch.summary([dead_row(end=first), dead_row(tramp=1e-5, end=second)])
    assert lines[0].endswith("ending at 0.02 mA at most")


@pytest.mark.parametrize("iop, holds", [(FLOOR * startupbranch.LIVE_SHARE * 1.001, True),
                                         (FLOOR * startupbranch.LIVE_SHARE * 0.999, False)])
def test_live_start_under_the_floor_just_past_its_share(iop, holds):
    # the resistor takes current, so the post step fails on its floor while the block sits at its own operating point
    rows = [row(P1, start_us=0.6), row(P1, "ss_cold", 1e-5, iop=iop, end=iop, failure="below the floor")]
    lines, held = startupbranch.summary(rows)
    assert held is holds
    if holds:
        assert lines[0] == ("61.4 kohm p1 to VDD: started in 2 of 2 runs (1 at an operating point under the post "
                            "step's floor), start_us 0.60 at most")
    else:
        assert lines[0].endswith("1 of 2 runs, start_us 0.60 at most, not at ss_cold 10 us")


@pytest.mark.parametrize("end", [3.5e-3 * 0.89, 3.5e-3 * 1.11])
def test_record_away_from_its_operating_point_fails_and_is_named(end):
    rows = [row(P1, start_us=0.6), row(P1, "ss_cold", 1e-5, end=end, failure="never settles")]
    lines, holds = startupbranch.summary(rows)
    assert not holds
    assert lines[0].endswith("1 of 2 runs, start_us 0.60 at most, not at ss_cold 10 us")


def test_start_without_ms1_on_the_slow_ramp_fails():
    started = row(P1_NO_MS1, tramp=1e-5, iop=1e-5, end=3.1e-3, failure="the operating point draws 0.01 mA")
    lines, holds = startupbranch.summary([dead_row(tramp=1e-5), started])
    assert not holds
    assert lines[0] == ("61.4 kohm p1 to VDD, MS1 removed: stayed dead in 1 of 2 runs (1 of 2 on the slow ramp), "
                        "ending at 0.01 mA at most, not at tt 10 us")


def test_start_without_ms1_on_the_fast_ramp_is_not_judged():
    # p1 lags VDD on the fast ramp and turns the mirror on by itself
    started = row(P1_NO_MS1, tramp=1e-8, iop=1e-5, end=3.1e-3, failure="the operating point draws 0.01 mA")
    lines, holds = startupbranch.summary([dead_row(tramp=1e-5), started])
    assert holds and "not at" not in lines[0]


@pytest.mark.parametrize("end, is_dead", [(FLOOR * 0.999, True), (FLOOR * 1.001, False)])
def test_dead_just_under_and_over_the_floor(end, is_dead):
    assert startupbranch.dead(dead_row(end=end)) is is_dead


def test_truncated_record_is_not_dead():
    truncated = dead_row(tramp=1e-5)
    truncated.complete = False
    assert not startupbranch.dead(truncated)
    assert not startupbranch.summary([truncated])[1]


def test_ngspice_failure_fails_both_ways():
    broken = Row(P1, "tt", 1e-8, error="ngspice failed on deck.sp (exit 1): tran simulation(s) aborted")
    broken_dead = Row(P1_NO_MS1, "tt", 1e-8, error="ngspice did not finish deck.sp in 600 s")
    lines, holds = startupbranch.summary([broken, broken_dead])
    assert not holds
    assert lines[0].endswith("0 of 1 runs, not at tt 10 ns (1 without a result from ngspice)")
    assert lines[1].endswith("0 of 1 runs (0 of 0 on the slow ramp), not at tt 10 ns (1 without a result from ngspice)")


# Reading a run folder

def write_run(folder, idd, iop=3.6e-3, tramp=1e-8, tstop=None):
    tstop = tramp + 10e-6 if tstop is None else tstop
    plan = {"iop": iop, "tramp": tramp, "tstop": tramp + 10e-6, "tolerance": 0.1, "hold": 2e-6, "floor": FLOOR}
    (folder / "startup.plan").write_text("".join(f"{key} = {value!r}\n" for key, value in plan.items()))
    time = np.linspace(0.0, tstop, 2001)
    (folder / "startup.dat").write_text(" time idd\n" + "".join(f"{t:.15e} {i:.15e}\n" for t, i in zip(time, idd)))


def test_read_run_of_a_start(tmp_path):
    write_run(tmp_path, np.full(2001, 3.6e-3))
    result = startupbranch.read_run(Row(P1, "tt", 1e-8), tmp_path)
    assert (result.iop, result.end, result.floor, result.complete) == (3.6e-3, 3.6e-3, FLOOR, True)
    assert result.start_us == 0.0 and not result.failure
    assert startupbranch.started(result)


def test_read_run_of_a_dead_block(tmp_path):
    write_run(tmp_path, np.full(2001, 1e-5), iop=1e-5)
    result = startupbranch.read_run(Row(P1_NO_MS1, "tt", 1e-8), tmp_path)
    assert result.start_us is None and result.failure.startswith("the operating point draws 0.01 mA")
    assert startupbranch.dead(result)


def test_read_run_of_a_truncated_record(tmp_path):
    write_run(tmp_path, np.full(2001, 1e-5), iop=1e-5, tstop=5e-6)
    result = startupbranch.read_run(Row(P1_NO_MS1, "tt", 1e-8), tmp_path)
    assert "truncated" in result.failure
    assert not result.complete and not startupbranch.dead(result)


def test_read_run_without_files_is_a_failure(tmp_path):
    result = startupbranch.read_run(Row(P1, "tt", 1e-8), tmp_path)
    assert result.iop is None and result.end is None
    assert "file not found" in result.failure
    assert not startupbranch.started(result) and not startupbranch.dead(result)


# Table

def test_table():
    rows = [row(P1, start_us=0.654), row(P1, "ss_cold", 1e-5, iop=2.175e-3, end=2.1754e-3, failure="below the floor"),
            dead_row(end=9.747e-6), Row(N1, "ff_hot", 1e-5, error="ngspice did not finish startup.sp in 600 s")]
    assert startupbranch.table(rows).splitlines() == [
        "| case | corner | ramp | I_DD at the operating point (mA) | I_DD at the end (mA) | start (us) or failure |",
        "|---|---|---|---|---|---|",
        "| 61.4 kohm p1 to VDD | tt | 10 ns | 3.5 | 3.5 | 0.65 |",
        "| 61.4 kohm p1 to VDD | ss_cold | 10 us | 2.175 | 2.175 | failed: below the floor |",
        "| 61.4 kohm p1 to VDD, MS1 removed | tt | 10 ns | 0.01 | 0.009747 | failed: the operating point draws 0.01 mA |",
        "| 52.7 kohm n1 to VSS | ff_hot | 10 us | - | - | ngspice did not finish startup.sp in 600 s |",
    ]


def test_markdown_names_its_sources():
    rec = {"cell": "npath_gm", "idd_design_a": 4.68507e-3}
    text = startupbranch.markdown([row(P1, start_us=0.6)], rec, "extracted.spice", "sizing.json",
                                  ".venv/bin/python -m kranpath.startupbranch sizing.json work --netlist extracted.spice",
                                  "at commit abc1234")
    assert text.startswith("# Start-up branch of npath_gm\n\nGenerated by kranpath.startupbranch")
    assert "at commit abc1234" in text
    assert "Netlist `extracted.spice`, record `sizing.json`" in text
    assert "--netlist extracted.spice" in text
    assert "2.343 mA" in text


@pytest.mark.parametrize("tramp, text", [(1e-8, "10 ns"), (1e-5, "10 us")])
def test_ramp_text(tramp, text):
    assert startupbranch.ramp_text(tramp) == text


# Inputs

def test_deck_has_the_header_after_its_title(tmp_path):
    rec = benchrun.default_record()
    deck = startupbranch.deck(rec, benchrun.corner("tt"), 1e-5, tmp_path / "copy.spice")
    lines = deck.splitlines()
    assert lines[0] == netlist.startup(rec).splitlines()[0]
    assert ".param tramp=1e-05" in lines[1:8]
    assert f".include {tmp_path / 'copy.spice'}" in lines[1:8]


def test_three_jobs_are_refused(tmp_path):
    with pytest.raises(StudyError, match="between 1 and 2"):
        startupbranch.study(benchrun.default_record(), CELL, {}, tmp_path, jobs=3)


def test_missing_record_fails(tmp_path, capsys):
    assert startupbranch.main([str(tmp_path / "none.json"), str(tmp_path), "--schematic"]) == 1
    assert "no record" in capsys.readouterr().err


@pytest.mark.parametrize("content", ["{", json.dumps({"cell": "npath_gm"})], ids=["unparsed", "no devices"])
def test_garbled_record_fails(tmp_path, capsys, content):
    (tmp_path / "rec.json").write_text(content)
    assert startupbranch.main([str(tmp_path / "rec.json"), str(tmp_path / "work"), "--schematic"]) == 1
    assert "record" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "rec.json").write_text(json.dumps(benchrun.default_record()))
    assert startupbranch.main([str(tmp_path / "rec.json"), str(tmp_path / "work"),
                               "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


# One short ngspice run

def test_copy_without_ms1_stays_dead_on_the_slow_ramp(tmp_path):
    rec = benchrun.default_record()
    corners = {"tt": opcheck.corners()["tt"]}
    rows = startupbranch.study(rec, netlist.schematic(rec), corners, tmp_path, jobs=1, cases=(P1_NO_MS1,), ramps=(1e-5,))
    print(startupbranch.table(rows))
    assert not rows[0].error
    assert startupbranch.dead(rows[0])
