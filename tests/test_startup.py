from pathlib import Path

import pytest

from joist_lna import cell, startup

CASES = Path(__file__).resolve().parent / "cases"
ENVIRON = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}


def spec_folder(tmp_path, corners):
    for corner in corners:
        folder = tmp_path / "spec" / "startup" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / "startup" / corner / "run.log").read_text())
    return tmp_path


def edited_log(tmp_path, edit, corner="tt"):
    log = tmp_path / "run.log"
    log.write_text(edit((CASES / "startup" / corner / "run.log").read_text()))
    return tmp_path


# figures of the deck

def test_figures_of_a_log():
    found = startup.figures(CASES / "startup" / "ss_hot" / "run.log")
    assert found["m3_fast_code8_pct"] == 97.25
    assert found["cell_code15_ua"] == pytest.approx(30.99)
    assert found["start_leak_code0_pct"] == pytest.approx(2.4e-6)
    assert len(found) == len(startup.FIGURES) == 3 * 12


def test_missing_figure_fails(tmp_path):
    folder = edited_log(tmp_path, lambda text: text.replace("m2_slow_code15_pct = 99.5\n", ""))
    with pytest.raises(ValueError, match="lacks m2_slow_code15_pct"):
        startup.figures(folder / "run.log")


def test_garbled_figure_fails(tmp_path):
    folder = edited_log(tmp_path, lambda text: text.replace("cell_code8_ua = 26.15", "cell_code8_ua = 26.15x"))
    with pytest.raises(ValueError, match="cell_code8_ua is not a number"):
        startup.figures(folder / "run.log")


def test_figure_printed_twice_fails(tmp_path):
    folder = edited_log(tmp_path, lambda text: text + "m1_fast_code0_pct = 100\n")
    with pytest.raises(ValueError, match="printed twice"):
        startup.figures(folder / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        startup.figures(tmp_path / "run.log")


# farthest reading from DC

@pytest.mark.parametrize("readings, expected", [
    ({"m1_fast_code0_pct": 93.0, "m2_slow_code15_pct": 106.0}, ("m1_fast_code0_pct", 93.0)),
    ({"m1_fast_code0_pct": 106.0, "m2_slow_code15_pct": 93.0}, ("m2_slow_code15_pct", 93.0)),
    ({"m1_fast_code0_pct": 96.0, "m2_slow_code15_pct": 106.0}, ("m2_slow_code15_pct", 106.0)),
    ({"m1_fast_code0_pct": 106.0, "m2_slow_code15_pct": 96.0}, ("m1_fast_code0_pct", 106.0)),
])
def test_farthest_in_either_order(readings, expected):
    assert startup.farthest(readings) == expected


def test_farthest_of_nothing_or_not_finite():
    with pytest.raises(ValueError):
        startup.farthest({})
    with pytest.raises(ValueError, match="nan"):
        startup.farthest({"cell_fast_code8_pct": 100.0, "m1_fast_code8_pct": float("nan")})


def test_reading_described():
    assert startup.describe("m2_slow_code15_pct") == "M2 after the 1 ms ramp at code 15"
    assert startup.describe("m3_fast_code0_pct") == "M3 replica after the 10 ns ramp at code 0"
    with pytest.raises(ValueError):
        startup.describe("cell_code8_ua")


# check of the bench's log

def test_check_prints_the_farthest(capsys, monkeypatch):
    monkeypatch.setitem(cell.RIGHT_STATE_UA, ("tt", 27.0), (20.0, 30.0))
    startup.check(CASES / "startup" / "tt", ENVIRON)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["startup_worst_pct = 99.5000", "farthest from DC: M2 after the 1 ms ramp at code 15"]


def test_check_above_100(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(cell.RIGHT_STATE_UA, ("tt", 27.0), (20.0, 30.0))
    folder = edited_log(tmp_path, lambda text: text.replace("m1_fast_code0_pct = 100.3", "m1_fast_code0_pct = 106"))
    startup.check(folder, ENVIRON)
    assert capsys.readouterr().out.splitlines()[0] == "startup_worst_pct = 106.0000"


def test_check_missing_figure_fails(tmp_path):
    folder = edited_log(tmp_path, lambda text: text.replace("cell_code15_ua = 26.15\n", ""))
    with pytest.raises(ValueError, match="lacks cell_code15_ua"):
        startup.check(folder, ENVIRON)


def test_check_false_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(cell.RIGHT_STATE_UA, ("tt", 27.0), (20.0, 30.0))
    startup.check(CASES / "startup" / "tt", ENVIRON)
    folder = edited_log(tmp_path, lambda text: text.replace("cell_code8_ua = 26.15", "cell_code8_ua = 0.0031"))
    with pytest.raises(cell.CellStateError, match="DC at code 8"):
        startup.check(folder, ENVIRON)


def test_check_without_the_corner_fails():
    with pytest.raises(cell.CellStateError, match="SIGNOFF_PROCESS"):
        startup.check(CASES / "startup" / "tt", {"SIGNOFF_TEMP": "27"})
    with pytest.raises(ValueError, match="SIGNOFF_TEMP"):
        startup.check(CASES / "startup" / "tt", {"SIGNOFF_PROCESS": "tt"})


# written record

def test_record_names_its_generator_and_corners(tmp_path):
    run = spec_folder(tmp_path, ["tt", "ss_hot"])
    output = tmp_path / "startup.txt"
    startup.write(run, ["tt", "ss_hot"], "make startup", output)
    lines = output.read_text().splitlines()
    assert lines[0] == "Generated by make startup, do not edit."
    farthest = next(line for line in lines if line.startswith("farthest from DC"))
    assert farthest.split()[-2:] == ["99.50", "97.25"]
    cells = [line for line in lines if line.startswith("cell current at DC")]
    assert len(cells) == 3 and cells[0].split()[-2:] == ["26.15", "30.99"]
    assert "At ss_hot the farthest is M3 replica after the 10 ns ramp at code 8." in lines


def test_record_of_a_missing_corner_fails(tmp_path):
    run = spec_folder(tmp_path, ["tt"])
    with pytest.raises(ValueError, match="missing"):
        startup.write(run, ["tt", "ss_hot"], "make startup", tmp_path / "startup.txt")


class Corner:
    header, netlist, vdd, temp = "header.spice", "cells.spice", 1.14, 120.0


def test_each_code_solves_its_dc_values_seeded_and_ramps_from_zero():
    control = startup.deck(Corner()).split(".control\n", 1)[1].splitlines()
    marks = [index for index, line in enumerate(control) if line.startswith("*seed")]
    assert [control[index] for index in marks] == [
        f"*seed {'zero ' if zero else ''}code={code} vdd=1.14 temp=120" for code in startup.CODES for zero in (False, True)]
    for index in marks:
        assert control[index + 1].startswith("save ")
    for dc, ramps in zip(marks[::2], marks[1::2]):
        assert control[dc + 2] == "op"
        assert control[ramps + 2] == "alter vsup dc = 0"
        assert [line for line in control[ramps:] if line.startswith("tran ")][:2] == ["tran 5n 2.02u", "tran 5u 1.003m"]
