import math

import numpy as np
import pytest

from joist_lna import fit

FREQ = np.linspace(0.5e9, 20e9, 196)
GHZ = 2 * math.pi * 1e9


def known_response(freq, gain=5.0):
    """Gain 5 with a complex zero pair, two complex pole pairs and one real pole (made-up values)."""
    s = 2j * math.pi * np.asarray(freq)
    zeros = [(-3 + 8j) * GHZ, (-3 - 8j) * GHZ]
    poles = [(-2 + 4j) * GHZ, (-2 - 4j) * GHZ, (-4 + 12j) * GHZ, (-4 - 12j) * GHZ, -15 * GHZ]
    numerator = np.prod([1 - s / zero for zero in zeros], axis=0)
    denominator = np.prod([1 - s / pole for pole in poles], axis=0)
    return gain * numerator / denominator


# rational fit

def test_known_poles_are_recovered_from_their_own_response():
    shape = fit.vector_fit(FREQ, known_response(FREQ), poles=5)
    found = np.sort_complex(shape.poles_hz() / 1e9)
    assert found == pytest.approx(np.sort_complex(np.array([-15, -4 - 12j, -4 + 12j, -2 - 4j, -2 + 4j])), abs=1e-6)
    zeros = np.sort_complex(shape.zeros() * fit.NORM_HZ / GHZ)
    assert zeros == pytest.approx(np.array([-3 - 8j, -3 + 8j]), abs=1e-6)


def test_sections_give_back_the_response_and_its_gain():
    gain, pairs = fit.sections(fit.vector_fit(FREQ, known_response(FREQ), poles=5))
    assert gain == pytest.approx(5.0, rel=1e-9)
    assert fit.evaluate_sections(FREQ, gain, pairs) == pytest.approx(known_response(FREQ), rel=1e-8)
    assert len(pairs) == 3


def test_a_halved_or_inverted_response_fits_as_such():
    halved = fit.sections(fit.vector_fit(FREQ, known_response(FREQ, gain=2.5), poles=5))[0]
    inverted = fit.sections(fit.vector_fit(FREQ, known_response(FREQ, gain=-5.0), poles=5))[0]
    assert halved == pytest.approx(2.5, rel=1e-9)
    assert inverted == pytest.approx(-5.0, rel=1e-9)


def test_admittance_with_capacitance_and_a_real_pole():
    s = 2j * math.pi * FREQ
    admittance = 0.02 + s * 0.3e-12 + 0.005 / (1 + s / (2 * math.pi * 5e9))
    shape = fit.vector_fit(FREQ, admittance, poles=1, proportional=True)
    assert shape.poles_hz()[0].real == pytest.approx(-5e9, rel=1e-6)
    assert shape.constant == pytest.approx(0.02, rel=1e-6)
    assert shape.proportional / fit.NORM_HZ == pytest.approx(0.3e-12, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "short", "shape", "falling"])
def test_garbled_data_fails(case):
    freq, values = FREQ.copy(), known_response(FREQ)
    if case == "nan":
        values[40] = np.nan
    elif case == "short":
        freq, values = freq[:8], values[:8]
    elif case == "shape":
        values = values[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(ValueError):
        fit.vector_fit(freq, values, poles=5)


# cubic

AMPLITUDES = np.array([0.01, 0.04, 0.07, 0.1])


def test_cubic_is_recovered_with_its_sign():
    a1 = 3.0 - 1.0j
    for c3 in (-6.0, 3.0):
        fundamentals = a1 * (AMPLITUDES + 0.75 * c3 * AMPLITUDES ** 3)
        found_a1, found_c3 = fit.cubic(AMPLITUDES, fundamentals)
        assert found_a1 == pytest.approx(a1, rel=1e-9)
        assert found_c3 == pytest.approx(c3, rel=1e-9)


def test_cubic_order_of_points_does_not_matter():
    fundamentals = 2.0 * (AMPLITUDES - 0.75 * 4.0 * AMPLITUDES ** 3)
    forward = fit.cubic(AMPLITUDES, fundamentals)[1]
    backward = fit.cubic(AMPLITUDES[::-1], fundamentals[::-1])[1]
    assert forward == pytest.approx(-4.0, rel=1e-9) and backward == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize("amplitudes, fundamentals", [
    (AMPLITUDES[:2], np.ones(2)),
    (AMPLITUDES, np.array([1.0, np.nan, 1.0, 1.0])),
    (np.array([0.01, 0.01, 0.02, 0.03]), np.ones(4)),
    (np.array([-0.01, 0.02, 0.03, 0.04]), np.ones(4)),
    (AMPLITUDES, np.ones(3)),
])
def test_cubic_rejects_garbled_sweeps(amplitudes, fundamentals):
    with pytest.raises(ValueError):
        fit.cubic(amplitudes, fundamentals)


# noise

def test_noise_parts_are_recovered():
    freq = np.linspace(2.5e9, 12e9, 60)
    density = 1e-18 + 2e-38 * freq ** 2 + 3e1 / freq ** 2 * 1e-18
    white, rising, falling = fit.noise_shape(freq, density)
    assert white == pytest.approx(1e-18, rel=1e-6)
    assert rising == pytest.approx(2e-38, rel=1e-6)
    assert falling == pytest.approx(3e-17, rel=1e-6)


def test_noise_parts_stay_positive():
    freq = np.linspace(2.5e9, 12e9, 60)
    white, rising, falling = fit.noise_shape(freq, 1e-18 - 1e-39 * freq ** 2 + 1e-40 * freq ** 2)
    assert min(white, rising, falling) >= 0


@pytest.mark.parametrize("freq, density", [
    (np.array([1e9, 2e9]), np.array([1e-18, 1e-18])),
    (np.array([1e9, 2e9, 3e9]), np.array([1e-18, np.inf, 1e-18])),
    (np.array([0.0, 2e9, 3e9]), np.array([1e-18, 1e-18, 1e-18])),
])
def test_noise_rejects_garbled_spectra(freq, density):
    with pytest.raises(ValueError):
        fit.noise_shape(freq, density)
