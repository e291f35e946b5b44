import copy
import json
import math
from pathlib import Path

import pytest

from kranpath import losssplit
from kranpath.losssplit import LossSplitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "losssplit"
CELL = (CASES / "cell.spice").read_text()
TABLE = json.loads((CASES / "table.json").read_text())


def table_with(**nets):
    changed = copy.deepcopy(TABLE)
    changed["nets"].update(nets)
    return changed


def added(text):
    """Elements of the lumped wiring as [(name, node, node, value)]."""
    body = text.split("* lumped wiring of the loss split\n")[1]
    elements = []
    for line in body.splitlines():
        if line.lower().startswith(".ends"):
            break
        name, first, second, value = line.split()
        elements.append((name, first, second, float(value)))
    return elements


def between(text, first, second):
    """Values of the added elements joining two nodes, in either direction."""
    return [value for _, a, b, value in added(text) if {a, b} == {first, second}]


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0] == name)


# Star fit

def test_two_groups_split_the_series_resistance_equally():
    assert losssplit.star(["M1.g", "R1.a"], {"M1.g|R1.a": 4.0}) == pytest.approx({"M1.g": 2.0, "R1.a": 2.0})


def test_consistent_star_is_recovered_exactly():
    # Ra = 1, Rb = 2, Rc = 3 gives R_ab = 3, R_ac = 4, R_bc = 5
    fitted = losssplit.star(["a", "b", "c"], {"a|b": 3.0, "a|c": 4.0, "b|c": 5.0})
    assert fitted == pytest.approx({"a": 1.0, "b": 2.0, "c": 3.0})


def test_negative_fit_is_clipped_to_zero():
    # Ra = (1 + 1 - 10) / 2 = -4, Rb = Rc = 5
    fitted = losssplit.star(["a", "b", "c"], {"a|b": 1.0, "a|c": 1.0, "b|c": 10.0})
    assert fitted == pytest.approx({"a": 0.0, "b": 5.0, "c": 5.0})


def test_single_group_sits_on_the_centre():
    assert losssplit.star(["M1.g"], {}) == {"M1.g": 0.0}


def test_pair_with_an_unknown_group_is_refused():
    with pytest.raises(LossSplitError, match=r"series pair x\|c names a group"):
        losssplit.star(["a", "b"], {"a|b": 1.0, "x|c": 2.0})


@pytest.mark.parametrize("groups", [["a", "b"], ["a", "b", "c"]])
def test_groups_without_pairs_are_refused(groups):
    with pytest.raises(LossSplitError, match="no series resistance"):
        losssplit.star(groups, {})


# Lumped wiring

def test_terminals_move_onto_their_fitted_resistors():
    text = losssplit.lumped(CELL, TABLE, ["a"])
    assert instance(text, "XM1")[2] == "a_M1_g"
    assert instance(text, "XR1")[1] == "a_R1_a"
    assert between(text, "a_M1_g", "a") == [2.0]
    assert between(text, "a_R1_a", "a") == [2.0]
    # other nets stay as drawn
    assert instance(text, "XM1")[1] == "OUT"
    assert instance(text, "XR1")[2] == "b"


def test_three_groups_get_the_star_values():
    # R1.b 1, C1.top 2, RBS.a 3 from the pairs 3, 4, 5
    text = losssplit.lumped(CELL, TABLE, ["b"])
    assert between(text, "b_R1_b", "b") == [pytest.approx(1.0)]
    assert between(text, "b_C1_top", "b") == [pytest.approx(2.0)]
    assert between(text, "b_RBS_a", "b") == [pytest.approx(3.0)]


def test_port_net_gets_a_centre_and_a_resistor_from_the_port():
    # pin 2, M1.d 3, C1.bottom 5 from the pairs 5, 7, 8
    text = losssplit.lumped(CELL, TABLE, ["OUT"])
    assert between(text, "OUT", "OUT_centre") == [pytest.approx(2.0)]
    assert between(text, "OUT_M1_d", "OUT_centre") == [pytest.approx(3.0)]
    assert between(text, "OUT_C1_bottom", "OUT_centre") == [pytest.approx(5.0)]
    assert instance(text, "XM1")[1] == "OUT_M1_d"
    assert instance(text, "XC1")[2] == "OUT_C1_bottom"
    assert text.splitlines()[1] == ".subckt cell OUT VDD VSS"


def test_ground_capacitance_goes_to_vss():
    text = losssplit.lumped(CELL, TABLE, ["OUT"])
    assert between(text, "OUT_centre", "VSS") == [5e-15]


@pytest.mark.parametrize("nets", [["a", "OUT"], ["OUT", "a"]])
def test_coupling_between_lumped_nets_is_added_once(nets):
    text = losssplit.lumped(CELL, TABLE, nets)
    assert between(text, "a", "OUT_centre") == [2e-15]


def test_coupling_to_a_supply_goes_to_that_supply():
    text = losssplit.lumped(CELL, TABLE, ["a"])
    assert between(text, "a", "VDD") == [3e-15]


def test_coupling_to_a_floating_net_is_dropped():
    text = losssplit.lumped(CELL, TABLE, ["a"])
    assert not [element for element in added(text) if "float1" in element]


def test_element_names_do_not_repeat():
    text = losssplit.lumped(CELL, TABLE, ["a", "b", "OUT", "inside RBS"])
    names = [name for name, *_ in added(text)]
    assert len(names) == len(set(names))


def test_inside_net_adds_its_resistance_at_the_far_end():
    text = losssplit.lumped(CELL, TABLE, ["inside RBS"])
    assert instance(text, "XRBS")[1:3] == ["b", "RBS_inside"]
    assert between(text, "RBS_inside", "VDD") == [3.0]


def test_inside_net_after_the_resistor_nets():
    # RBS.a moves onto b's star first, and the inside resistance still lands at the b end
    text = losssplit.lumped(CELL, TABLE, ["b", "inside RBS"])
    assert instance(text, "XRBS")[1:3] == ["b_RBS_a", "RBS_inside"]
    assert between(text, "RBS_inside", "VDD") == [3.0]


def test_inside_net_before_the_far_end_net():
    # Hang the b end of RBS on a signal net sb2 and lump it with the inside net in either order
    cell = CELL.replace("XRBS b VDD", "XRBS b sb2").replace(
        ".ends", "XM9 OUT sb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ends")
    sb2 = {"kind": "signal", "groups": ["RBS.b", "M9.g"], "series_ohm": {"RBS.b|M9.g": 2.0},
           "c_ground_f": 0.0, "c_coupling_f": {}}
    table = table_with(sb2=sb2)
    inside_first = losssplit.lumped(cell, table, ["inside RBS", "sb2"])
    assert inside_first == losssplit.lumped(cell, table, ["sb2", "inside RBS"])


def test_inside_rbs_needs_exactly_one_inside_net():
    changed = copy.deepcopy(TABLE)
    del changed["nets"]["RBS_mid"]
    with pytest.raises(LossSplitError, match="one net inside RBS"):
        losssplit.lumped(CELL, changed, ["inside RBS"])


def test_unknown_net_is_refused():
    with pytest.raises(LossSplitError, match="no net gp"):
        losssplit.lumped(CELL, TABLE, ["gp"])


def test_supply_net_is_refused():
    with pytest.raises(LossSplitError, match="VDD is a supply net"):
        losssplit.lumped(CELL, TABLE, ["VDD"])


def test_group_off_its_net_is_refused():
    # C1.top is on b in the schematic
    wrong = copy.deepcopy(TABLE["nets"]["a"])
    wrong["groups"] = ["M1.g", "C1.top"]
    wrong["series_ohm"] = {"M1.g|C1.top": 4.0}
    with pytest.raises(LossSplitError, match="C1.top is not on a"):
        losssplit.lumped(CELL, table_with(a=wrong), ["a"])


def test_schematic_without_subckt_is_refused():
    lines = [line for line in CELL.splitlines() if not line.startswith((".subckt", ".ends"))]
    with pytest.raises(LossSplitError, match=r"no \.subckt"):
        losssplit.lumped("\n".join(lines), TABLE, ["a"])


def test_instance_without_a_known_model_is_refused():
    text = CELL.replace("cap_cmim", "cap_mystery")
    with pytest.raises(LossSplitError, match="line 5: no known model"):
        losssplit.lumped(text, TABLE, ["a"])


# Results table

RESULTS = {
    "schematic": {"gain_db": 20.0, "sel_db": 30.0},
    "output node": {"gain_db": 19.5, "sel_db": 30.25},
}


def test_table_shows_changes_with_their_sign():
    rows = losssplit.table(RESULTS).splitlines()
    assert rows[2] == "| schematic | 20.00 | | 30.00 | |"
    assert rows[3] == "| output node | 19.50 | -0.50 | 30.25 | +0.25 |"


def test_table_refuses_a_run_without_gain():
    results = {**RESULTS, "bank node": {"sel_db": 29.0}}
    with pytest.raises(LossSplitError, match="gain_db is missing from the bank node run"):
        losssplit.table(results)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_table_refuses_a_non_finite_figure(value):
    results = {**RESULTS, "bank node": {"gain_db": 19.0, "sel_db": value}}
    with pytest.raises(LossSplitError, match="sel_db"):
        losssplit.table(results)


# Command line

@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr(losssplit.accuracy, "run_point", refuse)
    monkeypatch.setattr(losssplit.opcheck, "seed_record", refuse)


def arguments(tmp_path, parasitics_text):
    (tmp_path / "schematic.spice").write_text(CELL)
    (tmp_path / "extracted.spice").write_text(CELL)
    (tmp_path / "parasitics.json").write_text(parasitics_text)
    return [str(ROOT / "designs" / "npath_gm.toml"), str(tmp_path / "schematic.spice"),
            str(tmp_path / "parasitics.json"), str(tmp_path / "extracted.spice"), str(tmp_path / "runs"),
            "--jobs", "1"]


def test_main_stops_on_a_missing_file(tmp_path, capsys, no_simulation):
    argv = arguments(tmp_path, json.dumps(TABLE))
    (tmp_path / "extracted.spice").unlink()
    assert losssplit.main(argv) == 1
    assert "losssplit: " in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_main_stops_on_garbled_json(tmp_path, capsys, no_simulation):
    argv = arguments(tmp_path, '{"nets": {"a": ')
    assert losssplit.main(argv) == 1
    assert "parasitics.json" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_main_stops_on_a_binary_parasitics_file(tmp_path, capsys, no_simulation):
    argv = arguments(tmp_path, "")
    (tmp_path / "parasitics.json").write_bytes(b'\xff\xfe{"nets"')
    assert losssplit.main(argv) == 1
    assert "parasitics.json" in capsys.readouterr().err


def test_main_stops_on_json_without_nets(tmp_path, capsys, no_simulation):
    argv = arguments(tmp_path, json.dumps({"net": {}}))
    assert losssplit.main(argv) == 1
    assert "losssplit: " in capsys.readouterr().err
