"""The twotone bench's first Newton guesses: the schematic's operating points at the corners."""

import re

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


@pytest.fixture(scope="module")
def guesses(schematic):
    return opcheck.guesses(schematic, opcheck.corners(benchrun.LIMITS))


def test_one_guess_for_each_group_the_deck_can_tell_apart(guesses):
    assert [guess["corners"] for guess in guesses] == [["ss_cold", "ss_hot"], ["ff_hot"], ["ff_cold"], ["tt"]]
    assert [(guess["vdd"], guess["rsh_rppd"]) for guess in guesses] == [(1.08, 234.0), (1.08, 286.0), (1.32, 286.0),
                                                                        (1.2, 260.0)]


def test_guess_is_the_mean_of_its_corners(guesses, schematic):
    # a second simulation of each ss corner alone
    hot, cold = (opcheck.seed(schematic, benchrun.corner(name)) for name in ("ss_hot", "ss_cold"))
    for net in ("c1p", "vcas", "p1"):
        assert guesses[0]["nodeset_v"][net] == pytest.approx((hot[net] + cold[net]) / 2, abs=1e-9)
    assert hot["p1"] != pytest.approx(cold["p1"], abs=0.01)


def test_guesses_only_on_transistor_nets(guesses, schematic):
    terminals = opcheck.transistor_nets(schematic.read_text())
    for guess in guesses:
        assert set(guess["nodeset_v"]) <= terminals and "c1p" in guess["nodeset_v"]
        assert "sb2" not in guess["nodeset_v"]


def test_a_corner_table_without_tt_fails(schematic):
    table = {name: corner for name, corner in opcheck.corners(benchrun.LIMITS).items() if name != "tt"}
    with pytest.raises(opcheck.OpError, match="no corner named tt"):
        opcheck.guesses(schematic, table)


def test_deck_carries_the_guesses_only_when_given(guesses):
    rec = benchrun.default_record()
    assert ".nodeset" not in netlist.twotone(rec) and ".if" not in netlist.twotone(rec)
    rec["bench"]["guesses"] = guesses
    deck = netlist.twotone(rec)
    assert ".if (abs(vdd-1.08) < 1m && abs(rsh_rppd-234) < 0.5)\n* ss_cold, ss_hot\n" in deck
    assert ".elseif (abs(vdd-1.32) < 1m && abs(rsh_rppd-286) < 0.5)\n* ff_cold\n" in deck
    assert ".else\n* tt\n" in deck and deck.count(".endif") == 1
    assert f".nodeset v(xdut.c1p)={guesses[-1]['nodeset_v']['c1p']:.4f}" in deck
    assert ".options klu abstol=1e-9" in deck and ".options sparse" in netlist.startup(rec)

    # a lone guess needs no .if
    rec["bench"]["guesses"] = guesses[-1:]
    assert ".if" not in netlist.twotone(rec) and ".nodeset v(xdut.c1p)" in netlist.twotone(rec)


@pytest.mark.parametrize("name, picked", [("ss_hot", 1), ("ss_cold", 1), ("ff_hot", 2), ("ff_cold", 3), ("tt", 4)])
def test_deck_picks_the_guess_of_its_corner(guesses, tmp_path, name, picked):
    # ngspice reads the deck's own .if block with the corner's header; each guess
    # is swapped for a marker that says which one it took
    rec = benchrun.default_record()
    rec["bench"]["guesses"] = guesses
    block = re.search(r"^\.if .*?^\.endif$", netlist.twotone(rec), re.M | re.S).group(0)
    marker = iter(range(1, 5))
    block = re.sub(r"^\* .*\n(?:\.nodeset .*\n)+", lambda match: f".csparam picked={next(marker)}\n", block + "\n", flags=re.M)
    deck = (f"* guess\n{spice.corner_header(benchrun.corner(name))}{block}r1 a 0 1\nv1 a 0 1\n"
            ".control\nop\necho \"picked = $&picked\"\n.endc\n.end\n")
    assert re.search(r"^picked = (\d)$", spice.run(deck, tmp_path, "pick.sp", 60), re.M).group(1) == str(picked)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
def test_schematic_operating_point_needs_no_stepping(guesses, schematic, tmp_path, name):
    # the twotone deck's own DC state, solver and guess, on the schematic
    rec = benchrun.default_record()
    rec["bench"]["guesses"] = guesses
    deck = re.sub(r"^tran .*$", "op", netlist.twotone(rec), flags=re.M)
    deck = deck[:deck.index("\n.control")] + "\n.control\nop\nrusage totiter\n.endc\n.end\n"
    deck = benchrun.with_header(deck, spice.corner_header(benchrun.corner(name)) + f".param flo=1.5e9\n.include {schematic}\n")
    output = spice.run(deck, tmp_path, "op.sp", 120)
    assert "stepping" not in output
    assert int(re.search(r"^Total iterations = (\d+)", output, re.M).group(1)) <= 20


def test_seed_without_the_kit_fails(schematic, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(opcheck.OpError, match="PDK_ROOT is not set"):
        opcheck.seed(schematic, benchrun.corner("tt"))
