import numpy as np
import pytest
import skrf

from test_measure_circuits import (
    SERIES_SHUNT,
    SERIES_SHUNT_CASE,
    SPAN_GRID,
    Z0,
    abcd_to_s,
    drive_voltages,
    matched_attenuator,
    s_to_drives,
    series,
    series_shunt_s,
    shunt,
    write_circuit_run,
    write_run,
)

from measure import edwards_sinsky_mu, rf_figures, rollett_k, s_network, s_parameters


def db20(x):
    return 20 * np.log10(np.abs(x))


def measured_s(elements, frequency=SPAN_GRID):
    drive1, drive2 = drive_voltages(elements, frequency)
    return s_parameters(s_network(frequency, drive1, drive2))


def at(frequency, values, point):
    return values[np.argmin(abs(frequency - point))]


# KNOWN TWO-PORTS

@pytest.mark.parametrize("resistance", [10.0, 100.0, 1000.0])
def test_series_resistor(resistance):
    s11, s12, s21, s22 = measured_s([("r", "p1", "p2", resistance)])
    np.testing.assert_allclose(s11, resistance / (resistance + 2 * Z0), rtol=1e-12)
    np.testing.assert_allclose(s22, resistance / (resistance + 2 * Z0), rtol=1e-12)
    np.testing.assert_allclose(s21, 2 * Z0 / (resistance + 2 * Z0), rtol=1e-12)
    np.testing.assert_allclose(s12, 2 * Z0 / (resistance + 2 * Z0), rtol=1e-12)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_attenuator(loss_db):
    ratio = 10 ** (loss_db / 20)
    s11, s12, s21, s22 = measured_s(matched_attenuator(ratio))
    np.testing.assert_allclose(abs(s11), 0, atol=1e-12)
    np.testing.assert_allclose(abs(s22), 0, atol=1e-12)
    np.testing.assert_allclose(s21, 1 / ratio, rtol=1e-12)
    np.testing.assert_allclose(s12, 1 / ratio, rtol=1e-12)

    # S11 = S22 = 0 and Delta = -1/ratio**2
    np.testing.assert_allclose(rollett_k(s11, s12, s21, s22), (ratio**2 + ratio**-2) / 2, rtol=1e-9)
    np.testing.assert_allclose(edwards_sinsky_mu(s11, s12, s21, s22), ratio**2, rtol=1e-9)


def test_asymmetric_network_keeps_port_order():
    s11, s12, s21, s22 = measured_s(SERIES_SHUNT)
    expected = series_shunt_s(SPAN_GRID)
    for measured, closed_form in zip((s11, s12, s21, s22), expected):
        np.testing.assert_allclose(measured, closed_form, rtol=1e-10)

    # the test tells the ports apart
    assert np.max(abs(abs(s11) - abs(s22))) > 0.1


def test_shunt_capacitor_phase():
    # S21 = 2 / (2 + j w C Z0) carries a negative phase; a conjugate slips through magnitudes
    capacitance = 0.5e-12
    s11, _, s21, _ = measured_s([("c", "p2", "0", capacitance), ("r", "p1", "p2", 1e-6)])
    admittance = 2j * np.pi * SPAN_GRID * capacitance
    np.testing.assert_allclose(s21, 2 / (2 + admittance * Z0), rtol=1e-6)
    np.testing.assert_allclose(s11, -admittance * Z0 / (2 + admittance * Z0), rtol=1e-5, atol=1e-6)


def test_drive_amplitude_is_taken_as_one_volt():
    # a deck driving 2 V would double every voltage but S must not move
    drive1, drive2 = drive_voltages(SERIES_SHUNT, SPAN_GRID, emf=2.0)
    s11, _, s21, _ = s_parameters(s_network(SPAN_GRID, drive1, drive2, emf=2.0))
    expected = series_shunt_s(SPAN_GRID)
    np.testing.assert_allclose(s11, expected[0], rtol=1e-10)
    np.testing.assert_allclose(s21, expected[2], rtol=1e-10)


def test_network_is_scikit_rf():
    drive1, drive2 = drive_voltages(SERIES_SHUNT, SPAN_GRID)
    network = s_network(SPAN_GRID, drive1, drive2)
    assert isinstance(network, skrf.Network)
    np.testing.assert_allclose(network.f, SPAN_GRID)
    np.testing.assert_allclose(network.z0, Z0)


# STABILITY OF AN ACTIVE TWO-PORT

AMPLIFIER = {
    "s11": 0.6 * np.exp(-1j * np.radians(60)),
    "s12": 0.15 * np.exp(1j * np.radians(20)),
    "s21": 4.0 * np.exp(1j * np.radians(100)),
    "s22": 0.5 * np.exp(-1j * np.radians(30)),
}


def amplifier_s(points):
    return [np.full(points, AMPLIFIER[name]) for name in ("s11", "s12", "s21", "s22")]


def nearest_unstable_load(s11, s12, s21, s22, samples=20000):
    """Smallest |Gamma_L| that makes |Gamma_in| reach 1, by bisection on circles."""
    angle = np.exp(2j * np.pi * np.arange(samples) / samples)

    def reaches_one(radius):
        load = radius * angle
        return np.max(abs(s11 + s12 * s21 * load / (1 - s22 * load))) >= 1

    low, high = 0.0, 1.0
    while not reaches_one(high):
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if reaches_one(middle) else (middle, high)
    return high


def test_stability_of_potentially_unstable_amplifier():
    s = amplifier_s(len(SPAN_GRID))
    drive1, drive2 = s_to_drives(*s)
    network = s_network(SPAN_GRID, drive1, drive2)
    measured = s_parameters(network)
    for value, expected in zip(measured, s):
        np.testing.assert_allclose(value, expected, rtol=1e-12)

    k = rollett_k(*measured)
    np.testing.assert_allclose(k, network.stability, rtol=1e-9)
    assert k[0] < 1

    mu = edwards_sinsky_mu(*measured)
    distance = nearest_unstable_load(*(value[0] for value in s))
    np.testing.assert_allclose(mu, distance, rtol=1e-5)
    assert mu[0] < 1

    # the output-port mu' differs, so the two can't be confused
    s11, s12, s21, s22 = (value[0] for value in s)
    delta = s11 * s22 - s12 * s21
    mu_output = (1 - abs(s22) ** 2) / (abs(s11 - np.conj(s22) * delta) + abs(s12 * s21))
    assert abs(mu_output - mu[0]) > 0.01


# WORST PICKS OVER THE BAND

def series_capacitor(capacitance):
    return [("c", "p1", "p2", capacitance)]


def shunt_capacitor(capacitance):
    return [("r", "p1", "p2", 1e-6), ("c", "p2", "0", capacitance)]


def test_s21_minimum_at_upper_edge(tmp_path):
    # a shunt capacitor loses more at high frequency, and most at 20 GHz outside the band
    capacitance = 0.5e-12
    figures = rf_figures(write_circuit_run(tmp_path, shunt_capacitor(capacitance)))
    upper = db20(2 / (2 + 2j * np.pi * 5.2e9 * capacitance * Z0))
    lower = db20(2 / (2 + 2j * np.pi * 4.8e9 * capacitance * Z0))
    assert lower - upper > 0.05
    assert figures["s21_min_db"] == pytest.approx(upper, abs=1e-6)

    s11_upper = db20(1j * 2 * np.pi * 5.2e9 * capacitance * Z0 / (2 + 2j * np.pi * 5.2e9 * capacitance * Z0))
    assert figures["s11_max_db"] == pytest.approx(s11_upper, abs=1e-4)


def test_s21_minimum_at_lower_edge(tmp_path):
    # a series capacitor loses more at low frequency, and most at 0.5 GHz outside the band
    capacitance = 1e-12
    figures = rf_figures(write_circuit_run(tmp_path, series_capacitor(capacitance)))

    def impedance(frequency):
        return 1 / (2j * np.pi * frequency * capacitance)

    lower = db20(2 * Z0 / (impedance(4.8e9) + 2 * Z0))
    upper = db20(2 * Z0 / (impedance(5.2e9) + 2 * Z0))
    assert upper - lower > 0.05
    assert figures["s21_min_db"] == pytest.approx(lower, abs=1e-6)

    s11_lower = db20(impedance(4.8e9) / (impedance(4.8e9) + 2 * Z0))
    assert figures["s11_max_db"] == pytest.approx(s11_lower, abs=1e-6)


def test_output_and_reverse_picks_follow_their_own_port(tmp_path):
    # a series inductor then shunt 100 Ohm at port 2: S22 and S11 differ
    inductance = 1e-9
    elements = [("l", "p1", "p2", inductance), ("r", "p2", "0", 100.0)]
    figures = rf_figures(write_circuit_run(tmp_path, elements))

    band = SPAN_GRID[(SPAN_GRID > 4.79e9) & (SPAN_GRID < 5.21e9)]
    s11, s12, s21, s22 = abcd_to_s(series(2j * np.pi * band * inductance) @ shunt(np.full(len(band), 0.01)))
    assert figures["s22_max_db"] == pytest.approx(np.max(db20(s22)), abs=1e-6)
    assert figures["s12_max_db"] == pytest.approx(np.max(db20(s12)), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(np.max(db20(s11)), abs=1e-6)
    assert abs(figures["s11_max_db"] - figures["s22_max_db"]) > 1


def swept_attenuator_run(folder, ratio):
    """Matched attenuator whose voltage ratio follows `ratio` over the grid."""
    return write_circuit_run(folder, matched_attenuator(ratio), noise_frequency=SPAN_GRID)


def test_k_and_mu_minimum_at_lowest_frequency(tmp_path):
    ratio = np.linspace(1.5, 4.0, len(SPAN_GRID))
    figures = rf_figures(swept_attenuator_run(tmp_path, ratio))
    assert figures["k_min"] == pytest.approx((1.5**2 + 1.5**-2) / 2, rel=1e-7)
    assert figures["mu_min"] == pytest.approx(1.5**2, rel=1e-7)


def test_k_and_mu_minimum_at_highest_frequency(tmp_path):
    ratio = np.linspace(4.0, 1.5, len(SPAN_GRID))
    figures = rf_figures(swept_attenuator_run(tmp_path, ratio))
    assert figures["k_min"] == pytest.approx((1.5**2 + 1.5**-2) / 2, rel=1e-7)
    assert figures["mu_min"] == pytest.approx(1.5**2, rel=1e-7)


def test_k_and_mu_minimum_inside_span(tmp_path):
    # lowest loss at 10 GHz; a pick from the ends only would miss it
    ratio = 1.5 + abs(SPAN_GRID - 10e9) / 4e9
    figures = rf_figures(swept_attenuator_run(tmp_path, ratio))
    assert figures["k_min"] == pytest.approx((1.5**2 + 1.5**-2) / 2, rel=1e-7)
    assert figures["mu_min"] == pytest.approx(1.5**2, rel=1e-7)


def test_band_edge_between_grid_points_is_interpolated(tmp_path):
    # 200 MHz steps on odd hundreds: 4.7, 4.9, 5.1 and 5.3 GHz around the band
    frequency = np.linspace(0.5e9, 20.1e9, 99)
    capacitance = 1e-12
    figures = rf_figures(write_circuit_run(tmp_path, shunt_capacitor(capacitance), frequency=frequency))

    def s21_db(point):
        return db20(2 / (2 + 2j * np.pi * point * capacitance * Z0))

    upper = (s21_db(5.1e9) + s21_db(5.3e9)) / 2
    assert s21_db(5.1e9) - upper > 0.05
    assert figures["s21_min_db"] == pytest.approx(upper, abs=1e-6)


# VALUE AT 5 GHZ

def test_s21_at_5ghz_on_grid(tmp_path):
    capacitance = 0.5e-12
    figures = rf_figures(write_circuit_run(tmp_path, shunt_capacitor(capacitance)))
    expected = db20(2 / (2 + 2j * np.pi * 5e9 * capacitance * Z0))
    assert figures["s21_5g_db"] == pytest.approx(expected, abs=1e-6)


def test_s21_at_5ghz_interpolated(tmp_path):
    # no grid point at 5 GHz: 4.8, 4.9333, 5.0667 and 5.2 GHz in band
    frequency = np.concatenate([np.linspace(0.5e9, 4.8e9, 44)[:-1], np.linspace(4.8e9, 5.2e9, 4), np.linspace(5.2e9, 20e9, 149)[1:]])
    capacitance = 2e-12
    figures = rf_figures(write_circuit_run(tmp_path, shunt_capacitor(capacitance), frequency=frequency))

    neighbours = db20(2 / (2 + 2j * np.pi * np.array([4.8e9 + 0.4e9 / 3, 5.2e9 - 0.4e9 / 3]) * capacitance * Z0))
    assert neighbours[0] - neighbours[1] > 0.1
    assert figures["s21_5g_db"] == pytest.approx(np.mean(neighbours), abs=1e-6)


# NGSPICE OUTPUT

def test_ngspice_case():
    figures = rf_figures(SERIES_SHUNT_CASE)
    frequency = SPAN_GRID
    s11, s12, s21, s22 = series_shunt_s(frequency)
    band = (frequency > 4.79e9) & (frequency < 5.21e9)

    # eight printed digits in the file
    assert figures["s21_min_db"] == pytest.approx(np.min(db20(s21[band])), abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(np.max(db20(s11[band])), abs=1e-5)
    assert figures["s22_max_db"] == pytest.approx(np.max(db20(s22[band])), abs=1e-5)
    assert figures["s12_max_db"] == pytest.approx(np.max(db20(s12[band])), abs=1e-5)
    assert figures["s21_5g_db"] == pytest.approx(db20(at(frequency, s21, 5e9)), abs=1e-5)
    assert figures["k_min"] == pytest.approx(np.min(rollett_k(s11, s12, s21, s22)), rel=1e-5)
    assert figures["mu_min"] == pytest.approx(np.min(edwards_sinsky_mu(s11, s12, s21, s22)), rel=1e-5)


def test_synthesized_amplifier_run(tmp_path):
    s = amplifier_s(len(SPAN_GRID))
    drive1, drive2 = s_to_drives(*s)
    noise_frequency = np.linspace(4.8e9, 5.2e9, 5)
    figures = rf_figures(write_run(tmp_path, SPAN_GRID, drive1, drive2, noise_frequency, np.full(5, 1e-9)))
    assert figures["s21_min_db"] == pytest.approx(db20(4.0), abs=1e-6)
    assert figures["s12_max_db"] == pytest.approx(db20(0.15), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(db20(0.6), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(db20(0.5), abs=1e-6)
