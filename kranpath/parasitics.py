"""Wiring capacitance and series resistance per schematic net of a Magic-extracted block."""

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Device models and their terminals in netlist order
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
TERMINALS = {
    **{model: ("d", "g", "s", "b") for model in MOS},
    **{model: ("a", "b", "bulk") for model in RESISTORS},
    "cap_cmim": ("top", "bottom"),
}
BODY = {**{model: "b" for model in MOS}, **{model: "bulk" for model in RESISTORS}}

# Magic ties every floating net to node 0 through 1e15 ohm. We drop every
# resistor at or above this value so that the tie-offs never count as wiring.
FLOAT_TIE = 1e12

GROUND = "0"
SUPPLIES = ("VDD", "VSS")
GROUND_NETS = (GROUND, "VSS")

# A supply with more terminal groups than this gets totals only. Its bulk and
# source taps often meet only through the substrate, which holds no wiring
# resistor, so a missing path there is no open.
SUPPLY_GROUP_LIMIT = 12

# Magic writes the 72 um plate of a cmim as 71.99999u
SIZE_TOLERANCE = 1e-4

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)


class ParasiticsError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict
    where: str


@dataclass
class Netlist:
    path: str
    cell: str = ""
    ports: tuple = ()
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def net_of(node):
    """Schematic net of an extracted node: the part before '__'."""
    return node.split("__", 1)[0]


def spice_value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ParasiticsError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2).lower()] if match.group(2) else float(match.group(1))
    if not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{where}: {text!r} is negative or infinite")
    return value


def logical_lines(text):
    """(line number, text) with '+' continuations joined onto their line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_device(tokens, where):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = spice_value(value, f"{where}: {key}")
        elif params:
            raise ParasiticsError(f"{where}: node or model {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ParasiticsError(f"{where}: a device needs nodes and a model")
    name, *nodes, model = positional
    if model not in TERMINALS:
        raise ParasiticsError(f"{where}: unknown model {model!r}")
    if len(nodes) != len(TERMINALS[model]):
        raise ParasiticsError(f"{where}: {model} takes {len(TERMINALS[model])} nodes, {name} has {len(nodes)}")
    for key in ("w", "l"):
        if key not in params:
            raise ParasiticsError(f"{where}: {name} has no {key}")
    return Device(name, model, tuple(nodes), params, where)


def read_element(tokens, where):
    if len(tokens) != 4:
        raise ParasiticsError(f"{where}: expected 'name node node value', found {len(tokens)} fields")
    name, first, second, value = tokens
    return name, first, second, spice_value(value, where)


def read_netlist(path):
    """The one subcircuit of a SPICE file: ports, devices, wiring resistors and capacitors."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParasiticsError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"cannot read {path} ({error})") from None

    netlist = Netlist(str(path))
    names = set()
    state = "before"
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        # Outside the subcircuit
        if state != "inside":
            if keyword == ".subckt" and state == "before":
                if len(tokens) < 2:
                    raise ParasiticsError(f"{where}: .subckt without a name")
                netlist.cell, netlist.ports = tokens[1], tuple(tokens[2:])
                state = "inside"
            elif keyword == ".subckt":
                raise ParasiticsError(f"{where}: a second .subckt; one cell a file is expected")
            elif keyword != ".end":
                raise ParasiticsError(f"{where}: {line[:60]!r} outside the .subckt")
            continue

        # Inside
        if keyword == ".ends":
            state = "after"
            continue
        name = tokens[0]
        if name in names:
            raise ParasiticsError(f"{where}: {name} is given twice")
        names.add(name)
        if keyword.startswith("x"):
            netlist.devices.append(read_device(tokens, where))
        elif keyword.startswith("r"):
            netlist.resistors.append(read_element(tokens, where))
        elif keyword.startswith("c"):
            netlist.capacitors.append(read_element(tokens, where))
        else:
            raise ParasiticsError(f"{where}: cannot read {line[:60]!r}")

    if state == "before":
        raise ParasiticsError(f"{path}: no .subckt")
    if state == "inside":
        raise ParasiticsError(f"{path}: the .subckt of {netlist.cell} has no .ends")
    return netlist


def read_schematic(path):
    schematic = read_netlist(path)
    if schematic.resistors or schematic.capacitors:
        element = (schematic.resistors + schematic.capacitors)[0][0]
        raise ParasiticsError(f"{path}: {element} is a wiring element; the schematic holds devices only")
    for device in schematic.devices:
        fingers = device.params.get("ng", 1)
        if device.model in MOS and (fingers < 1 or fingers != int(fingers)):
            raise ParasiticsError(f"{device.where}: {device.name} has ng={fingers:g}")
    return schematic


# Matching extracted devices to schematic instances

def close(first, second):
    return abs(first - second) <= SIZE_TOLERANCE * max(abs(first), abs(second))


def label(instance):
    """Schematic instance name as the report writes it: XM1 -> M1."""
    return instance.name[1:]


def fit(instance, device):
    """Terminal map {schematic terminal: extracted node} when device can be a part of instance, else None."""
    if device.model != instance.model or not close(device.params["l"], instance.params["l"]):
        return None
    nets = [net_of(node) for node in device.nodes]
    want = list(instance.nodes)
    if device.model in MOS:
        if not close(device.params["w"], instance.params["w"] / instance.params.get("ng", 1)):
            return None
        if nets[1] != want[1] or sorted((nets[0], nets[2])) != sorted((want[0], want[2])):
            return None
        drain, source = device.nodes[0], device.nodes[2]
        if nets[0] != want[0]:
            drain, source = source, drain
        return {"d": drain, "g": device.nodes[1], "s": source, "b": device.nodes[3]}
    if not close(device.params["w"], instance.params["w"]):
        return None
    if device.model in RESISTORS:
        if sorted(nets[:2]) != sorted(want[:2]):
            return None
        first, second = device.nodes[:2]
        if nets[0] != want[0]:
            first, second = second, first
        return {"a": first, "b": second, "bulk": device.nodes[2]}
    if nets != want:
        return None
    return {"top": device.nodes[0], "bottom": device.nodes[1]}


def identical(first, second):
    return first.model == second.model and first.nodes == second.nodes and first.params == second.params


def wired(device):
    """(terminal, node) of every terminal but the body."""
    return [(terminal, node) for terminal, node in zip(TERMINALS[device.model], device.nodes)
            if terminal != BODY.get(device.model)]


def dummy(device):
    return len({net_of(node) for _, node in wired(device)}) == 1


def far_end(piece, net):
    ends = [net_of(node) for node in piece.nodes[:2]]
    return ends[1] if ends[0] == net else ends[0]


def chains(pieces, schematic_nets, terminal_count):
    """Resistors in series through nets that the schematic lacks, as (pieces, (first net, last net))."""
    at_net = defaultdict(list)
    for piece in pieces:
        for node in piece.nodes[:2]:
            at_net[net_of(node)].append(piece)

    found = []
    used = set()
    for start in pieces:
        outer = [net_of(node) for node in start.nodes[:2] if net_of(node) in schematic_nets]
        if start.name in used or len(outer) != 1:
            continue

        # Walk inward while every net on the way joins exactly two pieces
        chain, net = [start], outer[0]
        while True:
            net = far_end(chain[-1], net)
            if net in schematic_nets:
                used.update(piece.name for piece in chain)
                found.append((chain, (outer[0], net)))
                break
            following = [other for other in at_net[net] if other is not chain[-1]]
            if terminal_count[net] != 2 or len(following) != 1 or following[0].model != start.model \
                    or not close(following[0].params["w"], start.params["w"]):
                break
            chain.append(following[0])
    return found


@dataclass
class Match:
    parts: dict             # schematic instance name -> [(device, terminal map)]
    pieces: dict            # schematic instance name -> [device], in order from its a end
    unmatched: dict         # group name -> [device name]


def match(schematic, extracted):
    for device in extracted.devices:
        for key in ("m", "ng"):
            if device.params.get(key, 1) != 1:
                raise ParasiticsError(f"{device.where}: {device.name} has {key}={device.params[key]:g}, "
                                      "one line a finger is expected")

    parts = {instance.name: [] for instance in schematic.devices}
    leftover = []
    for device in extracted.devices:
        fits = [(instance, terminals) for instance in schematic.devices
                if (terminals := fit(instance, device)) is not None]

        # The tiles of a large cmim are identical instances on the same nets, so any free one will do
        if len(fits) > 1 and all(identical(fits[0][0], instance) for instance, _ in fits[1:]):
            fits = [min(fits, key=lambda pair: len(parts[pair[0].name]))]
        if len(fits) > 1:
            names = ", ".join(label(instance) for instance, _ in fits)
            raise ParasiticsError(f"{device.where}: {device.name} fits more than one schematic instance ({names})")
        if fits:
            parts[fits[0][0].name].append((device, fits[0][1]))
        else:
            leftover.append(device)

    unmatched = defaultdict(list)
    loose = []
    for device in leftover:
        if dummy(device):
            unmatched["dummy"].append(device.name)
        else:
            loose.append(device)

    # Resistors drawn in series pieces
    schematic_nets = {net for instance in schematic.devices for net in instance.nodes} | set(schematic.ports)
    terminal_count = defaultdict(int)
    for device in extracted.devices:
        for _, node in wired(device):
            terminal_count[net_of(node)] += 1
    pieces = {}
    for chain, ends in chains([device for device in loose if device.model in RESISTORS], schematic_nets,
                              terminal_count):
        length = sum(piece.params["l"] for piece in chain)
        fits = [instance for instance in schematic.devices
                if instance.model == chain[0].model and close(instance.params["w"], chain[0].params["w"])
                and close(instance.params["l"], length) and sorted(ends) == sorted(instance.nodes[:2])]
        if len(fits) > 1:
            names = ", ".join(label(instance) for instance in fits)
            raise ParasiticsError(f"{chain[0].where}: the series pieces {', '.join(piece.name for piece in chain)} "
                                  f"fit more than one schematic instance ({names})")
        if fits:
            instance = fits[0]
            if ends[0] != instance.nodes[0]:
                chain = chain[::-1]
            pieces[instance.name] = chain
            unmatched[f"{label(instance)} piece"].extend(piece.name for piece in chain)

    in_chain = {piece.name for chain in pieces.values() for piece in chain}
    for device in loose:
        if device.name not in in_chain:
            unmatched[f"{device.model} l={device.params['l'] * 1e6:g}u unmatched"].append(device.name)

    # Every instance must be drawn, with its own count of fingers
    missing = [label(instance) for instance in schematic.devices if not parts[instance.name]
               and instance.name not in pieces]
    if missing:
        raise ParasiticsError(f"no extracted device for {', '.join(missing)}")
    for instance in schematic.devices:
        if instance.name in pieces:
            if parts[instance.name]:
                raise ParasiticsError(f"{label(instance)} is drawn both whole and in series pieces")
            continue
        want = int(instance.params.get("ng", 1)) if instance.model in MOS else 1
        if len(parts[instance.name]) != want:
            raise ParasiticsError(f"{label(instance)} has {len(parts[instance.name])} extracted devices, "
                                  f"the schematic gives {want}")
    return Match(parts, pieces, dict(unmatched))


def terminal_groups(schematic, extracted, matched):
    """{group name: set of extracted nodes}: pins, instance terminals and the ends of series pieces."""
    groups = {}
    present = {node for device in extracted.devices for node in device.nodes}
    present |= {node for element in extracted.resistors + extracted.capacitors for node in element[1:3]}
    for port in schematic.ports:
        if port not in present:
            raise ParasiticsError(f"{extracted.path}: the pin {port} is no node of the extraction")
        groups[f"pin {port}"] = {port}
    for instance in schematic.devices:
        for terminal in TERMINALS[instance.model]:
            nodes = {terminals[terminal] for _, terminals in matched.parts[instance.name]}
            if nodes:
                groups[f"{label(instance)}.{terminal}"] = nodes

        # Series pieces: the outer ends are a and b, the inner ends are named by piece
        chain = matched.pieces.get(instance.name)
        if not chain:
            continue
        name = label(instance)
        groups[f"{name}.bulk"] = {piece.nodes[2] for piece in chain}
        outer = instance.nodes[0]
        for number, piece in enumerate(chain, 1):
            first, second = piece.nodes[:2]
            if net_of(first) != outer:
                first, second = second, first
            groups[f"{name}.a" if number == 1 else f"{name} piece {number}.a"] = {first}
            groups[f"{name}.b" if number == len(chain) else f"{name} piece {number}.b"] = {second}
            outer = net_of(second)
    return groups


# Series resistance

def effective_resistance(edges, first, second):
    """Ohm between two node sets, each shorted together, through edges (a, b, ohm); None when apart."""
    if first & second:
        return 0.0
    index = {node: 0 for node in first} | {node: 1 for node in second}
    size = 2
    for a, b, _ in edges:
        for node in (a, b):
            if node not in index:
                index[node] = size
                size += 1
    laplacian = np.zeros((size, size))
    neighbours = defaultdict(set)
    for a, b, ohm in edges:
        i, j = index[a], index[b]
        if i == j:
            continue
        conductance = 1.0 / ohm
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
        neighbours[i].add(j)
        neighbours[j].add(i)

    reached, frontier = {0}, [0]
    while frontier:
        step = frontier.pop()
        for other in neighbours[step] - reached:
            reached.add(other)
            frontier.append(other)
    if 1 not in reached:
        return None

    # Ground the second set and drive 1 A into the first
    keep = sorted(reached - {1})
    voltages = np.linalg.solve(laplacian[np.ix_(keep, keep)], np.eye(len(keep))[0])
    return float(voltages[0])


def shorted(resistors):
    """Wiring edges with 0-ohm resistors merged away, and the node map that merges them."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for _, a, b, ohm in resistors:
        if ohm == 0:
            parent[root(a)] = root(b)
    edges = [(root(a), root(b), ohm) for _, a, b, ohm in resistors if ohm > 0]
    return edges, root


# Per-net figures

def net_kind(net, schematic_nets, inside, device_nets):
    if net in SUPPLIES:
        return "supply"
    if net in schematic_nets:
        return "signal"
    if net in inside:
        return "inside"
    return "extracted only" if net in device_nets else "floating"


def parasitics(extracted, schematic):
    """Per-net figures, unmatched device groups and the supplies left without pairs."""
    matched = match(schematic, extracted)
    groups = terminal_groups(schematic, extracted, matched)

    schematic_nets = {net for instance in schematic.devices for net in instance.nodes} | set(schematic.ports)
    inside = {net_of(piece.nodes[index]): label(instance) for instance in schematic.devices
              for piece in matched.pieces.get(instance.name, []) for index in (0, 1)
              if net_of(piece.nodes[index]) not in schematic_nets}
    device_nets = {net_of(node) for device in extracted.devices for node in device.nodes}

    nets = defaultdict(lambda: {"c_ground_f": 0.0, "c_coupling_f": defaultdict(float), "r_count": 0,
                                "r_sum_ohm": 0.0, "series_ohm": {}, "pin_series_ohm": {}})
    for net in schematic_nets | device_nets:
        nets[net]

    # Capacitance
    for name, a, b, farad in extracted.capacitors:
        first, second = net_of(a), net_of(b)
        if first == second:
            continue
        if second in GROUND_NETS:
            first, second = second, first
        if first in GROUND_NETS:
            if second not in GROUND_NETS:
                nets[second]["c_ground_f"] += farad
            continue
        nets[first]["c_coupling_f"][second] += farad
        nets[second]["c_coupling_f"][first] += farad

    # Wiring resistors
    wiring = defaultdict(list)
    dropped = defaultdict(int)
    for element in extracted.resistors:
        name, a, b, ohm = element
        if ohm >= FLOAT_TIE:
            dropped["node 0 tie-offs" if GROUND in (a, b) else net_of(a)] += 1
            continue
        if net_of(a) != net_of(b):
            raise ParasiticsError(f"{extracted.path}: {name} joins nets {net_of(a)} and {net_of(b)}")
        wiring[net_of(a)].append(element)
        nets[net_of(a)]["r_count"] += 1
        nets[net_of(a)]["r_sum_ohm"] += ohm

    # Series resistance between terminal groups
    on_net = defaultdict(list)
    for name, nodes in groups.items():
        on_net[net_of(next(iter(nodes)))].append(name)
    skipped = {}
    for net, names in on_net.items():
        edges, root = shorted(wiring[net])
        if net in SUPPLIES and len(names) > SUPPLY_GROUP_LIMIT:
            # From the pin only; a tap that meets the rest through the substrate alone has no path
            skipped[net] = len(names)
            pin = f"pin {net}"
            if pin in groups:
                for other in names:
                    if other != pin:
                        nets[net]["pin_series_ohm"][other] = effective_resistance(
                            edges, {root(node) for node in groups[pin]}, {root(node) for node in groups[other]})
            continue
        for position, first in enumerate(names):
            for second in names[position + 1:]:
                ohm = effective_resistance(edges, {root(node) for node in groups[first]},
                                           {root(node) for node in groups[second]})
                if ohm is None:
                    raise ParasiticsError(f"open on net {net}: {first} does not reach {second} through the wiring")
                nets[net]["series_ohm"][f"{first}|{second}"] = ohm

    for net, figures in nets.items():
        figures["kind"] = net_kind(net, schematic_nets, inside, device_nets)
        if net in inside:
            figures["inside"] = inside[net]
        coupling = figures["c_coupling_f"]
        figures["c_coupling_f"] = dict(sorted(coupling.items(), key=lambda item: (-item[1], item[0])))
        figures["c_coupling_total_f"] = sum(coupling.values())
        figures["groups"] = on_net.get(net, [])
    return {"nets": dict(nets), "unmatched": matched.unmatched, "supply_nets_without_pairs": skipped,
            "dropped_resistors": dict(dropped)}


def largest_partner(figures):
    """(net, farad) of the largest coupling, or None; ties go to the first name."""
    coupling = figures["c_coupling_f"]
    if not coupling:
        return None
    return min(coupling.items(), key=lambda item: (-item[1], item[0]))


def largest_series(figures):
    """(pair, ohm) of the largest series resistance on a net, or None."""
    series = figures["series_ohm"]
    if not series:
        return None
    return min(series.items(), key=lambda item: (-item[1], item[0]))


# Report

def femto(farad):
    value = farad * 1e15
    return f"{value:.0f}" if value >= 100 else f"{value:.1f}" if value >= 10 else f"{value:.2f}"


def ohms(value):
    if value >= 1000:
        return f"{value:,.0f}"
    return f"{value:.1f}" if value >= 10 else f"{value:.2f}" if value >= 1 else f"{value:.3f}"


def net_order(result, schematic):
    """Signal nets in schematic order, then the nets inside series pieces, then the supplies."""
    order = []
    for net in list(schematic.ports) + [net for instance in schematic.devices for net in instance.nodes]:
        if net not in order:
            order.append(net)
    nets = result["nets"]
    signal = [net for net in order if nets[net]["kind"] == "signal"]
    inside = sorted(net for net in nets if nets[net]["kind"] == "inside")
    supply = [net for net in SUPPLIES if net in nets]
    return signal, inside, supply


def markdown(result, schematic, extracted_path, schematic_path, label_text=None):
    nets = result["nets"]
    signal, inside, supply = net_order(result, schematic)
    lines = [f"# Parasitics of {schematic.cell}", "",
             "Generated by kranpath.parasitics (`make parasitics`); do not edit.", ""]
    if label_text:
        lines += [label_text, ""]
    lines += [f"These are the wiring parasitics of `{extracted_path}` per net of `{schematic_path}`. "
              "Capacitance to ground is to VSS and node 0, and device capacitance is left to the models. "
              "Series resistance is taken between terminal groups, each shorted over all its fingers, "
              "with the rest of the net floating.", ""]

    lines += ["| net | C to ground (fF) | coupling (fF) | largest partner (fF) | wiring R | R sum (ohm) "
              "| largest series R (ohm) |",
              "|---|---|---|---|---|---|---|"]
    for net in signal + inside + supply:
        figures = nets[net]
        partner = largest_partner(figures)
        series = largest_series(figures)
        name = f"{net} (inside {figures['inside']})" if net in inside else net
        lines.append(f"| {name} | {femto(figures['c_ground_f'])} | {femto(figures['c_coupling_total_f'])} "
                     f"| {f'{partner[0]} {femto(partner[1])}' if partner else '-'} | {figures['r_count']} "
                     f"| {ohms(figures['r_sum_ohm'])} | {ohms(series[1]) if series else '-'} |")

    notes = []
    floating = [net for net in nets if nets[net]["kind"] == "floating"]
    if floating:
        total = sum(nets[net]["c_ground_f"] for net in floating)
        notes.append(f"The {len(floating)} floating nets, which reach no device, hold {femto(total)} fF "
                     "to ground in all.")
    others = sorted(net for net in nets if nets[net]["kind"] == "extracted only")
    if others:
        notes.append(f"The extraction has nets that the schematic lacks: {', '.join(others)}.")
    dropped = result["dropped_resistors"]
    if dropped:
        listed = ", ".join(f"{count} {where}" if where == "node 0 tie-offs" else f"{count} on {where}"
                           for where, count in dropped.items())
        cutoff = f"{FLOAT_TIE:.0e}".replace("+", "")
        notes.append(f"Resistors of {cutoff} ohm or more are left out as open ({listed}).")
    skipped = result["supply_nets_without_pairs"]
    if skipped:
        listed = " and ".join(f"{net} ({count} groups)" for net, count in skipped.items())
        notes.append(f"Supplies with more than {SUPPLY_GROUP_LIMIT} terminal groups get paths from their pin "
                     f"only: {listed}.")
    if result["unmatched"]:
        listed = "; ".join(f"{group} {', '.join(names)}" for group, names in result["unmatched"].items())
        notes.append(f"Extracted devices without a schematic instance: {listed}.")
    if notes:
        lines += ["", " ".join(notes)]

    # Series table from each net's first group
    lines += ["", "Each net below is given from its pin, or else from its first terminal in the schematic, "
              "to every other terminal. The JSON holds every pair.", "",
              "| net | from | to | series R (ohm) |", "|---|---|---|---|"]
    for net in signal + inside:
        groups = nets[net]["groups"]
        for other in groups[1:]:
            lines.append(f"| {net} | {groups[0]} | {other} | {ohms(nets[net]['series_ohm'][f'{groups[0]}|{other}'])} |")

    # Supplies from the pin, largest first
    paths = [(net, other, ohm) for net in supply for other, ohm in nets[net]["pin_series_ohm"].items()]
    if paths:
        lines += ["", "A supply with many terminal groups is given from its pin to each group that its wiring "
                  "reaches, largest first.", "", "| net | to | series R (ohm) |", "|---|---|---|"]
        for net, other, ohm in sorted((path for path in paths if path[2] is not None),
                                      key=lambda path: (path[0], -path[2], path[1])):
            lines.append(f"| {net} | {other} | {ohms(ohm)} |")
        unreached = sorted(f"{other}" for net, other, ohm in paths if ohm is None)
        if unreached:
            lines += ["", f"These meet their pin only through the substrate or the well: {', '.join(unreached)}."]
    return "\n".join(lines) + "\n"


def json_report(result, extracted_path, schematic_path, label_text=None):
    return {
        "label": label_text,
        "extracted": str(extracted_path),
        "schematic": str(schematic_path),
        "supply_group_limit": SUPPLY_GROUP_LIMIT,
        "supply_nets_without_pairs": result["supply_nets_without_pairs"],
        "unmatched": result["unmatched"],
        "nets": {net: result["nets"][net] for net in sorted(result["nets"])},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.parasitics", description=__doc__.strip())
    parser.add_argument("extracted", help="netlist extracted by Magic, such as build/signoff/npath_gm/netlists/npath_gm.spice")
    parser.add_argument("schematic", help="schematic netlist, such as build/npath_gm/npath_gm.spice")
    parser.add_argument("--json", type=Path, help="write the per-net figures here")
    parser.add_argument("--markdown", type=Path, help="write the tables here as well")
    parser.add_argument("--label", help="line written into both outputs, such as the commit and run")
    args = parser.parse_args(argv)
    try:
        extracted = read_netlist(args.extracted)
        schematic = read_schematic(args.schematic)
        if extracted.cell != schematic.cell:
            raise ParasiticsError(f"the extraction holds {extracted.cell}, the schematic {schematic.cell}")
        result = parasitics(extracted, schematic)
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1

    text = markdown(result, schematic, args.extracted, args.schematic, args.label)
    print(text, end="")
    try:
        if args.markdown:
            args.markdown.write_text(text)
        if args.json:
            args.json.write_text(json.dumps(json_report(result, args.extracted, args.schematic, args.label),
                                            indent=1) + "\n")
    except OSError as error:
        print(f"parasitics: cannot write ({error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
