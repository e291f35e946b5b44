"""Two-layer channel wiring: Metal3 verticals from the rails, one Metal4 trunk per net.

Every vertical gets its own x and every trunk its own y, so no two wires of
different nets share a track on one layer. A terminal is a Metal2 rail with
the x where its vertical leaves it, or a point where a vertical from outside
enters the channel.
"""

from dataclasses import dataclass, field

from .draw import WIRE
from .route import cut_array, snap
from .rules import RULES, VIAS

PITCH = 0.60  # WIRE plus the wide-metal spacing, rounded up
SPACE = PITCH - WIRE  # between verticals, and between trunks
ENDCAP = max(RULES["Vn.c1"], RULES["Mn.c1"])  # of a via array on both its metals


@dataclass
class Terminal:
    x: float
    rail: tuple = None  # Metal2 rail box, or None for a wire from outside
    y: float = None  # a Metal4 trunk the outside wire comes from, or None where a Metal3 column passes
    width: float = WIRE  # of the Metal3 drop from a rail; a wider drop lands on via arrays


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)
    width: float = WIRE
    reach: tuple = ()  # x values the trunk must span as well
    space: float = 0.0  # added to the spacing below this net's trunk


def check_columns(nets):
    columns = sorted((snap(terminal.x), terminal.width, net.name) for net in nets for terminal in net.terminals)
    for (x0, w0, name0), (x1, w1, name1) in zip(columns, columns[1:]):
        if name0 != name1 and x1 - x0 < (w0 + w1) / 2 + SPACE - 1e-6:
            raise ValueError(f"verticals of {name0} and {name1} at x = {x0} and {x1} are closer than "
                             f"{(w0 + w1) / 2 + SPACE:g}")


def levels_of(nets, y_first, downward=False):
    """Trunk heights in order, each one clear of the last by the wide-metal spacing."""
    levels, y, last = {}, y_first, None
    for net in nets:
        if last is not None:
            gap = (last.width + net.width) / 2 + SPACE + net.space
            y = y - gap if downward else y + gap
        levels[net.name] = snap(y)
        last = net
    return levels


def route(block, nets, y_first, downward=False):
    """Trunks from y_first upward (or downward), one per net in the given order; returns {net: y}."""
    check_columns(nets)
    levels = levels_of(nets, y_first, downward)
    for net in nets:
        y = levels[net.name]
        xs = [terminal.x for terminal in net.terminals] + list(net.reach)
        if len(xs) > 1 and max(xs) > min(xs):
            block.hwire("Metal4", y, min(xs), max(xs), net.width)
        for terminal in net.terminals:
            if terminal.rail is not None and terminal.width > WIRE:
                fat_drop(block, terminal, y, net.width)
            elif terminal.rail is not None:
                block.drop(terminal.rail, terminal.x, y, layer="Metal4")
            else:
                if terminal.y is not None:
                    block.vwire("Metal3", terminal.x, terminal.y, y)
                    block.cut("Via3", terminal.x, terminal.y)
                block.cut("Via3", terminal.x, y)
    return levels


def fat_drop(block, terminal, y, trunk):
    """A wide Metal3 drop with a Via2 array over the rail's height and a Via3 array on the trunk."""
    half = terminal.width / 2
    rail = terminal.rail
    x0, x1 = snap(terminal.x - half), snap(terminal.x + half)
    if not (rail[0] <= x0 and x1 <= rail[2]):
        raise ValueError(f"drop at x = {terminal.x} misses the rail {rail}")
    block.box("Metal3", (x0, min(rail[1], y - trunk / 2), x1, max(rail[3], y + trunk / 2)))
    cut_array(block.cell, VIAS["Via2"], (x0 + ENDCAP, rail[1] + ENDCAP, x1 - ENDCAP, rail[3] - ENDCAP))
    cut_array(block.cell, VIAS["Via3"], (x0 + ENDCAP, y - trunk / 2 + ENDCAP, x1 - ENDCAP, y + trunk / 2 - ENDCAP))
