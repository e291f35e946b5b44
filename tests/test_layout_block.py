from pathlib import Path

import gdstk
import pytest

from kranpath import band, netlist
from kranpath.layout import block, channel, floorplan
from kranpath.layout.draw import Block

ROOT = Path(__file__).resolve().parent.parent


def test_columns_just_past_the_pitch():
    near = [channel.Net("a", [channel.Terminal(10.0, None, 1.0)]),
            channel.Net("b", [channel.Terminal(10.0 + channel.PITCH - 0.005, None, 1.0)])]
    with pytest.raises(ValueError, match="closer than"):
        channel.check_columns(near)
    far = [channel.Net("a", [channel.Terminal(10.0, None, 1.0)]),
           channel.Net("b", [channel.Terminal(10.0 + channel.PITCH, None, 1.0)])]
    channel.check_columns(far)
    # one net may use neighbouring columns
    channel.check_columns([channel.Net("a", [channel.Terminal(10.0, None, 1.0), channel.Terminal(10.3, None, 1.0)])])


@pytest.mark.parametrize("widths", [(0.3, 1.0), (1.0, 0.3)])
def test_trunk_levels_clear_wide_nets_in_either_order(widths):
    nets = [channel.Net("a", width=widths[0]), channel.Net("b", width=widths[1])]
    up = channel.levels_of(nets, 10.0)
    down = channel.levels_of(nets, 10.0, downward=True)
    gap = sum(widths) / 2 + channel.PITCH - 0.3
    assert up["b"] - up["a"] == pytest.approx(gap)
    assert down["a"] - down["b"] == pytest.approx(gap)
    # the edges of the two trunks keep at least the wide-metal spacing
    assert up["b"] - up["a"] - sum(widths) / 2 >= 0.24 - 1e-9


def module(width=4.0, height=2.0):
    cell = gdstk.Cell(f"m{width}")
    cell.add(gdstk.rectangle((0, 0), (width, height), layer=10))
    return cell, {"R": ((10, 0), (0.5, 1.0, 1.5, 1.5))}


def test_mirrored_placement_mirrors_ports():
    blk = Block("t")
    left = blk.place("a", module(), 10.0, 5.0)
    right = blk.place("b", module(), 30.0, 5.0, flip_x=True)
    assert blk.outline("a") == (10.0, 5.0, 14.0, 7.0)
    assert blk.outline("b") == (30.0, 5.0, 34.0, 7.0)
    # the port keeps its distance from the outer edge on the mirrored side
    assert left["R"][1][0] - 10.0 == pytest.approx(34.0 - right["R"][1][2])
    upside = blk.place("c", module(), 50.0, 5.0, flip_y=True)
    assert upside["R"][1][3] == pytest.approx(5.0 + 2.0 - 1.0)


def test_normalize_moves_the_box_to_the_origin():
    blk = Block("t")
    blk.place("a", module(), -3.0, 2.5)
    blk.hwire("Metal4", 10.0, -7.0, 4.0)
    blk.normalize()
    (x0, y0), _ = blk.library().top_level()[0].bounding_box()
    assert (round(x0, 6), round(y0, 6)) == (0.0, 0.0)


def test_mirror_is_its_own_inverse():
    for x in (0.0, 75.0, floorplan.AXIS, 200.35):
        assert floorplan.mirror(floorplan.mirror(x)) == pytest.approx(x)


def test_rows_need_the_record_finger_counts():
    rec = netlist.record(band.load(ROOT / "designs" / "npath_gm.toml"), "x")
    block.check_rows(rec["devices"])
    rec["devices"]["M1"]["fingers"] = 71
    with pytest.raises(ValueError, match="finger pairs"):
        block.check_rows(rec["devices"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    rec = netlist.record(band.load(ROOT / "designs" / "npath_gm.toml"), "designs/npath_gm.toml")
    first = tmp_path_factory.mktemp("first")
    block.build(rec, first)
    return rec, first


def test_block_has_every_port_on_metal(built):
    rec, folder = built
    library = gdstk.read_gds(str(folder / "npath_gm.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "npath_gm")
    labels = {label.text for label in top.labels if label.texttype == 25}
    assert labels == {"INP", "INN", "OUTP", "OUTN", "LO0", "LO1", "LO2", "LO3", "VDD", "VSS"}
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == (0, 0)


def test_block_and_lef_are_repeatable(built, tmp_path):
    rec, folder = built
    block.build(rec, tmp_path)
    assert (tmp_path / "npath_gm.lef").read_text() == (folder / "npath_gm.lef").read_text()


# Drop widths in the channel

@pytest.mark.parametrize("widths", [(1.0, 0.3), (0.3, 1.0)])
def test_columns_keep_half_of_both_drops_plus_the_space(widths):
    # 1.0 and 0.3 wide need (1.0 + 0.3) / 2 + 0.30 = 0.95 between centres
    distance = sum(widths) / 2 + channel.SPACE

    def nets(gap):
        return [channel.Net("a", [channel.Terminal(10.0, width=widths[0])]),
                channel.Net("b", [channel.Terminal(10.0 + gap, width=widths[1])])]

    with pytest.raises(ValueError, match="closer than 0.95"):
        channel.check_columns(nets(distance - 0.005))
    channel.check_columns(nets(distance))
    # the listing order of the nets does not matter
    with pytest.raises(ValueError, match="closer than 0.95"):
        channel.check_columns(nets(distance - 0.005)[::-1])
    channel.check_columns(nets(distance)[::-1])


def test_fat_drop_must_land_inside_its_rail():
    rail = (0.0, 0.0, 2.0, 0.4)
    blk = Block("t")
    channel.fat_drop(blk, channel.Terminal(1.0, rail, width=1.0), 5.0, 0.3)
    # 1.0 wide at x = 1.8 reaches 2.3, past the rail end at 2.0
    with pytest.raises(ValueError, match="misses the rail"):
        channel.fat_drop(blk, channel.Terminal(1.8, rail, width=1.0), 5.0, 0.3)


@pytest.mark.parametrize("space", [0.0, 0.6])
def test_trunk_levels_add_the_net_space(space):
    # two 0.3 trunks sit 0.3 + 0.30 apart, plus the space asked for below b
    nets = [channel.Net("a"), channel.Net("b", space=space), channel.Net("c")]
    up = channel.levels_of(nets, 10.0)
    down = channel.levels_of(nets, 10.0, downward=True)
    assert up["b"] - up["a"] == pytest.approx(0.6 + space)
    assert down["a"] - down["b"] == pytest.approx(0.6 + space)
    assert up["c"] - up["b"] == pytest.approx(0.6)


# Input pair pattern

@pytest.mark.parametrize("fingers", [10, 20, 30])
def test_input_pattern_holds_the_fingers(fingers):
    from kranpath.layout import modules

    pattern = block.input_pattern(fingers)
    assert modules.finger_counts(pattern, "AB") == {"A": fingers, "B": fingers, "D": 4}
    assert pattern[0] == pattern[-1] == "D"
    assert "D" not in pattern[1:-1]


@pytest.mark.parametrize("fingers", [0, 7])
def test_input_pattern_needs_finger_pairs(fingers):
    with pytest.raises(ValueError, match="finger pairs"):
        block.input_pattern(fingers)
