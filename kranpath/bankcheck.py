"""The two bank models against a transient of one bank alone.

A resistor source drives a node with C_node, and through C_C one
single-ended four-phase bank of kit switches and cmim capacitors. An
operating point with phase 0 on gives the models their switch resistance
and bank-side capacitance; a transient with the twotone bench's tones and
an LO gives |v(out)/v(source)| at f_LO and at the blocker, which is
|Z_L| / R_D. The harmonic sum is held to LIMIT_DB; the switched model is
printed beside it.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import equations, measure, netlist, opcheck, runtime, spice

R_D_OHM = 1e3
C_NODE_F = 150e-15
C_C_F = 4e-12
C_B_F = 8e-12
R_X_OHM = 20e3
BLOCKER_HZ = 80e6
TONE_OFFSETS_HZ = (-5e6, 2.5e6, 7.5e6)
POINTS_HZ = (1.5e9, 0.4e9)
SWITCH_WIDTHS_UM = (4, 8, 12, 16, 24, 32, 48)
CHECK_WIDTH_UM = 16
SWITCH_FINGERS = 2
LIMIT_DB = 1.0
CORNER = "tt"

# bench: the twotone bench's raised-cosine LO with its gaps; pulse: the
# plan's ideal LO, 20 ps edges and 50% crossings a quarter period apart
LO_KINDS = ("bench", "pulse")
PULSE_EDGE = "20p"

# The switched model's time with no switch on between phases, as a
# fraction of the period: the gap between 50% crossings of the LO
LO_GAP = {"bench": netlist.lo_timing()["gap"], "pulse": 0.0}
MODEL_FORMS = ("harmonic sum", "switched")

SETTLE_S = 600e-9
WINDOW_S = 400e-9
LOOKBACK_S = 100e-9
STEP_S = 10e-12
TMAX = "10p"

# cap_cmim: area and perimeter terms of cmim_core at the typical corner
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_GRID_UM = 0.005

OP_QUANTITIES = ("gds", "cdd", "cgdol", "cjd")
OP_LINE = re.compile(r"^@n\.xsa(\d)\.nsg13_lv_nmos\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)
FIGURES = ("gain_db", "blocker_db")


class BankError(Exception):
    pass


def cmim_side_um(capacitance_f):
    """Side of the square cmim that comes closest to a capacitance, on the grid."""
    if not (math.isfinite(capacitance_f) and capacitance_f > 0):
        raise BankError(f"capacitance {capacitance_f!r} is not a positive number")
    a, b = CMIM_AREA_F_PER_UM2, 4 * CMIM_PERIMETER_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * capacitance_f)) / (2 * a)
    return round(side / CMIM_GRID_UM) * CMIM_GRID_UM


def cmim_f(side_um):
    return CMIM_AREA_F_PER_UM2 * side_um ** 2 + CMIM_PERIMETER_F_PER_UM * 4 * side_um


def deck(mode, flo_hz, switch_w_um, corner, lo_kind="bench"):
    if lo_kind not in LO_KINDS:
        raise BankError(f"no LO of kind {lo_kind!r}; kinds are {', '.join(LO_KINDS)}")
    tones = [netlist.offset(value) for value in TONE_OFFSETS_HZ]
    return netlist.environment().get_template("bank.sp.j2").render(
        mode=mode,
        lo_kind=lo_kind,
        pulse_edge=PULSE_EDGE,
        header=spice.corner_header(corner).rstrip("\n"),
        flo=f"{flo_hz:.9g}",
        flo_ghz=f"{flo_hz / 1e9:g}",
        switch_w=f"{switch_w_um:g}",
        switch_fingers=SWITCH_FINGERS,
        tones=tones,
        blocker=netlist.offset(BLOCKER_HZ),
        r_d=netlist.spice_number(R_D_OHM),
        c_node=netlist.spice_number(C_NODE_F),
        c_c_side=f"{cmim_side_um(C_C_F):g}",
        c_b_side=f"{cmim_side_um(C_B_F):g}",
        r_x=netlist.spice_number(R_X_OHM),
        op_quantities=OP_QUANTITIES,
        lo=netlist.lo_deck(netlist.lo_timing()),
        tstop=netlist.spice_number(SETTLE_S + WINDOW_S + LOOKBACK_S),
        window=netlist.spice_number(WINDOW_S),
        lookback=netlist.spice_number(LOOKBACK_S),
        step=netlist.spice_number(STEP_S),
        tmax=TMAX,
    )


def read_switches(output):
    """Per switch, the operating-point quantities that the deck prints."""
    switches = {}
    for index, name, value in OP_LINE.findall(output):
        try:
            switches.setdefault(int(index), {})[name] = float(value)
        except ValueError:
            raise BankError(f"xs{index} {name}: cannot read {value!r}") from None
    for index in range(4):
        missing = [name for name in OP_QUANTITIES if name not in switches.get(index, {})]
        if missing:
            raise BankError(f"switch xsa{index}: no {', '.join(missing)} in the operating point")
    return switches


def model_inputs(switches):
    """R_SW of the switch that is on, and the capacitance that the four switches put on the bank side."""
    gds = switches[0]["gds"]
    if not (math.isfinite(gds) and gds > 0):
        raise BankError(f"switch xs0 is on but its g_ds is {gds!r}")
    for index, values in switches.items():
        for name in ("cdd", "cgdol", "cjd"):
            if not (math.isfinite(values[name]) and values[name] >= 0):
                raise BankError(f"switch xs{index}: {name} = {values[name]!r} is not a capacitance")
    c_bank = sum(values["cdd"] + values["cgdol"] + values["cjd"] for values in switches.values())
    return {"r_sw_ohm": 1 / gds, "c_bank_f": c_bank}


def model(flo_hz, inputs, form="harmonic sum", gap_fraction=0.0, c_node_f=C_NODE_F):
    """|Z_L| / R_D in dB from a bank model, read like the transient.

    gain_db is the quadratic fit of 1/|H|^2 at the three in-band tones, as
    the bench takes it, and gain_at_lo_db the model's own value at f_LO.
    """
    if form not in MODEL_FORMS:
        raise BankError(f"no bank model {form!r}; forms are {', '.join(MODEL_FORMS)}")
    frequencies = [flo_hz + offset for offset in TONE_OFFSETS_HZ] + [flo_hz + BLOCKER_HZ, flo_hz]
    common = dict(r_d_ohm=R_D_OHM, r_sw_ohm=inputs["r_sw_ohm"], c_b_f=cmim_f(cmim_side_um(C_B_F)),
                  c_c_f=cmim_f(cmim_side_um(C_C_F)), c_out_f=c_node_f, c_bank_f=inputs["c_bank_f"], r_x_ohm=R_X_OHM)
    if form == "harmonic sum":
        z = equations.bank_load_ohm(frequencies, flo_hz, **common)
    else:
        z = equations.bank_load_switched_ohm(frequencies, flo_hz, gap_fraction=gap_fraction, **common)
    response = [abs(value) / R_D_OHM for value in z]
    inverse = measure.fit_at_lo(list(TONE_OFFSETS_HZ), [1 / value ** 2 for value in response[:3]])
    gain = -10 * math.log10(inverse)
    blocker = 20 * math.log10(response[3])
    return {"gain_db": gain, "blocker_db": blocker, "sel_db": gain - blocker,
            "gain_at_lo_db": 20 * math.log10(response[4])}


def transient_figures(folder):
    """|v(out)/v(source)| at f_LO (quadratic fit of the three in-band tones) and at the blocker."""
    folder = Path(folder)
    plan = measure.parse_plan(folder / "bank.plan", keys=measure.PLAN_KEYS + ("step",))
    record = measure.read_record(folder / "bank.dat", columns=("vout", "vin"))
    try:
        record = measure.resample(record, plan["step"], plan["tstop"])
        late, early = measure.window_slices(record["time"], plan)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{folder / 'bank.dat'}: {error}") from None
    lo_bin, bins = measure.tone_bins(plan)
    return measure.tone_figures(record, (late, early), lo_bin, bins)


def run_point(flo_hz, switch_w_um, folder, lo_kind="bench", corner=None, timeout=900):
    """Operating point, model and transient of one bank at one f_LO, switch width and LO."""
    corner = corner or opcheck.corners()[CORNER]
    folder = Path(folder)
    output = spice.run(deck("operating point", flo_hz, switch_w_um, corner), folder / "op", name="op.sp")
    inputs = model_inputs(read_switches(output))
    output = spice.run(deck("transient", flo_hz, switch_w_um, corner, lo_kind), folder / "tran", name="tran.sp",
                       timeout=timeout)
    (folder / "tran" / "tran.log").write_text(output)
    result = {"flo_hz": flo_hz, "switch_w_um": switch_w_um, "lo_kind": lo_kind, **inputs,
              "harmonic_sum": model(flo_hz, inputs),
              "switched": model(flo_hz, inputs, "switched", LO_GAP[lo_kind]),
              "transient": transient_figures(folder / "tran"),
              "cpu_s": runtime.cpu_seconds(output, str(folder / "tran"))}
    return result


def compare(transient, predicted, limit=LIMIT_DB):
    """Rows of (figure, transient, model, difference, within) at f_LO and at the blocker."""
    rows = []
    for name in FIGURES:
        values = []
        for label, figures in (("transient", transient), ("model", predicted)):
            if name not in figures:
                raise BankError(f"{name} is missing from the {label} figures")
            if not math.isfinite(figures[name]):
                raise BankError(f"{name} of the {label} figures is not finite")
            values.append(figures[name])
        difference = values[1] - values[0]
        rows.append((name, values[0], values[1], difference, abs(difference) <= limit))
    return rows


def peak_width(results, source):
    """Switch width of the highest selectivity; ties go to the narrower switch."""
    if not results:
        raise BankError("no results to find a selectivity peak in")
    best = None
    for result in sorted(results, key=lambda item: item["switch_w_um"]):
        value = result[source]["sel_db"]
        if not math.isfinite(value):
            raise BankError(f"selectivity at {result['switch_w_um']:g} um is not finite")
        if best is None or value > best[1]:
            best = (result["switch_w_um"], value)
    return best


def table(results):
    lines = [
        "| LO | f_LO | Switch | R_SW | C_bank | Gain: transient / harmonic sum / switched "
        "| Blocker: transient / harmonic sum / switched | Selectivity: transient / harmonic sum / switched "
        "| Harmonic sum at f_LO | CPU |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda item: (item["lo_kind"], -item["flo_hz"], item["switch_w_um"])):
        cells = []
        for name in ("gain_db", "blocker_db", "sel_db"):
            cells.append(" / ".join(f"{result[source][name]:.2f}" for source in ("transient", "harmonic_sum", "switched")))
        lines.append(
            f"| {result['lo_kind']} | {result['flo_hz'] / 1e9:g} GHz | {result['switch_w_um']:g} um "
            f"| {result['r_sw_ohm']:.1f} ohm | {result['c_bank_f'] * 1e15:.1f} fF | {cells[0]} dB | {cells[1]} dB "
            f"| {cells[2]} dB | {result['harmonic_sum']['gain_at_lo_db']:.2f} dB | {result['cpu_s']:.0f} s |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.bankcheck", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="scratch folder for the runs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--widths", type=float, nargs="+", default=SWITCH_WIDTHS_UM)
    args = parser.parse_args(argv)

    points = [(kind, flo, width) for kind in LO_KINDS for flo in POINTS_HZ for width in args.widths]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_point, flo, width, Path(args.folder) / f"{kind}_f{flo / 1e9:g}_w{width:g}", kind)
                       for kind, flo, width in points]
            results, failures = [], []
            for (kind, flo, width), future in zip(points, futures):
                try:
                    results.append(future.result())
                except (spice.SpiceError, measure.MeasureError, BankError, runtime.RuntimeReadError) as error:
                    failures.append(f"{kind} LO, {flo / 1e9:g} GHz, {width:g} um: {error}")
    except KeyboardInterrupt:
        return 1
    for failure in failures:
        print(f"kranpath.bankcheck: {failure}", file=sys.stderr)
    if not results:
        return 1

    print(f"R_D {R_D_OHM:g} ohm, C_node {C_NODE_F * 1e15:g} fF, C_C {cmim_f(cmim_side_um(C_C_F)) * 1e12:.3f} pF, "
          f"C_B {cmim_f(cmim_side_um(C_B_F)) * 1e12:.3f} pF, R_X {R_X_OHM / 1e3:g} kohm, corner {CORNER}\n")
    print(table(results))
    status = 1 if failures else 0
    for kind, flo in ((kind, flo) for kind in LO_KINDS for flo in POINTS_HZ):
        subset = [result for result in results if result["flo_hz"] == flo and result["lo_kind"] == kind]
        if not subset:
            continue
        peaks = ", ".join(f"{source.replace('_', ' ')} {width:g} um ({value:.2f} dB)"
                          for source in ("transient", "harmonic_sum", "switched")
                          for width, value in [peak_width(subset, source)])
        print(f"\n{kind} LO, {flo / 1e9:g} GHz: selectivity peaks in the {peaks}")
        for result in subset:
            for form, source in (("harmonic sum", "harmonic_sum"), ("switched", "switched")):
                for name, transient, predicted, difference, within in compare(result["transient"], result[source]):
                    if not within:
                        status = 1
                        print(f"  miss: {form}, {result['switch_w_um']:g} um {name}: transient {transient:.2f} dB, "
                              f"model {predicted:.2f} dB ({difference:+.2f} dB, limit {LIMIT_DB} dB)")
    return status


if __name__ == "__main__":
    sys.exit(main())
