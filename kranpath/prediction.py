"""The sizing flow's predictions against a sign-off run's figures, at every corner and band point.

Reads the record of the build (build/BAND/sizing.json, its sizing part) and
the values that signoff run writes (build/signoff/BAND/spec/values.csv),
and writes a short report: predicted, measured and their difference for
gain_db, sel_db and idd_ma. The goal is 1 dB; the specification's proof
asks 2 dB, and the command exits 1 when any gain or selectivity differs by
more, 2 when an input cannot be read.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

GOAL_DB = 1.0
PROOF_DB = 2.0

WHERE = re.compile(r"^(\w+) flo=(\S+)$")
GAIN_ROW = re.compile(r"^gain_\d+g\d+_(\w+)$")
PREDICTED = re.compile(r"^(\w+) (\S+) GHz$")
FIGURES = ("gain_db", "sel_db", "idd_ma")


class PredictionError(Exception):
    pass


def read_predicted(path):
    """{(corner, flo_hz): {gain_db, sel_db, idd_ma}} from a build's sizing record."""
    try:
        rec = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PredictionError(f"no sizing record {path}") from None
    except (OSError, json.JSONDecodeError) as error:
        raise PredictionError(f"cannot read the sizing record {path} ({error})") from None
    sizing = rec.get("sizing") if isinstance(rec, dict) else None
    if not isinstance(sizing, dict) or "predicted" not in sizing or "predicted_idd_ma" not in sizing:
        raise PredictionError(f"{path} holds no predictions; was the band built without the sizing flow?")
    out = {}
    for where, values in sizing["predicted"].items():
        match = PREDICTED.match(where)
        if not match or not isinstance(values, dict):
            raise PredictionError(f"{path}: cannot read the prediction {where!r}")
        corner, ghz = match.group(1), float(match.group(2))
        if corner not in sizing["predicted_idd_ma"]:
            raise PredictionError(f"{path}: no predicted idd_ma at {corner}")
        try:
            out[(corner, round(ghz * 1e9))] = {"gain_db": float(values["gain_db"]), "sel_db": float(values["sel_db"]),
                                                "idd_ma": float(sizing["predicted_idd_ma"][corner])}
        except (KeyError, TypeError, ValueError):
            raise PredictionError(f"{path}: the prediction {where!r} lacks gain_db or sel_db") from None
    if not out:
        raise PredictionError(f"{path}: no predictions")
    return out


def read_measured(path):
    """{(corner, flo_hz): {gain_db, sel_db, idd_ma}} from signoff's values.csv; mismatch samples are left out."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PredictionError(f"no sign-off values {path}; run signoff run first") from None
    except OSError as error:
        raise PredictionError(f"cannot read {path} ({error.strerror})") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PredictionError(f"{path}: expected the columns row, where and value")
    out = {}
    for number, row in enumerate(rows, start=2):
        name, where, value = row["row"], row["where"], row["value"]
        if name == "sel_db":
            figure = "sel_db"
        elif name == "idd_ma":
            figure = "idd_ma"
        elif GAIN_ROW.match(name) and not name.endswith("_mc"):
            figure = "gain_db"
        else:
            continue
        match = WHERE.match(where)
        if not match:
            if "sample" in where:
                continue
            raise PredictionError(f"{path}:{number}: cannot read where {where!r}")
        try:
            number_value = float(value)
            flo = round(float(match.group(2)))
        except ValueError:
            raise PredictionError(f"{path}:{number}: cannot read {value!r} or {where!r}") from None
        if not math.isfinite(number_value):
            raise PredictionError(f"{path}:{number}: {name} is not finite")
        out.setdefault((match.group(1), flo), {})[figure] = number_value
    return out


def compare(predicted, measured):
    """One row per corner and band point; every predicted point must have been measured."""
    rows = []
    for key in sorted(predicted, key=lambda key: (key[1], key[0])):
        if key not in measured:
            raise PredictionError(f"no sign-off figures at {key[0]}, {key[1] / 1e9:g} GHz")
        got = measured[key]
        missing = [figure for figure in FIGURES if figure not in got]
        if missing:
            raise PredictionError(f"no {missing[0]} at {key[0]}, {key[1] / 1e9:g} GHz in the sign-off values")
        rows.append({"corner": key[0], "flo": key[1], "predicted": predicted[key], "measured": got,
                     "error": {figure: predicted[key][figure] - got[figure] for figure in FIGURES}})
    return rows


def worst(rows, figure):
    """The row with the largest difference in size of one figure; ties go to the first."""
    if not rows:
        raise PredictionError("nothing to compare")
    return max(rows, key=lambda row: abs(row["error"][figure]))


def beyond(rows, limit):
    return [row for row in rows for figure in ("gain_db", "sel_db") if abs(row["error"][figure]) > limit]


def markdown(rows, label):
    lines = [f"Predicted by the sizing flow (kranpath.sizing) against {label}, extracted netlist. "
             f"Difference is predicted minus measured.", "",
             "| Corner | f_LO | gain_db predicted / measured / difference | sel_db predicted / measured / difference "
             "| idd_ma predicted / measured |",
             "|---|---|---|---|---|"]
    for row in rows:
        p, m, e = row["predicted"], row["measured"], row["error"]
        lines.append(f"| {row['corner']} | {row['flo'] / 1e9:g} GHz | {p['gain_db']:.2f} / {m['gain_db']:.2f} / "
                     f"{e['gain_db']:+.2f} | {p['sel_db']:.2f} / {m['sel_db']:.2f} / {e['sel_db']:+.2f} | "
                     f"{p['idd_ma']:.2f} / {m['idd_ma']:.2f} |")
    lines.append("")
    for figure in ("gain_db", "sel_db"):
        row = worst(rows, figure)
        lines.append(f"Largest {figure} difference: {row['error'][figure]:+.2f} dB at {row['corner']}, "
                     f"{row['flo'] / 1e9:g} GHz.")
    row = worst(rows, "idd_ma")
    lines.append(f"Largest idd_ma difference: {row['error']['idd_ma']:+.3f} mA at {row['corner']}.")
    goal = beyond(rows, GOAL_DB)
    proof = beyond(rows, PROOF_DB)
    lines.append(f"Over the {GOAL_DB:g} dB goal: {len(goal)} of {2 * len(rows)} figures; over the "
                 f"{PROOF_DB:g} dB of the proof: {len(proof)}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.prediction", description=__doc__.split("\n")[0])
    parser.add_argument("record", help="build/BAND/sizing.json")
    parser.add_argument("values", help="build/signoff/BAND/spec/values.csv")
    parser.add_argument("--label", default="a sign-off run", help="the run that made the figures")
    parser.add_argument("--markdown", help="write the report here as well")
    args = parser.parse_args(argv)
    try:
        rows = compare(read_predicted(args.record), read_measured(args.values))
    except PredictionError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 2
    text = markdown(rows, args.label)
    print(text, end="")
    if args.markdown:
        Path(args.markdown).write_text(f"<!-- Generated by python -m kranpath.prediction; do not edit. -->\n\n{text}")
    return 1 if beyond(rows, PROOF_DB) else 0


if __name__ == "__main__":
    sys.exit(main())
