"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos: the sweep that writes them and the lookup that reads them."""

import argparse
import hashlib
import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import opcheck, spice

DATA = Path(__file__).resolve().parent.parent / "data" / "gmid"
COMMAND = "python -m kranpath.gmid sweep (make gmid)"

# Lengths in um that the sizing flow uses
LENGTHS_UM = {
    "sg13_lv_nmos": (0.13, 0.2, 0.5, 1.0),
    "sg13_lv_pmos": (0.13, 0.2, 0.3, 0.5, 1.0),
}

# Reference device: two 5 um fingers on a shared drain, as the block's rows
WIDTH_UM = 10
FINGERS = 2

# Bias grid in V, magnitudes for the pmos (V_SG, V_SD, V_BS). V_DS = 0.05 V
# gives the switches' on-resistance, 0.25 V is the input pair's own V_DS just
# above V_Dsat in moderate inversion, and 0.8 V tops the cascode and bias
# devices. A device with V_Dsat near 0.25 V (the bleed) interpolates from a
# curve that has barely left triode, which costs it 2 to 4% of g_m/I_D.
VGS_MAX_V = 1.32
VGS_STEP_V = 0.01
VDS_V = (0.05, 0.25, 0.8)
VSB_V = (0.0, 0.2, 0.4)

MAX_JOBS = 3

# Operating-point values read from the PSP instance
OP_KEYS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd", "rg", "vth", "vdss", "vgs", "vds", "vsb")

# Table columns after vgs, their file units and the factor from file unit to SI
COLUMNS = ("id_w", "gm_id", "gds_w", "cgg_w", "cdd_w", "vth", "vdsat")
FILE_UNITS = {"id_w": "uA/um", "gm_id": "1/V", "gds_w": "uS/um", "cgg_w": "fF/um", "cdd_w": "fF/um", "vth": "V",
              "vdsat": "V"}
TO_SI = {"id_w": 1.0, "gm_id": 1.0, "gds_w": 1.0, "cgg_w": 1e-9, "cdd_w": 1e-9, "vth": 1.0, "vdsat": 1.0}

# Interpolated on a log scale because they span decades across V_GS
LOG_COLUMNS = ("id_w", "gds_w")

HEADER_KEYS = ("kit", "device", "corner", "process", "temp_c", "width_um", "fingers",
               "lengths_um", "vds_v", "vsb_v", "vgs_v", "columns")
BLOCK = re.compile(r"^block l_um=(\S+) vds_v=(\S+) vsb_v=(\S+)$")

# Grid comparisons, in V or um
TOLERANCE = 1e-6


class GmidError(Exception):
    pass


def volts(value):
    """A SPICE number without a negative zero, e.g. -0.0 -> '0'."""
    return f"{value + 0.0:.6g}"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DATA), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["volts"] = volts
    return env


def sign(device):
    if device not in LENGTHS_UM:
        raise GmidError(f"no gm/ID table for device {device!r}; known devices: {', '.join(LENGTHS_UM)}")
    return 1 if device.endswith("nmos") else -1


def models():
    return spice.kit_root() / "libs.tech" / "ngspice" / "models"


def corner_table():
    try:
        return opcheck.corners()
    except opcheck.OpError as error:
        raise GmidError(str(error)) from None


def vgs_grid(vgs_max=VGS_MAX_V, step=VGS_STEP_V):
    count = round(vgs_max / step) + 1
    if abs((count - 1) * step - vgs_max) > TOLERANCE:
        raise GmidError(f"V_GS range 0 to {vgs_max} V is not a whole number of {step} V steps")
    return np.round(np.arange(count) * step, 9)


def kit_version():
    """Model revision, kit changelog head, a digest of the MOS model files and the ngspice version."""
    kit = spice.kit_root()
    files = [models() / name for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")]
    files.append(kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi")
    digest = hashlib.sha256()
    for path in files:
        try:
            digest.update(path.read_bytes())
        except OSError as error:
            raise GmidError(f"cannot read {path} ({error.strerror})") from None
    header = files[1].read_text(errors="replace")[:3000]
    model = re.search(r"Model:\s*(.+?)\s*\*", header)
    revision = re.search(r"Revision:\s*(\S+)", header)
    if not model or not revision:
        raise GmidError(f"{files[1]}: no Model or Revision line in the header")
    try:
        changelog = (kit / "CHANGELOG.md").read_text(errors="replace")
    except OSError as error:
        raise GmidError(f"cannot read {kit / 'CHANGELOG.md'} ({error.strerror})") from None
    release = re.search(r"^## (.+)$", changelog, re.M)
    if not release:
        raise GmidError(f"{kit / 'CHANGELOG.md'}: no release heading")
    try:
        banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GmidError(f"cannot run ngspice -v ({error})") from None
    simulator = re.search(r"ngspice-(\S+)", banner)
    if not simulator:
        raise GmidError("ngspice -v names no version")
    return {
        "model": f"{model.group(1)} revision {revision.group(1)} ({files[1].name})",
        "release": release.group(1).strip(),
        "digest": digest.hexdigest()[:16],
        "ngspice": f"ngspice-{simulator.group(1)}",
    }


# Figures of one bias point

def figures(op, width_um=WIDTH_UM):
    """Table figures in SI from PSP operating-point values of one instance.

    C_gg and C_dd are totals as seen at the pins: PSP's own cgg and cdd are
    intrinsic, the overlaps and the drain junction come as cgsol, cgdol and cjd.
    The kit's gate interface resistance (rint, 10 ohm on the nmos reference at
    0.13 um) adds gm rg C_gd at the drain when the gate pin is held, so we add
    it too. It is a fixed share per um, since rg scales as 1/W.
    """
    width = width_um * 1e-6
    return {
        "id_w": op["ids"] / width,
        "gm_id": op["gm"] / op["ids"],
        "gds_w": op["gds"] / width,
        "cgg_w": (op["cgg"] + op["cgsol"] + op["cgdol"]) / width,
        "cdd_w": (op["cdd"] + op["cgdol"] + op["cjd"] + op["gm"] * op["rg"] * (op["cgd"] + op["cgdol"])) / width,
        "vdsat": op["vdss"],
        "vth": op["vth"],
    }


# Sweep

class Sweep:
    """Figures of one device at one corner in SI, indexed [length, V_DS, V_SB, V_GS, column]."""

    def __init__(self, device, corner, lengths_um, vds, vsb, vgs, values):
        self.device = device
        self.corner = corner
        self.lengths_um = tuple(lengths_um)
        self.vds = tuple(vds)
        self.vsb = tuple(vsb)
        self.vgs = np.asarray(vgs, dtype=float)
        self.values = np.asarray(values, dtype=float)


def sweep_deck(device, corner, lengths_um, vds_values, vsb_values, vgs_max=VGS_MAX_V):
    return environment().get_template("sweep.sp.j2").render(
        device=device, corner=corner["name"], process=corner["process"], temp=corner["temp"],
        models=models(), lengths=lengths_um, width=WIDTH_UM, fingers=FINGERS, keys=OP_KEYS,
        vds_values=vds_values, vsb_values=vsb_values, vgs_max=vgs_max, vgs_step=VGS_STEP_V,
        sign=sign(device))


def read_block(path, device, lengths_um, vds, vsb, vgs):
    """The op values of every length from one wrdata file, checked against the bias they should hold."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GmidError(f"cannot read {path} ({error.strerror})") from None
    if not lines:
        raise GmidError(f"{path} is empty")
    names = lines[0].split()
    expected = [f"@n.xl{n}.n{device}[{key}]" for n in range(len(lengths_um)) for key in OP_KEYS]
    if names[1:] != expected:
        raise GmidError(f"{path}: columns {' '.join(names[1:4])} ... are not the operating-point values of the deck")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise GmidError(f"{path}: cannot read a row of numbers") from None
    if rows.shape != (len(vgs), len(expected) + 1):
        raise GmidError(f"{path}: {rows.shape[0]} rows of {rows.shape[1] if rows.ndim == 2 else 0} values, "
                        f"expected {len(vgs)} of {len(expected) + 1}")
    if not np.all(np.isfinite(rows)):
        raise GmidError(f"{path}: a value is not finite")
    ops = []
    for n, length in enumerate(lengths_um):
        op = {key: rows[:, 1 + n * len(OP_KEYS) + k] for k, key in enumerate(OP_KEYS)}
        for key, want in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            want = np.broadcast_to(want, op[key].shape)
            row = int(np.argmax(np.abs(op[key] - want)))
            if abs(op[key][row] - want[row]) > TOLERANCE:
                raise GmidError(f"{path}: {device} at L = {length} um sits at {key} {op[key][row]:.6g} V, "
                                f"not the {want[row]:.6g} V of the grid")
        if np.any(op["ids"] <= 0) or np.any(op["gds"] <= 0):
            raise GmidError(f"{path}: {device} at L = {length} um has a drain current or g_ds of 0 or less")
        ops.append(op)
    return ops


def sweep(device, corner, folder, lengths_um=None, vds_values=VDS_V, vsb_values=VSB_V, vgs_max=VGS_MAX_V):
    """Run one ngspice sweep of device at corner in folder; returns a Sweep."""
    lengths_um = tuple(lengths_um or LENGTHS_UM[device])
    vgs = vgs_grid(vgs_max)
    spice.run(sweep_deck(device, corner, lengths_um, vds_values, vsb_values, vgs_max), folder, "sweep.sp")
    values = np.zeros((len(lengths_um), len(vds_values), len(vsb_values), len(vgs), len(COLUMNS)))
    for i, vds in enumerate(vds_values):
        for j, vsb in enumerate(vsb_values):
            ops = read_block(Path(folder) / f"block_{i}_{j}.dat", device, lengths_um, vds, vsb, vgs)
            for n, op in enumerate(ops):
                found = figures(op)
                values[n, i, j] = np.stack([found[key] for key in COLUMNS], axis=-1)
    return Sweep(device, corner["name"], lengths_um, vds_values, vsb_values, vgs, values)


def five_digits(value):
    return f"{value:.5g}"


def table_text(result, corner, kit):
    device = result.device
    polarity = ("nmos biases are V_GS, V_DS and V_SB, source at 0 V" if sign(device) > 0 else
                "pmos biases are magnitudes: vgs is V_SG, vds is V_SD and vsb is V_BS, source at 0 V")
    units = ", ".join(f"{key} {FILE_UNITS[key]}" for key in COLUMNS)
    lines = [
        f"# gm/ID table of {device} at corner {corner['name']} (mos_{corner['process']}, {corner['temp']} C).",
        f"# Generated by {COMMAND} from data/gmid/sweep.sp.j2; do not edit.",
        f"# Kit {spice.KIT}: {kit['model']}, CHANGELOG {kit['release']},",
        f"# MOS model files sha256 {kit['digest']}, simulated with {kit['ngspice']}.",
        f"# Reference device w={WIDTH_UM}u ng={FINGERS} ({WIDTH_UM / FINGERS:g} um fingers, AD, AS, PD and PS from",
        f"# the kit's subcircuit); every per-width figure is divided by the {WIDTH_UM} um total width.",
        f"# The {polarity}.",
        f"# Columns: vgs V, {units}.",
        "# cgg_w is PSP cgg + cgsol + cgdol. cdd_w is PSP cdd + cgdol + cjd + gm rg (cgd + cgdol), so intrinsic,",
        "# overlap, junction and the Miller share of the internal gate resistance, with the gate pin held.",
        "# Each block line gives the length, V_DS and V_SB of the rows below it.",
        f"kit {spice.KIT}",
        f"device {device}",
        f"corner {corner['name']}",
        f"process {corner['process']}",
        f"temp_c {corner['temp']:g}",
        f"width_um {WIDTH_UM:g}",
        f"fingers {FINGERS}",
        "lengths_um " + " ".join(f"{length:g}" for length in result.lengths_um),
        "vds_v " + " ".join(f"{value:g}" for value in result.vds),
        "vsb_v " + " ".join(f"{value:g}" for value in result.vsb),
        f"vgs_v 0 {result.vgs[-1]:g} {VGS_STEP_V:g}",
        "columns vgs " + " ".join(COLUMNS),
    ]
    scale = np.array([TO_SI[key] for key in COLUMNS])
    for n, length in enumerate(result.lengths_um):
        for i, vds in enumerate(result.vds):
            for j, vsb in enumerate(result.vsb):
                lines.append(f"block l_um={length:g} vds_v={vds:g} vsb_v={vsb:g}")
                for vgs, row in zip(result.vgs, result.values[n, i, j] / scale):
                    lines.append(f"{vgs:.2f} " + " ".join(five_digits(value) for value in row))
    return "\n".join(lines) + "\n"


def table_path(device, corner_name, folder=DATA):
    return Path(folder) / f"{device}_{corner_name}.txt"


# Lookup

class Table:
    """One device at one corner; lengths in m, biases in V, figures in SI per metre of width."""

    def __init__(self, device, corner, lengths_um, vds, vsb, vgs, values, source="table"):
        self.device = device
        self.corner = corner
        self.source = source
        self.lengths_um = tuple(lengths_um)
        self.vds = np.asarray(vds, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        internal = np.array(values, dtype=float)
        for key in LOG_COLUMNS:
            internal[..., COLUMNS.index(key)] = np.log(internal[..., COLUMNS.index(key)])
        self.internal = internal

    def where(self):
        return f"{self.device} at {self.corner} ({self.source})"

    def length_index(self, l):
        length_um = l * 1e6
        for n, known in enumerate(self.lengths_um):
            if abs(known - length_um) < 1e-3:
                return n
        raise GmidError(f"L = {length_um:g} um is not a length of {self.where()}; "
                        f"it has {', '.join(f'{known:g}' for known in self.lengths_um)} um")

    def bracket(self, grid, value, name):
        """Lower index and weight of value on grid, refusing anything outside it."""
        if not math.isfinite(value) or value < grid[0] - TOLERANCE or value > grid[-1] + TOLERANCE:
            raise GmidError(f"{name} = {value:g} V is outside {grid[0]:g} to {grid[-1]:g} V of {self.where()}")
        if len(grid) == 1:
            return 0, 0.0
        index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
        weight = (value - grid[index]) / (grid[index + 1] - grid[index])
        return index, float(np.clip(weight, 0.0, 1.0))

    def curve(self, l, vds, vsb):
        """Internal columns along the V_GS grid at (vds, vsb)."""
        n = self.length_index(l)
        i, a = self.bracket(self.vds, vds, "V_DS")
        j, b = self.bracket(self.vsb, vsb, "V_SB")
        i1 = min(i + 1, len(self.vds) - 1)
        j1 = min(j + 1, len(self.vsb) - 1)
        block = self.internal[n]
        return ((1 - a) * (1 - b) * block[i, j] + a * (1 - b) * block[i1, j]
                + (1 - a) * b * block[i, j1] + a * b * block[i1, j1])

    def at(self, l, vgs, vds, vsb):
        """Every figure at one bias: vgs, id_w (A/m), gm_id (1/V), gds_w (S/m), cgg_w and cdd_w (F/m), vth, vdsat."""
        curve = self.curve(l, vds, vsb)
        k, c = self.bracket(self.vgs, vgs, "V_GS")
        k1 = min(k + 1, len(self.vgs) - 1)
        row = (1 - c) * curve[k] + c * curve[k1]
        found = {"vgs": float(vgs)}
        for index, key in enumerate(COLUMNS):
            found[key] = float(math.exp(row[index]) if key in LOG_COLUMNS else row[index])
        return found

    def value(self, key, l, vgs, vds, vsb):
        found = self.at(l, vgs, vds, vsb)
        if key not in found:
            raise GmidError(f"no figure {key!r} in the gm/ID tables; they hold {', '.join(found)}")
        return found[key]

    @staticmethod
    def crossing(vgs, column, target, rising):
        """V_GS where a monotonic column first reaches target."""
        ahead = np.nonzero(column >= target if rising else column <= target)[0]
        k = int(ahead[0])
        if k == 0:
            return float(vgs[0])
        t = (target - column[k - 1]) / (column[k] - column[k - 1])
        return float(vgs[k - 1] + t * (vgs[k] - vgs[k - 1]))

    def from_gm_id(self, gm_id, l, vds, vsb):
        """Every figure at the V_GS where g_m/I_D equals gm_id, on the side above its peak."""
        curve = self.curve(l, vds, vsb)
        column = curve[:, COLUMNS.index("gm_id")]
        peak = int(np.argmax(column))
        where = f"L = {l * 1e6:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V of {self.where()}"
        if gm_id > column[peak]:
            raise GmidError(f"g_m/I_D = {gm_id:g} 1/V is above the largest, {column[peak]:.4g} 1/V at "
                            f"V_GS = {self.vgs[peak]:.2f} V, at {where}")
        if gm_id < column[-1]:
            raise GmidError(f"g_m/I_D = {gm_id:g} 1/V is below the smallest, {column[-1]:.4g} 1/V at "
                            f"V_GS = {self.vgs[-1]:.2f} V, at {where}")
        branch = column[peak:]
        if np.any(np.diff(branch) > 0):
            raise GmidError(f"g_m/I_D does not fall steadily above V_GS = {self.vgs[peak]:.2f} V at {where}")
        return self.at(l, self.crossing(self.vgs[peak:], branch, gm_id, rising=False), vds, vsb)

    def from_id_w(self, id_w, l, vds, vsb):
        """Every figure at the V_GS where I_D/W equals id_w (A/m)."""
        curve = self.curve(l, vds, vsb)
        column = curve[:, COLUMNS.index("id_w")]
        where = f"L = {l * 1e6:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V of {self.where()}"
        if not id_w > 0:
            raise GmidError(f"I_D/W = {id_w:g} A/m must be above 0")
        if np.any(np.diff(column) <= 0):
            raise GmidError(f"I_D/W does not rise steadily with V_GS at {where}")
        target = math.log(id_w)
        if target < column[0] or target > column[-1]:
            raise GmidError(f"I_D/W = {id_w:g} A/m is outside {math.exp(column[0]):.4g} to "
                            f"{math.exp(column[-1]):.4g} A/m at {where}")
        return self.at(l, self.crossing(self.vgs, column, target, rising=True), vds, vsb)


def parse_table(text, source):
    """A Table from the text of a table file, refusing any line it cannot place."""
    header = {}
    places = {}
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]

    def fail(number, message):
        raise GmidError(f"{source}:{number}: {message}")

    position = 0
    for key in HEADER_KEYS:
        if position >= len(lines):
            fail(len(text.splitlines()), f"the file ends before the {key} line")
        number, line = lines[position]
        words = line.split()
        if words[0] != key or len(words) < 2:
            fail(number, f"expected a {key} line, found {line[:60]!r}")
        header[key] = words[1:]
        places[key] = number
        position += 1

    def floats(key, count=None):
        try:
            values = [float(word) for word in header[key]]
        except ValueError:
            fail(places[key], f"cannot read the {key} line as numbers")
        if count is not None and len(values) != count:
            fail(places[key], f"the {key} line holds {len(values)} values, expected {count}")
        return values

    lengths = floats("lengths_um")
    vds = floats("vds_v")
    vsb = floats("vsb_v")
    start, stop, step = floats("vgs_v", 3)
    width = floats("width_um", 1)[0]
    for name, grid in (("lengths_um", lengths), ("vds_v", vds), ("vsb_v", vsb)):
        if any(b <= a for a, b in zip(grid, grid[1:])):
            fail(places[name], f"the {name} values do not rise")
    if start != 0 or step <= 0 or stop <= 0:
        fail(places["vgs_v"], "the vgs_v line must read 0, the last V_GS and the step")
    if width <= 0:
        fail(places["width_um"], "the width must be above 0")
    try:
        vgs = vgs_grid(stop, step)
    except GmidError as error:
        fail(places["vgs_v"], str(error))
    if header["columns"] != ["vgs", *COLUMNS]:
        fail(places["columns"], f"columns {' '.join(header['columns'])}, expected vgs {' '.join(COLUMNS)}")

    values = np.zeros((len(lengths), len(vds), len(vsb), len(vgs), len(COLUMNS)))
    for n, length in enumerate(lengths):
        for i, drain in enumerate(vds):
            for j, bulk in enumerate(vsb):
                if position >= len(lines):
                    fail(len(text.splitlines()), f"the file ends before the block at L = {length:g} um, "
                                                 f"V_DS = {drain:g} V, V_SB = {bulk:g} V")
                number, line = lines[position]
                match = BLOCK.match(line)
                if not match:
                    fail(number, f"expected a block line, found {line[:60]!r}")
                try:
                    found = [float(word) for word in match.groups()]
                except ValueError:
                    fail(number, "cannot read the block line as numbers")
                if any(abs(a - b) > TOLERANCE for a, b in zip(found[:3], (length, drain, bulk))):
                    fail(number, f"block at L = {found[0]:g} um, V_DS = {found[1]:g} V, V_SB = {found[2]:g} V, "
                                 f"expected L = {length:g} um, V_DS = {drain:g} V, V_SB = {bulk:g} V")
                position += 1
                for k, want in enumerate(vgs):
                    if position >= len(lines):
                        fail(len(text.splitlines()), f"the file ends inside the block of line {number}")
                    row_number, row = lines[position]
                    words = row.split()
                    try:
                        numbers = [float(word) for word in words]
                    except ValueError:
                        fail(row_number, f"cannot read {row[:60]!r} as numbers")
                    if len(numbers) != len(COLUMNS) + 1:
                        fail(row_number, f"the row holds {len(numbers)} values, expected {len(COLUMNS) + 1} "
                                         f"(vgs {' '.join(COLUMNS)})")
                    if abs(numbers[0] - want) > TOLERANCE:
                        fail(row_number, f"V_GS {numbers[0]:g} V, expected {want:.2f} V")
                    if not all(math.isfinite(value) for value in numbers):
                        fail(row_number, "a value is not finite")
                    if any(numbers[1 + COLUMNS.index(key)] <= 0 for key in LOG_COLUMNS):
                        fail(row_number, "I_D/W and g_ds/W must be above 0")
                    values[n, i, j, k] = numbers[1:]
                    position += 1
    if position < len(lines):
        fail(lines[position][0], f"unexpected line after the last block: {lines[position][1][:60]!r}")
    values *= np.array([TO_SI[key] for key in COLUMNS])
    table = Table(header["device"][0], header["corner"][0], lengths, vds, vsb, vgs, values, source)
    table.kit = header["kit"][0]
    table.process = header["process"][0]
    table.temp_c = floats("temp_c", 1)[0]
    table.width_um = width
    table.fingers = header["fingers"][0]
    return table


def load(device, corner, kit=spice.KIT, folder=DATA):
    """The table of device at the named corner of the limits file."""
    if kit != spice.KIT:
        raise GmidError(f"no gm/ID tables for kit {kit!r}; the tables cover {spice.KIT} only")
    sign(device)
    path = table_path(device, corner, folder)
    if not path.is_file():
        found = sorted(path.name[len(device) + 1:-4] for path in Path(folder).glob(f"{device}_*.txt"))
        listed = ", ".join(found) if found else "none"
        raise GmidError(f"no gm/ID table of {device} at corner {corner!r} ({path} does not exist); "
                        f"corners with a table: {listed}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GmidError(f"cannot read {path} ({error})") from None
    table = parse_table(text, path)
    for key, want in (("kit", spice.KIT), ("device", device), ("corner", corner)):
        if getattr(table, key) != want:
            raise GmidError(f"{path} holds {key} {getattr(table, key)}, expected {want}")
    locked = corner_table().get(corner)
    if locked is None:
        raise GmidError(f"{path}: corner {corner} is not in {opcheck.LIMITS}")
    if table.process != locked["process"] or table.temp_c != locked["temp"]:
        raise GmidError(f"{path} was swept at mos_{table.process}, {table.temp_c:g} C, but corner {corner} is "
                        f"mos_{locked['process']}, {locked['temp']:g} C; sweep again with {COMMAND}")
    return table


# Single operating point with small-signal checks

STEP_V = 0.005
CHECK_FREQUENCY = 1e6


def point_deck(device, corner, length_um, vgs, vds, vsb):
    steps = [("id_vgs_up", vgs + STEP_V, vds), ("id_vgs_down", vgs - STEP_V, vds),
             ("id_vds_up", vgs, vds + STEP_V), ("id_vds_down", vgs, vds - STEP_V)]
    return environment().get_template("point.sp.j2").render(
        device=device, corner=corner["name"], process=corner["process"], temp=corner["temp"],
        models=models(), length=length_um, width=WIDTH_UM, fingers=FINGERS, keys=OP_KEYS,
        vgs=vgs, vds=vds, vsb=vsb, sign=sign(device), steps=steps, frequency=CHECK_FREQUENCY)


VALUE_LINE = re.compile(r"^(\S+) = (\S+)$", re.M)


def point(device, corner, length_um, vgs, vds, vsb, folder):
    """Figures of the PSP operating point at one bias, in SI per metre, with their second measurements.

    id_branch_w is the drain source's current, gm_fd and gds_fd come from the
    drain current 5 mV either side, and cgg_ac_w and cdd_ac_w from the gate
    and drain admittance at 1 MHz.
    """
    output = spice.run(point_deck(device, corner, length_um, vgs, vds, vsb), folder, "point.sp")
    values = {}
    for name, text in VALUE_LINE.findall(output):
        try:
            values[name] = float(text)
        except ValueError:
            raise GmidError(f"{folder}: cannot read {name} = {text!r}") from None
    prefix = f"@n.xg.n{device}"
    wanted = [f"{prefix}[{key}]" for key in OP_KEYS]
    wanted += ["id_branch", "id_vgs_up", "id_vgs_down", "id_vds_up", "id_vds_down", "cgg_ac", "cdd_ac"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise GmidError(f"{folder}: {missing[0]} missing from the ngspice output")
    found = figures({key: values[f"{prefix}[{key}]"] for key in OP_KEYS})
    width = WIDTH_UM * 1e-6
    found["id_branch_w"] = values["id_branch"] / width
    found["gm_fd"] = (values["id_vgs_up"] - values["id_vgs_down"]) / (2 * STEP_V)
    found["gds_fd"] = (values["id_vds_up"] - values["id_vds_down"]) / (2 * STEP_V)
    found["gm"] = values[f"{prefix}[gm]"]
    found["gds"] = values[f"{prefix}[gds]"]
    found["cjd_w"] = values[f"{prefix}[cjd]"] / width
    found["cgg_ac_w"] = values["cgg_ac"] / width
    found["cdd_ac_w"] = values["cdd_ac"] / width
    return found


# Command line

def run_one(device, corner, work, out, kit):
    result = sweep(device, corner, Path(work) / f"{device}_{corner['name']}")
    path = table_path(device, corner["name"], out)
    path.write_text(table_text(result, corner, kit))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.gmid", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("sweep", help="sweep both devices at every corner and write the tables")
    command.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at a time, at most {MAX_JOBS}")
    command.add_argument("--work", default="build/gmid", help="run folders, one per device and corner")
    command.add_argument("--out", default=str(DATA), help="folder of the tables")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise GmidError(f"--jobs must be 1 to {MAX_JOBS}, got {args.jobs}")
        kit = kit_version()
        corners = corner_table()
        Path(args.out).mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = [pool.submit(run_one, device, corner, args.work, args.out, kit)
                    for device in LENGTHS_UM for corner in corners.values()]
            paths = [run.result() for run in runs]
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (GmidError, spice.SpiceError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    total = 0
    for path in paths:
        size = path.stat().st_size
        total += size
        print(f"{path}  {size} bytes")
    print(f"gmid: {len(paths)} sweeps in {wall:.1f} s wall, {cpu:.1f} s ngspice CPU, "
          f"{args.jobs} at a time; {total} bytes of tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
