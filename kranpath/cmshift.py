"""Output common mode of the extracted npath_gm against its pre-layout netlist, at every corner."""

import argparse
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import opcheck, spice

LIMIT_MV = 20.0
WORKERS = 2
PRELAYOUT = "pre-layout"
EXTRACTED = "extracted"
SIDES = (PRELAYOUT, EXTRACTED)


class ShiftError(Exception):
    pass


def common_mode(point):
    return (point["OUTP"] + point["OUTN"]) / 2


def check_netlist(side, path):
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{side} netlist {path}: file not found")
    if not path.read_text().strip():
        raise ShiftError(f"{side} netlist {path}: file is empty")


def levels(paths, table, workers=WORKERS):
    """Output common mode of each netlist at each corner, {side: {corner: volts}}."""
    # The two netlists of a corner run side by side, two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(side, name): pool.submit(opcheck.run, paths[side], table[name])
                for name in table for side in paths}
    found = {side: {} for side in paths}
    failures = []
    for (side, name), job in jobs.items():
        try:
            found[side][name] = common_mode(job.result())
        except (opcheck.OpError, spice.SpiceError) as error:
            failures.append(f"{side} netlist at {name}: {error}")
    if failures:
        raise ShiftError("; ".join(failures))
    return found


def compare(found, names):
    """One row per corner: both levels and the extracted one's shift from the pre-layout one."""
    rows = []
    for name in names:
        for side in SIDES:
            if name not in found.get(side, {}):
                raise ShiftError(f"no {side} operating point at {name}")
        prelayout, extracted = found[PRELAYOUT][name], found[EXTRACTED][name]
        rows.append({"corner": name, "prelayout_v": prelayout, "extracted_v": extracted,
                     "shift_mv": (extracted - prelayout) * 1e3})
    if not rows:
        raise ShiftError("no corner to compare")
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row["shift_mv"]))


def beyond(rows, limit=LIMIT_MV):
    return [row for row in rows if abs(row["shift_mv"]) > limit]


def report(rows):
    lines = [f"{'corner':8s} {'pre-layout V':>12s} {'extracted V':>12s} {'shift mV':>9s}"]
    for row in rows:
        lines.append(f"{row['corner']:8s} {row['prelayout_v']:12.4f} {row['extracted_v']:12.4f} "
                     f"{row['shift_mv']:+9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.cmshift", description=__doc__.split("\n")[0])
    parser.add_argument("prelayout", help="netlist of pre-layout runs (build/npath_gm/npath_gm_wiring.spice)")
    parser.add_argument("extracted", help="extracted netlist (build/signoff/npath_gm/netlists/npath_gm.spice)")
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default: all)")
    args = parser.parse_args(argv)

    # Exit 2 when an input or a run cannot be read, 1 for a shift over the limit
    try:
        table = opcheck.corners()
        names = args.corner or list(table)
        for name in names:
            if name not in table:
                raise ShiftError(f"unknown corner {name}")
        paths = {PRELAYOUT: args.prelayout, EXTRACTED: args.extracted}
        for side, path in paths.items():
            check_netlist(side, path)
        rows = compare(levels(paths, {name: table[name] for name in names}), names)
    except (ShiftError, opcheck.OpError) as error:
        print(f"cmshift: {error}", file=sys.stderr)
        return 2

    print(f"Output common mode, extracted against pre-layout (limit {LIMIT_MV:g} mV)")
    print(report(rows))
    failures = beyond(rows)
    for row in failures:
        print(f"FAIL {row['corner']}: the extracted output common mode lies {row['shift_mv']:+.1f} mV "
              f"from the pre-layout one, over {LIMIT_MV:g} mV")
    row = worst(rows)
    print(f"worst corner: {row['corner']}, {row['shift_mv']:+.1f} mV")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        # CI may excuse exit 1 as a known shift, so a crash must not end with it
        traceback.print_exc()
        sys.exit(2)
