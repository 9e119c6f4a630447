import math

import numpy as np
import pytest
import skrf

from joist_lna import measure, ngspice

BOLTZMANN = 1.380649e-23


# attenuator of known noise figure

def pi_pad(loss_db, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    return z0 * (ratio + 1) / (ratio - 1), z0 * (ratio**2 - 1) / (2 * ratio)


def pad_deck(loss_db, circuit_temp, held="dtemp"):
    shunt, series = pi_pad(loss_db)
    if held == "dtemp":
        hold = f"dtemp={16.85 - circuit_temp:.6g}"
    else:
        hold = "temp=16.85"
    return f"""* {loss_db} dB pi pad between 50 ohm ports
v1 src 0 dc 0 ac 1
rs src in 50 {hold}
r1 in 0 {shunt:.9g} {hold}
r2 in out {series:.9g} {hold}
r3 out 0 {shunt:.9g} {hold}
rl out 0 50 noisy=0
.temp {circuit_temp}
.control
noise v(out) v1 dec 5 1e9 2e10
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_pad_noise_figure_equals_its_loss(tmp_path, loss_db):
    ngspice.run(pad_deck(loss_db, 120), tmp_path, "pad", outputs=["inoise.txt"])
    freq, inoise = ngspice.read_table(tmp_path / "inoise.txt", 1)
    assert len(freq) > 5
    nf = measure.noise_figure_db(inoise[:, 0].real)
    assert nf == pytest.approx(np.full(len(freq), loss_db), abs=0.05)


def test_instance_temp_is_not_the_noise_temperature(tmp_path):
    # ngspice takes TNOM (27 C) on top of an absolute resistor temp in .noise,
    # which is why the source must be held at 290 K with dtemp instead.
    ngspice.run(pad_deck(6.0, 120, held="temp"), tmp_path, "pad", outputs=["inoise.txt"])
    _, inoise = ngspice.read_table(tmp_path / "inoise.txt", 1)
    nf = measure.noise_figure_db(inoise[:, 0].real)
    assert nf == pytest.approx(6.0 + 10 * math.log10((290 + 27) / 290), abs=0.05)


def test_noise_figure_of_twice_the_source_noise():
    inoise = math.sqrt(2 * 4 * BOLTZMANN * 290 * 50)
    assert measure.noise_figure_db(inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert measure.noise_figure_db(inoise, rs=100.0) == pytest.approx(0, abs=1e-9)


# polynomial of known intercept

A1 = 4.0
A3 = -0.5


def expected_iip3(a1, a3):
    # The polynomial acts on the EMF/2 of a matched 50 ohm source, the voltage
    # whose peak gives the available power.
    return 10 * math.log10(1000 * (4 / 3) * abs(a1 / a3) / (2 * 50))


def two_tone_polynomial(a1, a3, pin_dbm, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 1.6e-12, size=9000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    assert time[-1] > 8.1e-9
    emf = measure.source_amplitude(pin_dbm)
    x = emf / 2 * (np.sin(2 * np.pi * 3e9 * time) + np.sin(2 * np.pi * 4e9 * time))
    return time, a1 * x + a3 * x**3


def test_source_amplitude():
    assert measure.source_amplitude(10.0) == pytest.approx(2.0)
    assert measure.source_amplitude(0.0, rs=100.0) == pytest.approx(math.sqrt(0.8))


def test_iip3_of_polynomial():
    pin = expected_iip3(A1, A3) - 30
    time, wave = two_tone_polynomial(A1, A3, pin)
    assert measure.iip3_dbm(time, wave, pin) == pytest.approx(expected_iip3(A1, A3), abs=0.2)


def test_iip3_ignores_sign_and_follows_a3():
    pin = expected_iip3(A1, A3) - 40
    base = measure.iip3_dbm(*two_tone_polynomial(A1, A3, pin), pin)
    flipped = measure.iip3_dbm(*two_tone_polynomial(A1, -A3, pin), pin)
    doubled = measure.iip3_dbm(*two_tone_polynomial(A1, 2 * A3, pin), pin)
    assert flipped == pytest.approx(base, abs=0.01)
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.05)


def test_iip3_of_polynomial_in_ngspice(tmp_path):
    pin = expected_iip3(A1, A3) - 30
    amplitude = measure.source_amplitude(pin)
    deck = f"""* two tones through a cubic behavioural source
v1 src mid dc 0 sin(0 {amplitude:.9g} 3e9)
v2 mid 0 dc 0 sin(0 {amplitude:.9g} 4e9)
rs src in 50
rt in 0 50
bpoly out 0 v={A1}*v(in) + ({A3})*v(in)*v(in)*v(in)
rl out 0 1k
.option method=gear reltol=1e-4
.control
tran 1p 8.2n 0 2p
wrdata tran.txt v(out)
.endc
.end
"""
    ngspice.run(deck, tmp_path, "poly", outputs=["tran.txt"])
    time, values = ngspice.read_table(tmp_path / "tran.txt", 1)
    assert len(np.unique(np.round(np.diff(time), 16))) > 1
    assert measure.iip3_dbm(time, values[:, 0], pin) == pytest.approx(expected_iip3(A1, A3), abs=0.2)


def test_iip3_needs_the_product_of_its_tones():
    time, wave = two_tone_polynomial(A1, A3, -30)
    with pytest.raises(ValueError, match="2 f2 - f1"):
        measure.iip3_dbm(time, wave, -30, fim=6e9)


def test_iip3_with_a_tone_missing():
    time, wave = two_tone_polynomial(A1, 0.0, -30)
    with pytest.raises(ValueError, match="no tone at 5000000000"):
        measure.iip3_dbm(time, wave, -30)
    single = np.cos(2 * np.pi * 3e9 * time) + 1e-3 * np.cos(2 * np.pi * 5e9 * time)
    with pytest.raises(ValueError, match="no tone at 4000000000"):
        measure.iip3_dbm(time, single, -30)
    with pytest.raises(ValueError, match="no tone at 3000000000"):
        measure.iip3_dbm(time, np.zeros_like(time), -30)


def test_tone_amplitude_and_phase():
    time, _ = two_tone_polynomial(A1, A3, -30)
    wave = 0.3 * np.cos(2 * np.pi * 5e9 * time + 0.5) + 0.1 * np.cos(2 * np.pi * 3e9 * time)
    assert measure.tone(time, wave, 5e9, 4e-9, 8e-9) == pytest.approx(0.3 * np.exp(0.5j), abs=1e-6)
    assert measure.tone(time, wave, 3e9, 4e-9, 8e-9) == pytest.approx(0.1, abs=1e-6)
    assert abs(measure.tone(time, wave, 4e9, 4e-9, 8e-9)) < 1e-6


def test_tone_window_of_partial_period():
    time, wave = two_tone_polynomial(A1, A3, -30)
    with pytest.raises(ValueError, match="not a whole number"):
        measure.tone(time, wave, 3e9, 4e-9, 8.1e-9)
    with pytest.raises(ValueError, match="does not lie within"):
        measure.tone(time, wave, 3e9, 4e-9, 12e-9)


# networks of known S-parameters

def test_differential_port_takes_outn_as_minus():
    # in -10- mid, mid -100- ground, mid -30- outp, mid -70- outn: the tap
    # carries no differential current, so nothing couples across.
    z3 = np.array([[[110, 100, 100], [100, 130, 100], [100, 100, 170]]], dtype=complex)
    z2 = measure.differential_two_port(z3)
    assert z2.shape == (1, 2, 2)
    assert z2[0] == pytest.approx(np.array([[110, 0], [0, 100]]))


def test_differential_port_of_asymmetric_matrix():
    z3 = np.array([[[1, 2, 3], [4, 5, 6], [7, 8, 10]]], dtype=complex)
    expected = [[1, 2 - 3], [4 - 7, 5 - 6 - 8 + 10]]
    assert measure.differential_two_port(z3)[0] == pytest.approx(np.array(expected))


def test_rollett_of_resistive_tee():
    # in -10- mid, mid -100- ground, mid -30- outp, outn -20- ground. Between
    # 50 and 100 ohm ports S11 = 1/6, S22 = -1/15, S21 = S12 = sqrt(2)/3,
    # so delta = -7/30 and K = 2.3.
    z3 = np.array([[[110, 100, 0], [100, 130, 0], [0, 0, 20]]] * 2, dtype=complex)
    z2 = measure.differential_two_port(z3)
    k, delta = measure.rollett(z2)
    assert k == pytest.approx([2.3, 2.3], abs=1e-9)
    assert delta == pytest.approx([7 / 30, 7 / 30], abs=1e-9)

    # K does not depend on the port impedances, but delta does. With the
    # ports swapped to 100 and 50 ohm, S11 = -1/4, S22 = 11/32 and
    # S21 = 5 sqrt(2)/16, so delta = -9/32.
    k_swapped, delta_swapped = measure.rollett(z2, z0=(100.0, 50.0))
    assert k_swapped == pytest.approx(k)
    assert delta_swapped == pytest.approx([9 / 32, 9 / 32], abs=1e-9)


def test_s11_from_input_impedance():
    assert measure.s11_db(110.0) == pytest.approx(20 * math.log10(0.375))
    assert measure.s11_db(25.0) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(np.array([50.0 + 0j, 200.0]), z0=100.0) == pytest.approx(
        [20 * math.log10(1 / 3), 20 * math.log10(1 / 3)])


def test_gain_is_voltage_gain_not_s21(tmp_path):
    # From the pad, 100 ohm to outp, 100 ohm outp to ground, 100 ohm outn to
    # ground: the open voltage gain is 1/2, while S21 between 50 and 100 ohm
    # ports is 4 / (13 sqrt 2).
    deck = """* divider behind a 50 ohm source
v1 src 0 dc 0 ac 1
rs src pad 50
r1 pad outp 100
r2 outp 0 100
r3 outn 0 100
.control
ac lin 3 3e9 9e9
wrdata divider.txt v(pad) v(outp) v(outn)
.endc
.end
"""
    ngspice.run(deck, tmp_path, "divider", outputs=["divider.txt"])
    freq, values = ngspice.read_table(tmp_path / "divider.txt", 3)
    pad, outp, outn = values.T
    gain = measure.gain_db(outp - outn, pad)
    assert gain == pytest.approx(np.full(3, 20 * math.log10(0.5)), abs=1e-6)

    z3 = np.array([[[200, 100, 0], [100, 100, 0], [0, 0, 100]]] * 3, dtype=complex)
    z2 = measure.differential_two_port(z3)
    port_impedance = np.broadcast_to([50.0, 100.0], (len(freq), 2))
    network = skrf.Network.from_z(z2, frequency=skrf.Frequency.from_f(freq, unit="Hz"), z0=port_impedance)
    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    assert s21_db == pytest.approx(np.full(3, 20 * math.log10(4 / (13 * math.sqrt(2)))), abs=1e-9)
    assert np.all(gain - s21_db > 7)
    assert measure.gain_db(z2[:, 1, 0], z2[:, 0, 0]) == pytest.approx(gain, abs=1e-6)


def test_gain_of_complex_voltages():
    assert measure.gain_db(2 + 0j, 1j) == pytest.approx(20 * math.log10(2))
    assert measure.gain_db(np.array([1j]), np.array([-4.0])) == pytest.approx([20 * math.log10(0.25)])


# worst-of picks

FREQ = np.array([3.0e9, 3.1e9, 6.5e9, 10.6e9, 10.7e9])
RISING = np.array([-50.0, 1.0, 5.0, 9.0, 50.0])
FALLING = RISING[::-1].copy()


def test_worst_of_rising_values():
    assert measure.worst_min(FREQ, RISING) == (1.0, 3.1e9)
    assert measure.worst_max(FREQ, RISING) == (9.0, 10.6e9)


def test_worst_of_falling_values():
    assert measure.worst_min(FREQ, FALLING) == (1.0, 10.6e9)
    assert measure.worst_max(FREQ, FALLING) == (9.0, 3.1e9)


def test_worst_over_whole_sweep():
    assert measure.worst_min(FREQ, RISING, band=None) == (-50.0, 3.0e9)
    assert measure.worst_max(FREQ, FALLING, band=None) == (50.0, 3.0e9)


def test_worst_of_own_band():
    assert measure.worst_max(FREQ, FALLING, band=(6e9, 11e9)) == (5.0, 6.5e9)
    assert measure.worst_min(FREQ, RISING, band=(6e9, 11e9)) == (5.0, 6.5e9)


def test_band_edges():
    freq = np.array([3.1e9 * (1 - 1e-6), 3.1e9 * (1 - 1e-12), 6.5e9, 10.6e9 * (1 + 1e-12), 10.6e9 * (1 + 1e-6)])
    assert measure.worst_min(freq, RISING) == (1.0, freq[1])
    assert measure.worst_max(freq, RISING) == (9.0, freq[3])


def test_worst_tie_takes_lowest_frequency():
    values = np.array([0.0, 2.0, 7.0, 2.0, 7.0])
    assert measure.worst_min(FREQ, values, band=None) == (0.0, 3.0e9)
    assert measure.worst_min(FREQ, values) == (2.0, 3.1e9)
    assert measure.worst_max(FREQ, values, band=None) == (7.0, 6.5e9)


def test_no_point_in_band():
    with pytest.raises(ValueError, match="no frequency point"):
        measure.worst_min(FREQ, RISING, band=(11e9, 12e9))
    with pytest.raises(ValueError, match="no frequency point"):
        measure.worst_max(FREQ, RISING, band=(4e9, 6e9))


def test_value_not_finite_in_band():
    values = RISING.copy()
    values[2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.worst_max(FREQ, values)
    values = RISING.copy()
    values[0] = np.inf
    assert measure.worst_max(FREQ, values) == (9.0, 10.6e9)
    with pytest.raises(ValueError, match="not finite"):
        measure.worst_max(FREQ, values, band=None)


# trim pick

def test_trim_nearest_code():
    assert measure.pick_trim({0: 40.0, 1: 47.0, 2: 52.0, 3: 60.0}) == 2
    assert measure.pick_trim({0: 60.0, 1: 52.0, 2: 47.0, 3: 40.0}) == 1
    readings = {code: 30.0 + 2.5 * code for code in range(16)}
    assert measure.pick_trim(readings) == 8
    assert measure.pick_trim(readings, target=40.0) == 4


def test_trim_tie_takes_lower_code():
    assert measure.pick_trim({4: 45.0, 9: 55.0}) == 4
    assert measure.pick_trim({9: 45.0, 4: 55.0}) == 4


@pytest.mark.parametrize("readings", [{}, {16: 50.0}, {-1: 50.0}, {3: math.nan}, {3: math.inf}])
def test_trim_refuses_bad_readings(readings):
    with pytest.raises(ValueError):
        measure.pick_trim(readings)
