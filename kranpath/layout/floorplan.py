"""Placement of the npath_gm modules and the wiring of every net.

Wiring keeps to one scheme: module ports are Metal2 rails, verticals run on
Metal3, trunks on Metal4, capacitor plates on Metal5 and TopMetal1. The P
half is drawn and the N half is its mirror image about the centre line,
except for the bias and the common-mode loop, which sit on the centre line.
"""

import math

from . import modules
from .channel import PITCH, SPACE, Net, Terminal, levels_of, route
from .draw import WIRE, Block
from .route import cut_array, grow, snap, snap_down, snap_up
from .rules import RULES, VIAS

# Columns: left capacitors, channel, centre, channel, right capacitors. Rows:
# inputs and bias, gm core, banks, common-mode capacitors. The frame below is
# set by frame() from the modules' outlines before anything is placed; these
# are only the values that a first, trial placement starts from.
CHANNEL = 8.0
LEFT = 0.0
ROW_A = 0.0
CAP = 0.0
WIDTH = 2000.0
AXIS = 1000.0
ROW_B = 1000.0
ROW_C = 3000.0
CF2_Y = 3000.0
ROW_D = 6000.0
VSS_COLUMN = VDD_COLUMN = VBP_COLUMN = CM_COLUMN = SPINE_COLUMN = AXIS
RF_PITCH = 4.70  # RF plus the TopMetal1 spacing, rounded up
BANK_X0 = AXIS

POWER = 1.0  # supply trunks and verticals
WIDE = 2.0  # core supply trunks
COLUMN = 3.0  # supply columns between the bias and the core
COLUMN_WIDENING = 6.0  # most added to a supply column on its inner side
WIDENING_CLEAR = 0.45  # widened column to a module's rail: a fat drop's overhang and the wide-metal space
VSS_WIDENING = VDD_WIDENING = COLUMN_WIDENING
SUPPLY_SPACE = 0.5  # Metal4 pad under a supply pin to a trunk of the other supply
STITCH_CLEAR = 0.5  # via arrays on a column stop this far from the router's own cut at its centre
FAT_CLEAR = 0.8  # a fat drop's centre to a thin column's
MIRROR_FEEDS = 6
CORE_GROUND_EXTRA = 3.0  # most added under the core ground trunk
TRUNK_SPACE = 0.5  # the core ground's widening to the gap's top trunk
OUT_TRUNK = 1.0  # output trunks of the core
C1_TRUNK = 0.8  # cascode node trunks, two rows of Via3 under each drop
DROP = 0.7  # drops from the rails that carry the core current, two Via2 columns wide
STRAP_SPACE = 0.3  # wide Metal3 strap to the drops beside it
PAIR_DROP = 0.9  # one drop in place of two columns of the narrow cascodes
RF_SPACE = 0.6  # added between the trunks of the two sides
# Trunks between the input row and the bleed row, bottom up: width and added space
CORE_TRUNKS = {"c1p": (C1_TRUNK, 0.0), "c1n": (C1_TRUNK, RF_SPACE), "vcas": (WIRE, 0.0),
               "OUTP": (OUT_TRUNK, 0.0), "OUTN": (OUT_TRUNK, RF_SPACE)}
TRUNK_FIRST = 0.8  # first trunk over the input row's top
VBP_STEP = 1.2  # bleed gate bias trunk over the last one
MASTER_GAP = 1.0  # bleed master to the bleed row, NWells apart
OUT = 2.0  # Metal5 from an output trunk to its coupling capacitor
GAP = 3.0  # between small modules, room for side taps

TOP_HALF = 0.9  # half of a TopMetal1 landing

# Banks: one switch module per path, each under its own TopMetal1 vertical
RF = 3.0  # TopMetal1 verticals and the Metal5 and TopMetal1 trunks of the bank nodes
RF_TRUNK = 4.0
PAD_WIDTH = 3.92  # drain and source rails extended to this width for the via arrays
BUS = 3.5  # source bus of a bank, Metal4 to TopMetal1
BUS_CLEARANCE = 3.4  # from the top plate of C_P to the bus
FEED = 3.0  # TopMetal2 input feed and its via stacks
TM1_SPACE = RULES["TM1.b"]
# Paths of the P bank from the outside in; the N bank is the mirror image, with
# phases 0 and 1 and phases 2 and 3 swapped, so that each vertical meets the
# path capacitor on its own side
P_PATHS = ("2", "0", "1", "3")
N_PATHS = ("3", "1", "0", "2")


def size(module):
    (x0, y0), (x1, y1) = module[0].bounding_box()
    return x1 - x0, y1 - y0


def mirror(x):
    return snap(2 * AXIS - x)


def mirror_left(x, width):
    """Left edge of the mirror image of a module whose left edge is x."""
    return 2 * AXIS - x - width


def middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def place_pair(block, name_p, name_n, module, x, y, flip_y=False):
    width, _ = size(module)
    block.place(name_p, module, x, y, flip_y=flip_y)
    block.place(name_n, module, mirror_left(x, width), y, flip_x=True, flip_y=flip_y)


def link(block, rail_a, rail_b, x, width=WIRE):
    """Metal3 from one Metal2 rail to another straight above or below it."""
    ya, yb = middle(rail_a)[1], middle(rail_b)[1]
    block.cut("Via2", x, ya)
    block.cut("Via2", x, yb)
    block.vwire("Metal3", x, ya, yb, width)


def free_columns(box, reserved, step=1.2, margin=0.45, clearance=0.6):
    """x positions along a rail, step apart, each clear of the reserved columns."""
    xs, x = [], box[0] + margin
    while x <= box[2] - margin:
        if all(abs(x - other) >= clearance - 1e-6 for other in reserved):
            xs.append(snap(x))
        x += step
    return xs


def join(block, x, y, width_v, width_h, via="Via3"):
    """An array of cuts where a vertical and a horizontal power wire cross."""
    route_box = (x - width_v / 2, y - width_h / 2, x + width_v / 2, y + width_h / 2)
    inset = 0.06
    cut_array(block.cell, VIAS[via], (route_box[0] + inset, route_box[1] + inset,
                                      route_box[2] - inset, route_box[3] - inset))


def spread(box, count, margin=0.4):
    """count x positions spread over a rail, margin in from its ends."""
    x0, x1 = box[0] + margin, box[2] - margin
    if count == 1:
        return [snap((x0 + x1) / 2)]
    step = (x1 - x0) / (count - 1)
    return [snap(x0 + index * step) for index in range(count)]


def side_tap(block, rail, side, length):
    """A Metal2 extension of a rail sideways; returns the x of a drop at its far end."""
    y0, y1 = rail[1], rail[3]
    if y1 - y0 < 0.3:
        y0, y1 = snap((y0 + y1) / 2 - 0.15), snap((y0 + y1) / 2 + 0.15)
    if side == "left":
        block.box("Metal2", (rail[0] - length, y0, rail[0] + 0.3, y1))
        return snap(rail[0] - length + 0.25), (rail[0] - length, y0, rail[2], y1)
    block.box("Metal2", (rail[2] - 0.3, y0, rail[2] + length, y1))
    return snap(rail[2] + length - 0.25), (rail[0], y0, rail[2] + length, y1)


def strap(block, plate, side, at, reach=4.0, height=2.0):
    """TopMetal1 from a capacitor's top plate out past its edge, and a stack down to Metal4.

    side is where the strap leaves the plate, at the coordinate along that
    side. Returns the centre of the landing.
    """
    if side in ("left", "right"):
        y = at
        if side == "right":
            x = snap(plate[2] + 0.69 + reach)
            block.box("TopMetal1", (plate[2] - 2.0, y - height / 2, x + 0.9, y + height / 2))
        else:
            x = snap(plate[0] - 0.69 - reach)
            block.box("TopMetal1", (x - 0.9, y - height / 2, plate[0] + 2.0, y + height / 2))
    else:
        x = at
        if side == "top":
            y = snap(plate[3] + 0.69 + reach)
            block.box("TopMetal1", (x - height / 2, plate[3] - 2.0, x + height / 2, y + 0.9))
        else:
            y = snap(plate[1] - 0.69 - reach)
            block.box("TopMetal1", (x - height / 2, y - 0.9, x + height / 2, plate[1] + 2.0))
    block.via("Metal4", "TopMetal1", x, y)
    return x, y


def strap_out(block, name, side, at):
    """A strap whose landing clears the capacitor's own Metal5 plate; returns the landing."""
    plate, outline = block.port(name, "PLUS"), block.outline(name)
    clear = 0.6 + TOP_HALF + 0.05
    reach = {"top": outline[3] + clear - plate[3], "bottom": plate[1] - outline[1] + clear,
             "right": outline[2] + clear - plate[2], "left": plate[0] - outline[0] + clear}[side] - 0.69
    return strap(block, plate, side, at, reach=snap(reach))


def tab(block, minus, x):
    """Via stack from a capacitor's Metal5 tab down to Metal4 at x; returns the landing."""
    y = middle(minus)[1]
    block.via("Metal4", "Metal5", x, y)
    return x, y


# Margins of the frame, in um. The lanes beside the core (supply, bias and
# common-mode columns, the output feeds and the TopMetal2 input feed) keep
# the room they had in the first drawn layout.
CORE_LANES_LEFT = 22.04  # core's left edge to the left capacitor column
CORE_LANES_RIGHT = 25.03  # right capacitor column to the core's right edge
CP_MARGIN = 1.8  # current-reuse capacitor to the channel
CG_MARGIN = 2.0
BANK_MARGIN = 4.0
BIAS_SIDE = 60.8  # from the input capacitor's inner edge to the centre line
BIAS_ROW = 26.0  # NMOS bias row start, left of the centre line
ROUTES_UNDER_CORE = 8.45  # gap routes between the bias and the core row
CC_GAP = 4.3
CORE_TOP_ROUTES = 14.0  # supply, common-mode and bleed gate trunks over the core
BANK_TOP_ROUTES = 1.0  # over the LO trunks and the drain stacks of the switches
PATH_TRUNKS = 16.3  # gap between the two rows of path capacitors
DRAIN_STACK = 6.0  # TopMetal1 stack over a switch's drain pad
INNER_VERTICAL = 7.1  # innermost TopMetal1 vertical of a bank from the centre line
CORE = ["input", "M3", "M4", "bleed", "MA3", "RDP", "RDN", "RSP", "RSN", "RBPP", "RBPN", "MC", "RC"]
BIAS_RESISTORS = ("RB", "RBS", "RBS", "RG", "RV1", "RV2", "RAS")
NMOS_ROW = ("MS1", "MS3", "MB2", "MB1", "MR1", "MAT")


def frame(cells):
    """Columns and rows of the block from the modules' sizes and a trial placement of the core and banks."""
    globals().update(CAP=max(size(cells["CF"])[0], size(cells["CC"])[0]), AXIS=1000.0, WIDTH=2000.0,
                     ROW_B=1000.0, ROW_C=3000.0, CF2_Y=3000.0, ROW_D=6000.0)
    switch_width = size(cells["switch"])[0]
    globals().update(RF_PITCH=snap(max(4.70, switch_width + 1.0, PAD_WIDTH + 0.78)))
    globals().update(BANK_X0=snap(AXIS - INNER_VERTICAL - 3 * RF_PITCH))
    trial = Block("trial")
    place_capacitors(trial, cells)
    place_core(trial, cells)
    place_banks(trial, cells)
    core = union([trial.outline(name) for name in CORE])
    core_left, core_right, core_top = core[0] - AXIS, core[2] - AXIS, core[3] - ROW_B
    banks = union([trial.outline(name) for name in switch_names("P") + switch_names("N") + ["RXP", "RXN"]])
    switch = trial.outline(switch_names("P")[0])
    drain = trial.port(switch_names("P")[0], "D")
    bank_top = max(switch[3] + 1.2 + 3 * PITCH + WIRE / 2, drain[1] + DRAIN_STACK) + BANK_TOP_ROUTES - ROW_C

    cap = CAP
    cin_w, cin_h = size(cells["CIN"])
    cf_h = size(cells["CF"])[1]
    resistors = sum(size(cells[name])[0] for name in BIAS_RESISTORS) + GAP * len(BIAS_RESISTORS)
    half = max(size(cells["CP"])[0] + 1.0 + CP_MARGIN,
               1.5 * size(cells["CG"])[0] + 4.8 + CG_MARGIN,
               max(AXIS - banks[0], banks[2] - AXIS) + BANK_MARGIN,
               -core_left + CORE_LANES_LEFT - CHANNEL,
               core_right + CORE_LANES_RIGHT - CHANNEL,
               cin_w + BIAS_SIDE - cap - CHANNEL,
               cin_w + 2.0 + resistors + BIAS_ROW - cap - CHANNEL)
    axis = snap(cap + CHANNEL + snap_up_tenth(half))
    bias_top = max(cin_h, 29.0 + size(cells["mirror"])[1], 21.0 + size(cells["CD"])[1])
    row_b = snap_up_tenth(bias_top + ROUTES_UNDER_CORE)
    row_c = snap_up_tenth(max(row_b + size(cells["CC"])[1] + CC_GAP, row_b + core_top + CORE_TOP_ROUTES))
    cf2_y = snap_up_tenth(row_c + max(0.0, bank_top - (cf_h - modules.CAP_TAB)))
    return {
        "CAP": cap, "AXIS": axis, "WIDTH": 2 * axis, "ROW_B": row_b, "ROW_C": row_c, "CF2_Y": cf2_y,
        "ROW_D": snap_up_tenth(cf2_y + cf_h + PATH_TRUNKS),
        "VSS_COLUMN": snap(min(axis + core_left - 7.74, axis - 33.7)),
        "VBP_COLUMN": snap(min(axis + core_left - 3.74, axis - 29.7)),
        "CM_COLUMN": snap(min(axis + core_left - 1.94, axis - 27.9)),
        "VDD_COLUMN": snap(max(axis + core_right + 15.83, axis + 38.8)),
        "SPINE_COLUMN": snap(max(axis + core_right + 18.83, axis + 41.8)),
        "RF_PITCH": RF_PITCH,
        "BANK_X0": snap(axis - INNER_VERTICAL - 3 * RF_PITCH),
    }


def snap_up_tenth(value):
    return round(math.ceil(value * 10 - 1e-6) / 10, 1)


def assemble(name, cells):
    globals().update(frame(cells))
    block = Block(name)
    place_capacitors(block, cells)
    place_core(block, cells)
    place_bias(block, cells)
    place_banks(block, cells)
    # The supply columns grow on their left as far as the modules beside them allow
    globals().update(VSS_WIDENING=column_room(block, VSS_COLUMN, ROW_B),
                     VDD_WIDENING=column_room(block, VDD_COLUMN, ROW_B))
    core = wire_core(block)
    wire_bias(block, core)
    banks = wire_banks(block)
    wire_paths(block, banks)
    wire_grounded(block)
    wire_inputs(block)
    wire_gate_feeds(block, core)
    place_rings(block, core)
    block.normalize()
    return block


def ring(block, name, instances):
    """A ptap guard ring around some placed modules, returned with its ground rail."""
    inner = union([block.outline(instance) for instance in instances])
    module = modules.guard_ring(name, inner, "ptap", net="VSS")
    (x0, y0), _ = module[0].bounding_box()
    block.place(name, module, x0, y0)
    return block.port(name, "VSS")


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def place_rings(block, core):
    """Guard rings around the core and around the banks, tied to the ground next to them."""
    rail = ring(block, "ring_core", CORE)
    # The ground drops of the input row cross the ring's rail, so a cut there ties it
    for x in core["ground_x"][::4]:
        block.cut("Via2", x, middle(rail)[1])

    rail = ring(block, "ring_banks", switch_names("P") + switch_names("N") + ["RXP", "RXN"])
    for side in "PN":
        rx = block.port(f"RX{side}", "MINUS")
        body = block.port(f"S{P_PATHS[0] if side == 'P' else N_PATHS[0]}{side}", "B")
        block.box("Metal2", (rx[0], rail[1], rx[2], body[3]))

    # Tie to the spine from the right side of the ring, clear of the source bus
    outline = block.outline("ring_banks")
    y = snap(middle(block.port("RXN", "MINUS"))[1] + 5.0)
    side = (snap(outline[2] - 0.95), snap(y - 1.0), snap(outline[2] - 0.05), snap(y + 1.0))
    block.box("Metal1", side)
    block.stack("Metal1", "Metal3", side)
    x = middle(side)[0]
    block.cut("Via3", x, y)
    block.hwire("Metal4", y, x, SPINE_COLUMN, POWER)
    block.cut("Via3", SPINE_COLUMN, y)


# Placement

def place_capacitors(block, cells):
    place_pair(block, "CINP", "CINN", cells["CIN"], LEFT, ROW_A)
    place_pair(block, "CCP", "CCN", cells["CC"], LEFT, ROW_B, flip_y=True)
    place_pair(block, "CF2", "CF3", cells["CF"], LEFT, CF2_Y, flip_y=True)
    place_pair(block, "CF0", "CF1", cells["CF"], LEFT, ROW_D)

    # Current-reuse coupling capacitors just above the core, towards the bleed gates
    width, _ = size(cells["CP"])
    place_pair(block, "CPP", "CPN", cells["CP"], AXIS - 1.0 - width, ROW_C)

    # Grounded path capacitors in a three by three grid over the banks, centre left free
    width, height = size(cells["CG"])
    pitch_x, pitch_y = width + 4.8, height + 2.4
    x0 = AXIS - 1.5 * width - 4.8
    slots = [(0, 0), (0, 1), (0, 2), (1, 2), (2, 2), (2, 1), (2, 0), (1, 0)]
    names = ["CG0P", "CG0N", "CG2P", "CG2N", "CG3N", "CG1P", "CG1N", "CG3P"]
    for name, (column, row) in zip(names, slots):
        block.place(name, cells["CG"], x0 + column * pitch_x, ROW_D + 0.5 + row * pitch_y)


def place_core(block, cells):
    """Input pair between the two cascodes, the bleeds and loads one channel above."""
    width, _ = size(cells["input"])
    block.place("input", cells["input"], AXIS - width / 2, ROW_B + 2.5)
    row = block.outline("input")

    width, _ = size(cells["cascode"])
    place_pair(block, "M3", "M4", cells["cascode"], row[0] - 3.0 - width, row[1])
    m3 = block.outline("M3")
    width, _ = size(cells["MC"])
    block.place("MC", cells["MC"], m3[0] - 3.0 - width, row[1] + 2.0)
    width, _ = size(cells["RC"])
    block.place("RC", cells["RC"], block.outline("MC")[0] - 3.0 - width, row[1] + 2.0)

    width, _ = size(cells["bleed"])
    levels = levels_of([Net(name, width=width, space=space) for name, (width, space) in CORE_TRUNKS.items()],
                       TRUNK_FIRST)
    second = snap(max(row[3], m3[3]) + levels["OUTN"] + VBP_STEP + WIRE / 2 + 1.0)
    block.place("bleed", cells["bleed"], AXIS - width / 2, second)
    bleed = block.outline("bleed")
    width, _ = size(cells["RD"])
    place_pair(block, "RDP", "RDN", cells["RD"], row[0] - 1.0 - width, bleed[1])
    width, _ = size(cells["RS"])
    place_pair(block, "RSP", "RSN", cells["RS"], block.outline("RDP")[0] - 3.0 - width, bleed[1])
    width, _ = size(cells["RBP"])
    place_pair(block, "RBPP", "RBPN", cells["RBP"], block.outline("RSP")[0] - 3.0 - width, bleed[1])

    # The bleed master sits beside the bleeds with its source rail in line with
    # theirs, so that it sees their source voltage and not the pin's
    width, _ = size(cells["MA3"])
    source = cells["MA3"][1]["S"][1]
    (_, y0), _ = cells["MA3"][0].bounding_box()
    rail = cells["bleed"][1]["S"][1]
    (_, bleed_y0), _ = cells["bleed"][0].bounding_box()
    y = bleed[1] + (rail[1] + rail[3]) / 2 - bleed_y0 - ((source[1] + source[3]) / 2 - y0)
    block.place("MA3", cells["MA3"], bleed[0] - MASTER_GAP - width, y)


def place_bias(block, cells):
    left = LEFT + size(cells["CIN"])[0] + 2.0
    right = WIDTH - size(cells["CIN"])[0] - 2.0

    # PMOS mirrors with the start-up pull-up and the loop's mirror in one well
    width, height = size(cells["mirror"])
    block.place("mirror", cells["mirror"], AXIS - width / 2, ROW_A + 29.0)
    mirror_box = block.outline("mirror")
    block.place("MS2", cells["MS2"], mirror_box[2] + 1.0, mirror_box[1])
    block.place("MA5", cells["MA5"], block.outline("MS2")[2] + 1.0, mirror_box[1])
    block.place("MA4", cells["MA4"], block.outline("MA5")[2] + 1.0, mirror_box[1])

    # NMOS row below, with room for side taps
    x = AXIS - BIAS_ROW
    for name in NMOS_ROW:
        block.place(name, cells[name], x, ROW_A + 8.0)
        x = block.outline(name)[2] + GAP + 1.0

    # Steering pair of the common-mode loop and the vcas decoupling on the right
    block.place("steer", cells["steer"], right - size(cells["steer"])[0], ROW_A + 8.0)
    block.place("CD", cells["CD"], right - size(cells["CD"])[0], ROW_A + 21.0)

    # Resistors on the left, standing side by side
    x = left
    for name, cell in (("RB", "RB"), ("RBS1", "RBS"), ("RBS2", "RBS"),
                       ("RGP", "RG"), ("RV1", "RV1"), ("RV2", "RV2"), ("RAS", "RAS")):
        block.place(name, cells[cell], x, ROW_A + 4.0)
        x = block.outline(name)[2] + GAP

    # R_G of the N side mirrors that of the P side, so that gn stays on its own half
    rgp = block.outline("RGP")
    block.place("RGN", cells["RG"], mirror_left(rgp[0], rgp[2] - rgp[0]), rgp[1])


def place_banks(block, cells):
    """One switch per path in a row over the current-reuse capacitors, with R_X at the outer end."""
    # The drain stacks of the switches must clear the TopMetal1 of the bus below them
    switch, ports = cells["switch"]
    (_, y0), _ = switch.bounding_box()
    drain = ports["D"][1][1] - y0
    bus_top = block.port("CPP", "PLUS")[3] + BUS_CLEARANCE + BUS
    bottom = snap_up_tenth(max(block.outline("CPP")[3] + 2.8, bus_top + TM1_SPACE - drain))
    for index, (p_path, n_path) in enumerate(zip(P_PATHS, N_PATHS)):
        x = snap(BANK_X0 + RF_PITCH * index - PAD_WIDTH / 2)
        place_pair(block, f"S{p_path}P", f"S{n_path}N", cells["switch"], x, bottom)
    width, _ = size(cells["RX"])
    first = block.outline(f"S{P_PATHS[0]}P")
    place_pair(block, "RXP", "RXN", cells["RX"], first[0] - 2.5 - width, bottom)


def wire_core(block):
    """Nets inside the gm core; returns the trunks that the bias below connects to."""
    inp = mos_ports(block, "input")
    m3, m4 = mos_ports(block, "M3"), mos_ports(block, "M4")
    bleed = mos_ports(block, "bleed")
    mc, rc = mos_ports(block, "MC"), mos_ports(block, "RC")
    rd, rs = mos_ports(block, "RDP"), mos_ports(block, "RSP")
    row_top = max(block.outline(name)[3] for name in ("input", "M3"))

    # Cascode bias diode, and its source across to the top of RC
    block.box("Metal2", (mc["G"][0], mc["D"][1], mc["G"][2], mc["G"][3]))
    reach = (rc["PLUS"][0], mc["S"][1], mc["S"][2], mc["S"][3])
    block.box("Metal2", reach)
    link(block, reach, rc["PLUS"], middle(rc["PLUS"])[0])

    # Outputs on the bottom plates of the coupling capacitors, whose tabs face the
    # side channels; the top plates go to the banks, where plate capacitance costs most
    tab = block.port("CCP", "MINUS")
    x_out = snap(tab[2] + 4.8)
    for flip_box in (lambda box: box, mirror_box):
        block.stack("Metal4", "Metal5", flip_box((snap(tab[2] - 4.0), tab[1], tab[2], tab[3])))
        block.box("Metal5", flip_box((snap(tab[2] - 4.0), tab[1], x_out + OUT / 2, tab[3])))

    # Channel between the input row and the bleed row
    x_vcas = snap(block.outline("M3")[0] - 1.5)
    m3_x = [snap(m3["S"][0] + 0.45 + 0.6 * index) for index in range(5)]
    bleed_x = free_columns(bleed["D_A"], [], step=1.2, margin=0.45)
    # One wide drop from each bleed drain, at the ends, leaves the middle to the supply drops
    out_a = bleed_x[:1]
    out_b = bleed_x[-1:]
    x_gate = snap(inp["G_A"][0] + 0.45)
    under = free_columns(inp["D_A"], [x_gate, mirror(x_gate)] + out_a + out_b, step=1.2, margin=0.6,
                         clearance=DROP + SPACE)
    a_x, b_x = under[0::2], under[1::2]
    m3_out, m3_c1 = snap((m3_x[0] + m3_x[1]) / 2), snap((m3_x[3] + m3_x[4]) / 2)
    x_rd = middle(rd["MINUS"])[0]
    nets = [
        Net("c1p", [Terminal(x, inp["D_A"], width=DROP) for x in a_x] + [Terminal(m3_c1, m3["S"], width=PAIR_DROP)],
            width=CORE_TRUNKS["c1p"][0], space=CORE_TRUNKS["c1p"][1]),
        Net("c1n", [Terminal(x, inp["D_B"], width=DROP) for x in b_x] +
            [Terminal(mirror(m3_c1), m4["S"], width=PAIR_DROP)], width=CORE_TRUNKS["c1n"][0],
            space=CORE_TRUNKS["c1n"][1]),
        Net("vcas", [Terminal(m3_x[2], m3["G"]), Terminal(mirror(m3_x[2]), m4["G"]),
                     Terminal(middle(mc["D"])[0], mc["D"])], reach=(x_vcas,)),
        Net("OUTP", [Terminal(m3_out, m3["D"], width=PAIR_DROP)] +
            [Terminal(x, bleed["D_A"], width=DROP) for x in out_a] +
            [Terminal(x_rd, rd["MINUS"], width=PAIR_DROP), Terminal(middle(rs["MINUS"])[0], rs["MINUS"])],
            width=CORE_TRUNKS["OUTP"][0], space=CORE_TRUNKS["OUTP"][1], reach=(x_out,)),
        Net("OUTN", [Terminal(mirror(m3_out), m4["D"], width=PAIR_DROP)] +
            [Terminal(x, bleed["D_B"], width=DROP) for x in out_b] +
            [Terminal(mirror(x_rd), block.port("RDN", "MINUS"), width=PAIR_DROP),
             Terminal(mirror(middle(rs["MINUS"])[0]), block.port("RSN", "MINUS"))],
            width=CORE_TRUNKS["OUTN"][0], space=CORE_TRUNKS["OUTN"][1], reach=(mirror(x_out),)),
    ]
    if [net.name for net in nets] != list(CORE_TRUNKS):
        raise ValueError("the core channel's nets must follow CORE_TRUNKS")
    levels = route(block, nets, snap(row_top + TRUNK_FIRST))

    # Output trunks to the coupling capacitor tabs on Metal5 down the side channels
    for net, flip_box in (("OUTP", lambda box: box), ("OUTN", mirror_box)):
        y = levels[net]
        block.box("Metal5", flip_box((x_out - OUT / 2, y - OUT / 2, x_out + OUT / 2, tab[3])))
        block.stack("Metal4", "Metal5", flip_box((x_out - OUT / 2, y - OUT / 2, x_out + OUT / 2, y + OUT / 2)))

    # Core ground: a wide trunk under the input row, drops from sources and taps all along
    y_vss = snap(block.outline("input")[1] - 1.6)
    block.hwire("Metal4", y_vss, VSS_COLUMN - COLUMN / 2 - VSS_WIDENING + WIDE / 2, SPINE_COLUMN, WIDE)
    # its widening below and the landing on the column come with the bias (core_ground)
    join(block, SPINE_COLUMN, y_vss, POWER, WIDE)
    ground_x = free_columns(inp["S"], [x_gate, mirror(x_gate)], step=0.6)
    for index, x in enumerate(ground_x):
        block.drop(inp["S"] if index % 2 == 0 else inp["B"], x, y_vss, layer="Metal4")
    for x in (m3_x[1], m3_x[3]):
        block.drop(m3["B"], x, y_vss, layer="Metal4")
        block.drop(m4["B"], mirror(x), y_vss, layer="Metal4")
    block.drop(mc["B"], middle(mc["B"])[0], y_vss, layer="Metal4")
    block.drop(rc["MINUS"], middle(rc["MINUS"])[0], y_vss, layer="Metal4")

    # Core supply over the bleed row
    top = max(block.outline(name)[3] for name in ("bleed", "RDP", "RSP", "RBPP"))
    y_vdd = snap(top + 1.6)
    y_cm = snap(y_vdd + 1.8)
    gate_column = snap(bleed["G_A"][0] + 0.45)
    block.hwire("Metal4", y_vdd, block.outline("RDP")[0], VDD_COLUMN + COLUMN / 2 - WIDE / 2, WIDE)
    join(block, VDD_COLUMN - VDD_WIDENING / 2, y_vdd, COLUMN + VDD_WIDENING, WIDE)
    block.drop(rd["PLUS"], middle(rd["PLUS"])[0], y_vdd, layer="Metal4")
    block.drop(block.port("RDN", "PLUS"), mirror(middle(rd["PLUS"])[0]), y_vdd, layer="Metal4")
    # The bleeds carry most of the core current, so their source rail gets one
    # wide Metal3 strap with full via arrays between the columns that cross
    # it. Single-cut drops put 13 ohm there, 43 mV at tt, which their master
    # did not see.
    taken = [gate_column, mirror(gate_column)] + out_a + out_b
    rail = bleed["S"]
    x0 = snap_up(max(x for x in taken if x < AXIS) + DROP / 2 + STRAP_SPACE)
    x1 = snap_down(min(x for x in taken if x > AXIS) - DROP / 2 - STRAP_SPACE)
    block.box("Metal3", (x0, rail[1], x1, snap(y_vdd + WIDE / 2)))
    cut_array(block.cell, VIAS["Via2"], (x0 + 0.06, rail[1] + 0.06, x1 - 0.06, rail[3] - 0.06))
    cut_array(block.cell, VIAS["Via3"], (x0 + 0.06, snap(y_vdd - WIDE / 2) + 0.06, x1 - 0.06,
                                         snap(y_vdd + WIDE / 2) - 0.06))

    # Body ties from the source rail down to the tap at both ends of the row
    body = bleed["B"]
    block.box("Metal2", (body[0], body[1], snap(rail[0] + 0.3), rail[3]))
    block.box("Metal2", (snap(rail[2] - 0.3), body[1], max(body[2], rail[2]), rail[3]))

    # Bleed master: source on the bleeds' rail, diode down to the gate bias trunk
    ma3 = mos_ports(block, "MA3")
    tie(block, ma3["G"], ma3["D"])
    tie(block, ma3["S"], ma3["B"])
    block.box("Metal2", (ma3["S"][0], ma3["S"][1], body[0] + 0.3, ma3["S"][3]))

    # Common-mode sense ends, then down to the steering pair
    x_rs = middle(rs["PLUS"])[0]
    block.hwire("Metal4", y_cm, CM_COLUMN, mirror(x_rs))
    block.drop(rs["PLUS"], x_rs, y_cm, layer="Metal4")
    block.drop(block.port("RSN", "PLUS"), mirror(x_rs), y_cm, layer="Metal4")

    # Bleed gates: up to the current-reuse capacitors, across to the gate resistors
    y_jog = snap(y_cm + 1.2)
    rbp = block.port("RBPP", "PLUS")
    for side in ("P", "N"):
        gate = bleed["G_A"] if side == "P" else bleed["G_B"]
        x = gate_column if side == "P" else mirror(gate_column)
        plate = block.port("CPP" if side == "P" else "CPN", "PLUS")
        # The plate's strap comes down to just over the jog, so that the Metal3
        # drop to the rail is short and lands on a full via array
        x_strap = snap(x - 0.5) if side == "P" else snap(x + 0.5)
        y_land = snap(y_jog + 1.4)
        landing = strap(block, plate, "bottom", x_strap, reach=snap(plate[1] - 0.69 - y_land))
        block.box("Metal3", (x - DROP / 2, middle(gate)[1] - 0.15, x + DROP / 2, landing[1]))
        rail_cuts(block, gate, snap(x - DROP / 2), snap(x + DROP / 2))
        block.hwire("Metal4", landing[1], x, x_strap)
        pad = (x_strap - TOP_HALF, y_land - TOP_HALF, x_strap + TOP_HALF, y_land + TOP_HALF)
        block.box("Metal3", pad)
        cut_array(block.cell, VIAS["Via3"], grow(pad, -0.06))
        x_r = middle(rbp)[0] if side == "P" else mirror(middle(rbp)[0])
        resistor = rbp if side == "P" else block.port("RBPN", "PLUS")
        block.hwire("Metal4", y_jog, x_r, x)
        block.cut("Via3", x, y_jog)
        block.drop(resistor, x_r, y_jog, layer="Metal4")

    # Bleed gate bias: the other ends of the gate resistors on one trunk, below the core channel
    y_vbp = snap(levels["OUTN"] + VBP_STEP)
    x_rbp = middle(block.port("RBPP", "MINUS"))[0]
    block.hwire("Metal4", y_vbp, VBP_COLUMN, mirror(x_rbp))
    block.drop(block.port("RBPP", "MINUS"), x_rbp, y_vbp, layer="Metal4")
    block.drop(block.port("RBPN", "MINUS"), mirror(x_rbp), y_vbp, layer="Metal4")
    block.drop(ma3["D"], middle(ma3["D"])[0], y_vbp, layer="Metal4")

    return {"y_vcas": levels["vcas"], "x_vcas": x_vcas, "y_vdd": y_vdd, "y_cm": y_cm, "y_vbp": y_vbp,
            "y_vss": y_vss, "x_gate": x_gate, "ground_x": ground_x}


def rail_cuts(block, rail, x0, x1):
    """A row of Via2 along a one-cut-high gate rail between x0 and x1."""
    y = middle(rail)[1]
    half = VIAS["Via2"].size / 2
    cut_array(block.cell, VIAS["Via2"], (x0 + RULES["Vn.c1"], y - half, x1 - RULES["Vn.c1"], y + half))


def mirror_box(box):
    return (mirror(box[2]), box[1], mirror(box[0]), box[3])


def switch_names(side):
    return [f"S{path}{side}" for path in (P_PATHS if side == "P" else N_PATHS)]


def wire_banks(block):
    """Switches to their bus, their LO lines and their verticals; returns the levels the paths use."""
    top = max(block.outline(name)[3] for name in block.outlines)
    module_top = max(block.outline(name)[3] for name in switch_names("P"))
    # The bus keeps its distance from the plates of C_P, the bleed gates
    y_bus = snap(block.port("CPP", "PLUS")[3] + BUS_CLEARANCE)
    bus = (y_bus, snap(y_bus + BUS))
    levels = {}

    for side in "PN":
        names = switch_names(side)
        for name in names:
            ports = mos_ports(block, name)
            drain, source = ports["D"], ports["S"]
            # Rails widened on Metal2 towards the neighbour, so that the arrays get room
            if side == "P":
                d_pad = (drain[0], drain[1], drain[0] + PAD_WIDTH, drain[3])
                s_pad = (source[0], source[1], source[0] + PAD_WIDTH, source[3])
            else:
                d_pad = (drain[2] - PAD_WIDTH, drain[1], drain[2], drain[3])
                s_pad = (source[2] - PAD_WIDTH, source[1], source[2], source[3])
            block.box("Metal2", d_pad)
            block.box("Metal2", s_pad)
            block.stack("Metal2", "Metal5", d_pad)
            x_v = snap((d_pad[0] + d_pad[2]) / 2)
            block.stack("Metal5", "TopMetal1", (x_v - RF / 2, d_pad[1], x_v + RF / 2, d_pad[1] + 6.0))
            levels[name] = x_v

            # Source down over the tap to the bus
            block.stack("Metal2", "Metal3", s_pad)
            block.box("Metal3", (s_pad[0], bus[0], s_pad[2], s_pad[3]))
            block.stack("Metal3", "Metal4", (s_pad[0], bus[0], s_pad[2], bus[1]))

        # R_X: top end to the bus, bottom end to the body ties
        rx = mos_ports(block, f"RX{side}")
        x_rx = middle(rx["PLUS"])[0]
        block.drop(rx["PLUS"], x_rx, snap(bus[1] - 0.5), layer="Metal4")
        bodies = [block.port(name, "B") for name in names]
        left = min([rx["MINUS"][0]] + [box[0] for box in bodies])
        right = max([rx["MINUS"][2]] + [box[2] for box in bodies])
        block.box("Metal2", (left, min(box[1] for box in bodies), right, max(box[3] for box in bodies)))

        # Source bus from R_X to the last switch, Metal4 to TopMetal1
        pads = [block.port(name, "S") for name in names]
        if side == "P":
            span = (snap(x_rx - 1.0), max(box[0] for box in pads) + PAD_WIDTH)
        else:
            span = (min(box[2] for box in pads) - PAD_WIDTH, snap(x_rx + 1.0))
        block.stack("Metal4", "TopMetal1", (span[0], bus[0], span[1], bus[1]))
        levels[f"bus_{side}"] = span

    # LO trunks over the switches, pins on the top edge; LO0 and LO2 left of the centre line
    y_lo = [snap(module_top + 1.2 + PITCH * index) for index in range(4)]
    x_pin = {"2": AXIS - 2.7, "0": AXIS - 0.9, "1": AXIS + 0.9, "3": AXIS + 2.7}
    for k in range(4):
        p_gate, n_gate = block.port(f"S{k}P", "G"), block.port(f"S{k}N", "G")
        x_p, x_n = middle(p_gate)[0], middle(n_gate)[0]
        block.hwire("Metal4", y_lo[k], x_p, x_n)
        block.drop(p_gate, x_p, y_lo[k], layer="Metal4")
        block.drop(n_gate, x_n, y_lo[k], layer="Metal4")
        x = snap(x_pin[str(k)])
        block.vwire("Metal3", x, y_lo[k], top - 0.2)
        block.cut("Via3", x, y_lo[k])
        block.pin(f"LO{k}", "Metal3", (x - 0.15, top - 1.2, x + 0.15, top))
    levels["bus"] = bus
    return levels


def wire_paths(block, banks):
    """Bank nodes to the path capacitors, and the coupling capacitors to the bank buses.

    The nodes on a capacitor's TopMetal1 plate run on TopMetal1 trunks, those on
    its Metal5 tab on Metal5 trunks, in the gap between the two capacitor rows.
    Each trunk ends over its switch, where a TopMetal1 vertical comes down.
    """
    cf2 = block.port("CF2", "PLUS")
    gap_bottom = block.outline("CF2")[3]
    cf0_plate = block.port("CF0", "PLUS")
    tab2 = block.port("CF2", "MINUS")
    tab0 = block.port("CF0", "MINUS")

    # Trunk levels, bottom up: Metal5 (M) and TopMetal1 (T)
    m1 = (tab2[1], snap(tab2[1] + RF_TRUNK))
    t1 = (snap(cf2[3] + TM1_SPACE), snap(cf2[3] + TM1_SPACE + RF_TRUNK))
    m2 = (snap(m1[1] + 0.6), snap(m1[1] + 0.6 + RF_TRUNK))
    t2 = (snap(t1[1] + TM1_SPACE + 0.01), snap(t1[1] + TM1_SPACE + 0.01 + RF_TRUNK))
    m3 = (snap(m2[1] + 0.6), snap(m2[1] + 0.6 + RF_TRUNK))
    m4 = (snap(m3[1] + 0.6), snap(m3[1] + 0.6 + RF_TRUNK))
    if m4[1] + 0.6 > tab0[1] or t2[1] + TM1_SPACE > cf0_plate[1]:
        raise ValueError(f"the bank node trunks need the capacitor rows further apart (gap from {gap_bottom})")

    x_v = {name: banks[name] for name in banks if name.startswith("S")}
    channel = snap(block.outline("CF2")[2])  # inner edge of the left capacitor column
    strap_x0 = snap(cf2[2] - 12.0)

    def vertical(name, y_top):
        x = x_v[name]
        drain = block.port(name, "D")
        block.box("TopMetal1", (x - RF / 2, drain[1], x + RF / 2, y_top))

    def landing(name, level):
        x = x_v[name]
        block.stack("Metal5", "TopMetal1", (x - RF / 2, level[0], x + RF / 2, level[1]))
        vertical(name, level[1])

    # TopMetal1 plates: the lower capacitor on t1, the upper one on t2
    for side in "PN":
        flip_box = (lambda box: box) if side == "P" else mirror_box
        low, high = ("S2P", "S0P") if side == "P" else ("S3N", "S1N")
        block.box("TopMetal1", flip_box((strap_x0, cf2[3] - 2.0, cf2[2], t1[1])))
        block.box("TopMetal1", flip_box((strap_x0, t1[0], x_v["S2P"] + RF / 2, t1[1])))
        vertical(low, t1[1])
        block.box("TopMetal1", flip_box((strap_x0, t2[0], cf0_plate[2], cf0_plate[1] + 2.0)))
        block.box("TopMetal1", flip_box((strap_x0, t2[0], x_v["S0P"] + RF / 2, t2[1])))
        vertical(high, t2[1])

    def tab_trunk(name, level, jog=None):
        """A Metal5 trunk from the tab's channel (left, or right for the P bank) to the switch."""
        flip_box = mirror_box if name.endswith("P") else (lambda box: box)
        if jog:
            block.box("Metal5", flip_box((snap(channel - 3.0), jog[0], snap(channel + 4.0), jog[1])))
        x_near = x_v[name] + RF / 2 if name.endswith("N") else mirror(x_v[name] - RF / 2)
        block.box("Metal5", flip_box((snap(channel - 3.0), level[0], x_near, level[1])))
        landing(name, level)

    # Metal5 tabs: the left tabs belong to the N bank, the right tabs to the P bank.
    # The lower left tab meets m1 straight across; the others jog in their channel.
    tab_trunk("S2N", m1)
    tab_trunk("S3P", m2, jog=(tab2[1], m2[1]))
    tab_trunk("S0N", m3, jog=(m3[0], tab0[3]))
    tab_trunk("S1P", m4, jog=(m4[0], tab0[3]))

    # Coupling capacitors: tab up to TopMetal1, up the channel, across to the bus
    bus = banks["bus"]
    for side in "PN":
        flip_box = (lambda box: box) if side == "P" else mirror_box
        plate = block.port("CCP", "PLUS")
        corner = (snap(plate[2] - 8.0), snap(plate[3] - 8.0))
        column = (snap(channel + TM1_SPACE + 0.2), corner[1], snap(channel + TM1_SPACE + 0.2 + 6.0), bus[1])
        block.box("TopMetal1", flip_box((corner[0], corner[1], column[2], plate[3])))
        block.box("TopMetal1", flip_box(column))
        block.box("TopMetal1", flip_box((column[0], bus[0], banks["bus_P"][0] + 1.0, bus[1])))


def wire_grounded(block):
    """Grounded path capacitors: top plates to their bank nodes, bottom plates to the spine.

    The nodes of the upper path capacitors reach their grounded parts straight
    across the channels. Those of the lower ones come up on thin Metal4 and
    Metal3 under the upper capacitors, since a grounded part carries only a
    small share of the path current.
    """
    channel = snap(block.outline("CF2")[2])
    cf0 = block.port("CF0", "PLUS")
    cf2 = block.port("CF2", "PLUS")
    tab2 = block.port("CF2", "MINUS")
    x_land = snap(channel + 5.0)

    def plate_middle(name):
        return middle(block.port(name, "PLUS"))[1]

    def strap_to(name, side, x, y):
        """TopMetal1 from a grounded capacitor's plate edge to a landing at (x, y)."""
        plate = block.port(name, "PLUS")
        if side == "left":
            block.box("TopMetal1", (x - 0.9, y - 1.0, plate[0] + 2.0, y + 1.0))
        else:
            block.box("TopMetal1", (plate[2] - 2.0, y - 1.0, x + 0.9, y + 1.0))

    for side in "PN":
        flip_box = (lambda box: box) if side == "P" else mirror_box
        flip = (lambda value: value) if side == "P" else mirror
        upper_plate, upper_tab, lower_plate = ("CG0P", "CG0N", "CG2P") if side == "P" else ("CG1N", "CG1P", "CG3N")

        # Upper plate node straight across on TopMetal1
        y = plate_middle(upper_plate)
        left_edge = block.port("CG0P", "PLUS")[0]
        block.box("TopMetal1", flip_box((cf0[2] - 2.0, y - 1.5, left_edge + 2.0, y + 1.5)))

        # Upper tab node: a landing in the channel, Metal5 down to the tab's trunk
        y = snap(plate_middle("CG0N") - 3.0)
        strap_to(upper_tab, "left" if side == "P" else "right", flip(x_land), y)
        block.stack("Metal5", "TopMetal1", flip_box((x_land - 0.9, y - 0.9, x_land + 0.9, y + 0.9)))
        block.box("Metal5", flip_box((snap(channel + 2.0), snap(block.port("CF0", "MINUS")[1]), x_land + 0.9, y + 0.9)))

        # Lower plate node: from the TopMetal1 strap of its trunk, up under the upper capacitor
        y = snap(plate_middle("CG2P") - 3.0)
        x = snap(cf2[2] - 11.0)
        # Inside the lower TopMetal1 trunk, whatever the capacitor's tab
        y0 = min(snap(tab2[3] + 1.2), snap(cf2[3] + TM1_SPACE + RF_TRUNK - TOP_HALF))
        block.stack("Metal4", "TopMetal1", flip_box((x - 0.9, y0 - 0.9, x + 0.9, y0 + 0.9)))
        block.vwire("Metal4", flip(x), y0, y)
        block.hwire("Metal4", y, flip(x), flip(x_land))
        block.stack("Metal4", "TopMetal1", flip_box((x_land - 0.9, y - 0.9, x_land + 0.9, y + 0.9)))
        strap_to(lower_plate, "left" if side == "P" else "right", flip(x_land), y)

    # Lower tab nodes: from the far ends of the lower tabs to the middle column
    for side, name, plate_side in (("P", "CG2N", "left"), ("N", "CG3P", "right")):
        flip_box = (lambda box: box) if side == "P" else mirror_box
        flip = (lambda value: value) if side == "P" else mirror
        x = snap(tab2[0] + 1.4)
        y_tab = middle(tab2)[1]
        block.stack("Metal4", "Metal5", flip_box((x - 0.9, tab2[1] + 0.2, x + 0.9, tab2[3] - 0.2)))
        outline = block.outline(name)
        y = snap(plate_middle(name) + 3.0)
        block.vwire("Metal4", flip(x), y_tab, y)
        if side == "P":
            x_gap = snap(outline[0] - 2.4)
            block.hwire("Metal4", y, flip(x), x_gap)
            block.stack("Metal4", "TopMetal1", (x_gap - 0.9, y - 0.9, x_gap + 0.9, y + 0.9))
        else:
            # Metal3 across, under the thin Metal4 of the other nodes
            x_gap = snap(outline[2] + 2.4)
            block.cut("Via3", flip(x), y)
            block.hwire("Metal3", y, x_gap, flip(x))
            block.stack("Metal3", "TopMetal1", (x_gap - 0.9, y - 0.9, x_gap + 0.9, y + 0.9))
        strap_to(name, plate_side, x_gap, y)

    # Bottom plates joined on Metal5 along the rows and the outer columns, then the spine
    for first, second in (("CG0P", "CG3P"), ("CG3P", "CG1N"), ("CG2P", "CG2N"), ("CG2N", "CG3N")):
        a, b = block.outline(first), block.outline(second)
        left_box, right_box = (a, b) if a[0] < b[0] else (b, a)
        block.box("Metal5", (left_box[2] - 1.0, left_box[1], right_box[0] + 1.0, left_box[1] + 2.5))
    for first, second in (("CG0P", "CG0N"), ("CG0N", "CG2P"), ("CG1N", "CG1P"), ("CG1P", "CG3N")):
        a, b = block.outline(first), block.outline(second)
        x0 = a[0] if a[0] > AXIS else a[2] - 2.5
        block.box("Metal5", (x0, a[3] - 1.0, x0 + 2.5, b[1] + 1.0))
    cg = block.port("CG1N", "MINUS")
    y_cg = middle(cg)[1]
    block.vwire("Metal3", SPINE_COLUMN, block.outline("input")[1] - 1.6 - WIDE / 2 + POWER / 2, y_cg, POWER)
    block.via("Metal3", "Metal5", snap(cg[2] - 1.0), y_cg)
    block.hwire("Metal4", y_cg, snap(cg[2] - 1.0), SPINE_COLUMN)
    block.cut("Via3", SPINE_COLUMN, y_cg)


def mos_ports(block, name):
    return {port: box for port, (_, box) in block.ports[name].items()}


def tie(block, upper, lower):
    """Metal2 over the whole gap between two rails of one net in a module (a diode, a tied source)."""
    block.box("Metal2", (max(upper[0], lower[0]), lower[1], min(upper[2], lower[2]), upper[3]))


def stack_link(block, rails, x):
    """One Metal3 vertical through several rails of one net, a Via2 on each."""
    centres = [middle(rail)[1] for rail in rails]
    for y in centres:
        block.cut("Via2", x, y)
    block.vwire("Metal3", x, min(centres), max(centres))


def wire_bias(block, core):
    """The bias under the core: reference, start-up, mirrors, common-mode loop and resistors."""
    mirror_rails = mos_ports(block, "mirror")
    nmos = {name: mos_ports(block, name) for name in NMOS_ROW}
    steer = mos_ports(block, "steer")
    ms2 = mos_ports(block, "MS2")
    ma4, ma5 = mos_ports(block, "MA4"), mos_ports(block, "MA5")
    x_ma4 = [snap(ma4["S"][0] + 0.45 + 0.6 * index) for index in range(3)]
    x_ma5 = [snap(ma5["S"][0] + 0.45 + 0.6 * index) for index in range(4)]
    res = {name: mos_ports(block, name) for name in
           ("RB", "RBS1", "RBS2", "RGP", "RGN", "RV1", "RV2", "RAS")}

    # Diodes and tied gates inside the modules
    tie(block, nmos["MB1"]["G"], nmos["MB1"]["D"])
    tie(block, nmos["MR1"]["G"], nmos["MR1"]["D"])
    for name in ("MS1", "MS3", "MB1", "MAT"):
        tie(block, nmos[name]["S"], nmos[name]["B"])
    tie(block, nmos["MB2"]["B"], nmos["MB2"]["B"])
    tie(block, ms2["S"], ms2["B"])
    tie(block, mirror_rails["S"], mirror_rails["B"])
    left = mirror_rails["D_A"][0]
    stack_link(block, [mirror_rails[name] for name in ("D_A", "G_A", "G_B", "G_C", "G_E")], snap(left + 0.45))
    tie(block, ma4["G"], ma4["D"])
    tie(block, ma4["S"], ma4["B"])
    tie(block, ma5["S"], ma5["B"])

    # Resistor chain of R_B: RB, then the rsil pieces in series
    def bar(upper_or_lower, first, second):
        a, b = res[first][upper_or_lower], res[second][upper_or_lower]
        block.box("Metal2", (a[0], a[1], b[2], a[3]))
    bar("MINUS", "RB", "RBS1")
    bar("PLUS", "RBS1", "RBS2")
    bar("MINUS", "RV1", "RV2")

    # Columns the core and the bias share
    x_vss, x_vdd = VSS_COLUMN, VDD_COLUMN
    # The core current runs in the supply columns from the pins on the bottom
    # edge, so each is widened on the side away from its neighbour column
    for x, top in ((x_vss, core["y_vss"]), (x_vdd, core["y_vdd"])):
        block.vwire("Metal3", x, ROW_A + 1.5, top, COLUMN)
        block.box("Metal3", (x - COLUMN / 2 - widening(x), ROW_A + 1.5 - COLUMN / 2, x, top + COLUMN / 2))

    # Side taps where a narrow module has more nets than room for verticals
    x_ms1_g, ms1_g = side_tap(block, nmos["MS1"]["G"], "left", 1.2)
    x_ms3_g, ms3_g = side_tap(block, nmos["MS3"]["G"], "left", 1.2)
    x_rgp, rgp_low = side_tap(block, res["RGP"]["MINUS"], "right", 1.6)
    x_rgn, rgn_low = side_tap(block, res["RGN"]["MINUS"], "left", 1.6)
    x_mat = middle(nmos["MAT"]["D"])[0]

    # R_B sets the reference, so its top end gets two drops and a wide trunk
    x_rb, rb_plus = side_tap(block, res["RB"]["PLUS"], "right", 1.2)

    # The input bias diode takes its source from the core ground under the input
    # pair, because the core current drops several millivolts on the way down to
    # the bias row and M1 would lose that much of V_GS
    mr1_s = nmos["MR1"]["S"]
    x_target = max(x for x in core["ground_x"] if x <= mr1_s[0] - 0.6)
    x_kelvin, mr1_source = side_tap(block, mr1_s, "left", snap(mr1_s[0] + 0.25 - x_target))
    block.drop(mr1_source, x_kelvin, core["y_vss"], layer="Metal4")
    x_mb2 = middle(nmos["MB2"]["D"])[0]

    # Mirror columns: up into the gap, down into the channel, clear of everything crossing them
    x_stack = snap(left + 0.45)
    nmos_columns = [x_ms1_g, middle(nmos["MS1"]["D"])[0], x_ms3_g, middle(nmos["MS3"]["D"])[0],
                    snap(x_mb2 - 1.2), x_mb2, snap(x_mb2 + 0.6), snap(x_mb2 + 1.2), middle(nmos["MB1"]["D"])[0],
                    middle(nmos["MR1"]["D"])[0], x_kelvin,
                    snap(x_mat - 0.3), snap(x_mat + 0.3)]
    from_core = [core["x_gate"], mirror(core["x_gate"]), core["x_vcas"], VBP_COLUMN, CM_COLUMN]
    up = free_columns(mirror_rails["S"], from_core + [x_stack, x_kelvin], step=0.6)[:1]
    # The mirrors' sources take the supply on fat drops, because single cuts
    # put 20 ohm between the pin and MB6, whose headroom sets vcas's ceiling.
    # The bias row's columns reach up into the mirror row, so the drops keep
    # clear of them too.
    feeds = free_columns(mirror_rails["S"], from_core + nmos_columns + [x_stack, x_kelvin] + up, step=1.6,
                         margin=0.8, clearance=FAT_CLEAR)[:MIRROR_FEEDS]
    down = [x for x in free_columns(mirror_rails["D_A"], nmos_columns + up + [x_stack], step=0.6)
            if all(abs(x - feed) >= FAT_CLEAR for feed in feeds)][:3]

    # Gap between the bias and the core: nets that go up, one trunk each
    top = block.outline("mirror")[3]
    x_steer = [snap(steer["G_A"][0] + 0.5 + index * PITCH) for index in range(6)]
    cin = strap_out(block, "CINP", "top", snap(block.port("CINP", "PLUS")[2] - 6.0))
    cd = strap_out(block, "CD", "top", snap(block.port("CD", "PLUS")[0] + 4.0))
    strap_out(block, "CINN", "top", mirror(cin[0]))
    # The input capacitors reach the gates on TopMetal1 (wire_gate_feeds), so these
    # trunks take their plates only to the gate resistors
    gap = [
        Net("gp", [Terminal(middle(res["RGP"]["PLUS"])[0], res["RGP"]["PLUS"]),
                   Terminal(cin[0], None, cin[1])]),
        Net("vcas", [Terminal(core["x_vcas"], None, core["y_vcas"]),
                     Terminal(up[0], mirror_rails["D_E"]),
                     Terminal(cd[0], None, cd[1])]),
        Net("cm", [Terminal(CM_COLUMN, None, core["y_cm"]), Terminal(x_steer[0], steer["G_A"])]),
        # the bleed gate bias reaches the mirror row on MA5's drain rail
        Net("vbp", [Terminal(VBP_COLUMN, None, core["y_vbp"]), Terminal(x_ma5[3], ma5["D"])]),
        Net("VDD", [Terminal(x_vdd, None, None)] + [
            Terminal(x, mirror_rails["S"], width=DROP) for x in feeds] + [
            Terminal(snap(ms2["S"][0] + 1.0), ms2["S"]),
            Terminal(x_steer[1], steer["D_B"]), Terminal(x_ma4[1], ma4["S"]), Terminal(x_ma5[2], ma5["S"])],
            width=WIDE),
        Net("gn", [Terminal(middle(res["RGN"]["PLUS"])[0], res["RGN"]["PLUS"]),
                   Terminal(mirror(cin[0]), None, cin[1])]),
    ]
    gap_levels = route(block, gap, snap(top + 1.2))
    gap_top = max(gap_levels[net.name] + net.width / 2 for net in gap)
    core_ground(block, core["y_vss"], gap_top)

    # Between the NMOS row and the mirrors
    row_top = max(block.outline(name)[3] for name in nmos)
    mid = [
        Net("p1", [Terminal(down[0], mirror_rails["D_A"]),
                   Terminal(snap(x_mb2 - 1.2), nmos["MB2"]["D"]),
                   Terminal(middle(nmos["MS1"]["D"])[0], nmos["MS1"]["D"])]),
        Net("n1", [Terminal(down[1], mirror_rails["D_B"]),
                   Terminal(x_ms3_g, ms3_g),
                   Terminal(x_mb2, nmos["MB2"]["G"]),
                   Terminal(middle(nmos["MB1"]["D"])[0], nmos["MB1"]["D"]),
                   Terminal(snap(x_mat + 0.3), nmos["MAT"]["G"])]),
        Net("vbn", [Terminal(down[2], mirror_rails["D_C"]),
                    Terminal(middle(nmos["MR1"]["D"])[0], nmos["MR1"]["D"]),
                    Terminal(x_rgp, rgp_low), Terminal(x_rgn, rgn_low)]),
        Net("st", [Terminal(x_ms1_g, ms1_g), Terminal(middle(nmos["MS3"]["D"])[0], nmos["MS3"]["D"]),
                   Terminal(snap(ms2["D"][0] + 2.2), ms2["D"])]),
        Net("vbp", [Terminal(x_ma5[1], ma5["D"]),
                    Terminal(middle(res["RAS"]["PLUS"])[0], res["RAS"]["PLUS"])]),
        Net("tl", [Terminal(snap(x_mat - 0.3), nmos["MAT"]["D"]), Terminal(x_steer[2], steer["S"])]),
        Net("da", [Terminal(x_ma4[0], ma4["D"]), Terminal(x_ma5[0], ma5["G"]), Terminal(x_steer[3], steer["D_A"])]),
        Net("sb", [Terminal(middle(res["RB"]["PLUS"])[0], res["RB"]["PLUS"]), Terminal(x_rb, rb_plus),
                   Terminal(snap(x_mb2 + 0.6), nmos["MB2"]["S"]), Terminal(snap(x_mb2 + 1.2), nmos["MB2"]["S"])],
            width=POWER),
        Net("vref", [Terminal(snap((res["RV1"]["MINUS"][2] + res["RV2"]["MINUS"][0]) / 2), res["RV1"]["MINUS"]
                              and (res["RV1"]["MINUS"][0], res["RV1"]["MINUS"][1], res["RV2"]["MINUS"][2],
                                   res["RV1"]["MINUS"][3])),
                     Terminal(x_steer[4], steer["G_B"])]),
        Net("VDD", [Terminal(middle(res["RV1"]["PLUS"])[0], res["RV1"]["PLUS"]), Terminal(x_vdd, None, None)],
            width=POWER),
        Net("VSS", [Terminal(middle(res["RV2"]["PLUS"])[0], res["RV2"]["PLUS"]),
                    Terminal(x_vss, None, None)], width=POWER),
    ]
    mid_levels = route(block, mid, snap(row_top + 1.4))

    # Ground along the bottom edge
    cd_minus = block.port("CD", "MINUS")
    x_cd = snap(cd_minus[0] + 2.0)
    block.via("Metal3", "Metal5", x_cd, middle(cd_minus)[1])
    low = [Net("VSS", [Terminal(x_vss, None, None), Terminal(x_cd, None, middle(cd_minus)[1]),
                       Terminal(x_steer[5], steer["B"]), Terminal(snap(ms2["G"][0] + 4.5), ms2["G"])] + [
        Terminal(middle(nmos[name]["B"])[0], nmos[name]["B"]) for name in ("MS1", "MS3", "MB1", "MR1", "MAT")] + [
        Terminal(middle(res["RAS"]["MINUS"])[0], res["RAS"]["MINUS"]),
        Terminal(middle(res["RBS2"]["MINUS"])[0], res["RBS2"]["MINUS"])] + [
        Terminal(snap(nmos["MB2"]["B"][0] + 0.6), nmos["MB2"]["B"])], width=POWER)]
    low_levels = route(block, low, snap(ROW_A + 2.5))

    # Supply trunks land on the columns through via arrays across their width
    for x, y, width in ((x_vdd, gap_levels["VDD"], WIDE), (x_vdd, mid_levels["VDD"], POWER),
                        (x_vss, mid_levels["VSS"], POWER)):
        stitch(block, x, y, width)

    # Metal5 over each column from the pin to the core trunk
    bottom = ROW_A + 1.5 - COLUMN / 2
    for x, top, pad_top in ((x_vss, core["y_vss"] + WIDE / 2, low_levels["VSS"] + POWER / 2),
                            (x_vdd, core["y_vdd"] + WIDE / 2, low_levels["VSS"] - POWER / 2 - SUPPLY_SPACE)):
        x0, x1 = snap(x - COLUMN / 2 - widening(x)), snap(x + COLUMN / 2)
        block.box("Metal5", (x0, bottom, x1, snap(top)))
        pad = (x0, bottom, x1, snap(pad_top))
        block.box("Metal4", pad)
        cut_array(block.cell, VIAS["Via3"], (x0 + 0.06, pad[1] + 0.06, snap(x - STITCH_CLEAR), pad[3] - 0.06))
        cut_array(block.cell, VIAS["Via4"], grow(pad, -0.06))
        cut_array(block.cell, VIAS["Via4"], (x0 + 0.06, snap(top - WIDE) + 0.06, x1 - 0.06, snap(top) - 0.06))
    return {}


def core_ground(block, y_vss, below):
    """The core ground trunk grown downwards as far as the gap's trunks allow, landed on its column.

    The pair's 4 mA run along this trunk to the column. A short frame leaves
    no room under it, and then the trunk keeps its own width."""
    bottom = snap(y_vss - WIDE / 2)
    extra = min(CORE_GROUND_EXTRA, snap_down(bottom - below - TRUNK_SPACE))
    if extra >= WIDE / 2:
        block.box("Metal4", (snap(VSS_COLUMN - COLUMN / 2 - VSS_WIDENING), snap(bottom - extra),
                             SPINE_COLUMN + WIDE / 2, bottom))
    else:
        extra = 0.0
    join(block, VSS_COLUMN - VSS_WIDENING / 2, snap(y_vss - extra / 2), COLUMN + VSS_WIDENING, WIDE + extra)
    return extra


def widening(x):
    return VSS_WIDENING if x == VSS_COLUMN else VDD_WIDENING


def column_room(block, x, top):
    """How far a supply column may grow on its left: up to the rails of the modules beside it, at most COLUMN_WIDENING."""
    edge = x - COLUMN / 2
    rails = [box for name, ports in block.ports.items() if block.outline(name)[2] <= x
             and block.outline(name)[1] < top for _, box in ports.values()]
    nearest = max([box[2] for box in rails if box[2] <= edge] + [edge - COLUMN_WIDENING - WIDENING_CLEAR])
    return max(0.0, min(COLUMN_WIDENING, snap_down(edge - nearest - WIDENING_CLEAR)))


def stitch(block, x, y, width):
    """A trunk of a supply carried across the whole width of its column, on a Via3 array beside the router's cut."""
    box = (snap(x - COLUMN / 2 - widening(x)), snap(y - width / 2), snap(x + COLUMN / 2), snap(y + width / 2))
    block.box("Metal4", box)
    cut_array(block.cell, VIAS["Via3"], (box[0] + 0.06, box[1] + 0.06, snap(x - STITCH_CLEAR), box[3] - 0.06))


def wire_gate_feeds(block, core):
    """TopMetal1 from each input capacitor's plate to the end of its gate rail.

    It runs beside the channel route that also takes the plate to R_G, which
    alone put 74 ohm between C_IN and the input gates.
    """
    plate = block.port("CINP", "PLUS")
    row = block.outline("input")
    cascode = block.outline("M3")
    x_column = snap((cascode[2] + row[0]) / 2)
    x_gate = core["x_gate"]
    rail = block.port("input", "G_A")
    y_bar = snap(max(block.outline("CINP")[3], block.outline("CD")[3]) + 2.0 * TM1_SPACE + FEED / 2 + 0.7)
    y_land = snap(rail[1] - 1.6)
    for side in "PN":
        flip = (lambda value: value) if side == "P" else mirror
        flip_box = (lambda box: box) if side == "P" else mirror_box
        gate = rail if side == "P" else block.port("input", "G_B")
        block.box("TopMetal1", flip_box((plate[2] - FEED, plate[3] - 2.0, plate[2], y_bar + FEED / 2)))
        block.box("TopMetal1", flip_box((plate[2] - FEED, y_bar - FEED / 2, x_column + FEED / 2, y_bar + FEED / 2)))
        block.box("TopMetal1", flip_box((x_column - FEED / 2, y_bar - FEED / 2, x_column + FEED / 2,
                                         y_land + TOP_HALF)))
        block.box("TopMetal1", flip_box((x_column - FEED / 2, y_land - TOP_HALF, x_gate + TOP_HALF,
                                         y_land + TOP_HALF)))
        block.stack("Metal4", "TopMetal1", flip_box((x_gate - TOP_HALF, y_land - TOP_HALF, x_gate + TOP_HALF,
                                                     y_land + TOP_HALF)))
        # Metal3 widened off the rail end, where no other column runs, with two Via2 on the rail
        pad = flip_box((x_gate - TOP_HALF, y_land - TOP_HALF, x_gate + 0.25, gate[3]))
        block.box("Metal3", pad)
        cut_array(block.cell, VIAS["Via3"], flip_box((x_gate - TOP_HALF + 0.06, y_land - TOP_HALF + 0.06,
                                                      x_gate + 0.19, y_land + TOP_HALF - 0.06)))
        rail_cuts(block, gate, max(pad[0], gate[0]), min(pad[2], gate[2]))


def wire_inputs(block):
    """Input tabs to the current-reuse capacitor tabs, and the pins of the block.

    The feed to C_P runs on TopMetal2, which nothing else in the block uses,
    because the thin Metal3 and Metal4 route it replaces put 106 ohm in series
    with the bleed gates.
    """
    for side in "PN":
        flip = (lambda value: value) if side == "P" else mirror
        flip_box = (lambda box: box) if side == "P" else mirror_box
        cin = block.port("CINP", "MINUS")
        cp = block.port("CPP", "MINUS")
        channel = block.outline("CCP")[2]
        x_start = snap(cin[2] + FEED / 2 + 1.2)
        x_feed = snap(max(channel + 2 * TM1_SPACE + 6.2 + FEED / 2, cp[0] + FEED / 2 + 0.3))
        y_end = snap(cp[1] - TM1_SPACE - FEED / 2)
        block.box("Metal5", flip_box((cin[2] - 1.0, cin[1], x_start + FEED / 2, cin[3])))
        block.stack("Metal5", "TopMetal2", flip_box((x_start - FEED / 2, cin[1], x_start + FEED / 2, cin[1] + FEED)))
        y_start = snap(cin[1] + FEED / 2)
        block.box("TopMetal2", flip_box((x_start - FEED / 2, cin[1], x_feed + FEED / 2, cin[1] + FEED)))
        block.box("TopMetal2", flip_box((x_feed - FEED / 2, y_start, x_feed + FEED / 2, y_end + FEED / 2)))
        block.stack("Metal5", "TopMetal2", flip_box((x_feed - FEED / 2, y_end - FEED / 2, x_feed + FEED / 2,
                                                     y_end + FEED / 2)))
        block.box("Metal5", flip_box((x_feed - FEED / 2, y_end, x_feed + FEED / 2, cp[3])))
        cin = block.port("CINP" if side == "P" else "CINN", "MINUS")

        # Pins: inputs on the input tabs, outputs on the coupling capacitor plates
        name = "INP" if side == "P" else "INN"
        x_pin = snap(cin[0] + 4.0) if side == "P" else snap(cin[2] - 8.0)
        block.pin(name, "Metal5", (x_pin, cin[1] + 0.2, x_pin + 4.0, cin[3] - 0.2))
        tab = block.port("CCP" if side == "P" else "CCN", "MINUS")
        x_out = snap(tab[0] + 10.0) if side == "P" else snap(tab[2] - 14.0)
        block.pin("OUTP" if side == "P" else "OUTN", "Metal5", (x_out, tab[1] + 0.2, x_out + 4.0, tab[3] - 0.2))

    # Supplies on the bottom edge, on their columns
    bottom = ROW_A + 1.5 - COLUMN / 2
    block.pin("VSS", "Metal3", (VSS_COLUMN - COLUMN / 2, bottom, VSS_COLUMN + COLUMN / 2, bottom + 2.0))
    block.pin("VDD", "Metal3", (VDD_COLUMN - COLUMN / 2, bottom, VDD_COLUMN + COLUMN / 2, bottom + 2.0))
