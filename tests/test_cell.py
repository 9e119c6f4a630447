import math
from types import SimpleNamespace

import pytest

from joist_lna import bench, cell, loops, records
from joist_lna.cell import CellStateError
from joist_lna.ngspice import SimulationError

# a record that rises with temperature, faster on the hot side
STATES = {
    ("tt", -40.0): (20.0, 24.0),
    ("tt", 27.0): (24.0, 28.0),
    ("tt", 120.0): (28.0, 36.0),
    ("ss", 27.0): (18.0, 22.0),
    ("ss", 120.0): (22.0, 26.0),
}


@pytest.fixture(autouse=True)
def mismatch(monkeypatch):
    # the figures below are worked out for a 15% mismatch share
    monkeypatch.setattr(cell, "MISMATCH", 0.15)


def setup(temp=120.0, process="tt"):
    return SimpleNamespace(temp=temp, vdd=1.2, process=process, header="header.spice", netlist="core.spice",
                           schematic=[])


# band

def test_band_is_interpolated_between_the_recorded_temperatures():
    assert cell.band("tt", 73.5, STATES, mismatch=0) == pytest.approx((26e-6, 32e-6), rel=1e-12)
    assert cell.band("tt", -6.5, STATES, mismatch=0) == pytest.approx((22e-6, 26e-6), rel=1e-12)
    assert cell.band("tt", 27.0, STATES, mismatch=0) == pytest.approx((24e-6, 28e-6), rel=1e-12)
    assert cell.band("tt", 120.0, STATES, mismatch=0) == pytest.approx((28e-6, 36e-6), rel=1e-12)


def test_band_is_widened_by_the_mismatch_share():
    assert cell.band("tt", 73.5, STATES, mismatch=0.15) == pytest.approx((26e-6 * 0.85, 32e-6 * 1.15), rel=1e-12)
    assert cell.band("tt", 73.5, STATES) == cell.band("tt", 73.5, STATES, mismatch=cell.MISMATCH)


def test_an_open_bound_stays_open_between_temperatures():
    open_band = {("tt", 27.0): (0.0, math.inf), ("tt", 120.0): (0.0, math.inf)}
    low, high = cell.band("tt", 80.0, open_band)
    assert low == 0 and high == math.inf
    cell.check(26e-6, "tt", 80.0, states=open_band)


@pytest.mark.parametrize("process, temp", [("tt", 120.5), ("tt", -41.0), ("ss", -40.0), ("ss", 27.0 - 1e-6)])
def test_a_temperature_outside_the_record_fails(process, temp):
    with pytest.raises(CellStateError, match="covers"):
        cell.band(process, temp, STATES)


def test_an_unknown_process_fails():
    with pytest.raises(CellStateError, match="no process 'sf'"):
        cell.band("sf", 27.0, STATES)
    with pytest.raises(CellStateError, match="no process"):
        cell.check(26e-6, "", 27.0, states=STATES)


@pytest.mark.parametrize("band", [(28.0, 24.0), (24.0, 24.0), (-1.0, 28.0), (math.nan, 28.0), (24.0, math.nan)])
def test_a_band_that_is_empty_or_not_a_number_fails(band):
    with pytest.raises(CellStateError, match="holds the band"):
        cell.band("tt", 27.0, {("tt", 27.0): band})


def test_a_temperature_that_is_not_a_number_fails():
    with pytest.raises(CellStateError, match="not a number"):
        cell.band("tt", math.nan, STATES)


# check

def test_a_current_just_inside_the_band_passes_and_just_outside_fails():
    low, high = 24e-6 * 0.85, 28e-6 * 1.15
    for current in (low * (1 + 1e-9), high * (1 - 1e-9), 26e-6):
        cell.check(current, "tt", 27.0, states=STATES)
    for current in (low * (1 - 1e-6), high * (1 + 1e-6), 0.0, -26e-6):
        with pytest.raises(CellStateError, match="false state"):
            cell.check(current, "tt", 27.0, "code 8", states=STATES)


def test_the_band_follows_the_process():
    cell.check(20e-6, "ss", 27.0, states=STATES)
    with pytest.raises(CellStateError, match="ss, 120 C"):
        cell.check(18e-6, "ss", 120.0, states=STATES)


@pytest.mark.parametrize("current", [math.nan, math.inf, "2.6e-05", None, True])
def test_a_current_that_is_not_a_number_fails(current):
    with pytest.raises(CellStateError, match="not a number"):
        cell.check(current, "tt", 27.0, states=STATES)


def test_the_process_comes_from_the_sign_off_command():
    assert cell.process({"SIGNOFF_PROCESS": "ss"}) == "ss"
    with pytest.raises(CellStateError, match="SIGNOFF_PROCESS"):
        cell.process({})


# echoed currents

# The tt band is 20.4 to 32.2 uA at 27 C and 23.8 to 41.4 uA at 120 C, so 21 uA
# lies in the first alone and 35 uA in the second alone.
LOG = """supply_at_trim 8 0.0178807
cell_at_trim 8 2.10000E-05
cell_at_corner 8 3.50000E-05
"""


def test_the_echoes_are_read_and_checked_at_their_own_temperature():
    bench.check_cell(LOG, setup(120.0), trim=[8], corner=[8], states=STATES)
    with pytest.raises(CellStateError, match=r"code 8, 120 C and 1.2 V"):
        bench.check_cell(LOG.replace("3.50000E-05", "2.10000E-05"), setup(120.0), trim=[8], corner=[8],
                         states=STATES)
    with pytest.raises(CellStateError, match=r"code 8, 27 C and 1.2 V"):
        bench.check_cell(LOG.replace("2.10000E-05", "3.50000E-05"), setup(120.0), trim=[8], corner=[8],
                         states=STATES)


def test_the_echoes_are_checked_against_the_corner_process():
    # the ss band at 120 C is 18.7 to 29.9 uA
    with pytest.raises(CellStateError, match=r"ss, 120 C"):
        bench.check_cell(LOG, setup(120.0, "ss"), trim=[8], corner=[8], states=STATES)


@pytest.mark.parametrize("line", ["cell_at_corner 8 nan", "cell_at_corner 8 inf", "cell_at_corner 8",
                                  "cell_at_corner 8 3.2e-05 3.2e-05", "cell_at_corner eight 3.2e-05",
                                  "cell_at_corner 8 -1]", "cell_at_corner 8 3,2e-05"])
def test_a_garbled_or_nan_echo_fails(line):
    with pytest.raises(SimulationError):
        bench.check_cell(LOG.replace("cell_at_corner 8 3.50000E-05", line), setup(), trim=[8], corner=[8],
                         states=STATES)


def test_a_missing_repeated_or_extra_echo_fails():
    with pytest.raises(SimulationError, match=r"codes \[\], not for \[8\]"):
        bench.check_cell(LOG.replace("cell_at_corner 8 3.50000E-05\n", ""), setup(), trim=[8], corner=[8],
                         states=STATES)
    with pytest.raises(SimulationError, match="echoed twice"):
        bench.check_cell(LOG + "cell_at_corner 8 3.50000E-05\n", setup(), trim=[8], corner=[8], states=STATES)
    with pytest.raises(SimulationError, match=r"codes \[8, 9\]"):
        bench.check_cell(LOG + "cell_at_corner 9 3.50000E-05\n", setup(), trim=[8], corner=[8], states=STATES)
    with pytest.raises(SimulationError, match="cell_at_trim"):
        bench.check_cell(LOG, setup(), corner=[8], states=STATES)


def test_the_trim_search_fails_on_a_false_state(tmp_path, monkeypatch):
    lines = []
    for code in bench.CODES:
        lines += [f"supply_at_trim {code} 0.0178", f"cell_at_trim {code} 2.6e-05",
                  f"trim_reading {code} {80.0 - 2.0 * code}"]
    log = "\n".join(lines) + "\n"
    monkeypatch.setattr(cell, "RIGHT_STATE_UA", STATES)
    monkeypatch.setattr(bench.ngspice, "run", lambda *args, **kwargs: log)
    found = setup(27.0)
    found.folder = tmp_path
    assert bench.search(found)[0] == 15

    # code 15 solved the zero-current state, which reads as the highest Re(Zin)
    monkeypatch.setattr(bench.ngspice, "run",
                        lambda *args, **kwargs: log.replace("cell_at_trim 15 2.6e-05", "cell_at_trim 15 1.2e-12"))
    with pytest.raises(CellStateError, match="code 15, 27 C and 1.2 V"):
        bench.search(found)


# control lines

def test_each_operating_point_is_followed_by_its_cell_echo():
    trim = bench.at_trim(8).splitlines()
    assert trim[trim.index("op") + 3:] == ["let cell_current = @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]",
                                           "echo cell_at_trim 8 $&cell_current"]
    corner = bench.at_corner(setup(120.0), 15).splitlines()
    assert corner[:1] == bench.corner_lines(setup(120.0), 15).splitlines() == ["*seed code=15 vdd=1.2 temp=120"]
    assert corner[1:] == ["op", "let cell_current = @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]",
                          "echo cell_at_corner 15 $&cell_current"]


def test_loops_echo_the_cell_after_each_operating_point():
    lines = loops.control(setup(27.0), loops={}).splitlines()
    for code in loops.CODES:
        echo = lines.index(f"echo cell_at_corner {code} $&cell_current")
        assert lines[echo - 3] == "op" and lines[echo - 2].startswith(f"echo level_point {code} ")


def test_oppoint_echoes_the_cell_at_the_end_of_each_power_up():
    lines = records.operating_point(setup(27.0), 0, [])[0].splitlines()
    assert lines[-1] == "echo cell_at_corner 0 $&cell_current"
    assert lines[-5].startswith("tran ")
