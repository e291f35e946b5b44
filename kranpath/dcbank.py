"""Study of an architecture change: banks DC-coupled to a low output common mode, from the stage model.

The change takes the coupling capacitor and its separate bank node away:
the switches hang from the output itself, which then sits at a low common
mode (a PMOS-input stage with R_D and the bleed to VSS). What it saves is
C_C's bottom plate and the bank node's wiring on the switched node. What it
costs is switch resistance: the LO still swings from 0 to VDD, so a switch
whose source sits at the common mode V_CM has V_GS = VDD - V_CM and a
source-bulk bias of V_CM. The study takes the built design's node at one
corner (kranpath.stage, its own operating point and the parasitic table),
moves the switch drains and the bank node's wiring onto the output, drops
the plate, scales R_SW by the gm/ID table's g_ds at the two biases, and
widens the cascode's drain by a factor for a PMOS cascode of the same g_m.
It is an estimate of what the change can give, not a design of it.

python -m kranpath.dcbank build/npath_gm/sizing.json
"""

import argparse
import json
import sys
import tempfile
from pathlib import Path

from . import band, gmid, sizing, stage

CORNER = "ss_hot"
FLO = 1.5e9
COMMON_MODES_V = (0.25, 0.3)
SWITCH_WIDTHS_UM = (32, 48, 64, 96)
# A PMOS of the input pair's g_m at g_m/I_D = 15 is 2.2 to 2.6 times as wide
# as the NMOS (I_D/W of the gm/ID tables at L = 0.13 um); the cascode follows
CASCODE_DRAIN_FACTORS = (1.0, 2.4)


def resistance_ratio(corner_name, vdd, common_mode):
    """R_SW with its source at the common mode over R_SW with its source at 0 V, from the gm/ID table."""
    table = gmid.load("sg13_lv_nmos", corner_name)
    at_zero = table.value("gds_w", sizing.SWITCH_LENGTH_M, vdd, sizing.SWITCH_VDS_V, 0.0)
    at_cm = table.value("gds_w", sizing.SWITCH_LENGTH_M, vdd - common_mode, sizing.SWITCH_VDS_V, common_mode)
    return at_zero / at_cm


def dc_coupled(node, point, switch_w_um, built_w_um, plate_f, ratio, cascode_factor):
    """The node with the bank on the output: no C_C, no bank node, R_SW scaled, wider switches."""
    on, off = point["S0P"], point["S1P"]
    per_um = (stage.drain_cap(on) + 3 * stage.drain_cap(off)) / built_w_um
    switches = per_um * built_w_um
    wiring = node["r_sw"] - 1 / on["gds"]
    n = dict(node)
    n["c_c"] = 1.0  # a farad: a short at every frequency of the bench
    n["c_bank"] = 1e-18
    n["c_out"] = (node["c_out"] - plate_f + per_um * switch_w_um + (node["c_bank"] - switches)
                  + stage.drain_cap(point["M3"]) * (cascode_factor - 1))
    n["r_sw"] = ratio / on["gds"] * built_w_um / switch_w_um + wiring
    return n


def study(record_path, corner_name=CORNER, flo=FLO):
    rec = json.loads(Path(record_path).read_text())
    if "choice" not in rec.get("sizing", {}):
        raise sizing.SizingError(f"{record_path} holds no sizing result")
    design, limits, table = sizing.load_inputs(rec["source"])
    corners = {corner_name: limits["corners"][corner_name]}
    devices = {name: {key: value for key, value in size.items() if key not in ("tiles", "tile_w", "tile_l")}
               for name, size in rec["devices"].items()}
    with tempfile.TemporaryDirectory(prefix="kranpath-dcbank-") as work:
        points = sizing.operating_points(design, devices, corners, work)
    model = sizing.Model(design, {**limits, "corners": corners}, table["nets"], points, devices)
    node, gap = model.base[corner_name], model.gaps[corner_name]
    bench = design["bench"]

    def figures(n):
        return stage.figures(n, flo, bench["tone_offsets"], design["band"]["blocker_offset"], gap_fraction=gap)

    built_w = devices["SW"]["w"] * 1e6
    rows = [("today's architecture, as built", None, None, built_w, figures(node))]
    vdd = corners[corner_name]["vdd"]
    plate = sizing.plate_f(devices["CC"]["w"] * 1e6)
    for common_mode in COMMON_MODES_V:
        ratio = resistance_ratio(corner_name, vdd, common_mode)
        for factor in CASCODE_DRAIN_FACTORS:
            for width in SWITCH_WIDTHS_UM:
                n = dc_coupled(node, points[corner_name]["devices"], width, built_w, plate, ratio, factor)
                rows.append((f"DC-coupled at {common_mode:g} V, R_SW x{ratio:.2f}", common_mode, factor, width,
                             figures(n)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kranpath.dcbank", description=__doc__.split("\n")[0])
    parser.add_argument("record", help="build/BAND/sizing.json of a sized build")
    args = parser.parse_args(argv)
    try:
        rows = study(args.record)
    except (OSError, json.JSONDecodeError, KeyError, band.BandError, sizing.SizingError, stage.StageError) as error:
        print(f"dcbank: {error}", file=sys.stderr)
        return 1
    print(f"| Bank | Cascode drain | Switches | gain_db | sel_db |  ({CORNER}, {FLO / 1e9:g} GHz, stage model)")
    print("|---|---|---|---|---|")
    for label, _, factor, width, values in rows:
        print(f"| {label} | {'' if factor is None else f'x{factor:g}'} | {width:g} um | "
              f"{values['gain_db']:.2f} | {values['sel_db']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
