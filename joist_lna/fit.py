"""Rational, cubic and noise fits that turn block simulations into model parameters."""

import math

import numpy as np
from scipy.optimize import nnls

# Angular frequencies are divided by this before fitting, so that the
# polynomials stay near unity and their roots come out to full precision.
NORM_HZ = 6.5e9


def _checked(freq, values, least=4):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ValueError(f"frequency and values differ in shape: {freq.shape} and {values.shape}")
    if len(freq) < least:
        raise ValueError(f"{len(freq)} points are too few to fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("a value to fit is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return freq, values


def _starting_poles(count, low, high):
    """Lightly damped pairs spread over the band, and one real pole if count is odd."""
    pairs = count // 2
    poles = []
    for imag in np.geomspace(low, high, pairs) if pairs else []:
        poles += [complex(-imag / 100, imag), complex(-imag / 100, -imag)]
    if count % 2:
        poles.append(complex(-math.sqrt(low * high), 0))
    return np.array(poles)


def _basis(s, poles):
    """Real-coefficient partial fractions: one column a real pole, two a complex pair."""
    columns, index = [], 0
    while index < len(poles):
        pole = poles[index]
        if abs(pole.imag) > 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
            index += 2
        else:
            columns.append(1 / (s - pole.real))
            index += 1
    return np.column_stack(columns)


def _paired(poles):
    """Poles ordered as conjugate pairs, upper half first, then the real ones."""
    complex_ones = sorted((pole for pole in poles if pole.imag > 1e-12 * abs(pole)), key=lambda pole: pole.imag)
    real_ones = sorted(pole.real for pole in poles if abs(pole.imag) <= 1e-12 * abs(pole))
    ordered = []
    for pole in complex_ones:
        ordered += [pole, pole.conjugate()]
    return np.array(ordered + [complex(pole, 0) for pole in real_ones])


def _solve(matrix, target):
    stacked = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(stacked / scale, right, rcond=None)[0]
    return solution / scale


def _state_space(poles):
    """A and b of the real state space whose transfer has the given partial-fraction basis."""
    size = len(poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    index = 0
    while index < size:
        pole = poles[index]
        if abs(pole.imag) > 0:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index:index + 2] = [2, 0]
            index += 2
        else:
            a[index, index] = pole.real
            b[index] = 1
            index += 1
    return a, b


class Rational:
    """H(s) = constant + proportional s + sum of residues over (s - pole), in normalised s."""

    def __init__(self, poles, residues, constant, proportional):
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        self.constant = float(constant)
        self.proportional = float(proportional)

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float) / NORM_HZ
        terms = self.residues[None, :] / (s[:, None] - self.poles[None, :])
        return self.constant + self.proportional * s + terms.sum(axis=1)

    def poles_hz(self):
        return self.poles * NORM_HZ / (2 * np.pi)

    def numerator(self):
        """Coefficients of N(s), lowest power first, with H = N / prod(s - pole)."""
        denominator = np.polynomial.polynomial.polyfromroots(self.poles)
        total = np.polynomial.polynomial.polyadd(
            self.constant * denominator, self.proportional * np.polynomial.polynomial.polymulx(denominator))
        for index, residue in enumerate(self.residues):
            others = np.delete(self.poles, index)
            total = np.polynomial.polynomial.polyadd(total, residue * np.polynomial.polynomial.polyfromroots(others))
        return np.real_if_close(total, tol=1e6)

    def zeros(self):
        # Leading coefficients at rounding level would put spurious zeros far out.
        coefficients = np.asarray(self.numerator(), dtype=complex)
        keep = np.nonzero(np.abs(coefficients) > 1e-10 * np.max(np.abs(coefficients)))[0]
        return np.polynomial.polynomial.polyroots(coefficients[:keep[-1] + 1])


def vector_fit(freq, values, poles=4, constant=True, proportional=False, iterations=30):
    """Vector fitting of a rational function with real coefficients.

    The poles start as lightly damped pairs across the data and are moved by
    solving for a weighting function whose zeros become the next poles. An
    unstable pole is reflected into the left half plane at every step.
    """
    freq, values = _checked(freq, values, least=2 * poles + 2)
    if poles < 1:
        raise ValueError("a rational fit needs at least one pole")
    s = 2j * np.pi * freq / NORM_HZ
    current = _starting_poles(poles, abs(s[0]), abs(s[-1]))

    for _ in range(iterations):
        basis = _basis(s, current)
        extra = [np.ones_like(s)] * constant + [s] * proportional
        matrix = np.column_stack([basis, *extra, -values[:, None] * basis])
        solution = _solve(matrix, values)
        weights = solution[basis.shape[1] + len(extra):]
        a, b = _state_space(current)
        moved = np.linalg.eigvals(a - np.outer(b, weights))
        moved = np.where(moved.real > 0, -moved.real + 1j * moved.imag, moved)
        current = _paired(moved)

    basis = _basis(s, current)
    extra = [np.ones_like(s)] * constant + [s] * proportional
    solution = _solve(np.column_stack([basis, *extra]), values)
    residues, index = [], 0
    while index < len(current):
        if abs(current[index].imag) > 0:
            residue = complex(solution[index], solution[index + 1])
            residues += [residue, residue.conjugate()]
            index += 2
        else:
            residues.append(complex(solution[index], 0))
            index += 1
    rest = list(solution[len(current):])
    fitted_constant = rest.pop(0) if constant else 0.0
    fitted_proportional = rest.pop(0) if proportional else 0.0
    return Rational(current, residues, fitted_constant, fitted_proportional)


def _factor_pairs(roots):
    """Second-order factors (1 + c1 s + c2 s^2) in seconds, one a conjugate pair or two real roots."""
    ordered = _paired(np.asarray(roots, dtype=complex))
    omega = NORM_HZ  # roots are in s / NORM_HZ
    factors, index = [], 0
    while index < len(ordered):
        root = ordered[index]
        if abs(root.imag) > 0:
            first, second, index = root, root.conjugate(), index + 2
        elif index + 1 < len(ordered) and abs(ordered[index + 1].imag) == 0:
            first, second, index = root, ordered[index + 1], index + 2
        else:
            factors.append((-1 / (root.real * omega), 0.0))
            index += 1
            continue
        product = (first * second).real
        total = (first + second).real
        factors.append((-total / (product * omega), 1 / (product * omega ** 2)))
    return factors


def sections(rational):
    """The fit as gain times second-order sections (numerator, denominator), each unity at DC."""
    zeros = rational.zeros()
    poles = rational.poles
    if np.any(np.abs(zeros) < 1e-9) or np.any(np.abs(poles) < 1e-9):
        raise ValueError("a root at the origin has no section of unity DC gain")
    gain = rational(np.array([1e-12 * NORM_HZ]))[0].real
    numerators = _factor_pairs(zeros)
    denominators = _factor_pairs(poles)
    count = max(len(numerators), len(denominators))
    numerators += [(0.0, 0.0)] * (count - len(numerators))
    denominators += [(0.0, 0.0)] * (count - len(denominators))
    return gain, list(zip(numerators, denominators))


def evaluate_sections(freq, gain, pairs):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    response = np.full(s.shape, gain, dtype=complex)
    for (b1, b2), (a1, a2) in pairs:
        response *= (1 + b1 * s + b2 * s ** 2) / (1 + a1 * s + a2 * s ** 2)
    return response


def cubic(amplitudes, fundamentals):
    """a1 and c3 = a3/a1 of y = a1 (x + c3 x^3), from the fundamental of a swept tone.

    A tone of amplitude A gives a fundamental a1 (A + 3/4 c3 A^3), so the ratio
    of output to input is a straight line in A^2.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)
    if amplitudes.ndim != 1 or amplitudes.shape != fundamentals.shape:
        raise ValueError("amplitudes and fundamentals differ in shape")
    if len(amplitudes) < 3:
        raise ValueError(f"{len(amplitudes)} amplitudes are too few for a cubic fit")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(fundamentals))):
        raise ValueError("an amplitude or fundamental is not finite")
    if np.any(amplitudes <= 0) or len(set(amplitudes)) != len(amplitudes):
        raise ValueError("amplitudes must be positive and distinct")
    ratio = fundamentals / amplitudes
    matrix = np.column_stack([np.ones_like(amplitudes), amplitudes ** 2]).astype(complex)
    (a1, slope), *_ = np.linalg.lstsq(matrix, ratio, rcond=None)
    if abs(a1) == 0:
        raise ValueError("the swept tone has no linear gain")
    return complex(a1), float((slope / a1).real / 0.75)


def noise_shape(freq, density):
    """Non-negative white, rising (f^2) and falling (1/f^2) parts of a noise density in V^2/Hz."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 3:
        raise ValueError("a noise fit needs three or more points of frequency and density alike")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("a noise density or frequency is not finite")
    if np.any(freq <= 0):
        raise ValueError("noise frequencies must be positive")
    scaled = freq / NORM_HZ
    basis = np.column_stack([np.ones_like(scaled), scaled ** 2, scaled ** -2])

    # relative error: each point weighted by its own density
    weight = 1 / np.maximum(np.abs(density), np.max(np.abs(density)) * 1e-6)
    coefficients, _ = nnls(basis * weight[:, None], density * weight)
    white, rising, falling = coefficients
    return float(white), float(rising / NORM_HZ ** 2), float(falling * NORM_HZ ** 2)
