import math
from pathlib import Path

import numpy as np
import pytest

from kranpath import equations, preamp

CASES = Path(__file__).resolve().parent / "cases" / "preamp"
OP_TT = (CASES / "op_tt.txt").read_text()
NAMES = preamp.deck_prints([preamp.cell(preamp.SIZES)])
FREQUENCIES = (0.7e9, 1.1e9)


# The comparison

def test_comparison_just_inside_and_just_past_the_limit():
    inside = preamp.compare(FREQUENCIES, [-10.0, -12.0], [-11.99, -10.01])
    assert inside["within"]
    past = preamp.compare(FREQUENCIES, [-10.0, -12.0], [-12.01, -10.01])
    assert not past["within"]
    assert past["worst"] == (0.7e9, pytest.approx(-2.01))


@pytest.mark.parametrize("predicted, worst", [
    ([41.0, 37.5], (1.1e9, -2.5)),
    ([37.5, 41.0], (0.7e9, -2.5)),
    ([42.5, 39.0], (0.7e9, 2.5)),
    ([39.0, 42.5], (1.1e9, 2.5)),
])
def test_comparison_picks_the_largest_difference_in_either_order(predicted, worst):
    result = preamp.compare(FREQUENCIES, [40.0, 40.0], predicted)
    assert result["worst"] == (worst[0], pytest.approx(worst[1]))
    assert not result["within"]


def test_comparison_refuses_a_missing_or_non_finite_value():
    with pytest.raises(preamp.PreampError, match="one simulated and one predicted value"):
        preamp.compare(FREQUENCIES, [40.0], [40.0, 41.0])
    with pytest.raises(preamp.PreampError, match="at 1.1 GHz .* not both finite"):
        preamp.compare(FREQUENCIES, [40.0, 40.0], [40.0, -math.inf])


# ngspice output

def test_operating_point_case_reads():
    point = preamp.operating_point(preamp.read_values(OP_TT, NAMES))
    assert point["M1N"]["gm"] + point["M1P"]["gm"] == pytest.approx(20.065e-3, rel=1e-4)
    assert point["r_f"] == pytest.approx(299.911)
    # C_gs + C_gb + C_gd of both devices is PSP's cgg plus both overlaps
    gate = sum(point[name][key] for name in preamp.MOS for key in ("c_gs", "c_gb", "c_gd"))
    assert gate == pytest.approx(1.578409e-14 + 1.901092e-14 + 1.790072e-14
                                 + 3.206033e-14 + 3.454920e-14 + 3.178901e-14, rel=1e-5)


def test_missing_operating_point_line_fails():
    text = "\n".join(line for line in OP_TT.splitlines() if "[gds]" not in line or "m1p" not in line)
    with pytest.raises(preamp.PreampError, match=r"no @n.xm1p.nsg13_lv_pmos\[gds\] in the ngspice output"):
        preamp.read_values(text, NAMES)


@pytest.mark.parametrize("line, message", [
    ("@n.xm1n.nsg13_lv_nmos[gm] = 1.03e-02x", r"cannot read '1.03e-02x' as the value of @n.xm1n"),
    ("@n.xm1n.nsg13_lv_nmos[gm] =", r"cannot read the operating-point line"),
    ("@n.xm1n.nsg13_lv_nmos[gm] = nan", r"is not finite"),
])
def test_garbled_operating_point_line_fails(line, message):
    text = OP_TT.replace("@n.xm1n.nsg13_lv_nmos[gm] = 1.038367e-02", line)
    with pytest.raises(preamp.PreampError, match=message):
        preamp.read_values(text, NAMES)


def test_negative_transconductance_fails():
    text = OP_TT.replace("[gm] = 9.680951e-03", "[gm] = -9.680951e-03")
    with pytest.raises(preamp.PreampError, match="M1P: gm reads"):
        preamp.operating_point(preamp.read_values(text, NAMES))


def test_ac_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(preamp.PreampError, match="file not found"):
        preamp.read_ac(tmp_path / preamp.DATA_FILE)
    path = tmp_path / preamp.DATA_FILE
    header = "frequency " + " ".join(preamp.AC_COLUMNS)
    path.write_text(f"{header}\n7e8 65 8 -3.4 1 0.1 0.06\n7.5e8 65 8 -3.4 1 0.1\n")
    with pytest.raises(preamp.PreampError, match="line 3: cannot parse, 6 fields for 7 columns"):
        preamp.read_ac(path)


# Sizing steps

@pytest.mark.parametrize("ratios, trips", [
    ((1.5, 2.0, 2.5), (0.58, 0.61, 0.63)),
    ((2.5, 2.0, 1.5), (0.63, 0.61, 0.58)),
])
def test_trip_point_crossing_in_either_order(ratios, trips):
    assert preamp.crossing(ratios, trips, 0.6) == pytest.approx(1.5 + 0.5 * 2 / 3)


def test_trip_point_out_of_reach_fails():
    with pytest.raises(preamp.PreampError, match="never at 0.600 V"):
        preamp.crossing((1.5, 2.0), (0.61, 0.62), 0.6)


def test_resistor_length_is_linear_in_the_readings():
    assert preamp.resistor_length((1.0, 4.0), (160.0, 550.0), 300.0) == pytest.approx(2.08)
    with pytest.raises(preamp.PreampError, match="below the rppd's head resistance"):
        preamp.resistor_length((1.0, 4.0), (160.0, 550.0), 20.0)


def test_width_goes_into_fingers_on_the_grid():
    assert preamp.mos(41.6) == {"w_um": 41.6, "l_um": 0.13, "ng": 8}
    assert preamp.mos(2.0) == {"w_um": 2.0, "l_um": 0.13, "ng": 1}
    with pytest.raises(preamp.PreampError, match="not a positive number"):
        preamp.mos(-1.0)


# Equations against hand calculations

def test_equation_12_with_a_finite_load():
    # (1 + 300/600) / (20 mS + 1/600) = 900/13 ohm, S11 = (250/13) / (1550/13) = 5/31
    with np.errstate(divide="ignore", invalid="ignore"):
        z = equations.z_i_ohm(1e9, 12e-3, 8e-3, 300.0, 600.0, 0.0)
    assert z == pytest.approx(900 / 13)
    assert equations.s11_db(z) == pytest.approx(20 * math.log10(5 / 31))

    # the same with 500 ohm of C_P,I reactance at 1 GHz alongside
    c = 1 / (2 * math.pi * 1e9 * 500)
    assert equations.z_i_ohm(1e9, 12e-3, 8e-3, 300.0, 600.0, c) == pytest.approx(1 / (13 / 900 + 1j / 500))


def test_equation_14_with_a_finite_load():
    # (1 - 300 * 20 mS) / (1 + 300/600)
    assert equations.a_v_a(12e-3, 8e-3, 300.0, 600.0) == pytest.approx(-10 / 3)


# The bench at tt with the stored sizes

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("preamp")
    result = preamp.run(folder, command="tests/test_preamp.py")
    result["deck"] = (folder / "preamp.sp").read_text()
    result["table"] = preamp.comparison(result["ac"], result["prediction"])
    return result


def test_deck_says_it_is_generated(bench):
    lines = bench["deck"].splitlines()
    assert lines[0].startswith("* pre-amplifier input impedance at tt")
    assert lines[1] == "* Generated by kranpath.preamp (tests/test_preamp.py); do not edit."
    assert "XM1N a i 0 0 sg13_lv_nmos w=41.6u l=0.13u ng=8" in lines
    assert "XRF a i 0 rppd w=2u l=2.05u b=0" in lines


def test_stored_sizes_meet_the_match_and_the_trip_point(bench):
    point = bench["point"]
    gm = point["M1N"]["gm"] + point["M1P"]["gm"]
    assert abs(gm / preamp.GM_TARGET_S - 1) <= preamp.GM_TOLERANCE
    assert point["v_i"] == pytest.approx(bench["vdd"] / 2, abs=0.01)
    assert point["r_f"] == pytest.approx(preamp.RF_TARGET_OHM, rel=0.01)


def test_gain_of_equation_14_against_the_ac_run(bench):
    # a check of g_m, r_o and R_F: a factor of 2 or a sign would show
    predicted, simulated = preamp.gain_check(bench)
    assert abs(predicted) == pytest.approx(abs(simulated), rel=0.05)
    assert abs(math.degrees(np.angle(predicted / simulated))) < 10


def test_two_node_model_of_the_operating_point_against_the_ac_run(bench):
    index = preamp.at_frequencies(bench["ac"], [1.1e9])[0]
    z = preamp.two_node_z_in(1.1e9, bench["point"], bench["load_f"])
    assert z == pytest.approx(bench["ac"]["z_in"][index], rel=0.01)


def test_s11_from_z_in_against_the_port_wave(bench):
    index = preamp.at_frequencies(bench["ac"], [1.1e9])[0]
    from_z = equations.s11_db(bench["ac"]["z_in"][index])
    from_port = 20 * math.log10(abs(bench["ac"]["port_s11"][index]))
    assert from_z == pytest.approx(from_port, abs=0.05)


def test_equation_12_plain_within_the_limit(bench):
    entry = bench["table"][("plain", "12")]
    assert entry["magnitude"]["within"], entry["magnitude"]
    assert entry["s11_check"]["within"], entry["s11_check"]


def test_equation_12_miller_magnitude_within_the_limit(bench):
    entry = bench["table"][("miller", "12")]
    assert entry["magnitude"]["within"], entry["magnitude"]


@pytest.mark.xfail(strict=True, reason="listed miss: with C_gd times 1 - A_V,A of (14), (12) puts S11 2.23 dB "
                   "and 2.45 dB below the .ac at 1.3 and 1.5 GHz, because (12) and (14) leave out the drain-side "
                   "capacitance at A and C_dg")
def test_equation_12_miller_s11_within_the_limit(bench):
    entry = bench["table"][("miller", "12")]
    assert entry["s11_check"]["within"], entry["s11_check"]


@pytest.mark.xfail(strict=True, reason="listed miss: Z_L,A is 554 ohm at 1.1 GHz, under twice R_F, so the "
                   "large-load form (13) is 2.4 to 3.7 dB low on |Z_in| and 10 to 19 dB low on S11")
@pytest.mark.parametrize("variant", ["miller", "plain"])
def test_equation_13_within_the_limit(bench, variant):
    entry = bench["table"][(variant, "13")]
    assert entry["magnitude"]["within"] and entry["s11_check"]["within"], entry


def test_unknown_corner_fails(capsys):
    assert preamp.main(["unused", "--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err
