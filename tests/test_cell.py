import math

import pytest

from joist_lna import cell

STATES = {("tt", -40.0): (10.0, 20.0), ("tt", 27.0): (12.0, 24.0), ("tt", 120.0): (15.0, math.inf)}


def test_band_at_a_recorded_temperature():
    low, high = cell.band("tt", 27.0, STATES, mismatch=0.1)
    assert (low, high) == (pytest.approx(10.8e-6), pytest.approx(26.4e-6))


def test_band_between_temperatures():
    low, high = cell.band("tt", -6.5, STATES, mismatch=0.0)
    assert (low, high) == (pytest.approx(11e-6), pytest.approx(22e-6))


def test_unbounded_limit_stays_unbounded():
    assert cell.band("tt", 73.5, STATES, mismatch=0.0) == (pytest.approx(13.5e-6), math.inf)
    assert cell.band("tt", 120.0, STATES, mismatch=0.0)[1] == math.inf
    open_band = {key: (0.0, math.inf) for key in STATES}
    for temp in (-40.0, 27.0, 73.5):
        assert cell.band("tt", temp, open_band) == (0.0, math.inf)


def test_band_outside_the_record_fails():
    with pytest.raises(cell.CellStateError, match="not 125 C"):
        cell.band("tt", 125.0, STATES)
    with pytest.raises(cell.CellStateError, match="no process 'ff'"):
        cell.band("ff", 27.0, STATES)
