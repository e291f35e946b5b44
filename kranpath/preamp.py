"""Pre-amplifier of the N-path LNA article, Section III.A: sizing by operating point, and Z_in against equations (12) and (13)."""

import argparse
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import equations, measure, netlist, opcheck, spice

COMMAND = "python -m kranpath.preamp"
CORNER = "tt"
R_S_OHM = 50.0
GM_TARGET_S = 1 / R_S_OHM

# Both devices at the shortest length, in fingers of about 5 um as in the
# block's rows, finger widths on a 10 nm grid
L_UM = 0.13
FINGER_UM = 5.0
GRID_UM = 0.01

# R_F for a gain of -5 (14 dB) by equation (15). The rppd is 2 um wide so
# that its two heads stay near 12% of R_F.
GAIN = -5.0
RF_TARGET_OHM = R_S_OHM * (1 - GAIN)
RF_W_UM = 2.0

# Width search: trip point over P/N ratios at a two-finger NMOS, then rounds
# of width scaling until the g_m sum is within tolerance
REFERENCE_FINGERS = 2
RATIOS = (1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0, 3.5)
RESISTOR_LENGTHS_UM = (1.0, 4.0)
GM_TOLERANCE = 0.005
ROUNDS = 4

# Found by `python -m kranpath.preamp FOLDER --size` at tt: VDD/2 at
# P/N = 1.958, one round of scaling to a g_m sum of 20.065 mS, and the rppd
# at 2.05 um reading 299.9 ohm
SIZES = {
    "M1N": {"w_um": 41.6, "l_um": 0.13, "ng": 8},
    "M1P": {"w_um": 81.44, "l_um": 0.13, "ng": 16},
    "RF": {"w_um": 2.0, "l_um": 2.05},
}

# Next stage: an ideal 200 fF, a stand-in for a gm stage input sized to this
# pre-amplifier. It keeps |Z_I,FS| at 530 ohm or more over the band, above
# R_F. The present gm stage's INP is heavier, and --load-ff runs other loads.
LOAD_F = 200e-15
COUPLING_F = 1e-6

SWEEP_HZ = (0.7e9, 1.5e9)
SWEEP_POINTS = 17
FREQUENCIES_HZ = (0.7e9, 0.9e9, 1.1e9, 1.3e9, 1.5e9)
GAIN_HZ = 1.1e9
LIMIT_DB = 2.0
DATA_FILE = "preamp.ac"
AC_COLUMNS = ("zin_re", "zin_im", "gain_re", "gain_im", "port_re", "port_im")

MOS = {"M1N": "sg13_lv_nmos", "M1P": "sg13_lv_pmos"}
MOS_KEYS = ("gm", "gds", "ids", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cdd", "cdg", "cjd")

# The rppd's r_ac leaves out the two head resistances, which the .ac sees,
# so R_F is read as r_dc (equal to the small-signal value at zero bias)
RF_KEY = "r_dc"

VARIANTS = {"miller": "C_P,I = C_gs + C_gb + C_gd (1 - A_V,A), A_V,A from (14) at each frequency",
            "plain": "C_P,I = C_gs + C_gb + C_gd, the drain taken as ground"}
EQUATIONS = ("12", "13")


class PreampError(Exception):
    pass


# Devices and decks

def mos(width_um, length_um=L_UM, finger_um=FINGER_UM):
    """A transistor of about width_um, in fingers of about finger_um on the grid."""
    if not (isinstance(width_um, (int, float)) and math.isfinite(width_um) and width_um > 0):
        raise PreampError(f"width {width_um!r} um is not a positive number")
    fingers = max(1, round(width_um / finger_um))
    finger = max(GRID_UM, round(width_um / fingers / GRID_UM) * GRID_UM)
    return {"w_um": round(fingers * finger, 6), "l_um": length_um, "ng": fingers}


def cell(sizes, suffix=""):
    for name in ("M1N", "M1P", "RF"):
        if name not in sizes:
            raise PreampError(f"no {name} in the pre-amplifier sizes")
    return {"suffix": suffix, "n": sizes["M1N"], "p": sizes["M1P"], "rf": sizes["RF"]}


def mos_vector(name, key, suffix=""):
    return f"@n.x{name.lower()}{suffix}.n{MOS[name]}[{key}]"


def rf_vector(suffix=""):
    return f"@n.xrf{suffix}.nr1[{RF_KEY}]"


def resistor_vector(index):
    return f"@n.xr{index}.nr1[{RF_KEY}]"


def cell_prints(suffix=""):
    names = [f"v(i{suffix})", f"v(a{suffix})", rf_vector(suffix)]
    return names + [mos_vector(name, key, suffix) for name in MOS for key in MOS_KEYS]


def deck_prints(cells, resistors=()):
    names = ["i(vdd)"] + [name for item in cells for name in cell_prints(item["suffix"])]
    return names + [resistor_vector(index) for index in range(1, len(resistors) + 1)]


def microns(value_um):
    return f"{value_um:.6g}u"


def deck(title, corner, cells, resistors=(), bench=None, command=COMMAND):
    env = netlist.environment()
    env.filters["microns"] = microns
    return env.get_template("preamp.sp.j2").render(
        title=title, command=command, header=spice.corner_header(corner).rstrip("\n"),
        cells=cells, resistors=list(resistors), bench=bench, prints=deck_prints(cells, resistors))


def bench_deck(sizes, corner, load_f=LOAD_F, command=COMMAND):
    bench = {
        "r_s": netlist.spice_number(R_S_OHM),
        "coupling": netlist.spice_number(COUPLING_F),
        "load": netlist.spice_number(load_f),
        "points": SWEEP_POINTS,
        "start": netlist.spice_number(SWEEP_HZ[0]),
        "stop": netlist.spice_number(SWEEP_HZ[1]),
        "data": DATA_FILE,
    }
    title = f"pre-amplifier input impedance at {corner['name']}, {load_f * 1e15:g} fF at A"
    return deck(title, corner, [cell(sizes)], bench=bench, command=command)


# ngspice output

def read_values(output, names):
    """The printed 'name = number' of every name, as floats keyed by the lower-case name."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in output.splitlines():
        if line.split("=", 1)[0].strip().lower() not in wanted:
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise PreampError(f"cannot read the operating-point line {line.strip()!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise PreampError(f"cannot read {text!r} as the value of {name}") from None
        if not math.isfinite(value):
            raise PreampError(f"{name} = {text} is not finite")
        values[name] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise PreampError(f"no {missing[0]} in the ngspice output ({len(missing)} of {len(names)} values missing)")
    return values


def operating_point(values, suffix=""):
    """Node voltages, R_F and the small-signal figures of both devices of one cell."""
    value = {name: values[name.lower()] for name in cell_prints(suffix)}
    point = {"v_i": value[f"v(i{suffix})"], "v_a": value[f"v(a{suffix})"], "r_f": value[rf_vector(suffix)]}
    if "i(vdd)" in values:
        point["idd"] = -values["i(vdd)"]
    if point["r_f"] <= 0:
        raise PreampError(f"R_F{suffix} reads {point['r_f']:g} ohm")
    for name in MOS:
        raw = {key: value[mos_vector(name, key, suffix)] for key in MOS_KEYS}

        # PSP reports intrinsic, overlap and junction capacitances apart
        device = {
            "gm": raw["gm"],
            "gds": raw["gds"],
            "ids": abs(raw["ids"]),
            "c_gs": raw["cgs"] + raw["cgsol"],
            "c_gb": raw["cgb"],
            "c_gd": raw["cgd"] + raw["cgdol"],
            "c_dg": raw["cdg"] + raw["cgdol"],
            "c_dd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
            "c_jd": raw["cjd"],
        }
        for figure in ("gm", "gds"):
            if device[figure] <= 0:
                raise PreampError(f"{name}{suffix}: {figure} reads {device[figure]:g} S")
        for figure in ("c_gs", "c_gd", "c_dd"):
            if device[figure] < 0:
                raise PreampError(f"{name}{suffix}: {figure} reads {device[figure]:g} F")
        point[name] = device
    return point


def read_ac(path):
    """Z_in, V(A)/V(I) and the port's S11 by frequency from the bench's wrdata file."""
    try:
        record = measure.read_record(path, columns=AC_COLUMNS, scale="frequency")
    except measure.MeasureError as error:
        raise PreampError(str(error)) from None
    return {
        "frequency": record["frequency"],
        "z_in": record["zin_re"] + 1j * record["zin_im"],
        "gain": record["gain_re"] + 1j * record["gain_im"],
        "port_s11": record["port_re"] + 1j * record["port_im"],
    }


def simulate(text, folder, name):
    try:
        output = spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise PreampError(str(error)) from None
    (Path(folder) / (Path(name).stem + ".log")).write_text(output)
    return output


# Sizing

def crossing(ratios, trips, level):
    """The P/N ratio at which the trip point reaches level, linear between the grid points around it."""
    if len(ratios) != len(trips) or len(ratios) < 2:
        raise PreampError("the trip-point search needs at least two ratios, each with its trip point")
    pairs = sorted(zip(ratios, trips))
    for (r0, v0), (r1, v1) in zip(pairs, pairs[1:]):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return r0 + (level - v0) * (r1 - r0) / (v1 - v0)
    raise PreampError(f"the trip point stays between {min(trips):.3f} and {max(trips):.3f} V over P/N ratios "
                      f"{pairs[0][0]:g} to {pairs[-1][0]:g}, never at {level:.3f} V")


def resistor_length(lengths_um, resistances, target):
    """rppd length for a resistance, from two lengths (the resistance is linear in length)."""
    (l0, l1), (r0, r1) = lengths_um, resistances
    if not (l1 > l0 and r1 > r0 > 0):
        raise PreampError(f"rppd reads {r0:g} and {r1:g} ohm at {l0:g} and {l1:g} um")
    length = round((l0 + (target - r0) * (l1 - l0) / (r1 - r0)) / GRID_UM) * GRID_UM
    if length <= 0:
        raise PreampError(f"R_F of {target:g} ohm is below the rppd's head resistance")
    return round(length, 6)


def size(folder, corner=None, target_s=GM_TARGET_S, rf_ohm=RF_TARGET_OHM):
    """Widths and R_F from operating points; returns the sizes and the steps of the search."""
    corner = corner or opcheck.corners()[CORNER]
    folder = Path(folder)
    command = f"{COMMAND} FOLDER --size"
    steps = []

    # Trip point against P/N ratio, and the rppd at two lengths. R_F carries
    # no DC current, so any length biases a cell.
    reference = mos(REFERENCE_FINGERS * FINGER_UM)
    rf = {"w_um": RF_W_UM, "l_um": RESISTOR_LENGTHS_UM[0]}
    cells = [cell({"M1N": reference, "M1P": mos(ratio * reference["w_um"]), "RF": rf}, str(index))
             for index, ratio in enumerate(RATIOS, start=1)]
    resistors = [{"w_um": RF_W_UM, "l_um": length} for length in RESISTOR_LENGTHS_UM]
    text = deck(f"pre-amplifier trip point against P/N ratio at {corner['name']}", corner, cells, resistors,
                command=command)
    values = read_values(simulate(text, folder / "ratio", "ratio.sp"), deck_prints(cells, resistors))
    points = [operating_point(values, item["suffix"]) for item in cells]
    ratios = [item["p"]["w_um"] / item["n"]["w_um"] for item in cells]
    trips = [point["v_i"] for point in points]
    ratio = crossing(ratios, trips, corner["vdd"] / 2)
    per_um = [(point["M1N"]["gm"] + point["M1P"]["gm"]) / reference["w_um"] for point in points]
    steps.append({"step": "ratio", "ratios": ratios, "trips_v": trips, "ratio": ratio})

    resistances = [values[resistor_vector(index)] for index in range(1, len(resistors) + 1)]
    rf = {"w_um": RF_W_UM, "l_um": resistor_length(RESISTOR_LENGTHS_UM, resistances, rf_ohm)}
    steps.append({"step": "rf", "resistances_ohm": resistances, "l_um": rf["l_um"]})

    # Widths for the g_m sum. At a fixed ratio g_m scales with width.
    width_n = target_s / float(np.interp(ratio, ratios, per_um))
    for round_index in range(1, ROUNDS + 1):
        sizes = {"M1N": mos(width_n), "M1P": mos(ratio * width_n), "RF": rf}
        text = deck(f"pre-amplifier sizing round {round_index} at {corner['name']}", corner, [cell(sizes)],
                    command=command)
        output = simulate(text, folder / f"round{round_index}", "round.sp")
        point = operating_point(read_values(output, deck_prints([cell(sizes)])))
        gm = point["M1N"]["gm"] + point["M1P"]["gm"]
        steps.append({"step": "round", "round": round_index, "w_n_um": sizes["M1N"]["w_um"],
                      "w_p_um": sizes["M1P"]["w_um"], "gm_s": gm, "trip_v": point["v_i"], "r_f": point["r_f"]})
        if abs(gm / target_s - 1) <= GM_TOLERANCE:
            return sizes, steps
        width_n *= target_s / gm
    raise PreampError(f"g_m,N1 + g_m,P1 is {gm * 1e3:.3f} mS after {ROUNDS} rounds, "
                      f"not within {GM_TOLERANCE:.1%} of {target_s * 1e3:g} mS")


# Equations (12) to (14) with the operating point

def load_impedance(frequencies_hz, point, load_f):
    """Z_L,A = r_o,N1 || r_o,P1 || Z_I,FS."""
    z_fs = 1 / (1j * 2 * np.pi * np.asarray(frequencies_hz, dtype=float) * load_f)
    return equations.parallel(1 / point["M1N"]["gds"], 1 / point["M1P"]["gds"], z_fs)


def predict(frequencies_hz, point, load_f):
    """Z_I of (12) and (13) for both ways of counting C_gd into C_P,I."""
    f = np.asarray(frequencies_hz, dtype=float)
    gm_n, gm_p = point["M1N"]["gm"], point["M1P"]["gm"]
    z_l_a = load_impedance(f, point, load_f)
    a_v = equations.a_v_a(gm_n, gm_p, point["r_f"], z_l_a)
    c_ground = sum(point[name]["c_gs"] + point[name]["c_gb"] for name in MOS)
    c_gd = sum(point[name]["c_gd"] for name in MOS)
    c_p_i = {"miller": c_ground + c_gd * (1 - a_v), "plain": np.full(f.shape, c_ground + c_gd)}
    result = {"z_l_a": z_l_a, "a_v": a_v, "c_ground": c_ground, "c_gd": c_gd, "c_p_i": c_p_i}
    for variant, capacitance in c_p_i.items():
        result[variant] = {
            "12": equations.z_i_ohm(f, gm_n, gm_p, point["r_f"], z_l_a, capacitance),
            "13": equations.z_i_large_load_ohm(f, gm_n, gm_p, capacitance),
        }
    return result


def two_node_z_in(frequency_hz, point, load_f):
    """Z_in of the full small-signal circuit of the operating point, nodes I and A.

    It keeps what (12) and (14) leave out: the drain-side capacitance at A
    and C_dg, through which the input reaches A ahead of g_m.
    """
    s = 1j * 2 * math.pi * frequency_hz
    g_f = 1 / point["r_f"]
    total = {key: sum(point[name][key] for name in MOS) for key in ("gm", "gds", "c_gs", "c_gb", "c_gd", "c_dg", "c_dd")}
    y_ii = g_f + s * (total["c_gs"] + total["c_gb"] + total["c_gd"])
    y_ia = -g_f - s * total["c_gd"]
    y_ai = total["gm"] - g_f - s * total["c_dg"]
    y_aa = g_f + total["gds"] + s * (total["c_dd"] + load_f)
    return 1 / (y_ii - y_ia * y_ai / y_aa)


def at_frequencies(ac, frequencies_hz):
    """Indices of the .ac points at the given frequencies."""
    indices = []
    for frequency in frequencies_hz:
        index = int(np.argmin(np.abs(ac["frequency"] - frequency)))
        if abs(ac["frequency"][index] / frequency - 1) > 1e-6:
            raise PreampError(f"the .ac run has no point at {frequency / 1e9:g} GHz")
        indices.append(index)
    return indices


def compare(frequencies_hz, simulated_db, predicted_db, limit=LIMIT_DB):
    """Predicted minus simulated in dB at each frequency, the largest difference and whether all are within the limit."""
    if not (len(frequencies_hz) == len(simulated_db) == len(predicted_db)) or not len(frequencies_hz):
        raise PreampError("the comparison needs one simulated and one predicted value at each frequency")
    differences = []
    for frequency, simulated, predicted in zip(frequencies_hz, simulated_db, predicted_db):
        if not (math.isfinite(simulated) and math.isfinite(predicted)):
            raise PreampError(f"at {frequency / 1e9:g} GHz the values {simulated!r} and {predicted!r} dB "
                              "are not both finite")
        differences.append(float(predicted - simulated))
    worst = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return {
        "differences": differences,
        "worst": (frequencies_hz[worst], differences[worst]),
        "within": all(abs(difference) <= limit for difference in differences),
    }


def magnitude_db(z):
    return 20 * np.log10(np.abs(z))


def comparison(ac, prediction, frequencies_hz=FREQUENCIES_HZ):
    """The .ac and both equations at the table's frequencies, judged for each C_P,I variant."""
    indices = at_frequencies(ac, frequencies_hz)
    z_ac = ac["z_in"][indices]
    result = {"frequencies": list(frequencies_hz), "z_ac": z_ac, "s11_ac": equations.s11_db(z_ac, R_S_OHM)}
    for variant in VARIANTS:
        for equation in EQUATIONS:
            z = prediction[variant][equation][indices]
            s11 = equations.s11_db(z, R_S_OHM)
            result[(variant, equation)] = {
                "z": z, "s11": s11,
                "magnitude": compare(frequencies_hz, magnitude_db(z_ac), magnitude_db(z)),
                "s11_check": compare(frequencies_hz, result["s11_ac"], s11),
            }
    return result


def misses(table, limit=LIMIT_DB):
    rows = []
    for variant in VARIANTS:
        for equation in EQUATIONS:
            entry = table[(variant, equation)]
            for figure, label, unit, simulated, predicted in (
                    ("magnitude", "abs(Z_in)", "ohm", np.abs(table["z_ac"]), np.abs(entry["z"])),
                    ("s11_check", "S11", "dB", table["s11_ac"], entry["s11"])):
                for frequency, difference, a, b in zip(table["frequencies"], entry[figure]["differences"],
                                                        simulated, predicted):
                    if abs(difference) > limit:
                        rows.append(f"({equation}) with C_P,I {variant}, {frequency / 1e9:g} GHz: {label} .ac {a:.2f} {unit}, "
                                    f"equation {b:.2f} {unit} ({difference:+.2f} dB, limit {limit:g} dB)")
    return rows


# The bench run

def run(folder, sizes=None, corner=None, load_f=LOAD_F, command=COMMAND):
    """Operating point and .ac of the bench, with the equations' predictions over the sweep."""
    sizes = sizes or SIZES
    corner = corner or opcheck.corners()[CORNER]
    folder = Path(folder)
    text = bench_deck(sizes, corner, load_f, command)
    output = simulate(text, folder, "preamp.sp")
    point = operating_point(read_values(output, deck_prints([cell(sizes)])))
    ac = read_ac(folder / DATA_FILE)
    return {"sizes": sizes, "corner": corner["name"], "vdd": corner["vdd"], "load_f": load_f, "point": point,
            "ac": ac, "prediction": predict(ac["frequency"], point, load_f)}


def gain_check(result, frequency_hz=GAIN_HZ):
    """A_V,A of (14) and V(A)/V(I) of the .ac at one frequency."""
    point = result["point"]
    index = at_frequencies(result["ac"], [frequency_hz])[0]
    z_l_a = load_impedance(frequency_hz, point, result["load_f"])
    predicted = complex(equations.a_v_a(point["M1N"]["gm"], point["M1P"]["gm"], point["r_f"], z_l_a))
    return predicted, complex(result["ac"]["gain"][index])


# Report

def polar(value, digits=3, unit=""):
    return f"{abs(value):.{digits}f}{' ' + unit if unit else ''} at {math.degrees(np.angle(value)):.1f} deg"


def sizes_table(sizes):
    lines = ["| Device | Kit cell | W | L | Fingers |", "|---|---|---|---|---|"]
    for name in MOS:
        item = sizes[name]
        lines.append(f"| {name} | {MOS[name]} | {item['w_um']:g} um | {item['l_um']:g} um | {item['ng']} |")
    lines.append(f"| RF | rppd | {sizes['RF']['w_um']:g} um | {sizes['RF']['l_um']:g} um | |")
    return "\n".join(lines)


def point_table(result):
    point, prediction = result["point"], result["prediction"]
    index = at_frequencies(result["ac"], [GAIN_HZ])[0]
    predicted, simulated = gain_check(result)
    c_miller = prediction["c_p_i"]["miller"][index]
    gm = point["M1N"]["gm"] + point["M1P"]["gm"]
    c_jd = sum(point[name]["c_jd"] for name in MOS)
    two_node = two_node_z_in(GAIN_HZ, point, result["load_f"])
    rows = [
        ("V(I) = V(A)", f"{point['v_i']:.3f} V (VDD/2 = {result['vdd'] / 2:.3f} V)"),
        ("I_DD", f"{point['idd'] * 1e3:.3f} mA"),
        ("g_m,N1 / g_m,P1 / sum", f"{point['M1N']['gm'] * 1e3:.3f} / {point['M1P']['gm'] * 1e3:.3f} / {gm * 1e3:.3f} mS"),
        ("r_o,N1 / r_o,P1", f"{1 / point['M1N']['gds']:.0f} / {1 / point['M1P']['gds']:.0f} ohm"),
        ("R_F (rppd r_dc)", f"{point['r_f']:.1f} ohm"),
        ("Z_L,A at 1.1 GHz", polar(prediction['z_l_a'][index], 0, "ohm")),
        ("C_gs + C_gb, both devices", f"{prediction['c_ground'] * 1e15:.1f} fF"),
        ("C_gd, both devices", f"{prediction['c_gd'] * 1e15:.1f} fF"),
        ("C_P,I plain", f"{(prediction['c_ground'] + prediction['c_gd']) * 1e15:.1f} fF"),
        ("C_P,I miller at 1.1 GHz", f"{c_miller.real * 1e15:.1f} {c_miller.imag * 1e15:+.1f}j fF"),
        ("Drain junctions at A, both devices (not in Z_L,A)", f"{c_jd * 1e15:.1f} fF"),
        ("A_V,A at 1.1 GHz, (14)", f"{polar(predicted)} ({20 * math.log10(abs(predicted)):.2f} dB)"),
        ("A_V,A at 1.1 GHz, .ac", f"{polar(simulated)} ({20 * math.log10(abs(simulated)):.2f} dB)"),
        ("A_V,A, (15)", f"{equations.a_v_a_matched(point['r_f'], R_S_OHM):.3f}"),
        ("Z_in at 1.1 GHz, two-node model of the operating point", polar(two_node, 2, "ohm")),
        ("Z_in at 1.1 GHz, .ac", polar(result['ac']['z_in'][index], 2, "ohm")),
    ]
    return "\n".join(["| Figure | Value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows])


def comparison_table(table, variant):
    lines = ["| f | abs(Z_in) .ac | (12) | (13) | S11 .ac | (12) | (13) | abs(Z_in), (12) apart | (13) apart "
             "| S11, (12) apart | (13) apart |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    twelve, thirteen = table[(variant, "12")], table[(variant, "13")]
    for index, frequency in enumerate(table["frequencies"]):
        lines.append(
            f"| {frequency / 1e9:g} GHz | {abs(table['z_ac'][index]):.1f} ohm | {abs(twelve['z'][index]):.1f} ohm "
            f"| {abs(thirteen['z'][index]):.1f} ohm | {table['s11_ac'][index]:.2f} dB | {twelve['s11'][index]:.2f} dB "
            f"| {thirteen['s11'][index]:.2f} dB | {twelve['magnitude']['differences'][index]:+.2f} dB "
            f"| {thirteen['magnitude']['differences'][index]:+.2f} dB "
            f"| {twelve['s11_check']['differences'][index]:+.2f} dB "
            f"| {thirteen['s11_check']['differences'][index]:+.2f} dB |")
    return "\n".join(lines)


def print_steps(steps):
    print(f"Width search at {CORNER}, g_m sum target {GM_TARGET_S * 1e3:g} mS, R_F target {RF_TARGET_OHM:g} ohm:")
    for step in steps:
        if step["step"] == "ratio":
            trips = ", ".join(f"{ratio:.3f}: {trip:.3f} V" for ratio, trip in zip(step["ratios"], step["trips_v"]))
            print(f"  trip point by P/N ratio {trips}; VDD/2 at {step['ratio']:.3f}")
        elif step["step"] == "rf":
            readings = " and ".join(f"{value:.1f} ohm at {length:g} um"
                                    for value, length in zip(step["resistances_ohm"], RESISTOR_LENGTHS_UM))
            print(f"  rppd {RF_W_UM:g} um wide reads {readings}; R_F is {step['l_um']:g} um long")
        else:
            print(f"  round {step['round']}: W_N {step['w_n_um']:g} um, W_P {step['w_p_um']:g} um, "
                  f"g_m sum {step['gm_s'] * 1e3:.3f} mS, trip point {step['trip_v']:.3f} V, R_F {step['r_f']:.1f} ohm")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.preamp", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder for the decks and the ngspice output")
    parser.add_argument("--size", action="store_true", help=f"search the sizes again at {CORNER} instead of the stored ones")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the comparison (default {CORNER})")
    parser.add_argument("--load-ff", type=float, default=LOAD_F * 1e15, help="next-stage capacitance at A in fF")
    args = parser.parse_args(argv)

    command = " ".join([COMMAND, args.folder] + (["--size"] if args.size else [])
                       + ([f"--corner {args.corner}"] if args.corner != CORNER else [])
                       + ([f"--load-ff {args.load_ff:g}"] if args.load_ff != LOAD_F * 1e15 else []))
    start, cpu = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        table = opcheck.corners()
        if args.corner not in table:
            raise PreampError(f"unknown corner {args.corner}; corners are {', '.join(table)}")
        if not (math.isfinite(args.load_ff) and args.load_ff > 0):
            raise PreampError(f"load {args.load_ff:g} fF is not a positive capacitance")
        folder = Path(args.folder)
        sizes = SIZES
        if args.size:
            sizes, steps = size(folder / "size", table[CORNER])
            print_steps(steps)
        result = run(folder / "bench", sizes, table[args.corner], args.load_ff * 1e-15, command)
        checked = comparison(result["ac"], result["prediction"])
    except (PreampError, opcheck.OpError, spice.SpiceError) as error:
        print(f"kranpath.preamp: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"{command}\n\nCorner {result['corner']}, {result['load_f'] * 1e15:g} fF at A, {R_S_OHM:g} ohm port\n")
    print(sizes_table(sizes) + "\n")
    print(point_table(result) + "\n")
    for variant, text in VARIANTS.items():
        print(f"C_P,I {variant}: {text}\n")
        print(comparison_table(checked, variant) + "\n")
    found = misses(checked)
    for line in found:
        print(f"miss: {line}")
    print(f"\nngspice CPU {used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.2f} s, "
          f"wall {time.perf_counter() - start:.2f} s")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
