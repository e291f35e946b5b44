"""KLayout batch script drawing SG13_dev PCells into plain cells (-rd spec=JSON -rd out=GDS)."""

import json
import re
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class DeviceError(Exception):
    pass


def read_spec(path):
    try:
        with open(path) as handle:
            devices = json.load(handle)
    except (OSError, ValueError) as error:
        raise DeviceError(f"{path}: cannot read device list ({error})") from None
    if not isinstance(devices, list) or not devices:
        raise DeviceError(f"{path}: expected a non-empty list of devices")
    return devices


def check_entry(index, entry, seen):
    if not isinstance(entry, dict):
        raise DeviceError(f"device #{index}: expected an object, got {entry!r}")
    name = entry.get("name")
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise DeviceError(f"device #{index}: name {name!r} is not a valid cell name")
    if name in seen:
        raise DeviceError(f"device {name}: name used twice")
    seen.add(name)
    if not isinstance(entry.get("pcell"), str):
        raise DeviceError(f"device {name}: no pcell given")
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise DeviceError(f"device {name}: params must be an object")
    return name, entry["pcell"], {key: str(value) for key, value in params.items()}


def draw_device(library, layout, name, pcell, params):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise DeviceError(f"device {name}: {LIBRARY} has no PCell {pcell!r}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise DeviceError(f"device {name}: PCell {pcell} has no parameter "
                          + ", ".join(repr(key) for key in unknown))

    variant = layout.create_cell(pcell, LIBRARY, params)
    if variant is None or variant.bbox().empty():
        raise DeviceError(f"device {name}: PCell {pcell} drew nothing for {params}")
    return variant


def main(spec_path, out_path):
    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if library is None:
        raise DeviceError(f"library {LIBRARY} not found; is KLAYOUT_PATH set to the kit?")

    work = pya.Layout()
    work.technology_name = TECHNOLOGY
    result = pya.Layout()
    result.dbu = work.dbu

    seen = set()
    for index, entry in enumerate(read_spec(spec_path)):
        name, pcell, params = check_entry(index, entry, seen)
        variant = draw_device(library, work, name, pcell, params)

        # Copy into a second layout, so no library proxy survives in the output
        target = result.create_cell(name)
        target.copy_tree(variant)
        target.flatten(-1, True)
        if target.bbox().empty():
            raise DeviceError(f"device {name}: PCell {pcell} drew nothing for {params}")

    # Sub-cells were flattened away, so only the device cells remain on top
    for cell in list(result.each_cell()):
        if cell.name not in seen:
            result.delete_cell(cell.cell_index())
    result.write(out_path)


missing = [key for key in ("spec", "out") if key not in globals()]
if missing:
    sys.stderr.write("pcells.py: pass " + " and ".join(f"-rd {key}=..." for key in missing) + "\n")
    sys.exit(2)
try:
    main(globals()["spec"], globals()["out"])
except DeviceError as error:
    sys.stderr.write(f"pcells.py: {error}\n")
    sys.exit(1)
