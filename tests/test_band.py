import re
from pathlib import Path

import pytest

from kranpath import band, cli, netlist
from kranpath.layout import block

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "designs" / "npath_gm.toml"


def study_text():
    """The default band with every device of the topology as an override, as a study writes it."""
    return DEFAULT.read_text() + "\n" + band.TOPOLOGY.read_text().replace("[device.", "[override.")


def edited(tmp_path, old, new, name="npath_gm.toml"):
    text = study_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / name
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def resized(tmp_path, changes):
    """The study band with some device keys changed, e.g. {("MS2", "w"): '"0.3 um"'}."""
    text = study_text()
    for (name, key), value in changes.items():
        pattern = rf'(\[override\.{name}\]\n(?:[^\[]*?\n)?){key} = [^\n]*'
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{key} = {value}", text, count=1)
        assert count == 1, (name, key)
    path = tmp_path / "npath_gm.toml"
    path.write_text(text)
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
    ("0.7 GHz", 0.7e9), ("700MHz", 0.7e9), ("50 fF", 50e-15), ("2.5e6 Hz", 2.5e6), ("-5 MHz", -5e6), ("0.5 tau", 0.5)])
def test_quantities(text, value):
    kind = {"F": "capacitance", "u": "bank_tau"}.get(text[-1], "frequency")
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
    (r'^settle = .*$', 'settle = "200 ns"', "bench.settle: '200 ns' is a time, expected a count of bank time constants"),
    (r'^lookback = .*$', 'lookback = "0.5 mtau"', "bench.lookback: '0.5 mtau' takes no prefix on tau"),
    (r'^window = .*$', 'window = "4 tau"', "bench.window: '4 tau' is a count of bank time constants, such as '2 tau', expected a time"),
    (r'^gain = "2 dB"$', 'gain = "2 mA"', "margins.gain"),
    (r'^load_cap = "50 fF"$', 'load_cap = "50 fF"\nidd_design = "3.57 mA"', "band.idd_design: unknown key"),
    (r'^load_cap = "50 fF"$', 'load_cap = "50 fF"\ngain_min = "15 dB"', "band.gain_min: unknown key"),
    (r'^\[band\]$', '[device.M1]\nkind = "nmos"\n\n[band]', "[device]: unknown section; device sizes come from the sizing flow"),
    (r'^\[margins\]$', '[limits]\ngain_min = "15 dB"\n\n[margins]', "[limits]: unknown section"),
    (r'^fingers = 20$', 'fingers = 7.5', "override.M1.fingers"),
    (r'^w = "360 um"$', 'w = "360 nF"', "override.M1.w"),
    (r'^w = "360 um"$', 'w = "0 um"', "override.M1.w: must be positive"),
    (r'^kind = "rppd"$', 'kind = "rvar"', "override.RD.kind: unknown device kind"),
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
    assert cli.main(["build", str(DEFAULT), "--build", str(build), "--no-layout", "--no-sizing"]) == 0
    before = (build / "npath_gm" / "npath_gm.spice").read_text()

    # a failure half-way leaves the earlier build whole and no scratch folder
    def broken(rec):
        raise RuntimeError("deliberate failure in the test")
    monkeypatch.setattr(cli.netlist, "startup", broken)
    with pytest.raises(RuntimeError):
        cli.main(["build", str(DEFAULT), "--build", str(build), "--no-layout", "--no-sizing"])
    assert (build / "npath_gm" / "npath_gm.spice").read_text() == before
    assert [path.name for path in build.iterdir()] == ["npath_gm"]


def test_lower_end_of_the_lo_range(tmp_path):
    band.load(edited(tmp_path, r'^flo_min = "0.7 GHz"$', 'flo_min = "0.1 GHz"'))
    with pytest.raises(band.BandError, match="band.flo_min: 0.09999 GHz lies outside"):
        band.load(edited(tmp_path, r'^flo_min = "0.7 GHz"$', 'flo_min = "99.99 MHz"'))


def test_coherence_slack(tmp_path):
    # 1.1 GHz is 440 cycles of the 400 ns window; 2.25 Hz more is 0.9e-6 cycles, 2.75 Hz is 1.1e-6
    band.load(edited(tmp_path, r'"1.1 GHz"', '"1.10000000225 GHz"'))
    with pytest.raises(band.BandError, match=r"band.flo_points: .* not a whole number of cycles"):
        band.load(edited(tmp_path, r'"1.1 GHz"', '"1.10000000275 GHz"'))


# Kit limits: a size just inside that loads and one just past that names the key
@pytest.mark.parametrize("name, key, inside, outside, message", [
    ("MA3", "l", '"0.13 um"', '"0.125 um"', "under the 0.13 um minimum of pmos"),
    ("M3", "l", '"0.13 um"', '"0.125 um"', "under the 0.13 um minimum of nmos"),
    ("MS2", "w", '"0.26 um"', '"0.25 um"', "finger width 0.25 um is under the 0.26 um minimum"),
    ("MS2", "w", '"0.29 um"', '"0.295 um"', "finger width 0.295 um is not a multiple of 10 nm"),
    ("MS2", "w", '"0.305 um"', '"0.295 um"', "not a multiple of 10 nm"),
    ("MA3", "w", '"0.725 um"', '"0.7225 um"', "finger width 0.7225 um is not a multiple of 5 nm"),
    ("MA3", "l", '"0.205 um"', '"0.2025 um"', "length 0.2025 um is not a multiple of 5 nm"),
    ("RC", "w", '"0.5 um"', '"0.495 um"', "under the 0.5 um minimum of rppd"),
    ("RC", "l", '"0.5 um"', '"0.495 um"', "under the 0.5 um minimum of rppd"),
    ("RBP", "w", '"0.5 um"', '"0.495 um"', "under the 0.5 um minimum of rhigh"),
    ("RBP", "l", '"0.96 um"', '"0.955 um"', "under the 0.96 um minimum of rhigh"),
    ("RBS", "w", '"0.5 um"', '"0.495 um"', "under the 0.5 um minimum of rsil"),
    ("RBS", "l", '"1 um"', '"0.99 um"', "2 pieces of 0.495 um, under the 0.5 um minimum of rsil"),
    ("CD", "w", '"1.14 um"', '"1.135 um"', "under the 1.14 um minimum of cmim"),
    ("CD", "l", '"1.14 um"', '"1.135 um"', "under the 1.14 um minimum of cmim"),
    ("CD", "w", '"20.005 um"', '"20.0025 um"', "width 20.0025 um is not a multiple of 5 nm"),
    ("CF", "w", '"110.01 um"', '"110.005 um"', "width 110.005 um is drawn as 2 tiles of 55.0025 um, not a multiple of 5 nm"),
    ("CF", "l", '"110.01 um"', '"110.005 um"', "length 110.005 um is drawn as 2 tiles of 55.0025 um, not a multiple"),
    ("CC", "w", '"150.015 um"', '"150.01 um"', "width 150.01 um is drawn as 3 tiles of 50.0033 um, not a multiple"),
])
def test_kit_limits(tmp_path, name, key, inside, outside, message):
    band.load(resized(tmp_path, {(name, key): inside}))
    with pytest.raises(band.BandError) as caught:
        band.load(resized(tmp_path, {(name, key): outside}))
    assert str(caught.value).startswith(f"override.{name}.{key}: ")
    assert message in str(caught.value)


def test_finger_width_of_a_multi_finger_device(tmp_path):
    # MB2 has four fingers, so 1.04 um is four fingers of 0.26 um
    band.load(resized(tmp_path, {("MB2", "w"): '"1.04 um"'}))
    with pytest.raises(band.BandError, match="override.MB2.w: finger width 0.25 um"):
        band.load(resized(tmp_path, {("MB2", "w"): '"1 um"'}))


# A cmim over 75 um a side is drawn as equal tiles; the record keeps the whole
@pytest.mark.parametrize("width, length, tiles", [
    ("75 um", "75 um", [1, 1]), ("75.01 um", "75 um", [2, 1]), ("75 um", "75.01 um", [1, 2]),
    ("110 um", "110 um", [2, 2]), ("150.015 um", "72 um", [3, 1]),
])
def test_large_cmim_splits_into_tiles(tmp_path, width, length, tiles):
    design = band.load(resized(tmp_path, {("CF", "w"): f'"{width}"', ("CF", "l"): f'"{length}"'}))
    size = netlist.record(design, "x")["devices"]["CF"]
    assert size["tiles"] == tiles
    assert (size["w"], size["l"]) == pytest.approx((float(width[:-3]) * 1e-6, float(length[:-3]) * 1e-6))
    assert size["tile_w"] * tiles[0] == pytest.approx(size["w"])
    assert size["tile_l"] * tiles[1] == pytest.approx(size["l"])
    assert size["tile_w"] * size["tile_l"] <= band.CMIM_AREA_MAX * 1e-12 * (1 + 1e-9)


# With the kit's 75 um side a tile can be neither too large nor too small, so
# these checks are tried with other sides
@pytest.mark.parametrize("width, length, message", [
    (75.05, 75, r"^override.CC: 5628.75 um2 exceeds the 5625 um2 of one cmim"),
    (75, 75.05, r"^override.CC: 5628.75 um2 exceeds the 5625 um2 of one cmim"),
    (150.1, 75, r"^override.CC: 5628.75 um2 in tiles of 75.05 x 75 um exceeds the 5625 um2"),
])
def test_tile_area_guard(monkeypatch, width, length, message):
    monkeypatch.setattr(band, "CMIM_TILE_SIDE", 80000)
    band.check_kit_size("override.CC", {"kind": "cmim", "w": 75e-6, "l": 75e-6})
    band.check_kit_size("override.CC", {"kind": "cmim", "w": 150e-6, "l": 75e-6})
    with pytest.raises(band.BandError, match=message):
        band.check_kit_size("override.CC", {"kind": "cmim", "w": width * 1e-6, "l": length * 1e-6})


def test_tile_minimum_guard(monkeypatch):
    monkeypatch.setattr(band, "CMIM_TILE_SIDE", 2000)
    band.check_kit_size("override.CD", {"kind": "cmim", "w": 2.28e-6, "l": 2e-6})
    with pytest.raises(band.BandError, match=r"^override.CD.w: width 2.27 um is drawn as 2 tiles of 1.135 um, "
                                             r"under the 1.14 um minimum of cmim"):
        band.check_kit_size("override.CD", {"kind": "cmim", "w": 2.27e-6, "l": 2e-6})


def test_tiles_keep_the_side_limits(tmp_path):
    # 14 tiles of 71.425 um; 1000 um would be 14 tiles off the grid
    band.load(resized(tmp_path, {("CF", "w"): '"999.95 um"', ("CF", "l"): '"100 um"'}))
    with pytest.raises(band.BandError, match=r"^override.CF.w: width 1000.01 um is over the 1000 um maximum of cmim"):
        band.load(resized(tmp_path, {("CF", "w"): '"1000.01 um"', ("CF", "l"): '"100 um"'}))


@pytest.mark.parametrize("value, message", [
    ('"0 um"', "override.CF.w: must be positive"),
    ('"-110 um"', "override.CF.w: must be positive"),
    ('"110 uF"', "override.CF.w: '110 uF' is a capacitance, expected a length"),
    ('"2 x 55 um"', "override.CF.w: cannot read '2 x 55 um'"),
])
def test_garbled_cmim_size(tmp_path, value, message):
    with pytest.raises(band.BandError) as caught:
        band.load(resized(tmp_path, {("CF", "w"): value}))
    assert str(caught.value).startswith(message)


@pytest.mark.parametrize("old, inside, outside, message", [
    (r'^load_cap = .*$', 'load_cap = "0.001 fF"', 'load_cap = "0 fF"', "band.load_cap: must be positive"),
    (r'^settle = .*$', 'settle = "0.001 tau"', 'settle = "0 tau"', "bench.settle: must be positive"),
    (r'^lookback = .*$', 'lookback = "0.001 tau"', 'lookback = "0 tau"', "bench.lookback: must be positive"),
    (r'^window = .*$', 'window = "400 ns"', 'window = "-400 ns"', "bench.window: must be positive"),
    (r'^blocker_offset = .*$', 'blocker_offset = "10 MHz"', 'blocker_offset = "7.5 MHz"',
     "bench.tone_offsets[2]: 7.5 MHz must lie strictly inside the 7.5 MHz blocker offset"),
    (r'^blocker_offset = .*$', 'blocker_offset = "80 MHz"', 'blocker_offset = "0 MHz"', "band.blocker_offset: must be positive"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-77.5 MHz", "2.5 MHz", "7.5 MHz"]',
     'tone_offsets = ["-80 MHz", "2.5 MHz", "7.5 MHz"]', "bench.tone_offsets[0]: -80 MHz must lie strictly inside"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-5 MHz", "2.5 MHz", "77.5 MHz"]',
     'tone_offsets = ["-5 MHz", "2.5 MHz", "80 MHz"]', "bench.tone_offsets[2]: 80 MHz must lie strictly inside"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-5 MHz", "2.5 MHz", "7.5 MHz"]',
     'tone_offsets = ["-5 MHz", "2.5 MHz", "5 MHz"]', "bench.tone_offsets[2]: 5 MHz lies on the image of bench.tone_offsets[0]"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-2.5 MHz", "5 MHz", "7.5 MHz"]',
     'tone_offsets = ["-2.5 MHz", "2.5 MHz", "7.5 MHz"]', "bench.tone_offsets[1]: 2.5 MHz lies on the image of bench.tone_offsets[0]"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["2.5 MHz", "-5 MHz", "7.5 MHz"]',
     'tone_offsets = ["2.5 MHz", "2.5 MHz", "7.5 MHz"]', "bench.tone_offsets[1]: 2.5 MHz repeats bench.tone_offsets[0]"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["2.5 MHz", "-5 MHz", "7.5 MHz"]',
     'tone_offsets = ["2.5 MHz", "7.5 MHz", "7.5 MHz"]', "bench.tone_offsets[2]: 7.5 MHz repeats bench.tone_offsets[1]"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-5 MHz", "2.5 MHz", "7.5 MHz"]',
     'tone_offsets = ["-5 MHz", "0 MHz", "7.5 MHz"]', "bench.tone_offsets[1]: a tone needs an offset"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-5 MHz", "2.5 MHz", "7.5 MHz"]',
     'tone_offsets = ["-5 MHz", "2.5 MHz"]', "bench.tone_offsets: expected three tones, got 2"),
    (r'^tone_offsets = .*$', 'tone_offsets = ["-5 MHz", "2.5 MHz", "7.5 MHz"]',
     'tone_offsets = ["-5 MHz", "2.5 MHz", "7.5 MHz", "10 MHz"]', "bench.tone_offsets: expected three tones, got 4"),
])
def test_bench_and_band_limits(tmp_path, old, inside, outside, message):
    band.load(edited(tmp_path, old, inside))
    with pytest.raises(band.BandError) as caught:
        band.load(edited(tmp_path, old, outside))
    assert str(caught.value).startswith(message)


def test_extra_and_missing_device(tmp_path):
    path = tmp_path / "npath_gm.toml"
    path.write_text(DEFAULT.read_text() + '\n[override.M7]\nkind = "nmos"\nw = "1 um"\nl = "0.13 um"\nfingers = 1\n')
    with pytest.raises(band.BandError, match="^override.M7: not a device of the npath_gm schematic"):
        band.load(path)
    # an override may leave devices out; they keep the topology's sizes
    path.write_text(re.sub(r"\[override\.MA3\][^\[]*$", "", study_text()))
    design = band.load(path)
    assert "MA3" not in design["overrides"] and "MA1" in design["overrides"]
    assert design["devices"]["MA3"] == band.topology()["MA3"]
    # the topology itself must have every device
    topology = tmp_path / "topology.toml"
    topology.write_text(re.sub(r"\[device\.MA3\][^\[]*$", "", band.TOPOLOGY.read_text()))
    with pytest.raises(band.BandError, match="device.MA3: device missing"):
        band.topology(topology)


def test_override_replaces_the_topology(tmp_path):
    design = band.load(resized(tmp_path, {("SW", "w"): '"24 um"'}))
    assert design["devices"]["SW"]["w"] == pytest.approx(24e-6)
    assert band.topology()["SW"]["w"] == pytest.approx(16e-6)


@pytest.mark.parametrize("name, kind", [("M1", "pmos"), ("M5", "nmos"), ("RD", "cmim"), ("RD", "rhigh"),
                                        ("RBS", "rppd"), ("CC", "rsil")])
def test_kind_must_fit_the_role(tmp_path, name, kind):
    with pytest.raises(band.BandError, match=f"^override.{name}.kind: {name} must be {band.ROLES[name]}, not '{kind}'"):
        band.load(resized(tmp_path, {(name, "kind"): f'"{kind}"'}))


class Recorder(dict):
    def __init__(self, devices):
        super().__init__(devices)
        self.used = set()

    def __getitem__(self, key):
        self.used.add(key)
        return super().__getitem__(key)


def test_roles_match_the_schematic_template():
    design = band.load(DEFAULT)
    assert {name: size["kind"] for name, size in design["devices"].items()} == band.ROLES

    # every role the template reads, and nothing else
    devices = Recorder(netlist.record(design, "x")["devices"])
    netlist.environment().get_template("npath_gm.spice.j2").render(cell="npath_gm", source="x", dev=devices)
    assert devices.used == set(band.ROLES)

    # the macro of each instance fits the kind of its role
    text = (ROOT / "kranpath" / "templates" / "npath_gm.spice.j2").read_text()
    calls = re.findall(r'\{\{ (mos|res|cap)\(.*"(\w+)"\) \}\}', text)
    assert {role for _, role in calls} == set(band.ROLES)
    fits = {"mos": ("nmos", "pmos"), "res": ("rppd", "rhigh", "rsil"), "cap": ("cmim",)}
    for macro, role in calls:
        assert band.ROLES[role] in fits[macro], (macro, role)


def test_input_pair_takes_any_even_finger_count(tmp_path):
    size = band.load(DEFAULT)["devices"]["M1"]
    finger = size["w"] * 1e6 / size["fingers"]
    for fingers in (10, 30):
        path = resized(tmp_path, {("M1", "fingers"): fingers, ("M1", "w"): f'"{finger * fingers:g} um"'})
        assert band.load(path)["devices"]["M1"]["fingers"] == fingers
    path = resized(tmp_path, {("M1", "fingers"): 21, ("M1", "w"): f'"{finger * 21:g} um"'})
    with pytest.raises(band.BandError, match="^override.M1.fingers: the input pair is drawn in finger pairs, so 21"):
        band.load(path)


@pytest.mark.parametrize("name", ["M5", "MA1", "MB3", "MB5", "MB6"])
def test_row_fingers_agree_with_the_layout(tmp_path, name):
    design = band.load(DEFAULT)
    size = design["devices"][name]
    fingers = size["fingers"]
    # two fingers more of the same width, so only the count is wrong
    width = size["w"] * 1e6 / fingers * (fingers + 2)
    path = resized(tmp_path, {(name, "fingers"): fingers + 2, (name, "w"): f'"{width:g} um"'})
    with pytest.raises(band.BandError, match=f"^override.{name}.fingers: the layout row draws {name} with {fingers} fingers"):
        band.load(path)
    # the layout refuses the same count
    design["devices"][name]["fingers"] = fingers + 2
    with pytest.raises(ValueError):
        block.check_rows(design["devices"])


@pytest.mark.parametrize("name, key, value", [("MB5", "w", '"90 um"'), ("MB6", "w", '"120 um"'),
                                              ("MB5", "l", '"0.6 um"'), ("MB6", "l", '"0.6 um"')])
def test_shared_mirror_row(tmp_path, name, key, value):
    with pytest.raises(band.BandError, match=f"^override.{name}.{key}: MB3, MB5 and MB6 share one row"):
        band.load(resized(tmp_path, {(name, key): value}))


def test_folder_and_non_utf8_file(tmp_path):
    with pytest.raises(band.BandError, match="is a folder, not a band file"):
        band.load(tmp_path)
    path = tmp_path / "latin1.toml"
    path.write_bytes(DEFAULT.read_bytes().replace(b"# Band file", b"# Band\xe9 file", 1))
    with pytest.raises(band.BandError, match="not UTF-8 text"):
        band.load(path)


def test_a_new_layout_rule_still_stops_the_band(monkeypatch):
    def stricter(devices):
        raise ValueError("deliberate rule of the test")
    monkeypatch.setattr(block, "check_rows", stricter)
    with pytest.raises(band.BandError, match="^topology: deliberate rule of the test"):
        band.load(DEFAULT)
