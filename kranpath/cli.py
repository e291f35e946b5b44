"""kranpath: build a band's netlists, bench decks, layout and views."""

import argparse
import os
import shutil
import signal
import sys
import tempfile
from pathlib import Path

from . import band, netlist, opcheck, sizing
from .layout import block, devices, modules

# Errors of the layout step that come from its input, reported without a traceback
LAYOUT_ERRORS = (devices.DeviceLibraryError, modules.DeviceCellError, modules.PatternError)

LAYOUT_SUFFIXES = (".gds", ".lef")


class Terminated(Exception):
    pass


def stop(number, frame):
    # A second SIGTERM must not cut short the clean-up of the first
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    raise Terminated()


def umask():
    # The umask can only be read by setting it, and the build is single-threaded
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def build(band_path, build_root, layout=True, size=True, limits=None):
    """Size (unless size is False: the band file's devices as they are), render and lay out one band."""
    if size:
        design, limits_table, table = sizing.load_inputs(band_path, limits)
    else:
        design = band.load(band_path)
    name = design["name"]
    final = Path(build_root) / name
    Path(build_root).mkdir(parents=True, exist_ok=True)

    # Python's own SIGTERM ends the process on the spot. Raising instead lets
    # the scratch folder go and makes subprocess.run kill a running KLayout.
    previous = signal.signal(signal.SIGTERM, stop)
    try:
        # Everything goes to a scratch folder first, so a failure leaves build/ as it was
        scratch = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=build_root))
        try:
            result = None
            if size:
                work = scratch / "sizing"
                work.mkdir()
                result = sizing.size(design, limits_table, table, work)
                shutil.rmtree(work)
                print(sizing.summary(result))
            rec = netlist.record(design, str(band_path), sizing=result)
            band.check_devices(rec["devices"], "sizing")
            opcheck.seed_record(rec, scratch)
            netlist.write_json(rec, scratch / "sizing.json")
            (scratch / "twotone.sp").write_text(netlist.twotone(rec))
            (scratch / "startup.sp").write_text(netlist.startup(rec))
            if layout:
                block.build(rec, scratch)
            scratch.chmod(0o777 & ~umask())
            mask = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGTERM})
        except BaseException:
            shutil.rmtree(scratch, ignore_errors=True)
            raise
    finally:
        signal.signal(signal.SIGTERM, previous)

    # SIGTERM waits until the swap is done, so the earlier build is never half
    # gone. One that came meanwhile then acts as it would have without us.
    removed = []
    try:
        if final.exists():
            if not layout:
                removed = sorted(path.name for path in final.iterdir() if path.suffix in LAYOUT_SUFFIXES)
            shutil.rmtree(final)
        scratch.rename(final)
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        raise
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)

    if removed:
        print(f"kranpath: removed the earlier layout of {final} ({', '.join(removed)})")
    return final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="size (from the band file), render and lay out one band")
    make.add_argument("band", help="band file, e.g. designs/npath_gm.toml")
    make.add_argument("--build", default="build", help="build folder")
    make.add_argument("--limits", help="limits file of the sizing (default: signoff/BAND.limits.toml)")
    make.add_argument("--no-sizing", action="store_true",
                      help="build the band file's devices as they are (the topology's cells and its overrides), "
                           "for a study")
    make.add_argument("--no-layout", action="store_true",
                      help="netlists and decks only; the band's build folder is left with no layout, "
                           "an earlier GDS and LEF in it are removed")
    sized = commands.add_parser("size", help="size one band against its limits; exit 1 on a predicted miss")
    sized.add_argument("arguments", nargs=argparse.REMAINDER, help="see kranpath size --help")
    args = parser.parse_args(argv)
    if args.command == "size":
        return sizing.main(args.arguments)

    try:
        folder = build(args.band, args.build, layout=not args.no_layout, size=not args.no_sizing, limits=args.limits)
    except band.BandError as error:
        print(f"kranpath: {args.band}: {error}", file=sys.stderr)
        return 1
    except LAYOUT_ERRORS as error:
        print(f"kranpath: {args.band}: layout: {error}", file=sys.stderr)
        return 1
    except opcheck.OpError as error:
        print(f"kranpath: {args.band}: first guess of the twotone bench: {error}", file=sys.stderr)
        return 1
    except sizing.SizingError as error:
        print(f"kranpath: {args.band}: sizing: {error}", file=sys.stderr)
        return 1
    except Terminated:
        print(f"kranpath: build of {args.band} stopped by SIGTERM, {args.build} left as it was", file=sys.stderr)
        return 128 + signal.SIGTERM
    print(f"kranpath: built {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
