import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kranpath import cli

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "designs" / "npath_gm.toml"
CASES = ROOT / "tests" / "cases" / "band"

# Band files that build: a partial override keeps the topology's other cells
VALID = ("partial_override",)

# Broken band files and the start of the message each must give
BROKEN = {
    "extra_device": "override.M7: not a device",
    "m1_as_pmos": "override.M1.kind: M1 must be nmos",
    "rd_as_cmim": "override.RD.kind: RD must be rppd",
    "short_gate": "override.M3.l: length 0.125 um is under",
    "narrow_finger": "override.MS2.w: finger width 0.25 um is under the 0.26 um minimum",
    "odd_narrow_finger": "override.MS2.w: finger width 0.295 um is not a multiple of 10 nm",
    "off_grid_finger": "override.MA3.w: finger width 0.7225 um is not a multiple of 5 nm",
    "off_grid_length": "override.MA3.l: length 0.2025 um is not a multiple of 5 nm",
    "short_rhigh": "override.RBP.l: length 0.955 um is under",
    "narrow_rppd": "override.RC.w: width 0.495 um is under",
    "narrow_rsil": "override.RBS.w: width 0.495 um is under",
    "short_rsil_pieces": "override.RBS.l: RBS is drawn as 2 pieces",
    "small_cmim": "override.CD.w: width 1.135 um is under",
    "large_cmim": "override.CC.w: width 75.005 um is drawn as 2 tiles of 37.5025 um, not a multiple of 5 nm",
    "off_grid_cmim_tile": "override.CF.l: length 110.005 um is drawn as 2 tiles of 55.0025 um, not a multiple",
    "off_grid_cmim": "override.CD.w: width 20.0025 um is not a multiple of 5 nm",
    "zero_load_cap": "band.load_cap: must be positive",
    "negative_window": "bench.window: must be positive",
    "negative_wiring": "wiring.rb: must not be negative",
    "wiring_unit": "wiring.rb: '140 um' is a length, expected a resistance",
    "wiring_key": "wiring.rd: unknown key",
    "zero_settle": "bench.settle: must be positive",
    "negative_lookback": "bench.lookback: must be positive",
    "idd_design_key": "band.idd_design: unknown key",
    "zero_blocker": "band.blocker_offset: must be positive",
    "negative_blocker": "band.blocker_offset: must be positive",
    "two_tones": "bench.tone_offsets: expected three tones",
    "four_tones": "bench.tone_offsets: expected three tones",
    "zero_tone": "bench.tone_offsets[1]: a tone needs an offset",
    "repeated_tone": "bench.tone_offsets[2]: 2.5 MHz repeats",
    "tone_at_blocker": "bench.tone_offsets[2]: 80 MHz must lie strictly inside",
    "tone_beyond_blocker": "bench.tone_offsets[0]: -82.5 MHz must lie strictly inside",
    "tone_on_image": "bench.tone_offsets[1]: 2.5 MHz lies on the image",
    "input_fingers": "override.M1.fingers: the input pair is drawn in finger pairs, so 19",
    "mirror_fingers": "override.MB5.fingers: the layout row draws MB5 with 6 fingers",
    "mirror_finger_width": "override.MB6.w: MB3, MB5 and MB6 share one row",
    "repeated_band_point": "band.flo_points[1]: 0.7 GHz repeats band.flo_points[0]",
    "huge_device": "override.M1.w: width 360000 um is over the 1000 um maximum of nmos",
    "long_gate": "override.MS2.l: length 10.005 um is over the 10 um maximum",
    "wide_bleed": "override.M5.w: width 1000.02 um is over the 1000 um maximum",
    "many_fingers": "override.MB1.fingers: 101 fingers are over the 100 of nmos",
    "long_rhigh": "override.RX.l: length 1000.5 um is over the 1000 um maximum",
    "not_utf8": "not UTF-8 text",
    "is_a_directory": "is a folder, not a band file",
}


def snapshot(folder):
    """Every path below folder with its mode and, for a file, its bytes."""
    return {str(path.relative_to(folder)): (path.stat().st_mode, path.read_bytes() if path.is_file() else None)
            for path in sorted(folder.rglob("*"))}


@pytest.fixture
def earlier(tmp_path):
    build = tmp_path / "build"
    assert cli.main(["build", str(DEFAULT), "--build", str(build), "--no-layout", "--no-sizing"]) == 0
    return build


def test_every_case_is_listed():
    assert sorted(path.name.removesuffix(".toml") for path in CASES.iterdir()) == sorted([*BROKEN, *VALID])
    for path in CASES.glob("*.toml"):
        if path.is_file():
            assert path.read_bytes().startswith(b"# "), path


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_band_stops_the_build(name, earlier, capsys):
    before = snapshot(earlier)
    capsys.readouterr()
    path = CASES / f"{name}.toml"
    assert cli.main(["build", str(path), "--build", str(earlier), "--no-layout"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"kranpath: {path}: {BROKEN[name]}")
    assert err.count("\n") == 1
    assert snapshot(earlier) == before


def test_no_layout_says_it_removes_the_earlier_layout(earlier, capsys):
    for name in ("devices.gds", "npath_gm.gds", "npath_gm.lef"):
        (earlier / "npath_gm" / name).write_text("earlier layout\n")
    capsys.readouterr()
    assert cli.main(["build", str(DEFAULT), "--build", str(earlier), "--no-layout", "--no-sizing"]) == 0
    out = capsys.readouterr().out
    assert f"removed the earlier layout of {earlier / 'npath_gm'} (devices.gds, npath_gm.gds, npath_gm.lef)" in out
    assert not list((earlier / "npath_gm").glob("*.gds")) and not list((earlier / "npath_gm").glob("*.lef"))

    # nothing to remove, nothing said
    assert cli.main(["build", str(DEFAULT), "--build", str(earlier), "--no-layout", "--no-sizing"]) == 0
    assert "removed" not in capsys.readouterr().out


@pytest.mark.parametrize("error", [cli.modules.DeviceCellError("MS2: found 1 gates"),
                                   cli.devices.DeviceLibraryError("klayout exited with status 1")])
def test_layout_error_without_traceback(earlier, monkeypatch, capsys, error):
    def failing(rec, folder):
        raise error
    monkeypatch.setattr(cli.block, "build", failing)
    before = snapshot(earlier)
    capsys.readouterr()
    assert cli.main(["build", str(DEFAULT), "--build", str(earlier), "--no-sizing"]) == 1
    assert capsys.readouterr().err == f"kranpath: {DEFAULT}: layout: {error}\n"
    assert snapshot(earlier) == before


def test_help_says_no_layout_leaves_none(capsys):
    with pytest.raises(SystemExit):
        cli.main(["build", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "left with no layout, an earlier GDS and LEF in it are removed" in text


@pytest.mark.parametrize("mask", [0o022, 0o027, 0o002])
def test_build_folder_follows_the_umask(tmp_path, mask):
    previous = os.umask(mask)
    try:
        assert cli.umask() == mask
        assert cli.main(["build", str(DEFAULT), "--build", str(tmp_path / "build"), "--no-layout", "--no-sizing"]) == 0
    finally:
        os.umask(previous)
    folder = tmp_path / "build" / "npath_gm"
    assert folder.stat().st_mode & 0o777 == 0o777 & ~mask
    assert (folder / "sizing.json").stat().st_mode & 0o777 == 0o666 & ~mask


def processes():
    """Pid, parent pid and command line of every process."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        parent = int(stat[stat.rindex(")") + 2:].split()[1])
        found.append((int(entry.name), parent, command))
    return found


def test_sigterm_leaves_no_scratch_and_no_klayout(earlier):
    before = (earlier / "npath_gm" / "npath_gm.spice").read_bytes()
    child = subprocess.Popen([sys.executable, "-m", "kranpath", "build", str(DEFAULT), "--build", str(earlier), "--no-sizing"],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        klayout = []
        for _ in range(3000):
            klayout = [pid for pid, parent, command in processes()
                       if parent == child.pid and "klayout" in command and str(earlier) in command]
            if klayout or child.poll() is not None:
                break
            time.sleep(0.01)
        assert klayout, "KLayout never ran under the build"
        child.send_signal(signal.SIGTERM)
        out, err = child.communicate(timeout=120)
    finally:
        if child.poll() is None:
            child.kill()
            child.wait()

    assert child.returncode == 128 + signal.SIGTERM
    assert "stopped by SIGTERM" in err
    assert not [pid for pid, _, command in processes() if str(earlier) in command]
    assert sorted(path.name for path in earlier.iterdir()) == ["npath_gm"]
    assert (earlier / "npath_gm" / "npath_gm.spice").read_bytes() == before
