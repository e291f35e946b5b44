"""Layout modules around SG13_dev PCell cells, each returned as (gdstk cell, {port: (layer, box)})."""

from dataclasses import dataclass

import gdstk

from . import route
from .route import grow, height_of, rect, snap, snap_down, snap_up, union_box, width_of
from .rules import CONT, LAYERS, PIN_DATATYPE, RULES, VIAS

DUMMY = "D"

# MOS row geometry
GATE_TRACK = 0.26  # Metal1 gate track and Metal2 gate rail, one contact high
GATE_FIRST = 0.24  # gate track bottom above the Activ top edge, Mn.e to a wide track
POLY_PAD = 0.30  # Cnt.a + 2 Cnt.d
TRACK_SPACE = RULES["Mn.e"]
TRACK_MIN = 0.40
TRACK_MAX = 2.0
STRIPE_PAD = 0.21  # V1.a + 2 V1.c
JUMPER = 0.50
TAP_HEIGHT = 1.0
RING_WIDTH = 1.0
RING_CLEARANCE = 0.5
CAP_TAB = 2.5

M2 = LAYERS["Metal2"]


class PatternError(ValueError):
    pass


class DeviceCellError(ValueError):
    pass


@dataclass
class MosCell:
    kind: str
    active: tuple
    gates: list
    stripes: list
    well: tuple = None
    implant: tuple = None

    @property
    def width(self):
        return height_of(self.active)


def polygon_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return route.snap_box((x0, y0, x1, y1))


def boxes_on(cell, layer):
    """Distinct bounding boxes of the drawing shapes of cell on one layer."""
    number, datatype = LAYERS[layer]
    return sorted({polygon_box(polygon)
                   for polygon in cell.get_polygons(layer=number, datatype=datatype)})


def copy_device(target, device, offset=(0, 0)):
    """Device shapes without pins and labels, which the top cell owns."""
    for polygon in device.get_polygons():
        if polygon.datatype != PIN_DATATYPE:
            target.add(polygon.copy().translate(*offset))


def read_mos(device):
    actives = boxes_on(device, "Activ")
    if not actives:
        raise DeviceCellError(f"{device.name}: no Activ, not an nmos or pmos cell")
    active = max(actives, key=lambda box: width_of(box) * height_of(box))
    gates = [box for box in boxes_on(device, "GatPoly") if box[0] >= active[0] and box[2] <= active[2]]
    stripes = [box for box in boxes_on(device, "Metal1")
               if box[0] >= active[0] and box[2] <= active[2]
               and box[1] >= active[1] and box[3] <= active[3]]
    gates.sort()
    stripes.sort()
    if not gates or len(stripes) != len(gates) + 1:
        raise DeviceCellError(
            f"{device.name}: found {len(gates)} gates and {len(stripes)} source/drain stripes, "
            "expected an SG13_dev nmos or pmos")
    wells = boxes_on(device, "NWell")
    implants = boxes_on(device, "pSD")
    kind = "pmos" if wells else "nmos"
    return MosCell(kind, active, gates, stripes,
                   union_box(wells) if wells else None,
                   union_box(implants) if implants else None)


# Finger patterns

def check_letters(devices):
    letters = list(devices)
    for letter in letters:
        if len(letter) != 1 or not ("A" <= letter <= "Z"):
            raise PatternError(f"device letter {letter!r} must be one capital letter")
        if letter == DUMMY:
            raise PatternError(f"{DUMMY} marks a dummy and cannot name a device")
    if len(set(letters)) != len(letters):
        raise PatternError(f"device letters {''.join(letters)!r} repeat")
    return letters


def parse_pattern(pattern, devices):
    """Owner of every finger; each pattern letter stands for one finger pair."""
    letters = check_letters(devices)
    if not isinstance(pattern, str) or not pattern:
        raise PatternError("finger pattern is empty")
    for position, char in enumerate(pattern):
        if char == DUMMY or char in letters:
            continue
        if "A" <= char <= "Z":
            raise PatternError(
                f"pattern {pattern!r}: unknown device letter {char!r} at position {position}, "
                f"devices are {', '.join(letters)} and {DUMMY} for a dummy")
        raise PatternError(
            f"pattern {pattern!r}: {char!r} at position {position} is neither a device letter "
            f"nor {DUMMY}")
    unused = [letter for letter in letters if letter not in pattern]
    if unused:
        raise PatternError(f"pattern {pattern!r} has no fingers for {', '.join(unused)}")
    return [char for char in pattern for _ in range(2)]


def finger_counts(pattern, devices):
    owners = parse_pattern(pattern, devices)
    counts = {letter: 0 for letter in list(devices) + [DUMMY]}
    for owner in owners:
        counts[owner] += 1
    return counts


def group_nets(pattern, devices, shared_source, dummy_net):
    """Gate net per finger and net per diffusion for an interdigitated row."""
    owners = parse_pattern(pattern, devices)

    def source(letter):
        return "S" if shared_source else f"S_{letter}"

    gates = [dummy_net if owner == DUMMY else f"G_{owner}" for owner in owners]
    diffusions = []
    for index in range(len(owners) + 1):
        unit = index // 2
        if index % 2:
            diffusions.append(dummy_net if pattern[unit] == DUMMY else f"D_{pattern[unit]}")
            continue
        # Between two units, the diffusion belongs to the device beside it
        left = pattern[unit - 1] if unit > 0 else None
        right = pattern[unit] if unit < len(pattern) else None
        sides = [letter for letter in (left, right) if letter not in (None, DUMMY)]
        nets = {source(letter) for letter in sides}
        if len(nets) > 1:
            raise PatternError(
                f"pattern {pattern!r}: {left} at position {unit - 1} and {right} at "
                f"position {unit} would share a diffusion but have separate sources, "
                f"put a {DUMMY} between them")
        diffusions.append(nets.pop() if nets else dummy_net)
    return gates, diffusions


# MOS rows

def choose_track_width(active_height, count, requested):
    if requested is not None:
        width = snap(requested)
        if not TRACK_MIN <= width <= 10.0:
            # Wider tracks would need the Mn.f spacing
            raise ValueError(f"track width {requested} must lie between {TRACK_MIN} and 10")
        return width
    width = snap_down((active_height - (count - 1) * TRACK_SPACE) / count)
    return min(max(width, TRACK_MIN), TRACK_MAX)


def draw_gate_tracks(cell, mos, gate_nets, order, width):
    """One gate track per net above the Activ, each gate finger running up to its own.

    A track is Metal1 and Metal2 of the same size, the first one in order
    nearest to the Activ.
    """
    if width < GATE_TRACK:
        raise ValueError(f"gate track width {width} is below {GATE_TRACK}")
    top = mos.active[3]
    left, right = mos.active[0], mos.active[2]
    pitch = width + TRACK_SPACE
    rails = {}
    for level, net in enumerate(order):
        bottom = top + GATE_FIRST + level * pitch
        track = route.snap_box((left, bottom, right, bottom + width))
        middle_y = (track[1] + track[3]) / 2
        pad_y = (snap(middle_y - POLY_PAD / 2), snap(middle_y + POLY_PAD / 2))
        for gate, gate_net in zip(mos.gates, gate_nets):
            if gate_net != net:
                continue
            rect(cell, "GatPoly", (gate[0], gate[3], gate[2], pad_y[1]))
            if width_of(gate) < POLY_PAD:
                middle_x = (gate[0] + gate[2]) / 2
                pad = (middle_x - POLY_PAD / 2, pad_y[0], middle_x + POLY_PAD / 2, pad_y[1])
            else:
                pad = (gate[0], pad_y[0], gate[2], pad_y[1])
            pad = rect(cell, "GatPoly", pad)
            route.cut_array(cell, CONT, grow(pad, -RULES["Cnt.d"]))
        rect(cell, "Metal1", track)
        rect(cell, "Metal2", track)
        inset_y = min(RULES["V1.c1"], (width - RULES["V1.a"]) / 2)
        route.cut_array(cell, VIAS["Via1"], grow(track, -RULES["V1.c1"], -inset_y))
        rails[net] = [track]
    return rails


def draw_row(cell, mos, gate_nets, diffusion_nets, gate_order, track_order, body,
             track_width=None, gate_width=GATE_TRACK, tap=True, top_tap=False):
    """Gate tracks above the Activ, source/drain tracks over or below it, tap at the bottom.

    Returns the Metal2 rails of every net as {net: [box, ...]}.
    """
    active = mos.active
    left, right = active[0], active[2]
    rails = draw_gate_tracks(cell, mos, gate_nets, gate_order, gate_width)
    gate_top = max(box[3] for boxes in rails.values() for box in boxes)

    # Keep the gate contacts of a pmos under pSD
    if mos.kind == "pmos" and mos.implant is not None:
        rect(cell, "pSD", (mos.implant[0], mos.implant[3] - 0.01, mos.implant[2],
                           gate_top + RULES["pSD.c"]))

    # Source and drain tracks, top down, centred on the Activ when they fit
    tracks = [net for net in track_order if net != body]
    width = choose_track_width(mos.width, len(tracks), track_width)
    total = len(tracks) * width + (len(tracks) - 1) * TRACK_SPACE
    first = active[3] - snap_down(max(mos.width - total, 0) / 2)
    track_of = {}
    for index, net in enumerate(tracks):
        upper = first - index * (width + TRACK_SPACE)
        track_of[net] = rect(cell, "Metal2", (left, upper - width, right, upper))
        rails.setdefault(net, []).append(track_of[net])
    lowest = min([box[1] for box in track_of.values()] + [active[1]])

    # Nets with rails in both the gate and the track area get a Metal2 jumper
    split = [net for net, boxes in rails.items() if len(boxes) > 1]
    if body in rails:
        split.append(body)
    if len(split) > 2:
        raise ValueError(f"nets {', '.join(split)} all need a jumper, at most two fit")
    jumpers = {}
    for side, net in zip(("left", "right"), split):
        if side == "left":
            jumpers[net] = (left - TRACK_SPACE - JUMPER, left - TRACK_SPACE)
        else:
            jumpers[net] = (right + TRACK_SPACE, right + TRACK_SPACE + JUMPER)
    extent = (min([left] + [x0 for x0, _ in jumpers.values()]),
              max([right] + [x1 for _, x1 in jumpers.values()]))

    # Body tap below everything else
    if body in diffusion_nets + gate_nets and not tap:
        raise ValueError(f"the body net {body} is used in the row, which needs the tap")
    tap_metal = None
    if tap:
        tap_top = snap_down(min(active[1] - 0.40, lowest - TRACK_SPACE - 0.05))
        tap_box = (extent[0], tap_top - TAP_HEIGHT, extent[1], tap_top)
        tap_metal = tap_row(cell, tap_box, "ntap" if mos.kind == "pmos" else "ptap")
        rails.setdefault(body, []).append(tap_metal)

    # Stripes down to their own track, with a via column where they cross it
    for stripe, net in zip(mos.stripes, diffusion_nets):
        if net == body:
            rect(cell, "Metal1", (stripe[0], tap_metal[3] - 0.05, stripe[2], stripe[1]))
            continue
        track = track_of[net]
        if track[1] < stripe[1]:
            rect(cell, "Metal1", (stripe[0], track[1], stripe[2], stripe[1]))
        middle = (stripe[0] + stripe[2]) / 2
        half = snap_up(max(STRIPE_PAD, RULES["M1.d"] / height_of(track)) / 2)
        pad = rect(cell, "Metal1", (middle - half, track[1], middle + half, track[3]))
        route.cut_array(cell, VIAS["Via1"], grow(pad, -RULES["V1.c"], -RULES["V1.c1"]))

    for net, (x0, x1) in jumpers.items():
        boxes = rails[net]
        rect(cell, "Metal2", (x0, min(box[1] for box in boxes), x1, max(box[3] for box in boxes)))
        for box in boxes:
            rect(cell, "Metal2", (min(box[0], x0), box[1], max(box[2], x1), box[3]))

    # Long fingers need a second tie above the gate tracks to keep within LU.a and LU.b
    if top_tap:
        bottom = snap_up(gate_top + 0.60)
        top_metal = tap_row(cell, (extent[0], bottom, extent[1], bottom + TAP_HEIGHT),
                            "ntap" if mos.kind == "pmos" else "ptap")
        rails[body + "_TOP"] = [top_metal]

    # NWell reaches half of pSD.b past the pSD, so pmos modules of one well net can abut
    if mos.kind == "pmos":
        implants = [LAYERS["NWell"], LAYERS["pSD"]]
        inside = union_box(polygon_box(polygon) for polygon in cell.polygons
                           if (polygon.layer, polygon.datatype) not in implants)
        implant = union_box(polygon_box(polygon) for polygon in cell.polygons
                            if (polygon.layer, polygon.datatype) == LAYERS["pSD"])
        outline = union_box([grow(inside, RULES["NW.c"]), grow(implant, snap_up(RULES["pSD.b"] / 2)),
                             mos.well or inside])
        rect(cell, "NWell", outline)
    return rails


def tap_row(cell, box, kind):
    """Substrate (ptap) or NWell (ntap) tie; returns its Metal1, which the Metal2 rail copies."""
    active = rect(cell, "Activ", box)
    if kind == "ptap":
        rect(cell, "pSD", grow(active, RULES["pSD.c1"]))
    metal = route.active_contacts(cell, active)
    rect(cell, "Metal2", metal)
    route.cut_array(cell, VIAS["Via1"], grow(metal, -RULES["V1.c1"]))
    return metal


def rail_ports(rails, names):
    def largest(boxes):
        return max(boxes, key=lambda box: width_of(box) * height_of(box))
    return {name: (M2, largest(rails[net])) for name, net in names.items()}


def mos(name, device, track_width=None, gate_width=GATE_TRACK, tap=True, top_tap=False):
    """Single multi-finger MOS: ports G, D, S on Metal2 rails and B on the tap rail."""
    geometry = read_mos(device)
    cell = gdstk.Cell(name)
    copy_device(cell, device)
    fingers = len(geometry.gates)
    gate_nets = ["G"] * fingers
    diffusion_nets = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    rails = draw_row(cell, geometry, gate_nets, diffusion_nets, ["G"], ["D", "S"], "B",
                     track_width, gate_width, tap, top_tap)
    names = {"G": "G", "D": "D", "S": "S"}
    if tap:
        names["B"] = "B"
    if top_tap:
        names["BT"] = "B_TOP"
    return cell, rail_ports(rails, names)


def mos_group(name, device, pattern, devices="AB", shared_source=True, dummy_net="DUMMY",
              track_width=None, gate_width=GATE_TRACK, tap=True, top_tap=False, gate_order=None):
    """Interdigitated devices in one Activ row, placed by a finger-pair pattern.

    Every device gets G_x and D_x ports, the sources one S port (shared) or
    S_x each. The dummy net joins S or B when it carries that name, otherwise
    it gets a port of its own.
    """
    letters = check_letters(devices)
    device_nets = {f"{terminal}_{letter}" for letter in letters for terminal in "GDS"}
    if dummy_net in device_nets or (dummy_net == "S" and not shared_source):
        raise PatternError(f"dummy net {dummy_net!r} would short a device terminal")
    gate_nets, diffusion_nets = group_nets(pattern, letters, shared_source, dummy_net)
    geometry = read_mos(device)
    if len(geometry.gates) != len(gate_nets):
        raise PatternError(
            f"pattern {pattern!r} needs {len(gate_nets)} fingers, {device.name} has "
            f"{len(geometry.gates)}")

    drains = [f"D_{letter}" for letter in letters]
    sources = ["S"] if shared_source else [f"S_{letter}" for letter in letters]
    order = [net for net in drains + sources + [dummy_net] if net in diffusion_nets]
    cell = gdstk.Cell(name)
    copy_device(cell, device)
    default = [f"G_{letter}" for letter in letters]
    default += [net for net in dict.fromkeys(gate_nets) if net not in default]
    if gate_order is None:
        gate_order = default
    elif sorted(gate_order) != sorted(default):
        raise PatternError(f"gate track order {gate_order} must name exactly {sorted(default)}")
    rails = draw_row(cell, geometry, gate_nets, diffusion_nets, gate_order, order, "B",
                     track_width, gate_width, tap, top_tap)

    names = {net: net for letter in letters for net in (f"G_{letter}", f"D_{letter}")}
    names.update({net: net for net in sources})
    if tap:
        names["B"] = "B"
    if top_tap:
        names["BT"] = "B_TOP"
    if dummy_net in rails and dummy_net not in names:
        names[dummy_net] = dummy_net
    return cell, rail_ports(rails, names)


# Passives

def resistor(name, device, pad=0.40):
    """rppd or rhigh with a Metal2 landing on each end: PLUS on top, MINUS below."""
    ends = boxes_on(device, "Metal1")
    if len(ends) != 2:
        raise DeviceCellError(f"{device.name}: expected two Metal1 end pads, found {len(ends)}")
    cell = gdstk.Cell(name)
    copy_device(cell, device)
    ports = {}
    for port, end in zip(("MINUS", "PLUS"), sorted(ends, key=lambda box: box[1])):
        route.cut_array(cell, VIAS["Via1"],
                        grow(end, -RULES["V1.c1"], -(height_of(end) - RULES["V1.a"]) / 2))
        extra = max(pad - height_of(end), 0)
        if port == "MINUS":
            landing = (end[0], end[1] - extra, end[2], end[3])
        else:
            landing = (end[0], end[1], end[2], end[3] + extra)
        ports[port] = (M2, rect(cell, "Metal2", landing))
    return cell, ports


def capacitor(name, device, tab=CAP_TAB):
    """cmim with PLUS on the TopMetal1 plate and MINUS on a Metal5 tab below the plate.

    The tab leaves room for a TopVia1 landing that keeps MIM.e and TM1.b to
    the top plate.
    """
    plates = boxes_on(device, "Metal5")
    tops = boxes_on(device, "TopMetal1")
    if len(plates) != 1 or len(tops) != 1 or not boxes_on(device, "MIM"):
        raise DeviceCellError(f"{device.name}: expected one MIM with one Metal5 and one TopMetal1 plate")
    cell = gdstk.Cell(name)
    copy_device(cell, device)
    plate = plates[0]
    minus = rect(cell, "Metal5", (plate[0], plate[1] - tab, plate[2], plate[1]))
    return cell, {"PLUS": (LAYERS["TopMetal1"], tops[0]), "MINUS": (LAYERS["Metal5"], minus)}


def capacitor_tiles(name, device, columns, rows, tab=CAP_TAB):
    """columns x rows copies of one cmim tile in parallel, with the ports of capacitor().

    The tiles sit MIM.b apart, so their Metal5 plates overlap. One Metal5
    and one TopMetal1 rectangle over all the plates join the bottom and the
    top plates, so PLUS is solid TopMetal1 wherever a strap lands on it. The
    Metal5 tab runs along the whole bottom edge.
    """
    mims = boxes_on(device, "MIM")
    plates = boxes_on(device, "Metal5")
    tops = boxes_on(device, "TopMetal1")
    if len(mims) != 1 or len(plates) != 1 or len(tops) != 1:
        raise DeviceCellError(f"{device.name}: expected one MIM with one Metal5 and one TopMetal1 plate")
    if columns < 1 or rows < 1:
        raise ValueError(f"{name}: {columns} x {rows} tiles")
    pitch_x = snap(width_of(mims[0]) + RULES["MIM.b"])
    pitch_y = snap(height_of(mims[0]) + RULES["MIM.b"])
    cell = gdstk.Cell(name)
    for column in range(columns):
        for row in range(rows):
            copy_device(cell, device, (column * pitch_x, row * pitch_y))

    # Join the plates with TopMetal1 over every gap along its whole length.
    # Straps over part of a gap would leave notches of the gap plus two plate
    # insets (0.78 um with the 72 um PCell), under TM1.b. Outside MIM the metal
    # is no wider than a gap, the rim or the tab, far under the 30 um of Slt.c.
    span_x, span_y = (columns - 1) * pitch_x, (rows - 1) * pitch_y
    plate = rect(cell, "Metal5", (plates[0][0], plates[0][1], plates[0][2] + span_x, plates[0][3] + span_y))
    top = rect(cell, "TopMetal1", (tops[0][0], tops[0][1], tops[0][2] + span_x, tops[0][3] + span_y))
    minus = rect(cell, "Metal5", (plate[0], plate[1] - tab, plate[2], plate[1]))
    return cell, {"PLUS": (LAYERS["TopMetal1"], top), "MINUS": (LAYERS["Metal5"], minus)}


# Guard rings

def guard_ring(name, inner, kind="ptap", width=RING_WIDTH, clearance=RING_CLEARANCE, net="B"):
    """Tap ring around the rectangle inner, with its Metal2 rail on the bottom side.

    The ring's Activ starts clearance outside inner. An ntap ring fills its
    whole inside with NWell, for pmos modules.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind must be ptap or ntap, not {kind!r}")
    hole = route.snap_box(grow(route.snap_box(inner), clearance))
    outer = grow(hole, width)
    cell = gdstk.Cell(name)

    # Bottom and top run the full width, left and right fit between them
    sides = [
        (outer[0], outer[1], outer[2], hole[1]),
        (outer[0], hole[3], outer[2], outer[3]),
        (outer[0], hole[1], hole[0], hole[3]),
        (hole[2], hole[1], outer[2], hole[3]),
    ]
    edge = RULES["Cnt.c"] - RULES["M1.c1"]
    corner = RULES["Cnt.c"] + RULES["Cnt.b1"]
    for index, side in enumerate(sides):
        rect(cell, "Activ", side)
        if kind == "ptap":
            rect(cell, "pSD", grow(side, RULES["pSD.c1"]))
        if index < 2:
            rect(cell, "Metal1", grow(side, -edge))
            region = grow(side, -RULES["Cnt.c"])
        else:
            rect(cell, "Metal1", grow(side, -edge, edge))
            # Clear the corner arrays of bottom and top by Cnt.b1
            region = grow(side, -RULES["Cnt.c"], -corner)
        route.cut_array(cell, CONT, region)
    if kind == "ntap":
        rect(cell, "NWell", grow(outer, RULES["NW.e"]))

    rail = rect(cell, "Metal2", grow(sides[0], -edge))
    route.cut_array(cell, VIAS["Via1"], grow(rail, -RULES["V1.c1"]))
    return cell, {net: (M2, rail)}
