import math

import numpy as np
import pytest

from kranpath import equations as eq
from kranpath import loadcheck


def db(value):
    return 20 * np.log10(np.abs(value))


# The article's load check, Section II

def test_equation_1_gives_the_articles_r_n():
    # by hand: 16 sin^2(pi/4) = 8, 8 / (pi^2 - 8) = 4.2790, times 60 ohm
    assert eq.shunt_factor(4) == pytest.approx(8 / (math.pi ** 2 - 8), rel=1e-12)
    assert eq.r_n_ohm(10, 50, 0) == pytest.approx(256.74, abs=0.01)


@pytest.mark.parametrize("wrong", [0.5, 2.0])
def test_equation_1_off_by_two_is_caught(wrong):
    assert abs(eq.r_n_ohm(10, 50, 0) * wrong - 256.7) > 1


def test_equation_8_gives_the_articles_ratio():
    ratio = eq.z_n_ib_over_ob(10, 0, 256.7)
    assert ratio == pytest.approx(13.835, abs=1e-3)
    assert 20 * math.log10(ratio) == pytest.approx(22.8, abs=0.05)
    # the same numbers from the other sense of the ratio, (6) and (7)
    assert eq.h_n_ob_over_ib(10, 0, 256.7) == pytest.approx(1 / ratio)


def test_equation_8_needs_a_resistance():
    with pytest.raises(eq.EquationError, match="R_SW or R_L"):
        eq.z_n_ib_over_ob(0, 0, 256.7)


def test_rlc_form_peaks_at_f_lo():
    c_n = eq.c_n_f(10e-12)
    l_n = eq.l_n_h(1.96e9, c_n)
    z = eq.z_n_ohm(np.array([1.9e9, 1.96e9, 2.02e9]), 10, 0, 256.7, l_n, c_n)
    assert abs(z[1]) == pytest.approx(276.7, rel=1e-9)
    assert abs(z[0]) < abs(z[1]) and abs(z[2]) < abs(z[1])
    assert eq.c_n_f(1.0) == pytest.approx(math.pi ** 2 / 4)


def test_figure_4b_in_band_is_equation_10():
    rows = loadcheck.figure_4b()
    on = rows["on"]
    # by hand: Q_L omega L_L = 10 * 2 pi 1.96 GHz * 9.1 nH = 1120.7 ohm, parallel to 276.7 ohm
    tank = 10 * 2 * math.pi * 1.96e9 * 9.1e-9
    assert abs(on["rx_ohm"]) == pytest.approx(276.7 * tank / (276.7 + tank), rel=0.01)
    assert abs(rows["off"]["rx_ohm"]) == pytest.approx(tank, rel=0.01)


def test_figure_4b_filter_on_beats_filter_off():
    rows = loadcheck.figure_4b()
    # by hand, filter off: a tank of Q 10 detuned 80 MHz below 1.96 GHz, 1 / |1 + j 2 Q df / f|
    detuned = 1 / abs(1 + 2j * 10 * (1.88e9 / 1.96e9 - 1.96e9 / 1.88e9) / 2)
    assert rows["off"]["difference_db"] == pytest.approx(-db(detuned), abs=0.3)
    assert rows["on"]["difference_db"] > rows["off"]["difference_db"] + 10


# Section III.A and III.B

def test_equation_13_is_the_match():
    assert eq.z_i_large_load_ohm(1e9, 0.012, 0.008, 0.0) == pytest.approx(50.0)
    assert eq.s11_db(50.0) == -np.inf


def test_equation_12_by_hand():
    # 1 GHz, g_m sum 20 mS, R_F 300 ohm, Z_L,A 1 kohm, 200 fF
    core = (1 + 300 / 1000) / (0.02 + 1 / 1000)
    shunt = 1 / (2j * math.pi * 1e9 * 200e-15)
    expected = core * shunt / (core + shunt)
    assert eq.z_i_ohm(1e9, 0.012, 0.008, 300, 1000, 200e-15) == pytest.approx(expected)


def test_equations_14_and_15_agree_at_the_match():
    assert eq.a_v_a(0.012, 0.008, 300, 1e12).real == pytest.approx(eq.a_v_a_matched(300, 50), rel=1e-6)
    assert eq.a_v_a_matched(300, 50) == pytest.approx(-5.0)


def test_equation_17_large_feedback_limit():
    full = eq.noise_factor(2.0, 50, 0.012, 0.008, 1e6)
    assert full == pytest.approx(eq.noise_factor_large_feedback(2.0, 50, 1e6), rel=1e-3)


def test_equation_19_doubles_the_bank():
    z_n = 100 + 0j
    assert eq.a_v_fs_differential(0.01, z_n, np.inf) == pytest.approx(-2.0)
    assert eq.a_v_fs(0.01, 200) == pytest.approx(-2.0)


# The harmonic-sum bank

def test_harmonic_sum_is_the_articles_r_n_in_band():
    # by hand: with no node capacitance R_D || (R_SW + R_N) = R_D (R_SW + a R_D) / (R_D + R_SW), a = 8 / pi^2
    a = 8 / math.pi ** 2
    for r_sw in (0.0, 10.0, 40.0):
        expected = 1000 * (r_sw + a * 1000) / (1000 + r_sw)
        assert abs(eq.bank_load_ohm(1.5e9, 1.5e9, 1000, r_sw, 8e-12)) == pytest.approx(expected, rel=1e-6)


def test_staircase_weights_sum_to_one():
    k = 1 + 4 * np.arange(-200000, 200001)
    assert np.sum(np.abs(eq.switching_coefficients(k)) ** 2) == pytest.approx(1.0, abs=1e-5)
    assert abs(eq.switching_coefficients([1])[0]) ** 2 == pytest.approx(8 / math.pi ** 2)


@pytest.mark.parametrize("f_lo", [1.5e9, 0.4e9])
def test_harmonic_sum_against_rlc_at_f_lo(f_lo):
    for c_c in (math.inf, 4e-12):
        hs = eq.bank_load_ohm(f_lo, f_lo, 1000, 10, 8e-12, c_c_f=c_c)
        rlc = eq.rlc_load_ohm(f_lo, f_lo, 1000, 10, 8e-12, c_c_f=c_c)
        assert abs(db(hs) - db(rlc)) <= 0.1


# Listed miss: the article's tank detunes as f/f_LO - f_LO/f, the harmonic
# sum's envelope as 2 (f - f_LO) / f_LO, so the two part at + 80 MHz
@pytest.mark.xfail(strict=True, reason="harmonic sum and RLC form 0.21 dB apart at 1.5 GHz + 80 MHz, 0.73 dB at 0.4 GHz")
@pytest.mark.parametrize("f_lo", [1.5e9, 0.4e9])
def test_harmonic_sum_against_rlc_at_the_blocker(f_lo):
    f = f_lo + 80e6
    hs = eq.bank_load_ohm(f, f_lo, 1000, 10, 8e-12)
    rlc = eq.rlc_load_ohm(f, f_lo, 1000, 10, 8e-12)
    assert abs(db(hs) - db(rlc)) <= 0.1


@pytest.mark.parametrize("f_lo", [1.5e9, 0.4e9])
def test_both_forms_against_the_exact_resistive_bank(f_lo):
    offsets = np.array([0, -5e6, 2.5e6, 7.5e6])
    exact = eq.resistive_bank_ohm(f_lo + offsets, f_lo, 1000, 10, 8e-12)
    for form in (eq.bank_load_ohm, eq.rlc_load_ohm):
        z = form(f_lo + offsets, f_lo, 1000, 10, 8e-12)
        assert np.max(np.abs(db(z) - db(exact))) <= 0.25


def test_exact_resistive_bank_by_hand():
    # a very large capacitor holds still over a phase: the in-band value of the staircase
    a = 8 / math.pi ** 2
    z = eq.resistive_bank_ohm(1e9, 1e9, 1000, 0.0, 1e-6)
    assert abs(z) == pytest.approx(a * 1000, rel=1e-3)


def test_node_capacitance_is_a_loss_not_a_capacitor():
    # design review O1: 1.5 GHz, R_D 1 kohm, C_B 3 pF, C_node 145 fF; 544 ohm from the RLC
    # form with C_node as a capacitor, about 407 ohm from the harmonic sum
    rlc = abs(eq.rlc_load_ohm(1.5e9, 1.5e9, 1000, 0.0, 3e-12, c_node_f=145e-15))
    hs = abs(eq.bank_load_ohm(1.5e9, 1.5e9, 1000, 20.0, 3e-12, c_out_f=145e-15))
    assert rlc == pytest.approx(544, abs=2)
    assert hs == pytest.approx(407, abs=3)


def test_coupling_capacitor_costs_selectivity():
    # design review R1: a series C_C adds reactance of the same sign as the bank's out of band
    without = eq.selectivity_db(eq.bank_load_ohm, 0.4e9, 80e6, r_d_ohm=1000, r_sw_ohm=20, c_b_f=8e-12)
    with_cc = eq.selectivity_db(eq.bank_load_ohm, 0.4e9, 80e6, r_d_ohm=1000, r_sw_ohm=20, c_b_f=8e-12,
                                c_c_f=4e-12)
    assert with_cc < without - 1


def test_harmonic_count_converges():
    args = dict(c_c_f=4e-12, c_out_f=100e-15, c_bank_f=50e-15)
    coarse = eq.bank_load_ohm(1.5e9, 1.5e9, 1000, 10, 8e-12, harmonics=1001, **args)
    fine = eq.bank_load_ohm(1.5e9, 1.5e9, 1000, 10, 8e-12, harmonics=20001, **args)
    assert abs(coarse - fine) / abs(fine) < 1e-4


@pytest.mark.parametrize("keyword, value, message", [
    ("r_sw_ohm", -1.0, "r_sw_ohm"),
    ("c_b_f", 0.0, "c_b_f"),
    ("c_c_f", float("nan"), "c_c_f"),
    ("r_d_ohm", "1k", "r_d_ohm"),
])
def test_bad_inputs_fail(keyword, value, message):
    args = dict(r_d_ohm=1000, r_sw_ohm=10, c_b_f=8e-12)
    args[keyword] = value
    with pytest.raises(eq.EquationError, match=message):
        eq.bank_load_ohm(1.5e9, 1.5e9, **args)


def test_node_capacitance_needs_switch_resistance():
    with pytest.raises(eq.EquationError, match="R_SW above 0"):
        eq.bank_load_ohm(1.5e9, 1.5e9, 1000, 0.0, 8e-12, c_out_f=100e-15)


def test_phase_count_is_checked():
    with pytest.raises(eq.EquationError, match="phases"):
        eq.shunt_factor(1)


# The switched bank

@pytest.mark.parametrize("f_lo", [1.5e9, 0.4e9])
def test_switched_bank_is_the_exact_resistive_bank(f_lo):
    # near-zero node capacitance and a near-short C_C leave only resistors ahead of the switches
    f = f_lo + np.array([0, -5e6, 7.5e6, 80e6])
    exact = eq.resistive_bank_ohm(f, f_lo, 1000, 10, 8e-12)
    switched = eq.bank_load_switched_ohm(f, f_lo, 1000, 10, 8e-12, 1e-6, 1e-18, 1e-18)
    assert np.max(np.abs(db(switched) - db(exact))) <= 0.01


def test_switched_bank_agrees_with_the_harmonic_sum_in_band():
    # 1.5 GHz, a node with capacitance on both sides of C_C: in band the two agree closely
    args = dict(c_c_f=4e-12, c_out_f=150e-15, c_bank_f=54e-15, r_x_ohm=20e3)
    hs = eq.bank_load_ohm(1.5e9, 1.5e9, 1000, 37.8, 8e-12, **args)
    switched = eq.bank_load_switched_ohm(1.5e9, 1.5e9, 1000, 37.8, 8e-12, **args)
    assert abs(db(hs) - db(switched)) <= 0.1


@pytest.mark.parametrize("gap", [0.01, 0.03])
def test_gaps_cost_the_node_capacitance_less(gap):
    args = dict(c_c_f=4e-12, c_out_f=150e-15, c_bank_f=54e-15)
    closed = eq.bank_load_switched_ohm(1.5e9, 1.5e9, 1000, 37.8, 8e-12, **args)
    gapped = eq.bank_load_switched_ohm(1.5e9, 1.5e9, 1000, 37.8, 8e-12, gap_fraction=gap, **args)
    assert abs(gapped) > abs(closed)


@pytest.mark.parametrize("gap", [-0.01, 0.25, float("nan")])
def test_gap_out_of_range_fails(gap):
    with pytest.raises(eq.EquationError, match="gap_fraction"):
        eq.bank_load_switched_ohm(1.5e9, 1.5e9, 1000, 37.8, 8e-12, 4e-12, 150e-15, 54e-15, gap_fraction=gap)


def test_switched_bank_needs_node_capacitance():
    with pytest.raises(eq.EquationError, match="c_out_f"):
        eq.bank_load_switched_ohm(1.5e9, 1.5e9, 1000, 37.8, 8e-12, 4e-12, 0.0, 54e-15)

