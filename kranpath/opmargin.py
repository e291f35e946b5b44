"""Headroom bench of npath_gm: the smallest V_DS above V_Dsat over the fingers of the extracted netlist."""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

from . import opcheck, parasitics, runtime, spice
from .cmloop import net_base

CELL = "npath_gm"
SCHEMATIC = Path("build") / CELL / f"{CELL}.spice"
FIGURE = "op_margin_mv"
SUPPLIES = ("vdd", "vss")
TERMINALS = ("drain", "gate", "source", "body")
DECK = "opmargin.sp"
LOG = "opmargin.log"
TIMEOUT_S = 300


class MarginError(Exception):
    pass


def transistor(line):
    """A transistor line with its length and the schematic nets of its terminals."""
    text = line["params"].get("l")
    if text is None:
        raise MarginError(f"no length on the line {line['line']!r}")
    try:
        length = parasitics.spice_value(text, line["name"])
    except parasitics.ParasiticsError:
        raise MarginError(f"cannot read the length {text!r} on the line {line['line']!r}") from None
    return {"name": line["name"], "model": line["model"], "length": length, "line": line["line"],
            "nodes": {terminal: line[terminal] for terminal in TERMINALS},
            **{terminal: net_base(line[terminal]) for terminal in TERMINALS}}


def fits(device, finger):
    """Whether finger can be a part of device, drawn either way round."""
    if device["model"] != finger["model"] or not parasitics.close(device["length"], finger["length"]):
        return False
    if device["gate"] != finger["gate"] or device["body"] != finger["body"]:
        return False
    return sorted((device["drain"], device["source"])) == sorted((finger["drain"], finger["source"]))


def dummy(finger, matches):
    """Why finger is a dummy, or None."""
    nets = {finger[terminal] for terminal in ("drain", "gate", "source")}
    if len(nets) == 1:
        return f"drain, gate and source on {nets.pop()}"
    if not matches and nets <= set(SUPPLIES):
        return "drain, gate and source on the supplies"
    return None


def mapping(extracted_text, schematic_text):
    """The schematic device of every extracted finger, and the dummies.

    Fingers come back as dicts with the finger and device names, the model and
    the drain and source nodes in the schematic's orientation. Dummies come
    back as (finger name, reason)."""
    devices = [transistor(line) for line in opcheck.transistor_lines(schematic_text)]
    fingers, dummies = [], []
    for line in opcheck.transistor_lines(extracted_text):
        finger = transistor(line)
        matches = [device for device in devices if fits(device, finger)]
        reason = dummy(finger, matches)
        if reason:
            dummies.append((finger["name"], reason))
            continue
        if not matches:
            raise MarginError(f"no schematic device fits the line {finger['line']!r}")
        if len(matches) > 1:
            names = " and ".join(device["name"] for device in matches)
            raise MarginError(f"the line {finger['line']!r} fits {names}")

        device = matches[0]
        drain, source = finger["nodes"]["drain"], finger["nodes"]["source"]
        if finger["drain"] != device["drain"]:
            drain, source = source, drain
        fingers.append({"finger": finger["name"], "device": device["name"], "model": finger["model"],
                        "drain": drain, "source": source})

    drawn = {finger["device"] for finger in fingers}
    missing = [device["name"] for device in devices if device["name"] not in drawn]
    if missing:
        raise MarginError(f"no extracted finger of {', '.join(missing)}")
    return fingers, dummies


def worst_fingers(point, fingers):
    """{device: (margin, finger, operating point)} of the finger with the smallest margin of each device."""
    worst = {}
    for finger in fingers:
        if finger["finger"] not in point["devices"]:
            raise MarginError(f"no operating point of finger X{finger['finger']}")
        data = point["devices"][finger["finger"]]
        value = opcheck.margin(data)
        if finger["device"] not in worst or value < worst[finger["device"]][0]:
            worst[finger["device"]] = (value, finger["finger"], data)
    return worst


def device_point(worst, corner):
    """The worst fingers as one operating point of the schematic's devices, as opcheck reads it."""
    return {"corner": corner, "devices": {name: data for name, (_, _, data) in worst.items()}}


def smallest(worst, corner):
    """(margin, device) of the smallest margin among the devices opcheck judges."""
    return opcheck.margins(device_point(worst, corner))[0]


def run(netlist_path, header_path, folder, schematic_path=SCHEMATIC, corner_name=None):
    netlist_path, header_path, folder = Path(netlist_path), Path(header_path), Path(folder)
    if not header_path.is_file():
        raise MarginError(f"{header_path}: file not found")
    extracted = opcheck.read_cell(netlist_path, CELL)
    schematic = opcheck.read_cell(schematic_path, CELL)
    fingers, dummies = mapping(extracted, schematic)

    # Operating point
    corner = {"name": corner_name or header_path.name, "vdd": None}
    devices = [(finger["finger"], finger["model"], finger["drain"], finger["source"]) for finger in fingers]
    text = opcheck.deck(netlist_path, CELL, corner, devices, header=f".include {header_path.resolve()}\n",
                        commands=["rusage all"])
    output = spice.run(text, folder, DECK, TIMEOUT_S)
    (folder / LOG).write_text(output)
    point = opcheck.parse(output, devices, corner)
    cost = {key: runtime.statistic(output, runtime.COUNTS[key], str(folder / LOG)) for key in ("iterations", "cpu_s")}
    cost["stepping"] = [name for name, pattern in runtime.STEPPING.items() if pattern.search(output)]

    worst = worst_fingers(point, fingers)
    counts = Counter(finger["device"] for finger in fingers)
    return {"corner": corner["name"], "transistors": len(fingers) + len(dummies), "fingers": counts,
            "worst": worst, "dummies": dummies, "smallest": smallest(worst, corner["name"]),
            "point": point, "cost": cost}


def report(result):
    """The table of the run, in lines that signoff does not read as figures."""
    worst, counts = result["worst"], result["fingers"]
    judged = opcheck.margins(device_point(worst, result["corner"]))
    under = {name for name, _ in opcheck.margin_failures(device_point(worst, result["corner"]))}
    lines = [f"opmargin at {result['corner']}: {result['transistors']} extracted transistors, "
             f"{sum(counts.values())} fingers of {len(counts)} schematic devices, {len(result['dummies'])} dummies",
             f"ngspice: {result['cost']['iterations']:.0f} Newton iterations, {result['cost']['cpu_s']:.2f} s of analysis"
             + "".join(f", {name} stepping" for name in result["cost"]["stepping"]),
             "",
             f"{'device':8s} {'fingers':>7s}  {'worst':7s} {'V_DS':>7s} {'V_Dsat':>7s} {'margin':>9s}"]

    def row(name):
        value, finger, data = worst[name]
        return (f"{name:8s} {counts[name]:7d}  {'X' + finger:7s} {data['vds']:+7.3f} {data['vdsat']:7.3f} "
                f"{value * 1e3:6.1f} mV")

    for _, name in judged:
        mark = f"  under {opcheck.MARGIN_MIN_V * 1e3:.0f} mV" if name in under else ""
        lines.append(row(name) + mark)

    lines += ["", "Not judged"]
    for name in sorted(worst):
        if opcheck.exemption(name):
            lines.append(f"{row(name)}  {opcheck.exemption(name)}")
    reasons = {}
    for finger, reason in result["dummies"]:
        reasons.setdefault(reason, []).append(f"X{finger}")
    for reason, names in reasons.items():
        lines.append(f"dummy, {reason}: {' '.join(names)}")

    value, name = result["smallest"]
    lines += ["", f"smallest margin {value * 1e3:.1f} mV at {name} (finger X{worst[name][1]})"]
    return lines


def required(name):
    value = os.environ.get(name)
    if not value:
        raise MarginError(f"{name} is not set, run this bench through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kranpath.opmargin", description=__doc__.split("\n")[0])
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC), help=f"LVS netlist (default {SCHEMATIC})")
    args = parser.parse_args(argv)
    try:
        netlist_path, header_path, folder = [required(name) for name in
                                             ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")]
        result = run(netlist_path, header_path, folder, args.schematic, os.environ.get("SIGNOFF_CORNER"))
    except (MarginError, opcheck.OpError, spice.SpiceError, runtime.RuntimeReadError) as error:
        print(f"opmargin: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(result)))
    print(f"{FIGURE} = {result['smallest'][0] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
