"""The sizing flow: its limits, its choices, its models against hand calculations, and its command."""

import json
import re
from pathlib import Path

import pytest

from kranpath import band, cli, gmid, netlist, sizing, stage

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "designs" / "npath_gm.toml"
LIMITS = ROOT / "signoff" / "npath_gm.limits.toml"


def limits_with(tmp_path, pattern, replacement, count=0):
    """The specification's limits with one edit, written where a test can point --limits at it."""
    text = LIMITS.read_text()
    edited, found = re.subn(pattern, replacement, text, count=count, flags=re.M)
    assert found, pattern
    path = tmp_path / "npath_gm.limits.toml"
    path.write_text(edited)
    return path


# Limits

def test_limits_rows_of_the_specification():
    limits = sizing.read_limits(LIMITS)
    kinds = [row["figure"] for row in limits["rows"]]
    # a gain row per corner and band point, selectivity and current at every corner and point, one area
    assert kinds.count("gain_db") == 15 and kinds.count("sel_db") == 15 and kinds.count("idd_ma") == 15
    assert kinds.count("area_um2") == 1
    gain = [row for row in limits["rows"] if row["name"] == "gain_1g5_ss_hot"]
    assert gain == [{"name": "gain_1g5_ss_hot", "figure": "gain_db", "bound": "min", "limit": 15.0,
                     "corner": "ss_hot", "flo": 1.5e9}]
    # the mismatch rows are left out: the model has no mismatch
    assert not any(row["name"].endswith("_mc") for row in limits["rows"])


def test_missing_and_garbled_limits(tmp_path):
    with pytest.raises(sizing.SizingError, match="no limits file .*none.limits.toml; the band's targets come from it"):
        sizing.read_limits(tmp_path / "none.limits.toml")
    (tmp_path / "bad.limits.toml").write_text("[[corner]\nname = 1\n")
    with pytest.raises(sizing.SizingError, match="cannot read the limits file"):
        sizing.read_limits(tmp_path / "bad.limits.toml")
    path = limits_with(tmp_path, r'^figure = "twotone.sel_db"$', 'figure = "twotone.selectivity"')
    with pytest.raises(sizing.SizingError, match="no sel_db row to size against"):
        sizing.read_limits(path)


def test_band_points_must_be_those_of_the_limits(tmp_path):
    design = band.load(DEFAULT)
    path = limits_with(tmp_path, r"^at = \{flo = 1.5e9\}$", "at = {flo = 1.4e9}")
    with pytest.raises(sizing.SizingError, match="the band file's points .* are not those of"):
        sizing.check_band_points(design, sizing.read_limits(path))


# Rows, slack and the worst row

def rows_of(limits, gain, sel, idd_ma):
    figures = {(row["corner"], row["flo"]): {"gain_db": gain, "sel_db": sel}
               for row in limits["rows"] if "corner" in row}
    idd = {name: idd_ma * 1e-3 for name in limits["corners"]}
    return sizing.slack(limits, figures, idd)


def test_a_row_just_past_its_limit_is_a_miss():
    limits = sizing.read_limits(LIMITS)
    assert sizing.misses(rows_of(limits, 15.001, 12.001, 5.999)) == []
    assert len(sizing.misses(rows_of(limits, 14.999, 12.001, 5.999))) == 15
    assert len(sizing.misses(rows_of(limits, 15.001, 11.999, 5.999))) == 15
    assert len(sizing.misses(rows_of(limits, 15.001, 12.001, 6.001))) == 15
    # inside the limit but within the band file's margin
    short = sizing.misses(rows_of(limits, 16.999, 14.001, 5.0), {"gain_db": 2.0, "sel_db": 2.0})
    assert len(short) == 15 and all(line.startswith("gain_") for line in short)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_both_orders(order):
    low = ({"figure": "sel_db", "name": "a"}, 11.0, -1.0)
    high = ({"figure": "gain_db", "name": "b"}, 16.0, 1.0)
    rows = [low, high][::order]
    assert sizing.worst(rows) is low
    assert sizing.worst(rows, ("gain_db",)) is high
    with pytest.raises(sizing.SizingError):
        sizing.worst(rows, ("idd_ma",))


@pytest.mark.parametrize("order", [1, -1])
def test_prediction_worst_in_both_orders(order):
    from kranpath import prediction
    small = {"error": {"gain_db": 0.1, "sel_db": -0.5, "idd_ma": 0.0}}
    large = {"error": {"gain_db": -0.9, "sel_db": 0.2, "idd_ma": 0.0}}
    rows = [small, large][::order]
    assert prediction.worst(rows, "gain_db") is large
    assert prediction.worst(rows, "sel_db") is small


# The common-mode loop's range and the RAS steps

def test_loop_window_just_past_each_end():
    assert sizing.loop_failures({"tt": sizing.SHARE_MIN + 1e-3, "ss_hot": sizing.SHARE_MAX - 1e-3}) == {}
    assert set(sizing.loop_failures({"tt": sizing.SHARE_MIN - 1e-3, "ss_hot": 0.5})) == {"tt"}
    assert set(sizing.loop_failures({"tt": 0.5, "ss_hot": sizing.SHARE_MAX + 1e-3})) == {"ss_hot"}


def test_loop_shares_need_a_tail_current():
    point = {"devices": {"MAT": {"ids": 0.0}, "MA1": {"ids": 0.0}}}
    with pytest.raises(sizing.SizingError, match="tail carries no current"):
        sizing.loop_shares({"tt": point})


def test_ras_steps():
    # first step: 0.8 of share per 1/um; 0.12 at 4 um wants 0.25 + 0.2 / 0.8 = 0.5 /um, 2 um
    assert sizing.next_ras([(4.0, 0.12)]) == pytest.approx(2.0)
    # at most a doubling of 1/RAS in one round: 0.0 at 4 um would want 0.65 /um
    assert sizing.next_ras([(4.0, 0.0)]) == pytest.approx(2.0)
    # secant in 1/RAS: 0.12 at 4 um and 0.52 at 3 um are 4.8 per /um, so 0.32 at 0.2917 /um, 3.43 um
    assert sizing.next_ras([(4.0, 0.12), (3.0, 0.52)]) == pytest.approx(3.43)
    # a slope of the wrong sign falls back to the fixed one: 0.3333 + 0.22 / 0.8 /um, 1.645 um
    assert sizing.next_ras([(4.0, 0.12), (3.0, 0.10)]) == pytest.approx(1.645)
    # the length stays in range
    assert sizing.next_ras([(1.2, 0.0)]) == pytest.approx(sizing.RAS_RANGE_UM[0])
    # on the 5 nm grid
    assert round(sizing.next_ras([(4.0, 0.123)]) * 1000) % 5 == 0


# Hand calculations

def test_coupling_capacitor_plate_by_hand():
    # 72 um MIM, plate 74.44 um: 5541.31 um2 x 7.136 aF/um2 = 39.54 fF, 297.76 um x 27.527 aF/um = 8.20 fF
    assert sizing.plate_f(72) == pytest.approx(47.74e-15, abs=0.01e-15)


def test_predicted_gain_is_gm_times_the_load_by_hand(monkeypatch):
    # with a flat 1 kohm load the figure is 20 log10(g_m,eff R):
    # M1: 20 mS x 3 / (3 + 0.4 + 0.1 x (1 + 20/20)) pF x 20 / (20 + 2) = 15.152 mS
    # M5: 5 mS x 2 / (2 + 0.1) pF = 4.762 mS; 19.914 mS x 1 kohm = 19.914, 25.984 dB
    monkeypatch.setattr(stage, "impedance", lambda n, f, flo, gap: 1000.0 + 0 * f)
    node = {"gm1": 20e-3, "gm3": 20e-3, "gds1": 2e-3, "c_c1": 0.0, "c_in": 3e-12, "c_gate1": 0.4e-12,
            "c_miller1": 0.1e-12, "gm5": 5e-3, "c_p": 2e-12, "c_gate5": 0.1e-12, "c_miller5": 0.0}
    figures = stage.figures(node, 1.5e9, [-5e6, 2.5e6, 7.5e6], 80e6, gap_fraction=0.0)
    assert figures["gain_db"] == pytest.approx(25.984, abs=0.002)
    assert figures["sel_db"] == pytest.approx(0.0, abs=1e-9)


def test_miller_load_of_the_bleed_follows_the_gain(monkeypatch):
    # 1 pF of gate-drain overlap at a gain of 10 loads C_P (2 pF) with 11 pF more
    monkeypatch.setattr(stage, "impedance", lambda n, f, flo, gap: 1000.0 + 0 * f)
    node = {"gm1": 0.0, "gm3": 20e-3, "gds1": 0.0, "c_c1": 0.0, "c_in": 1e-12, "c_gate1": 0.0, "c_miller1": 0.0,
            "gm5": 10e-3, "c_p": 2e-12, "c_gate5": 0.0, "c_miller5": 1e-12}
    # A = 10 mS x 2 / (2 + (1 + A)) x 1 kohm, so A^2 + 3A - 20 = 0, A = 3.217
    gain = stage.voltage_gains(node, [1.5e9], 1.5e9, 0.0)[0]
    assert gain == pytest.approx(3.2170, rel=1e-3)


def test_cmim_and_cap_section_by_hand():
    # 72 um at bcs: 0.9 x 1.5 fF/um2 x 5184 um2 + 40 aF/um x 288 um = 6.9984 + 0.0115 pF
    assert stage.cap_density("bcs") == pytest.approx(1.35e-3)
    assert stage.cmim_f({"w": 72e-6, "l": 72e-6}, 1.35e-3) == pytest.approx(7.0099e-12, rel=1e-4)
    with pytest.raises(stage.StageError, match="no section cap_nokit"):
        stage.cap_density("nokit")


def test_switch_gap_lies_past_the_lo_gap():
    # the edges leave the switch partly on, so the charge-equal gap is wider than between 50% crossings
    corner = sizing.read_limits(LIMITS)["corners"]["tt"]
    gap = sizing.switch_gap(corner)
    assert netlist.lo_timing()["gap"] < gap < 0.25 - netlist.lo_timing()["flat"]


@pytest.fixture(scope="module")
def reference_points(tmp_path_factory):
    design = band.load(DEFAULT)
    limits = sizing.read_limits(LIMITS)
    corners = {"tt": limits["corners"]["tt"]}
    return design, sizing.operating_points(design, design["devices"], corners, tmp_path_factory.mktemp("op"))


def test_switch_resistance_by_hand(reference_points):
    # the gm/ID table at tt gives 1465.6 S/m at V_GS = 1.2 V and V_DS = 50 mV: 16 um is 42.6 ohm.
    # The operating point holds the switch at V_DS = 0 with 8 um fingers, 12% under that.
    design, points = reference_points
    table = gmid.load("sg13_lv_nmos", "tt")
    by_hand = 1 / (table.value("gds_w", 0.13e-6, 1.2, 0.05, 0.0) * design["devices"]["SW"]["w"])
    assert by_hand == pytest.approx(42.64, abs=0.05)
    on = 1 / points["tt"]["devices"]["S0P"]["gds"]
    assert on == pytest.approx(by_hand, rel=0.15)


def test_scaled_node_follows_its_own_operating_point(reference_points, tmp_path):
    # the search's scaling against the operating point of the scaled design: wider switches, longer R_D
    design, points = reference_points
    limits = sizing.read_limits(LIMITS)
    corners = {"tt": limits["corners"]["tt"]}
    limits = {**limits, "corners": corners}
    table = sizing.parasitic_table("npath_gm")["nets"]
    model = sizing.Model(design, limits, table, points, design["devices"])
    choice = {**model.choice, "sw_w_um": 24, "rd_l_um": 13.0}
    scaled = model.node("tt", choice)
    own_points = sizing.operating_points(design, sizing.candidate_devices(design["devices"], choice), corners,
                                         tmp_path)
    own = sizing.Model(design, limits, table, own_points, sizing.candidate_devices(design["devices"], choice))
    exact = own.base["tt"]
    assert scaled["r_sw"] == pytest.approx(exact["r_sw"], rel=0.05)
    assert scaled["c_bank"] == pytest.approx(exact["c_bank"], rel=0.05)
    assert scaled["r_d"] == pytest.approx(exact["r_d"], rel=0.1)


# The command

def test_impossible_current_stops_and_writes_nothing(tmp_path, capsys):
    limits = limits_with(tmp_path, r"^max = 6$", "max = 1")
    build = tmp_path / "build"
    assert sizing.main([str(DEFAULT), "--limits", str(limits), "--build", str(build), "--no-layout-trial"]) == 2
    err = capsys.readouterr().err
    # 1 mA over the band file's 10% margin
    assert "no candidate keeps the supply current under 0.91 mA" in err
    assert not build.exists()


def test_missing_limits_stops_the_build(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["build", str(DEFAULT), "--build", str(build), "--limits", str(tmp_path / "none.toml")]) == 1
    assert "sizing: no limits file" in capsys.readouterr().err
    assert not build.exists() or not any(build.iterdir())


def test_band_outside_the_tables_names_the_cause(tmp_path, capsys):
    # a corner at 1.5 V lies past the 1.32 V top of the gm/ID tables
    limits = limits_with(tmp_path, r"^vdd = 1.32$", "vdd = 1.5")
    build = tmp_path / "build"
    assert sizing.main([str(DEFAULT), "--limits", str(limits), "--build", str(build), "--no-layout-trial"]) == 2
    err = capsys.readouterr().err
    assert "the band lies outside what the models cover" in err and "V_GS = 1.5 V is outside" in err
    assert not build.exists()


@pytest.mark.slow
def test_unmeetable_gain_names_the_rows_and_exits_non_zero(tmp_path, capsys):
    limits = limits_with(tmp_path, r"^min = 15$", "min = 25")
    build = tmp_path / "build"
    assert sizing.main([str(DEFAULT), "--limits", str(limits), "--build", str(build), "--no-layout-trial"]) == 1
    out = capsys.readouterr().out
    rec = json.loads((build / "npath_gm" / "sizing.json").read_text())
    missed = rec["sizing"]["misses"]
    # every gain row misses, and the record still holds the best design and its predictions
    assert len([line for line in missed if line.startswith("gain_")]) == 15
    assert all(f"MISS {line}" in out for line in missed)
    assert rec["devices"]["SW"]["w"] > 0 and len(rec["sizing"]["predicted"]) == 15
    assert rec["sizing"]["ngspice_runs"] <= 20


# What the layout can draw

def test_cascode_fingers_and_input_capacitor_side(tmp_path):
    text = DEFAULT.read_text()
    path = tmp_path / "npath_gm.toml"
    path.write_text(text + '\n[override.M3]\nkind = "nmos"\nw = "160 um"\nl = "0.13 um"\nfingers = 8\n')
    with pytest.raises(band.BandError, match="override.M3.fingers: the layout row draws M3 with 6 fingers, not 8"):
        band.load(path)
    # C_IN just inside and just past the floorplan's reach
    path.write_text(text + '\n[override.CIN]\nkind = "cmim"\nw = "55 um"\nl = "55 um"\n')
    band.load(path)
    path.write_text(text + '\n[override.CIN]\nkind = "cmim"\nw = "55.005 um"\nl = "55 um"\n')
    with pytest.raises(band.BandError, match="override.CIN.w: the floorplan draws C_IN up to 55 um a side"):
        band.load(path)


def test_sizing_grid_stays_inside_the_layout():
    assert max(sizing.CIN_SIDES_UM) * 1e-6 <= band.CIN_SIDE_MAX
    assert all(fingers % 2 == 0 for fingers in sizing.PAIR_FINGERS)
    assert max(sizing.CC_SIDES_UM + sizing.CF_SIDES_UM) ** 2 <= band.CMIM_AREA_MAX


# The architecture study

def test_switch_resistance_at_a_common_mode_by_hand():
    # the table's g_ds at ss_hot: V_GS 1.08 V, V_SB 0 against V_GS 0.83 V, V_SB 0.25 V
    from kranpath import dcbank
    table = gmid.load("sg13_lv_nmos", "ss_hot")
    top = table.value("gds_w", 0.13e-6, 1.08, 0.05, 0.0)
    low = table.value("gds_w", 0.13e-6, 0.83, 0.05, 0.25)
    assert dcbank.resistance_ratio("ss_hot", 1.08, 0.25) == pytest.approx(top / low)
    assert 2.0 < top / low < 2.6
    # no common mode, no change
    assert dcbank.resistance_ratio("ss_hot", 1.08, 0.0) == pytest.approx(1.0)


def test_dc_coupled_node_moves_the_bank_onto_the_output():
    from kranpath import dcbank
    point = {"S0P": {"cdd": 1e-15, "cgdol": 2e-15, "cjd": 1e-15, "gds": 0.05},
             "S1P": {"cdd": 1e-15, "cgdol": 1e-15, "cjd": 1e-15},
             "M3": {"cdd": 0.0, "cgdol": 50e-15, "cjd": 20e-15}}
    node = {"c_out": 300e-15, "c_bank": 100e-15, "r_sw": 25.0, "c_c": 7e-12}
    # switches 4 + 3 x 3 = 13 fF at 16 um; the bank node's other 87 fF is wiring
    n = dcbank.dc_coupled(node, point, 32, 16, 48e-15, 2.0, 2.0)
    assert n["c_out"] == pytest.approx(300e-15 - 48e-15 + 26e-15 + 87e-15 + 70e-15)
    # 20 ohm of switch doubled and halved again by the width, the 5 ohm of wiring kept
    assert n["r_sw"] == pytest.approx(25.0)
    assert n["c_c"] >= 1.0 and n["c_bank"] < 1e-17


# The band file's extraction offsets and the bleed supply wiring

def test_extraction_offsets_move_every_prediction(monkeypatch):
    design = band.load(DEFAULT)
    assert design["extraction"] == {"gain": pytest.approx(-1.34), "sel": pytest.approx(-0.54)}
    monkeypatch.setattr(stage, "figures", lambda *args, **kwargs: {"gain_db": 16.0, "sel_db": 13.0})
    model = object.__new__(sizing.Model)
    model.design, model.corners = design, {"tt": {}}
    model.gaps, model.offsets = {"tt": 0.0}, {"gain_db": -1.34, "sel_db": -0.54}
    figures = model.figures(None, nodes={"tt": {}})
    assert figures[("tt", 1.5e9)] == {"gain_db": pytest.approx(14.66), "sel_db": pytest.approx(12.46)}


@pytest.mark.parametrize("value, message", [('"0.01 dB"', "extraction.gain: must not be positive"),
                                            ('"1 mA"', "extraction.gain: '1 mA' is a current"),
                                            ('-1', "extraction.gain: expected a quantity with its unit")])
def test_extraction_offsets_refused(tmp_path, value, message):
    path = tmp_path / "npath_gm.toml"
    path.write_text(DEFAULT.read_text().replace('gain = "-1.34 dB"', f"gain = {value}"))
    with pytest.raises(band.BandError, match=message):
        band.load(path)
    path.write_text(DEFAULT.read_text().replace('gain = "-1.34 dB"', 'gain = "0 dB"'))
    assert band.load(path)["extraction"]["gain"] == 0.0


def test_bleed_supply_wiring_in_the_pre_layout_netlist_only(tmp_path):
    path = tmp_path / "npath_gm.toml"
    path.write_text(DEFAULT.read_text().replace('rb = "140 ohm"', 'rb = "140 ohm"\nbleed_vdd = "18 ohm"'))
    rec = netlist.record(band.load(path), str(path))
    wired = netlist.schematic(rec, wiring=True)
    assert re.search(r"^XM5 OUTP gpp vddb VDD sg13_lv_pmos", wired, re.M)
    assert re.search(r"^Rwiring_bleed VDD vddb 18$", wired, re.M)
    lvs = netlist.schematic(rec)
    assert "vddb" not in lvs and "Rwiring" not in lvs
    # left out, it is none
    assert band.load(DEFAULT)["wiring"]["bleed_vdd"] == 0.0


def test_operating_point_with_a_missing_or_garbled_value():
    corner = {"name": "tt"}
    devices = [("M1", "sg13_lv_nmos", "c1p", "VSS")]
    nets = ("outp", "xdut.c1p", "xdut.xp", "xdut.vcas", "xdut.gp", "xdut.gpp")
    lines = ["i(vdd) = -3.5e-03"] + [f"v({net}) = 0.5" for net in nets]
    lines += [f"@n.xdut.xm1.nsg13_lv_nmos[{key}] = 1e-3" for key in stage.OP_VALUES]
    point = stage.read_op("\n".join(lines), devices, corner)
    assert point["idd"] == pytest.approx(3.5e-3) and point["margins"]["devices"]["M1"]["vds"] == pytest.approx(0.5)
    with pytest.raises(stage.StageError, match="tt: @n.xdut.xm1.nsg13_lv_nmos\\[gm\\] missing"):
        stage.read_op("\n".join(line for line in lines if "[gm]" not in line), devices, corner)
    with pytest.raises(stage.StageError, match="cannot read i\\(vdd\\)"):
        stage.read_op("\n".join(["i(vdd) = nope"] + lines[1:]), devices, corner)


def test_a_candidate_outside_the_tables_names_the_cause(monkeypatch, tmp_path, capsys):
    def outside(*args, **kwargs):
        raise gmid.GmidError("I_D/W = 1e+09 A/m is outside the table")
    monkeypatch.setattr(sizing.Model, "gate_shift", outside)
    build = tmp_path / "build"
    assert sizing.main([str(DEFAULT), "--build", str(build), "--no-layout-trial"]) == 2
    assert "a candidate lies outside the gm/ID tables: I_D/W" in capsys.readouterr().err
    assert not build.exists()
