"""The floorplan follows the record: its frame, and DRC and LVS on the smallest and largest records."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kranpath import band, netlist
from kranpath.cli import build
from kranpath.layout import block, devices, floorplan

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
RECORDS = {
    "today": ROOT / "designs" / "npath_gm.toml",
    "smallest": CASES / "smallest.toml",
    "largest": CASES / "largest.toml",
    "tiled": CASES / "tiled.toml",
}


def cells_of(path, folder):
    rec = netlist.record(band.load(path), str(path))
    library = devices.load_library(devices.build_library(block.library_entries(rec["devices"]),
                                                         folder / "devices.gds"))
    return rec, block.modules_of(library, rec["devices"])


@pytest.fixture(scope="module")
def frames(tmp_path_factory):
    out = {}
    for name, path in RECORDS.items():
        rec, cells = cells_of(path, tmp_path_factory.mktemp(name))
        out[name] = (rec, floorplan.frame(cells))
    return out


def test_frame_of_the_band_file_is_that_of_the_first_layout(frames):
    # the absolute frame that the first layout was drawn on
    _, frame = frames["today"]
    assert (frame["CAP"], frame["AXIS"], frame["ROW_B"], frame["ROW_C"], frame["ROW_D"]) == (73.2, 121.2, 58.0, 138.0,
                                                                                            230.0)
    assert (frame["VSS_COLUMN"], frame["VBP_COLUMN"], frame["CM_COLUMN"]) == (87.5, 91.5, 93.3)
    assert (frame["VDD_COLUMN"], frame["SPINE_COLUMN"], frame["BANK_X0"], frame["RF_PITCH"]) == (160.0, 163.0, 100.0,
                                                                                                 4.7)


def test_frame_grows_with_the_record(frames):
    small, today, large = (frames[name][1] for name in ("smallest", "today", "largest"))
    # C_F sets the rows above the core
    assert small["ROW_D"] < today["ROW_D"] < large["ROW_D"]
    # the wider input pair and switches widen the centre and move the core's lanes out
    assert small["AXIS"] <= today["AXIS"] < large["AXIS"]
    assert large["VSS_COLUMN"] - large["AXIS"] < today["VSS_COLUMN"] - today["AXIS"]
    assert large["RF_PITCH"] >= today["RF_PITCH"]
    # a narrower core keeps the columns clear of the bias row instead of following the core in
    assert small["VSS_COLUMN"] - small["AXIS"] == pytest.approx(today["VSS_COLUMN"] - today["AXIS"])
    assert small["SPINE_COLUMN"] - small["AXIS"] == pytest.approx(today["SPINE_COLUMN"] - today["AXIS"])
    assert large["SPINE_COLUMN"] - large["AXIS"] > today["SPINE_COLUMN"] - today["AXIS"]


def test_short_path_capacitors_lift_their_row_over_the_banks(frames):
    # C_F of 50 um leaves too little height under its tab for the switches and their LO trunks
    _, small = frames["smallest"]
    _, today = frames["today"]
    assert small["CF2_Y"] > small["ROW_C"]
    assert today["CF2_Y"] == today["ROW_C"]


def signoff_drc_lvs(record_folder, project):
    """signoff's drc and lvs on a built record, in a scratch copy of the project's sign-off files."""
    (project / "signoff").mkdir(parents=True)
    (project / "lef").mkdir()
    for name in ("npath_gm.toml", "npath_gm.limits.toml", "pending"):
        shutil.copy(ROOT / "signoff" / name, project / "signoff" / name)
    shutil.copy(ROOT / "lef" / "npath_gm.lef", project / "lef")
    run = subprocess.run(["signoff", "run", "signoff/npath_gm.toml", "--only", "drc,lvs", "-D",
                          f"record={record_folder}"], cwd=project, capture_output=True, text=True, timeout=900)
    return run


@pytest.mark.slow
@pytest.mark.parametrize("name", list(RECORDS))
def test_record_builds_drc_and_lvs_clean(name, tmp_path):
    # the band file is sized as the build sizes it; the others are studies of their own sizes
    folder = build(RECORDS[name], tmp_path / "build", size=name == "today")
    run = signoff_drc_lvs(folder.resolve(), tmp_path / "project")
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    for check in ("drc", "lvs"):
        assert any(line.split()[:2] == ["PASS", check] for line in lines), run.stdout


@pytest.mark.slow
@pytest.mark.xfail(reason="listed miss: the floorplan shorts VDD to VSS with C_IN of 60 um, so band.py refuses "
                          "C_IN over 55 um", strict=True)
def test_input_capacitor_past_the_floorplan_reach(tmp_path, monkeypatch):
    monkeypatch.setattr(band, "CIN_SIDE_MAX", 1.0)
    path = tmp_path / "cin60.toml"
    path.write_text((ROOT / "designs" / "npath_gm.toml").read_text()
                    + '\n[override.CIN]\nkind = "cmim"\nw = "60 um"\nl = "60 um"\n')
    folder = build(path, tmp_path / "build", size=False)
    run = signoff_drc_lvs(folder.resolve(), tmp_path / "project")
    assert run.returncode == 0 and "PASS  lvs" in run.stdout, run.stdout
