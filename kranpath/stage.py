"""Small-signal model of the npath_gm stage: operating points from ngspice, gain and selectivity by the bank model.

Each side is one output node with R_D, the device and wiring capacitance,
and one four-phase bank through C_C; the floating C_F acts as 2 C_F to the
virtual ground of each side. doc/sizing.md describes the model.
"""

import math
import tempfile

import numpy as np

from . import equations, measure, netlist, opcheck, spice

# Operating-point values read from every transistor of the cell
OP_VALUES = ("ids", "gm", "gds", "cgg", "cdd", "cgdol", "cgsol", "cjd", "vdss")

# cmim of the kit (capacitors_mod.lib): area density from the corner's cap
# section, 40 aF/um along the perimeter at every corner
CMIM_PERIMETER_F_PER_M = 40e-18 / 1e-6

# Nets of one side whose parasitics the model takes, P side; the N side is its mirror
OUT_NET = "OUTP"
BANK_NET = "xp"
CASCODE_NET = "c1p"
GATE_NET = "gp"
BLEED_GATE_NET = "gpp"
PATH_NETS = tuple(f"bp{k}" for k in range(4))
MIRROR = {"OUTP": "OUTN", "xp": "xn"}


class StageError(Exception):
    pass


def cap_density(cap_corner):
    """cap_carea of a cap section of the kit's cornerCAP.lib, F/m2; the kit writes it as a product."""
    try:
        path, value = spice.section_param("cornerCAP.lib", f"cap_{cap_corner}", "cap_carea")
    except spice.SpiceError as error:
        raise StageError(str(error)) from None
    try:
        density = math.prod(float(factor) for factor in value.split("*"))
    except ValueError:
        raise StageError(f"{path}: cannot read cap_carea = {value!r} in cap_{cap_corner}") from None
    return density / 1e-12


def cmim_f(size, density):
    """Capacitance of a cmim of the record, all tiles together."""
    columns, rows = size.get("tiles", (1, 1))
    w, l = size.get("tile_w", size["w"]), size.get("tile_l", size["l"])
    return columns * rows * (density * w * l + CMIM_PERIMETER_F_PER_M * 2 * (w + l))


def resistor_ohm(size, corner):
    """Body resistance of a kit resistor from its sheet value at the corner, heads left out."""
    sheet = spice.sheet_resistance(corner["res"], size["kind"])
    return sheet * size["l"] / size["w"]


# Operating point

def op_deck(netlist_path, cell, corner, devices):
    lines = []
    for name, model, drain, source in devices:
        nodes = [opcheck.probe(node) for node in (drain, source) if opcheck.probe(node)]
        lines.append("print " + " ".join(nodes + [f"{opcheck.instance(name, model)}[{key}]" for key in OP_VALUES]))
    nets = ("outp", "xdut.c1p", "xdut.xp", "xdut.vcas", "xdut.gp", "xdut.gpp")
    prints = "\n".join([f"print i(vdd) {' '.join(f'v({net})' for net in nets)}"] + lines)
    return opcheck.bench_state_deck(netlist_path, cell, corner, f"small-signal operating point of {cell}", prints)


def read_op(output, devices, corner):
    try:
        return read_values(opcheck.printed(output, corner), devices, corner)
    except opcheck.OpError as error:
        raise StageError(f"{corner['name']}: {error}") from None


def read_values(value, devices, corner):
    point = {"corner": corner["name"], "idd": -value("i(vdd)"),
             "v": {net: value(f"v({net})") for net in ("outp", "xdut.c1p", "xdut.xp", "xdut.vcas", "xdut.gp",
                                                        "xdut.gpp")},
             "devices": {}}

    def voltage(node):
        return value(opcheck.probe(node)) if opcheck.probe(node) else 0.0

    # margins as kranpath.opcheck judges them, V_DS from the node voltages
    margins = {"corner": corner["name"], "devices": {}}
    for name, model, drain, source in devices:
        point["devices"][name] = {key: value(f"{opcheck.instance(name, model)}[{key}]") for key in OP_VALUES}
        margins["devices"][name] = {"model": model, "vds": voltage(drain) - voltage(source),
                                    "vdsat": abs(point["devices"][name]["vdss"]),
                                    "ids": abs(point["devices"][name]["ids"])}
    point["margins"] = margins
    return point


def operating_point(netlist_path, corner, cell="npath_gm", timeout=300):
    """Every transistor's small-signal values and the supply current, at the bench's DC state."""
    try:
        text = opcheck.read_cell(netlist_path, cell)
        devices = opcheck.transistors(text)
    except opcheck.OpError as error:
        raise StageError(str(error)) from None
    with tempfile.TemporaryDirectory(prefix="kranpath-stage-") as folder:
        try:
            output = spice.run(op_deck(netlist_path, cell, corner, devices), folder, "op.sp", timeout)
        except spice.SpiceError as error:
            raise StageError(f"{corner['name']}: {error}") from None
    return read_op(output, devices, corner)


# The node model

def drain_cap(data):
    return data["cdd"] + data["cgdol"] + data["cjd"]


def parasitic_c(table, net, across=(), mirror=None):
    """Capacitance of a net to AC ground from the table: to ground, and coupling to every other net.

    Couplings to the nets in across are left out (the caller puts them
    where they sit), and the coupling to the mirror net of the other side
    counts twice, because that net swings the other way."""
    if table is None:
        return 0.0
    if net not in table:
        raise StageError(f"the parasitic table has no net {net}")
    entry = table[net]
    couplings = entry.get("c_coupling_f", {})
    left_out = sum(couplings.get(other, 0.0) for other in across)
    doubled = couplings.get(mirror, 0.0) if mirror else 0.0
    return entry["c_ground_f"] + entry["c_coupling_total_f"] - left_out + doubled


def coupling(table, net, other):
    if table is None:
        return 0.0
    if net not in table:
        raise StageError(f"the parasitic table has no net {net}")
    return table[net].get("c_coupling_f", {}).get(other, 0.0)


def bank_node_resistance(table):
    """Wiring of the bank node from C_C's plate to each switch drain, mean over the four switches."""
    if table is None:
        return 0.0
    series = table.get(BANK_NET, {}).get("series_ohm")
    if series is None:
        raise StageError(f"the parasitic table has no series resistance of {BANK_NET}")
    ends = [value for key, value in series.items() if key.startswith("CCP.") and "|S" in key and key.endswith(".d")]
    if len(ends) != 4:
        raise StageError(f"the parasitic table has {len(ends)} paths from CCP to the switch drains, not 4")
    return sum(ends) / len(ends)


def path_resistance(table):
    """Series wiring of the bank paths, switch source to its path capacitor, mean of the table's paths."""
    if table is None:
        return 0.0
    paths = []
    for k, net in enumerate(PATH_NETS):
        series = table.get(net, {}).get("series_ohm")
        if series is None:
            raise StageError(f"the parasitic table has no series resistance of {net}")
        ends = [value for key, value in series.items()
                if key.split("|")[0].startswith(f"S{k}P.") and key.split("|")[1].startswith(f"CF{k}.")]
        if not ends:
            raise StageError(f"the parasitic table has no path from S{k}P to CF{k} in {net}")
        paths.append(sum(ends) / len(ends))
    return sum(paths) / len(paths)


def node(point, devices, corner, table=None, load_cap_f=0.0):
    """Per-side elements of the output node and its bank at one corner, SI units."""
    d = point["devices"]
    for name in ("M1", "M3", "M5", "S0P", "S1P"):
        if name not in d:
            raise StageError(f"{corner['name']}: no operating point of {name}")
    density = cap_density(corner["cap"])
    m1, m3, m5 = d["M1"], d["M3"], d["M5"]
    vdd = corner["vdd"]
    v_out = point["v"]["outp"]
    i_rd = m1["ids"] - m5["ids"]
    if i_rd <= 0:
        raise StageError(f"{corner['name']}: the bleed carries all of M1's current, R_D has none")
    r_d = (vdd - v_out) / i_rd
    r_s = resistor_ohm(devices["RS"], corner)
    r_x = resistor_ohm(devices["RX"], corner)

    # cascode: M1's drain current reaches the output through M3 against the c1 node's capacitance
    c_c1 = drain_cap(m1) + m3["cgg"] + m3["cjd"] + parasitic_c(table, CASCODE_NET)
    # gates: C_IN and C_P against the gate capacitance of their devices and the gate nets' wiring
    c_in = cmim_f(devices["CIN"], density)
    c_p = cmim_f(devices["CP"], density)
    # PSP's cgg is the intrinsic part; the overlaps come on top, and the
    # gate-drain overlap is multiplied by the gain to the drain (Miller)
    c_gate1 = m1["cgg"] + m1["cgsol"] + parasitic_c(table, GATE_NET)
    c_gate5 = m5["cgg"] + m5["cgsol"] + parasitic_c(table, BLEED_GATE_NET)

    # switch that is on, and the four switches' drains on the bank side
    on, off = d["S0P"], d["S1P"]
    # one switch is on at a time, so the bank node's wiring to it is in series as well
    r_sw = 1 / on["gds"] + path_resistance(table) + bank_node_resistance(table)
    # the output's coupling to the bank node lies across C_C and adds to it
    c_across = coupling(table, OUT_NET, BANK_NET)
    c_bank = on["cdd"] + on["cgdol"] + on["cjd"] + 3 * (off["cdd"] + off["cgdol"] + off["cjd"]) \
        + parasitic_c(table, BANK_NET, across=(OUT_NET,), mirror=MIRROR[BANK_NET])
    c_out = load_cap_f + drain_cap(m3) + drain_cap(m5) \
        + parasitic_c(table, OUT_NET, across=(BANK_NET,), mirror=MIRROR[OUT_NET])
    g_out = 1 / r_d + m5["gds"] + m3["gds"] * m1["gds"] / m3["gm"] + 1 / r_s
    c_f = cmim_f(devices["CF"], density)
    c_g = cmim_f(devices["CG"], density)
    return {
        "gm1": m1["gm"], "gm3": m3["gm"], "gds1": m1["gds"], "gm5": m5["gm"],
        "c_c1": c_c1, "c_in": c_in, "c_p": c_p, "c_gate1": c_gate1, "c_gate5": c_gate5,
        "c_miller1": m1["cgdol"], "c_miller5": m5["cgdol"],
        "r_out": 1 / g_out, "r_d": r_d, "c_out": c_out, "c_c": cmim_f(devices["CC"], density) + c_across,
        "c_bank": c_bank, "r_x": r_x, "r_sw": r_sw, "c_path": 2 * c_f + c_g,
    }


def transconductance(n, f, gain):
    """Output current per volt of input of one side, complex, at a voltage gain of that size to the output.

    The gate-drain overlap of M1 sees the cascode node's gain g_m1 / g_m3,
    that of the bleed the stage's own gain."""
    s = 2j * math.pi * f
    cascode = n["gm3"] / (n["gm3"] + n["gds1"] + s * n["c_c1"])
    gate1 = n["c_in"] / (n["c_in"] + n["c_gate1"] + n["c_miller1"] * (1 + n["gm1"] / n["gm3"]))
    gate5 = n["c_p"] / (n["c_p"] + n["c_gate5"] + n["c_miller5"] * (1 + gain))
    return n["gm1"] * gate1 * cascode + n["gm5"] * gate5


def impedance(n, f, flo, gap_fraction):
    return equations.bank_load_switched_ohm(f, flo, n["r_out"], n["r_sw"], n["c_path"], n["c_c"], n["c_out"],
                                            n["c_bank"], r_x_ohm=n["r_x"], gap_fraction=gap_fraction)


# Bisection steps of the Miller loop: the bleed's gate load depends on the gain it helps to make
MILLER_STEPS = 40


def voltage_gains(n, frequencies, flo, gap_fraction):
    """|A_V| of one side at each frequency: the bank model's impedance times the transconductance.

    The gain A solves A = |g_m(A)| |Z|. The right side falls as A grows,
    so the root lies between 0 and |g_m(0)| |Z| and bisection finds it."""
    z = np.abs(np.atleast_1d(impedance(n, np.asarray(frequencies, dtype=float), flo, gap_fraction)))
    gains = []
    for f, magnitude in zip(frequencies, z):
        low, high = 0.0, abs(transconductance(n, f, 0.0)) * magnitude
        for _ in range(MILLER_STEPS):
            middle = (low + high) / 2
            if abs(transconductance(n, f, middle)) * magnitude > middle:
                low = middle
            else:
                high = middle
        gains.append((low + high) / 2)
    return gains


def figures(n, flo, tone_offsets, blocker_offset, gap_fraction=None):
    """gain_db and sel_db of the twotone bench from the node model at one band point."""
    if gap_fraction is None:
        gap_fraction = netlist.lo_timing()["gap"]
    frequencies = [flo + offset for offset in tone_offsets] + [flo + blocker_offset]
    gains = voltage_gains(n, frequencies, flo, gap_fraction)
    inverse = measure.fit_at_lo(list(tone_offsets), [1 / gain ** 2 for gain in gains[:3]])
    if inverse <= 0:
        raise StageError(f"the fitted 1/|A_V|^2 at {flo:.4g} Hz is not positive")
    gain_db = -10 * math.log10(inverse)
    return {"gain_db": gain_db, "sel_db": gain_db - 20 * math.log10(gains[3])}
