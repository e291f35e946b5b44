"""kranpath: build a band's netlists, bench decks, layout and views."""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from . import band, netlist


def build(band_path, build_root, layout=True):
    design = band.load(band_path)
    name = design["name"]
    final = Path(build_root) / name
    Path(build_root).mkdir(parents=True, exist_ok=True)

    # Everything goes to a scratch folder first, so a failure leaves build/ as it was
    scratch = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=build_root))
    try:
        rec = netlist.record(design, str(band_path))
        netlist.write_json(rec, scratch / "sizing.json")
        (scratch / f"{rec['cell']}.spice").write_text(netlist.schematic(rec))
        (scratch / "twotone.sp").write_text(netlist.twotone(rec))
        (scratch / "startup.sp").write_text(netlist.startup(rec))
        if layout:
            from .layout import block
            block.build(rec, scratch)
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        raise

    if final.exists():
        shutil.rmtree(final)
    scratch.rename(final)
    return final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="size (from the band file), render and lay out one band")
    make.add_argument("band", help="band file, e.g. designs/npath_gm.toml")
    make.add_argument("--build", default="build", help="build folder")
    make.add_argument("--no-layout", action="store_true", help="netlists and decks only")
    args = parser.parse_args(argv)

    try:
        folder = build(args.band, args.build, layout=not args.no_layout)
    except band.BandError as error:
        print(f"kranpath: {args.band}: {error}", file=sys.stderr)
        return 1
    print(f"kranpath: built {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
