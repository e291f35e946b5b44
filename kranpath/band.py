"""Band files: the LO range, limits, bench timing and device sizes of one configuration."""

import math
import re
import tomllib
from pathlib import Path

FLO_LOWEST = 0.1e9
FLO_HIGHEST = 5e9

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}

# Unit words and what they measure
UNITS = {
    "Hz": "frequency",
    "F": "capacitance",
    "A": "current",
    "s": "time",
    "m": "length",
    "dB": "ratio_db",
    "%": "percent",
    "um2": "area",
}

QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)(Hz|F|A|s|m|dB|%|um2)\s*$")

BAND_KEYS = {
    "cell": "text",
    "flo_min": "frequency",
    "flo_max": "frequency",
    "flo_points": "frequency_list",
    "blocker_offset": "frequency",
    "load_cap": "capacitance",
    "gain_min": "ratio_db",
    "sel_min": "ratio_db",
    "idd_max": "current",
    "area_max": "area",
}
MARGIN_KEYS = {"gain": "ratio_db", "sel": "ratio_db", "idd": "percent", "area": "percent"}
BENCH_KEYS = {"settle": "time", "window": "time", "lookback": "time", "tone_offsets": "frequency_list"}

# Each device kind and the sizes it takes
DEVICE_KINDS = {
    "nmos": {"w": "length", "l": "length", "fingers": "count"},
    "pmos": {"w": "length", "l": "length", "fingers": "count"},
    "rppd": {"w": "length", "l": "length"},
    "rhigh": {"w": "length", "l": "length"},
    "rsil": {"w": "length", "l": "length"},
    "cmim": {"w": "length", "l": "length"},
}


class BandError(Exception):
    pass


def parse_quantity(text, kind, key):
    if not isinstance(text, str):
        raise BandError(f"{key}: expected a quantity with its unit, such as '0.7 GHz', got {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise BandError(f"{key}: cannot read {text!r} as a number with a unit")
    number, prefix, unit = match.groups()
    if unit in ("dB", "%", "um2") and prefix:
        raise BandError(f"{key}: {text!r} takes no prefix on {unit}")
    found = UNITS[unit]
    if found != kind:
        raise BandError(f"{key}: {text!r} is a {found}, expected a {kind.replace('_db', ' in dB')}")
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise BandError(f"{key}: {text!r} is not finite")
    return value


def read_table(data, section, keys):
    table = data.get(section)
    if not isinstance(table, dict):
        raise BandError(f"[{section}]: section missing")
    values = {}
    for key, kind in keys.items():
        name = f"{section}.{key}"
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


def read_devices(data):
    devices = data.get("device")
    if not isinstance(devices, dict) or not devices:
        raise BandError("[device]: section missing")
    sizes = {}
    for name, entry in devices.items():
        where = f"device.{name}"
        if not isinstance(entry, dict) or "kind" not in entry:
            raise BandError(f"{where}.kind: key missing")
        kind = entry["kind"]
        if kind not in DEVICE_KINDS:
            raise BandError(f"{where}.kind: unknown device kind {kind!r}")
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
        sizes[name] = size
    return sizes


def load(path):
    """Read and check a band file; every problem names the key it is about."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BandError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BandError(f"{path}: not valid TOML ({error})") from None

    band = read_table(data, "band", BAND_KEYS)
    margins = read_table(data, "margins", MARGIN_KEYS)
    bench = read_table(data, "bench", BENCH_KEYS)
    devices = read_devices(data)

    # LO range
    for key in ("flo_min", "flo_max"):
        if not FLO_LOWEST <= band[key] <= FLO_HIGHEST:
            raise BandError(f"band.{key}: {band[key] / 1e9:g} GHz lies outside 0.1 to 5 GHz")
    if band["flo_min"] >= band["flo_max"]:
        raise BandError("band.flo_max: must lie above band.flo_min")
    for index, point in enumerate(band["flo_points"]):
        if not band["flo_min"] <= point <= band["flo_max"]:
            raise BandError(f"band.flo_points[{index}]: {point / 1e9:g} GHz lies outside the band")

    # Coherent window: f_LO, every tone and the blocker on its bins
    for key, values in (("band.flo_points", band["flo_points"]), ("bench.tone_offsets", bench["tone_offsets"]),
                        ("band.blocker_offset", [band["blocker_offset"]])):
        for index, value in enumerate(values):
            cycles = value * bench["window"]
            if abs(cycles - round(cycles)) > 1e-6:
                raise BandError(f"{key}: {value / 1e6:g} MHz is not a whole number of cycles in the {bench['window'] * 1e9:g} ns window")

    unknown = sorted(set(data) - {"band", "margins", "bench", "device"})
    if unknown:
        raise BandError(f"[{unknown[0]}]: unknown section")
    return {"name": path.stem, "band": band, "margins": margins, "bench": bench, "devices": devices}
