"""Floorplan and wiring of npath_gm, from the sizing record to GDS and LEF.

The two banks share one column in the middle, with the P bank left of the
centre line and the N bank right of it, because every path capacitor floats
between the same-phase nodes of both banks. The four path capacitors sit at
the corners around the banks, the coupling capacitors beside the gm core,
and the input capacitors and the bias along the bottom edge. The P half is
the mirror image of the N half wherever the circuit allows it.
"""

from pathlib import Path

from .. import lef
from . import devices, modules

# Finger-pair patterns of the interdigitated rows (D is a dummy)
BLEED_PATTERN = "ABBA"
STEER_PATTERN = "DABBAD"
MIRROR_PATTERN = "DABCEECEECBAD"
MIRROR_DEVICES = "ABCE"  # MB3, MB4, MB5, MB6
RBS_SEGMENTS = 2

PORTS = lef.NPATH_GM_PORTS


def input_pattern(fingers):
    """Finger pairs of the input pair, ABBA repeated, with a dummy pair at each end."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"the input pair is drawn in finger pairs, so {fingers} fingers cannot be drawn")
    pairs = fingers // 2
    return "D" + ("ABBA" * pairs)[:2 * pairs] + "D"


def um(value):
    return round(value * 1e6, 4)


def finger_width(device):
    return um(device["w"]) / device["fingers"]


def pattern_fingers(pattern):
    return 2 * len(pattern)


def check_pattern(name, device, pattern, letters):
    """Each device of a row must get the fingers that the record gives it."""
    counts = modules.finger_counts(pattern, letters)
    for letter, size in zip(letters, device):
        if counts[letter] != size["fingers"]:
            raise ValueError(f"pattern of {name}: {letter} gets {counts[letter]} fingers, "
                             f"the record gives {size['fingers']}")


def library_entries(dev):
    """The PCells of the block: one per module, rows sized by their patterns."""
    mos = devices.mos_row
    entries = [
        mos("ROW_INPUT", "nmos", pattern_fingers(input_pattern(dev["M1"]["fingers"])), finger_width(dev["M1"]),
            um(dev["M1"]["l"])),
        mos("ROW_CASCODE", "nmos", dev["M3"]["fingers"], finger_width(dev["M3"]), um(dev["M3"]["l"])),
        mos("ROW_BLEED", "pmos", pattern_fingers(BLEED_PATTERN), finger_width(dev["M5"]), um(dev["M5"]["l"])),
        mos("ROW_STEER", "nmos", pattern_fingers(STEER_PATTERN), finger_width(dev["MA1"]), um(dev["MA1"]["l"])),
        mos("SWITCH", "nmos", dev["SW"]["fingers"], finger_width(dev["SW"]), um(dev["SW"]["l"])),
        mos("ROW_MIRROR", "pmos", pattern_fingers(MIRROR_PATTERN), finger_width(dev["MB3"]), um(dev["MB3"]["l"])),
    ]
    for name in ("MB1", "MB2", "MS1", "MS2", "MS3", "MR1", "MC", "MAT", "MA3", "MA4", "MA5"):
        size = dev[name]
        entries.append(mos(name, size["kind"], size["fingers"], finger_width(size), um(size["l"])))
    for name, size in dev.items():
        if size["kind"] in ("rppd", "rhigh", "rsil", "cmim"):
            width, length = um(size["w"]), um(size["l"])
            # The long rsil is drawn as equal straight pieces in series
            if name == "RBS":
                length = round(round(length / RBS_SEGMENTS / 0.005) * 0.005, 3)
            # A cmim over MIM.g is drawn as tiles of the record's tile size
            if size["kind"] == "cmim":
                width, length = um(size["tile_w"]), um(size["tile_l"])
            entries.append({"name": name, "pcell": size["kind"],
                            "params": {"w": f"{width:g}u", "l": f"{length:g}u"}})
    return entries


def check_rows(dev):
    check_pattern("the input pair", [dev["M1"], dev["M1"]], input_pattern(dev["M1"]["fingers"]), "AB")
    check_pattern("the bleeds", [dev["M5"], dev["M5"]], BLEED_PATTERN, "AB")
    check_pattern("the steering pair", [dev["MA1"], dev["MA1"]], STEER_PATTERN, "AB")
    check_pattern("the mirror row", [dev["MB3"], dev["MB3"], dev["MB5"], dev["MB6"]], MIRROR_PATTERN, MIRROR_DEVICES)
    widths = {finger_width(dev[name]) for name in ("MB3", "MB5", "MB6")}
    lengths = {dev[name]["l"] for name in ("MB3", "MB5", "MB6")}
    if len(widths) != 1 or len(lengths) != 1:
        raise ValueError("MB3, MB5 and MB6 share one row, so their fingers must have one width and length")


def modules_of(library, dev):
    """Every module cell with its ports."""
    cells = {}
    # The dummies' gate track runs between the two gate tracks, to keep gp and gn apart
    cells["input"] = modules.mos_group("input_pair", library["ROW_INPUT"], input_pattern(dev["M1"]["fingers"]), "AB",
                                       shared_source=True, dummy_net="S", top_tap=True,
                                       gate_order=["G_A", "S", "G_B"])
    cells["cascode"] = modules.mos("cascode", library["ROW_CASCODE"], top_tap=True)
    cells["bleed"] = modules.mos_group("bleeds", library["ROW_BLEED"], BLEED_PATTERN, "AB",
                                       shared_source=True, dummy_net="S", top_tap=True)
    cells["steer"] = modules.mos_group("steering_pair", library["ROW_STEER"], STEER_PATTERN, "AB",
                                       shared_source=True, dummy_net="S")
    cells["switch"] = modules.mos("bank_switch", library["SWITCH"])
    cells["mirror"] = modules.mos_group("pmos_mirrors", library["ROW_MIRROR"], MIRROR_PATTERN, MIRROR_DEVICES,
                                        shared_source=True, dummy_net="S")
    for name in ("MB1", "MB2", "MS1", "MS2", "MS3", "MR1", "MC", "MAT", "MA3", "MA4", "MA5"):
        cells[name] = modules.mos(name.lower(), library[name])
    for name, size in dev.items():
        if size["kind"] == "cmim" and size["tiles"] == [1, 1]:
            cells[name] = modules.capacitor(f"cap_{name.lower()}", library[name])
        elif size["kind"] == "cmim":
            cells[name] = modules.capacitor_tiles(f"cap_{name.lower()}", library[name], *size["tiles"])
        elif size["kind"] in ("rppd", "rhigh", "rsil"):
            cells[name] = modules.resistor(f"res_{name.lower()}", library[name])
    return cells


def build(rec, folder):
    """Draw the block of one sizing record into folder: devices.gds, CELL.gds and CELL.lef."""
    folder = Path(folder)
    dev = rec["devices"]
    check_rows(dev)
    library_path = devices.build_library(library_entries(dev), folder / "devices.gds")
    library = devices.load_library(library_path)
    cells = modules_of(library, dev)

    from .floorplan import assemble
    block = assemble(rec["cell"], cells)
    gds = folder / f"{rec['cell']}.gds"
    block.library().write_gds(str(gds))
    lef.write_lef(gds, rec["cell"], PORTS, folder / f"{rec['cell']}.lef")
    return gds
