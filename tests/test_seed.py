"""The twotone bench's first Newton guess: the schematic's operating point at tt."""

import pytest

from kranpath import netlist, opcheck, spice

import benchrun


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("seed") / "npath_gm.spice"
    path.write_text(netlist.schematic(benchrun.default_record()))
    return path


@pytest.fixture(scope="module")
def voltages(schematic):
    return opcheck.seed(schematic, benchrun.corner("tt"))


def test_internal_nets_leave_out_the_ports(schematic):
    nets = opcheck.internal_nets(schematic.read_text(), "npath_gm")
    assert {"c1p", "c1n", "vcas", "sb2", "bp0", "xn"} <= set(nets)
    assert not {net.upper() for net in nets} & set(opcheck.PORTS)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt npath_gm"),
    (".subckt npath_gm INP VSS\nXM1 a b VSS VSS nmos_unknown w=1u\n.ends\n", "cannot read the instance line"),
    (".subckt npath_gm INP VSS\nXR1 INP VSS VSS rppd w=1u l=1u\n.ends\n", "has no internal net"),
])
def test_internal_nets_of_a_bad_netlist(text, message):
    with pytest.raises(opcheck.OpError, match=message):
        opcheck.internal_nets(text, "npath_gm")


def test_seed_is_the_operating_point(voltages, schematic):
    vdd = benchrun.corner("tt")["vdd"]
    assert set(voltages) == set(opcheck.internal_nets(schematic.read_text(), "npath_gm"))
    assert all(-0.05 <= value <= vdd + 0.05 for value in voltages.values())
    # the two halves match, the cascode node sits under its gate, the banks at 0 V DC
    assert voltages["c1p"] == pytest.approx(voltages["c1n"], abs=1e-6)
    assert voltages["c1p"] < voltages["vcas"] - 0.3
    assert voltages["xp"] == pytest.approx(0, abs=1e-3)


def test_seed_against_the_operating_point_check(voltages, schematic):
    # a second simulation: opcheck's own deck (every LO low) gives the same V_DS
    # of each input transistor, whose nets carry no LO at DC
    point = opcheck.run(schematic, benchrun.corner("tt"))
    devices = {name: (drain, source) for name, _, drain, source in opcheck.transistors(schematic.read_text())}
    for name in ("M1", "M2"):
        drain, source = devices[name]
        expected = voltages.get(drain, 0.0) - voltages.get(source, 0.0)
        assert point["devices"][name]["vds"] == pytest.approx(expected, abs=1e-4), name


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("v(xdut.c1p) = ", "v(xdut.other) = "), "no voltage of c1p"),
    (lambda text: text.replace("v(xdut.c1p) = ", "v(xdut.c1p) = 1.2.3"), "cannot read"),
    (lambda text: text.replace("v(xdut.c1p) = ", "v(xdut.c1p) = 9"), "lies outside the supply"),
])
def test_seed_fails_on_a_garbled_output(schematic, monkeypatch, edit, message):
    real = spice.run
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: edit(real(*args, **kwargs)))
    with pytest.raises(opcheck.OpError, match=message):
        opcheck.seed(schematic, benchrun.corner("tt"))


def test_deck_carries_the_seed_only_when_given():
    rec = benchrun.default_record()
    assert ".nodeset" not in netlist.twotone(rec)
    rec["bench"]["nodeset_v"] = {"c1p": 0.25, "vcas": 0.787}
    deck = netlist.twotone(rec)
    assert ".nodeset v(xdut.c1p)=0.2500" in deck and ".nodeset v(xdut.vcas)=0.7870" in deck
    assert ".options klu" in deck and ".options sparse" in netlist.startup(rec)


def test_seed_without_the_kit_fails(schematic, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(opcheck.OpError, match="PDK_ROOT is not set"):
        opcheck.seed(schematic, benchrun.corner("tt"))
