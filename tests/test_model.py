import math
import os
from pathlib import Path

import numpy as np
import pytest

from joist_lna import bench, model, records, sweep

CASES = Path(__file__).parent / "cases"


# split netlist

def test_split_parts_the_buffer_from_the_spirals():
    text, fed = model.split(bench.MACRO.read_text())
    assert fed == ["b1", "b2"]
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "lna_split"] and head[-4:] == ["b1", "b2", "bin1", "bin2"]
    buffers = [line for line in text.splitlines() if line.split()[-1:] == ["lna_buf"]]
    assert buffers[0].split()[1:3] == ["bin1", "bin2"]
    assert text.rstrip().endswith(".ends lna_split")
    macro_lines = [line for line in bench.MACRO.read_text().splitlines() if line.strip() and not line.startswith("*")]
    split_lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert len(macro_lines) == len(split_lines)


@pytest.mark.parametrize("garble", ["no_buffer", "two_buffers", "no_ends", "no_macro"])
def test_split_of_a_garbled_macro_fails(garble):
    text = bench.MACRO.read_text()
    line = next(line for line in text.splitlines() if line.split()[-1:] == ["lna_buf"])
    if garble == "no_buffer":
        text = text.replace(line, "")
    elif garble == "two_buffers":
        text = text.replace(line, line + "\n" + line.replace("xbuf", "xbuf2"))
    elif garble == "no_ends":
        text = text.replace(".ends lna", "")
    else:
        text = text.replace(".subckt lna ", ".subckt other ")
    with pytest.raises(ValueError):
        model.split(text)


# composition of the blocks

def blocks_of(z, buffer_y, buffer, open_):
    count = 3
    return {"z": np.broadcast_to(np.asarray(z, dtype=complex), (count, 2, 2)),
            "buffer_y": np.broadcast_to(np.asarray(buffer_y, dtype=complex), (count, 2, 2)),
            "buffer": np.broadcast_to(np.asarray(buffer, dtype=complex), (count, 2, 2)),
            "open": np.broadcast_to(np.asarray(open_, dtype=complex), (count, 2))}


def test_unloaded_blocks_compose_to_their_product():
    composed = model.compose(blocks_of(np.zeros((2, 2)), np.eye(2) * 1e-3, np.eye(2) * 0.8, [2.0, -2.0]))
    assert composed == pytest.approx(np.full(3, 0.8 * 4.0))


def test_loading_divides_as_a_resistive_divider():
    # 100 ohm behind each spiral end into 1/300 S of buffer input: 3/4 of the open voltage
    composed = model.compose(blocks_of(np.eye(2) * 100.0, np.eye(2) / 300.0, [[1.0, 0.0], [0.0, 1.0]], [2.0, -1.0]))
    assert composed == pytest.approx(np.full(3, 0.75 * 3.0))


def test_buffer_pole_and_gain_are_recovered():
    freq = np.linspace(0.5e9, 20e9, 50)
    gain = 0.8 / (1 + 1j * freq / 25e9)
    buffer = np.zeros((len(freq), 2, 2), dtype=complex)
    buffer[:, 0, 0] = buffer[:, 1, 1] = gain
    found_gain, found_pole = model.buffer_pole(freq, buffer)
    assert found_gain == pytest.approx(0.8, rel=1e-9)
    assert found_pole == pytest.approx(25e9, rel=1e-9)


def test_buffer_with_no_pole_fails():
    freq = np.linspace(0.5e9, 20e9, 50)
    buffer = np.zeros((len(freq), 2, 2), dtype=complex)
    buffer[:, 0, 0] = buffer[:, 1, 1] = 0.8 * (1 + 1j * freq / 25e9)
    with pytest.raises(ValueError):
        model.buffer_pole(freq, buffer)


def test_admittance_branch_matches_its_poles_and_residues():
    class Shape:
        poles = np.array([-0.5 + 1.0j, -0.5 - 1.0j])
        residues = np.array([0.01 + 0.002j, 0.01 - 0.002j])

    branch = model.admittance_branch(Shape)
    s = 2j * math.pi * 3e9
    normalised = s / model.fit.NORM_HZ
    expected = sum(residue / (normalised - pole) for residue, pole in zip(Shape.residues, Shape.poles))
    found = (branch["yn0"] + branch["yn1"] * s) / (1 + branch["yd1"] * s + branch["yd2"] * s ** 2)
    assert found == pytest.approx(expected, rel=1e-9)


def test_netlist_kind_reads_the_cells_header(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench model\n* lna_core, extracted by Magic\n.subckt lna_core a\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench model\n.subckt lna_core a\n.ends\n")
    assert model.netlist_kind(extracted) == "extracted"
    assert model.netlist_kind(schematic) == "schematic"


# compression point and the sweep record

def test_compression_point_of_a_known_cubic():
    # y = x - x^3/3 for a tone of amplitude a: gain 1 - a^2/4, 1 dB down at a^2 = 4 (1 - 10^-0.05)
    levels = np.arange(-30.0, 6.0)
    amplitudes = np.sqrt(8 * 50 * 1e-3 * 10 ** (levels / 10))
    gains = 20 * np.log10(1 - amplitudes ** 2 / 4)
    expected = 10 * math.log10(4 * (1 - 10 ** -0.05) / (8 * 50 * 1e-3))
    assert sweep.compression_point(levels, gains) == pytest.approx(expected, abs=0.05)


def test_no_compression_in_range_is_none_not_a_level():
    assert sweep.compression_point([-30.0, -20.0, -10.0], [10.0, 9.9, 9.5]) is None


@pytest.mark.parametrize("levels, gains", [
    ([-30.0, -20.0], [10.0]),
    ([-20.0, -30.0, -10.0], [10.0, 10.0, 8.0]),
    ([-30.0, -20.0, -10.0], [10.0, np.nan, 8.0]),
])
def test_compression_point_rejects_garbled_sweeps(levels, gains):
    with pytest.raises(ValueError):
        sweep.compression_point(levels, gains)


def test_sweep_record_is_written_with_its_command(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RECORDS", CASES / "records")
    output, table = tmp_path / "sweep.txt", tmp_path / "sweep.csv"
    sweep.write(["tt"], "make linearity-sweep", output, table)
    text = output.read_text()
    assert text.startswith("Generated by make linearity-sweep, do not edit.")
    assert "none up to 5 dBm" in text
    rows = table.read_text().splitlines()
    assert rows[1] == "corner,f1_hz,f2_hz,product_hz,iip3_dbm,source"
    assert rows[2] == "tt,3.1e+09,3.2e+09,3.3e+09,-1.5000,model"
    assert rows[-1].endswith(",extracted")


def test_sweep_record_of_a_missing_corner_fails(monkeypatch):
    monkeypatch.setattr(records, "RECORDS", CASES / "records")
    with pytest.raises(records.RecordError):
        sweep.write(["ss_hot"], "make linearity-sweep", "unused.txt", "unused.csv")


def test_model_bench_without_its_compiled_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", bench.ROOT / "build" / "model" / "absent.osdi")
    with pytest.raises(model.ngspice.SimulationError, match="make model"):
        model.Fitted(setup=None)


def test_model_older_than_its_source_fails(tmp_path, monkeypatch):
    stale = tmp_path / "lna.osdi"
    stale.write_text("")
    source = tmp_path / "lna.va"
    source.write_text("")
    os.utime(stale, (1, 1))
    monkeypatch.setattr(model, "OSDI", stale)
    monkeypatch.setattr(model, "SOURCE", source)
    with pytest.raises(model.ngspice.SimulationError, match="older than the model"):
        model.Fitted(setup=None)
