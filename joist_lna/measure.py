"""Figures of merit from ngspice AC, noise and transient results."""

import math

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

BAND = (3.1e9, 10.6e9)
BOLTZMANN = 1.380649e-23

# Band edges are widened by this fraction, because a swept frequency that is
# meant to sit on an edge can come back a few ulps outside it.
EDGE_SLACK = 1e-9


def gain_db(v_out, v_in):
    return 20 * np.log10(np.abs(np.asarray(v_out) / np.asarray(v_in)))


def _in_band(freq, values, band):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ValueError(f"frequency and values differ in shape: {freq.shape} and {values.shape}")
    if band is None:
        keep = np.ones(freq.shape, dtype=bool)
    else:
        low, high = band
        keep = (freq >= low * (1 - EDGE_SLACK)) & (freq <= high * (1 + EDGE_SLACK))
    if not keep.any():
        raise ValueError(f"no frequency point lies in the band {band}")
    if not np.all(np.isfinite(values[keep])):
        raise ValueError(f"a value in the band {band} is not finite")
    return freq[keep], values[keep]


def worst_min(freq, values, band=BAND):
    freq, values = _in_band(freq, values, band)
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def worst_max(freq, values, band=BAND):
    freq, values = _in_band(freq, values, band)
    index = int(np.argmax(values))
    return float(values[index]), float(freq[index])


def s11_db(z11, z0=50.0):
    z11 = np.asarray(z11)
    return 20 * np.log10(np.abs((z11 - z0) / (z11 + z0)))


def differential_two_port(z3):
    """Turn the (in, outp, outn) impedance matrix into a two-port with port 2 across outp and outn."""
    z3 = np.asarray(z3)
    if z3.ndim != 3 or z3.shape[1:] != (3, 3):
        raise ValueError(f"expected an (N, 3, 3) impedance matrix, got {z3.shape}")
    port_map = np.array([[1, 0], [0, 1], [0, -1]])
    return np.einsum("ji,fjk,kl->fil", port_map, z3, port_map)


def rollett(z2, z0=(50.0, 100.0)):
    z2 = np.asarray(z2, dtype=complex)
    if z2.ndim != 3 or z2.shape[1:] != (2, 2):
        raise ValueError(f"expected an (N, 2, 2) impedance matrix, got {z2.shape}")

    # The frequency axis plays no part in K or delta. z0 is spread over every
    # point, because scikit-rf reads a two-element z0 as one value a frequency
    # when the sweep happens to have two points.
    frequency = skrf.Frequency.from_f(np.arange(1, len(z2) + 1), unit="Hz")
    port_impedance = np.broadcast_to(np.asarray(z0, dtype=float), (len(z2), 2))
    network = skrf.Network.from_z(z2, frequency=frequency, z0=port_impedance)
    with np.errstate(divide="ignore"):
        k = np.asarray(network.stability, dtype=float)
    delta = np.abs(np.linalg.det(network.s))
    return k, delta


def noise_figure_db(inoise, rs=50.0, t0=290.0):
    """Noise figure from the input-referred noise density of a .noise run.

    Hold the source resistor at t0 with dtemp (t0 - circuit temperature), not
    with an absolute instance temp. ngspice adds TNOM to an instance temp in
    the resistor's noise, so temp=16.85 makes a 317 K source.
    """
    inoise = np.abs(np.asarray(inoise))
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * t0 * rs))


def tone(time, wave, freq, start, stop):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise ValueError(f"time and wave differ in shape: {time.shape} and {wave.shape}")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} s does not lie within {time[0]}..{time[-1]} s")
    if not np.all(np.isfinite(wave)):
        raise ValueError("the waveform holds a value that is not finite")
    periods = freq * (stop - start)
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"window {start}..{stop} s holds {periods} periods of {freq} Hz, not a whole number")

    # ngspice can repeat a time point at a breakpoint; the spline needs them distinct.
    time, first = np.unique(time, return_index=True)
    wave = wave[first]

    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(4096, 2 * inside)
    grid = start + (stop - start) * np.arange(count) / count
    samples = CubicSpline(time, wave)(grid)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def source_amplitude(pin_dbm, rs=50.0):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10))


def iip3_dbm(time, v_out, pin_dbm, f1=3e9, f2=4e9, fim=5e9, start=4e-9, stop=8e-9):
    if not math.isclose(fim, 2 * f2 - f1, rel_tol=1e-12):
        raise ValueError(f"{fim} Hz is not the product 2 f2 - f1 of {f1} and {f2} Hz")
    amplitudes = [abs(tone(time, v_out, freq, start, stop)) for freq in (f1, f2, fim)]

    # Resampling leaves a residue near 1e-11 of the tones at every frequency,
    # so anything under 1e-9 of them counts as no tone at all.
    floor = 1e-9 * max(amplitudes)
    for freq, amplitude in zip((f1, f2, fim), amplitudes):
        if not amplitude > floor:
            raise ValueError(f"no tone at {freq} Hz in the output")

    fundamental = np.mean([20 * math.log10(amplitude) for amplitude in amplitudes[:2]])
    product = 20 * math.log10(amplitudes[2])
    return float(pin_dbm + (fundamental - product) / 2)


def pick_trim(readings, target=50.0):
    if not readings:
        raise ValueError("no trim readings")
    for code, resistance in readings.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise ValueError(f"trim code {code!r} is outside 0..15")
        if not math.isfinite(resistance):
            raise ValueError(f"trim code {code} read {resistance} ohm")
    return int(min(sorted(readings), key=lambda code: abs(readings[code] - target)))
