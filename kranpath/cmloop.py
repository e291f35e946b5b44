"""Common-mode loop bench of npath_gm: loop gain, unity-gain frequency, phase margin and the loop's operating point."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

CELL = "npath_gm"
GATE_NETS = ("gpp", "gpn")
BIAS_NET = "vbp"
BREAK_NET = "cmloop_break"
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")

# Steering device and tail of the loop, by the schematic nets of gate and channel
NMOS = "sg13_lv_nmos"
STEER = "MA1"
TAIL = "MAT"
LOOP_DEVICES = {STEER: ("cm", {"da", "tl"}), TAIL: ("n1", {"tl", "vss"})}
VALUE_LINE = re.compile(r"^(\S+) = (\S+)$", re.M)

# Bench
INPUT_OHMS = 50
LOAD_FARADS = 50e-15
STATES = {"banks_open": "0", "lo0_high": "{vdd}"}

# Sweep
START_HZ = 100
STOP_HZ = 1e10
POINTS_PER_DECADE = 50
COLUMNS = ("fwd_re", "fwd_im", "ret_re", "ret_im", "sense_re", "sense_im")


class LoopError(Exception):
    pass


def net_base(name):
    # Extraction names the pieces of net vbp as vbp__a_15224_1722t2 and so on
    return name.split("__")[0].lower()


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_span(lines, cell=CELL):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            if start is not None:
                raise LoopError(f".subckt {cell} appears twice in the netlist")
            start = index
        elif start is not None and end is None and words and words[0].lower() == ".ends":
            end = index
    if start is None:
        raise LoopError(f"no .subckt {cell} in the netlist")
    if end is None:
        raise LoopError(f".subckt {cell} has no .ends")
    return start, end


def resistor_terminals(line):
    """The two terminals of a resistor line, or None for any other line."""
    words = line.split()
    if not words:
        return None
    kind = words[0][0].lower()
    if kind == "r" and len(words) >= 4:
        return words[1], words[2]
    if kind == "x":
        model = [word for word in words[1:] if "=" not in word][-1:]
        if model and model[0].lower() in RESISTOR_MODELS and len(words) >= 4:
            return words[1], words[2]
    return None


def find_heads(lines, start, end):
    """(line index, terminal position, gate net, vbp piece) of each resistor from a bleed gate to vbp."""
    heads = []
    for index in range(start + 1, end):
        terminals = resistor_terminals(lines[index])
        if terminals is None:
            continue
        bases = [net_base(name) for name in terminals]
        for position, other in ((0, 1), (1, 0)):
            if bases[position] == BIAS_NET and bases[other] in GATE_NETS:
                heads.append((index, position + 1, bases[other], terminals[position]))
    if not heads:
        raise LoopError(f"no resistor from {' or '.join(GATE_NETS)} to {BIAS_NET} found, the loop cannot be broken")
    if len(heads) != 2 or sorted(head[2] for head in heads) != sorted(GATE_NETS):
        found = ", ".join(f"{lines[index].split()[0]} ({gate})" for index, _, gate, _ in heads)
        raise LoopError(f"expected one resistor from each of {' and '.join(GATE_NETS)} to {BIAS_NET}, found {found}")
    return heads


def break_loop(text, cell=CELL):
    """The netlist cut where vbp feeds the bleed gates, and the vbp piece the gpp head left.

    The vbp-side heads of RBPP and RBPN move onto BREAK_NET. That net and the
    vbp piece are added to the cell's ports, BREAK_NET first, so the bench can
    place its injection between them. The piece the gpn head left keeps only
    its wire.
    """
    lines = logical_lines(text)
    start, end = cell_span(lines, cell)
    if any(BREAK_NET in (word.lower() for word in line.split()) for line in lines[start:end]):
        raise LoopError(f"net {BREAK_NET} already exists in {cell}")

    heads = find_heads(lines, start, end)
    for index, position, _, _ in heads:
        words = lines[index].split()
        words[position] = BREAK_NET
        lines[index] = " ".join(words)
    returned = next(piece for _, _, gate, piece in heads if gate == GATE_NETS[0])

    # New ports go ahead of any subcircuit parameters
    words = lines[start].split()
    first = next((place for place, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    lines[start] = " ".join(words[:first] + [BREAK_NET, returned] + words[first:])
    return "\n".join(lines) + "\n", returned


def find_fingers(text, cell=CELL):
    """Instance names of the fingers of MA1 and MAT, found by the nets on their terminals.

    Extraction renumbers the devices and splits each into one instance per
    finger, and a finger may have drain and source swapped, so the channel
    nets are compared as a set. Dummies sit with every terminal on tl and
    match neither.
    """
    lines = logical_lines(text)
    start, end = cell_span(lines, cell)
    fingers = {name: [] for name in LOOP_DEVICES}
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x":
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.lower() != NMOS:
            continue
        drain, gate, source = (net_base(name) for name in words[1:4])
        for name, (gate_net, channel) in LOOP_DEVICES.items():
            if gate == gate_net and {drain, source} == channel:
                fingers[name].append(words[0])
    for name, (gate_net, channel) in LOOP_DEVICES.items():
        if not fingers[name]:
            raise LoopError(f"no finger of {name} found (an {NMOS} with gate {gate_net} "
                            f"between {' and '.join(sorted(channel))})")
    return fingers


def current_vector(finger, copy="xvolt"):
    return f"@n.{copy}.{finger.lower()}.n{NMOS}[ids]"


def op_prints(fingers):
    """ngspice lines that print the output levels and finger currents of the voltage-injection copy."""
    lines = ["op", "print v(outpv)", "print v(outnv)"]
    lines += [f"print {current_vector(finger)}" for name in LOOP_DEVICES for finger in fingers[name]]
    return lines


def printed_value(values, key):
    if key not in values:
        raise LoopError(f"{key} missing from the ngspice output")
    try:
        number = float(values[key])
    except ValueError:
        raise LoopError(f"cannot read {key} = {values[key]!r}") from None
    if not math.isfinite(number):
        raise LoopError(f"{key} = {values[key]} is not finite")
    return number


def operating_point(output, fingers):
    """Output common mode and the share of MAT's current in MA1, from the printed operating point."""
    values = {}
    for key, text in VALUE_LINE.findall(output):
        values.setdefault(key.lower(), text)
    common = (printed_value(values, "v(outpv)") + printed_value(values, "v(outnv)")) / 2

    # PSP gives ids in the finger's own forward frame, so a swapped finger reads positive as well
    current = {name: sum(abs(printed_value(values, current_vector(finger))) for finger in fingers[name])
               for name in LOOP_DEVICES}
    if not current[TAIL] > 0:
        raise LoopError(f"{TAIL} carries no current at the operating point")
    return {"cm_out_v": common, "cm_share": current[STEER] / current[TAIL]}


def copy_lines(name, suffix):
    nets = {port: f"{port}{suffix}" for port in ("inp", "inn", "outp", "outn", "fwd", "ret")}
    return [
        f"x{name} {nets['inp']} {nets['inn']} {nets['outp']} {nets['outn']} lo0 lo1 lo2 lo3 vdd 0 "
        f"{nets['fwd']} {nets['ret']} {CELL}",
        f"rinp{suffix} {nets['inp']} 0 {INPUT_OHMS}",
        f"rinn{suffix} {nets['inn']} 0 {INPUT_OHMS}",
        f"coutp{suffix} {nets['outp']} 0 {LOAD_FARADS:g}",
        f"coutn{suffix} {nets['outn']} 0 {LOAD_FARADS:g}",
    ]


def deck(state, header, netlist_name, fingers):
    # Middlebrook's double injection, which holds whatever the impedances on
    # either side of the cut. xvolt takes the series voltage and xcurr the
    # shunt current, so one .ac run gives both. Both injections are 0 V and
    # 0 A at DC, so the op of xvolt is the block's own.
    lo0 = STATES[state]
    data = f"cmloop_{state}.dat"
    lines = [
        f"* cmloop bench of {CELL}: common-mode loop broken at the vbp heads of RBPP and RBPN, {state}",
        f".include {header}",
        f".include {netlist_name}",
        "",
        "vdd vdd 0 {vdd}",
        f"vlo0 lo0 0 {lo0}",
        "vlo1 lo1 0 0",
        "vlo2 lo2 0 0",
        "vlo3 lo3 0 0",
        "",
        "* voltage injection",
    ]
    lines += copy_lines("volt", "v") + ["vinj fwdv retv dc 0 ac 1"]
    lines += ["", "* current injection, vsense carries the part that enters the vbp side"]
    lines += copy_lines("curr", "c") + ["vsense fwdc retc dc 0", "iinj 0 fwdc dc 0 ac 1"]
    lines += [
        "",
        ".control",
        *op_prints(fingers),
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let fwd_re = real(v(fwdv))",
        "let fwd_im = imag(v(fwdv))",
        "let ret_re = real(v(retv))",
        "let ret_im = imag(v(retv))",
        "let sense_re = real(i(vsense))",
        "let sense_im = imag(i(vsense))",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {data} {' '.join(COLUMNS)}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_response(path):
    """Frequency and the complex columns of a wrdata file."""
    try:
        record = measure.read_record(path, COLUMNS, scale="frequency")
    except measure.MeasureError as error:
        raise LoopError(str(error)) from None
    frequency = record["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequencies are not positive and increasing")
    return frequency, {
        "fwd": record["fwd_re"] + 1j * record["fwd_im"],
        "ret": record["ret_re"] + 1j * record["ret_im"],
        "sense": record["sense_re"] + 1j * record["sense_im"],
    }


def loop_gain(response):
    """Loop gain from the two injections, positive at DC for negative feedback.

    Voltage run: v(fwd) - v(ret) = 1, Tv = -v(ret)/v(fwd).
    Current run: 1 A into the cut, i(vsense) of it enters the vbp side and the
    rest the gate side, Ti = i(vsense) / (1 - i(vsense)).
    Middlebrook: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    fwd, ret, sense = response["fwd"], response["ret"], response["sense"]
    if np.any(fwd == 0) or np.any(sense == 1):
        raise LoopError("an injection reached only one side of the cut, the loop is not broken where expected")
    voltage_ratio = -ret / fwd
    current_ratio = sense / (1 - sense)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("the two injections cancel, no loop gain can be formed")
    return (voltage_ratio * current_ratio - 1) / denominator


def figures(frequency, gain):
    """Loop gain at the lowest frequency (dB), unity-gain frequency (MHz) and phase margin (deg)."""
    if gain[0].real <= 0:
        raise LoopError(
            f"loop gain at {frequency[0]:g} Hz is {gain[0].real:.4g}{gain[0].imag:+.4g}j, "
            "not positive: the loop feeds back positively"
        )
    magnitude = np.log10(np.abs(gain))
    above = magnitude >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise LoopError(
            f"no unity-gain crossing from {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"the loop gain runs from {20 * magnitude[0]:.2f} to {20 * magnitude[-1]:.2f} dB"
        )
    if crossings.size > 1:
        where = ", ".join(f"{frequency[index] / 1e6:.4g} MHz" for index in crossings)
        raise LoopError(f"{crossings.size} unity-gain crossings (near {where}), the phase margin is not defined")

    # Interpolate log|T| and phase against log f
    index = int(crossings[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {
        "cm_loop_db": 20 * math.log10(abs(gain[0])),
        "cm_ugf_mhz": 10**log_f / 1e6,
        "cm_pm_deg": 180 + crossing_phase,
    }


def worst(results):
    """The state whose phase margin is smallest, and its figures."""
    if not results:
        raise LoopError("no LO state was simulated")
    state = min(results, key=lambda name: results[name]["cm_pm_deg"])
    return state, results[state]


def required(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set, run this bench through signoff")
    return value


def run(netlist_path, header_path, folder):
    netlist_path, header_path, folder = Path(netlist_path), Path(header_path), Path(folder)
    for path in (netlist_path, header_path):
        if not path.is_file():
            raise LoopError(f"{path}: file not found")
    folder.mkdir(parents=True, exist_ok=True)

    text, returned = break_loop(netlist_path.read_text())
    fingers = find_fingers(text)
    netlist_name = f"cmloop_{CELL}.spice"
    (folder / netlist_name).write_text(text)
    print(f"loop broken at the vbp heads, injection between {BREAK_NET} and {returned}")
    for name, found in fingers.items():
        print(f"{name}: {len(found)} finger{'' if len(found) == 1 else 's'} ({', '.join(found)})")

    # Both states run before any failure is raised, so the log shows both
    results, failures = {}, []
    for state in STATES:
        try:
            output = spice.run(deck(state, header_path.resolve(), netlist_name, fingers), folder,
                               name=f"cmloop_{state}.sp")
            point = operating_point(output, fingers)
            print(f"{state}: output common mode {point['cm_out_v']:.4f} V, "
                  f"{STEER} carries {point['cm_share']:.4f} of the current of {TAIL}")
            frequency, response = read_response(folder / f"cmloop_{state}.dat")
            results[state] = {**figures(frequency, loop_gain(response)), **point}
        except (LoopError, spice.SpiceError) as error:
            failures.append(f"{state}: {error}")
            print(failures[-1])
            continue
        result = results[state]
        print(f"{state}: loop gain {result['cm_loop_db']:.2f} dB, unity gain at {result['cm_ugf_mhz']:.3f} MHz, "
              f"phase margin {result['cm_pm_deg']:.2f} deg")
    if failures:
        raise LoopError("; ".join(failures))
    return worst(results)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m kranpath.cmloop (reads SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        state, result = run(required("SIGNOFF_NETLIST"), required("SIGNOFF_HEADER"), required("SIGNOFF_DIR"))
    except (LoopError, spice.SpiceError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1

    print(f"worst state: {state}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
