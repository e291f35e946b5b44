"""Twotone bench accuracy: the chosen set-up against a finer run.

Runs outside CI (make accuracy). Each point runs twice on the same netlist,
models and LO. The finer run has a quarter of the step cap, twice the settle
time and ngspice's default tolerances, but keeps the bench's pivot tolerance,
which guards KLU against a bad node order rather than setting an accuracy;
gain_db and sel_db of the chosen bench must lie within LIMIT_DB of it.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import band, measure, netlist, opcheck, runtime, spice

LIMIT_DB = 0.03
FIGURES = ("gain_db", "sel_db")
# tt at every band point, ff_cold at 0.7 GHz, where the step error of the
# earlier tanh bench was largest, and ss_cold at 1.5 GHz
POINTS = (("tt", 7e8), ("tt", 1.1e9), ("tt", 1.5e9), ("ff_cold", 7e8), ("ss_cold", 1.5e9))
FINER = 4
FINER_SETTLE = 2
FINER_OPTIONS = "klu pivrel=0.1"


class AccuracyError(Exception):
    pass


def deck(rec, corner, flo, cells, finer=False):
    """The twotone deck with the corner's models, f_LO and the netlist, as chosen or finer."""
    if finer:
        text = netlist.twotone(rec, tmax=f"({netlist.TMAX})/{FINER}", options=FINER_OPTIONS,
                               settle_scale=FINER_SETTLE)
    else:
        text = netlist.twotone(rec)
    header = spice.corner_header(corner) + f".param flo={flo:.9g}\n.include {Path(cells).resolve()}\n"
    title, body = text.split("\n", 1)
    return f"{title}\n{header}{body}"


def run_point(rec, corner, flo, cells, finer, folder, timeout):
    output = spice.run(deck(rec, corner, flo, cells, finer), folder, name="run.sp", timeout=timeout)
    (Path(folder) / "run.log").write_text(output)
    figures = measure.twotone(folder)
    cost = runtime.cost(output, str(folder))
    figures["cpu_s"], figures["iterations"] = cost["cpu_s"], cost["iterations"]
    return figures


def compare(chosen, finer, limit=LIMIT_DB):
    """Rows of (figure, chosen, finer, difference, within) for gain_db and sel_db."""
    rows = []
    for name in FIGURES:
        values = []
        for label, figures in (("chosen", chosen), ("finer", finer)):
            if name not in figures:
                raise AccuracyError(f"{name} is missing from the {label} run")
            if not math.isfinite(figures[name]):
                raise AccuracyError(f"{name} of the {label} run is not finite")
            values.append(figures[name])
        difference = values[0] - values[1]
        rows.append((name, values[0], values[1], difference, abs(difference) <= limit))
    return rows


def table(results, limit=LIMIT_DB):
    lines = [f"| corner | f_LO | figure | chosen | finer | difference | within {limit} dB |",
             "|---|---|---|---|---|---|---|"]
    for (corner, flo), (chosen, finer) in results.items():
        for name, value, reference, difference, within in compare(chosen, finer, limit):
            lines.append(f"| {corner} | {flo / 1e9:g} GHz | {name} | {value:.4f} | {reference:.4f} | "
                         f"{difference:+.4f} | {'yes' if within else 'NO'} |")
        lines.append(f"| {corner} | {flo / 1e9:g} GHz | CPU s | {chosen['cpu_s']:.0f} | {finer['cpu_s']:.0f} | | |")
        lines.append(f"| {corner} | {flo / 1e9:g} GHz | Newton iterations | {chosen['iterations']:,} "
                     f"| {finer['iterations']:,} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.accuracy", description=__doc__)
    parser.add_argument("design", help="band file (.toml)")
    parser.add_argument("cells", help="netlist of the cell: extracted or schematic")
    parser.add_argument("folder", help="run folder, one subfolder per run")
    parser.add_argument("--jobs", type=int, default=min(2 * len(POINTS), os.cpu_count() or 1),
                        help="runs at a time, one core each")
    parser.add_argument("--timeout", type=int, default=7200, help="s per run")
    args = parser.parse_args(argv)
    try:
        if not Path(args.cells).is_file():
            raise AccuracyError(f"{args.cells} does not exist")
        rec = netlist.record(band.load(args.design), args.design)
        corners = opcheck.corners()
        opcheck.seed_record(rec, args.folder)
        runs = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for corner, flo in POINTS:
                for label, finer in (("chosen", False), ("finer", True)):
                    folder = Path(args.folder) / f"{corner}_flo_{flo:g}_{label}"
                    runs[(corner, flo, label)] = pool.submit(run_point, rec, corners[corner], flo, args.cells,
                                                             finer, folder, args.timeout)
            results = {(corner, flo): (runs[(corner, flo, "chosen")].result(), runs[(corner, flo, "finer")].result())
                       for corner, flo in POINTS}
        print(f"twotone accuracy on {args.cells}")
        print(f"chosen: step cap {netlist.TMAX}, options {netlist.OPTIONS}; finer: step cap "
              f"({netlist.TMAX})/{FINER}, options {FINER_OPTIONS}, {FINER_SETTLE} times the settle time")
        print(table(results))
        missed = [row for pair in results.values() for row in compare(*pair) if not row[4]]
        if missed:
            print(f"accuracy: {len(missed)} figure(s) differ by more than {LIMIT_DB} dB", file=sys.stderr)
            return 1
        return 0
    except (AccuracyError, runtime.RuntimeReadError, opcheck.OpError, band.BandError, spice.SpiceError, measure.MeasureError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
