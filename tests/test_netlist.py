import os
import re
from pathlib import Path

import pytest

from kranpath import band, netlist, spice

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


def tiled_record(tmp_path, width, length):
    text = (ROOT / "designs" / "npath_gm.toml").read_text()
    path = tmp_path / "npath_gm.toml"
    path.write_text(text + f'\n[override.CF]\nkind = "cmim"\nw = "{width}"\nl = "{length}"\n')
    return netlist.record(band.load(path), str(path))


def test_cmim_tiles_in_the_record(rec):
    for name, size in rec["devices"].items():
        if size["kind"] == "cmim":
            assert size["tiles"] == [1, 1], name
            assert (size["tile_w"], size["tile_l"]) == pytest.approx((size["w"], size["l"])), name
        else:
            assert "tiles" not in size, name


def test_large_path_capacitor_is_drawn_as_tiles(tmp_path, rec):
    tiled = tiled_record(tmp_path, "110 um", "110 um")
    cf = tiled["devices"]["CF"]
    assert cf["tiles"] == [2, 2]
    assert (cf["w"], cf["l"], cf["tile_w"], cf["tile_l"]) == pytest.approx((110e-6, 110e-6, 55e-6, 55e-6))

    # C_F from the whole: the bank time constant grows with the area
    ratio = tiled["bench"]["bank_tau_s"] / rec["bench"]["bank_tau_s"]
    before, cg = rec["devices"]["CF"], rec["devices"]["CG"]
    expected = (2 * 110e-6 ** 2 + cg["w"] * cg["l"]) / (2 * before["w"] * before["l"] + cg["w"] * cg["l"])
    assert ratio == pytest.approx(expected)

    # four tiles per phase, all in parallel, no multiplier
    text = netlist.schematic(tiled)
    for k in range(4):
        lines = [line.split() for line in text.splitlines() if line.startswith(f"XCF{k}")]
        assert [words[0] for words in lines] == [f"XCF{k}_{index}" for index in range(4)]
        assert len({tuple(words[1:]) for words in lines}) == 1
        assert lines[0][3:] == ["cap_cmim", "w=55u", "l=55u"]
    assert not re.search(r"\bm\s*=", text)
    assert re.search(r"^XCCP xp OUTP cap_cmim w=72u l=72u$", text, re.M)


def test_two_by_one_tiles(tmp_path):
    text = netlist.schematic(tiled_record(tmp_path, "110 um", "72 um"))
    assert re.findall(r"^XCF0\S* .*$", text, re.M) == [f"XCF0_{index} bp0 bn0 cap_cmim w=55u l=72u"
                                                      for index in range(2)]


def test_twotone_deck(rec):
    deck = netlist.twotone(rec)
    assert deck.startswith("* twotone bench")
    for offset in ("-5e+06", "+2.5e+06", "+7.5e+06", "+8e+07"):
        assert f"'flo{offset}'" in deck
    assert "uic" not in deck
    assert ".lib" not in deck and ".include" not in deck
    # settle + window + lookback
    bench = rec["bench"]
    tstop = bench["settle_s"] + bench["window_s"] + bench["lookback_s"]
    assert f".csparam tstop={tstop:.6g}" in deck
    assert f".csparam tmax='{netlist.TMAX}'" in deck and f".options {netlist.OPTIONS}" in deck
    assert ".save v(outp) v(outn) v(inp) v(inn) i(vdd)" in deck
    assert "rusage all\ninventory\n" in deck


def test_finer_twotone_deck(rec):
    deck = netlist.twotone(rec, tmax="(10p)/4", options="klu", settle_scale=2)
    bench = rec["bench"]
    tstop = 2 * bench["settle_s"] + bench["window_s"] + bench["lookback_s"]
    assert f".csparam tstop={tstop:.6g}" in deck and ".csparam tmax='(10p)/4'" in deck
    assert ".options klu\n" in deck and "are 3 and\n* 0.5 time constants" in deck


@pytest.mark.parametrize("flo, cap", [(0.7e9, 15e-12), (1.1e9, 13.636e-12), (1.5e9, 10.0e-12)])
def test_step_cap_follows_the_lo_period(flo, cap, tmp_path):
    # by hand: 1 / (66.67 * 1.5 GHz) = 10.0 ps, 1 / (66.67 * 1.1 GHz) = 13.64 ps; at 0.7 GHz
    # the period gives 21.4 ps, over the 15 ps ceiling. ngspice reads the deck's expression.
    deck = (f"* step cap\n.param flo={flo:g}\n.csparam tmax='{netlist.TMAX}'\nr1 a 0 1\nv1 a 0 1\n"
            ".control\nop\necho \"tmax = $&tmax\"\n.endc\n.end\n")
    output = spice.run(deck, tmp_path, "cap.sp", timeout=60)
    assert float(re.search(r"^tmax = (\S+)$", output, re.M).group(1)) == pytest.approx(cap, rel=1e-3)


def test_bank_time_constant(rec):
    # by hand: R_D = 260 ohm/sq * 11.3 um / 2 um = 1469 ohm; per side
    # 2 C_F + C_G = 1.5 fF/um2 * (2 * 72 * 72 + 20 * 20) um2 = 16.152 pF;
    # 4 * 1469 ohm * 16.152 pF = 94.91 ns
    bench = rec["bench"]
    assert bench["bank_tau_s"] == pytest.approx(94.91e-9, rel=1e-3)
    # 1.5 and 0.5 time constants of the band file, rounded up to whole ns: 142.4 -> 143 ns
    assert bench["settle_s"] == pytest.approx(143e-9) and bench["lookback_s"] == pytest.approx(48e-9)


def test_bank_time_constant_follows_the_sizes(rec):
    devices = {name: dict(value) for name, value in rec["devices"].items()}
    tau = netlist.bank_tau(devices)
    devices["RD"]["l"] *= 2
    assert netlist.bank_tau(devices) == pytest.approx(2 * tau)
    devices["CG"]["w"] = devices["CG"]["l"] = 1e-12
    devices["CF"]["w"] /= 2
    assert netlist.bank_tau(devices) == pytest.approx(tau, rel=0.05)


def test_kit_sheet_values():
    # the typical values that bank_tau uses, as the kit's corner files give them
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    res = re.search(r"^\.lib res_typ\s(.*?)^\.endl", (models / "cornerRES.lib").read_text(), re.I | re.M | re.S).group(1)
    cap = re.search(r"^\.lib cap_typ\s(.*?)^\.endl", (models / "cornerCAP.lib").read_text(), re.I | re.M | re.S).group(1)
    assert float(re.search(r"rsh_rppd\s*=\s*([\d.eE+-]+)", res).group(1)) == netlist.RPPD_SHEET
    # F/um2 in the kit, F/m2 here
    assert float(re.search(r"cap_carea\s*=\s*([\d.eE+-]+)", cap).group(1)) * 1e12 == pytest.approx(netlist.CMIM_DENSITY)


def test_startup_deck(rec):
    deck = netlist.startup(rec)
    assert "uic" in deck and "pwl(0 0 'tramp' {vdd})" in deck
    assert ".lib" not in deck


@pytest.mark.parametrize("corner, sheet", [("typ", netlist.RPPD_SHEET), ("bcs", 234.0), ("wcs", 286.0),
                                           ("bcs_mismatch", 234.0)])
def test_sheet_resistance_of_a_res_section(corner, sheet):
    assert spice.sheet_resistance(corner) == sheet


@pytest.mark.parametrize("text, message", [
    (".LIB res_typ\n.param rsh_rppd = 260\n.ENDL res_typ\n", "no section res_bcs"),
    (".LIB res_bcs\n.param rsh_rhigh = 1020\n.ENDL res_bcs\n", "gives rsh_rppd 0 times"),
    (".LIB res_bcs\n.param rsh_rppd = 234\n.param rsh_rppd = 235\n.ENDL res_bcs\n", "gives rsh_rppd 2 times"),
    (".LIB res_bcs\n.param rsh_rppd = 2x4\n.ENDL res_bcs\n", "cannot read rsh_rppd = '2x4'"),
])
def test_sheet_resistance_of_a_garbled_kit(tmp_path, monkeypatch, text, message):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerRES.lib").write_text(text)
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    with pytest.raises(spice.SpiceError, match=message):
        spice.sheet_resistance("bcs")


def test_sheet_resistance_without_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.sheet_resistance("typ")


def test_wiring_of_r_b_only_in_the_pre_layout_netlist():
    rec = netlist.record(band.load(ROOT / "designs" / "npath_gm.toml"), "x")
    assert rec["wiring"]["rb_ohm"] == pytest.approx(140.0)
    lvs = netlist.schematic(rec)
    simulated = netlist.schematic(rec, wiring=True)
    assert "Rwiring_rb" not in lvs and "XRBS sb2 VSS VSS rsil" in lvs
    assert "XRBS sb2 rbw VSS rsil" in simulated and "Rwiring_rb rbw VSS 140" in simulated
    # the two differ in R_B and in the bleeds' supply rail alone
    lines = [line for line in simulated.splitlines() if line not in lvs.splitlines() and not line.startswith("*")]
    assert lines == ["XRBS sb2 rbw VSS rsil w=0.5u l=60u b=0",
                     "Rwiring_rb rbw VSS 140",
                     "XMA3 vbp vbp vddb VDD sg13_lv_pmos w=0.72u l=0.2u ng=1",
                     "XM5 OUTP gpp vddb VDD sg13_lv_pmos w=80u l=0.2u ng=4",
                     "XM6 OUTN gpn vddb VDD sg13_lv_pmos w=80u l=0.2u ng=4",
                     "Rwiring_bleed VDD vddb 5.1"]


def test_band_without_wiring_adds_none(tmp_path):
    text = (ROOT / "designs" / "npath_gm.toml").read_text()
    start = text.index("[wiring]")
    path = tmp_path / "npath_gm.toml"
    path.write_text(text[:start] + text[text.index("\n\n", start):])
    rec = netlist.record(band.load(path), "x")
    assert rec["wiring"]["rb_ohm"] == 0.0
    assert netlist.schematic(rec, wiring=True) == netlist.schematic(rec)
