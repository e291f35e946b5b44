"""Tests of the output common-mode check, extracted against pre-layout."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from kranpath import band, cmshift, netlist, opcheck, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = list(opcheck.corners())

CELL = """.subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 OUTN INN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends npath_gm
"""


def op_output(outp, outn):
    lines = [f"v(outp) = {outp}", f"v(outn) = {outn}", "i(vdd) = -4.000000e-03"]
    for name in ("xm1", "xm2"):
        lines += [f"@n.xdut.{name}.nsg13_lv_nmos[vdss] = 1.000000e-01",
                  f"@n.xdut.{name}.nsg13_lv_nmos[ids] = 1.000000e-03"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def netlists(tmp_path):
    paths = {}
    for side in ("pre", "ext"):
        paths[side] = tmp_path / f"{side}.spice"
        paths[side].write_text(CELL)
    return paths


def fake_simulator(monkeypatch, levels, broken=None):
    """ngspice replaced by fixed levels, {(netlist stem, corner): (OUTP, OUTN)}; broken maps a run to its output or error."""
    calls = []

    def run(deck, folder, name="deck.sp", timeout=600):
        corner = re.match(r"\* operating point of npath_gm at (\S+)", deck).group(1)
        stem = Path(re.search(r"^\.include (\S+)$", deck, re.M).group(1)).stem
        calls.append((stem, corner))
        trouble = (broken or {}).get((stem, corner))
        if isinstance(trouble, Exception):
            raise trouble
        if trouble is not None:
            return trouble
        return op_output(*levels[(stem, corner)])

    monkeypatch.setattr(spice, "run", run)
    return calls


def flat_levels(shifts, base=0.6):
    """Pre-layout at base everywhere, extracted at base plus the shift (mV) of its corner."""
    levels = {}
    for corner in CORNERS:
        levels[("pre", corner)] = (base + 0.01, base - 0.01)
        shifted = base + shifts.get(corner, 0.0) / 1e3
        levels[("ext", corner)] = (shifted + 0.02, shifted - 0.02)
    return levels


def run_main(netlists, capsys, *extra):
    code = cmshift.main([str(netlists["pre"]), str(netlists["ext"]), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def shift_at(out, corner):
    match = re.search(rf"^{corner} +(\S+) +(\S+) +(\S+)$", out, re.M)
    assert match, out
    return float(match.group(3))


# Limit
@pytest.mark.parametrize("shift, status", [(19.9, 0), (20.1, 1), (-19.9, 0), (-20.1, 1)])
def test_limit_just_past(monkeypatch, capsys, netlists, shift, status):
    calls = fake_simulator(monkeypatch, flat_levels({"ss_cold": shift}))
    code, out, _ = run_main(netlists, capsys)
    assert code == status
    assert sorted(calls) == sorted((side, corner) for side in ("pre", "ext") for corner in CORNERS)
    assert shift_at(out, "ss_cold") == pytest.approx(shift)
    assert ("FAIL ss_cold" in out) == bool(status)
    assert f"worst corner: ss_cold, {shift:+.1f} mV" in out


# Worst corner
@pytest.mark.parametrize("shifts, expected", [
    ({"tt": -30.0, "ff_hot": 40.0}, "ff_hot"),
    ({"tt": -40.0, "ff_hot": 30.0}, "tt"),
    ({"ff_hot": 40.0, "tt": -30.0}, "ff_hot"),
    ({"ff_hot": 30.0, "tt": -40.0}, "tt"),
])
def test_worst_corner_in_either_order(monkeypatch, capsys, netlists, shifts, expected):
    fake_simulator(monkeypatch, flat_levels(shifts))
    code, out, _ = run_main(netlists, capsys)
    assert code == 1
    assert f"worst corner: {expected}, {shifts[expected]:+.1f} mV" in out
    assert "FAIL tt" in out and "FAIL ff_hot" in out and "FAIL ss_hot" not in out


@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_worst_row_in_either_order(order):
    shifts = {"tt": -12.0, "ff_hot": 11.0}
    found = {cmshift.PRELAYOUT: {name: 0.6 for name in order},
             cmshift.EXTRACTED: {name: 0.6 + shifts[name] / 1e3 for name in order}}
    rows = cmshift.compare(found, order)
    assert cmshift.worst(rows)["corner"] == "tt"
    assert cmshift.beyond(rows) == []


# Missing and garbled inputs
@pytest.mark.parametrize("side", [cmshift.PRELAYOUT, cmshift.EXTRACTED])
def test_missing_corner_fails(side):
    found = {name: {corner: 0.6 for corner in CORNERS} for name in cmshift.SIDES}
    del found[side]["ss_hot"]
    with pytest.raises(cmshift.ShiftError, match=f"no {side} operating point at ss_hot"):
        cmshift.compare(found, CORNERS)


def test_no_corner_fails():
    with pytest.raises(cmshift.ShiftError, match="no corner"):
        cmshift.compare({side: {} for side in cmshift.SIDES}, [])


def test_garbled_op_line_fails(monkeypatch, capsys, netlists):
    garbled = op_output(0.61, 0.59).replace("v(outn) = 0.59", "v(outn) = 0.5x9")
    fake_simulator(monkeypatch, flat_levels({}), broken={("ext", "ss_cold"): garbled})
    code, out, err = run_main(netlists, capsys)
    assert code == 2
    assert "extracted netlist at ss_cold" in err and "cannot read v(outn)" in err
    assert "worst corner" not in out


def test_missing_op_line_fails(monkeypatch, capsys, netlists):
    partial = op_output(0.61, 0.59).replace("v(outp) = 0.61\n", "")
    fake_simulator(monkeypatch, flat_levels({}), broken={("pre", "tt"): partial})
    code, _, err = run_main(netlists, capsys)
    assert code == 2
    assert "pre-layout netlist at tt" in err and "v(outp) missing" in err


def test_failed_run_fails(monkeypatch, capsys, netlists):
    error = spice.SpiceError("ngspice failed on op.sp (exit 1): Error: singular matrix")
    fake_simulator(monkeypatch, flat_levels({}), broken={("ext", "ff_cold"): error})
    code, out, err = run_main(netlists, capsys)
    assert code == 2
    assert "extracted netlist at ff_cold" in err and "singular matrix" in err
    assert "worst corner" not in out


@pytest.mark.parametrize("side, text, message", [
    ("pre", None, "pre-layout netlist .*pre.spice: file not found"),
    ("ext", None, "extracted netlist .*ext.spice: file not found"),
    ("pre", "", "pre-layout netlist .*pre.spice: file is empty"),
    ("ext", "\n\n", "extracted netlist .*ext.spice: file is empty"),
])
def test_missing_or_empty_netlist_fails(monkeypatch, capsys, netlists, side, text, message):
    calls = fake_simulator(monkeypatch, flat_levels({}))
    if text is None:
        netlists[side].unlink()
    else:
        netlists[side].write_text(text)
    code, _, err = run_main(netlists, capsys)
    assert code == 2
    assert re.search(message, err)
    assert calls == []


def test_unknown_corner_fails(monkeypatch, capsys, netlists):
    calls = fake_simulator(monkeypatch, flat_levels({}))
    code, _, err = run_main(netlists, capsys, "--corner", "nokit")
    assert code == 2
    assert "unknown corner nokit" in err
    assert calls == []


# Through ngspice
@pytest.fixture(scope="module")
def prelayout(tmp_path_factory):
    rec = netlist.record(band.load(ROOT / "designs" / "npath_gm.toml"), "designs/npath_gm.toml")
    path = tmp_path_factory.mktemp("cmshift") / "npath_gm_wiring.spice"
    path.write_text(netlist.schematic(rec, wiring=True))
    return path


def test_prelayout_against_itself(capsys, prelayout):
    code = cmshift.main([str(prelayout), str(prelayout), "--corner", "tt"])
    out = capsys.readouterr().out
    assert code == 0
    assert shift_at(out, "tt") == 0.0


def test_pull_down_lowers_the_common_mode(capsys, tmp_path, prelayout):
    # 2 kohm from each output to VSS; the loop takes back most of it
    text = prelayout.read_text()
    assert text.count(".ends npath_gm") == 1
    edited = tmp_path / "pulled.spice"
    edited.write_text(text.replace(".ends npath_gm", "Rpullp OUTP VSS 2k\nRpulln OUTN VSS 2k\n.ends npath_gm"))
    code = cmshift.main([str(prelayout), str(edited), "--corner", "tt"])
    out = capsys.readouterr().out
    shift = shift_at(out, "tt")
    assert shift < -5
    assert code == (1 if abs(shift) > cmshift.LIMIT_MV else 0)


def test_crash_does_not_exit_with_the_shift_status(tmp_path):
    # CI may excuse exit 1 as a known shift, so a crash must end with 2
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe not text\n")
    result = subprocess.run([sys.executable, "-m", "kranpath.cmshift", str(garbled), str(garbled)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "UnicodeDecodeError" in result.stderr
