"""Sizing of npath_gm from a band file against the limits of its band (doc/sizing.md has the method and the attempts)."""

import argparse
import contextlib
import io
import itertools
import json
import math
import resource
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import band, cmloop, gmid, netlist, opcheck, spice, stage

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FOLDER = ROOT / "signoff"
PARASITICS = ROOT / "data" / "parasitics"

# Search grid. Finger widths stay those of the topology (18 um input pair,
# 2 switch fingers), so that the replicas still copy them; capacitor sides
# stay within one MIM tile (75 um, MIM.g). The layout draws the cascode row
# with the topology's six fingers only, and C_IN up to 55 um (band.py checks
# both; larger ones are listed misses of the floorplan), so the cascode keeps
# its size and carries the pair's current.
PAIR_FINGERS = (20, 22, 24, 26, 28, 30)
CASCODE_FINGERS_UM = (10, 15, 20)
RD_LENGTHS_UM = (11.3, 13.0, 14.5)
SWITCH_WIDTHS_UM = (16, 20, 24, 28, 32, 36)
CIN_SIDES_UM = (45, 50, 55)
CC_SIDES_UM = (72, 75)
CF_SIDES_UM = (64, 72, 75)

# The search scores a candidate at the rows that bind the reference (its
# least slack of each kind, this many), and the best candidates at every row
SCREEN_ROWS = 2
FULL_CANDIDATES = 24

# The search's estimate of the pair's and MB6's margins must clear the
# 50 mV of the operating-point check by this much
MARGIN_GUARD_V = 0.005

# The plan's switch rule: the smallest width within this of the best selectivity
SWITCH_WINDOW_DB = 0.2

# Operating-point rounds after the reference's: candidates and bleed-range steps together
VERIFY_ROUNDS = 3

# Range of the output common-mode loop: the share of its tail current (MAT)
# that the sense side (MA1) carries. At 0 the loop is off and the bleed sits
# at the floor that MA3 and RAS set; at 1 the bleed is off. The floor current
# follows VDD and temperature against the bleed's need, so the share spreads
# over about half the window between ss_hot and ff_cold, and the flow steps
# RAS, which sets the floor, to put that spread in the middle of the window.
# A candidate outside it at any corner fails like one short of an
# operating-point margin. Stepping stops once every corner also keeps the
# guard from both ends.
SHARE_MIN = 0.25
SHARE_MAX = 0.9
SHARE_GUARD = 0.03
RAS_STEP_UM = 0.8  # share per 1/um of 1/RAS at every corner, first step only
RAS_RANGE_UM = (1.0, 8.0)

# Stability of the output common-mode loop, from the cmloop bench on the
# pre-layout netlist against the 45 degrees of the sign-off row cm_pm_deg.
# The extraction took 10.3 degrees off ff_cold while RBP was 2 um (44.6
# against 34.3), and 2.8 degrees (80.5 against 77.7) when we set RBPP and
# RBPN of that extracted netlist to the topology's 20 um (doc/sizing.md).
# The guard covers the latter, and the sign-off judges the extracted block.
CM_PM_MIN_DEG = 45.0
CM_PM_GUARD_DEG = 5.0
CM_FIGURES = ("cm_pm_deg", "cm_ugf_mhz", "cm_loop_db")
CM_JOBS = 2  # corners at a time, each runs two .ac decks

# Metal5 bottom plate of a cmim, from ihp-sg13g2-extract.tech as Magic
# extracts it: the plate encloses the MIM by 1.22 um on each side, 7.136
# aF/um2 to substrate and 27.527 aF/um along its edge (the hand calculation
# of tests/test_parasitics.py, 47.74 fF for C_C of 72 um)
PLATE_ENCLOSURE_UM = 1.22
PLATE_AREA_F_PER_UM2 = 7.136e-18
PLATE_EDGE_F_PER_UM = 27.527e-18

# Switch conductance through the LO's edges: table of the switch device
SWITCH_LENGTH_M = 0.13e-6
SWITCH_VDS_V = 0.05
LO_SAMPLES = 4000


class SizingError(Exception):
    pass


# Limits

def limits_path(name, folder=LIMITS_FOLDER):
    return Path(folder) / f"{name}.limits.toml"


def read_limits(path):
    """Corners and the rows the flow sizes against: gain and selectivity per corner and band point, current, area."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no limits file {path}; the band's targets come from it") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits file {path} ({error})") from None
    corners = {}
    for entry in data.get("corner", []):
        if not isinstance(entry, dict) or "name" not in entry:
            raise SizingError(f"{path}: a [[corner]] without a name")
        corners[entry["name"]] = entry
    if not corners:
        raise SizingError(f"{path}: no [[corner]]")
    rows = []
    for entry in data.get("spec", []):
        figure = entry.get("figure")
        if figure not in ("twotone.gain_db", "twotone.sel_db", "twotone.idd_ma", f"{data.get('name', '')}area_um2") \
                and not str(figure).endswith(".area_um2"):
            continue
        if "samples" in entry:
            continue  # mismatch rows: the model has no mismatch
        bound = ("min", entry["min"]) if "min" in entry else ("max", entry["max"]) if "max" in entry else None
        if bound is None or not isinstance(bound[1], (int, float)):
            raise SizingError(f"{path}: row {entry.get('name')} has no numeric min or max")
        kind = figure.split(".")[-1]
        if kind == "area_um2":
            rows.append({"name": entry["name"], "figure": kind, "bound": bound[0], "limit": float(bound[1])})
            continue
        flo = entry.get("at", {}).get("flo")
        if flo is None:
            raise SizingError(f"{path}: row {entry['name']} has no band point (at.flo)")
        points = flo if isinstance(flo, list) else [flo]
        names = entry.get("corners", list(corners))
        for corner in names:
            if corner not in corners:
                raise SizingError(f"{path}: row {entry['name']} names an unknown corner {corner}")
            for point in points:
                rows.append({"name": entry["name"], "figure": kind, "bound": bound[0], "limit": float(bound[1]),
                             "corner": corner, "flo": float(point)})
    kinds = {row["figure"] for row in rows}
    for needed in ("gain_db", "sel_db", "idd_ma", "area_um2"):
        if needed not in kinds:
            raise SizingError(f"{path}: no {needed} row to size against")
    return {"path": str(path), "corners": corners, "rows": rows}


def check_band_points(design, limits):
    """The band file's points must be the limits file's, and lie inside the gm/ID tables' corners."""
    points = sorted({row["flo"] for row in limits["rows"] if "flo" in row})
    mine = sorted(design["band"]["flo_points"])
    if len(points) != len(mine) or any(abs(a - b) > 1 for a, b in zip(points, mine)):
        raise SizingError(f"the band file's points ({', '.join(f'{p / 1e9:g}' for p in mine)} GHz) are not "
                          f"those of {limits['path']} ({', '.join(f'{p / 1e9:g}' for p in points)} GHz)")


# Parasitic table

def parasitic_table(name, folder=PARASITICS):
    path = Path(folder) / f"{name}.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no parasitic table {path} (make parasitics writes it from an extraction)") from None
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"cannot read the parasitic table {path} ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("nets"), dict):
        raise SizingError(f"{path}: no nets")
    return data


def plate_f(side_um):
    outer = side_um + 2 * PLATE_ENCLOSURE_UM
    return PLATE_AREA_F_PER_UM2 * outer ** 2 + PLATE_EDGE_F_PER_UM * 4 * outer


# Candidates

def um(value):
    return value * 1e-6


def candidate_devices(reference, choice, ras_l_um=None):
    """The reference table with one choice of the sized roles, and the bleed range's RAS."""
    devices = {name: dict(size) for name, size in reference.items()}
    if ras_l_um is not None:
        devices["RAS"] = {**devices["RAS"], "l": um(ras_l_um)}
    # the cascode and its bias replica MC share one finger width
    finger3 = um(choice["cascode_finger_um"])
    devices["M3"] = {**devices["M3"], "w": round(finger3 * devices["M3"]["fingers"], 12)}
    devices["MC"] = {**devices["MC"], "w": round(finger3 * devices["MC"]["fingers"], 12)}
    m1 = devices["M1"]
    f1 = choice["pair_fingers"]
    finger1 = m1["w"] / m1["fingers"]
    devices["M1"] = {**m1, "w": round(finger1 * f1, 12), "fingers": f1}
    devices["RD"] = {**devices["RD"], "l": um(choice["rd_l_um"])}
    devices["SW"] = {**devices["SW"], "w": um(choice["sw_w_um"])}
    for role, key in (("CIN", "cin_um"), ("CC", "cc_um"), ("CF", "cf_um")):
        devices[role] = {**devices[role], "w": um(choice[key]), "l": um(choice[key])}
    return devices


def reference_choice(reference):
    return {"pair_fingers": reference["M1"]["fingers"],
            "cascode_finger_um": reference["M3"]["w"] / reference["M3"]["fingers"] * 1e6,
            "rd_l_um": reference["RD"]["l"] * 1e6,
            "sw_w_um": reference["SW"]["w"] * 1e6, "cin_um": reference["CIN"]["w"] * 1e6,
            "cc_um": reference["CC"]["w"] * 1e6, "cf_um": reference["CF"]["w"] * 1e6}


def switch_gap(corner):
    """Gap of the bank model from the switch's conductance over the bench's LO.

    The LO's raised-cosine edges leave the switch partly on. The switched
    model takes the flat-top R_SW for an on-time that carries the same
    charge: the conductance's mean over a phase over its flat-top value,
    read along the LO from the gm/ID table's V_DS = 50 mV curve."""
    table = gmid.load("sg13_lv_nmos", corner["name"])
    lo = netlist.lo_timing()
    x = (np.arange(LO_SAMPLES) + 0.5) / LO_SAMPLES
    rise, flat = lo["rise"], lo["flat"]
    wave = np.where(x < rise, 0.5 - 0.5 * np.cos(np.pi * x / rise),
                    np.where(x < rise + flat, 1.0,
                             np.where(x < 2 * rise + flat, 0.5 + 0.5 * np.cos(np.pi * (x - rise - flat) / rise), 0.0)))
    vdd = corner["vdd"]
    top = table.value("gds_w", SWITCH_LENGTH_M, vdd, SWITCH_VDS_V, 0.0)
    conductance = np.array([table.value("gds_w", SWITCH_LENGTH_M, level * vdd, SWITCH_VDS_V, 0.0)
                            for level in wave])
    on = float(conductance.mean() / top)
    if not 0 < on < 0.25:
        raise SizingError(f"{corner['name']}: the switch is on for {on:.3f} of the period, not within one phase")
    return 0.25 - on


class Model:
    """The stage model of one band at every corner, from one set of operating points."""

    def __init__(self, design, limits, table, points, devices):
        self.design = design
        self.limits = limits
        self.table = table
        self.points = points
        self.devices = devices
        self.corners = limits["corners"]
        self.gaps = {name: switch_gap(corner) for name, corner in self.corners.items()}
        self.tables = {name: gmid.load("sg13_lv_nmos", name) for name in self.corners}
        # what the last extraction took beyond the model, from the band file
        self.offsets = {"gain_db": design["extraction"]["gain"], "sel_db": design["extraction"]["sel"]}
        self.base = {name: stage.node(points[name], devices, corner, table, design["band"]["load_cap"])
                     for name, corner in self.corners.items()}
        self.choice = reference_choice(devices)

    def node(self, corner_name, choice):
        """The node of a candidate: the reference's scaled to its sizes."""
        n = dict(self.base[corner_name])
        point = self.points[corner_name]["devices"]
        corner = self.corners[corner_name]
        ref = self.choice
        k = choice["pair_fingers"] / ref["pair_fingers"]
        m = choice["cascode_finger_um"] / ref["cascode_finger_um"]
        m1, m3 = point["M1"], point["M3"]
        wiring_c1 = n["c_c1"] - stage.drain_cap(m1) - m3["cgg"] - m3["cjd"]
        for key in ("gm1", "gds1", "c_gate1", "c_miller1"):
            n[key] = n[key] * k
        # the cascode carries k times the current in m times the width: g_m as the root of both
        n["gm3"] = n["gm3"] * math.sqrt(k * m)
        n["c_c1"] = stage.drain_cap(m1) * k + (m3["cgg"] + m3["cjd"]) * m + wiring_c1
        n["c_out"] += stage.drain_cap(m3) * (m - 1)
        # the coupling capacitor's bottom plate sits on the output
        n["c_out"] += plate_f(choice["cc_um"]) - plate_f(ref["cc_um"])
        # R_D with its length; the output keeps its common mode (the loop moves the bleed)
        r_d = n["r_d"] * choice["rd_l_um"] / ref["rd_l_um"]
        others = 1 / n["r_out"] - 1 / n["r_d"]
        n["r_d"] = r_d
        n["r_out"] = 1 / (1 / r_d + others)
        # switches with their width; the wiring of the paths stays
        on, off = point["S0P"], point["S1P"]
        w = choice["sw_w_um"] / ref["sw_w_um"]
        wiring = n["r_sw"] - 1 / on["gds"]
        n["r_sw"] = 1 / (on["gds"] * w) + wiring
        switches = on["cdd"] + on["cgdol"] + on["cjd"] + 3 * (off["cdd"] + off["cgdol"] + off["cjd"])
        n["c_bank"] += switches * (w - 1)
        density = stage.cap_density(corner["cap"])
        side = lambda key: {"w": um(choice[key]), "l": um(choice[key])}
        n["c_in"] = stage.cmim_f(side("cin_um"), density)
        n["c_c"] += stage.cmim_f(side("cc_um"), density) - stage.cmim_f(self.devices["CC"], density)
        n["c_path"] = 2 * stage.cmim_f(side("cf_um"), density) + stage.cmim_f(self.devices["CG"], density)
        return n

    def gate_shift(self, corner_name, name, factor):
        """Change of V_GS of a transistor whose current per width goes up by factor, from the gm/ID table."""
        if abs(factor - 1) < 1e-9:
            return 0.0
        point = self.points[corner_name]
        data = point["devices"][name]
        bias = point["margins"]["devices"][name]
        table = self.tables[corner_name]
        length = self.devices[name]["l"]
        width = self.devices[name]["w"]
        vds = min(max(bias["vds"], table.vds[0]), table.vds[-1])
        # source above ground: the cascode sits on the pair's drain, the replica on RC
        source = point["v"]["xdut.c1p"] if name == "M3" else 0.0
        vsb = min(max(source, table.vsb[0]), table.vsb[-1])
        before = table.from_id_w(data["ids"] / width, length, vds, vsb)["vgs"]
        after = table.from_id_w(data["ids"] / width * factor, length, vds, vsb)["vgs"]
        return after - before

    def margins(self, corner_name, choice):
        """V_DS - V_Dsat of the pair and of the cascode bias's source MB6, moved to a candidate.

        The replica MC sets the cascode gate; when the cascode carries more
        current per width than MC does, its V_GS grows by more, and M1 loses
        the difference. MB6 loses what vcas gains."""
        ref = self.choice
        k = choice["pair_fingers"] / ref["pair_fingers"]
        m = choice["cascode_finger_um"] / ref["cascode_finger_um"]
        before = {name: opcheck.margin(self.points[corner_name]["margins"]["devices"][name]) for name in ("M1", "MB6")}
        cascode = self.gate_shift(corner_name, "M3", k / m)
        replica = self.gate_shift(corner_name, "MC", 1 / m)
        return {"M1": before["M1"] + replica - cascode, "MB6": before["MB6"] - replica}

    def idd(self, corner_name, choice):
        point = self.points[corner_name]
        k = choice["pair_fingers"] / self.choice["pair_fingers"]
        return point["idd"] + 2 * point["devices"]["M1"]["ids"] * (k - 1)

    def figures(self, choice, nodes=None, points=None):
        """gain_db and sel_db per (corner, flo), idd_ma per corner; points narrows them."""
        bench = self.design["bench"]
        out = {}
        for corner_name in self.corners:
            wanted = [flo for flo in self.design["band"]["flo_points"]
                      if points is None or (corner_name, flo) in points]
            if not wanted:
                continue
            n = nodes[corner_name] if nodes else self.node(corner_name, choice)
            for flo in wanted:
                figures = stage.figures(n, flo, bench["tone_offsets"], self.design["band"]["blocker_offset"],
                                        gap_fraction=self.gaps[corner_name])
                out[(corner_name, flo)] = {key: value + self.offsets[key] for key, value in figures.items()}
        return out


def slack(limits, figures, idd, area=None):
    """Distance of every row from its limit, positive inside it: (row, value, slack).

    Rows at a point that figures does not hold are left out."""
    result = []
    for row in limits["rows"]:
        if row["figure"] in ("gain_db", "sel_db"):
            if (row["corner"], row["flo"]) not in figures:
                continue
            value = figures[(row["corner"], row["flo"])][row["figure"]]
        elif row["figure"] == "idd_ma":
            value = idd[row["corner"]] * 1e3
        elif area is not None:
            value = area
        else:
            continue
        distance = value - row["limit"] if row["bound"] == "min" else row["limit"] - value
        result.append((row, value, distance))
    return result


def worst(rows, kinds=("gain_db", "sel_db")):
    """The row furthest outside (or least inside) its limit among those kinds; ties go to the first."""
    chosen = [entry for entry in rows if entry[0]["figure"] in kinds]
    if not chosen:
        raise SizingError(f"no row of {', '.join(kinds)} to judge")
    return min(chosen, key=lambda entry: entry[2])


def screen_points(model):
    """The corner and band points of the rows that bind the reference, SCREEN_ROWS of gain and of selectivity."""
    rows = slack(model.limits, model.figures(model.choice), {name: model.idd(name, model.choice)
                                                               for name in model.corners})
    points = set()
    for kind in ("gain_db", "sel_db"):
        ranked = sorted((entry for entry in rows if entry[0]["figure"] == kind), key=lambda entry: entry[2])
        points.update((entry[0]["corner"], entry[0]["flo"]) for entry in ranked[:SCREEN_ROWS])
    return points


def search(model, design):
    """Candidates in order of their worst gain or selectivity slack at every row, best first."""
    margins = design["margins"]
    idd_rows = [row for row in model.limits["rows"] if row["figure"] == "idd_ma"]
    idd_cap = min(row["limit"] for row in idd_rows) / (1 + margins["idd"] / 100) * 1e-3
    reference = model.choice
    overridden = {"pair_fingers": "M1", "cascode_finger_um": "M3", "rd_l_um": "RD", "sw_w_um": "SW",
                  "cin_um": "CIN", "cc_um": "CC", "cf_um": "CF"}

    def values(key, grid):
        return [reference[key]] if overridden[key] in design["overrides"] else list(grid)

    points = screen_points(model)
    screened = []
    for f1, f3, rd, cin, cc, cf in itertools.product(values("pair_fingers", PAIR_FINGERS),
                                                     values("cascode_finger_um", CASCODE_FINGERS_UM),
                                                     values("rd_l_um", RD_LENGTHS_UM), values("cin_um", CIN_SIDES_UM),
                                                     values("cc_um", CC_SIDES_UM), values("cf_um", CF_SIDES_UM)):
        base = {"pair_fingers": f1, "cascode_finger_um": f3, "rd_l_um": rd, "cin_um": cin, "cc_um": cc, "cf_um": cf}
        idd = {name: model.idd(name, base) for name in model.corners}
        if max(idd.values()) > idd_cap:
            continue
        if min(min(model.margins(name, base).values()) for name in model.corners) < opcheck.MARGIN_MIN_V + MARGIN_GUARD_V:
            continue
        options = []
        for w in values("sw_w_um", SWITCH_WIDTHS_UM):
            choice = {**base, "sw_w_um": w}
            rows = slack(model.limits, model.figures(choice, points=points), idd)
            options.append((w, choice, rows, worst(rows, ("sel_db",))[1]))
        best_sel = max(option[3] for option in options)
        _, choice, rows, _ = min((option for option in options if option[3] >= best_sel - SWITCH_WINDOW_DB),
                                 key=lambda option: option[0])
        screened.append((worst(rows)[2], -max(idd.values()), choice, idd))
    if not screened:
        raise SizingError(f"no candidate keeps the supply current under {idd_cap * 1e3:.2f} mA "
                          f"(the limit less the {margins['idd']:g}% margin) and the input pair and MB6 "
                          f"{(opcheck.MARGIN_MIN_V + MARGIN_GUARD_V) * 1e3:.0f} mV above V_Dsat")
    screened.sort(key=lambda entry: (entry[0], entry[1]), reverse=True)
    ranked = []
    for _, _, choice, idd in screened[:FULL_CANDIDATES]:
        rows = slack(model.limits, model.figures(choice), idd)
        ranked.append((worst(rows)[2], -max(idd.values()), choice, idd))
    ranked.sort(key=lambda entry: (entry[0], entry[1]), reverse=True)
    return [(choice, idd) for _, _, choice, idd in ranked], len(screened), points


def area_um2(devices, folder):
    """Bounding box of the layout of a device table, from a layout trial."""
    from .layout import block  # KLayout and gdstk only when a layout is tried
    import gdstk

    rec = {"cell": "npath_gm", "source": "sizing trial", "devices": devices}
    netlist.add_tiles(rec["devices"])
    block.build(rec, Path(folder))
    library = gdstk.read_gds(str(Path(folder) / "npath_gm.gds"))
    top = [cell for cell in library.top_level() if cell.name == "npath_gm"]
    if len(top) != 1:
        raise SizingError("the layout trial has no npath_gm top cell")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def cpu_seconds():
    """CPU time of this process and of its finished children (ngspice, the layout trial's KLayout)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Operating points

def pre_layout_netlist(design, devices, folder):
    """The record of a device table and its pre-layout netlist, written into folder."""
    rec = netlist.record({**design, "devices": devices}, design.get("source", "sizing"))
    path = Path(folder) / f"{rec['cell']}_wiring.spice"
    path.write_text(netlist.schematic(rec, wiring=True))
    return rec, path


def operating_points(design, devices, corners, folder):
    """stage operating points of a device table at every corner, on its pre-layout netlist."""
    rec, path = pre_layout_netlist(design, devices, folder)
    points = {}
    for name, corner in corners.items():
        try:
            points[name] = stage.operating_point(path, corner, rec["cell"])
        except stage.StageError as error:
            raise SizingError(f"operating point: {error}") from None
    return points


def op_margins(points):
    """Transistors under the V_DS - V_Dsat margin at each corner: {corner: [(name, volts)]}."""
    return {name: opcheck.margin_failures(point["margins"]) for name, point in points.items()
            if opcheck.margin_failures(point["margins"])}


def loop_shares(points):
    """Share of the common-mode loop's tail current in its sense side, per corner."""
    shares = {}
    for name, point in points.items():
        missing = [device for device in ("MA1", "MAT") if device not in point["devices"]]
        if missing:
            raise SizingError(f"{name}: the operating point has no {missing[0]}")
        tail = point["devices"]["MAT"]["ids"]
        if not tail > 0:
            raise SizingError(f"{name}: the common-mode loop's tail carries no current")
        shares[name] = point["devices"]["MA1"]["ids"] / tail
    return shares


def loop_failures(shares, low=SHARE_MIN, high=SHARE_MAX):
    return {name: share for name, share in shares.items() if not low <= share <= high}


def centred(shares, low=SHARE_MIN, high=SHARE_MAX, guard=SHARE_GUARD):
    """Whether every share keeps the guard from both ends of the window."""
    return all(low + guard <= share <= high - guard for share in shares.values())


def next_ras(history, low=SHARE_MIN, high=SHARE_MAX, step=RAS_STEP_UM, span=RAS_RANGE_UM):
    """RAS length for the next round from (length, least share, greatest share) of the rounds so far.

    The floor current that RAS sets, and with it every share, goes nearly as
    1/RAS, so the step is taken in 1/RAS. It puts the least and the greatest
    share equally far inside the window, each moving with a fixed slope
    first and with the secant through the last two rounds after that. The
    greatest share moves faster than the least, so the secants differ. At
    most a doubling or halving of 1/RAS in one round, kept on the 5 nm grid
    within the span."""
    length, least, greatest = history[-1]
    g = 1 / length
    slopes = [step, step]
    if len(history) > 1 and abs(history[-1][0] - history[-2][0]) > 1e-9:
        (l0, a0, b0), (l1, a1, b1) = history[-2], history[-1]
        run = 1 / l1 - 1 / l0
        slopes = [secant if secant > 0 else step for secant in ((a1 - a0) / run, (b1 - b0) / run)]
    # least + s0 d - low = high - (greatest + s1 d)
    wanted = g + ((high - greatest) - (least - low)) / (slopes[0] + slopes[1])
    wanted = min(max(wanted, g / 2), 2 * g)
    length = min(max(1 / wanted, span[0]), span[1])
    return round(length * 200) / 200


def cm_loop_corner(path, corner, folder):
    """The cmloop bench at one corner: the figures of its worst LO state, or why it has none, and its ngspice runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    try:
        header.write_text(spice.corner_header(corner))
        state, figures = cmloop.run(path, header, folder)
        entry = {"state": state, **{key: float(figures[key]) for key in CM_FIGURES}}
    except (cmloop.LoopError, spice.SpiceError) as error:
        entry = {"error": str(error)}
    return entry, len(list(folder.glob("cmloop_*.sp")))


def cm_loops(path, corners, folder, jobs=CM_JOBS):
    """The cmloop bench on one netlist at every corner, jobs at a time: ({corner: entry}, ngspice runs)."""
    # The bench prints every LO state, and the flow prints its own summary
    with contextlib.redirect_stdout(io.StringIO()), ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(cm_loop_corner, path, corner, Path(folder) / name)
                   for name, corner in corners.items()}
        done = {name: future.result() for name, future in futures.items()}
    return {name: entry for name, (entry, _) in done.items()}, sum(runs for _, runs in done.values())


def cm_loop_failures(loops, limit=CM_PM_MIN_DEG + CM_PM_GUARD_DEG):
    """Corners whose loop has too little phase margin or none (no single unity-gain crossing, a bench that stopped)."""
    failures = {}
    for name, entry in loops.items():
        margin = entry.get("cm_pm_deg")
        if "error" in entry:
            failures[name] = entry["error"]
        elif not isinstance(margin, (int, float)):
            failures[name] = "the bench gave no phase margin"
        elif not margin >= limit:
            failures[name] = f"phase margin {margin:.2f} deg (at least {limit:g} with the guard)"
    return failures


def cm_loop_worst(loops):
    """The corner with the least phase margin; one without figures comes before any that has them."""
    if not loops:
        raise SizingError("no corner of the common-mode loop to judge")

    def margin(name):
        value = loops[name].get("cm_pm_deg")
        return value if isinstance(value, (int, float)) and value == value else -math.inf

    return min(loops, key=margin)


def rounded(figures):
    return {f"{corner} {flo / 1e9:g} GHz": {key: round(value, 3) for key, value in values.items()}
            for (corner, flo), values in figures.items()}


def misses(rows, margins=None):
    """Rows outside their limit, or (with margins by figure) inside it by less than the margin."""
    out = []
    for row, value, distance in rows:
        short = distance < 0 if margins is None else 0 <= distance < margins.get(row["figure"], 0)
        if short:
            where = f" at {row['corner']}, {row['flo'] / 1e9:g} GHz" if "corner" in row else ""
            bound = "at least" if row["bound"] == "min" else "at most"
            out.append(f"{row['name']}{where}: {value:.3f} ({bound} {row['limit']:g})")
    return out


def size(design, limits, table, work, layout_trial=True, log=print):
    """Size one band; returns the sizing result with its devices, predictions and misses."""
    start = cpu_seconds()
    runs = 0
    cm_runs = 0
    corners = limits["corners"]
    try:
        reference_points = operating_points(design, design["devices"], corners, work)
        runs += len(corners)
        model = Model(design, limits, table["nets"], reference_points, design["devices"])
    except (gmid.GmidError, stage.StageError, spice.SpiceError) as error:
        raise SizingError(f"the band lies outside what the models cover: {error}") from None
    try:
        ranked, count, points = search(model, design)
    except gmid.GmidError as error:
        raise SizingError(f"a candidate lies outside the gm/ID tables: {error}") from None
    log(f"sizing: {count} candidates screened at {len(points)} binding points, best {len(ranked)} at every row")

    margin_db = {"gain_db": design["margins"]["gain"], "sel_db": design["margins"]["sel"]}
    area_cap = next(row["limit"] for row in limits["rows"] if row["figure"] == "area_um2")
    area_design = area_cap / (1 + design["margins"]["area"] / 100)
    tried = []
    chosen = None
    rounds = 0
    fixed_ras = "RAS" in design["overrides"]
    for choice, _ in ranked:
        if rounds == VERIFY_ROUNDS:
            break
        history = []
        ras = design["devices"]["RAS"]["l"] * 1e6
        while rounds < VERIFY_ROUNDS:
            devices = candidate_devices(design["devices"], choice, None if fixed_ras else ras)
            for name in design["overrides"]:
                devices[name] = design["devices"][name]
            points_own = operating_points(design, devices, corners, work)
            runs += len(corners)
            rounds += 1
            shares = loop_shares(points_own)
            history.append((ras, min(shares.values()), max(shares.values())))
            log(f"sizing: round {rounds}: RAS {ras:g} um, common-mode loop share "
                + ", ".join(f"{name} {share:.2f}" for name, share in shares.items()))
            if fixed_ras or centred(shares) or rounds == VERIFY_ROUNDS:
                break
            ras = next_ras(history)
            if abs(ras - history[-1][0]) < 1e-9:
                break
        _, path = pre_layout_netlist(design, devices, work)
        cm, cm_count = cm_loops(path, corners, Path(work) / f"cmloop{len(tried) + 1}")
        cm_runs += cm_count
        cm_failed = cm_loop_failures(cm)
        area = None
        if layout_trial:
            with tempfile.TemporaryDirectory(prefix="kranpath-area-") as folder:
                area = area_um2(devices, folder)
        own = Model(design, limits, table["nets"], points_own, devices)
        figures = own.figures(None, nodes=own.base)
        idd = {name: point["idd"] for name, point in points_own.items()}
        rows = slack(limits, figures, idd, area)
        failures = op_margins(points_own)
        loop = loop_failures(shares)
        entry = {"choice": {**choice, "ras_l_um": ras}, "area_um2": area, "figures": figures, "idd": idd,
                 "rows": rows, "margin_failures": failures, "loop_shares": shares, "loop_failures": loop,
                 "cm_loop": cm, "cm_loop_failures": cm_failed, "devices": devices}
        tried.append(entry)
        least = cm_loop_worst(cm)
        log(f"sizing: candidate {len(tried)}: {entry['choice']}, worst {worst(rows)[0]['name']} "
            f"{worst(rows)[1]:.2f}, area {area if area is None else round(area)}, "
            f"op margins {'held' if not failures else failures}, loop {'in range' if not loop else loop}, "
            + (f"cm loop held, least phase margin {cm[least]['cm_pm_deg']:.1f} deg at {least}" if not cm_failed
               else f"cm loop fails at {', '.join(cm_failed)}"))
        if not failures and not loop and not cm_failed and (area is None or area <= area_design):
            chosen = entry
            break
    if chosen is None:
        # none held all: the best by its worst row among those that hold the margins and the loop, else the first
        holding = [entry for entry in tried
                   if not entry["margin_failures"] and not entry["loop_failures"] and not entry["cm_loop_failures"]]
        chosen = max(holding or tried[:1], key=lambda entry: worst(entry["rows"])[2])

    rows = chosen["rows"]
    return {
        "flow": "kranpath.sizing",
        "limits": limits["path"],
        "parasitics": table.get("label", ""),
        "choice": chosen["choice"],
        "extraction_offsets_db": {"gain_db": design["extraction"]["gain"], "sel_db": design["extraction"]["sel"]},
        "predicted": rounded(chosen["figures"]),
        "predicted_idd_ma": {name: round(value * 1e3, 3) for name, value in chosen["idd"].items()},
        "predicted_area_um2": None if chosen["area_um2"] is None else round(chosen["area_um2"], 1),
        "area_design_max_um2": round(area_design, 1),
        "misses": misses(rows),
        "margin_short": misses(rows, margin_db),
        "op_margin_failures": {name: [[device, round(value, 4)] for device, value in found]
                               for name, found in chosen["margin_failures"].items()},
        "loop_shares": {name: round(value, 3) for name, value in chosen["loop_shares"].items()},
        "loop_failures": {name: round(value, 3) for name, value in chosen["loop_failures"].items()},
        "cm_loop": {name: {key: round(value, 3) if key in CM_FIGURES else value for key, value in entry.items()}
                    for name, entry in chosen["cm_loop"].items()},
        "cm_loop_worst": cm_loop_worst(chosen["cm_loop"]),
        "cm_pm_min_deg": CM_PM_MIN_DEG + CM_PM_GUARD_DEG,
        "cm_loop_failures": chosen["cm_loop_failures"],
        "candidates_screened": count,
        "screen_points": sorted(f"{corner} {flo / 1e9:g} GHz" for corner, flo in points),
        "candidates_verified": len(tried),
        "ngspice_runs": runs,
        "cmloop_runs": cm_runs,
        "cpu_s": round(cpu_seconds() - start, 1),
        "idd_design_a": chosen["idd"]["tt"] if "tt" in chosen["idd"] else max(chosen["idd"].values()),
        "devices": chosen["devices"],
    }


def load_inputs(band_path, limits_file=None, parasitics_folder=PARASITICS):
    """Band file, limits and parasitic table, each checked, before anything runs."""
    design = band.load(band_path)
    limits = read_limits(limits_file or limits_path(design["name"]))
    check_band_points(design, limits)
    table = parasitic_table(design["band"]["cell"], parasitics_folder)
    return design, limits, table


def summary(result):
    lines = [f"sizing: {result['candidates_screened']} candidates, {result['candidates_verified']} verified, "
             f"{result['ngspice_runs']} ngspice runs and {result['cmloop_runs']} of the cmloop bench, "
             f"{result['cpu_s']} CPU s"]
    lines.append("sizing: " + ", ".join(f"{key} {value:g}" for key, value in result["choice"].items()))
    for where, values in result["predicted"].items():
        lines.append(f"  {where:18s} gain_db {values['gain_db']:7.2f}  sel_db {values['sel_db']:7.2f}")
    lines.append("  idd_ma " + ", ".join(f"{name} {value:.2f}" for name, value in result["predicted_idd_ma"].items()))
    if result["predicted_area_um2"] is not None:
        lines.append(f"  area_um2 {result['predicted_area_um2']:.0f} (design maximum {result['area_design_max_um2']:.0f})")
    for name, entry in result["cm_loop"].items():
        if "error" in entry:
            lines.append(f"  cm loop {name:8s} no figures: {entry['error']}")
        else:
            lines.append(f"  cm loop {name:8s} cm_pm_deg {entry['cm_pm_deg']:6.1f}  "
                         f"cm_ugf_mhz {entry['cm_ugf_mhz']:7.2f}  cm_loop_db {entry['cm_loop_db']:6.2f}  "
                         f"({entry['state']})")
    for miss in result["misses"]:
        lines.append(f"MISS {miss}")
    for short in result["margin_short"]:
        lines.append(f"margin short {short}")
    for name, reason in result["cm_loop_failures"].items():
        lines.append(f"cm loop fails at {name}: {reason}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath size", description="size a band against its limits")
    parser.add_argument("band", help="band file, e.g. designs/npath_gm.toml")
    parser.add_argument("--limits", help="limits file (default: signoff/BAND.limits.toml)")
    parser.add_argument("--build", default="build", help="build folder; the record goes to BUILD/BAND/sizing.json")
    parser.add_argument("--no-layout-trial", action="store_true", help="leave the area unpredicted")
    args = parser.parse_args(argv)
    try:
        design, limits, table = load_inputs(args.band, args.limits)
        with tempfile.TemporaryDirectory(prefix="kranpath-size-") as work:
            result = size(design, limits, table, work, layout_trial=not args.no_layout_trial)
    except (band.BandError, SizingError) as error:
        print(f"kranpath size: {args.band}: {error}", file=sys.stderr)
        return 2
    rec = netlist.record(design, str(args.band), sizing=result)
    folder = Path(args.build) / design["name"]
    folder.mkdir(parents=True, exist_ok=True)
    scratch = folder / ".sizing.json.part"
    netlist.write_json(rec, scratch)
    scratch.replace(folder / "sizing.json")
    print(summary(result))
    return 1 if result["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
