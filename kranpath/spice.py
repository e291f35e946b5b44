"""Batch ngspice runs on the IHP SG13G2 models, one thread each."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# One thread a run
THREADS = "set num_threads=1"


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"{kit} does not exist; PDK_ROOT must name the folder that holds {KIT}")
    return kit


def corner_header(corner):
    """Model sections, temperature and supply of one corner of the limits file."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"


def section_param(library, section, name):
    """The text of one .param of a section of a corner library of the kit, such as rsh_rppd of res_bcs."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / library
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path} ({error.strerror})") from None
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if not found:
        raise SpiceError(f"{path}: no section {section}")
    values = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", found.group(1), re.I | re.M)
    if len(values) != 1:
        raise SpiceError(f"{path}: {section} gives {name} {len(values)} times, expected once")
    return path, values[0]


def sheet_resistance(res_corner, material="rppd"):
    """The kit's sheet resistance (rsh_<material>, ohm per square) in a res section of cornerRES.lib."""
    path, value = section_param("cornerRES.lib", f"res_{res_corner}", f"rsh_{material}")
    try:
        return float(value)
    except ValueError:
        raise SpiceError(f"{path}: cannot read rsh_{material} = {value!r} in res_{res_corner}") from None


def run(deck, folder, name="deck.sp", timeout=600):
    """Write the deck into folder beside the kit's .spiceinit and run it; returns stdout and stderr."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice takes its OpenMP thread count from num_threads (2 unless set),
    # not from OMP_NUM_THREADS; two threads per run spin at every barrier
    # when the runs outnumber the cores
    init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\n" + THREADS + "\n")
    (folder / name).write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {folder / name} in {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|simulation\(s\) aborted", output, re.M | re.I):
        last = [line for line in output.splitlines() if re.search(r"error|fatal|abort", line, re.I)]
        detail = last[0].strip() if last else (output.strip().splitlines() or ["no output"])[-1]
        raise SpiceError(f"ngspice failed on {folder / name} (exit {result.returncode}): {detail}")
    return output
