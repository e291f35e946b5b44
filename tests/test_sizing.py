"""The sizing flow: its limits, its choices, its models against hand calculations, and its command."""

import json
import re
from pathlib import Path

import pytest

from kranpath import band, cli, cmloop, gmid, netlist, sizing, stage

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


# The common-mode loop's range

@pytest.mark.parametrize("order", [1, -1])
def test_loop_window_just_past_each_end(order):
    def failing(low, high):
        return set(sizing.loop_failures(dict([("tt", low), ("ss_hot", high)][::order])))

    assert (sizing.SHARE_MIN, sizing.SHARE_MAX) == (0.25, 0.9)
    assert failing(sizing.SHARE_MIN + 1e-3, sizing.SHARE_MAX - 1e-3) == set()
    assert failing(sizing.SHARE_MIN - 1e-3, 0.5) == {"tt"}
    assert failing(0.5, sizing.SHARE_MAX + 1e-3) == {"ss_hot"}
    assert failing(sizing.SHARE_MIN - 1e-3, sizing.SHARE_MAX + 1e-3) == {"tt", "ss_hot"}


def test_loop_shares_from_the_operating_point():
    def point(sense, tail):
        return {"devices": {"MA1": {"ids": sense}, "MAT": {"ids": tail}}}

    shares = sizing.loop_shares({"tt": point(12e-6, 24e-6), "ss_hot": point(6e-6, 24e-6)})
    assert shares == {"tt": pytest.approx(0.5), "ss_hot": pytest.approx(0.25)}


@pytest.mark.parametrize("devices, message", [
    ({"MAT": {"ids": 0.0}, "MA1": {"ids": 0.0}}, "common-mode loop's tail carries no current"),
    ({"MAT": {"ids": float("nan")}, "MA1": {"ids": 1e-6}}, "common-mode loop's tail carries no current"),
    ({"MAT": {"ids": 1e-6}}, "operating point has no MA1"),
    ({"MA1": {"ids": 1e-6}}, "operating point has no MAT")])
def test_loop_shares_need_both_sides_and_a_tail_current(devices, message):
    with pytest.raises(sizing.SizingError, match=f"^tt: the {message}$"):
        sizing.loop_shares({"tt": {"devices": devices}})


def test_garbled_share_fails_the_window():
    assert set(sizing.loop_failures({"tt": float("nan"), "ss_hot": 0.5})) == {"tt"}


def test_ras_steps():
    # first step: 0.8 of share per 1/um at both ends; 0.15 and 0.59 at 2 um sit 0.10 under and 0.31
    # inside, so 0.5 + (0.31 + 0.10) / 1.6 = 0.75625 /um, 1.3223 um
    assert sizing.next_ras([(2.0, 0.15, 0.59)]) == pytest.approx(1.32)
    # at most a doubling of 1/RAS in one round: 0.0 at 4 um would want 0.97 /um
    assert sizing.next_ras([(4.0, 0.0, 0.0)]) == pytest.approx(2.0)
    # secants in 1/RAS: 0.147 and 0.588 at 1.45 um, 0.26 and 0.838 at 1.1 um are 0.515 and 1.139 per /um,
    # so 0.90909 + (0.062 - 0.01) / 1.654 = 0.94053 /um, 1.0632 um
    assert sizing.next_ras([(1.45, 0.147, 0.588), (1.1, 0.26, 0.838)]) == pytest.approx(1.065)
    # a secant of the wrong sign falls back to the fixed slope: 0.3333 + (0.5 + 0.15) / (0.8 + 1.2), 1.519 um
    assert sizing.next_ras([(4.0, 0.12, 0.3), (3.0, 0.10, 0.4)]) == pytest.approx(1.52)
    # the length stays in range
    assert sizing.next_ras([(1.2, 0.0, 0.05)]) == pytest.approx(sizing.RAS_RANGE_UM[0])
    # on the 5 nm grid
    assert round(sizing.next_ras([(4.0, 0.123, 0.4)]) * 1000) % 5 == 0


@pytest.mark.parametrize("order", [1, -1])
def test_centred_just_past_each_guard(order):
    low, high = sizing.SHARE_MIN + sizing.SHARE_GUARD, sizing.SHARE_MAX - sizing.SHARE_GUARD
    assert sizing.SHARE_GUARD == 0.03
    assert sizing.centred(dict([("tt", low + 1e-3), ("ff_cold", high - 1e-3)][::order]))
    assert not sizing.centred(dict([("tt", low - 1e-3), ("ff_cold", 0.5)][::order]))
    assert not sizing.centred(dict([("tt", 0.5), ("ff_cold", high + 1e-3)][::order]))


def tt_only():
    design = band.load(DEFAULT)
    limits = sizing.read_limits(LIMITS)
    limits = {**limits, "corners": {"tt": limits["corners"]["tt"]},
              "rows": [row for row in limits["rows"] if row.get("corner", "tt") == "tt"]}
    return design, limits


def stable_pair(monkeypatch):
    """tt alone, two ranked candidates that differ in their switches, and a loop of 80 degrees."""
    design, limits = tt_only()
    first = sizing.reference_choice(design["devices"])
    ranked = [({**first, "sw_w_um": width}, {}) for width in (16, 20)]
    monkeypatch.setattr(sizing, "search", lambda model, design: (ranked, 2, {("tt", 1.5e9)}))
    monkeypatch.setattr(sizing, "cm_loops", lambda path, corners, folder, jobs=2: (
        {name: loop_entry(80.0) for name in corners}, 2 * len(corners)))
    return design, limits, ranked


def test_ras_steps_until_the_window_is_centred(monkeypatch, tmp_path):
    # the first round sits under the guard, so RAS is stepped once and the second round holds
    design, limits, ranked = stable_pair(monkeypatch)
    lengths = []
    shares = iter([0.2, 0.5])

    def forced(points):
        return {name: next(shares) for name in points}

    real = sizing.operating_points

    def recorded(design, devices, corners, folder):
        lengths.append(devices["RAS"]["l"])
        return real(design, devices, corners, folder)

    monkeypatch.setattr(sizing, "loop_shares", forced)
    monkeypatch.setattr(sizing, "operating_points", recorded)
    monkeypatch.setattr(sizing, "op_margins", lambda points: {})
    lines = []
    result = sizing.size(design, limits, sizing.parasitic_table("npath_gm"), tmp_path, layout_trial=False,
                         log=lines.append)
    start = design["devices"]["RAS"]["l"] * 1e6
    step = sizing.next_ras([(start, 0.2, 0.2)])
    assert [round(length * 1e6, 3) for length in lengths] == [round(start, 3), round(start, 3), step]
    assert result["candidates_verified"] == 1 and result["choice"] == {**ranked[0][0], "ras_l_um": step}
    assert result["devices"]["RAS"]["l"] == pytest.approx(step * 1e-6)
    assert result["loop_shares"] == {"tt": 0.5} and result["ngspice_runs"] == 3
    assert [line for line in lines if line.startswith("sizing: round ")] == [
        f"sizing: round 1: RAS {start:g} um, common-mode loop share tt 0.20",
        f"sizing: round 2: RAS {step:g} um, common-mode loop share tt 0.50"]


def test_no_round_inside_the_window_keeps_the_first_candidate(monkeypatch, tmp_path):
    design, limits, ranked = stable_pair(monkeypatch)
    monkeypatch.setattr(sizing, "loop_shares", lambda points: {name: 0.1 for name in points})
    monkeypatch.setattr(sizing, "op_margins", lambda points: {})
    result = sizing.size(design, limits, sizing.parasitic_table("npath_gm"), tmp_path, layout_trial=False,
                         log=lambda line: None)
    # RAS steps down to the end of its span on the first candidate (two rounds), the second candidate gets
    # the last round, and the first stands with its failure
    assert result["candidates_verified"] == 2 and result["ngspice_runs"] == 1 + sizing.VERIFY_ROUNDS
    assert result["choice"]["ras_l_um"] == sizing.RAS_RANGE_UM[0]
    assert result["choice"]["sw_w_um"] == 16 and result["loop_failures"] == {"tt": 0.1}


# The common-mode loop's stability

def loop_entry(margin, state="lo0_high"):
    return {"state": state, "cm_pm_deg": margin, "cm_ugf_mhz": 9.0, "cm_loop_db": 20.0}


def test_phase_margin_just_past_the_row_and_its_guard():
    guarded = sizing.CM_PM_MIN_DEG + sizing.CM_PM_GUARD_DEG
    assert sizing.CM_PM_MIN_DEG == 45 and 2 <= sizing.CM_PM_GUARD_DEG <= 10
    # under the sign-off row itself, with or without the guard
    assert set(sizing.cm_loop_failures({"ff_cold": loop_entry(44.9)})) == {"ff_cold"}
    assert set(sizing.cm_loop_failures({"ff_cold": loop_entry(44.9)}, limit=45)) == {"ff_cold"}
    # just under and just over the row with its guard
    assert set(sizing.cm_loop_failures({"tt": loop_entry(guarded + 0.1), "ff_cold": loop_entry(guarded - 0.1)})) \
        == {"ff_cold"}
    assert sizing.cm_loop_failures({"tt": loop_entry(guarded + 0.1), "ff_cold": loop_entry(guarded + 0.1)}) == {}


def test_phase_margin_missing_or_garbled_fails():
    assert set(sizing.cm_loop_failures({"tt": {"state": "lo0_high", "cm_ugf_mhz": 9.0}})) == {"tt"}
    assert set(sizing.cm_loop_failures({"tt": loop_entry(float("nan"))})) == {"tt"}
    assert set(sizing.cm_loop_failures({"tt": loop_entry("80")})) == {"tt"}


def test_loop_error_counts_as_failing(monkeypatch, tmp_path):
    def bench(netlist_path, header_path, folder):
        if Path(folder).name == "ss_hot":
            raise cmloop.LoopError("banks_open: no unity-gain crossing from 100 to 1e+10 Hz")
        return "lo0_high", loop_entry(80.0)

    monkeypatch.setattr(cmloop, "run", bench)
    corners = sizing.read_limits(LIMITS)["corners"]
    loops, runs = sizing.cm_loops(tmp_path / "npath_gm_wiring.spice", corners, tmp_path)
    assert loops["ss_hot"] == {"error": "banks_open: no unity-gain crossing from 100 to 1e+10 Hz"}
    assert loops["tt"] == loop_entry(80.0)
    assert sizing.cm_loop_failures(loops) == {"ss_hot": "banks_open: no unity-gain crossing from 100 to 1e+10 Hz"}
    # a corner without figures is the worst, and no deck ran
    assert sizing.cm_loop_worst(loops) == "ss_hot" and runs == 0


def test_missing_netlist_fails_the_loop(tmp_path):
    corners = {"tt": sizing.read_limits(LIMITS)["corners"]["tt"]}
    loops, runs = sizing.cm_loops(tmp_path / "none.spice", corners, tmp_path)
    assert "file not found" in loops["tt"]["error"] and runs == 0
    assert set(sizing.cm_loop_failures(loops)) == {"tt"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_margin_in_both_orders(order):
    loops = dict([("tt", loop_entry(85.3)), ("ff_cold", loop_entry(80.5))][::order])
    assert sizing.cm_loop_worst(loops) == "ff_cold"
    with pytest.raises(sizing.SizingError, match="no corner of the common-mode loop"):
        sizing.cm_loop_worst({})


def test_loop_check_through_ngspice(tmp_path):
    # the topology's cells at ff_cold, the corner with the least margin after extraction; RAS is the
    # length that holds their own loop in range, the topology's is that of the sized block
    design = band.load(DEFAULT)
    corners = {"ff_cold": sizing.read_limits(LIMITS)["corners"]["ff_cold"]}
    devices = {**design["devices"], "RAS": {**design["devices"]["RAS"], "l": 1.45e-6}}
    _, path = sizing.pre_layout_netlist(design, devices, tmp_path)
    loops, runs = sizing.cm_loops(path, corners, tmp_path / "cmloop")
    entry = loops["ff_cold"]
    assert runs == 2 and "error" not in entry, entry
    assert entry["state"] in cmloop.STATES and entry["cm_loop_db"] > 0 and entry["cm_ugf_mhz"] > 0
    assert sizing.cm_loop_failures(loops) == {}


def test_unstable_candidate_gives_way_and_the_result_carries_the_loop(monkeypatch, tmp_path):
    # two candidates at tt alone: the first is unstable, so the flow verifies and takes the second
    design, limits = tt_only()
    first = sizing.reference_choice(design["devices"])
    second = {**first, "sw_w_um": 24}
    monkeypatch.setattr(sizing, "search", lambda model, design: ([(first, {}), (second, {})], 2, {("tt", 1.5e9)}))
    netlists = []

    def loops(path, corners, folder, jobs=sizing.CM_JOBS):
        netlists.append(Path(path).read_text())
        margin = 44.9 if len(netlists) == 1 else 80.5
        return {name: loop_entry(margin) for name in corners}, 2 * len(corners)

    monkeypatch.setattr(sizing, "cm_loops", loops)
    monkeypatch.setattr(sizing, "loop_shares", lambda points: {name: 0.5 for name in points})
    monkeypatch.setattr(sizing, "op_margins", lambda points: {})
    result = sizing.size(design, limits, sizing.parasitic_table("npath_gm"), tmp_path, layout_trial=False,
                         log=lambda line: None)
    assert len(netlists) == 2 and "Rwiring_rb" in netlists[0]
    assert result["candidates_verified"] == 2 and result["choice"]["sw_w_um"] == 24
    assert result["cm_loop"] == {"tt": loop_entry(80.5)} and result["cm_loop_worst"] == "tt"
    assert result["cm_loop_failures"] == {} and result["cm_pm_min_deg"] == 45 + sizing.CM_PM_GUARD_DEG
    assert result["cmloop_runs"] == 4 and result["ngspice_runs"] == 3
    printed = sizing.summary(result)
    assert "cm loop tt       cm_pm_deg   80.5  cm_ugf_mhz    9.00  cm_loop_db  20.00  (lo0_high)" in printed
    assert "3 ngspice runs and 4 of the cmloop bench" in printed


def test_no_stable_candidate_keeps_the_first_and_prints_why(monkeypatch, tmp_path):
    design, limits = tt_only()
    first = sizing.reference_choice(design["devices"])
    second = {**first, "sw_w_um": 24}
    monkeypatch.setattr(sizing, "search", lambda model, design: ([(first, {}), (second, {})], 2, {("tt", 1.5e9)}))
    reason = "banks_open: no unity-gain crossing from 100 to 1e+10 Hz"
    monkeypatch.setattr(sizing, "cm_loops", lambda path, corners, folder, jobs=2: ({"tt": {"error": reason}}, 2))
    result = sizing.size(design, limits, sizing.parasitic_table("npath_gm"), tmp_path, layout_trial=False,
                         log=lambda line: None)
    assert result["candidates_verified"] == 2 and result["choice"]["sw_w_um"] == first["sw_w_um"]
    assert result["cm_loop_failures"] == {"tt": reason} and result["cmloop_runs"] == 4
    printed = sizing.summary(result)
    assert f"cm loop tt       no figures: {reason}" in printed and f"cm loop fails at tt: {reason}" in printed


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
    design = band.load(DEFAULT)
    assert design["wiring"]["bleed_vdd"] == pytest.approx(5.1)
    rec = netlist.record(design, str(DEFAULT))
    wired = netlist.schematic(rec, wiring=True)
    # the bleeds and their master share one source rail behind the wiring
    for name, drain, gate in (("M5", "OUTP", "gpp"), ("M6", "OUTN", "gpn"), ("MA3", "vbp", "vbp")):
        assert re.search(rf"^X{name} {drain} {gate} vddb VDD sg13_lv_pmos", wired, re.M), name
    assert re.search(r"^Rwiring_bleed VDD vddb 5.1$", wired, re.M)
    lvs = netlist.schematic(rec)
    assert "vddb" not in lvs and "Rwiring" not in lvs
    for name, drain, gate in (("M5", "OUTP", "gpp"), ("M6", "OUTN", "gpn"), ("MA3", "vbp", "vbp")):
        assert re.search(rf"^X{name} {drain} {gate} VDD VDD sg13_lv_pmos", lvs, re.M), name
    # left out, it is none, and the pre-layout netlist has no rail of its own
    path = tmp_path / "npath_gm.toml"
    path.write_text(DEFAULT.read_text().replace('bleed_vdd = "5.1 ohm"\n', ""))
    design = band.load(path)
    assert design["wiring"]["bleed_vdd"] == 0.0
    assert "vddb" not in netlist.schematic(netlist.record(design, str(path)), wiring=True)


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
