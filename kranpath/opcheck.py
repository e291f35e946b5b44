"""Operating points of the block at a corner: bias reference, output levels and headroom."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

MARGIN_MIN_V = 0.05
REFERENCE_SPREAD = 0.20
REFERENCE_DEVICE = "MB1"

# Transistors that are not meant to sit in saturation, with the reason
EXEMPT = {
    "MS1": "start-up pull-down, off once the reference runs",
    "MS2": "start-up pull-up, a weak long device in triode",
    "MS3": "start-up release switch, in triode once the cascode bias is up",
}
SWITCH = re.compile(r"^S\d[PN]$")
SWITCH_REASON = "bank switch, carries no DC current"

MOS_LINE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.M)
VALUE_LINE = re.compile(r"^(\S+) = (\S+)$", re.M)
NODES = ("OUTP", "OUTN")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "npath_gm.limits.toml"


class OpError(Exception):
    pass


def transistors(netlist_text):
    found = [(name, model) for name, *_, model in MOS_LINE.findall(netlist_text)]
    if not found:
        raise OpError("no sg13_lv transistor found in the netlist")
    return found


def corners(limits_path=LIMITS):
    data = tomllib.loads(Path(limits_path).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def deck(netlist_path, cell, corner, devices):
    ports = "inp inn outp outn lo0 lo1 lo2 lo3 vdd 0"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    prints = []
    for name, model in devices:
        device = f"@n.xdut.x{name.lower()}.n{model}"
        prints.append(f"print {device}[vds] {device}[vdss] {device}[ids]")
    nodes = " ".join(f"v({node.lower()})" for node in NODES)
    return f"""* operating point of {cell} at {corner['name']}
.lib {models}/cornerMOSlv.lib mos_{corner['process']}
.lib {models}/cornerRES.lib res_{corner['res']}
.lib {models}/cornerCAP.lib cap_{corner['cap']}
.temp {corner['temp']}
.include {Path(netlist_path).resolve()}
xdut {ports} {cell}
vdd vdd 0 {corner['vdd']}
vinp inp 0 0
vinn inn 0 0
vlo0 lo0 0 0
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
.control
set num_threads=1
op
print {nodes} i(vdd)
{chr(10).join(prints)}
.endc
.end
"""


def run(netlist_path, corner, cell="npath_gm", timeout=300):
    netlist_text = Path(netlist_path).read_text()
    devices = transistors(netlist_text)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if shutil.which("ngspice") is None:
        raise OpError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="kranpath-op-") as folder:
        shutil.copy(kit, Path(folder) / ".spiceinit")
        (Path(folder) / "op.sp").write_text(deck(netlist_path, cell, corner, devices))
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=timeout, env=environment)
        except subprocess.TimeoutExpired:
            raise OpError(f"ngspice did not finish the operating point at {corner['name']} in {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|fatal", output, re.M | re.I):
        raise OpError(f"ngspice failed at {corner['name']}: {output.strip().splitlines()[-1] if output.strip() else 'no output'}")
    return parse(output, devices, corner)


def parse(output, devices, corner):
    values = {}
    for name, text in VALUE_LINE.findall(output):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise OpError(f"cannot read {name} = {text!r}") from None

    def value(key):
        if key not in values:
            raise OpError(f"{key} missing from the ngspice output at {corner['name']}")
        if not math.isfinite(values[key]):
            raise OpError(f"{key} is not finite at {corner['name']}")
        return values[key]

    point = {"corner": corner["name"], "vdd": corner["vdd"], "idd": -value("i(vdd)")}
    for node in NODES:
        point[node] = value(f"v({node.lower()})")
    point["devices"] = {}
    for name, model in devices:
        device = f"@n.xdut.x{name.lower()}.n{model}"
        point["devices"][name] = {
            "vds": abs(value(f"{device}[vds]")),
            "vdsat": abs(value(f"{device}[vdss]")),
            "ids": abs(value(f"{device}[ids]")),
        }
    return point


def exemption(name):
    if SWITCH.match(name):
        return SWITCH_REASON
    return EXEMPT.get(name)


def margins(point):
    """V_DS - V_Dsat of every transistor meant to be saturated, smallest first."""
    rows = [(data["vds"] - data["vdsat"], name) for name, data in point["devices"].items() if not exemption(name)]
    if not rows:
        raise OpError("no transistor left to judge")
    return sorted(rows)


def margin_failures(point, limit=MARGIN_MIN_V):
    return [(name, margin) for margin, name in margins(point) if margin < limit]


def reference_current(point):
    return point["devices"][REFERENCE_DEVICE]["ids"]


def reference_failures(points, typical="tt", spread=REFERENCE_SPREAD):
    """Corners whose reference current lies more than the spread away from the typical one."""
    if typical not in points:
        raise OpError(f"no operating point at {typical}")
    nominal = reference_current(points[typical])
    if nominal <= 0:
        raise OpError(f"the reference carries no current at {typical}")
    failures = []
    for name, point in points.items():
        ratio = reference_current(point) / nominal
        if abs(ratio - 1) > spread:
            failures.append((name, ratio))
    return failures


def report(point):
    lines = [f"{point['corner']}: VDD {point['vdd']:.2f} V, IDD {point['idd'] * 1e3:.3f} mA, "
             f"OUTP {point['OUTP']:.3f} V, OUTN {point['OUTN']:.3f} V, "
             f"reference {reference_current(point) * 1e6:.1f} uA"]
    for margin, name in margins(point):
        data = point["devices"][name]
        lines.append(f"  {name:6s} V_DS {data['vds']:.3f}  V_Dsat {data['vdsat']:.3f}  margin {margin * 1e3:6.1f} mV")
    for name in point["devices"]:
        if exemption(name):
            lines.append(f"  {name:6s} not judged: {exemption(name)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.opcheck", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--corner", action="append", help="corner name (default: all)")
    args = parser.parse_args(argv)
    table = corners()
    status = 0
    try:
        for name in args.corner or list(table):
            if name not in table:
                raise OpError(f"unknown corner {name}")
            point = run(args.netlist, table[name])
            print(report(point))
            for device, margin in margin_failures(point):
                print(f"  FAIL {device}: margin {margin * 1e3:.1f} mV under {MARGIN_MIN_V * 1e3:.0f} mV")
                status = 1
    except OpError as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
