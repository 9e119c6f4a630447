import numpy as np
import pytest

from joist_lna import cellstates

NETLIST = """.subckt lna_bias iref vdd vss
xcp1 cell_p1 cell_top vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xstart cell_top start_gate vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends lna_bias
"""


def test_three_crossings_with_their_gains():
    drive = np.linspace(0, 1, 101)
    # answer - drive = (x - 0.2)(x - 0.5)(x - 0.8) crosses at 0.2, 0.5 and 0.8
    answer = drive + (drive - 0.2) * (drive - 0.5) * (drive - 0.8)
    found = cellstates.crossings(drive, answer, drive * 1e-4)
    assert [round(at, 6) for at, _, _ in found] == [0.2, 0.5, 0.8]
    assert found[1][1] == pytest.approx(0.5e-4, rel=1e-6)
    gains = [gain for _, _, gain in found]
    assert gains[0] > 1 and gains[1] < 1 and gains[2] > 1


def test_one_state_and_its_current():
    drive = np.linspace(0, 1.2, 601)
    answer = 0.48 + 0.1 * (drive - 0.48)
    found = cellstates.crossings(drive, answer, 2e-5 + 1e-4 * (drive - 0.48))
    assert len(found) == 1
    at, current, gain = found[0]
    assert at == pytest.approx(0.48, abs=1e-9)
    assert current == pytest.approx(2e-5, rel=1e-6)
    assert gain == pytest.approx(0.1, rel=1e-6)


def test_no_crossing_gives_no_state():
    drive = np.linspace(0, 1, 11)
    assert cellstates.crossings(drive, drive + 0.1, drive) == []


def test_garbled_sweeps_fail():
    drive = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        cellstates.crossings(drive, drive[:-1], drive)
    with pytest.raises(ValueError):
        cellstates.crossings(drive[::-1], drive, drive)
    bad = drive.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        cellstates.crossings(drive, bad, drive)


def test_right_state_is_the_stable_one_with_most_current():
    entry = {"temp": 27.0, "vdd": 1.2, "found": [
        {"vsg": 0.1, "cell_ua": 0.001, "loop_gain": 0.5},
        {"vsg": 0.3, "cell_ua": 2.0, "loop_gain": 3.0},
        {"vsg": 0.48, "cell_ua": 25.0, "loop_gain": 0.2}]}
    assert cellstates.right_state(entry)["cell_ua"] == 25.0
    entry["found"].reverse()
    assert cellstates.right_state(entry)["cell_ua"] == 25.0
    entry["found"] = [state for state in entry["found"] if state["loop_gain"] > 1]
    with pytest.raises(ValueError):
        cellstates.right_state(entry)


def test_break_moves_only_the_mirror_gate():
    text = cellstates.broken(NETLIST)
    assert "xcp1 cell_p1 cell_break vdd vdd" in text
    assert "xstart cell_top start_gate vss vss" in text
    assert "vbreak vdd cell_break dc {vdd}" in text
    assert text.index("vbreak") < text.index(".ends")
    off = cellstates.broken(NETLIST, start=False)
    assert "xstart cell_top vss vss vss" in off


def test_break_fails_on_a_netlist_without_the_mirror():
    with pytest.raises(ValueError):
        cellstates.broken(NETLIST.replace("xcp1 cell_p1 cell_top", "xcp9 cell_p1 cell_top"))
    with pytest.raises(ValueError):
        cellstates.broken(NETLIST.replace("xcp1 cell_p1 cell_top", "xcp1 cell_p1 other"))
