import re
from pathlib import Path

import benchrun
import pytest

from kranpath import netlist, opcheck, opmargin, spice

HERE = Path(__file__).resolve().parent
EXTRACTED = HERE / "fixtures" / "opmargin" / "npath_gm_extracted.spice"
SCHEMATIC = HERE / "cases" / "opmargin" / "npath_gm_schematic.spice"
ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")

# Fake operating point: node voltages by schematic net, V_Dsat 0.1 V everywhere
VOLTS = {"vdd": 1.2, "outp": 0.7, "c1p": 0.3, "p1": 0.7, "st": 0.0, "xn": 0.5, "bn0": 0.5}
VDSAT = 0.1
STATISTICS = "Total iterations = 42\nTotal analysis time (seconds) = 0.25\n"


def vdss(finger, model="sg13_lv_nmos"):
    return f"{opcheck.instance(finger, model)}[vdss]"


def fake_output(deck, values):
    lines = []
    for line in deck.splitlines():
        if not line.startswith("print "):
            continue
        for vector in line.split()[1:]:
            if vector in values:
                value = values[vector]
            elif vector.endswith("[vdss]"):
                value = VDSAT
            elif vector.endswith("[ids]"):
                value = 1e-4
            elif vector == "i(vdd)":
                value = -4e-3
            else:
                node = vector[2:-1].removeprefix("xdut.")
                value = VOLTS.get(opmargin.net_base(node), 0.0)
            if value is not None:
                lines.append(f"{vector} = {value}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """Environment of a sign-off run on the excerpt, with ngspice replaced by fixed values."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    values = {}
    statistics = [STATISTICS]

    def run(deck, folder, name="deck.sp", timeout=600):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / name).write_text(deck)
        return fake_output(deck, values) + statistics[0]

    monkeypatch.setattr(spice, "run", run)
    return {"values": values, "statistics": statistics, "folder": tmp_path / "run"}


def run_main(capsys, argv=None):
    code = opmargin.main([str(SCHEMATIC)] if argv is None else argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, captured


# Mapping of extracted fingers to schematic devices

def mapped(extracted=None, schematic=None):
    extracted = EXTRACTED.read_text() if extracted is None else extracted
    schematic = SCHEMATIC.read_text() if schematic is None else schematic
    fingers, dummies = opmargin.mapping(extracted, schematic)
    return {finger["finger"]: finger for finger in fingers}, dict(dummies)


def test_excerpt_maps_to_its_devices():
    fingers, dummies = mapped()
    assert {name: finger["device"] for name, finger in fingers.items()} == {
        "0": "S0N", "4": "M1", "6": "M1", "7": "M3", "16": "MS1", "18": "M3", "29": "M5", "44": "MB3", "176": "M5"}
    assert dummies == {"32": "drain, gate and source on tl", "52": "drain, gate and source on vdd",
                       "70": "drain, gate and source on vss"}


def test_swapped_drain_and_source_are_turned_round():
    fingers, _ = mapped()
    as_drawn = {name: (finger["drain"], finger["source"]) for name, finger in fingers.items()}
    assert as_drawn["4"] == ("c1p__a_21212_14226t8", "VSS__label4xt40")
    assert as_drawn["6"] == ("c1p__a_21212_14226t17", "VSS__label4xt73")
    assert as_drawn["7"] == ("OUTP__label7xt4", "c1p__a_21212_14226t0")
    assert as_drawn["18"] == ("OUTP__label7xt4", "c1p__a_21212_14226t3")
    assert as_drawn["29"] == ("OUTP__label7xt0", "VDD__label5xt5")
    assert as_drawn["176"] == ("OUTP__label7xt3", "VDD__label5xt29")


def test_nets_are_matched_without_case():
    fingers, _ = mapped(extracted=EXTRACTED.read_text().replace("OUTP__", "outp__"),
                        schematic=SCHEMATIC.read_text().replace(" c1p ", " C1P "))
    assert fingers["7"]["device"] == "M3" and fingers["7"]["drain"] == "outp__label7xt4"


def test_supply_finger_without_a_match_is_a_dummy():
    text = EXTRACTED.read_text().replace("VSS__label4xt127", "VDD__label5xt47")
    _, dummies = mapped(extracted=text)
    assert dummies["70"] == "drain, gate and source on the supplies"

    # The same finger with a schematic device to match is judged
    schematic = SCHEMATIC.read_text().replace(".ends", "XMT VSS VDD VSS VSS sg13_lv_nmos w=18u l=0.13u ng=1\n.ends")
    fingers, dummies = mapped(extracted=text, schematic=schematic)
    assert fingers["70"]["device"] == "MT" and "70" not in dummies


@pytest.mark.parametrize("old, new", [("gp__a_14104_2522t2 ", "gn__a_14104_2522t2 "),
                                      ("w=18u l=0.13u pre_layout=0\nX7", "w=18u l=0.2u pre_layout=0\nX7")])
def test_finger_matching_nothing_fails(old, new):
    text = EXTRACTED.read_text()
    assert text.count(old) == 1
    with pytest.raises(opmargin.MarginError, match=r"no schematic device fits the line 'X6 VSS__label4xt73"):
        mapped(extracted=text.replace(old, new))


def test_finger_matching_two_devices_fails():
    schematic = SCHEMATIC.read_text().replace(".ends", "XM1B VSS gp c1p VSS sg13_lv_nmos w=18u l=0.13u ng=1\n.ends")
    with pytest.raises(opmargin.MarginError, match=r"the line 'X4 c1p__a_21212_14226t8 .*' fits M1 and M1B"):
        mapped(schematic=schematic)


def test_schematic_device_without_fingers_fails():
    schematic = SCHEMATIC.read_text().replace(".ends", "XMB1 n1 n1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1\n.ends")
    with pytest.raises(opmargin.MarginError, match="no extracted finger of MB1"):
        mapped(schematic=schematic)


@pytest.mark.parametrize("length, message", [("l=0.13q", "cannot read the length '0.13q'"), ("", "no length")])
def test_missing_or_garbled_length_fails(length, message):
    text = EXTRACTED.read_text().replace("w=1u l=0.13u", f"w=1u {length}")
    with pytest.raises(opmargin.MarginError, match=message):
        mapped(extracted=text)


# The bench, with ngspice replaced

def test_bench_prints_one_figure(bench, capsys):
    code, figures, captured = run_main(capsys)
    assert code == 0, captured.err
    # M1: 0.3 V across, 0.1 V of it V_Dsat; MS1 and S0N are not judged
    assert figures == {"op_margin_mv": pytest.approx(200)}
    assert [line for line in captured.out.splitlines() if "=" in line] == ["op_margin_mv = 200.0000"]
    assert re.search(r"^M5 +2 +X29 +-0\.500 +0\.100 +400\.0 mV$", captured.out, re.M)
    assert re.search(r"^S0N .*bank switch", captured.out, re.M)
    assert "dummy, drain, gate and source on tl: X32" in captured.out
    assert "42 Newton iterations" in captured.out
    deck = (bench["folder"] / opmargin.DECK).read_text()
    assert ".include " + str(Path(bench["folder"].parent / "header.spice").resolve()) in deck
    assert "vlo0 lo0 0 0\n" in deck and "print v(xdut.outp__label7xt4) v(xdut.c1p__a_21212_14226t3)" in deck
    assert (bench["folder"] / opmargin.LOG).is_file()


@pytest.mark.parametrize("margin, under", [(0.0499, True), (0.0501, False)])
def test_margin_just_past_the_limit(bench, capsys, margin, under):
    bench["values"][vdss("4")] = 0.3 - margin
    code, figures, captured = run_main(capsys)
    assert code == 0, captured.err
    assert figures["op_margin_mv"] == pytest.approx(margin * 1e3)
    row = re.search(r"^M1 .*$", captured.out, re.M).group(0)
    assert row.split()[:7] == ["M1", "2", "X4", "+0.300", f"{0.3 - margin:.3f}", f"{margin * 1e3:.1f}", "mV"]
    assert row.endswith("under 50 mV") == under


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_smallest_finger_of_a_device(bench, capsys, first, second):
    bench["values"][vdss("4")] = 0.3 - first
    bench["values"][vdss("6")] = 0.3 - second
    code, figures, captured = run_main(capsys)
    assert code == 0, captured.err
    assert figures["op_margin_mv"] == pytest.approx(30)
    finger = "X4" if first < second else "X6"
    assert f"at M1 (finger {finger})" in captured.out


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_smallest_device(bench, capsys, first, second):
    bench["values"][vdss("4")] = 0.3 - first
    bench["values"][vdss("7")] = 0.4 - second
    code, figures, captured = run_main(capsys)
    assert code == 0, captured.err
    assert figures["op_margin_mv"] == pytest.approx(30)
    assert ("at M1 (finger X4)" if first < second else "at M3 (finger X7)") in captured.out


def test_exempt_devices_set_no_figure(bench, capsys):
    bench["values"][vdss("16")] = 0.9
    bench["values"][vdss("0")] = 0.9
    code, figures, captured = run_main(capsys)
    assert code == 0, captured.err
    assert figures["op_margin_mv"] == pytest.approx(200)


@pytest.mark.parametrize("vector, value, message", [
    (vdss("29", "sg13_lv_pmos"), "garbled", "cannot read"),
    (vdss("29", "sg13_lv_pmos"), None, r"\[vdss\] missing"),
    ("v(xdut.c1p__a_21212_14226t3)", None, r"v\(xdut.c1p__a_21212_14226t3\) missing"),
    ("v(xdut.c1p__a_21212_14226t3)", "nan", "not finite"),
    ("i(vdd)", None, r"i\(vdd\) missing"),
])
def test_missing_or_garbled_value_fails(bench, capsys, vector, value, message):
    bench["values"][vector] = value
    code, figures, captured = run_main(capsys)
    assert code == 1 and figures == {}
    assert re.search(message, captured.err)


@pytest.mark.parametrize("statistics", ["", "Total iterations = 42\n", STATISTICS.replace("42", "forty")])
def test_missing_or_garbled_statistics_fail(bench, capsys, statistics):
    bench["statistics"][0] = statistics
    code, figures, captured = run_main(capsys)
    assert code == 1 and figures == {}
    assert "opmargin.log" in captured.err


@pytest.mark.parametrize("name", ENVIRONMENT)
def test_missing_environment_fails(bench, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    code, figures, captured = run_main(capsys)
    assert code == 1 and figures == {}
    assert f"{name} is not set" in captured.err


def test_missing_files_fail(bench, monkeypatch, capsys, tmp_path):
    code, _, captured = run_main(capsys, [str(tmp_path / "none.spice")])
    assert code == 1 and "cannot read" in captured.err and "none.spice" in captured.err
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none_header.spice"))
    code, _, captured = run_main(capsys)
    assert code == 1 and "none_header.spice: file not found" in captured.err


def test_failed_simulation_fails(bench, monkeypatch, capsys):
    def run(deck, folder, name="deck.sp", timeout=600):
        raise spice.SpiceError("ngspice failed on opmargin.sp (exit 1): Error: no convergence")

    monkeypatch.setattr(spice, "run", run)
    code, figures, captured = run_main(capsys)
    assert code == 1 and figures == {}
    assert "no convergence" in captured.err


def test_no_judged_device_fails(bench, monkeypatch, capsys, tmp_path):
    schematic = tmp_path / "switch.spice"
    schematic.write_text(SCHEMATIC.read_text().split("XMB3")[0] + "XS0N xn LO0 bn0 VSS sg13_lv_nmos w=32u l=0.13u ng=2\n.ends\n")
    extracted = tmp_path / "switch_extracted.spice"
    kept = [line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X") or line.startswith(("X0 ", "X32 "))]
    extracted.write_text("\n".join(kept) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    code, figures, captured = run_main(capsys, [str(schematic)])
    assert code == 1 and figures == {}
    assert "no transistor left to judge" in captured.err


# Through ngspice: the pre-layout schematic, where each device is its own finger

def test_schematic_agrees_with_opcheck(monkeypatch, capsys, tmp_path):
    corner = benchrun.corner("tt")
    schematic = tmp_path / "npath_gm.spice"
    schematic.write_text(netlist.schematic(benchrun.default_record()))
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header(corner))

    result = opmargin.run(schematic, header, tmp_path / "run", schematic, "tt")
    assert result["dummies"] == [] and set(result["fingers"].values()) == {1}
    assert result["cost"]["iterations"] > 0
    expected = opcheck.run(schematic, corner)
    assert set(result["worst"]) == set(expected["devices"])
    for name, (value, finger, _) in result["worst"].items():
        assert finger == name
        assert value == pytest.approx(opcheck.margin(expected["devices"][name]), abs=1e-4), name

    # The bench's own entry point gives the same figure
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "main"))
    code, figures, captured = run_main(capsys, [str(schematic)])
    assert code == 0, captured.err
    value, name = opcheck.margins(expected)[0]
    assert figures == {"op_margin_mv": pytest.approx(value * 1e3, abs=0.1)}
    assert f"at {name} (finger X{name})" in captured.out
