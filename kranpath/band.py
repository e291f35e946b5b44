"""Band files: the LO range, load, bench timing and margins of one configuration, and the topology's cells."""

import math
import re
import tomllib
from pathlib import Path

from .layout import block, modules

FLO_LOWEST = 0.1e9
FLO_HIGHEST = 5e9

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}

# How a kind is named in a message
WORDS = {"ratio_db": "ratio in dB", "bank_tau": "count of bank time constants, such as '2 tau'"}

# Unit words and what they measure
UNITS = {
    "Hz": "frequency",
    "F": "capacitance",
    "A": "current",
    "s": "time",
    "m": "length",
    "dB": "ratio_db",
    "%": "percent",
    "tau": "bank_tau",
    "ohm": "resistance",
}

QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)(Hz|F|A|s|m|dB|%|tau|ohm)\s*$")

BAND_KEYS = {
    "cell": "text",
    "flo_min": "frequency",
    "flo_max": "frequency",
    "flo_points": "frequency_list",
    "blocker_offset": "frequency",
    "load_cap": "capacitance",
}
MARGIN_KEYS = {"gain": "ratio_db", "sel": "ratio_db", "idd": "percent", "area": "percent"}
# Layout wiring that pre-layout runs add to the schematic (the LVS netlist has none)
WIRING_KEYS = {"rb": "resistance", "bleed_vdd": "resistance"}
# What the extraction takes from gain and selectivity beyond the sizing flow's model
EXTRACTION_KEYS = {"gain": "ratio_db", "sel": "ratio_db"}
# settle and lookback count the bank's envelope time constant of the record
BENCH_KEYS = {"settle": "bank_tau", "window": "time", "lookback": "bank_tau", "tone_offsets": "frequency_list"}

# Each device kind and the sizes it takes
DEVICE_KINDS = {
    "nmos": {"w": "length", "l": "length", "fingers": "count"},
    "pmos": {"w": "length", "l": "length", "fingers": "count"},
    "rppd": {"w": "length", "l": "length"},
    "rhigh": {"w": "length", "l": "length"},
    "rsil": {"w": "length", "l": "length"},
    "cmim": {"w": "length", "l": "length"},
}

# Device roles of the npath_gm schematic and their kinds. One role can size
# several instances (M1 sizes M1 and M2). RD stays rppd because the gain
# tracks the material of R_B, and R_B is split between rppd (RB) and rsil
# (RBS) to flatten its temperature drift.
ROLES = {
    "M1": "nmos", "M3": "nmos", "M5": "pmos", "RD": "rppd", "CIN": "cmim", "RG": "rhigh", "CP": "cmim",
    "RBP": "rhigh", "CC": "cmim", "RX": "rhigh", "SW": "nmos", "CF": "cmim", "CG": "cmim",
    "MB1": "nmos", "MB2": "nmos", "RB": "rppd", "RBS": "rsil", "MB3": "pmos", "MB5": "pmos",
    "MS1": "nmos", "MS2": "pmos", "MS3": "nmos", "MR1": "nmos", "MB6": "pmos", "MC": "nmos",
    "RC": "rppd", "CD": "cmim", "RS": "rhigh", "RV1": "rhigh", "RV2": "rhigh", "MA1": "nmos",
    "MAT": "nmos", "MA4": "pmos", "MA5": "pmos", "RAS": "rhigh", "MA3": "pmos",
}

# Smallest sizes in nm that the SG13G2 PCells draw as asked (sg13g2_tech.json,
# DRC rules Gat.a, Act.a, Rppd.a, Rhi.a, Rsil.a and MIM.a). The resistor
# PCells silently widen a smaller device, which then no longer matches the
# schematic. For a MOS the width is that of one finger. The kit allows 0.15 um
# fingers, but under 0.26 um (a contact and its Metal1 endcaps) the PCell's
# source and drain metal overhangs the active area, which the layout's device
# reader does not take.
SIZE_MIN = {
    "nmos": {"w": 260, "l": 130},
    "pmos": {"w": 260, "l": 130},
    "rppd": {"w": 500, "l": 500},
    "rhigh": {"w": 500, "l": 960},
    "rsil": {"w": 500, "l": 500},
    "cmim": {"w": 1140, "l": 1140},
}
CMIM_AREA_MAX = 5625  # um2, MIM.g

# A cmim over MIM.g is drawn as equal tiles in parallel, each side at most
# the square root of CMIM_AREA_MAX (in nm here). The record keeps w and l of
# the whole capacitor.
CMIM_TILE_SIDE = math.isqrt(CMIM_AREA_MAX) * 1000

# Largest sizes in um that the kit's PCell parameters take (techParams of
# sg13g2_tech.json: nmos_maxL, nmos_maxNG, rppd_maxW and the like). A MOS is
# held to maxNG fingers of maxW each in all; its finger width alone is not
# held to maxW, because the block's input pair and cascodes use 18 to 20 um
# fingers (an open item on signoff/pending).
SIZE_MAX = {
    "nmos": {"w": 1000, "l": 10},
    "pmos": {"w": 1000, "l": 10},
    "rppd": {"w": 1000, "l": 1000},
    "rhigh": {"w": 1000, "l": 1000},
    "rsil": {"w": 1000, "l": 1000},
    "cmim": {"w": 1000, "l": 1000},
}
FINGERS_MAX = 100

# The MOS PCells snap the finger width and length down to the 5 nm grid. A
# finger under 0.3 um is centred on its contact, so it must also be a
# multiple of 10 nm to keep the active edges on the grid.
GRID = 5
NARROW_FINGER = 300
NARROW_GRID = 10

# Devices drawn in the interdigitated rows of the layout: pattern, its
# letters and the device of each letter. The input pair's pattern follows
# its finger count, which must be even.
LAYOUT_ROWS = (
    (block.BLEED_PATTERN, "AB", ("M5", "M5")),
    (block.STEER_PATTERN, "AB", ("MA1", "MA1")),
    (block.MIRROR_PATTERN, block.MIRROR_DEVICES, ("MB3", "MB3", "MB5", "MB6")),
)
SHARED_ROW = ("MB3", "MB5", "MB6")

# What the floorplan draws so far: the cascode row with the topology's six
# fingers, and C_IN up to 55 um a side (at 60 um its column shorts VDD to
# VSS; a listed miss of the layout)
CASCODE_FINGERS = 6
CIN_SIDE_MAX = 55e-6


class BandError(Exception):
    pass


def parse_quantity(text, kind, key):
    if not isinstance(text, str):
        raise BandError(f"{key}: expected a quantity with its unit, such as '0.7 GHz', got {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise BandError(f"{key}: cannot read {text!r} as a number with a unit")
    number, prefix, unit = match.groups()
    if unit in ("dB", "%", "tau") and prefix:
        raise BandError(f"{key}: {text!r} takes no prefix on {unit}")
    found = UNITS[unit]
    if found != kind:
        raise BandError(f"{key}: {text!r} is a {WORDS.get(found, found)}, expected a {WORDS.get(kind, kind)}")
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise BandError(f"{key}: {text!r} is not finite")
    return value


def read_table(data, section, keys, default=None):
    """The keys of one section, each parsed as its kind; with a default, a key left out takes it."""
    table = data.get(section)
    if not isinstance(table, dict):
        raise BandError(f"[{section}]: section missing")
    values = {}
    for key, kind in keys.items():
        name = f"{section}.{key}"
        if key not in table and default is not None:
            values[key] = default
            continue
        if key not in table:
            raise BandError(f"{name}: key missing")
        raw = table[key]
        if kind == "text":
            if not isinstance(raw, str) or not re.fullmatch(r"[A-Za-z_]\w*", raw):
                raise BandError(f"{name}: expected a cell name, got {raw!r}")
            values[key] = raw
        elif kind == "frequency_list":
            if not isinstance(raw, list) or not raw:
                raise BandError(f"{name}: expected a list of frequencies")
            values[key] = [parse_quantity(item, "frequency", f"{name}[{index}]") for index, item in enumerate(raw)]
        else:
            values[key] = parse_quantity(raw, kind, name)
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise BandError(f"{section}.{unknown[0]}: unknown key")
    return values


# The topology's cells, which the sizing flow starts from
TOPOLOGY = Path(__file__).resolve().parent / "topology.toml"


def read_devices(data, section="device", complete=True):
    """Device tables of a section; complete asks for every role of the schematic."""
    devices = data.get(section)
    if devices is None and not complete:
        return {}
    if not isinstance(devices, dict) or (complete and not devices):
        raise BandError(f"[{section}]: section missing")
    sizes = {}
    for name, entry in devices.items():
        where = f"{section}.{name}"
        if name not in ROLES:
            raise BandError(f"{where}: not a device of the npath_gm schematic")
        if not isinstance(entry, dict) or "kind" not in entry:
            raise BandError(f"{where}.kind: key missing")
        kind = entry["kind"]
        if kind not in DEVICE_KINDS:
            raise BandError(f"{where}.kind: unknown device kind {kind!r}")
        if kind != ROLES[name]:
            raise BandError(f"{where}.kind: {name} must be {ROLES[name]}, not {kind!r}")
        size = {"kind": kind}
        for key, dimension in DEVICE_KINDS[kind].items():
            if key not in entry:
                raise BandError(f"{where}.{key}: key missing")
            if dimension == "count":
                if not isinstance(entry[key], int) or isinstance(entry[key], bool) or entry[key] < 1:
                    raise BandError(f"{where}.{key}: expected a whole number of fingers, got {entry[key]!r}")
                size[key] = entry[key]
            else:
                size[key] = parse_quantity(entry[key], dimension, f"{where}.{key}")
                if size[key] <= 0:
                    raise BandError(f"{where}.{key}: must be positive")
        unknown = sorted(set(entry) - set(DEVICE_KINDS[kind]) - {"kind"})
        if unknown:
            raise BandError(f"{where}.{unknown[0]}: unknown key")
        check_kit_size(where, size)
        sizes[name] = size
    missing = [name for name in ROLES if name not in sizes]
    if complete and missing:
        raise BandError(f"{section}.{missing[0]}: device missing")
    return sizes


def topology(path=TOPOLOGY):
    """The topology's cells: every device of the schematic at its reference size."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BandError(f"{path}: cannot read the topology's cells ({error})") from None
    unknown = sorted(set(data) - {"device"})
    if unknown:
        raise BandError(f"{path}: [{unknown[0]}]: unknown section")
    return read_devices(data)


def on_grid(nanometres, grid):
    return abs(nanometres / grid - round(nanometres / grid)) < 1e-6


def check_kit_size(where, size):
    kind = size["kind"]
    nanometres = {"w": size["w"] * 1e9, "l": size["l"] * 1e9}
    names = {"w": "width", "l": "length"}
    mos = kind in ("nmos", "pmos")
    if mos:
        nanometres["w"] /= size["fingers"]
        names["w"] = "finger width"
    for key, minimum in SIZE_MIN[kind].items():
        if nanometres[key] < minimum - 1e-3:
            raise BandError(f"{where}.{key}: {names[key]} {nanometres[key] / 1e3:g} um is under the "
                            f"{minimum / 1e3:g} um minimum of {kind}")

    if mos:
        finger_grid = NARROW_GRID if nanometres["w"] < NARROW_FINGER - 1e-3 else GRID
        for key, grid in (("w", finger_grid), ("l", GRID)):
            if not on_grid(nanometres[key], grid):
                raise BandError(f"{where}.{key}: {names[key]} {nanometres[key] / 1e3:g} um is not "
                                f"a multiple of {grid} nm")

    for key, maximum in SIZE_MAX[kind].items():
        micrometres = size[key] * 1e6
        if micrometres > maximum + 1e-6:
            name = "width" if key == "w" else "length"
            whole = f" ({FINGERS_MAX} fingers of {maximum / FINGERS_MAX:g} um)" if mos and key == "w" else ""
            raise BandError(f"{where}.{key}: {name} {micrometres:g} um is over the "
                            f"{maximum:g} um maximum of {kind}{whole}")
    if mos and size["fingers"] > FINGERS_MAX:
        raise BandError(f"{where}.fingers: {size['fingers']} fingers are over the {FINGERS_MAX} of {kind}")

    if kind == "cmim":
        check_tiles(where, size)


def cmim_tiles(w, l):
    """Equal tiles of a cmim: (columns, rows, tile width, tile length), lengths in m."""
    columns = math.ceil(w * 1e9 / CMIM_TILE_SIDE - 1e-6)
    rows = math.ceil(l * 1e9 / CMIM_TILE_SIDE - 1e-6)
    return columns, rows, round(w / columns, 12), round(l / rows, 12)


def check_tiles(where, size):
    # With 75 um tiles a split tile is over 37.5 um and within MIM.g, so the
    # minimum and the area only guard a change of CMIM_TILE_SIDE
    columns, rows, tile_w, tile_l = cmim_tiles(size["w"], size["l"])
    for key, count, tile in (("w", columns, tile_w), ("l", rows, tile_l)):
        name = "width" if key == "w" else "length"
        said = f"{name} {size[key] * 1e6:g} um is"
        if count > 1:
            said += f" drawn as {count} tiles of {tile * 1e6:g} um,"
        if tile * 1e9 < SIZE_MIN["cmim"][key] - 1e-3:
            raise BandError(f"{where}.{key}: {said} under the {SIZE_MIN['cmim'][key] / 1e3:g} um minimum of cmim")
        if not on_grid(tile * 1e9, GRID):
            raise BandError(f"{where}.{key}: {said} not a multiple of {GRID} nm")

    area = tile_w * tile_l * 1e12
    if area > CMIM_AREA_MAX + 1e-6:
        tiles = f" in tiles of {tile_w * 1e6:g} x {tile_l * 1e6:g} um" if columns * rows > 1 else ""
        raise BandError(f"{where}: {area:g} um2{tiles} exceeds the {CMIM_AREA_MAX} um2 of one cmim")


def check_layout_rows(devices, section="device"):
    """The finger counts that the interdigitated rows and the split RBS can draw."""
    fingers = devices["M1"]["fingers"]
    if fingers % 2:
        raise BandError(f"{section}.M1.fingers: the input pair is drawn in finger pairs, so {fingers} "
                        "fingers cannot be drawn")
    if devices["M3"]["fingers"] != CASCODE_FINGERS:
        raise BandError(f"{section}.M3.fingers: the layout row draws M3 with {CASCODE_FINGERS} fingers, "
                        f"not {devices['M3']['fingers']}")
    for key in ("w", "l"):
        if devices["CIN"][key] > CIN_SIDE_MAX + 1e-12:
            raise BandError(f"{section}.CIN.{key}: the floorplan draws C_IN up to {CIN_SIDE_MAX * 1e6:g} um a side, "
                            f"not {devices['CIN'][key] * 1e6:g} um")
    for pattern, letters, names in LAYOUT_ROWS:
        counts = modules.finger_counts(pattern, letters)
        for letter, name in zip(letters, names):
            if devices[name]["fingers"] != counts[letter]:
                raise BandError(f"{section}.{name}.fingers: the layout row draws {name} with "
                                f"{counts[letter]} fingers, not {devices[name]['fingers']}")
    first = devices[SHARED_ROW[0]]
    together = ", ".join(SHARED_ROW[:-1]) + f" and {SHARED_ROW[-1]}"
    for name in SHARED_ROW[1:]:
        if abs(devices[name]["w"] / devices[name]["fingers"] - first["w"] / first["fingers"]) > 1e-12:
            raise BandError(f"{section}.{name}.w: {together} share one row, "
                            f"so their fingers must be as wide as those of {SHARED_ROW[0]}")
        if abs(devices[name]["l"] - first["l"]) > 1e-12:
            raise BandError(f"{section}.{name}.l: {together} share one row, "
                            f"so they must have the length of {SHARED_ROW[0]}")
    piece = devices["RBS"]["l"] / block.RBS_SEGMENTS * 1e9
    if piece < SIZE_MIN["rsil"]["l"] - 1e-3:
        raise BandError(f"{section}.RBS.l: RBS is drawn as {block.RBS_SEGMENTS} pieces of "
                        f"{piece / 1e3:g} um, under the {SIZE_MIN['rsil']['l'] / 1e3:g} um minimum of rsil")

    # block.check_rows has the last word, should it learn a rule of its own
    try:
        block.check_rows(devices)
    except ValueError as error:
        raise BandError(f"{section}: {error}") from None


def load(path):
    """Read and check a band file; every problem names the key it is about."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except FileNotFoundError:
        raise BandError("file not found") from None
    except IsADirectoryError:
        raise BandError("is a folder, not a band file") from None
    except OSError as error:
        raise BandError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise BandError(f"not UTF-8 text (byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise BandError(f"not valid TOML ({error})") from None

    unknown = sorted(set(data) - {"band", "margins", "bench", "override", "wiring", "extraction"})
    if unknown:
        hint = "; device sizes come from the sizing flow, or from [override.NAME] for a study" \
            if unknown[0] == "device" else ""
        raise BandError(f"[{unknown[0]}]: unknown section{hint}")
    band = read_table(data, "band", BAND_KEYS)
    margins = read_table(data, "margins", MARGIN_KEYS)
    bench = read_table(data, "bench", BENCH_KEYS)
    wiring = read_table(data, "wiring", WIRING_KEYS, default=0.0) if "wiring" in data else \
        {key: 0.0 for key in WIRING_KEYS}
    extraction = read_table(data, "extraction", EXTRACTION_KEYS, default=0.0) if "extraction" in data else \
        {key: 0.0 for key in EXTRACTION_KEYS}
    for key, value in extraction.items():
        if value > 0:
            raise BandError(f"extraction.{key}: must not be positive, the extraction only takes away")
    overrides = read_devices(data, "override", complete=False)
    devices = {**topology(), **overrides}
    for key, value in wiring.items():
        if value < 0:
            raise BandError(f"wiring.{key}: must not be negative")

    # Positive quantities
    for section, values, keys in (("band", band, ("blocker_offset", "load_cap")),
                                  ("bench", bench, ("settle", "window", "lookback"))):
        for key in keys:
            if values[key] <= 0:
                raise BandError(f"{section}.{key}: must be positive")

    # LO range
    for key in ("flo_min", "flo_max"):
        if not FLO_LOWEST <= band[key] <= FLO_HIGHEST:
            raise BandError(f"band.{key}: {band[key] / 1e9:g} GHz lies outside 0.1 to 5 GHz")
    if band["flo_min"] >= band["flo_max"]:
        raise BandError("band.flo_max: must lie above band.flo_min")
    for index, point in enumerate(band["flo_points"]):
        if not band["flo_min"] <= point <= band["flo_max"]:
            raise BandError(f"band.flo_points[{index}]: {point / 1e9:g} GHz lies outside the band")
        for other in range(index):
            if abs(point - band["flo_points"][other]) < 1.0:
                raise BandError(f"band.flo_points[{index}]: {point / 1e9:g} GHz repeats band.flo_points[{other}]")

    # Coherent window: f_LO, every tone and the blocker on its bins
    for key, values in (("band.flo_points", band["flo_points"]), ("bench.tone_offsets", bench["tone_offsets"]),
                        ("band.blocker_offset", [band["blocker_offset"]])):
        for index, value in enumerate(values):
            cycles = value * bench["window"]
            if abs(cycles - round(cycles)) > 1e-6:
                raise BandError(f"{key}: {value / 1e6:g} MHz is not a whole number of cycles in the {bench['window'] * 1e9:g} ns window")

    check_tones(bench["tone_offsets"], band["blocker_offset"], bench["window"])
    # read_devices has checked the kit sizes; the rows need the whole table
    check_layout_rows(devices, "override" if overrides else "topology")
    return {"name": path.stem, "band": band, "margins": margins, "bench": bench, "wiring": wiring, "devices": devices,
            "overrides": sorted(overrides), "extraction": extraction}


def check_devices(devices, section="device"):
    """Kit sizes and layout rows of a complete device table, such as the sizing flow's."""
    for name, size in devices.items():
        check_kit_size(f"{section}.{name}", size)
    check_layout_rows(devices, section)


def check_tones(tones, blocker, window):
    """Three distinct in-band tones, none on the image of another. Compared as bins of the window."""
    if len(tones) != 3:
        raise BandError(f"bench.tone_offsets: expected three tones, got {len(tones)}")
    bins = [round(tone * window) for tone in tones]
    limit = round(blocker * window)
    for index, tone in enumerate(tones):
        key = f"bench.tone_offsets[{index}]"
        if bins[index] == 0:
            raise BandError(f"{key}: a tone needs an offset from f_LO")
        if abs(bins[index]) >= limit:
            raise BandError(f"{key}: {tone / 1e6:g} MHz must lie strictly inside the "
                            f"{blocker / 1e6:g} MHz blocker offset")
        for other in range(index):
            if bins[index] == bins[other]:
                raise BandError(f"{key}: {tone / 1e6:g} MHz repeats bench.tone_offsets[{other}]")
            if bins[index] == -bins[other]:
                raise BandError(f"{key}: {tone / 1e6:g} MHz lies on the image of bench.tone_offsets[{other}]")
