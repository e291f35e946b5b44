"""The twotone bench's LO: 25% phases that never conduct together, run in ngspice."""

import re

import numpy as np
import pytest

from kranpath import measure, netlist, opcheck, spice

import benchrun

LO_DECK = """* LO phases of the twotone deck
.param vdd={vdd} flo={flo}
{lines}
.control
tran {step} {tstop} 0 {step}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata lo.dat v(lo0) v(lo1) v(lo2) v(lo3)
.endc
.end
"""


def lo_lines(deck):
    keep = (".param lo_", ".func lo_wave", "blo")
    return "\n".join(line for line in deck.splitlines() if line.startswith(keep))


def supplies():
    values = sorted(corner["vdd"] for corner in opcheck.corners(benchrun.LIMITS).values())
    return values[0], values[-1]


@pytest.fixture(scope="module", params=[(7e8, 0), (1.5e9, 1)], ids=["0.7GHz_low_vdd", "1.5GHz_high_vdd"])
def phases(request, tmp_path_factory):
    flo, which = request.param
    vdd = supplies()[which]
    period = 1 / flo
    deck = LO_DECK.format(vdd=vdd, flo=flo, lines=lo_lines(netlist.twotone(benchrun.default_record())),
                          step=f"{period / 4000:.6g}", tstop=f"{2 * period:.6g}")
    folder = tmp_path_factory.mktemp("lo")
    spice.run(deck, folder, name="lo.sp")
    record = measure.read_record(folder / "lo.dat", columns=("v(lo0)", "v(lo1)", "v(lo2)", "v(lo3)"))
    waves = np.array([record[f"v(lo{k})"] for k in range(4)]) / vdd
    return record["time"], waves, period


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    # linear between the two samples
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def test_next_phase_rises_only_below_the_gap_level(phases):
    time, waves, period = phases
    lo = netlist.lo_timing()
    for k in range(4):
        falling, rising = waves[k], waves[(k + 1) % 4]
        starts = crossings(time, rising, 1e-4, True)
        assert len(starts) >= 1
        for start in starts:
            assert np.interp(start, time, falling) <= lo["gap_level"] + 1e-3
        # nowhere do two adjacent phases both stand above the gap level
        assert np.max(np.minimum(falling, rising)) < lo["gap_level"]


def test_high_time_edge_and_swing(phases):
    time, waves, period = phases
    lo = netlist.lo_timing()
    for wave in waves:
        assert wave.max() == pytest.approx(1, abs=1e-6) and wave.min() == pytest.approx(0, abs=1e-6)
        up = crossings(time, wave, 0.5, True)[0]
        down = crossings(time, wave, 0.5, False)
        down = down[down > up][0]
        assert (down - up) / period == pytest.approx(lo["high"], abs=1e-3)
        assert lo["high"] < 0.25
        edge = crossings(time, wave, 0.9, True)[0] - crossings(time, wave, 0.1, True)[0]
        assert edge / period == pytest.approx(netlist.LO_EDGE, rel=0.01)


def test_phase_order(phases):
    # LO0 is centred at t = 0 and each phase follows a quarter period later
    time, waves, period = phases
    for k in range(4):
        centre = (k * period / 4) % period
        assert np.interp(centre, time, waves[k]) == pytest.approx(1, abs=1e-6)
        assert np.interp(centre + period / 2, time, waves[k]) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("edge, gap", [(0, 0.25), (0.1, 0.25), (1 / 40, 0), (1 / 40, 0.5), (float("nan"), 0.25)])
def test_lo_timing_out_of_range(edge, gap):
    with pytest.raises(ValueError, match="out of range"):
        netlist.lo_timing(edge, gap)


def test_lo_timing_without_a_flat_top():
    # a short flat top remains; a longer edge at a higher gap level leaves none
    assert netlist.lo_timing(0.09, 0.45)["flat"] > 0
    with pytest.raises(ValueError, match="leave no flat top"):
        netlist.lo_timing(0.099, 0.49)


def test_one_thread_a_run(tmp_path):
    output = spice.run("* threads\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"threads = $num_threads\"\n.endc\n.end\n", tmp_path)
    assert "threads = 1" in output


SWITCH_DECK = """* bank switch at the LO's gap level
{header}
vg g 0 {gate}
vd d 0 {drain}
xsw d g 0 0 sg13_lv_nmos w={w} l={l} ng={fingers}
.control
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
"""

# A switch is taken as off below 100 nA per square at 50 mV across it
OFF_PER_SQUARE = 100e-9
DRAIN = 0.05


@pytest.mark.parametrize("name", sorted(opcheck.corners(benchrun.LIMITS)))
def test_switch_is_off_at_the_gap_level(name, tmp_path):
    corner = opcheck.corners(benchrun.LIMITS)[name]
    switch = benchrun.default_record()["devices"]["SW"]
    gate = netlist.LO_GAP_LEVEL * corner["vdd"]
    deck = SWITCH_DECK.format(header=spice.corner_header(corner), gate=f"{gate:.6g}", drain=DRAIN,
                              w=netlist.micro(switch["w"]), l=netlist.micro(switch["l"]), fingers=switch["fingers"])
    output = spice.run(deck, tmp_path, name="switch.sp")
    current = float(re.search(r"^id = (\S+)", output, re.M).group(1))
    assert 0 < current < OFF_PER_SQUARE * switch["w"] / switch["l"]
