"""Per-net wiring parasitics of an extracted netlist against its schematic."""

import json
from pathlib import Path

import pytest

from kranpath import parasitics

CASES = Path(__file__).parent / "cases" / "parasitics"
FIXTURES = Path(__file__).parent / "fixtures" / "parasitics"
TINY = (CASES / "tiny_extracted.spice").read_text()
TINY_SCHEMATIC = (CASES / "tiny_schematic.spice").read_text()
TILES = (CASES / "tiles_extracted.spice").read_text()
TILES_SCHEMATIC = (CASES / "tiles_schematic.spice").read_text()

FEMTO = 1e-15


def run(tmp_path, extracted=TINY, schematic=TINY_SCHEMATIC):
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    return parasitics.parasitics(parasitics.read_netlist(tmp_path / "extracted.spice"),
                                 parasitics.read_schematic(tmp_path / "schematic.spice"))


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


# The tiny case, worked by hand
#
# Net g, wiring g__c-g__n 100, g__n-g__f1 200, g__c-g__f1 420, g__n-g__f2 50, g__r-g__c 40.
# M1.g shorts both fingers (g__f1, g__f2 = F), so g__n-F is 200 || 50 = 40, and C1.top to M1.g
# is (100 + 40) || 420 = 105. RB.a hangs off g__c by 40, so RB.a-C1.top is 40 and RB.a-M1.g 145.
# With only one finger it would be (100 + 200) || 420 = 175, so 105 shows the short.
# Count 5, sum 810. Ground 2 fF to VSS and 1 fF to node 0; the 1 fF inside g does not count.
# Coupling to OUT 0.5 + 0.2 = 0.7 fF.
#
# Net OUT: M1.d is OUT__d1 and OUT__d2 (finger 2 has d and s swapped), which shorts the 20,
# so pin OUT-M1.d is 10, pin OUT-RL.b 30, M1.d-RL.b 40. Ground 4 fF, coupling 0.7 to g,
# 0.3 to VDD and 0.1 to the floating net_9_9.
#
# RL (20 um rsil) is drawn as X5 and X6 of 10 um through net_7_1, whose wiring is 12 ohm.
# X2 has d, g and s on VSS and is a dummy. Rfloat0 (1e15) is a tie-off and counts nowhere.
def test_tiny_case_by_hand(tmp_path):
    result = run(tmp_path)
    nets = result["nets"]

    g = nets["g"]
    assert g["c_ground_f"] == pytest.approx(3 * FEMTO)
    assert g["c_coupling_f"] == pytest.approx({"OUT": 0.7 * FEMTO})
    assert (g["r_count"], g["r_sum_ohm"]) == (5, pytest.approx(810))
    assert g["series_ohm"] == pytest.approx({"M1.g|C1.top": 105, "M1.g|RB.a": 145, "C1.top|RB.a": 40})

    out = nets["OUT"]
    assert out["c_ground_f"] == pytest.approx(4 * FEMTO)
    assert out["c_coupling_f"] == pytest.approx({"g": 0.7 * FEMTO, "VDD": 0.3 * FEMTO, "net_9_9": 0.1 * FEMTO})
    assert list(out["c_coupling_f"]) == ["g", "VDD", "net_9_9"]
    assert out["c_coupling_total_f"] == pytest.approx(1.1 * FEMTO)
    assert (out["r_count"], out["r_sum_ohm"]) == (3, pytest.approx(60))
    assert out["series_ohm"] == pytest.approx({"pin OUT|M1.d": 10, "pin OUT|RL.b": 30, "M1.d|RL.b": 40})

    assert nets["IN"]["series_ohm"] == pytest.approx({"pin IN|C1.bottom": 7})
    assert nets["VDD"]["series_ohm"] == pytest.approx({"pin VDD|RL.a": 5})
    assert nets["net_7_1"]["series_ohm"] == pytest.approx({"RL piece 1.b|RL piece 2.a": 12})
    assert (nets["net_7_1"]["kind"], nets["net_7_1"]["inside"]) == ("inside", "RL")

    # VSS: six groups, within the limit, and the three bodies share VSS__b
    vss = nets["VSS"]
    assert vss["groups"] == ["pin VSS", "M1.s", "M1.b", "RB.b", "RB.bulk", "RL.bulk"]
    assert vss["series_ohm"]["M1.s|RB.b"] == pytest.approx(4)
    assert vss["series_ohm"]["M1.b|RB.bulk"] == 0
    assert (vss["c_ground_f"], vss["r_count"]) == (0, 3)

    floating = nets["net_9_9"]
    assert (floating["kind"], floating["r_count"]) == ("floating", 0)
    assert floating["c_ground_f"] == pytest.approx(0.6 * FEMTO)
    assert result["dropped_resistors"] == {"node 0 tie-offs": 1}
    assert result["unmatched"] == {"dummy": ["X2"], "RL piece": ["X5", "X6"]}
    assert result["supply_nets_without_pairs"] == {}


def test_a_zero_ohm_resistor_merges_its_ends(tmp_path):
    g = run(tmp_path, edited(TINY, "Rw4 g__r g__c 40", "Rw4 g__r g__c 0"))["nets"]["g"]
    assert g["series_ohm"] == pytest.approx({"M1.g|C1.top": 105, "M1.g|RB.a": 105, "C1.top|RB.a": 0})
    assert (g["r_count"], g["r_sum_ohm"]) == (5, pytest.approx(770))


def test_cli_writes_both_outputs_with_the_label(tmp_path, capsys):
    (tmp_path / "extracted.spice").write_text(TINY)
    (tmp_path / "schematic.spice").write_text(TINY_SCHEMATIC)
    status = parasitics.main([str(tmp_path / "extracted.spice"), str(tmp_path / "schematic.spice"),
                              "--json", str(tmp_path / "out.json"), "--markdown", str(tmp_path / "out.md"),
                              "--label", "commit abc1234, run 7"])
    assert status == 0
    printed = capsys.readouterr().out
    text = (tmp_path / "out.md").read_text()
    assert printed == text
    assert "commit abc1234, run 7" in text
    assert "| g | 3.00 | 0.70 | OUT 0.70 | 5 | 810.0 | 145.0 |" in text
    assert "| OUT | pin OUT | M1.d | 10.0 |" in text
    assert "| net_7_1 | RL piece 1.b | RL piece 2.a | 12.0 |" in text
    assert "dummy X2; RL piece X5, X6" in text

    report = json.loads((tmp_path / "out.json").read_text())
    assert report["label"] == "commit abc1234, run 7"
    g = report["nets"]["g"]
    assert {"c_ground_f", "c_coupling_f", "r_count", "r_sum_ohm", "series_ohm"} <= set(g)
    assert g["series_ohm"]["M1.g|C1.top"] == pytest.approx(105)


# Limits

@pytest.mark.parametrize("ohm, series", [("1e12", None), ("9.99e11", 9.99e11)])
def test_float_cutoff_just_past(tmp_path, ohm, series):
    extracted = edited(TINY, "Rw4 g__r g__c 40", f"Rw4 g__r g__c {ohm}")
    if series is None:
        with pytest.raises(parasitics.ParasiticsError, match="open on net g: M1.g does not reach RB.a"):
            run(tmp_path, extracted)
    else:
        assert run(tmp_path, extracted)["nets"]["g"]["series_ohm"]["C1.top|RB.a"] == pytest.approx(series)


def supply_case(caps):
    """VSS with one pin and the bottom plates of caps caps; the last plate is open."""
    schematic = [".subckt many VSS"]
    extracted = [".subckt many VSS"]
    for number in range(caps):
        schematic.append(f"XC{number} t{number} VSS cap_cmim w=10u l=10u")
        extracted.append(f"X{number} t{number} VSS__c{number} cap_cmim w=10u l=10u")
        if number < caps - 1:
            extracted.append(f"Rw{number} VSS VSS__c{number} 1")
    return "\n".join(extracted + [".ends"]) + "\n", "\n".join(schematic + [".ends"]) + "\n"


def test_supply_group_limit_just_past(tmp_path):
    assert parasitics.SUPPLY_GROUP_LIMIT == 12

    # 12 groups: pairs are worked out, and the open plate is an error
    with pytest.raises(parasitics.ParasiticsError, match="open on net VSS: pin VSS does not reach C10.bottom"):
        run(tmp_path, *supply_case(11))

    # 13 groups: paths from the pin only, and the open plate has none
    result = run(tmp_path, *supply_case(12))
    assert result["supply_nets_without_pairs"] == {"VSS": 13}
    assert result["nets"]["VSS"]["series_ohm"] == {}
    assert result["nets"]["VSS"]["r_count"] == 11
    paths = result["nets"]["VSS"]["pin_series_ohm"]
    assert len(paths) == 12
    assert paths["C0.bottom"] == pytest.approx(1)
    assert paths["C11.bottom"] is None


def test_supply_paths_from_the_pin_by_hand(tmp_path, monkeypatch):
    # VDD of the tiny case: the pin reaches RL.a through Rw8, 5 ohm; the VSS
    # pin reaches M1.s through Rw11 (1 ohm), RB.b through Rw13 (3 ohm) and the
    # bodies on VSS__b through Rw12 (2 ohm)
    monkeypatch.setattr(parasitics, "SUPPLY_GROUP_LIMIT", 1)
    nets = run(tmp_path)["nets"]
    assert nets["VDD"]["pin_series_ohm"] == pytest.approx({"RL.a": 5})
    assert nets["VSS"]["pin_series_ohm"] == pytest.approx(
        {"M1.s": 1, "M1.b": 2, "RB.b": 3, "RB.bulk": 2, "RL.bulk": 2})
    text = parasitics.markdown(run(tmp_path), parasitics.read_schematic(tmp_path / "schematic.spice"),
                               "extracted.spice", "schematic.spice")
    rows = [line for line in text.splitlines() if line.startswith("| VSS | ") and line.count("|") == 4]
    assert rows == ["| VSS | RB.b | 3.00 |", "| VSS | M1.b | 2.00 |", "| VSS | RB.bulk | 2.00 |",
                    "| VSS | RL.bulk | 2.00 |", "| VSS | M1.s | 1.00 |"]


@pytest.mark.parametrize("length, fits", [("9.9991u", True), ("9.9989u", False)])
def test_size_tolerance_just_past(tmp_path, length, fits):
    extracted = edited(TINY, "l=9.99999u w=9.99999u", f"l={length} w=9.99999u")
    if fits:
        assert run(tmp_path, extracted)["nets"]["IN"]["series_ohm"] == pytest.approx({"pin IN|C1.bottom": 7})
    else:
        with pytest.raises(parasitics.ParasiticsError, match="no extracted device for C1"):
            run(tmp_path, extracted)


# Largest partner and largest series resistance

@pytest.mark.parametrize("first, second", [("IN__c", "OUT__d1"), ("OUT__d1", "IN__c")])
@pytest.mark.parametrize("larger", ["IN", "OUT"])
def test_largest_partner_in_both_orders(tmp_path, first, second, larger):
    values = {"IN": "3e-16", "OUT": "2e-16"} if larger == "IN" else {"IN": "2e-16", "OUT": "3e-16"}
    extracted = edited(TINY, "Cw2 g__f1 OUT__d1 0.5f\nCw3 OUT__d2 g__f2 2e-16\n",
                       f"Cw2 g__f1 {first} {values[parasitics.net_of(first)]}\n"
                       f"Cw3 g__f2 {second} {values[parasitics.net_of(second)]}\n")
    partner = parasitics.largest_partner(run(tmp_path, extracted)["nets"]["g"])
    assert partner == (larger, pytest.approx(3e-16))


@pytest.mark.parametrize("series", [{"A|B": 3.0, "A|C": 5.0}, {"A|C": 5.0, "A|B": 3.0}])
def test_largest_series_in_both_orders(series):
    assert parasitics.largest_series({"series_ohm": series}) == ("A|C", 5.0)
    assert parasitics.largest_series({"series_ohm": {}}) is None


# Errors

def test_missing_file(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="does not exist"):
        parasitics.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Rw3 g__n g__f2 50", "Rw3 g__n g__f2 5O", "'5O' is not a number"),
    ("Cw4 OUT__r VDD__r 3e-16", "Cw4 OUT__r VDD__r 3e-1.6", "'3e-1.6' is not a number"),
    ("Cw4 OUT__r VDD__r 3e-16", "Cw4 OUT__r VDD__r nan", "'nan' is not a number"),
    ("Rw8 VDD VDD__r 5", "Rw8 VDD VDD__r -5", "'-5' is negative or infinite"),
    ("Rw8 VDD VDD__r 5", "Rw8 VDD VDD__r 5 tc=0", "found 5 fields"),
    ("X4 g__r VSS__r VSS__b rhigh l=8u", "X4 g__r VSS__r VSS__b rhigh l=8x", "'8x' is not a number"),
    ("Rw9 IN IN__c 7", "L9 IN IN__c 7n", "cannot read 'L9 IN IN__c 7n'"),
    ("X3 g__c IN__c cap_cmim", "X3 g__c IN__c nokit_cap", "unknown model 'nokit_cap'"),
    ("X3 g__c IN__c cap_cmim", "X3 g__c cap_cmim", "cap_cmim takes 2 nodes, X3 has 1"),
    ("X4 g__r VSS__r VSS__b rhigh l=8u w=0.5u", "X4 g__r VSS__r VSS__b rhigh l=8u", "X4 has no w"),
    ("Rw10 net_7_1__a", "Rw8 net_7_1__a", "Rw8 is given twice"),
    ("Rw9 IN IN__c 7", "Rw9 IN OUT__c 7", "Rw9 joins nets IN and OUT"),
    ("Rw4 g__r g__c 40", "Rw4 g__r 0 40", "Rw4 joins nets g and 0"),
    ("X0 OUT__d1 g__f1 VSS__s1 VSS__b sg13_lv_nmos", "X0 OUT__d1 g__f1 VSS__s1 VSS__b sg13_lv_nmos m=2",
     "X0 has m=2"),
    ("* tiny, written", ".include nokit.lib\n* tiny, written", "'.include nokit.lib' outside the .subckt"),
    ("\n.ends tiny\n", "\n", "the .subckt of tiny has no .ends"),
    ("Rw4 g__r g__c 40\n", "", "open on net g: M1.g does not reach RB.a"),
    ("Rw9 IN IN__c 7", "Rw9 IN__x IN__c 7", "the pin IN is no node of the extraction"),
])
def test_garbled_extraction(tmp_path, old, new, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        run(tmp_path, edited(TINY, old, new))


def test_no_subckt(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no .subckt"):
        run(tmp_path, "* tiny, with every line lost\n")


@pytest.mark.parametrize("old, new, message", [
    (".ends tiny", "XC2 g OUT cap_cmim w=5u l=5u\n.ends tiny", "no extracted device for C2"),
    ("ng=2", "ng=3", "no extracted device for M1"),
    ("w=4u l=0.13u ng=2", "w=6u l=0.13u ng=3", "M1 has 2 extracted devices, the schematic gives 3"),
    (".ends tiny", "XRB2 VSS g VSS rhigh w=0.5u l=8u b=0\n.ends tiny", r"X4 fits more than one .* \(RB, RB2\)"),
    ("XRL VDD OUT", "XRL VDD IN", "no extracted device for RL"),
    (".ends tiny", "R1 g IN 5\n.ends tiny", "R1 is a wiring element"),
])
def test_schematic_mismatch(tmp_path, old, new, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        run(tmp_path, schematic=edited(TINY_SCHEMATIC, old, new))


# Tiles of one cmim
#
# CF is two 55 um tiles on A and B. The extracted tiles X0 (A__t2) and X1 (A__t1) both fit
# either schematic tile, and each takes the next free one: pin A to X1 is 0.5, to X0 0.7, and
# the TopMetal1 between the plates is 0.2. The bottom plates share B__p. CG, a single tile,
# is 1.5 from A__t1.
def test_tiles_match_in_any_order(tmp_path):
    result = run(tmp_path, TILES, TILES_SCHEMATIC)
    a = result["nets"]["A"]["series_ohm"]
    assert (a["pin A|CF_0.top"], a["pin A|CF_1.top"]) == pytest.approx((0.7, 0.5))
    assert a["CF_0.top|CF_1.top"] == pytest.approx(0.2)
    assert a["pin A|CG.top"] == pytest.approx(2.0)
    assert result["nets"]["B"]["series_ohm"]["CF_0.bottom|CF_1.bottom"] == 0
    assert result["unmatched"] == {}

    # X1 first: the tiles change places
    first, second = TILES.splitlines(keepends=True)[2:4]
    a = run(tmp_path, edited(TILES, first + second, second + first), TILES_SCHEMATIC)["nets"]["A"]["series_ohm"]
    assert (a["pin A|CF_0.top"], a["pin A|CF_1.top"]) == pytest.approx((0.5, 0.7))


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 A", "X3 A__t1 B__p cap_cmim l=55u w=55u\nRw0 A", "CF_0 has 2 extracted devices, the schematic gives 1"),
    ("X1 A__t1 B__p", "X1 A__t1 VSS__g", "no extracted device for CF_1"),
    ("X1 A__t1 B__p cap_cmim l=54.99999u", "X1 A__t1 B__p cap_cmim l=54.9u", "no extracted device for CF_1"),
    ("w=54.99999u", "w=5x5u", "'5x5u' is not a number"),
])
def test_tiles_must_all_be_drawn(tmp_path, old, new, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        run(tmp_path, edited(TILES, old, new), TILES_SCHEMATIC)


def test_cli_fails_with_the_message(tmp_path, capsys):
    (tmp_path / "schematic.spice").write_text(TINY_SCHEMATIC)
    assert parasitics.main([str(tmp_path / "none.spice"), str(tmp_path / "schematic.spice")]) == 1
    assert "parasitics: " in capsys.readouterr().err
    (tmp_path / "extracted.spice").write_text(edited(TINY, "Rw3 g__n g__f2 50", "Rw3 g__n g__f2 fifty"))
    assert parasitics.main([str(tmp_path / "extracted.spice"), str(tmp_path / "schematic.spice")]) == 1
    assert "'fifty' is not a number" in capsys.readouterr().err


# The real block, extracted at commit fa692b9

@pytest.fixture(scope="module")
def block():
    extracted = parasitics.read_netlist(FIXTURES / "npath_gm_extracted.spice")
    schematic = parasitics.read_schematic(FIXTURES / "npath_gm_schematic.spice")
    return parasitics.parasitics(extracted, schematic)


def test_block_matches_every_instance(block):
    assert block["unmatched"]["RBS piece"] == ["X10", "X83"]
    assert len(block["unmatched"]["dummy"]) == 12
    assert set(block["unmatched"]) == {"dummy", "RBS piece"}
    assert set(block["supply_nets_without_pairs"]) == {"VDD", "VSS"}
    assert block["nets"]["net_52_78_39_53"]["inside"] == "RBS"


# The Metal5 bottom plate of CCP against the kit's numbers.
#
# In the GDS, the MIM of CCP is 72 x 72 um at (0.6, 58.6). Its Metal5 bottom plate encloses
# it by 0.6 um (73.2 x 73.2 um) and goes on as a 2.5 um strip along the top edge, where the OUTP
# label sits: one rectangle of 73.2 x 75.7 um, 5541.24 um2 with 297.8 um of edge. Nothing lies
# under it but a 10 um2 Metal4 landing, so all of it faces the substrate.
# ihp-sg13g2-extract.tech gives Metal5 to substrate as defaultareacap 7.136 aF/um2 and
# defaultperimeter 27.527 aF/um:
#   5541.24 um2 x 7.136 aF/um2 = 39.54 fF, 297.8 um x 27.527 aF/um = 8.20 fF, 47.74 fF in all.
# Magic lumps a net's capacitance to substrate on one node. For OUTP that is OUTP__label7xt6,
# the bottom plate of X104 (CCP), with 52.91 fF, the net's only line to VSS. The other 5.2 fF
# belong to OUTP's lower-metal wiring to M3, M5, RDP and RSP, so we allow 15 % over the plate.
def test_ccp_bottom_plate_against_the_kit(block):
    plate = (5541.24 * 7.136 + 297.8 * 27.527) * 1e-18
    assert plate == pytest.approx(47.74e-15, abs=0.01e-15)
    assert plate <= block["nets"]["OUTP"]["c_ground_f"] <= 1.15 * plate
    assert block["nets"]["OUTP"]["c_ground_f"] == pytest.approx(52.9134e-15)


def test_block_series_figures(block):
    nets = block["nets"]
    # The pin reaches the plate of CINP through Rw2 and that of CPP through Rw3 alone
    assert nets["INP"]["series_ohm"]["pin INP|CINP.bottom"] == pytest.approx(0.046881)
    assert nets["INP"]["series_ohm"]["pin INP|CPP.bottom"] == pytest.approx(106.379)
    assert nets["net_52_78_39_53"]["series_ohm"] == pytest.approx({"RBS piece 1.b|RBS piece 2.a": 48.8497})
