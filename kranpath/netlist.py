"""Sizing record, schematic and bench decks rendered from a band file."""

import json
import math
from pathlib import Path

import jinja2

from . import band

TEMPLATES = Path(__file__).parent / "templates"

# Grid the post step resamples the twotone record onto
STEP = 10e-12

# Twotone solver set-up: step cap and options (doc/starting_point.md gives
# the measurements that chose them). The cap is 1/66.67 of the LO period,
# 10 ps at 1.5 GHz, and never above 15 ps. The start-up bench's operating
# point must find the dead state if there is one, so it gets no first guess
# and keeps the default sparse solver, which needs none.
STEPS_PER_PERIOD = 66.67
STEP_CAP_MAX = "15p"
TMAX = f"min({STEP_CAP_MAX}, 1/({STEPS_PER_PERIOD:g}*flo))"
OPTIONS = "klu abstol=1e-9 pivrel=0.1"
STARTUP_OPTIONS = "sparse"

# LO: 10 to 90% edge as a fraction of the period, and the level (fraction
# of VDD) that a phase has fallen to when the next starts to rise
LO_EDGE = 1 / 40
LO_GAP_LEVEL = 0.25

# Start-up bench: time simulated after the ramp, the band around the
# operating-point current, and how long the current must stay in it
STARTUP_HOLD = 10e-6
STARTUP_TOLERANCE = 0.1
STARTUP_SETTLED = 2e-6

# The bench compares the current with the deck's own operating point, which
# can itself be the dead state. Both must lie above this fraction of the
# designed supply current.
STARTUP_FLOOR = 0.5


# Bank envelope: N R_D C_path, the architecture's "about 4 R_D C_B", from the
# typical sheet values of the kit (rsh_rppd of res_typ in cornerRES.lib,
# cap_carea of cap_typ in cornerCAP.lib). It bounds the real time constant
# from above, since the stage's output resistance shunts R_D.
PATHS = 4
RPPD_SHEET = 260.0        # ohm per square
CMIM_DENSITY = 1.5e-3     # F/m2, 1.5 fF/um2


def bank_tau(devices):
    """The bank's envelope time constant bound in s: N R_D (2 C_F + C_G) per side."""
    rd, cf, cg = devices["RD"], devices["CF"], devices["CG"]
    resistance = RPPD_SHEET * rd["l"] / rd["w"]
    # differential: the floating C_F is 2 C_F to the virtual ground of each side
    capacitance = CMIM_DENSITY * (2 * cf["w"] * cf["l"] + cg["w"] * cg["l"])
    return PATHS * resistance * capacitance


def whole_ns(value):
    """Rounded up to a whole ns."""
    return math.ceil(value * 1e9 - 1e-6) * 1e-9


def spice_number(value):
    return f"{value:.6g}"


def offset(value):
    """A frequency offset with its sign, e.g. '+2.5e+06'."""
    return f"{value:+.6g}"


def micro(value):
    """A length in m as a SPICE number in um, e.g. 2.4e-4 -> '240u'."""
    return f"{value * 1e6:.6g}u"


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
    )
    env.filters["um"] = micro
    return env


def add_tiles(devices):
    """A cmim keeps w and l of the whole and gets the tiles it is drawn as."""
    for size in devices.values():
        if size["kind"] == "cmim":
            columns, rows, size["tile_w"], size["tile_l"] = band.cmim_tiles(size["w"], size["l"])
            size["tiles"] = [columns, rows]
    return devices


# Supply current of the topology's reference at tt, which the extracted block
# draws; the start-up bench's floor when no sizing has run
REFERENCE_IDD = 3.57e-3


def record(design, source, sizing=None):
    """The sizing record: every device size, the bench timing and where they came from.

    Without a sizing result the record holds the band file's devices (the
    topology's cells with its overrides), as a study of those sizes."""
    devices = add_tiles({name: dict(size) for name, size in (sizing["devices"] if sizing else
                                                             design["devices"]).items()})
    bench = design["bench"]
    tau = bank_tau(devices)
    if sizing:
        summary = {key: value for key, value in sizing.items() if key != "devices"}
        idd_design = sizing["idd_design_a"]
    else:
        summary = {"flow": "none: the topology's cells with the band file's overrides, "
                           f"{', '.join(design['overrides']) or 'none'}"}
        idd_design = REFERENCE_IDD

    return {
        "cell": design["band"]["cell"],
        "band": design["name"],
        "source": source,
        "sizing": summary,
        "flo_points_hz": design["band"]["flo_points"],
        "blocker_offset_hz": design["band"]["blocker_offset"],
        "load_cap_f": design["band"]["load_cap"],
        "idd_design_a": idd_design,
        "bench": {
            "bank_tau_s": tau,
            "settle_tau": bench["settle"],
            "lookback_tau": bench["lookback"],
            "settle_s": whole_ns(bench["settle"] * tau),
            "window_s": bench["window"],
            "lookback_s": whole_ns(bench["lookback"] * tau),
            "tone_offsets_hz": bench["tone_offsets"],
            "step_s": STEP,
        },
        "wiring": {"rb_ohm": design["wiring"]["rb"], "bleed_vdd_ohm": design["wiring"]["bleed_vdd"]},
        "devices": devices,
    }


def schematic(rec, wiring=False):
    """The LVS netlist, or with wiring the netlist of pre-layout runs, which adds the layout's known wiring."""
    return environment().get_template("npath_gm.spice.j2").render(
        cell=rec["cell"], source=rec["source"], dev=rec["devices"], wiring=rec["wiring"] if wiring else None)


def lo_timing(edge=LO_EDGE, gap_level=LO_GAP_LEVEL):
    """Raised-cosine 25% phases as fractions of the LO period.

    rise: one edge, 0 to 1; flat: the top; shift: per phase, puts its centre
    at k/4; high and gap: the time above VDD/2 and the gap between 50%
    crossings of adjacent phases."""
    if not 0 < edge < 0.1 or not 0 < gap_level < 0.5:
        raise ValueError(f"LO edge {edge} or gap level {gap_level} out of range")
    # 10 to 90% of 0.5 - 0.5 cos(pi x) spans 0.5903 of x
    rise = edge / ((math.acos(-0.8) - math.acos(0.8)) / math.pi)
    # the falling edge reaches gap_level after this fraction of it
    fall_to_gap = math.acos(2 * gap_level - 1) / math.pi
    flat = 0.25 - rise - fall_to_gap * rise
    if flat <= 0:
        raise ValueError(f"LO edge {edge} and gap level {gap_level} leave no flat top in a quarter period")
    centre = rise + flat / 2
    return {
        "edge": edge,
        "gap_level": gap_level,
        "rise": rise,
        "flat": flat,
        "shift": [(centre - k / 4) % 1 for k in range(4)],
        "high": rise + flat,
        "gap": 0.25 - rise - flat,
    }


def lo_deck(lo):
    return {
        "edge_fraction": spice_number(lo["edge"]),
        "gap_level": spice_number(lo["gap_level"]),
        "rise_fraction": f'{lo["rise"]:.9g}',
        "flat_fraction": f'{lo["flat"]:.9g}',
        "shift": [f"{value:.9g}" for value in lo["shift"]],
    }


def twotone(rec, tmax=TMAX, options=OPTIONS, settle_scale=1):
    bench = rec["bench"]
    tstop = settle_scale * bench["settle_s"] + bench["window_s"] + bench["lookback_s"]
    return environment().get_template("twotone.sp.j2").render(
        cell=rec["cell"],
        source=rec["source"],
        tones=[offset(value) for value in bench["tone_offsets_hz"]],
        blocker=offset(rec["blocker_offset_hz"]),
        blocker_mhz=f'{rec["blocker_offset_hz"] / 1e6:g}',
        load_cap=spice_number(rec["load_cap_f"]),
        tstop=spice_number(tstop),
        window=spice_number(bench["window_s"]),
        lookback=spice_number(bench["lookback_s"]),
        step=spice_number(bench["step_s"]),
        lo=lo_deck(lo_timing()),
        tmax=tmax,
        options=options,
        guesses=[{"corners": ", ".join(guess["corners"]), "vdd": f'{guess["vdd"]:g}',
                  "rsh_rppd": f'{guess["rsh_rppd"]:g}',
                  "nodeset": [(net, f"{value:.4f}") for net, value in sorted(guess["nodeset_v"].items())]}
                 for guess in bench.get("guesses", [])],
        settle_tau=f'{settle_scale * bench["settle_tau"]:g}',
        lookback_tau=f'{bench["lookback_tau"]:g}',
    )


def write_json(rec, path):
    Path(path).write_text(json.dumps(rec, indent=2, sort_keys=True) + "\n")


def startup(rec):
    return environment().get_template("startup.sp.j2").render(
        cell=rec["cell"],
        source=rec["source"],
        load_cap=spice_number(rec["load_cap_f"]),
        hold=spice_number(STARTUP_HOLD),
        tolerance=spice_number(STARTUP_TOLERANCE),
        settled=spice_number(STARTUP_SETTLED),
        floor=spice_number(STARTUP_FLOOR * rec["idd_design_a"]),
        options=STARTUP_OPTIONS,
    )
