"""Twotone bench accuracy: the chosen step cap against a quarter of it.

Runs outside CI (make accuracy). Each point runs twice on the same netlist,
models and LO; gain_db and sel_db of the chosen bench must lie within
LIMIT_DB of the finer run.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import band, measure, netlist, opcheck, runtime, spice

LIMIT_DB = 0.03
FIGURES = ("gain_db", "sel_db")
# tt at both ends of the band, and ff_cold at 0.7 GHz, where the step error
# of the earlier tanh bench was largest
POINTS = (("tt", 7e8), ("tt", 1.5e9), ("ff_cold", 7e8))
FINER = 4


class AccuracyError(Exception):
    pass


def deck(rec, corner, flo, cells, tmax):
    """The twotone deck with the corner's models, f_LO, the netlist and a step cap."""
    text = netlist.twotone(rec, tmax=tmax)
    header = spice.corner_header(corner) + f".param flo={flo:.9g}\n.include {Path(cells).resolve()}\n"
    title, body = text.split("\n", 1)
    return f"{title}\n{header}{body}"


def run_point(rec, corner, flo, cells, tmax, folder, timeout):
    output = spice.run(deck(rec, corner, flo, cells, tmax), folder, name="run.sp", timeout=timeout)
    (Path(folder) / "run.log").write_text(output)
    figures = measure.twotone(folder)
    figures["cpu_s"] = runtime.cpu_seconds(output, str(folder))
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


def table(results, tmax, finer_tmax, limit=LIMIT_DB):
    lines = [f"| corner | f_LO | figure | step cap {tmax} | step cap {finer_tmax} | difference | within {limit} dB |",
             "|---|---|---|---|---|---|---|"]
    for (corner, flo), (chosen, finer) in results.items():
        for name, value, reference, difference, within in compare(chosen, finer, limit):
            lines.append(f"| {corner} | {flo / 1e9:g} GHz | {name} | {value:.4f} | {reference:.4f} | "
                         f"{difference:+.4f} | {'yes' if within else 'NO'} |")
        lines.append(f"| {corner} | {flo / 1e9:g} GHz | CPU s | {chosen['cpu_s']:.0f} | {finer['cpu_s']:.0f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.accuracy", description=__doc__)
    parser.add_argument("design", help="band file (.toml)")
    parser.add_argument("cells", help="netlist of the cell: extracted or schematic")
    parser.add_argument("folder", help="run folder, one subfolder per run")
    parser.add_argument("--jobs", type=int, default=2 * len(POINTS), help="runs at a time, one core each")
    parser.add_argument("--timeout", type=int, default=7200, help="s per run")
    args = parser.parse_args(argv)
    try:
        if not Path(args.cells).is_file():
            raise AccuracyError(f"{args.cells} does not exist")
        rec = netlist.record(band.load(args.design), args.design)
        corners = opcheck.corners()
        opcheck.seed_record(rec, args.folder)
        finer_tmax = f"({netlist.TMAX})/{FINER}"
        runs = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for corner, flo in POINTS:
                for label, tmax in (("chosen", netlist.TMAX), ("finer", finer_tmax)):
                    folder = Path(args.folder) / f"{corner}_flo_{flo:g}_{label}"
                    runs[(corner, flo, label)] = pool.submit(run_point, rec, corners[corner], flo, args.cells,
                                                             tmax, folder, args.timeout)
            results = {(corner, flo): (runs[(corner, flo, "chosen")].result(), runs[(corner, flo, "finer")].result())
                       for corner, flo in POINTS}
        print(f"twotone accuracy on {args.cells}")
        print(table(results, netlist.TMAX, finer_tmax))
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
