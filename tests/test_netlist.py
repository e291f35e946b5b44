import re
from pathlib import Path

import pytest

from kranpath import band, netlist

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim"}


@pytest.fixture(scope="module")
def rec():
    return netlist.record(band.load(ROOT / "designs" / "npath_gm.toml"), "designs/npath_gm.toml")


def body(text):
    lines = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_only_kit_devices(rec):
    for line in body(netlist.schematic(rec)):
        assert line.startswith("X"), f"not a kit instance: {line}"
        models = [word for word in line.split() if word in KIT_MODELS]
        assert len(models) == 1, f"no kit model on: {line}"


def test_no_multiplier(rec):
    assert not re.search(r"\bm\s*=", netlist.schematic(rec))


def test_sizes_come_from_the_record(rec):
    text = netlist.schematic(rec)
    m1 = rec["devices"]["M1"]
    line = next(line for line in text.splitlines() if line.startswith("XM1 "))
    assert f"w={m1['w'] * 1e6:g}u" in line and f"ng={m1['fingers']}" in line

    # a different size reaches the netlist
    rec["devices"]["SW"]["w"] = 8e-6
    changed = netlist.schematic(rec)
    assert sum(1 for line in changed.splitlines() if re.match(r"XS\d[PN] .* w=8u ", line)) == 8


def test_ports_and_banks(rec):
    text = netlist.schematic(rec)
    assert ".subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS" in text
    # every phase has a floating path capacitor between the two banks
    for k in range(4):
        assert re.search(rf"^XCF{k} b[pn]{k} b[pn]{k} cap_cmim", text, re.M)


def test_twotone_deck(rec):
    deck = netlist.twotone(rec)
    assert deck.startswith("* twotone bench")
    for offset in ("-5e+06", "+2.5e+06", "+7.5e+06", "+8e+07"):
        assert f"'flo{offset}'" in deck
    assert "uic" not in deck
    assert ".lib" not in deck and ".include" not in deck
    # settle + window + lookback
    assert ".csparam tstop=8e-07" in deck


def test_startup_deck(rec):
    deck = netlist.startup(rec)
    assert "uic" in deck and "pwl(0 0 'tramp' {vdd})" in deck
    assert ".lib" not in deck
