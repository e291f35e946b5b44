"""CPU seconds of a bench's runs, read from the run logs of a sign-off run.

usage: python -m kranpath.runtime build/signoff/npath_gm/spec/twotone

Each run folder's run.log holds the 'Total analysis time' line that the
deck's rusage prints: ngspice's own process CPU clock for the analyses.
"""

import math
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+?)\s*$", re.M)
LOG = "run.log"


class RuntimeReadError(Exception):
    pass


def cpu_seconds(output, where="the run's output"):
    """The one analysis time of a run's output, in s."""
    found = CPU_LINE.findall(output)
    if len(found) != 1:
        raise RuntimeReadError(f"{where}: expected one 'Total analysis time' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeReadError(f"{where}: cannot read {found[0]!r} as seconds") from None
    if not math.isfinite(value) or value < 0:
        raise RuntimeReadError(f"{where}: {found[0]} is not a time")
    return value


def runs(folder):
    """(run name, CPU s) of every run folder under folder, by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RuntimeReadError(f"{folder} is not a folder")
    names = sorted(path for path in folder.iterdir() if path.is_dir())
    if not names:
        raise RuntimeReadError(f"{folder} holds no run folders")
    rows = []
    for path in names:
        log = path / LOG
        if not log.is_file():
            raise RuntimeReadError(f"{log} does not exist")
        rows.append((path.name, cpu_seconds(log.read_text(errors="replace"), str(log))))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        rows = runs(argv[0])
    except RuntimeReadError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _ in rows)
    for name, seconds in rows:
        print(f"{name:<{width}}  {seconds:8.1f} s")
    print(f"{'sum of ' + str(len(rows)) + ' runs':<{width}}  {sum(seconds for _, seconds in rows):8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
