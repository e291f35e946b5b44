"""Operating points of the block at each corner: bias reference, output levels and headroom."""

import argparse
import math
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from . import band, netlist, spice

MARGIN_MIN_V = 0.05
REFERENCE_SPREAD = 0.20
REFERENCE_DEVICE = "MB1"
TYPICAL = "tt"

# Transistors that are not meant to sit in saturation, with the reason
EXEMPT = {
    "MS1": "start-up pull-down, off once the reference runs",
    "MS2": "start-up pull-up, a weak long device in triode",
    "MS3": "start-up release switch, in triode once the cascode bias is up",
}
SWITCH = re.compile(r"^S\d[PN]$")
SWITCH_REASON = "bank switch, carries no DC current"

# Ports of the cell and the deck nets they are tied to
PORTS = ("INP", "INN", "OUTP", "OUTN", "LO0", "LO1", "LO2", "LO3", "VDD", "VSS")
NETS = ("inp", "inn", "outp", "outn", "lo0", "lo1", "lo2", "lo3", "vdd", "0")

MOS_LINE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.M)
VALUE_LINE = re.compile(r"^(\S+) = (\S+)$", re.M)
MODEL_WORD = re.compile(r"^(sg13_lv_[np]mos|rppd|rhigh|rsil|cap_cmim)$")
NODES = ("OUTP", "OUTN")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "npath_gm.limits.toml"


class OpError(Exception):
    pass


def transistor_lines(netlist_text):
    """Every sg13_lv transistor line: name, model, the four terminals, the parameters as text and the line."""
    found = []
    for match in MOS_LINE.finditer(netlist_text):
        name, drain, gate, source, body, model, rest = match.groups()
        params = dict(word.lower().split("=", 1) for word in rest.split() if "=" in word)
        found.append({"name": name, "model": model, "drain": drain, "gate": gate, "source": source,
                      "body": body, "params": params, "line": match.group(0).strip()})
    mentions = [line for line in netlist_text.splitlines()
                if re.search(r"\bsg13_lv_[np]mos\b", line) and not line.lstrip().startswith("*")]
    if len(mentions) != len(found):
        unread = [line for line in mentions if not MOS_LINE.match(line)]
        raise OpError(f"cannot read the transistor line {unread[0].strip()!r}")
    if not found:
        raise OpError("no sg13_lv transistor found in the netlist")
    return found


def transistors(netlist_text):
    """(name, model, drain, source) of every sg13_lv transistor."""
    return [(line["name"], line["model"], line["drain"], line["source"]) for line in transistor_lines(netlist_text)]


def transistor_nets(netlist_text):
    """Every net on a terminal of an sg13_lv transistor."""
    return {line[terminal] for line in transistor_lines(netlist_text)
            for terminal in ("drain", "gate", "source", "body")}


def check_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.M | re.I)
    if not match:
        raise OpError(f"no .subckt {cell} in the netlist")
    ports = tuple(word.upper() for word in match.group(1).split() if "=" not in word)
    if ports != PORTS:
        raise OpError(f"{cell} has ports {' '.join(ports)}, the deck expects {' '.join(PORTS)}")


def corners(limits_path=LIMITS):
    try:
        data = tomllib.loads(Path(limits_path).read_text())
        table = {corner["name"]: corner for corner in data["corner"]}
    except OSError as error:
        raise OpError(f"cannot read {limits_path} ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise OpError(f"{limits_path}: no corner table ({error})") from None
    if not table:
        raise OpError(f"{limits_path}: no corner table")
    return table


def probe(node):
    """The ngspice vector of a node of the cell, None for ground."""
    net = "0" if node == "0" else dict(zip(PORTS, NETS)).get(node.upper())
    if net == "0":
        return None
    if net:
        return f"v({net})"
    return f"v(xdut.{node.lower()})"


def instance(name, model):
    return f"@n.xdut.x{name.lower()}.n{model}"


def deck(netlist_path, cell, corner, devices, header=None, commands=()):
    """The operating point with every LO low and the inputs at 0 V.

    header replaces the corner's model lines (a sign-off run gives its own),
    and commands run after the prints."""
    header = spice.corner_header(corner) if header is None else header
    prints = []
    for name, model, drain, source in devices:
        vectors = [probe(node) for node in (drain, source) if probe(node)]
        vectors += [f"{instance(name, model)}[{key}]" for key in ("vdss", "ids")]
        prints.append("print " + " ".join(vectors))
    nodes = " ".join(probe(node) for node in NODES)
    return f"""* operating point of {cell} at {corner['name']}
{header}.include {Path(netlist_path).resolve()}
xdut {' '.join(NETS)} {cell}
vdd vdd 0 {{vdd}}
vinp inp 0 0
vinn inn 0 0
vlo0 lo0 0 0
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
.control
op
print {nodes} i(vdd)
{chr(10).join(prints + list(commands))}
.endc
.end
"""


def internal_nets(netlist_text, cell):
    """The nets of the cell's instances that are not its ports, in order of first use."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.I | re.S)
    if not match:
        raise OpError(f"no .subckt {cell} ... .ends in the netlist")
    ports = {word.upper() for word in match.group(1).split()}
    nets = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((index for index, word in enumerate(words) if MODEL_WORD.match(word)), None)
        if model is None:
            raise OpError(f"cannot read the instance line {line.strip()!r}")
        for net in words[1:model]:
            if net.upper() not in ports and net not in nets:
                nets.append(net)
    if not nets:
        raise OpError(f"{cell} has no internal net")
    return nets


def seed_deck(netlist_path, cell, corner, nets):
    prints = "\n".join(f"print v(xdut.{net})" for net in nets)
    return bench_state_deck(netlist_path, cell, corner, f"twotone bench's first Newton guess for {cell}", prints)


def bench_state_deck(netlist_path, cell, corner, title, prints):
    """An operating point of the cell in the twotone bench's DC state (LO0 at VDD, the others low)."""
    return f"""* {title} at {corner['name']}
{spice.corner_header(corner)}.include {Path(netlist_path).resolve()}
xdut {' '.join(NETS)} {cell}
vdd vdd 0 {{vdd}}
vinp inp 0 0
vinn inn 0 0
vlo0 lo0 0 {{vdd}}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
.control
op
{prints}
.endc
.end
"""


def read_cell(netlist_path, cell):
    try:
        netlist_text = Path(netlist_path).read_text()
    except OSError as error:
        raise OpError(f"cannot read {netlist_path} ({error.strerror})") from None
    check_ports(netlist_text, cell)
    return netlist_text


def simulate(make_deck, corner, timeout):
    """ngspice's output of the deck that make_deck() writes, run in a scratch folder."""
    try:
        text = make_deck()
        with tempfile.TemporaryDirectory(prefix="kranpath-op-") as folder:
            return spice.run(text, folder, "op.sp", timeout)
    except spice.SpiceError as error:
        raise OpError(f"{corner['name']}: {error}") from None


def seed(netlist_path, corner, cell="npath_gm", timeout=300):
    """Voltage of every internal net in the twotone bench's DC state (LO0 at VDD, the others low)."""
    nets = internal_nets(read_cell(netlist_path, cell), cell)
    output = simulate(lambda: seed_deck(netlist_path, cell, corner, nets), corner, timeout)
    values = {name.lower(): text for name, text in VALUE_LINE.findall(output)}
    voltages = {}
    for net in nets:
        text = values.get(f"v(xdut.{net.lower()})")
        if text is None:
            raise OpError(f"{corner['name']}: no voltage of {net} in the ngspice output")
        try:
            voltage = float(text)
        except ValueError:
            raise OpError(f"{corner['name']}: cannot read {text!r} as the voltage of {net}") from None
        if not math.isfinite(voltage) or not -0.5 <= voltage <= corner["vdd"] + 0.5:
            raise OpError(f"{corner['name']}: {net} at {text} V lies outside the supply")
        voltages[net] = voltage
    return voltages


def guesses(schematic, table, cell="npath_gm"):
    """First Newton guesses of the twotone bench, one for each set of corners that its deck can tell apart.

    The deck sees the supply and the res section's sheet resistance, not the
    temperature or the MOS section, so corners that share both (ss_hot and
    ss_cold) get the mean of their operating points. The typical corner's
    guess comes last; the deck takes it for any corner it does not know.
    Only nets on a transistor terminal get a guess: KLU cannot add the
    diagonal that a nodeset needs on a net that joins only the kit's
    resistors (sb2 of the schematic)."""
    if TYPICAL not in table:
        raise OpError(f"no corner named {TYPICAL} in the corner table")
    terminals = transistor_nets(read_cell(schematic, cell))
    groups = {}
    for name, corner in table.items():
        try:
            sheet = spice.sheet_resistance(corner["res"])
        except spice.SpiceError as error:
            raise OpError(f"{name}: {error}") from None
        groups.setdefault((round(corner["vdd"], 6), sheet), []).append(name)
    typical_key = next(key for key, names in groups.items() if TYPICAL in names)
    result = []
    for key in sorted(groups, key=lambda key: (key == typical_key, key)):
        names = sorted(groups[key])
        points = [seed(schematic, table[name], cell) for name in names]
        mean = {net: sum(point[net] for point in points) / len(points) for net in points[0] if net in terminals}
        result.append({"corners": names, "vdd": key[0], "rsh_rppd": key[1], "nodeset_v": mean})
    return result


def seed_record(rec, folder, limits_path=LIMITS):
    """Write the record's schematic into folder and put the bench's first guesses into the record.

    The guesses come from the netlist of pre-layout runs, which carries the
    layout's wiring of R_B and so the current of the extracted block."""
    schematic = Path(folder) / f"{rec['cell']}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist.schematic(rec))
    simulated = Path(folder) / f"{rec['cell']}_wiring.spice"
    simulated.write_text(netlist.schematic(rec, wiring=True))
    rec["bench"]["guesses"] = guesses(simulated, corners(limits_path), rec["cell"])
    return schematic


def run(netlist_path, corner, cell="npath_gm", timeout=300):
    devices = transistors(read_cell(netlist_path, cell))
    output = simulate(lambda: deck(netlist_path, cell, corner, devices), corner, timeout)
    return parse(output, devices, corner)


def printed(output, corner):
    """The values that ngspice printed, looked up by name; a missing or non-finite one fails."""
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
    return value


def parse(output, devices, corner):
    value = printed(output, corner)

    def voltage(node):
        return value(probe(node)) if probe(node) else 0.0

    point = {"corner": corner["name"], "vdd": corner["vdd"], "idd": -value("i(vdd)")}
    for node in NODES:
        point[node] = voltage(node)

    # PSP reports vds, vdss and ids in the device's own forward frame: all
    # positive for either polarity, and a device with drain and source swapped
    # reads the same. V_DS is therefore taken from the node voltages.
    point["devices"] = {}
    for name, model, drain, source in devices:
        point["devices"][name] = {
            "model": model,
            "vds": voltage(drain) - voltage(source),
            "vdsat": abs(value(f"{instance(name, model)}[vdss]")),
            "ids": abs(value(f"{instance(name, model)}[ids]")),
        }
    return point


def exemption(name):
    if SWITCH.match(name):
        return SWITCH_REASON
    return EXEMPT.get(name)


def margin(data):
    """V_DS above V_Dsat, counted in the direction the device conducts."""
    if data["model"] == "sg13_lv_nmos":
        return data["vds"] - data["vdsat"]
    if data["model"] == "sg13_lv_pmos":
        return -data["vds"] - data["vdsat"]
    raise OpError(f"no margin rule for {data['model']}")


def margins(point):
    """Margin of every transistor meant to be saturated, smallest first."""
    rows = [(margin(data), name) for name, data in point["devices"].items() if not exemption(name)]
    if not rows:
        raise OpError("no transistor left to judge")
    return sorted(rows)


def margin_failures(point, limit=MARGIN_MIN_V):
    return [(name, value) for value, name in margins(point) if value < limit]


def reference_current(point):
    if REFERENCE_DEVICE not in point["devices"]:
        raise OpError(f"no {REFERENCE_DEVICE} at {point['corner']}")
    return point["devices"][REFERENCE_DEVICE]["ids"]


def reference_failures(points, typical=TYPICAL, spread=REFERENCE_SPREAD):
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
    for value, name in margins(point):
        data = point["devices"][name]
        lines.append(f"  {name:6s} V_DS {data['vds']:+.3f}  V_Dsat {data['vdsat']:.3f}  margin {value * 1e3:6.1f} mV")
    for name in point["devices"]:
        if exemption(name):
            lines.append(f"  {name:6s} not judged: {exemption(name)}")
    return "\n".join(lines)


def schematic(band_path, folder):
    """Size a band file and render its pre-layout netlist, with the layout's wiring, into folder; returns its path and cell."""
    from . import sizing  # sizing reads this module's margins
    design, limits, table = sizing.load_inputs(band_path)
    result = sizing.size(design, limits, table, folder, log=lambda line: None)
    rec = netlist.record(design, str(band_path), sizing=result)
    path = Path(folder) / f"{rec['cell']}.spice"
    path.write_text(netlist.schematic(rec, wiring=True))
    return path, rec["cell"]


def check(netlist_path, names, table, cell="npath_gm"):
    """Run the corners, print each point and every failure; returns the exit status."""
    status = 0
    points = {}
    for name in names:
        points[name] = run(netlist_path, table[name], cell)
        print(report(points[name]))
        for device, value in margin_failures(points[name]):
            print(f"  FAIL {device}: margin {value * 1e3:.1f} mV under {MARGIN_MIN_V * 1e3:.0f} mV")
            status = 1
    failures = reference_failures(points)
    nominal = reference_current(points[TYPICAL])
    ratios = ", ".join(f"{name} {reference_current(point) / nominal:.3f}" for name, point in points.items())
    print(f"reference against {TYPICAL}: {ratios}")
    for name, ratio in failures:
        print(f"FAIL reference at {name}: {ratio:.3f} of {TYPICAL}, outside {REFERENCE_SPREAD:.0%}")
        status = 1
    return status


def main(argv=None):
    from . import sizing  # sizing reads this module's margins
    parser = argparse.ArgumentParser(prog="kranpath.opcheck", description=__doc__)
    parser.add_argument("design", help="band file (.toml) or schematic netlist")
    parser.add_argument("--corner", action="append",
                        help=f"corner name, repeatable (default: all); {TYPICAL} always runs for the reference")
    args = parser.parse_args(argv)

    try:
        table = corners()
        requested = args.corner or list(table)
        for name in requested:
            if name not in table:
                raise OpError(f"unknown corner {name}")
        names = [name for name in table if name == TYPICAL or name in requested]

        with tempfile.TemporaryDirectory(prefix="kranpath-opcheck-") as folder:
            if Path(args.design).suffix == ".toml":
                path, cell = schematic(args.design, folder)
            else:
                path, cell = args.design, "npath_gm"
            return check(path, names, table, cell)
    except (OpError, band.BandError, spice.SpiceError, sizing.SizingError) as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
