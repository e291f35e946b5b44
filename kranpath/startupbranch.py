"""Start-up branch study: the startup bench with a test resistor in a copy of the cell, outside CI."""

import argparse
import json
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, netlist, opcheck, parasitics, spice

RAMPS = (1e-8, 1e-5)

# Nets of the reference and its start-up branch in the cell template
PULLED_NET = "p1"
START_NET = "st"
OPEN_NODE = "ms1_drain_open"

# At most two ngspice runs at a time, the machine is shared
MAX_JOBS = 2

TEST_PREFIX = "RTEST"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    slug: str
    label: str
    net: str = ""
    other: str = ""
    ohms: float = 0.0
    ms1_removed: bool = False

    @property
    def resistor(self):
        return bool(self.net)


# Each test resistor makes the reference's zero-current state stable, which
# the kit's models never give it, so only then can the branch be seen at work
CASES = (
    Case("plain", "no test resistor"),
    Case("p1_vdd", "61.4 kohm p1 to VDD", "p1", "VDD", 61.4e3),
    Case("p1_vdd_no_ms1", "61.4 kohm p1 to VDD, MS1 removed", "p1", "VDD", 61.4e3, ms1_removed=True),
    Case("n1_vss", "52.7 kohm n1 to VSS", "n1", "VSS", 52.7e3),
)


@dataclass
class Row:
    case: Case
    corner: str
    tramp: float
    iop: float = None
    end: float = None
    floor: float = None
    start_us: float = None
    failure: str = ""
    error: str = ""
    complete: bool = False


# Netlist copies

@dataclass
class Line:
    first: int
    last: int
    tokens: list


class Cell:
    """The lines of one subcircuit in a SPICE file, continuations joined."""

    def __init__(self, text, cell):
        self.lines = text.splitlines()
        self.cell = cell
        self.start = self.end = None
        self.ports = []
        self.body = []
        for number, line in enumerate(self.lines):
            tokens = line.split()
            if not tokens:
                continue
            keyword = tokens[0].lower()
            if self.start is None:
                if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                    self.start = number
                    self.ports = tokens[2:]
                continue
            if keyword == ".ends":
                self.end = number
                break
            if keyword == ".subckt":
                raise StudyError(f"line {number + 1}: a .subckt inside {cell}")
            if keyword.startswith("+"):
                if not self.body or self.body[-1].last != number - 1:
                    raise StudyError(f"line {number + 1}: a continuation without a line before it")
                self.body[-1].last = number
                self.body[-1].tokens += line.strip()[1:].split()
                continue
            if keyword.startswith("*") or keyword.startswith("."):
                continue
            self.body.append(Line(number, number, tokens))
        if self.start is None:
            raise StudyError(f"no .subckt {cell}")
        if self.end is None:
            raise StudyError(f"the .subckt of {cell} has no .ends")
        self.added = []

    @staticmethod
    def nodes(tokens):
        positional = []
        for token in tokens:
            if "=" in token or token.startswith(";") or token.startswith("$"):
                break
            positional.append(token)
        kind = tokens[0][0].lower()
        if kind == "x":
            return positional[1:-1]
        if kind == "m":
            return positional[1:5]
        if kind in "rclvid":
            return positional[1:3]
        raise StudyError(f"cannot read the element {' '.join(tokens)[:60]!r}")

    def node(self, net):
        """The node of that name as the netlist spells it; ngspice ignores case."""
        known = {node.lower(): node for node in self.ports}
        for line in self.body:
            for node in self.nodes(line.tokens):
                known.setdefault(node.lower(), node)
        if net.lower() not in known:
            raise StudyError(f"{self.cell} has no net {net}")
        return known[net.lower()]

    def names(self):
        return {line.tokens[0].lower() for line in self.body}

    def replace(self, line, tokens):
        self.lines[line.first] = " ".join(tokens)
        for number in range(line.first + 1, line.last + 1):
            self.lines[number] = None

    def text(self):
        out = []
        for number, line in enumerate(self.lines):
            if number == self.end:
                out.extend(self.added)
            if line is not None:
                out.append(line)
        return "\n".join(out) + "\n"


def resistor_name(net, other):
    return f"{TEST_PREFIX}_{net}_{other}".upper()


def with_resistor(text, cell, net, other, ohms):
    """A copy of the netlist with a test resistor from net to other inside the cell."""
    copy = Cell(text, cell)
    first, second = copy.node(net), copy.node(other)
    name = resistor_name(net, other)
    if name.lower() in copy.names():
        raise StudyError(f"{cell} already holds an element {name}")
    copy.added += [f"* test element of kranpath.startupbranch, not part of {cell}",
                   f"{name} {first} {second} {netlist.spice_number(ohms)}"]
    return copy.text()


def without_ms1(text, cell, fingers):
    """A copy with MS1's drain cut from p1: every MOS with its gate on st and a channel end on p1."""
    copy = Cell(text, cell)
    cut = 0
    for line in copy.body:
        tokens = line.tokens
        if tokens[0][0].lower() != "x":
            continue
        models = [token for token in tokens if token in parasitics.MOS]
        if not models:
            continue
        nodes = Cell.nodes(tokens)
        if len(nodes) != 4:
            raise StudyError(f"line {line.first + 1}: {tokens[0]} has {len(nodes)} nodes, a MOS takes 4")
        drain, gate, source, _ = nodes
        if parasitics.net_of(gate).lower() != START_NET:
            continue
        ends = [index for index, node in ((1, drain), (3, source)) if parasitics.net_of(node).lower() == PULLED_NET]
        if len(ends) != 1:
            continue
        changed = list(tokens)
        changed[ends[0]] = OPEN_NODE
        copy.replace(line, changed)
        count = 1
        for token in tokens:
            if token.lower().startswith("ng="):
                try:
                    count = int(token.split("=", 1)[1])
                except ValueError:
                    raise StudyError(f"line {line.first + 1}: cannot read {token}") from None
        cut += count
    if cut != fingers:
        raise StudyError(f"{cell}: found {cut} fingers with the gate on {START_NET} and a channel end on "
                         f"{PULLED_NET}, the record's MS1 has {fingers}")
    return copy.text()


def case_netlist(text, cell, case, fingers):
    if case.resistor:
        text = with_resistor(text, cell, case.net, case.other, case.ohms)
    if case.ms1_removed:
        text = without_ms1(text, cell, fingers)
    return text


# Runs

def deck(rec, corner, tramp, netlist_path):
    """The startup deck with the header that sign-off would put after its title line."""
    text = netlist.startup(rec)
    title, body = text.split("\n", 1)
    header = spice.corner_header(corner) + f".param tramp={tramp:g}\n.include {netlist_path}\n"
    return f"{title}\n{header}{body}"


def read_run(row, folder):
    """Fill the row from a finished run folder: the currents, then the post step."""
    try:
        row.iop = measure.parse_plan(folder / "startup.plan", ("iop",))["iop"]
    except measure.MeasureError:
        row.iop = None
    try:
        plan = measure.parse_plan(folder / "startup.plan", ("tstop", "floor"))
        row.floor = plan["floor"]
        record = measure.read_record(folder / "startup.dat", ("idd",))
        row.end = float(record["idd"][-1])
        row.complete = record["time"][-1] >= plan["tstop"] * (1 - 1e-6)
    except measure.MeasureError:
        pass
    try:
        row.start_us = measure.startup(folder)["start_us"]
    except measure.MeasureError as failure:
        row.failure = str(failure).removeprefix("start_us: ")
    return row


def run_one(rec, corner, row, netlist_path, folder, timeout):
    # an earlier run's files must not stand in for this one
    for name in ("startup.plan", "startup.dat"):
        (folder / name).unlink(missing_ok=True)
    try:
        spice.run(deck(rec, corner, row.tramp, netlist_path.resolve()), folder, name="startup.sp", timeout=timeout)
    except spice.SpiceError as error:
        row.error = str(error)
        return row
    return read_run(row, folder)


def study(rec, text, corners, work, jobs=MAX_JOBS, timeout=600, cases=CASES, ramps=RAMPS):
    if not 1 <= jobs <= MAX_JOBS:
        raise StudyError(f"--jobs must lie between 1 and {MAX_JOBS}")
    cell = rec["cell"]
    fingers = rec["devices"]["MS1"]["fingers"]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    # Every copy is written before anything runs
    copies = {}
    for case in cases:
        copies[case.slug] = work / f"{case.slug}.spice"
        copies[case.slug].write_text(case_netlist(text, cell, case, fingers))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for case in cases:
            for name, corner in corners.items():
                for tramp in ramps:
                    row = Row(case, name, tramp)
                    folder = work / case.slug / f"{name}_{ramp_slug(tramp)}"
                    futures.append(pool.submit(run_one, rec, corner, row, copies[case.slug], folder, timeout))
        rows = [future.result() for future in futures]
    return rows


# Verdict

# A test resistor takes part of the reference's current, so a block that
# reaches its own operating point counts as started if that point lies above
# this fraction of the post step's floor (the dead state draws about 0.01 mA)
LIVE_SHARE = 0.5

# On the fast ramp p1 lags VDD far enough to turn the mirror on without MS1,
# so only the slow ramp must stay dead without it
SLOW_RAMP = 1e-6


def live(row):
    """The record is whole and ends at its own operating point, which is not the dead state."""
    return (not row.error and row.complete and None not in (row.iop, row.end, row.floor)
            and row.iop >= LIVE_SHARE * row.floor
            and abs(row.end - row.iop) <= netlist.STARTUP_TOLERANCE * row.iop)


def started(row):
    return not row.error and (row.start_us is not None or live(row))


def dead(row):
    """The post step failed on a whole record that ends under the floor."""
    return (not row.error and row.start_us is None and row.complete and row.end is not None
            and row.floor is not None and row.end < row.floor)


def expected(row):
    if row.case.ms1_removed:
        return dead(row) or (row.tramp < SLOW_RAMP and not row.error)
    return started(row)


def summary(rows):
    """One line per case, naming the runs that did not come out as expected, and whether all did."""
    lines = []
    for case in dict.fromkeys(row.case for row in rows):
        mine = [row for row in rows if row.case == case]
        if case.ms1_removed:
            line = f"{case.label}: stayed dead in {sum(dead(row) for row in mine)} of {len(mine)} runs"
            slow = [row for row in mine if row.tramp >= SLOW_RAMP]
            line += f" ({sum(dead(row) for row in slow)} of {len(slow)} on the slow ramp)"
            ends = [row.end for row in mine if dead(row)]
            if ends:
                line += f", ending at {max(ends) * 1e3:.3g} mA at most"
        else:
            line = f"{case.label}: started in {sum(started(row) for row in mine)} of {len(mine)} runs"
            below = sum(started(row) and row.start_us is None for row in mine)
            if below:
                line += f" ({below} at an operating point under the post step's floor)"
            times = [row.start_us for row in mine if started(row) and row.start_us is not None]
            if times:
                line += f", start_us {max(times):.2f} at most"
        others = [f"{row.corner} {ramp_text(row.tramp)}" for row in mine if not expected(row)]
        if others:
            line += f", not at {', '.join(others)}"
        errors = sum(bool(row.error) for row in mine)
        if errors:
            line += f" ({errors} without a result from ngspice)"
        lines.append(line)
    return lines, all(expected(row) for row in rows)


# Table

def ramp_text(tramp):
    if tramp < 1e-6:
        return f"{tramp * 1e9:g} ns"
    return f"{tramp * 1e6:g} us"


def ramp_slug(tramp):
    return ramp_text(tramp).replace(" ", "")


def milliamps(value):
    return "-" if value is None else f"{value * 1e3:.4g}"


def outcome(row):
    if row.error:
        return row.error
    if row.start_us is not None:
        return f"{row.start_us:.2f}"
    return f"failed: {row.failure}"


def table(rows):
    lines = ["| case | corner | ramp | I_DD at the operating point (mA) | I_DD at the end (mA) | start (us) or failure |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.case.label} | {row.corner} | {ramp_text(row.tramp)} | {milliamps(row.iop)} "
                     f"| {milliamps(row.end)} | {outcome(row)} |")
    return "\n".join(lines)


def markdown(rows, rec, netlist_label, record_path, command, label_text=None):
    floor = netlist.STARTUP_FLOOR * rec["idd_design_a"]
    lines, holds = summary(rows)
    out = [f"# Start-up branch of {rec['cell']}", "",
           "Generated by kranpath.startupbranch (`make startupbranch`); do not edit.", ""]
    if label_text:
        out += [label_text, ""]
    out += [
        "The bias reference starts through MS1, which pulls p1 down while st is high. MS2, a weak long PMOS, "
        "holds st high until MS3 pulls it low once n1 carries the reference's current. With the kit's models "
        "the reference has no stable zero-current state, so the startup bench alone cannot show the branch at "
        "work. Each case below inserts an ideal test resistor into a copy of the cell to make the zero state "
        "stable: 61.4 kohm from p1 to VDD holds the PMOS mirror off, and 52.7 kohm from n1 to VSS holds the "
        "NMOS side off, where MS3 takes its gate. The copy with the p1 resistor and MS1's drain cut shows "
        "whether the resistor holds the reference dead on its own. Only where it does is a start in the p1 "
        "case the branch's doing, because on a fast ramp p1 can lag VDD far enough to turn the mirror on "
        "without MS1.",
        "",
        "Every run is the startup bench (`netlist.startup` of the record) at one corner of the limits file, "
        "with VDD ramped from 0 V in 10 ns or 10 us and every node discharged, and its post step "
        f"(`kranpath.measure.startup`). A run starts when the supply current stays within "
        f"{netlist.STARTUP_TOLERANCE:.0%} of the "
        f"operating point, and the post step fails a run whose operating point or end current lies under "
        f"{floor * 1e3:.4g} mA, half the designed supply current. A test resistor takes part of the "
        "reference's current, so a run with MS1 also counts as started when its record ends within the same "
        f"{netlist.STARTUP_TOLERANCE:.0%} of an operating point above {LIVE_SHARE:g} of that floor. The copy "
        "without MS1 must stay dead on the 10 us ramp. On the 10 ns ramp it is shown but not judged.",
        "",
        f"Netlist `{netlist_label}`, record `{record_path}`, made with:",
        "",
        "```",
        command,
        "```",
        "",
        table(rows),
        "",
    ]
    out += [f"- {line}" for line in lines]
    out += ["", "Every case with MS1 started in every run, and the copy without MS1 stayed dead on every slow "
            "ramp." if holds else "Not every run came out as expected, see the runs named above."]
    return "\n".join(out) + "\n"


# Command line

def read_rec(path):
    try:
        rec = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"no record {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read the record {path} ({error})") from None
    try:
        netlist.startup(rec)
        fingers = rec["devices"]["MS1"]["fingers"]
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path} is not a sizing record ({error!r} missing or garbled)") from None
    if not isinstance(fingers, int) or fingers < 1:
        raise StudyError(f"{path}: MS1 has {fingers!r} fingers")
    return rec


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="kranpath.startupbranch", description=__doc__.strip())
    parser.add_argument("record", help="sizing record, such as build/npath_gm/sizing.json")
    parser.add_argument("work", help="run folder, one netlist copy per case and a subfolder per run")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--netlist", help="netlist of the cell, such as the extraction of a sign-off run")
    source.add_argument("--schematic", action="store_true", help="the record's schematic (netlist.schematic)")
    parser.add_argument("--limits", default=str(opcheck.LIMITS), help="limits file whose corners are run")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at a time, at most {MAX_JOBS}")
    parser.add_argument("--timeout", type=int, default=600, help="s per run")
    parser.add_argument("--markdown", type=Path, help="write the table and its notes here")
    parser.add_argument("--label", help="line written into the markdown, naming the run and commit")
    args = parser.parse_args(argv)

    try:
        rec = read_rec(args.record)
        corners = opcheck.corners(args.limits)
        if args.schematic:
            text = netlist.schematic(rec)
            netlist_label = f"netlist.schematic of {args.record}"
        else:
            try:
                text = Path(args.netlist).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise StudyError(f"cannot read {args.netlist} ({error})") from None
            netlist_label = args.netlist
        rows = study(rec, text, corners, args.work, jobs=args.jobs, timeout=args.timeout)
    except (StudyError, opcheck.OpError, spice.SpiceError) as error:
        print(f"startupbranch: {error}", file=sys.stderr)
        return 1

    command = shlex.join([".venv/bin/python", "-m", "kranpath.startupbranch", *argv])
    lines, holds = summary(rows)
    print(f"start-up branch of {rec['cell']} on {netlist_label}, record {args.record}")
    print(table(rows))
    for line in lines:
        print(line)
    if args.markdown:
        try:
            args.markdown.write_text(markdown(rows, rec, netlist_label, args.record, command, args.label))
        except OSError as error:
            print(f"startupbranch: cannot write {args.markdown} ({error})", file=sys.stderr)
            return 1
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
