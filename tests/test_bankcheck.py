import math

import pytest

from kranpath import bankcheck, measure, opcheck, spice

SWITCH = {"gds": 1 / 40.0, "cdd": 4e-15, "cgdol": 8e-15, "cjd": 3e-15}
OFF = {"gds": 1e-11, "cdd": 0.0, "cgdol": 8e-15, "cjd": 3e-15}


def op_output(switches):
    return "\n".join(f"@n.xsa{index}.nsg13_lv_nmos[{name}] = {value:.6e}"
                     for index, values in switches.items() for name, value in values.items())


def test_cmim_side_by_hand():
    # 1.5 fF/um2 and 40 aF/um of perimeter: a 51.585 um square is 4.000 pF
    side = bankcheck.cmim_side_um(4e-12)
    assert side == pytest.approx(51.585, abs=0.005)
    assert bankcheck.cmim_f(side) == pytest.approx(1.5e-15 * side ** 2 + 160e-18 * side)
    assert bankcheck.cmim_f(side) == pytest.approx(4e-12, rel=2e-4)


def test_switches_read_from_the_operating_point():
    switches = bankcheck.read_switches(op_output({0: SWITCH, 1: OFF, 2: OFF, 3: OFF}))
    inputs = bankcheck.model_inputs(switches)
    assert inputs["r_sw_ohm"] == pytest.approx(40.0)
    assert inputs["c_bank_f"] == pytest.approx(15e-15 + 3 * 11e-15)


def test_missing_switch_quantity_fails():
    text = op_output({0: SWITCH, 1: OFF, 2: OFF, 3: {key: OFF[key] for key in ("gds", "cdd", "cgdol")}})
    with pytest.raises(bankcheck.BankError, match="xsa3: no cjd"):
        bankcheck.read_switches(text)


def test_garbled_value_fails():
    text = op_output({0: SWITCH, 1: OFF, 2: OFF, 3: OFF}).replace("8.000000e-15", "8.0e-1x", 1)
    with pytest.raises(bankcheck.BankError, match="cannot read"):
        bankcheck.read_switches(text)


def test_switch_that_is_not_on_fails():
    switches = {0: dict(SWITCH, gds=0.0), 1: OFF, 2: OFF, 3: OFF}
    with pytest.raises(bankcheck.BankError, match="xs0 is on"):
        bankcheck.model_inputs(switches)


@pytest.mark.parametrize("model_db, within", [(-9.0 - 0.999, True), (-9.0 - 1.001, False), (-9.0 + 1.001, False)])
def test_limit_just_either_side(model_db, within):
    rows = bankcheck.compare({"gain_db": -9.0, "blocker_db": -22.0}, {"gain_db": model_db, "blocker_db": -22.0})
    assert rows[0][4] is within and rows[1][4] is True


@pytest.mark.parametrize("figures", [{"gain_db": -9.0}, {"gain_db": -9.0, "blocker_db": math.nan}])
def test_missing_or_non_finite_figure_fails(figures):
    with pytest.raises(bankcheck.BankError):
        bankcheck.compare(figures, {"gain_db": -9.0, "blocker_db": -22.0})


@pytest.mark.parametrize("first, second", [(13.2, 13.6), (13.6, 13.2)])
def test_selectivity_peak_in_either_order(first, second):
    results = [{"switch_w_um": 8, "model": {"sel_db": first}}, {"switch_w_um": 16, "model": {"sel_db": second}}]
    width, value = bankcheck.peak_width(results, "model")
    assert width == (8 if first > second else 16)
    assert value == max(first, second)


def test_selectivity_peak_tie_goes_to_the_narrower_switch():
    results = [{"switch_w_um": 16, "model": {"sel_db": 13.0}}, {"switch_w_um": 8, "model": {"sel_db": 13.0}}]
    assert bankcheck.peak_width(results, "model")[0] == 8


def test_unknown_lo_fails():
    with pytest.raises(bankcheck.BankError, match="no LO of kind"):
        bankcheck.deck("transient", 1.5e9, 16, {"process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2},
                       "square")


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bankcheck.transient_figures(tmp_path)


# Transients of one bank, a few seconds of ngspice each

def run(tmp_path, f_lo, width, lo_kind, form="harmonic_sum"):
    result = bankcheck.run_point(f_lo, width, tmp_path / "bank", lo_kind)
    return bankcheck.compare(result["transient"], result[form])


@pytest.mark.parametrize("f_lo", [1.5e9, 0.4e9])
def test_model_against_transient_with_the_ideal_lo(tmp_path, f_lo):
    for name, transient, model, difference, within in run(tmp_path, f_lo, 16, "pulse"):
        assert within, f"{name}: transient {transient:.2f} dB, model {model:.2f} dB"


def test_model_against_transient_with_the_bench_lo(tmp_path):
    for name, transient, model, difference, within in run(tmp_path, 1.5e9, 16, "bench"):
        assert within, f"{name}: transient {transient:.2f} dB, model {model:.2f} dB"


def test_switched_model_against_transient_with_the_bench_lo(tmp_path):
    for name, transient, model, difference, within in run(tmp_path, 0.4e9, 8, "bench", "switched"):
        assert abs(difference) <= 0.5, f"{name}: transient {transient:.2f} dB, switched model {model:.2f} dB"


def test_unknown_model_fails():
    with pytest.raises(bankcheck.BankError, match="no bank model"):
        bankcheck.model(1.5e9, {"r_sw_ohm": 40.0, "c_bank_f": 50e-15}, "rlc")


# Listed miss: the bench LO's gaps between phases leave the switch node
# floating for 11% of each period, which the harmonic sum does not have
@pytest.mark.xfail(strict=True, reason="bench LO, 0.4 GHz, 8 um: blocker -15.97 dB in the transient, -17.35 dB in the model")
def test_model_against_transient_with_the_bench_lo_narrow_switch(tmp_path):
    for name, transient, model, difference, within in run(tmp_path, 0.4e9, 8, "bench"):
        assert within, f"{name}: transient {transient:.2f} dB, model {model:.2f} dB"


def test_switch_resistance_against_a_dc_run(tmp_path):
    # second simulation: the on switch with 10 mV across it, R = V / I
    corner = opcheck.corners()["tt"]
    output = spice.run(bankcheck.deck("operating point", 1.5e9, 16, corner), tmp_path / "op", name="op.sp")
    r_sw = bankcheck.model_inputs(bankcheck.read_switches(output))["r_sw_ohm"]
    deck = (f"* switch on-resistance\n{spice.corner_header(corner)}"
            "xs d g 0 0 sg13_lv_nmos w=16u l=0.13u ng=2\nvd d 0 0.01\nvg g 0 {vdd}\n"
            ".control\nop\nprint -i(vd)\n.endc\n.end\n")
    current = float(spice.run(deck, tmp_path / "dc", name="dc.sp").split("-i(vd) =")[1].split()[0])
    assert r_sw == pytest.approx(0.01 / current, rel=0.03)
