import numpy as np
import pytest

from joist_lna.post import settling_time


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
