import re
from pathlib import Path

import pytest

from kranpath import band, cli

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "designs" / "npath_gm.toml"


def edited(tmp_path, old, new, name="npath_gm.toml"):
    text = DEFAULT.read_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / name
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def test_default_band_reads():
    design = band.load(DEFAULT)
    assert design["band"]["flo_min"] == pytest.approx(0.7e9)
    assert design["band"]["flo_max"] == pytest.approx(1.5e9)
    assert design["band"]["blocker_offset"] == pytest.approx(80e6)
    assert design["band"]["load_cap"] == pytest.approx(50e-15)
    assert design["devices"]["M1"]["w"] == pytest.approx(360e-6)
    assert design["devices"]["M1"]["fingers"] == 20


@pytest.mark.parametrize("text, value", [
    ("0.7 GHz", 0.7e9), ("700MHz", 0.7e9), ("50 fF", 50e-15), ("2.5e6 Hz", 2.5e6), ("-5 MHz", -5e6)])
def test_quantities(text, value):
    kind = "capacitance" if text.endswith("F") else "frequency"
    assert band.parse_quantity(text, kind, "key") == pytest.approx(value)


@pytest.mark.parametrize("old, new, message", [
    (r'^flo_max = .*$', '', "band.flo_max: key missing"),
    (r'^load_cap = "50 fF"$', 'load_cap = "50 fH"', "band.load_cap"),
    (r'^load_cap = "50 fF"$', 'load_cap = "50 pA"', "band.load_cap: '50 pA' is a current, expected a capacitance"),
    (r'^flo_min = "0.7 GHz"$', 'flo_min = "0.7 V"', "band.flo_min"),
    (r'^flo_min = "0.7 GHz"$', 'flo_min = 0.7', "band.flo_min: expected a quantity with its unit"),
    (r'^flo_max = "1.5 GHz"$', 'flo_max = "5.5 GHz"', "band.flo_max: 5.5 GHz lies outside 0.1 to 5 GHz"),
    (r'^flo_min = "0.7 GHz"$', 'flo_min = "95 MHz"', "band.flo_min: 0.095 GHz lies outside 0.1 to 5 GHz"),
    (r'^flo_points = .*$', 'flo_points = ["0.7 GHz", "1.6 GHz"]', "band.flo_points[1]"),
    (r'^flo_points = .*$', 'flo_points = ["0.7 GHz", "1.101 GHz"]', "band.flo_points: 1101 MHz is not a whole number of cycles"),
    (r'^settle = .*$', '', "bench.settle: key missing"),
    (r'^gain = "2 dB"$', 'gain = "2 mA"', "margins.gain"),
    (r'^idd_max = "6 mA"$', 'idd_max = "6 mV"', "band.idd_max"),
    (r'^fingers = 20$', 'fingers = 7.5', "device.M1.fingers"),
    (r'^w = "360 um"$', 'w = "360 nF"', "device.M1.w"),
    (r'^w = "360 um"$', 'w = "0 um"', "device.M1.w: must be positive"),
    (r'^kind = "rppd"$', 'kind = "rvar"', "device.RD.kind: unknown device kind"),
    (r'^cell = "npath_gm"$', 'cell = "npath gm"', "band.cell"),
])
def test_bad_band_names_the_key(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(band.BandError) as caught:
        band.load(path)
    assert message in str(caught.value)


def test_limit_of_the_lo_range(tmp_path):
    # just inside and just outside 5 GHz
    band.load(edited(tmp_path, r'^flo_max = "1.5 GHz"$', 'flo_max = "5 GHz"'))
    with pytest.raises(band.BandError, match="band.flo_max"):
        band.load(edited(tmp_path, r'^flo_max = "1.5 GHz"$', 'flo_max = "5.0025 GHz"'))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(band.BandError, match="file not found"):
        band.load(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[band\ncell = 1\n")
    with pytest.raises(band.BandError, match="not valid TOML"):
        band.load(tmp_path / "bad.toml")


def test_bad_band_writes_nothing(tmp_path, capsys):
    path = edited(tmp_path, r'^flo_max = "1.5 GHz"$', 'flo_max = "7 GHz"')
    build = tmp_path / "build"
    assert cli.main(["build", str(path), "--build", str(build), "--no-layout"]) == 1
    assert "band.flo_max" in capsys.readouterr().err
    assert not build.exists() or not any(build.iterdir())


def test_failure_keeps_an_earlier_build(tmp_path, monkeypatch):
    build = tmp_path / "build"
    assert cli.main(["build", str(DEFAULT), "--build", str(build), "--no-layout"]) == 0
    before = (build / "npath_gm" / "npath_gm.spice").read_text()

    # a failure half-way leaves the earlier build whole and no scratch folder
    def broken(rec):
        raise RuntimeError("deliberate failure in the test")
    monkeypatch.setattr(cli.netlist, "startup", broken)
    with pytest.raises(RuntimeError):
        cli.main(["build", str(DEFAULT), "--build", str(build), "--no-layout"])
    assert (build / "npath_gm" / "npath_gm.spice").read_text() == before
    assert [path.name for path in build.iterdir()] == ["npath_gm"]
