"""Tests of the LEF abstract writer on small GDS cells built with gdstk."""

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from kranpath import lef

ROOT = Path(__file__).resolve().parents[1]
GOLDEN = ROOT / "tests" / "cases" / "lef" / "two_pins.lef"

LAYERS = {name: layer for name, layer in lef.METALS}
VIA1 = 19
BOUNDARY = (189, 4)
TWO_PORTS = [("A", "INPUT", "SIGNAL"), ("B", "OUTPUT", "SIGNAL")]

# L-shaped Metal3 under pin B, in um
L_SHAPE = [(12, 0), (16, 0), (16, 1), (13, 1), (13, 4), (12, 4)]


# Layout builders

def metal(name, corner, opposite, pin=False):
    return gdstk.rectangle(corner, opposite, layer=LAYERS[name], datatype=lef.PIN if pin else lef.DRAWING)


def label(text, name, origin):
    return gdstk.Label(text, origin, layer=LAYERS[name], texttype=lef.PIN_TEXT)


def two_pins():
    """Cell `blk`: pin A on Metal2, pin B on Metal3 and obstructions on Metal1 to Metal4."""
    library = gdstk.Library()
    unit = library.new_cell("unit")
    unit.add(metal("Metal1", (0, 0), (2, 1)))
    unit.add(gdstk.rectangle((0.5, 0.25), (0.74, 0.49), layer=VIA1))

    top = library.new_cell("blk")
    top.add(gdstk.rectangle((0, 0), (20, 12), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    top.add(gdstk.Reference(unit, (5, 5), rotation=math.pi / 2))

    # Pin A and an overlapping Metal2 shape of its net
    top.add(metal("Metal2", (0, 2), (6, 3)))
    top.add(metal("Metal2", (5, 2), (7, 6)))
    top.add(metal("Metal2", (0, 2), (0.5, 3), pin=True))
    top.add(label("A", "Metal2", (0.25, 2.5)))

    # Pin B on one corner of an L
    top.add(gdstk.Polygon(L_SHAPE, layer=LAYERS["Metal3"]))
    top.add(metal("Metal3", (12, 0), (13, 0.6), pin=True))
    top.add(label("B", "Metal3", (12.5, 0.3)))

    top.add(metal("Metal4", (2, 8), (18, 9.5)))
    return library, top


def npath_gm():
    """Cell `npath_gm` with the standard ports, VDD on two pin shapes."""
    library = gdstk.Library()
    top = library.new_cell("npath_gm")
    top.add(gdstk.rectangle((0, 0), (40, 30), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    for index, (name, _, use) in enumerate(lef.NPATH_GM_PORTS):
        if use == "POWER":
            for x in (2, 30):
                top.add(metal("TopMetal1", (x, 26), (x + 8, 30)))
                top.add(metal("TopMetal1", (x, 28), (x + 8, 30), pin=True))
                top.add(label(name, "TopMetal1", (x + 4, 29)))
        elif use == "GROUND":
            top.add(metal("Metal5", (2, 0), (38, 3)))
            top.add(metal("Metal5", (2, 0), (38, 1), pin=True))
            top.add(label(name, "Metal5", (20, 0.5)))
        else:
            layer = "Metal2" if index % 2 else "Metal3"
            y = 5 + 2 * index
            top.add(metal(layer, (0, y), (15, y + 0.5)))
            top.add(metal(layer, (0, y), (0.5, y + 0.5), pin=True))
            top.add(label(name, layer, (0.25, y + 0.25)))
    top.add(gdstk.Polygon([(20, 5), (35, 5), (35, 20), (30, 20), (30, 10), (20, 10)], layer=LAYERS["Metal1"]))
    return library, top


def save(library, folder, name="layout.gds"):
    path = folder / name
    library.write_gds(str(path))
    return path


# LEF reading

def nm(word):
    return round(float(word) * 1000)


def read_lef(path):
    macro = {"pins": {}, "obs": {}}
    shapes = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif key == "PIN":
            pin = {"layers": {}}
            macro["pins"][words[1]] = pin
            target = pin["layers"]
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key == "OBS":
            target = macro["obs"]
        elif key == "LAYER":
            shapes = target.setdefault(words[1], [])
        elif key == "RECT":
            shapes.append(tuple(nm(word) for word in words[1:5]))
    return macro


def as_polygons(rects):
    return [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def union_area(polygons):
    return area(gdstk.boolean(polygons, [], "or"))


def difference_area(first, second):
    return area(gdstk.boolean(first, second, "not"))


def in_nm(points):
    return [(round(x * 1000), round(y * 1000)) for x, y in points]


# Normal operation

def test_two_pins_read_back(tmp_path):
    library, _ = two_pins()
    out = lef.write_lef(save(library, tmp_path), "blk", TWO_PORTS, tmp_path / "blk.lef")
    macro = read_lef(out)

    assert macro["size"] == (20000, 12000)
    assert list(macro["pins"]) == ["A", "B"]
    assert macro["pins"]["A"] == {"direction": "INPUT", "use": "SIGNAL", "layers": {"Metal2": [(0, 2000, 500, 3000)]}}
    assert macro["pins"]["B"] == {"direction": "OUTPUT", "use": "SIGNAL", "layers": {"Metal3": [(12000, 0, 13000, 600)]}}
    assert list(macro["obs"]) == ["Metal1", "Metal2", "Metal3", "Metal4"]

    # Metal1 of the subcell is rotated by a quarter turn about (5, 5)
    assert macro["obs"]["Metal1"] == [(4000, 5000, 5000, 7000)]
    assert macro["obs"]["Metal4"] == [(2000, 8000, 18000, 9500)]

    text = out.read_text()
    assert "MACRO blk\n  CLASS BLOCK ;\n  FOREIGN blk 0 0 ;\n  ORIGIN 0 0 ;\n" in text
    assert "  SYMMETRY X Y ;\n" in text
    assert "Via1" not in text


def test_two_pins_match_committed_lef(tmp_path):
    library, _ = two_pins()
    out = lef.write_lef(save(library, tmp_path), "blk", TWO_PORTS, tmp_path / "blk.lef")
    assert out.read_bytes() == GOLDEN.read_bytes()


@pytest.mark.parametrize("build, cell, ports", [
    (two_pins, "blk", TWO_PORTS),
    (npath_gm, "npath_gm", lef.NPATH_GM_PORTS),
])
def test_metal_under_pin_or_obs(tmp_path, build, cell, ports):
    library, top = build()
    macro = read_lef(lef.write_lef(save(library, tmp_path), cell, ports, tmp_path / "out.lef"))

    for name, layer in lef.METALS:
        drawn = top.get_polygons(depth=None, layer=layer, datatype=lef.DRAWING)
        pins = as_polygons([rect for pin in macro["pins"].values() for rect in pin["layers"].get(name, [])])
        obs = as_polygons(macro["obs"].get(name, []))

        assert difference_area(drawn, pins + obs) == pytest.approx(0, abs=1e-9), name
        assert difference_area(pins + obs, drawn) == pytest.approx(0, abs=1e-9), name
        assert area(gdstk.boolean(obs, pins, "and")) == pytest.approx(0, abs=1e-9), name
        assert area(obs) == pytest.approx(union_area(obs), abs=1e-9), name


def test_several_pin_shapes_of_one_port(tmp_path):
    library, _ = npath_gm()
    macro = read_lef(lef.write_lef(save(library, tmp_path), "npath_gm", lef.NPATH_GM_PORTS, tmp_path / "out.lef"))

    assert list(macro["pins"]) == [name for name, _, _ in lef.NPATH_GM_PORTS]
    assert macro["pins"]["VDD"]["layers"] == {"TopMetal1": [(2000, 28000, 10000, 30000), (30000, 28000, 38000, 30000)]}
    assert macro["pins"]["VDD"]["use"] == "POWER"
    assert macro["pins"]["VSS"]["use"] == "GROUND"
    assert macro["pins"]["OUTN"]["direction"] == "OUTPUT"


def test_output_repeats(tmp_path):
    library, _ = two_pins()
    gds = save(library, tmp_path)
    first = lef.write_lef(gds, "blk", TWO_PORTS, tmp_path / "first.lef").read_bytes()
    second = lef.write_lef(gds, "blk", TWO_PORTS, tmp_path / "second.lef").read_bytes()
    assert first == second


def test_command_repeats_across_hash_seeds(tmp_path):
    library, _ = npath_gm()
    gds = save(library, tmp_path)
    outputs = []
    for seed in ("1", "2"):
        out = tmp_path / f"npath_gm_{seed}.lef"
        environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed)
        command = [sys.executable, "-m", "kranpath.lef", str(gds), "npath_gm", str(out)]
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
        assert result.returncode == 0, result.stderr
        outputs.append(out.read_bytes())
    assert outputs[0] == outputs[1]


# Rectangle decomposition

def test_l_shape_split():
    shape = in_nm(L_SHAPE)
    rects = lef.rectangles([shape])
    assert rects == [(12000, 0, 16000, 1000), (12000, 1000, 13000, 4000)]

    polygon = [gdstk.Polygon(L_SHAPE)]
    pieces = as_polygons(rects)
    assert area(gdstk.boolean(pieces, polygon, "xor")) == pytest.approx(0, abs=1e-9)
    assert area(pieces) == pytest.approx(polygon[0].area())

    # Orientation and starting vertex do not matter
    assert lef.rectangles([shape[::-1]]) == rects
    assert lef.rectangles([shape[3:] + shape[:3]]) == rects


def test_l_shape_in_obs(tmp_path):
    library, _ = two_pins()
    macro = read_lef(lef.write_lef(save(library, tmp_path), "blk", TWO_PORTS, tmp_path / "blk.lef"))
    assert macro["obs"]["Metal3"] == [(13000, 0, 16000, 600), (12000, 600, 16000, 1000), (12000, 1000, 13000, 4000)]


def test_ring_and_cut():
    ring = [(0, 0), (10, 0), (10, 10), (0, 10), (0, 0), (3, 3), (3, 7), (7, 7), (7, 3), (3, 3)]
    assert lef.rectangles([ring]) == [(0, 0, 10, 3), (0, 3, 3, 7), (7, 3, 10, 7), (0, 7, 10, 10)]

    square = [(0, 0), (10, 0), (10, 10), (0, 10)]
    notch = [(4, 8), (6, 8), (6, 12), (4, 12)]
    assert lef.rectangles([square], cut=[notch]) == [(0, 0, 10, 8), (0, 8, 4, 10), (6, 8, 10, 10)]
    assert lef.rectangles([notch], cut=[square]) == [(4, 10, 6, 12)]


def test_random_unions_split_exactly():
    generator = random.Random(7)
    for _ in range(20):
        shapes = []
        for _ in range(12):
            x, y = generator.randrange(0, 40), generator.randrange(0, 40)
            w, h = generator.randrange(1, 15), generator.randrange(1, 15)
            shapes.append([(x, y), (x + w, y), (x + w, y + h), (x, y + h)])
        holes = [shapes.pop(), shapes.pop()]
        rects = lef.rectangles(shapes, cut=holes)

        pieces = as_polygons(rects)
        wanted = gdstk.boolean(
            [gdstk.Polygon([(x / 1000, y / 1000) for x, y in points]) for points in shapes],
            [gdstk.Polygon([(x / 1000, y / 1000) for x, y in points]) for points in holes],
            "not",
        )
        assert area(gdstk.boolean(pieces, wanted, "xor")) == pytest.approx(0, abs=1e-12)
        assert area(pieces) == pytest.approx(union_area(pieces), abs=1e-12)
        assert rects == sorted(rects, key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))


# Failures

def shift_origin(library, top):
    top.add(metal("Metal1", (-1, -1), (0, 0)))


def port_without_label(library, top):
    return TWO_PORTS + [("C", "INPUT", "SIGNAL")]


def label_outside_pin(library, top):
    top.add(label("A", "Metal2", (3, 2.5)))


def label_on_other_layer(library, top):
    top.add(label("A", "Metal3", (0.25, 2.5)))


def pin_without_label(library, top):
    top.add(metal("Metal2", (5.5, 2), (6, 3), pin=True))


def label_in_subcell(library, top):
    inner = library.new_cell("inner")
    inner.add(metal("Metal2", (0, 0), (1, 1)))
    inner.add(metal("Metal2", (0, 0), (1, 1), pin=True))
    inner.add(label("C", "Metal2", (0.5, 0.5)))
    top.add(gdstk.Reference(inner, (8, 8)))
    return TWO_PORTS + [("C", "INPUT", "SIGNAL")]


def port_twice(library, top):
    return TWO_PORTS + [("A", "OUTPUT", "SIGNAL")]


def slanted_metal(library, top):
    top.add(gdstk.Polygon([(2, 10), (6, 10), (2, 11)], layer=LAYERS["Metal4"]))


def pin_past_metal(library, top):
    top.add(metal("Metal3", (16, 0), (17, 0.5), pin=True))
    top.add(label("B", "Metal3", (16.5, 0.25)))


def pins_overlap(library, top):
    top.add(metal("Metal2", (0.4, 2), (1, 3), pin=True))
    top.add(label("C", "Metal2", (0.8, 2.5)))
    return TWO_PORTS + [("C", "INPUT", "SIGNAL")]


def two_names_on_pin(library, top):
    top.add(label("B", "Metal2", (0.3, 2.5)))


def unknown_label(library, top):
    top.add(label("Z", "Metal2", (0.3, 2.5)))


def bad_direction(library, top):
    return [("A", "IN", "SIGNAL"), ("B", "OUTPUT", "SIGNAL")]


def no_ports(library, top):
    return []


FAILURES = [
    (shift_origin, "bounding box starts at (-1.000, -1.000), not at (0, 0)"),
    (port_without_label, "port C has no label in cell blk"),
    (label_outside_pin, "label A at (3.000, 2.500) on Metal2 (10/25) is not inside a pin shape on Metal2 (10/2)"),
    (label_on_other_layer, "label A at (0.250, 2.500) on Metal3 (30/25) is not inside a pin shape on Metal3 (30/2)"),
    (pin_without_label, "pin shape on Metal2 (10/2) from (5.500, 2.000) to (6.000, 3.000) has no label"),
    (label_in_subcell, "port C is labelled only in a subcell"),
    (port_twice, "port A is given twice"),
    (slanted_metal, "Metal4 (50/0): polygon at (6.000, 10.000) is not rectilinear"),
    (pin_past_metal, "pin shape of B on Metal3 is not fully over drawn Metal3"),
    (pins_overlap, "pin shapes of A and C overlap on Metal2"),
    (two_names_on_pin, "carries labels of A, B"),
    (unknown_label, "label 'Z' on Metal2 (10/25) names no port"),
    (bad_direction, "port A: direction 'IN' is not one of"),
    (no_ports, "the port list is empty"),
]


def check_failure(folder, gds, cell, ports, message):
    out = folder / "out" / "blk.lef"
    out.parent.mkdir()
    with pytest.raises(lef.LefError) as failure:
        lef.write_lef(gds, cell, ports, out)
    assert message in str(failure.value)
    assert list(out.parent.iterdir()) == []


@pytest.mark.parametrize("change, message", FAILURES, ids=[change.__name__ for change, _ in FAILURES])
def test_layout_failures(tmp_path, change, message):
    library, top = two_pins()
    ports = change(library, top)
    ports = TWO_PORTS if ports is None else ports
    check_failure(tmp_path, save(library, tmp_path), "blk", ports, message)


def test_missing_gds(tmp_path):
    check_failure(tmp_path, tmp_path / "none.gds", "blk", TWO_PORTS, "none.gds: GDS file not found")


def test_not_a_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    check_failure(tmp_path, path, "blk", TWO_PORTS, "text.gds: not a GDS file")


def test_missing_cell(tmp_path):
    library, _ = two_pins()
    check_failure(tmp_path, save(library, tmp_path), "nocell", TWO_PORTS, "cell nocell not found")


def test_off_grid_metal(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-10)
    top = library.new_cell("blk")
    top.add(metal("Metal1", (0, 0), (1.0005, 1)))
    check_failure(tmp_path, save(library, tmp_path), "blk", TWO_PORTS, "Metal1 (8/0): vertex (1.000, 0.000) is off the 1 nm grid")


def test_command_failure(tmp_path):
    library, top = two_pins()
    top.add(metal("Metal1", (-1, -1), (0, 0)))
    out = tmp_path / "npath_gm.lef"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "kranpath.lef", str(save(library, tmp_path)), "blk", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("lef: cell blk: bounding box starts at")
    assert len(result.stderr.splitlines()) == 1
    assert not out.exists()


def test_failure_keeps_earlier_output(tmp_path):
    library, top = two_pins()
    gds = save(library, tmp_path)
    out = lef.write_lef(gds, "blk", TWO_PORTS, tmp_path / "blk.lef")
    before = out.read_bytes()
    with pytest.raises(lef.LefError):
        lef.write_lef(gds, "blk", TWO_PORTS + [("C", "INPUT", "SIGNAL")], out)
    assert out.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blk.lef", "layout.gds"]
