from pathlib import Path

import pytest

from kranpath import band, netlist, opcheck

ROOT = Path(__file__).resolve().parent.parent


def point(margins, reference=50e-6, corner="tt"):
    devices = {name: {"vds": 0.3, "vdsat": 0.3 - margin, "ids": 1e-3} for name, margin in margins.items()}
    devices["MB1"] = {"vds": 0.5, "vdsat": 0.1, "ids": reference}
    return {"corner": corner, "vdd": 1.2, "idd": 4e-3, "OUTP": 0.7, "OUTN": 0.7, "devices": devices}


def test_margin_just_past_the_limit():
    assert opcheck.margin_failures(point({"M1": 0.0501})) == []
    failures = opcheck.margin_failures(point({"M1": 0.0499}))
    assert [name for name, _ in failures] == ["M1"]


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


def test_missing_and_garbled_output():
    corner = {"name": "tt", "vdd": 1.2}
    devices = [("M1", "sg13_lv_nmos")]
    good = ("v(outp) = 7.0e-01\nv(outn) = 7.0e-01\ni(vdd) = -4e-03\n"
            "@n.xdut.xm1.nsg13_lv_nmos[vds] = 3e-01\n@n.xdut.xm1.nsg13_lv_nmos[vdss] = 2e-01\n"
            "@n.xdut.xm1.nsg13_lv_nmos[ids] = 1e-03\n")
    assert opcheck.parse(good, devices, corner)["devices"]["M1"]["vds"] == pytest.approx(0.3)
    with pytest.raises(opcheck.OpError, match=r"vdss\] missing"):
        opcheck.parse(good.replace("[vdss]", "[vxxx]"), devices, corner)
    with pytest.raises(opcheck.OpError, match="cannot read"):
        opcheck.parse(good.replace("7.0e-01\nv(outn)", "seven\nv(outn)"), devices, corner)
    with pytest.raises(opcheck.OpError, match="not finite"):
        opcheck.parse(good.replace("= 3e-01", "= nan"), devices, corner)


def test_netlist_without_transistors():
    with pytest.raises(opcheck.OpError, match="no sg13_lv transistor"):
        opcheck.transistors(".subckt x a b\nXR1 a b VSS rppd w=1u l=1u\n.ends\n")


# Operating points of the default band, schematic level

@pytest.fixture(scope="module")
def points(tmp_path_factory):
    rec = netlist.record(band.load(ROOT / "designs" / "npath_gm.toml"), "designs/npath_gm.toml")
    path = tmp_path_factory.mktemp("op") / "npath_gm.spice"
    path.write_text(netlist.schematic(rec))
    table = opcheck.corners()
    return {name: opcheck.run(path, table[name]) for name in ("tt", "ss_cold", "ss_hot", "ff_hot")}


def test_reference_starts_at_the_extremes(points):
    # a reference stuck at zero, or on a wrong branch, is far outside 20%
    nominal = opcheck.reference_current(points["tt"])
    assert nominal > 20e-6
    failures = opcheck.reference_failures({name: points[name] for name in ("tt", "ss_cold", "ff_hot")})
    assert failures == []


@pytest.mark.parametrize("corner", ["ss_hot", "ff_hot"])
def test_headroom_at_hot_low_supply(points, corner):
    op = points[corner]
    print(opcheck.report(op))
    assert abs(op["OUTP"] - op["OUTN"]) < 1e-3
    assert 0.5 < op["OUTP"] < op["vdd"] - 0.3
    assert opcheck.margin_failures(op) == []
