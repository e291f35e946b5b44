"""Post step of the twotone bench: gain at f_LO, selectivity and supply current."""

import math
import os
import sys
from pathlib import Path

import numpy as np

PLAN_FILE = "twotone.plan"
DATA_FILE = "twotone.dat"
PLAN_KEYS = ("flo", "tone1", "tone2", "tone3", "blocker", "tstop", "window", "lookback")
IN_BAND = ("tone1", "tone2", "tone3")
TONES = IN_BAND + ("blocker",)
COLUMNS = ("vout", "vin", "idd")

# Limits
SETTLE_DB = 0.05
BIN_SLACK = 1e-6

# A tone more than 60 dB under the largest input tone counts as missing. An
# absent source still leaves rounding noise in its bin, never an exact zero.
MISSING_INPUT = 1e-3

# wrdata prints 9 significant digits unless numdgt is raised. A step that is
# not a short decimal (400 ns / 2048) then spreads by about 1e-5 from rounding
# alone, so the deck should set numdgt=15 before wrdata.
STEP_SPREAD = 1e-6

# Sample times are matched to window edges within this fraction of a step.
TIME_SLACK = 1e-3


class MeasureError(Exception):
    pass


def read_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    return text


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: cannot parse number {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {text!r} is not finite")
    return value


def parse_plan(path, keys=PLAN_KEYS, optional=()):
    entries = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip().lower(), value.strip()
        if not equals or not name or not value or len(name.split()) != 1:
            raise MeasureError(f"{path} line {number}: cannot parse {line.strip()!r}, expected 'name = value'")
        if name in entries:
            raise MeasureError(f"{path} line {number}: key '{name}' given twice")
        entries[name] = (number, value)

    plan = {}
    for key in tuple(keys) + tuple(optional):
        if key not in entries:
            if key in optional:
                continue
            raise MeasureError(f"{path}: key '{key}' missing")
        number, value = entries[key]
        plan[key] = parse_number(value, f"{path} line {number} ({key})")
        if plan[key] <= 0:
            raise MeasureError(f"{path} line {number}: {key} = {value} must be positive")
    return plan


def read_record(path, columns=COLUMNS, scale="time"):
    """The columns of a wrdata file with wr_singlescale and wr_vecnames, scale first."""
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), start=1) if line.strip()]
    header_line, header = lines[0]
    names = [name.lower() for name in header]
    if names[0] != scale:
        raise MeasureError(f"{path} line {header_line}: header starts with {header[0]!r}, expected '{scale}'")
    for name in columns:
        if name not in names:
            raise MeasureError(f"{path}: column '{name}' missing from header {' '.join(header)!r}")
        if names.count(name) > 1:
            raise MeasureError(f"{path}: column '{name}' appears twice in the header")

    # Parse rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: cannot parse, {len(fields)} fields for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: cannot parse {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    table = np.array(rows)

    # Keep the columns the post step uses, all finite
    record = {}
    for name in (scale,) + tuple(columns):
        column = table[:, names.index(name)]
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            number = lines[1 + bad[0]][0]
            raise MeasureError(f"{path} line {number}: {name} sample {column[bad[0]]} is not finite")
        record[name] = column
    return record


def resample(record, step, tstop):
    """The record on a uniform grid of the given step from its first sample to tstop.

    ngspice writes the points its step control chose. Linear interpolation onto
    a fine grid leaves an error of a few tenths of a percent that changes from
    window to window when the points are irregular, which the settling check
    reads as a drift. Cubic (four-point Lagrange) interpolation leaves none
    that matters.
    """
    time = record["time"]
    if len(time) < 4:
        raise MeasureError(f"{len(time)} samples, at least four are needed to interpolate")
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"time does not increase at t = {time[where + 1]:.9g} s")
    count = int(math.floor((tstop - time[0]) / step + TIME_SLACK)) + 1
    grid = time[0] + np.arange(count) * step
    if time[-1] < grid[-1] - TIME_SLACK * step:
        raise MeasureError(f"record ends at {time[-1]:.9g} s, before tstop = {tstop:.9g} s (truncated)")

    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, len(time) - 3)
    nodes = [time[index + shift] for shift in (-1, 0, 1, 2)]
    weights = []
    for k, node in enumerate(nodes):
        weight = np.ones_like(grid)
        for j, other in enumerate(nodes):
            if j != k:
                weight *= (grid - other) / (node - other)
        weights.append(weight)

    uniform = {"time": grid}
    for name, values in record.items():
        if name != "time":
            uniform[name] = sum(weight * values[index + shift] for weight, shift in zip(weights, (-1, 0, 1, 2)))
    return uniform


def sample_step(time):
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasureError(f"time does not increase ({time[0]:.6g} s to {time[-1]:.6g} s)")
    spread = (steps.max() - steps.min()) / step
    if spread > STEP_SPREAD:
        where = int(np.argmax(np.abs(steps - step)))
        raise MeasureError(
            f"time step is not uniform, relative spread {spread:.3g} exceeds {STEP_SPREAD:g} "
            f"(worst at t = {time[where]:.9g} s, wrdata needs numdgt=15)"
        )
    return step


def window_samples(window, step):
    count = window / step
    whole = round(count)
    if whole < 1 or abs(count - whole) > STEP_SPREAD * whole:
        raise MeasureError(f"window {window:.6g} s is {count:.6f} samples of {step:.6g} s, not a whole number")
    return whole


def window_slices(time, plan):
    step = sample_step(time)
    count = window_samples(plan["window"], step)
    tstop = plan["tstop"]
    if time[-1] < tstop - TIME_SLACK * step:
        raise MeasureError(f"record ends at {time[-1]:.9g} s, before tstop = {tstop:.9g} s (truncated)")

    slices = []
    for start_time in (tstop - plan["window"], tstop - plan["window"] - plan["lookback"]):
        start = math.ceil((start_time - time[0]) / step - TIME_SLACK)
        if start < 0 or start + count > len(time):
            raise MeasureError(
                f"record from {time[0]:.9g} s to {time[-1]:.9g} s is too short for the window "
                f"from {start_time:.9g} s (window {plan['window']:.6g} s, lookback {plan['lookback']:.6g} s)"
            )
        slices.append(slice(start, start + count))
    late, early = slices
    return late, early


def dft_bin(name, frequency, window):
    position = frequency * window
    whole = round(position)
    if abs(position - whole) > BIN_SLACK:
        raise MeasureError(
            f"{name} at {frequency:.9g} Hz is not on a DFT bin, f*window = {position:.6f} (window {window:.6g} s)"
        )
    return whole


def tone_bins(plan):
    lo_bin = dft_bin("flo", plan["flo"], plan["window"])
    bins = {}
    for name in TONES:
        bins[name] = dft_bin(name, plan[name], plan["window"])
        for other, other_bin in bins.items():
            if other != name and other_bin == bins[name]:
                raise MeasureError(f"{name} and {other} fall on the same DFT bin {other_bin}")
    return lo_bin, bins


def tone_phasors(samples, bins):
    # Reduce k*n modulo N in integers to keep the phase argument exact.
    count = len(samples)
    index = np.arange(count)
    phasors = {}
    for name, k in bins.items():
        if not 0 < k < count / 2:
            raise MeasureError(f"{name} on bin {k} is outside the usable bins 1 to {(count - 1) // 2} of {count} samples")
        kernel = np.exp(-2j * np.pi * ((k * index) % count) / count)
        phasors[name] = complex(2.0 / count * np.dot(samples, kernel))
    return phasors


def fit_at_lo(offsets, values):
    # Lagrange form of the quadratic through three points, evaluated at 0
    if len(offsets) != 3 or len(values) != 3:
        raise MeasureError(f"quadratic fit needs three points, got {len(offsets)}")
    if len(set(offsets)) != 3:
        raise MeasureError(f"quadratic fit needs three distinct offsets, got {list(offsets)}")
    total = 0.0
    for i, value in enumerate(values):
        weight = 1.0
        for j, offset in enumerate(offsets):
            if j != i:
                weight *= -offset / (offsets[i] - offset)
        total += weight * value
    return total


def check_settled(late, early):
    worst_name, worst_db = None, 0.0
    for name in late:
        if late[name] <= 0 or early[name] <= 0:
            raise MeasureError(f"{name}: no output amplitude, settling cannot be judged")
        change_db = 20 * math.log10(late[name] / early[name])
        if abs(change_db) > abs(worst_db):
            worst_name, worst_db = name, change_db
    if abs(worst_db) > SETTLE_DB:
        raise MeasureError(
            f"{worst_name}: |vout| changed by {worst_db:+.4f} dB against the window one lookback earlier, "
            f"limit {SETTLE_DB} dB, not settled"
        )
    return worst_db


def tone_figures(record, windows, lo_bin, bins):
    """gain_db at f_LO from the quadratic fit, blocker_db and sel_db, from vout over vin at the tones."""
    late, early = windows

    vout = tone_phasors(record["vout"][late], bins)
    vin = tone_phasors(record["vin"][late], bins)
    vout_early = tone_phasors(record["vout"][early], bins)

    # Input present at every tone
    largest = max(abs(value) for value in vin.values())
    for name in TONES:
        if abs(vin[name]) <= MISSING_INPUT * largest:
            raise MeasureError(f"{name}: no input at the tone, |vin| = {abs(vin[name]):.3g} V")

    check_settled({name: abs(vout[name]) for name in TONES}, {name: abs(vout_early[name]) for name in TONES})

    # Gain at f_LO and selectivity
    gain = {name: vout[name] / vin[name] for name in TONES}
    offsets = [bins[name] - lo_bin for name in IN_BAND]
    inverse = fit_at_lo(offsets, [1.0 / abs(gain[name]) ** 2 for name in IN_BAND])
    if inverse <= 0:
        raise MeasureError(f"gain_db: fitted 1/|A_V|^2 at f_LO is {inverse:.4g}, not positive")
    gain_db = -10 * math.log10(inverse)
    blocker_db = 20 * math.log10(abs(gain["blocker"]))
    return {"gain_db": gain_db, "blocker_db": blocker_db, "sel_db": gain_db - blocker_db}


def measure(record, windows, lo_bin, bins):
    figures = tone_figures(record, windows, lo_bin, bins)

    # Supply current, ngspice reports i(vdd) negative when VDD delivers
    late, _ = windows
    idd_ma = -1e3 * float(np.mean(record["idd"][late]))
    if idd_ma <= 0:
        raise MeasureError(f"idd_ma: supply current {idd_ma:.4g} mA is not positive, check the sign of i(vdd)")

    return {"gain_db": figures["gain_db"], "sel_db": figures["sel_db"], "idd_ma": idd_ma}


def twotone(rundir):
    plan_path = Path(rundir) / PLAN_FILE
    data_path = Path(rundir) / DATA_FILE
    plan = parse_plan(plan_path, optional=("step",))
    record = read_record(data_path)

    # Name the file behind each structural failure
    try:
        if "step" in plan:
            record = resample(record, plan["step"], plan["tstop"])
        windows = window_slices(record["time"], plan)
    except MeasureError as error:
        raise MeasureError(f"{data_path}: {error}") from None
    try:
        lo_bin, bins = tone_bins(plan)
    except MeasureError as error:
        raise MeasureError(f"{plan_path}: {error}") from None

    return measure(record, windows, lo_bin, bins)


def start_time(record, plan):
    """Time from the end of the VDD ramp until the supply current stays near its operating point."""
    time, idd = record["time"], record["idd"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if time[-1] < plan["tstop"] * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before tstop = {plan['tstop']:.6g} s (truncated)")
    if plan["tolerance"] >= 1:
        raise MeasureError(f"tolerance {plan['tolerance']} must lie below 1")
    if plan["iop"] < plan["floor"]:
        raise MeasureError(
            f"start_us: the operating point draws {plan['iop'] * 1e3:.4g} mA, below the floor of "
            f"{plan['floor'] * 1e3:.4g} mA, so it is the dead state and cannot serve as the target"
        )

    outside = np.flatnonzero(np.abs(idd - plan["iop"]) > plan["tolerance"] * plan["iop"])
    if outside.size and outside[-1] == len(time) - 1:
        raise MeasureError(
            f"start_us: the supply current ends at {idd[-1] * 1e3:.4g} mA, not within "
            f"{plan['tolerance']:.0%} of its operating point {plan['iop'] * 1e3:.4g} mA, so the block did not start"
        )
    if idd[-1] < plan["floor"]:
        raise MeasureError(
            f"start_us: the supply current ends at {idd[-1] * 1e3:.4g} mA, below the floor of "
            f"{plan['floor'] * 1e3:.4g} mA, so the block did not start"
        )
    settled = time[outside[-1] + 1] if outside.size else time[0]
    if plan["tstop"] - settled < plan["hold"]:
        raise MeasureError(
            f"start_us: the supply current entered its band at {settled:.6g} s, less than "
            f"{plan['hold']:.3g} s before the end of the record, so staying there is not shown"
        )
    return max(0.0, settled - plan["tramp"]) * 1e6


def startup(rundir):
    plan = parse_plan(Path(rundir) / "startup.plan", ("iop", "tramp", "tstop", "tolerance", "hold", "floor"))
    record = read_record(Path(rundir) / "startup.dat", ("idd",))
    return {"start_us": start_time(record, plan)}


POSTS = {"twotone": twotone, "startup": startup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in POSTS or len(argv) > 2:
        print(f"usage: python3 -m kranpath.measure {{{'|'.join(POSTS)}}} [RUNDIR]", file=sys.stderr)
        return 2
    rundir = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not rundir:
        print(f"{argv[0]}: no run folder, give it as an argument or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = POSTS[argv[0]](rundir)
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
