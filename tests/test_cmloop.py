"""Tests of the common-mode loop bench: break finder, loop-gain arithmetic, operating point and failures."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from kranpath import cmloop

CASES = Path(__file__).resolve().parent / "cases" / "cmloop"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "cmloop"
STANDIN = CASES / "standin.spice"
HEADER = CASES / "header.spice"

# Values in standin.spice, plus the bench's 50 fF output load
GM_BLEED = 1e-3
GM_STEER = 1e-3
R_OUT = 10e3
C_OUT = 15.9e-12 + 50e-15
R_GATE = 1e3
C_GATE = 5e-12
R_SINK = 1e3
DRIVE = 660e-6


def two_pole_figures(dc, first, second):
    # |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = dc^2, with x = f^2
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    c = 1 - dc**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return {"cm_loop_db": 20 * math.log10(dc), "cm_ugf_mhz": unity / 1e6, "cm_pm_deg": margin}


def hand_figures():
    # T(s) = gm5 gmA RDP RAS / ((1 + s RDP C_out) (1 + s C_P (RBPP + 2 RAS))).
    # Closing the cut puts the two RBPP-C_P branches across RAS; their zero
    # cancels the gate pole, which leaves the second pole at C_P (RBPP + 2 RAS).
    dc = GM_BLEED * GM_STEER * R_OUT * R_SINK
    first = 1 / (2 * math.pi * R_OUT * C_OUT)
    second = 1 / (2 * math.pi * C_GATE * (R_GATE + 2 * R_SINK))
    return two_pole_figures(dc, first, second)


def run_main(monkeypatch, capsys, folder, netlist=STANDIN, header=HEADER):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    code = cmloop.main([])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return code, printed, captured.err


# Loop gain through ngspice
def test_standin_matches_hand_calculation(monkeypatch, capsys, tmp_path):
    code, printed, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0, error
    expected = hand_figures()
    assert expected["cm_ugf_mhz"] == pytest.approx(7.930, abs=1e-3)
    assert expected["cm_pm_deg"] == pytest.approx(60.40, abs=0.01)
    assert printed["cm_loop_db"] == pytest.approx(expected["cm_loop_db"], abs=1e-3)
    assert printed["cm_ugf_mhz"] == pytest.approx(expected["cm_ugf_mhz"], rel=1e-3)
    assert printed["cm_pm_deg"] == pytest.approx(expected["cm_pm_deg"], abs=0.05)


def test_standin_needs_both_injections(monkeypatch, capsys, tmp_path):
    # The cut is loaded on both sides, so either injection alone misses the hand result
    code, _, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0, error
    frequency, response = cmloop.read_response(tmp_path / "cmloop_banks_open.dat")
    unity = hand_figures()["cm_ugf_mhz"] * 1e6
    at_unity = int(np.argmin(np.abs(np.log(frequency / unity))))
    voltage_ratio = -response["ret"] / response["fwd"]
    current_ratio = response["sense"] / (1 - response["sense"])
    gain = cmloop.loop_gain(response)[at_unity]
    assert abs(gain) == pytest.approx(1, abs=0.02)
    assert abs(voltage_ratio[at_unity] - gain) > 0.2
    assert abs(current_ratio[at_unity] - gain) > 0.2


def test_ngspice_error_fails(monkeypatch, capsys, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace("G5 OUTP VSS gpp VSS 1m", "G5 OUTP VSS gpp"))
    code, printed, error = run_main(monkeypatch, capsys, tmp_path / "run", netlist=broken)
    assert code == 1
    assert "ngspice failed" in error
    assert "cm_pm_deg" not in printed


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_missing_input_fails(monkeypatch, capsys, tmp_path, missing):
    for name, value in (("SIGNOFF_NETLIST", STANDIN), ("SIGNOFF_HEADER", HEADER), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv(missing)
    assert cmloop.main([]) == 1
    assert f"{missing} is not set" in capsys.readouterr().err


def test_missing_netlist_file_fails(monkeypatch, capsys, tmp_path):
    code, _, error = run_main(monkeypatch, capsys, tmp_path, netlist=tmp_path / "none.spice")
    assert code == 1
    assert "none.spice: file not found" in error


# Break finder
def changed_lines(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return {a: b for a, b in zip(old, new) if a != b}


def test_break_in_extracted_lines():
    text = (CASES / "extracted_lines.spice").read_text()
    broken, returned = cmloop.break_loop(text)
    assert returned == "vbp__a_15224_1722t2"
    changed = changed_lines(text, broken)
    assert sorted(line.split()[0] for line in changed) == [".subckt", "X158", "X82"]
    for old, new in changed.items():
        if old.startswith("X"):
            assert new.split()[2] == cmloop.BREAK_NET
            assert new.split()[1] == old.split()[1]
        else:
            assert new.split()[-2:] == [cmloop.BREAK_NET, "vbp__a_15224_1722t2"]
    # the gpn head's piece keeps only its wire
    assert "Rw1327 vbp__a_15224_1722n3 vbp__a_15224_1722t3 57.7366" in broken


def test_break_in_schematic_lines():
    text = (CASES / "schematic_lines.spice").read_text()
    broken, returned = cmloop.break_loop(text)
    assert returned == "vbp"
    changed = changed_lines(text, broken)
    assert sorted(line.split()[0] for line in changed) == [".subckt", "XRBPN", "XRBPP"]
    assert "XRAS vbp VSS VSS rhigh w=0.5u l=1.1u b=0" in broken
    assert "XMA3 vbp vbp VDD VDD sg13_lv_pmos w=0.72u l=0.2u ng=1" in broken


def test_break_with_vbp_on_the_first_terminal():
    text = (CASES / "schematic_lines.spice").read_text().replace("XRBPP gpp vbp", "XRBPP vbp gpp")
    broken, _ = cmloop.break_loop(text)
    assert f"XRBPP {cmloop.BREAK_NET} gpp VSS rhigh" in broken


def test_break_ports_go_ahead_of_parameters():
    text = (CASES / "schematic_lines.spice").read_text().replace("LO3 VDD VSS", "LO3 VDD VSS params: trim=0")
    broken, _ = cmloop.break_loop(text)
    assert f"LO3 VDD VSS {cmloop.BREAK_NET} vbp params: trim=0" in broken


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XRBPP gpp vbp VSS rhigh w=0.5u l=30u b=0\n", "")
                      .replace("XRBPN gpn vbp VSS rhigh w=0.5u l=30u b=0\n", ""), "no resistor"),
    (lambda text: text.replace("XRBPN gpn vbp VSS rhigh w=0.5u l=30u b=0\n", ""), "expected one resistor"),
    (lambda text: text.replace(".ends", "XRBPX gpp vbp VSS rhigh w=0.5u l=30u b=0\n.ends"), "expected one resistor"),
    (lambda text: text.replace("XRBPN gpn vbp", "XRBPN gpp vbp"), "expected one resistor"),
    (lambda text: text.replace(".subckt npath_gm", ".subckt other"), "no .subckt npath_gm"),
    (lambda text: text.replace(".ends npath_gm", ""), "has no .ends"),
])
def test_break_not_found_or_ambiguous_fails(edit, message):
    text = edit((CASES / "schematic_lines.spice").read_text())
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.break_loop(text)


def test_break_in_extracted_lines_with_a_third_head_fails():
    text = (CASES / "extracted_lines.spice").read_text()
    text = text.replace(".ends", "X200 gpp__a_19686_19934t2 vbp__a_15224_1722t4 VSS rhigh l=2u w=0.5u\n.ends")
    with pytest.raises(cmloop.LoopError, match="expected one resistor"):
        cmloop.break_loop(text)


# Worst state
@pytest.mark.parametrize("margins, expected", [
    ({"banks_open": 60.0, "lo0_high": 59.9}, "lo0_high"),
    ({"banks_open": 59.9, "lo0_high": 60.0}, "banks_open"),
    ({"lo0_high": 59.9, "banks_open": 60.0}, "lo0_high"),
    ({"lo0_high": 60.0, "banks_open": 59.9}, "banks_open"),
])
def test_worst_state_has_the_smaller_margin(margins, expected):
    results = {state: {"cm_loop_db": 10.0, "cm_ugf_mhz": 5.0 + margin, "cm_pm_deg": margin}
               for state, margin in margins.items()}
    state, result = cmloop.worst(results)
    assert state == expected
    assert result["cm_pm_deg"] == 59.9
    assert result["cm_ugf_mhz"] == 64.9


def test_worst_of_nothing_fails():
    with pytest.raises(cmloop.LoopError):
        cmloop.worst({})


# Figures from a synthetic loop gain
def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def sweep():
    return np.logspace(2, 10, 8 * cmloop.POINTS_PER_DECADE + 1)


def test_figures_of_two_poles():
    frequency = sweep()
    result = cmloop.figures(frequency, two_pole(frequency, 100.0, 1e4, 1e7))
    expected = two_pole_figures(100.0, 1e4, 1e7)
    assert result["cm_loop_db"] == pytest.approx(40.0, abs=1e-3)
    assert result["cm_ugf_mhz"] == pytest.approx(expected["cm_ugf_mhz"], rel=2e-3)
    assert result["cm_pm_deg"] == pytest.approx(expected["cm_pm_deg"], abs=0.1)


@pytest.mark.parametrize("dc", [0.5, -10.0])
def test_no_crossing_or_positive_feedback_fails(dc):
    frequency = sweep()
    message = "no unity-gain crossing" if dc > 0 else "feeds back positively"
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.figures(frequency, two_pole(frequency, dc, 1e4, 1e7))


def test_gain_above_unity_everywhere_fails():
    frequency = sweep()
    with pytest.raises(cmloop.LoopError, match="no unity-gain crossing"):
        cmloop.figures(frequency, np.full(frequency.shape, 3.0 + 0j))


def test_two_crossings_fail():
    frequency = sweep()
    gain = two_pole(frequency, 10.0, 1e5, 1e12) * (1 + 1j * frequency / 1e8) ** 2
    with pytest.raises(cmloop.LoopError, match="2 unity-gain crossings"):
        cmloop.figures(frequency, gain)


# ngspice output
HEADER_LINE = "frequency " + " ".join(cmloop.COLUMNS)


def test_data_reads_back(tmp_path):
    (tmp_path / "cmloop.dat").write_text(f"{HEADER_LINE}\n1e2 1 0 -3 0 0.75 0\n1e3 1 0 -3 0.1 0.75 0\n")
    frequency, response = cmloop.read_response(tmp_path / "cmloop.dat")
    assert list(frequency) == [100.0, 1000.0]
    assert response["ret"][1] == -3 + 0.1j
    # Tv = 3 and Ti = 0.75 / 0.25 = 3, so T = (9 - 1) / (3 + 3 + 2) = 1
    assert cmloop.loop_gain(response)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("", "file is empty"),
    ("frequency fwd_re fwd_im ret_re ret_im\n1e2 1 0 -3 0\n1e3 1 0 -3 0\n", "missing from header"),
    ("time fwd_re fwd_im ret_re ret_im sense_re sense_im\n1e2 1 0 -3 0 0.75 0\n1e3 1 0 -3 0 0.75 0\n", "expected .frequency."),
    (f"{HEADER_LINE}\n1e2 1 0 -3 0 0.75 0\n1e3 1 0 -3 0\n", "cannot parse, 5 fields"),
    (f"{HEADER_LINE}\n1e2 1 0 -3 0 0.75 0\n1e3 1 0 -3 x 0.75 0\n", "cannot parse"),
    (f"{HEADER_LINE}\n1e2 1 0 -3 0 0.75 0\n1e3 1 0 nan 0 0.75 0\n", "not finite"),
    (f"{HEADER_LINE}\n1e2 1 0 -3 0 0.75 0\n", "fewer than two"),
    (f"{HEADER_LINE}\n1e3 1 0 -3 0 0.75 0\n1e2 1 0 -3 0 0.75 0\n", "not positive and increasing"),
])
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / "cmloop.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.read_response(path)


# Operating point: output common mode and MA1's share of the tail
def test_standin_operating_point(monkeypatch, capsys, tmp_path):
    # The outputs' drive over R_OUT, divided by one plus the DC loop gain of 10,
    # and MA1 is two of the five equal pair fingers
    code, printed, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0, error
    expected = DRIVE * R_OUT / (1 + GM_BLEED * GM_STEER * R_OUT * R_SINK)
    assert expected == pytest.approx(0.6)
    assert printed["cm_out_v"] == pytest.approx(expected, abs=1e-4)
    assert printed["cm_share"] == pytest.approx(2 / 5, abs=1e-4)


def test_fingers_in_extracted_lines():
    text = (FIXTURES / "extracted_pair.spice").read_text()
    fingers = cmloop.find_fingers(text)
    # X122 and X145 have drain and source swapped; MA2, MB2 and the dummies on tl stay out
    assert fingers == {"MA1": ["X32", "X55", "X122", "X145"], "MAT": ["X58"]}


def test_fingers_in_schematic_lines():
    fingers = cmloop.find_fingers((CASES / "schematic_lines.spice").read_text())
    assert fingers == {"MA1": ["XMA1"], "MAT": ["XMAT"]}


@pytest.mark.parametrize("names, message", [
    (["X58"], "no finger of MAT"),
    (["X32", "X55", "X122", "X145"], "no finger of MA1"),
])
def test_no_fingers_fails(names, message):
    lines = (FIXTURES / "extracted_pair.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if line.split()[0] not in names)
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.find_fingers(text)


FINGERS = {"MA1": ["X32", "X122"], "MAT": ["X58"]}
OP_OUTPUT = ("v(outpv) = 6.100000e-01\nv(outnv) = 5.900000e-01\n"
             "@n.xvolt.x32.nsg13_lv_nmos[ids] = 1.000000e-05\n"
             "@n.xvolt.x122.nsg13_lv_nmos[ids] = 2.000000e-05\n"
             "@n.xvolt.x58.nsg13_lv_nmos[ids] = 1.000000e-04\n")


def test_operating_point_sums_the_fingers():
    point = cmloop.operating_point(OP_OUTPUT, FINGERS)
    assert point["cm_out_v"] == pytest.approx(0.6)
    assert point["cm_share"] == pytest.approx(0.3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("@n.xvolt.x122", "@n.xvolt.x120"), r"x122.nsg13_lv_nmos\[ids\] missing"),
    (lambda text: text.replace("v(outnv) = 5.900000e-01\n", ""), r"v\(outnv\) missing"),
    (lambda text: text.replace("2.000000e-05", "2.0e-0x"), "cannot read"),
    (lambda text: text.replace("1.000000e-04", "nan"), "not finite"),
    (lambda text: text.replace("1.000000e-04", "0.000000e+00"), "MAT carries no current"),
    (lambda text: "", "missing"),
])
def test_unread_operating_point_fails(edit, message):
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.operating_point(edit(OP_OUTPUT), FINGERS)


def test_unread_finger_current_fails_the_bench(monkeypatch, capsys, tmp_path):
    # A finger that ngspice does not know makes it stop with an error
    monkeypatch.setattr(cmloop, "find_fingers", lambda text: {"MA1": ["XMA1A", "XMA9"], "MAT": ["XMATA"]})
    code, printed, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert "ngspice failed" in error and "xma9" in error
    assert "cm_share" not in printed
