from pathlib import Path

import pytest

from kranpath import band, netlist, opcheck
from kranpath.layout import devices as device_library

ROOT = Path(__file__).resolve().parent.parent
BAND = ROOT / "designs" / "npath_gm.toml"
CORNERS = list(opcheck.corners())


def mos(margin, model="sg13_lv_nmos", ids=1e-3):
    sign = 1 if model == "sg13_lv_nmos" else -1
    return {"model": model, "vds": sign * 0.3, "vdsat": 0.3 - margin, "ids": ids}


def point(margins, reference=50e-6, corner="tt", model="sg13_lv_nmos"):
    devices = {name: mos(margin, model) for name, margin in margins.items()}
    devices["MB1"] = mos(0.4, ids=reference)
    return {"corner": corner, "vdd": 1.2, "idd": 4e-3, "OUTP": 0.7, "OUTN": 0.7, "devices": devices}


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_margin_just_past_the_limit(model):
    assert opcheck.margin_failures(point({"M1": 0.0501}, model=model)) == []
    failures = opcheck.margin_failures(point({"M1": 0.0499}, model=model))
    assert [name for name, _ in failures] == ["M1"]


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_reversed_device_fails(model):
    op = point({"M1": 0.2}, model=model)
    assert opcheck.margin_failures(op) == []
    op["devices"]["M1"]["vds"] *= -1
    assert [name for name, _ in opcheck.margin_failures(op)] == ["M1"]


def test_unknown_model_has_no_rule():
    with pytest.raises(opcheck.OpError, match="no margin rule for nokit_nmos"):
        opcheck.margins(point({"M1": 0.2}, model="nokit_nmos"))


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_worst_margin_in_either_order(first, second):
    rows = opcheck.margins(point({"M1": first, "M3": second}))
    assert rows[0][1] == ("M1" if first < second else "M3")
    assert rows[0][0] == pytest.approx(min(first, second))


def test_exempt_devices_are_not_judged():
    rows = opcheck.margins(point({"MS3": -0.3, "S0P": -0.2, "M1": 0.1}))
    assert [name for _, name in rows] == ["M1", "MB1"]


@pytest.mark.parametrize("ratio, fails", [(1.199, False), (1.201, True), (0.801, False), (0.799, True)])
def test_reference_spread_limit(ratio, fails):
    points = {"tt": point({}, 50e-6), "ss_cold": point({}, 50e-6 * ratio, "ss_cold")}
    assert bool(opcheck.reference_failures(points)) == fails


def test_reference_needs_typical():
    with pytest.raises(opcheck.OpError, match="no operating point at tt"):
        opcheck.reference_failures({"ss_cold": point({})})
    op = point({})
    del op["devices"]["MB1"]
    with pytest.raises(opcheck.OpError, match="no MB1 at tt"):
        opcheck.reference_failures({"tt": op})


def test_missing_and_garbled_output():
    corner = {"name": "tt", "vdd": 1.2}
    devices = [("M1", "sg13_lv_nmos", "c1p", "VSS"), ("M5", "sg13_lv_pmos", "OUTP", "VDD")]
    good = ("v(outp) = 7.0e-01\nv(outn) = 7.0e-01\ni(vdd) = -4e-03\nv(vdd) = 1.2e+00\n"
            "v(xdut.c1p) = 3e-01\n@n.xdut.xm1.nsg13_lv_nmos[vdss] = 2e-01\n"
            "@n.xdut.xm1.nsg13_lv_nmos[ids] = 1e-03\n"
            "@n.xdut.xm5.nsg13_lv_pmos[vdss] = 2.5e-01\n@n.xdut.xm5.nsg13_lv_pmos[ids] = 8e-04\n")
    op = opcheck.parse(good, devices, corner)
    assert op["devices"]["M1"]["vds"] == pytest.approx(0.3)
    assert op["devices"]["M5"]["vds"] == pytest.approx(-0.5)
    assert opcheck.margin(op["devices"]["M5"]) == pytest.approx(0.25)

    with pytest.raises(opcheck.OpError, match=r"vdss\] missing"):
        opcheck.parse(good.replace("[vdss]", "[vxxx]"), devices, corner)
    with pytest.raises(opcheck.OpError, match=r"v\(xdut.c1p\) missing"):
        opcheck.parse(good.replace("v(xdut.c1p)", "v(xdut.c2p)"), devices, corner)
    with pytest.raises(opcheck.OpError, match="cannot read"):
        opcheck.parse(good.replace("7.0e-01\nv(outn)", "seven\nv(outn)"), devices, corner)
    with pytest.raises(opcheck.OpError, match="not finite"):
        opcheck.parse(good.replace("= 3e-01", "= nan"), devices, corner)
    with pytest.raises(opcheck.OpError, match="missing"):
        opcheck.parse("", devices, corner)


def test_netlist_without_transistors():
    with pytest.raises(opcheck.OpError, match="no sg13_lv transistor"):
        opcheck.transistors(".subckt x a b\nXR1 a b VSS rppd w=1u l=1u\n.ends\n")


def test_unread_transistor_line_fails():
    text = ".subckt x a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u\n* XM9 a b sg13_lv_pmos\n.ends\n"
    assert opcheck.transistors(text) == [("M1", "sg13_lv_nmos", "a", "0")]
    assert opcheck.probe("0") is None
    with pytest.raises(opcheck.OpError, match=r"cannot read the transistor line '\+ 0 sg13_lv_pmos"):
        opcheck.transistors(text + "XM2 a b 0\n+ 0 sg13_lv_pmos w=1u l=1u\n")


def test_ports_must_match_the_deck():
    ports = " ".join(opcheck.PORTS)
    opcheck.check_ports(f".subckt npath_gm {ports}\n.ends\n", "npath_gm")
    swapped = ports.replace("OUTP OUTN", "OUTN OUTP")
    with pytest.raises(opcheck.OpError, match="the deck expects"):
        opcheck.check_ports(f".subckt npath_gm {swapped}\n.ends\n", "npath_gm")
    with pytest.raises(opcheck.OpError, match="no .subckt npath_gm"):
        opcheck.check_ports(f".subckt other {ports}\n.ends\n", "npath_gm")


def test_missing_and_garbled_limits(tmp_path):
    assert CORNERS == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    with pytest.raises(opcheck.OpError, match="cannot read"):
        opcheck.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(opcheck.OpError, match="no corner table"):
        opcheck.corners(garbled)
    garbled.write_text('kind = "analog"\n')
    with pytest.raises(opcheck.OpError, match="no corner table"):
        opcheck.corners(garbled)


# Command line, with the simulator replaced by fixed points

def fake_runs(monkeypatch, points):
    calls = []

    def run(path, corner, cell="npath_gm"):
        calls.append((Path(path).read_text(), corner["name"], cell))
        return points[corner["name"]]

    monkeypatch.setattr(opcheck, "run", run)
    return calls


@pytest.fixture
def stub(tmp_path):
    path = tmp_path / "npath_gm.spice"
    path.write_text("* netlist stub\n")
    return str(path)


def test_command_adds_tt_for_the_reference(monkeypatch, capsys, stub):
    calls = fake_runs(monkeypatch, {"tt": point({"M1": 0.1}), "ff_hot": point({"M1": 0.1}, corner="ff_hot")})
    assert opcheck.main([stub, "--corner", "ff_hot"]) == 0
    assert [name for _, name, _ in calls] == ["tt", "ff_hot"]
    assert "reference against tt: tt 1.000, ff_hot 1.000" in capsys.readouterr().out


def test_command_fails_on_a_margin(monkeypatch, capsys, stub):
    fake_runs(monkeypatch, {"tt": point({"M1": 0.1}), "ss_hot": point({"M1": 0.0499}, corner="ss_hot")})
    assert opcheck.main([stub, "--corner", "ss_hot"]) == 1
    assert "FAIL M1" in capsys.readouterr().out


@pytest.mark.parametrize("ratio, status", [(0.801, 0), (0.799, 1), (1.199, 0), (1.201, 1)])
def test_command_judges_the_reference(monkeypatch, capsys, stub, ratio, status):
    fake_runs(monkeypatch, {"tt": point({"M1": 0.1}), "ss_cold": point({"M1": 0.1}, 50e-6 * ratio, "ss_cold")})
    assert opcheck.main([stub, "--corner", "ss_cold"]) == status
    assert ("FAIL reference at ss_cold" in capsys.readouterr().out) == bool(status)


def test_command_renders_a_band_file(monkeypatch):
    calls = fake_runs(monkeypatch, {"tt": point({"M1": 0.1})})
    assert opcheck.main([str(BAND), "--corner", "tt"]) == 0
    text, _, cell = calls[0]
    assert cell == "npath_gm"
    assert ".subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS" in text


def test_command_rejects_bad_inputs(monkeypatch, capsys, tmp_path):
    fake_runs(monkeypatch, {})
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[band\n")
    assert opcheck.main([str(garbled)]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert opcheck.main([str(BAND), "--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


# Tools and kit

@pytest.fixture(scope="module")
def schematic_path(tmp_path_factory):
    path, _ = opcheck.schematic(BAND, tmp_path_factory.mktemp("op"))
    return path


def test_unset_pdk_root_fails(monkeypatch, capsys, schematic_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(opcheck.OpError, match="PDK_ROOT is not set"):
        opcheck.run(schematic_path, opcheck.corners()["tt"])
    with pytest.raises(device_library.DeviceLibraryError, match="PDK_ROOT is not set"):
        device_library.kit_root()
    assert opcheck.main([str(BAND), "--corner", "tt"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path, schematic_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(opcheck.OpError, match="does not exist"):
        opcheck.run(schematic_path, opcheck.corners()["tt"])


def test_missing_ngspice_or_netlist_fails(monkeypatch, tmp_path, schematic_path):
    with pytest.raises(opcheck.OpError, match="cannot read"):
        opcheck.run(tmp_path / "none.spice", opcheck.corners()["tt"])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(opcheck.OpError, match="ngspice is not on PATH"):
        opcheck.run(schematic_path, opcheck.corners()["tt"])


# Operating points of the default band, schematic level

@pytest.fixture(scope="module")
def points(schematic_path):
    table = opcheck.corners()
    return {name: opcheck.run(schematic_path, table[name]) for name in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_margins_at_every_corner(points, corner):
    print(opcheck.report(points[corner]))
    assert opcheck.margin_failures(points[corner]) == []


def test_reference_at_every_corner(points):
    # a reference stuck at zero, or on a wrong branch, is far outside 20%
    assert list(points) == CORNERS
    assert opcheck.reference_current(points["tt"]) > 20e-6
    assert opcheck.reference_failures(points) == []


@pytest.mark.parametrize("corner", ["ss_hot", "ff_hot"])
def test_headroom_at_hot_low_supply(points, corner):
    op = points[corner]
    assert abs(op["OUTP"] - op["OUTN"]) < 1e-3
    assert 0.5 < op["OUTP"] < op["vdd"] - 0.3


def test_cascode_stack_adds_up_to_the_output(points):
    # M1's source is VSS and M3 sits on it, so their V_DS add up to V(OUTP)
    op = points["tt"]
    stack = op["devices"]["M1"]["vds"] + op["devices"]["M3"]["vds"]
    assert stack == pytest.approx(op["OUTP"], abs=1e-3)
    # M5 hangs from the bleeds' rail, one wiring resistor below VDD that the bleeds and MA3 share
    rail = op["vdd"] - band.load(BAND)["wiring"]["bleed_vdd"] * sum(op["devices"][name]["ids"]
                                                                   for name in ("M5", "M6", "MA3"))
    assert op["vdd"] - rail > 0.01
    assert op["devices"]["M5"]["vds"] == pytest.approx(op["OUTP"] - rail, abs=1e-3)


def reverse(text):
    """Deliberate test bug: M3 and M5 drawn with drain and source swapped."""
    swaps = {"XM3 OUTP vcas c1p VSS ": "XM3 c1p vcas OUTP VSS ",
             "XM5 OUTP gpp vddb VDD ": "XM5 vddb gpp OUTP VDD "}
    for old, new in swaps.items():
        assert old in text
        text = text.replace(old, new)
    return "* deliberate test bug: M3 and M5 have drain and source swapped\n" + text


def test_reversed_devices_fail_in_ngspice(schematic_path, tmp_path, capsys):
    path = tmp_path / "reversed.spice"
    path.write_text(reverse(schematic_path.read_text()))
    op = opcheck.run(path, opcheck.corners()["tt"])
    assert sorted(name for name, _ in opcheck.margin_failures(op)) == ["M3", "M5"]

    # the magnitudes alone would pass them
    for name in ("M3", "M5"):
        assert abs(op["devices"][name]["vds"]) - op["devices"][name]["vdsat"] > opcheck.MARGIN_MIN_V

    assert opcheck.main([str(path), "--corner", "tt"]) == 1
    assert "FAIL M3" in capsys.readouterr().out


def test_command_on_band_file_and_netlist(schematic_path, capsys):
    assert opcheck.main([str(BAND), "--corner", "tt"]) == 0
    from_band = capsys.readouterr().out
    assert opcheck.main([str(schematic_path), "--corner", "tt"]) == 0
    assert capsys.readouterr().out == from_band
    assert from_band.startswith("tt: VDD 1.20 V") and "reference against tt: tt 1.000" in from_band
