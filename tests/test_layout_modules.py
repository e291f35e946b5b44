from pathlib import Path

import gdstk
import pytest

from kranpath import band, netlist
from kranpath.layout import block, devices, modules, route
from kranpath.layout.rules import GRID, LAYERS, PIN_DATATYPE

M2 = LAYERS["Metal2"]
ROOT = Path(__file__).resolve().parent.parent

DEVICES = [
    devices.mos_row("N4", "nmos", 4, 1.0, 0.13),
    devices.mos_row("P3", "pmos", 3, 2.0, 0.2),
    devices.mos_row("NB", "nmos", 1, 0.3, 10.0),
    devices.mos_row("ROW10", "nmos", 20, 1.0, 0.13),
    devices.mos_row("ROW6", "nmos", 12, 1.0, 0.13),
    devices.mos_row("PROW", "pmos", 12, 1.0, 0.2),
    {"name": "RP", "pcell": "rppd", "params": {"w": "0.5u", "l": "3.3u"}},
    {"name": "RH", "pcell": "rhigh", "params": {"w": "0.5u", "l": "8u"}},
    {"name": "CM", "pcell": "cmim", "params": {"w": "20u", "l": "20u"}},
    {"name": "CT", "pcell": "cmim", "params": {"w": "55u", "l": "55u"}},
    {"name": "CW", "pcell": "cmim", "params": {"w": "72u", "l": "72u"}},
    {"name": "CR", "pcell": "cmim", "params": {"w": "30u", "l": "20u"}},
]


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    # klayout must be present, a missing one fails here rather than skipping
    path = devices.build_library(DEVICES, tmp_path_factory.mktemp("devices") / "devices.gds")
    return devices.load_library(path)


@pytest.fixture(scope="session")
def built(library):
    return {
        "nmos": modules.mos("T_N4", library["N4"]),
        "pmos": modules.mos("T_P3", library["P3"]),
        "bias": modules.mos("T_NB", library["NB"]),
        "shared": modules.mos_group("T_SHARED", library["ROW10"], "DABBAABBAD", "AB",
                                    shared_source=True, dummy_net="S"),
        "separate": modules.mos_group("T_SEPARATE", library["ROW6"], "DAADBD", "AB",
                                      shared_source=False, dummy_net="DUMMY"),
        "pgroup": modules.mos_group("T_PGROUP", library["PROW"], "DABBAD", "AB",
                                    shared_source=True, dummy_net="B"),
        "rppd": modules.resistor("T_RP", library["RP"]),
        "rhigh": modules.resistor("T_RH", library["RH"]),
        "cmim": modules.capacitor("T_CM", library["CM"]),
        "tiles": modules.capacitor_tiles("T_CT", library["CT"], 2, 2),
        "strip": modules.capacitor_tiles("T_CR", library["CR"], 3, 2),
        "ptap": modules.guard_ring("T_PRING", (0, 0, 10, 6), "ptap"),
        "ntap": modules.guard_ring("T_NRING", (0, 0, 10, 6), "ntap", net="VDD"),
    }


EXPECTED_PORTS = {
    "nmos": {"G": M2, "D": M2, "S": M2, "B": M2},
    "pmos": {"G": M2, "D": M2, "S": M2, "B": M2},
    "bias": {"G": M2, "D": M2, "S": M2, "B": M2},
    "shared": {"G_A": M2, "D_A": M2, "G_B": M2, "D_B": M2, "S": M2, "B": M2},
    "separate": {"G_A": M2, "D_A": M2, "S_A": M2, "G_B": M2, "D_B": M2, "S_B": M2,
                 "DUMMY": M2, "B": M2},
    "pgroup": {"G_A": M2, "D_A": M2, "G_B": M2, "D_B": M2, "S": M2, "B": M2},
    "rppd": {"PLUS": M2, "MINUS": M2},
    "rhigh": {"PLUS": M2, "MINUS": M2},
    "cmim": {"PLUS": LAYERS["TopMetal1"], "MINUS": LAYERS["Metal5"]},
    "tiles": {"PLUS": LAYERS["TopMetal1"], "MINUS": LAYERS["Metal5"]},
    "strip": {"PLUS": LAYERS["TopMetal1"], "MINUS": LAYERS["Metal5"]},
    "ptap": {"B": M2},
    "ntap": {"VDD": M2},
}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def shapes_on(cell, layer):
    return [polygon for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def within(inner, outer):
    return (inner[0] >= outer[0] - 1e-9 and inner[1] >= outer[1] - 1e-9
            and inner[2] <= outer[2] + 1e-9 and inner[3] <= outer[3] + 1e-9)


@pytest.mark.parametrize("key", sorted(EXPECTED_PORTS))
def test_ports_on_stated_layers_inside_module(built, key):
    cell, ports = built[key]
    assert set(ports) == set(EXPECTED_PORTS[key])
    (x0, y0), (x1, y1) = cell.bounding_box()
    for name, (layer, box) in ports.items():
        assert layer == EXPECTED_PORTS[key][name], name
        assert box[0] < box[2] and box[1] < box[3], name
        assert x0 - 1e-9 <= box[0] and box[2] <= x1 + 1e-9, name
        assert y0 - 1e-9 <= box[1] and box[3] <= y1 + 1e-9, name
        # The port must lie on metal the module really draws
        assert any(within(box, box_of(polygon)) for polygon in shapes_on(cell, layer)), name


@pytest.mark.parametrize("key", sorted(EXPECTED_PORTS))
def test_coordinates_on_grid(built, key):
    cell, ports = built[key]
    for polygon in cell.get_polygons():
        for x, y in polygon.points:
            assert on_grid(x) and on_grid(y), (polygon.layer, x, y)
    for layer, box in ports.values():
        assert all(on_grid(value) for value in box)


@pytest.mark.parametrize("key", sorted(EXPECTED_PORTS))
def test_no_pin_shapes_or_labels(built, key):
    cell, _ = built[key]
    assert not cell.labels
    assert all(polygon.datatype != PIN_DATATYPE for polygon in cell.polygons)


def test_pmos_sits_in_one_nwell(built):
    cell, _ = built["pmos"]
    wells = shapes_on(cell, LAYERS["NWell"])
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert any(well.bounding_box() == ((x0, y0), (x1, y1)) for well in wells)


def gate_contacts(cell, box):
    """Contacts under a gate rail, one per finger for short channels."""
    return sum(1 for cut in shapes_on(cell, LAYERS["Cont"]) if within(box_of(cut), box))


@pytest.mark.parametrize("pattern, counts", [
    ("DABBAABBAD", {"A": 8, "B": 8, "D": 4}),
    ("DAABBAABBAAD", {"A": 12, "B": 8, "D": 4}),
    ("DAAABD", {"A": 6, "B": 2, "D": 4}),
    ("ABBBBA", {"A": 4, "B": 8, "D": 0}),
])
def test_finger_counts(pattern, counts):
    assert modules.finger_counts(pattern, "AB") == counts


def test_symmetric_pattern_wires_every_finger(built):
    cell, ports = built["shared"]
    assert gate_contacts(cell, ports["G_A"][1]) == 8
    assert gate_contacts(cell, ports["G_B"][1]) == 8


def test_asymmetric_pattern_wires_every_finger(built):
    cell, ports = built["separate"]
    assert gate_contacts(cell, ports["G_A"][1]) == 4
    assert gate_contacts(cell, ports["G_B"][1]) == 2


def test_single_mos_wires_every_finger(built):
    cell, ports = built["nmos"]
    assert gate_contacts(cell, ports["G"][1]) == 4


def test_diffusions_follow_pattern():
    gates, diffusions = modules.group_nets("DAADBD", "AB", False, "VSS")
    assert gates == ["VSS"] * 2 + ["G_A"] * 4 + ["VSS"] * 2 + ["G_B"] * 2 + ["VSS"] * 2
    assert diffusions == ["VSS", "VSS", "S_A", "D_A", "S_A", "D_A", "S_A", "VSS",
                          "S_B", "D_B", "S_B", "VSS", "VSS"]


@pytest.mark.parametrize("pattern, words", [
    ("", ["empty"]),
    ("DAA-BBD", ["'-'", "position 3"]),
    ("daabbd", ["'d'", "position 0"]),
    ("DAA BBD", ["' '", "position 3"]),
    ("DAA3BD", ["'3'", "position 3"]),
])
def test_garbled_pattern_is_refused(pattern, words):
    with pytest.raises(modules.PatternError) as error:
        modules.parse_pattern(pattern, "AB")
    for word in words:
        assert word in str(error.value)


def test_unknown_device_letter_is_refused():
    with pytest.raises(modules.PatternError, match=r"unknown device letter 'C' at position 3"):
        modules.parse_pattern("DAACBD", "AB")


def test_unused_device_is_refused():
    with pytest.raises(modules.PatternError, match="no fingers for B"):
        modules.parse_pattern("DAAD", "AB")


def test_dummy_letter_cannot_name_a_device():
    with pytest.raises(modules.PatternError, match="dummy"):
        modules.parse_pattern("DAAD", "AD")


def test_separate_sources_must_not_share_a_diffusion():
    with pytest.raises(modules.PatternError, match="separate sources"):
        modules.group_nets("DAABBD", "AB", False, "DUMMY")
    modules.group_nets("DAABBD", "AB", True, "DUMMY")


def test_pattern_must_match_finger_count(library):
    with pytest.raises(modules.PatternError, match="needs 8 fingers"):
        modules.mos_group("T_WRONG", library["ROW10"], "DABD", "AB")


def test_dummy_net_cannot_short_a_device():
    with pytest.raises(modules.PatternError, match="short"):
        modules.mos_group("T_SHORT", gdstk.Cell("EMPTY"), "DABD", "AB", dummy_net="D_A")


def test_unknown_pcell_stops_the_library(tmp_path):
    bad = [DEVICES[0], {"name": "MX", "pcell": "nmos_typo", "params": {"w": "1u"}}]
    with pytest.raises(devices.DeviceLibraryError, match=r"device MX: .*nmos_typo"):
        devices.build_library(bad, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


def test_unknown_parameter_stops_the_library(tmp_path):
    bad = [{"name": "MY", "pcell": "nmos", "params": {"width": "1u"}}]
    with pytest.raises(devices.DeviceLibraryError, match=r"device MY: .*'width'"):
        devices.build_library(bad, tmp_path / "bad.gds")


def test_empty_pcell_stops_the_library(tmp_path):
    bad = [{"name": "MZ", "pcell": "nmos", "params": {"w": "wide"}}]
    with pytest.raises(devices.DeviceLibraryError, match=r"device MZ: .*drew nothing"):
        devices.build_library(bad, tmp_path / "bad.gds")


def test_library_cells_are_plain(library):
    assert set(library) == {entry["name"] for entry in DEVICES}
    for cell in library.values():
        assert not cell.references
        assert cell.polygons


# Tiled capacitors

def merged(cell, layer):
    return gdstk.boolean(shapes_on(cell, layer), [], "or", layer=layer[0], datatype=layer[1])


@pytest.mark.parametrize("key, columns, rows, side", [("tiles", 2, 2, (55, 55)), ("strip", 3, 2, (30, 20))])
def test_tiles_share_both_plates(built, key, columns, rows, side):
    cell, ports = built[key]
    mims = sorted(box_of(polygon) for polygon in shapes_on(cell, LAYERS["MIM"]))
    assert len(mims) == columns * rows
    assert {(round(box[2] - box[0], 4), round(box[3] - box[1], 4)) for box in mims} == {side}
    # MIM.b apart in both directions
    assert sorted({round(box[0], 4) for box in mims}) == [round(n * (side[0] + 0.6), 4) for n in range(columns)]
    assert sorted({round(box[1], 4) for box in mims}) == [round(n * (side[1] + 0.6), 4) for n in range(rows)]

    # One bottom plate with its tab, one top plate that is exactly the PLUS box
    bottom, = merged(cell, LAYERS["Metal5"])
    top, = merged(cell, LAYERS["TopMetal1"])
    assert box_of(top) == pytest.approx(ports["PLUS"][1])
    assert top.area() == pytest.approx(route.width_of(ports["PLUS"][1]) * route.height_of(ports["PLUS"][1]))
    (x0, y0), (x1, y1) = bottom.bounding_box()
    assert ports["MINUS"][1] == pytest.approx((x0, y0, x1, y0 + modules.CAP_TAB))
    assert ports["MINUS"][1][3] <= min(box[1] for box in mims) - 0.6 + 1e-9


def test_one_tile_has_the_ports_of_a_capacitor(library):
    _, single = modules.capacitor("T_ONE", library["CM"])
    _, tiled = modules.capacitor_tiles("T_ONE_TILE", library["CM"], 1, 1)
    assert tiled == single


@pytest.mark.parametrize("device, columns, rows, error", [
    ("RP", 2, 2, modules.DeviceCellError), ("CM", 0, 2, ValueError), ("CM", 2, -1, ValueError)])
def test_tiles_of_a_wrong_device_or_count(library, device, columns, rows, error):
    with pytest.raises(error):
        modules.capacitor_tiles("T_BAD_TILES", library[device], columns, rows)


def test_block_draws_a_large_path_capacitor_as_tiles(tmp_path):
    text = (ROOT / "designs" / "npath_gm.toml").read_text()
    (tmp_path / "large.toml").write_text(text + '\n[override.CF]\nkind = "cmim"\nw = "110 um"\nl = "110 um"\n')
    dev = netlist.record(band.load(tmp_path / "large.toml"), "large.toml")["devices"]
    entries = {entry["name"]: entry for entry in block.library_entries(dev)}
    assert entries["CF"]["params"] == {"w": "55u", "l": "55u"}
    assert entries["CC"]["params"] == {"w": "72u", "l": "72u"}

    library = devices.load_library(devices.build_library(list(entries.values()), tmp_path / "devices.gds"))
    cells = block.modules_of(library, dev)
    assert len(shapes_on(cells["CF"][0], LAYERS["MIM"])) == 4
    assert len(shapes_on(cells["CC"][0], LAYERS["MIM"])) == 1
    assert set(cells["CF"][1]) == set(cells["CC"][1]) == {"PLUS", "MINUS"}


# A 110 um path capacitor as 2 x 2 tiles of 55 um and a one-tile 72 um one,
# through the kit's own deck: the main rules and the extra rules, which hold
# MIM.b, MIM.e and MIM.g. Density is left out, since a lone module cannot
# meet the chip's fill figures. About 11 s.
def test_via_stack_fills_box():
    cell = gdstk.Cell("T_STACK")
    cuts = route.via_stack(cell, "Metal1", "TopMetal1", (0, 0, 2, 2))
    assert set(cuts) == {"Via1", "Via2", "Via3", "Via4", "TopVia1"}
    for boxes in cuts.values():
        assert boxes
        assert all(within(box, (0.05, 0.05, 1.95, 1.95)) for box in boxes)
    assert all(within(box, (0.42, 0.42, 1.58, 1.58)) for box in cuts["TopVia1"])
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert shapes_on(cell, LAYERS[name])


def test_via_stack_refuses_small_top_metal():
    with pytest.raises(ValueError, match="TopMetal1"):
        route.via_stack(gdstk.Cell("T_SMALL"), "Metal4", "TopMetal1", (0, 0, 1, 1))


def test_wire_is_manhattan_and_on_grid():
    cell = gdstk.Cell("T_WIRE")
    boxes = route.wire(cell, "Metal3", [(0, 0), (5.0012, 0), (5.0012, 3)], 0.3)
    assert len(boxes) == 2
    assert all(on_grid(value) for box in boxes for value in box)
    with pytest.raises(ValueError, match="Manhattan"):
        route.wire(cell, "Metal3", [(0, 0), (1, 1)], 0.3)
    with pytest.raises(ValueError, match="minimum"):
        route.wire(cell, "Metal2", [(0, 0), (1, 0)], 0.1)


# Gate track order

def test_custom_gate_order_puts_the_dummy_track_in_the_middle(library):
    cell, ports = modules.mos_group("T_ORDER", library["ROW6"], "DABBAD", "AB", shared_source=True,
                                    dummy_net="S", gate_order=["G_A", "S", "G_B"])
    low, high = ports["G_A"][1], ports["G_B"][1]
    assert high[1] > low[3]
    middle = [box_of(polygon) for polygon in shapes_on(cell, M2)
              if box_of(polygon)[1] >= low[3] - 1e-9 and box_of(polygon)[3] <= high[1] + 1e-9]
    assert middle
    assert all(box[3] - box[1] == pytest.approx(low[3] - low[1]) for box in middle)


def test_default_gate_order_stacks_the_device_tracks(built):
    # G_A, then G_B right above it, then the dummies
    _, ports = built["shared"]
    low, high = ports["G_A"][1], ports["G_B"][1]
    assert high[1] - low[3] == pytest.approx(modules.TRACK_SPACE)


@pytest.mark.parametrize("order", [["G_A", "G_B"], ["G_A", "S", "G_B", "G_C"], ["G_A", "S", "S"]])
def test_gate_order_must_name_exactly_the_gate_nets(library, order):
    with pytest.raises(modules.PatternError, match="must name exactly"):
        modules.mos_group("T_BADORDER", library["ROW6"], "DABBAD", "AB", shared_source=True,
                          dummy_net="S", gate_order=order)
