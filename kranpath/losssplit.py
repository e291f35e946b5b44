"""Extraction loss split by cause: lumped wiring on the schematic, one cause at a time.

Runs outside CI. Each cause is a set of nets. Its lumped equivalent gives
every terminal group of a net a resistor to the net's centre, fitted to the
extracted series resistances in the least-squares sense, the net's capacitance
to ground at the centre, and its coupling capacitance to every other net of
the schematic between the centres (to a supply, as capacitance to that
supply). The twotone bench then runs the schematic with one cause added, with
all of them, and the extracted netlist, at tt for the gain and at ss_hot for
the selectivity.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import accuracy, band, measure, netlist, opcheck, parasitics, runtime, spice

FLO = 1.5e9
GAIN_CORNER = "tt"
SEL_CORNER = "ss_hot"
BANK = [f"{side}{k}" for k in range(4) for side in ("bp", "bn")]
CAUSES = {
    "output node": ["OUTP", "OUTN"],
    "bank node": ["xp", "xn"],
    "input feed": ["INP", "INN", "gp", "gn", "gpp", "gpn"],
    "reference R_B": ["sb", "sb2", "inside RBS"],
    "cascode node": ["c1p", "c1n"],
    "vcas feed": ["vcas"],
    "bank paths": BANK,
}
# Below this a fitted resistor is left out
R_FLOOR = 0.01


class LossSplitError(Exception):
    pass


def star(groups, series):
    """Resistance from each group to a centre node, fitted to the pairwise series resistances."""
    index = {group: position for position, group in enumerate(groups)}
    rows, values = [], []
    for key, ohms in series.items():
        first, second = key.split("|")
        if first not in index or second not in index:
            raise LossSplitError(f"series pair {key} names a group that the net does not have")
        row = np.zeros(len(groups))
        row[index[first]] = row[index[second]] = 1.0
        rows.append(row)
        values.append(ohms)
    if len(groups) > 1 and not rows:
        raise LossSplitError(f"no series resistance between the groups {', '.join(groups)}")
    if not rows:
        return {groups[0]: 0.0}
    fitted, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return {group: max(float(value), 0.0) for group, value in zip(groups, fitted)}


class Schematic:
    """The subcircuit lines of a schematic netlist, with instance terminals that can be moved."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.instances = {}
        self.ports = None
        for number, line in enumerate(self.lines):
            tokens = line.split()
            if not tokens:
                continue
            if tokens[0].lower() == ".subckt":
                self.ports = tokens[2:]
            elif tokens[0][0] in "Xx" and self.ports is not None:
                models = [token for token in tokens[1:] if token in parasitics.TERMINALS]
                if len(models) != 1:
                    raise LossSplitError(f"line {number + 1}: no known model in {line!r}")
                terminals = parasitics.TERMINALS[models[0]]
                self.instances[tokens[0][1:]] = (number, terminals)
        if self.ports is None:
            raise LossSplitError("the schematic has no .subckt line")
        self.added = []

    def net(self, instance, terminal):
        number, terminals = self.terminal(instance, terminal)
        return self.lines[number].split()[1 + terminals.index(terminal)]

    def terminal(self, instance, terminal):
        if instance not in self.instances:
            raise LossSplitError(f"the schematic has no instance {instance}")
        number, terminals = self.instances[instance]
        if terminal not in terminals:
            raise LossSplitError(f"{instance} has no terminal {terminal}")
        return number, terminals

    def move(self, instance, terminal, node):
        number, terminals = self.terminal(instance, terminal)
        tokens = self.lines[number].split()
        tokens[1 + terminals.index(terminal)] = node
        self.lines[number] = " ".join(tokens)

    def add(self, line):
        self.added.append(line)

    def text(self):
        out = []
        for line in self.lines:
            if line.split() and line.split()[0].lower() == ".ends":
                out.append("* lumped wiring of the loss split")
                out.extend(self.added)
            out.append(line)
        return "\n".join(out) + "\n"


def split_group(group):
    """'M1.g' -> ('M1', 'g'); 'pin INP' -> (None, 'INP')."""
    if group.startswith("pin "):
        return None, group[4:]
    instance, _, terminal = group.rpartition(".")
    if not instance or not terminal:
        raise LossSplitError(f"cannot read the terminal group {group!r}")
    return instance, terminal


def lump_net(schematic, name, figures, count):
    """Move the net's terminals onto their fitted resistors; returns the centre node."""
    groups = figures["groups"]
    resistances = star(groups, figures["series_ohm"])
    centre = f"{name}_centre" if name in schematic.ports else name
    for group in groups:
        instance, terminal = split_group(group)
        node = f"{name}_{(instance or 'pin')}_{terminal}".replace(" ", "_")
        ohms = resistances[group]
        if instance is None:
            if ohms >= R_FLOOR or centre != name:
                schematic.add(f"Rlump{next(count)} {name} {centre} {max(ohms, R_FLOOR):.6g}")
            continue
        if schematic.net(instance, terminal) != name:
            raise LossSplitError(f"{group} is not on {name} in the schematic")
        if ohms < R_FLOOR and centre == name:
            continue
        schematic.move(instance, terminal, node)
        schematic.add(f"Rlump{next(count)} {node} {centre} {max(ohms, R_FLOOR):.6g}")
    return centre


def lump_inside(schematic, figures, count):
    """A net inside a drawn resistor: its resistance in series at the resistor's far end."""
    instances = {split_group(group)[0].split(" piece")[0] for group in figures["groups"]}
    if len(instances) != 1:
        raise LossSplitError(f"a net inside a resistor joins {', '.join(sorted(instances))}")
    instance = instances.pop()
    ohms = sum(figures["series_ohm"].values())
    net = schematic.net(instance, "b")
    node = f"{instance}_inside"
    schematic.move(instance, "b", node)
    schematic.add(f"Rlump{next(count)} {node} {net} {ohms:.6g}")


def counter():
    value = 0
    while True:
        yield value
        value += 1


def lumped(schematic_text, table, nets):
    """The schematic with the lumped wiring of nets (names in the parasitics table) added."""
    schematic = Schematic(schematic_text)
    count = counter()
    if not isinstance(table, dict) or not isinstance(table.get("nets"), dict):
        raise LossSplitError("the parasitics table has no nets")
    known = table["nets"]
    centres = {}
    # A net inside a resistor moves the resistor's far end, so it comes after the nets it ends on
    for name in sorted(nets, key=lambda name: name == "inside RBS"):
        if name == "inside RBS":
            inside = [key for key, figures in known.items() if figures.get("kind") == "inside"]
            if len(inside) != 1:
                raise LossSplitError(f"expected one net inside RBS, the table has {len(inside)}")
            lump_inside(schematic, known[inside[0]], count)
            continue
        if name not in known:
            raise LossSplitError(f"the parasitics table has no net {name}")
        if known[name].get("kind") != "signal":
            raise LossSplitError(f"{name} is a {known[name].get('kind')} net, not a signal net")
        centres[name] = lump_net(schematic, name, known[name], count)

    # Capacitance to ground, then each coupling once
    done = set()
    for name, centre in centres.items():
        figures = known[name]
        if figures["c_ground_f"] > 0:
            schematic.add(f"Clump{next(count)} {centre} VSS {figures['c_ground_f']:.6g}")
        for partner, farads in figures["c_coupling_f"].items():
            pair = frozenset((name, partner))
            if pair in done or farads <= 0:
                continue
            done.add(pair)
            kind = known.get(partner, {}).get("kind")
            if partner in parasitics.SUPPLIES:
                other = partner
            elif kind == "signal":
                other = centres.get(partner, partner)
            else:
                continue
            schematic.add(f"Clump{next(count)} {centre} {other} {farads:.6g}")
    return schematic.text()


def runs(causes):
    """(label, nets or None for the extracted netlist) of every run."""
    plan = [("schematic", [])]
    plan += [(cause, nets) for cause, nets in causes.items()]
    plan.append(("all causes", [net for nets in causes.values() for net in nets]))
    plan.append(("extracted", None))
    return plan


def table(results, schematic="schematic"):
    """Markdown rows of gain at tt and selectivity at ss_hot, each against the schematic."""
    base = results[schematic]
    for label, figures in results.items():
        for key in ("gain_db", "sel_db"):
            if key not in figures or not math.isfinite(figures[key]):
                raise LossSplitError(f"{key} is missing from the {label} run")
    lines = [f"| run | gain, {GAIN_CORNER} (dB) | change | selectivity, {SEL_CORNER} (dB) | change |",
             "|---|---|---|---|---|"]
    for label, figures in results.items():
        gain, sel = figures["gain_db"], figures["sel_db"]
        if label == schematic:
            lines.append(f"| {label} | {gain:.2f} | | {sel:.2f} | |")
        else:
            lines.append(f"| {label} | {gain:.2f} | {gain - base['gain_db']:+.2f} | {sel:.2f} | "
                         f"{sel - base['sel_db']:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.losssplit", description=__doc__)
    parser.add_argument("design", help="band file (.toml)")
    parser.add_argument("schematic", help="schematic netlist of the cell")
    parser.add_argument("parasitics", help="JSON of kranpath.parasitics for the extracted netlist")
    parser.add_argument("extracted", help="extracted netlist of the cell")
    parser.add_argument("folder", help="run folder, one subfolder per run")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="runs at a time, one core each")
    parser.add_argument("--timeout", type=int, default=7200, help="s per run")
    args = parser.parse_args(argv)
    try:
        for path in (args.schematic, args.parasitics, args.extracted):
            if not Path(path).is_file():
                raise LossSplitError(f"{path} does not exist")
        try:
            table_data = json.loads(Path(args.parasitics).read_text())
            schematic_text = Path(args.schematic).read_text()
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise LossSplitError(f"cannot read {args.parasitics} or {args.schematic}: {error}") from None

        # Every netlist is written before anything is simulated
        texts = {label: lumped(schematic_text, table_data, nets) for label, nets in runs(CAUSES) if nets is not None}
        rec = netlist.record(band.load(args.design), args.design)
        corners = opcheck.corners()
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        opcheck.seed_record(rec, folder / "op")
        jobs = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for label, nets in runs(CAUSES):
                if nets is None:
                    cells = Path(args.extracted)
                else:
                    cells = folder / (label.replace(" ", "_") + ".spice")
                    cells.write_text(texts[label])
                for corner in (GAIN_CORNER, SEL_CORNER):
                    run_folder = folder / f"{label.replace(' ', '_')}_{corner}"
                    jobs[(label, corner)] = pool.submit(accuracy.run_point, rec, corners[corner], FLO, cells,
                                                       False, run_folder, args.timeout)
            results = {}
            for label, _ in runs(CAUSES):
                gain = jobs[(label, GAIN_CORNER)].result()
                sel = jobs[(label, SEL_CORNER)].result()
                results[label] = {"gain_db": gain["gain_db"], "sel_db": sel["sel_db"]}
        print(f"loss split at {FLO / 1e9:g} GHz: {args.schematic} with lumped wiring from {args.parasitics}, "
              f"and {args.extracted}")
        print(table(results))
        return 0
    except (LossSplitError, runtime.RuntimeReadError, opcheck.OpError, band.BandError, spice.SpiceError,
            measure.MeasureError) as error:
        print(f"losssplit: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
