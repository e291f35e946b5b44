"""Cost of a bench's runs, read from the run logs of a sign-off run.

usage: python -m kranpath.runtime FOLDER [--budget-iterations N] [--direct-op]

Exit status 1 for a run that cannot be read or an operating point that
needed stepping (with --direct-op), 3 when the runs are readable and only
the iteration budget is exceeded, so that CI can hold that gate back while
its row stands on signoff/pending.

FOLDER is a bench folder of a sign-off run, such as
build/signoff/npath_gm/spec/twotone. Each run folder's run.log holds the
statistics that the deck's 'rusage all' and 'inventory' print, and the notes
ngspice writes when its operating point needs gmin or source stepping.
"""

import argparse
import math
import re
import sys
from pathlib import Path

LOG = "run.log"
OVER_BUDGET = 3

# ngspice's statistics, each printed once by 'rusage all'
COUNTS = {
    "cpu_s": "Total analysis time (seconds)",
    "iterations": "Total iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "equations": "Circuit Equations",
}
WHOLE = ("iterations", "accepted", "rejected", "equations")

# Notes of the operating point's fallbacks
STEPPING = {
    "gmin": re.compile(r"^Note: Starting (?:dynamic |true )?gmin stepping", re.M),
    "source": re.compile(r"^Note: Starting (?:dynamic |true )?source stepping", re.M),
}

INVENTORY = re.compile(r"^Circuit Inventory\s*\n\s*\n((?:[A-Za-z_]\w*: \S+\n)+)", re.M)
TRANSISTOR_KINDS = ("PSP103VA",)


class RuntimeReadError(Exception):
    pass


def statistic(output, label, where):
    found = re.findall(rf"^{re.escape(label)} = (\S+?)\s*$", output, re.M)
    if len(found) != 1:
        raise RuntimeReadError(f"{where}: expected one '{label}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeReadError(f"{where}: cannot read {found[0]!r} in the '{label}' line") from None
    if not math.isfinite(value) or value < 0:
        raise RuntimeReadError(f"{where}: {found[0]} in the '{label}' line is not a count or a time")
    return value


def cpu_seconds(output, where="the run's output"):
    """The one analysis time of a run's output, in s."""
    return statistic(output, COUNTS["cpu_s"], where)


def inventory(output, where):
    """Device count by kind, from ngspice's 'inventory'."""
    found = INVENTORY.findall(output)
    if len(found) != 1:
        raise RuntimeReadError(f"{where}: expected one 'Circuit Inventory', found {len(found)}")
    kinds = {}
    for line in found[0].splitlines():
        kind, _, count = line.partition(": ")
        if not count.isdigit() or kind in kinds:
            raise RuntimeReadError(f"{where}: cannot read the inventory line {line!r}")
        kinds[kind] = int(count)
    return kinds


def cost(output, where="the run's output"):
    """CPU s, Newton iterations, time points, size and operating-point stepping of one run."""
    row = {}
    for key, label in COUNTS.items():
        value = statistic(output, label, where)
        if key in WHOLE and value != int(value):
            raise RuntimeReadError(f"{where}: {value:g} in the '{label}' line is not a whole count")
        row[key] = int(value) if key in WHOLE else value
    kinds = inventory(output, where)
    row["devices"] = sum(kinds.values())
    row["transistors"] = sum(kinds.get(kind, 0) for kind in TRANSISTOR_KINDS)
    row["stepping"] = [name for name, pattern in STEPPING.items() if pattern.search(output)]
    if row["accepted"] == 0 or row["iterations"] == 0:
        raise RuntimeReadError(f"{where}: no transient time points or iterations")
    return row


def runs(folder):
    """(run name, cost row) of every run folder under folder, by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RuntimeReadError(f"{folder} is not a folder")
    names = sorted(path for path in folder.iterdir() if path.is_dir())
    if not names:
        raise RuntimeReadError(f"{folder} holds no run folders")
    rows = []
    for path in names:
        log = path / LOG
        if not log.is_file():
            raise RuntimeReadError(f"{log} does not exist")
        rows.append((path.name, cost(log.read_text(errors="replace"), str(path))))
    return rows


def table(rows):
    lines = ["| run | CPU s | accepted points | rejected points | Newton iterations | iterations a point "
             "| equations | devices | transistors | OP stepping |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows:
        lines.append(f"| {name} | {row['cpu_s']:.1f} | {row['accepted']:,} | {row['rejected']:,} "
                     f"| {row['iterations']:,} | {row['iterations'] / row['accepted']:.2f} | {row['equations']:,} "
                     f"| {row['devices']:,} | {row['transistors']} | {', '.join(row['stepping']) or 'none'} |")
    total = {key: sum(row[key] for _, row in rows) for key in ("cpu_s", "accepted", "rejected", "iterations")}
    lines.append(f"| sum of {len(rows)} runs | {total['cpu_s']:.1f} | {total['accepted']:,} | {total['rejected']:,} "
                 f"| {total['iterations']:,} | {total['iterations'] / total['accepted']:.2f} | | | | |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.runtime", description=__doc__.strip().splitlines()[0])
    parser.add_argument("folder", help="bench folder of a sign-off run, one subfolder per run")
    parser.add_argument("--budget-iterations", type=int, default=None,
                        help="fail when the runs take more Newton iterations than this in all")
    parser.add_argument("--direct-op", action="store_true",
                        help="fail when an operating point needed gmin or source stepping")
    args = parser.parse_args(argv)
    try:
        rows = runs(args.folder)
    except RuntimeReadError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1

    text, total = table(rows)
    print(text)
    status = 0
    if args.budget_iterations is not None:
        ratio = total["iterations"] / args.budget_iterations
        print(f"Newton iterations {total['iterations']:,} against a budget of {args.budget_iterations:,} "
              f"(ratio {ratio:.2f}); CPU {total['cpu_s']:.0f} s")
        if ratio > 1:
            print(f"runtime: {total['iterations']:,} Newton iterations exceed the budget of "
                  f"{args.budget_iterations:,}", file=sys.stderr)
            status = OVER_BUDGET
    if args.direct_op:
        stepped = [name for name, row in rows if row["stepping"]]
        if stepped:
            print(f"runtime: {len(stepped)} operating point(s) needed stepping: {', '.join(stepped)}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
