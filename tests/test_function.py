import numpy as np
import pytest

from joist_lna import function, ngspice
from joist_lna.function import settling_time


# settling time

def test_exponential_settles_where_expected():
    time = np.linspace(0, 300e-9, 30001)
    wave = 0.7 + 0.5 * np.exp(-time / 20e-9)
    # 0.5 exp(-t/20 ns) = 1 mV at t = 20 ns ln(500), about 124.3 ns
    assert settling_time(time, wave, 0.7) == pytest.approx(20e-9 * np.log(500), abs=0.02e-9)


def test_settling_from_below_and_a_late_step():
    time = np.linspace(0, 300e-9, 3001)
    wave = np.where(time < 200e-9, 0.5, 0.6)
    assert settling_time(time, wave, 0.6) == pytest.approx(199.9e-9, abs=0.2e-9)
    assert settling_time(time, wave, 0.5, until=150e-9) == pytest.approx(0.0)


def test_band_is_two_sided_and_in_volts():
    time = np.linspace(0, 100e-9, 101)
    wave = np.full_like(time, 1.0)
    wave[40] = 1.0015
    wave[60] = 0.9985
    assert settling_time(time, wave, 1.0, until=100e-9) == pytest.approx(60e-9)
    assert settling_time(time, wave, 1.0, band=2e-3, until=100e-9) == pytest.approx(0.0)


def test_still_moving_at_the_tone_start():
    time = np.linspace(0, 100e-9, 1001)
    wave = 1.0 + 0.01 * (1 - time / 100e-9) ** 2
    assert settling_time(time, wave, 1.0, until=50e-9) == pytest.approx(50e-9)
    assert settling_time(time, wave, 1.0, until=100e-9) == pytest.approx(68.4e-9, abs=0.2e-9)


@pytest.mark.parametrize("wave", [np.array([0.1, np.nan, 0.2]), np.array([0.1, 0.2])])
def test_garbled_input_fails(wave):
    with pytest.raises(ValueError):
        settling_time(np.array([0.0, 1e-9, 2e-9]), wave, 0.2)


def test_no_sample_before_the_tone_fails():
    with pytest.raises(ValueError):
        settling_time(np.array([1e-6, 2e-6]), np.array([0.1, 0.1]), 0.1, until=1e-9)


# nodes without a DC path

NETLIST = """* cells
.subckt lna_core rfin d1 vss
X0 d1 g rfin vss sg13_lv_nmos w=2u l=0.13u
Cw1 d1 body 1e-15
Cw2 body vss 2e-15
Cw3 tied vss 1e-15
Rfloat0 body 0 1e15
Rfloat1 tied 0 1e15
R1 tied d1 1k
.ends lna_core
.subckt lna_bias a b
Rfloat9 a 0 1e15
.ends lna_bias
"""


def test_floating_nodes_are_those_with_only_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    # 'tied' also has a resistor, and the other cell is not the core
    assert function.floating_nodes(netlist) == {"xdut.xcore.body"}


def test_schematic_core_has_none(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_bias a b\n.ends\n")
    assert function.floating_nodes(netlist) == set()


# trusted DC levels

def test_levels_agree_and_leave_out_floating_nodes():
    dc = {"d1": 0.9, "d2": 0.7, "xdut.xcore.body": 0.0}
    long = {"d1": 0.9004, "d2": 0.7, "xdut.xcore.body": 0.39}
    levels, (node, difference) = function.trusted_levels(dc, long, {"xdut.xcore.body"})
    assert levels == {"d1": 0.9, "d2": 0.7}
    assert node == "d1" and difference == pytest.approx(0.4e-3)


def test_levels_that_disagree_fail():
    with pytest.raises(ValueError, match="d2 1.50 mV apart"):
        function.trusted_levels({"d1": 0.9, "d2": 0.7}, {"d1": 0.9, "d2": 0.7015}, set())


def test_levels_of_different_nodes_fail():
    with pytest.raises(ValueError, match="different nodes"):
        function.trusted_levels({"d1": 0.9}, {"d1": 0.9, "d2": 0.7}, set())


# power-up against DC

def binary_raw(path, names, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_power_up_read_from_a_binary_raw(tmp_path):
    raw = tmp_path / "up.raw"
    binary_raw(raw, ["time", "v(d1)", "x.n#int"], [[0, 0, 0], [200e-9, 0.5, 0.1], [function.TONE_START, 0.9, 0.2]])
    time, waves = function.power_up(raw)
    assert list(time) == [0, 200e-9, function.TONE_START]
    assert list(waves) == ["d1"] and waves["d1"][-1] == 0.9


def test_power_up_that_stops_elsewhere_fails(tmp_path):
    raw = tmp_path / "up.raw"
    binary_raw(raw, ["time", "v(d1)"], [[0, 0], [100e-9, 0.9]])
    with pytest.raises(ngspice.SimulationError, match="not at the tone's start"):
        function.power_up(raw)


def test_node_off_its_level_at_the_tone_fails():
    time = np.array([0.0, 100e-9, function.TONE_START])
    waves = {"d1": np.array([0.0, 0.9, 0.9]), "d2": np.array([0.0, 0.6, 0.6985])}
    offsets, settled = function.judge(time, waves, {"d1": 0.9, "d2": 0.699})
    assert offsets["d2"] == pytest.approx(0.5e-3) and settled["d1"] == pytest.approx(0.0)
    with pytest.raises(ValueError, match="d2 by 1.50 mV"):
        function.judge(time, waves, {"d1": 0.9, "d2": 0.7})
    with pytest.raises(ValueError, match="holds no d3"):
        function.judge(time, waves, {"d3": 0.1})


# the deck

def test_deck_holds_the_step_to_2_ps_only_after_the_tone_start():
    class Setup:
        vdd, temp = 1.2, 27.0

    lines = function.control(Setup())
    order = [next(index for index, line in enumerate(lines) if line.startswith(word))
             for word in ("op", "*seed zero", "set nostepsizelimit", "stop when", "tran 2e-12",
                          "unset nostepsizelimit", "write function_powerup.raw", "resume", "wrdata")]
    assert order == sorted(order)
    assert lines[order[3]] == f"stop when time = {function.TONE_START:g}"
    assert lines[order[4]] == f"tran 2e-12 {function.WINDOW[1]:g}"
    assert any(line.startswith("*seed code=8 ") for line in lines[:order[0]])


def test_report_of_a_finished_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(function, "LONG_RAW", "long.raw")
    nodes = ["xdut.d1", "xdut.d2", "outp", "outn", "xdut.xcore.body"]
    dc = [0.9, 0.7, 0.35, 0.35, 0.0]
    for name, values in (("function_dc.raw", dc), ("long.raw", dc[:4] + [0.4])):
        binary_raw(tmp_path / name, [f"v({node})" for node in nodes], [values])
    binary_raw(tmp_path / function.POWERUP_RAW, ["time"] + [f"v({node})" for node in nodes],
               [[0.0, 0, 0, 0, 0, 0], [100e-9, 0.5, 0.7, 0.35, 0.35, 0.2], [250e-9] + dc[:4] + [0.3],
                [function.TONE_START] + dc[:4] + [0.4]])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    time = np.linspace(function.TONE_START, function.WINDOW[1], 7001)
    pad = 3e-3 * np.sin(2 * np.pi * function.TONE * time)
    rows = np.column_stack([time, pad, time, 0.35 + 2 * pad, time, 0.35 - 2 * pad, time, pad, time, pad])
    np.savetxt(tmp_path / function.TONE_TABLE, rows)
    function.report(tmp_path, netlist)
    out = capsys.readouterr().out
    assert f"gain_db = {20 * np.log10(4):.4f}" in out
    assert "settle_d1_ns = 100.00" in out and "settle_d2_ns = 0.00" in out
    assert "no DC path: xdut.xcore.body" in out and "nodes judged: 4" in out
