import itertools
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from joist_lna import loops, ngspice
from joist_lna.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(0, 10, 401)


def poles(gain, *corners):
    def transfer(freq):
        freq = np.asarray(freq, dtype=float)
        return gain / np.prod([1 + 1j * freq / corner for corner in corners], axis=0)
    return transfer


def reference(transfer, corners):
    """Crossover and margin of a real-pole loop, solved on the continuous function."""
    crossover = brentq(lambda freq: abs(transfer(freq)) - 1, 1.0, 1e10, xtol=1e-6, rtol=1e-12)
    phase = -sum(math.degrees(math.atan(crossover / corner)) for corner in corners)
    return crossover, 180 + phase


# margin of synthetic loops

@pytest.mark.parametrize("gain, corners", [
    (1000.0, (1e4, 1e7)),
    (300.0, (2e4, 5e6)),
    (100.0, (1e6, 2e7, 5e7)),
    (3000.0, (1e3, 3e7, 3e8)),
])
def test_margin_of_pole_loops(gain, corners):
    transfer = poles(gain, *corners)
    crossover, degrees = reference(transfer, corners)
    found = loops.margin(FREQ, transfer(FREQ))
    assert found.degrees == pytest.approx(degrees, abs=0.3)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_two_pole_loop_of_textbook_margin():
    # second pole on the crossover of the first alone, so 180 - 90 - 38.2 degrees
    transfer = poles(1e4, 1.0, 1e4)
    found = loops.margin(np.logspace(-1, 8, 361), transfer(np.logspace(-1, 8, 361)))
    assert found.crossover_hz == pytest.approx(1e4 * math.sqrt((math.sqrt(5) - 1) / 2), rel=0.01)
    assert found.degrees == pytest.approx(51.8, abs=0.3)


def test_unstable_loop_has_negative_margin():
    corners = (1e6, 1e6, 1e6)
    transfer = poles(1000.0, *corners)
    crossover, degrees = reference(transfer, corners)
    assert degrees < -60
    assert loops.margin(FREQ, transfer(FREQ)).degrees == pytest.approx(degrees, abs=0.3)


def test_least_margin_over_two_crossings():
    # a resonance lifts the gain above unity again past the first crossover
    freq = np.logspace(3, 10, 561)
    resonance = 1 / (1 - (freq / 3e8) ** 2 + 1j * freq / 3e8 / 40)
    gain = poles(100.0, 1e6)(freq) * resonance
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)) == 3
    found = loops.margin(freq, gain)
    assert found.crossover_hz > 3e8
    assert found.degrees < 0


def test_positive_feedback_fails():
    transfer = poles(1000.0, 1e4, 1e7)
    with pytest.raises(ValueError, match="positively"):
        loops.margin(FREQ, -transfer(FREQ))


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="never crosses"):
        loops.margin(FREQ, poles(0.5, 1e4)(FREQ))


def test_loop_above_unity_to_the_end_fails():
    with pytest.raises(ValueError, match="no unity crossing"):
        loops.margin(FREQ, poles(1e9, 1e4)(FREQ))


def test_gain_that_is_not_finite_fails():
    gain = poles(1000.0, 1e4, 1e7)(FREQ)
    gain[200] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        loops.margin(FREQ, gain)


# least over loops and codes

def test_least_in_any_order():
    margins = {("vg1", 0): loops.Margin(88.0, 1e7, 48.0), ("vg3", 8): loops.Margin(61.5, 6e7, 48.0),
               ("vg2", 15): loops.Margin(73.0, 1e8, 50.0), ("vg2", 0): loops.Margin(120.0, 2e7, 53.0)}
    for order in itertools.permutations(margins):
        key, worst = loops.least({each: margins[each] for each in order})
        assert key == ("vg3", 8)
        assert worst.degrees == 61.5


def test_least_refuses_nan_and_nothing():
    with pytest.raises(ValueError, match="nan"):
        loops.least({("vg1", 0): loops.Margin(70.0, 1e7, 48.0), ("vg3", 0): loops.Margin(math.nan, 1e7, 48.0)})
    with pytest.raises(ValueError, match="no loop margins"):
        loops.least({})


# combination of the two probe runs

def test_loop_gain_takes_out_the_loading():
    # driver of open-loop gain A and output impedance Za into a gate side of impedance Zb
    freq = np.logspace(3, 9, 61)
    forward = poles(500.0, 1e5, 5e7)(freq)
    driver = 2e3 + 0j
    gate = 1 / (1 / 3e3 + 2j * np.pi * freq * 2e-12)
    gate_voltage = 1 / (1 + forward + driver / gate)
    supernode = 1 / (1 / gate + (1 + forward) / driver)
    probe_current = (1 + forward) * supernode / driver
    expected = forward * gate / (driver + gate)
    assert loops.loop_gain(gate_voltage, probe_current) == pytest.approx(expected, rel=1e-9)
    assert not np.allclose(1 / gate_voltage - 1, expected, rtol=0.1)


# probe in the bias netlist

BIAS = (ROOT / "spice" / "lna_bias.spice").read_text()


def test_probe_breaks_each_replica_gate():
    probed = loops.probe(BIAS)
    assert "xm1rep drain1 probe_vg1 source1 vss sg13_lv_nmos w=2u l=0.13u ng=1" in probed
    assert "vprobe_vg1 probe_vg1 vg1 dc 0 ac 0" in probed
    assert "iprobe_vg1 0 probe_vg1 dc 0 ac 0" in probed
    assert "xm2rep drain2 probe_vg2 vss vss" in probed
    assert "vprobe_vg3 probe_vg3 vg3 dc 0 ac 0" in probed
    assert "xshift1 vg1 shift drain1 drain1" in probed


def test_probe_reads_continued_lines():
    netlist = ".subckt lna_bias a b vss\nxm1rep a\n+ b vss vss sg13_lv_nmos\n+ w=2u l=0.13u\n.ends\n"
    probed = loops.probe(netlist, {"vg1": "xm1rep"})
    assert "xm1rep a probe_vg1 vss vss sg13_lv_nmos w=2u l=0.13u" in probed
    assert "vprobe_vg1 probe_vg1 b dc 0 ac 0" in probed


def test_probe_of_missing_instance_fails():
    with pytest.raises(ValueError, match="0 instances named xm9rep"):
        loops.probe(BIAS, {"vg9": "xm9rep"})


def test_probe_of_instance_without_gate_fails():
    with pytest.raises(ValueError, match="gate is not found"):
        loops.probe(BIAS, {"vg1": "xc1"})


def test_probe_outside_the_bias_block_fails():
    with pytest.raises(ValueError, match="defines lna_bias 0 times"):
        loops.probe(BIAS.replace("lna_bias", "other_bias"))


# tables of the two runs

def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        loops.read_loop(tmp_path, "vg1", 0)


def test_garbled_run_fails():
    with pytest.raises(SimulationError, match="not a row of numbers"):
        loops.read_loop(CASES, "loop_garbled", 0)


def test_real_table_is_not_a_probe_run():
    with pytest.raises(SimulationError, match="not complex"):
        loops.read_loop(CASES, "loop_real", 0)


# ideal loop in ngspice

IDEAL = """* ideal loop broken by the probe
g1 0 n1 probe_ideal 0 1m
r1 n1 0 100k
c1 n1 0 159.155p
e2 n2 0 n1 0 1
r2 n2 n3 1k
c2 n3 0 15.9155p
e3 n4 0 n3 0 -10
ra n4 drive 1k
rb probe_ideal 0 1k
cb probe_ideal 0 10p
{probe}
.control
{runs}
.endc
.end
"""


def test_ideal_loop_in_ngspice(tmp_path):
    deck = IDEAL.format(probe="\n".join(loops.probe_lines("ideal", "drive")),
                        runs="\n".join(loops.probe_runs("ideal", 0, path="", sweep="dec 40 1 10G")))
    ngspice.run(deck, tmp_path, "ideal", outputs=["ideal_code0_voltage.txt", "ideal_code0_current.txt"])
    freq, gain = loops.read_loop(tmp_path, "ideal", 0)

    # 60 dB forward, halved by ra into rb, poles at 10 kHz, 10 MHz and 31.8 MHz
    def transfer(freq):
        omega = 2j * np.pi * np.asarray(freq, dtype=float)
        forward = 1000 / ((1 + omega * 100e3 * 159.155e-12) * (1 + omega * 1e3 * 15.9155e-12))
        gate = 1 / (1 / 1e3 + omega * 10e-12)
        return forward * gate / (1e3 + gate)

    # wrdata keeps six digits, which leaves too few where T is near 1e-8
    shown = freq <= 1e9
    assert gain[shown] == pytest.approx(transfer(freq[shown]), rel=1e-3)
    crossover = brentq(lambda each: abs(transfer(each)) - 1, 1e3, 1e9, rtol=1e-12)
    found = loops.margin(freq, gain)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.degrees == pytest.approx(180 + math.degrees(np.angle(transfer(crossover))), abs=0.3)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(500), abs=0.01)


# positive feedback loop of the constant-gm cell

def test_peak_of_cell_loop():
    transfer = poles(-0.5, 1e5, 1e8)
    found = loops.peak(FREQ, transfer(FREQ))
    assert found.gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert found.freq_hz == FREQ[0]


def test_peak_finds_a_resonance_above_dc():
    freq = np.logspace(3, 10, 561)
    resonance = 1 / (1 - (freq / 3e7) ** 2 + 1j * freq / 3e7 / 5)
    found = loops.peak(freq, poles(-0.4, 1e9)(freq) * resonance)
    assert found.gain_db > 20 * math.log10(0.4 * 4)
    assert found.freq_hz == pytest.approx(3e7, rel=0.05)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(0.4), abs=0.01)


def test_peak_of_negative_feedback_fails():
    with pytest.raises(ValueError, match="negatively"):
        loops.peak(FREQ, poles(0.5, 1e5)(FREQ))


def test_peak_of_gain_that_is_not_finite_fails():
    gain = poles(-0.5, 1e5)(FREQ)
    gain[10] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        loops.peak(FREQ, gain)


def test_peak_of_short_table_fails():
    with pytest.raises(ValueError, match="too short"):
        loops.peak(FREQ[:1], poles(-0.5, 1e5)(FREQ[:1]))


def test_cell_limit_is_below_unity():
    assert loops.CELL_GAIN_MAX_DB < 0


def test_probe_breaks_slope_and_cell_loops():
    probed = loops.probe(BIAS, loops.LOOPS | loops.CELL_LOOPS)
    assert "vprobe_cell probe_cell cell_top dc 0 ac 0" in probed
    assert "xcp1 cell_p1 probe_cell vdd vdd sg13_lv_pmos" in probed
    assert "xcp2 cell_p2 cell_top vdd vdd" in probed
    assert "xrt loop_source probe_slope_tail vss vss" in probed
    assert "vprobe_slope_trim probe_slope_trim trim_drain dc 0 ac 0" in probed
    assert "vprobe_slope_cell probe_slope_cell cell_drain dc 0 ac 0" in probed


def test_ideal_positive_loop_in_ngspice(tmp_path):
    # the ideal loop with its last stage at +0.01, so T = -500 * 0.001 at DC
    deck = IDEAL.replace("e3 n4 0 n3 0 -10", "e3 n4 0 n3 0 0.01").format(
        probe="\n".join(loops.probe_lines("ideal", "drive")),
        runs="\n".join(loops.probe_runs("ideal", 0, path="", sweep="dec 40 1 10G")))
    ngspice.run(deck, tmp_path, "ideal", outputs=["ideal_code0_voltage.txt", "ideal_code0_current.txt"])
    freq, gain = loops.read_loop(tmp_path, "ideal", 0)
    assert gain[0].real == pytest.approx(-0.5, rel=1e-3)
    found = loops.peak(freq, gain)
    assert found.gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    with pytest.raises(ValueError, match="positively"):
        loops.margin(freq, gain)

# level loop: held, idle or lost

LEVEL_GAIN = poles(100.0, 1e5, 2e8)(FREQ)
IDLE_GAIN = poles(0.01, 1e5)(FREQ)


def test_level_held_is_judged_by_its_margin():
    points = loops.level_points((CASES / "level_held.txt").read_text())
    assert points[15] == pytest.approx(loops.LevelPoint(0.6845113, 0.6836498, 11.2128e-3))
    state, found = loops.judge_level(points[15], FREQ, LEVEL_GAIN)
    crossover, degrees = reference(poles(100.0, 1e5, 2e8), (1e5, 2e8))
    assert state == "held"
    assert found.degrees == pytest.approx(degrees, abs=0.3)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)


def test_level_idle_above_its_target_passes():
    points = loops.level_points((CASES / "level_idle.txt").read_text())
    state, gain_db = loops.judge_level(points[0], FREQ, IDLE_GAIN)
    assert state == "idle"
    assert gain_db == pytest.approx(-40.0, abs=0.01)


def test_level_lost_below_its_target_fails_and_says_why():
    points = loops.level_points((CASES / "level_lost.txt").read_text())
    assert points[8].bleed == pytest.approx(4.415e-3)
    with pytest.raises(ValueError, match=r"d2 is 0\.5582 V against its target of 0\.6836 V with the bleed at 4\.415 mA"):
        loops.judge_level(points[8], FREQ, IDLE_GAIN)
    # a loop gain above unity does not rescue a lost target
    with pytest.raises(ValueError, match="run out of current"):
        loops.judge_level(points[15], FREQ, LEVEL_GAIN)


def test_level_within_tolerance_under_its_target_is_held():
    point = loops.LevelPoint(0.6836 - 0.004, 0.6836, 16e-3)
    assert loops.judge_level(point, FREQ, LEVEL_GAIN)[0] == "held"
    with pytest.raises(ValueError, match="run out"):
        loops.judge_level(point._replace(d2=0.6836 - 0.006), FREQ, LEVEL_GAIN)


def test_level_points_garbled_or_missing_fail():
    with pytest.raises(SimulationError, match="not a level point"):
        loops.level_points((CASES / "level_garbled.txt").read_text())
    held = (CASES / "level_held.txt").read_text()
    with pytest.raises(SimulationError, match="no level point printed for code 15"):
        loops.level_points("\n".join(line for line in held.splitlines() if not line.startswith("level_point 15")))
    with pytest.raises(SimulationError, match="printed twice"):
        loops.level_points(held + "level_point 8 0.69 0.68 -1e-3\n")


def test_level_lines_name_the_macro_nets():
    lines = loops.level_lines(8)
    assert lines[0] == "op"
    assert lines[1] == ("echo level_point 8 $&v(xdut.d2) $&v(xdut.xbias.level) "
                        "$&@n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids]")
