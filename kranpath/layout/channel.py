"""Two-layer channel wiring: Metal3 verticals from the rails, one Metal4 trunk per net.

Every vertical gets its own x and every trunk its own y, so no two wires of
different nets share a track on one layer. A terminal is a Metal2 rail with
the x where its vertical leaves it, or a point where a vertical from outside
enters the channel.
"""

from dataclasses import dataclass, field

from .draw import WIRE
from .route import snap

PITCH = 0.60  # WIRE plus the wide-metal spacing, rounded up


@dataclass
class Terminal:
    x: float
    rail: tuple = None  # Metal2 rail box, or None for a wire from outside
    y: float = None  # a Metal4 trunk the outside wire comes from, or None where a Metal3 column passes


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)
    width: float = WIRE
    reach: tuple = ()  # x values the trunk must span as well


def check_columns(nets):
    columns = sorted((snap(terminal.x), net.name) for net in nets for terminal in net.terminals)
    for (x0, name0), (x1, name1) in zip(columns, columns[1:]):
        if name0 != name1 and x1 - x0 < PITCH - 1e-6:
            raise ValueError(f"verticals of {name0} and {name1} at x = {x0} and {x1} are closer than {PITCH}")


def levels_of(nets, y_first, downward=False):
    """Trunk heights in order, each one clear of the last by the wide-metal spacing."""
    levels, y, last = {}, y_first, None
    for net in nets:
        if last is not None:
            gap = (last.width + net.width) / 2 + PITCH - WIRE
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
            # Verticals stay one wire wide, so the column pitch holds for every net
            if terminal.rail is not None:
                block.drop(terminal.rail, terminal.x, y, layer="Metal4")
            else:
                if terminal.y is not None:
                    block.vwire("Metal3", terminal.x, terminal.y, y)
                    block.cut("Via3", terminal.x, terminal.y)
                block.cut("Via3", terminal.x, y)
    return levels
