import numpy as np
import pytest

from test_measure_circuits import (
    BOLTZMANN,
    SERIES_SHUNT,
    SERIES_SHUNT_CASE,
    SPAN_GRID,
    T0,
    Z0,
    drive_voltages,
    input_noise,
    matched_attenuator,
    write_circuit_run,
    write_run,
)

from measure import db10, noise_factor, rf_figures

# inoise whose power equals the source's own 4 k T0 Z0, so F = 2
EQUAL_NOISE = np.sqrt(4 * BOLTZMANN * T0 * Z0)


def run_with_noise(folder, noise_frequency, inoise):
    drive1, drive2 = drive_voltages([("r", "p1", "p2", 10.0)], SPAN_GRID)
    return rf_figures(write_run(folder, SPAN_GRID, drive1, drive2, noise_frequency, inoise))


# KNOWN NOISE

def test_equal_noise_doubles_f():
    assert noise_factor(EQUAL_NOISE) == pytest.approx(2.0, rel=1e-12)
    assert db10(noise_factor(EQUAL_NOISE)) == pytest.approx(3.0103, abs=1e-4)


def test_noise_power_and_reference_temperature():
    # 1 nV/sqrt(Hz) on 50 Ohm at 290 K
    inoise = 1e-9
    expected = 1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50)
    assert noise_factor(inoise) == pytest.approx(expected, rel=1e-9)

    # F = 2.2488 is far from a doubled (3.4976), halved (1.6244) or 300 K (2.2072) figure
    assert noise_factor(inoise) == pytest.approx(2.2488, abs=1e-4)


def test_noiseless_network_is_0_db():
    assert db10(noise_factor(0.0)) == 0.0


@pytest.mark.parametrize("loss_db", [1.0, 3.0, 10.0])
def test_matched_attenuator_at_t0_has_f_equal_to_loss(loss_db, tmp_path):
    ratio = 10 ** (loss_db / 20)
    figures = rf_figures(write_circuit_run(tmp_path, matched_attenuator(ratio)))
    assert figures["nf_max_db"] == pytest.approx(loss_db, abs=1e-6)
    assert figures["nf_5g_db"] == pytest.approx(loss_db, abs=1e-6)


def test_series_resistor_adds_its_own_noise(tmp_path):
    # F = 1 + R / Z0 for a series R into a noiseless load
    figures = rf_figures(write_circuit_run(tmp_path, [("r", "p1", "p2", 25.0)]))
    assert figures["nf_5g_db"] == pytest.approx(10 * np.log10(1.5), abs=1e-6)


def test_passive_network_has_f_of_inverse_available_gain(tmp_path):
    # Thevenin at port 2: open voltage EMF * 100 / 180, source 80 || 100 Ohm
    available_gain = (100 / 180) ** 2 * Z0 / (80 * 100 / 180)
    figures = rf_figures(write_circuit_run(tmp_path, SERIES_SHUNT))
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 / available_gain), abs=1e-6)


def test_ngspice_case_noise():
    # same network simulated by ngspice at 290 K, whose Boltzmann constant differs in the seventh digit
    figures = rf_figures(SERIES_SHUNT_CASE)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(2.88), abs=1e-5)
    assert figures["nf_5g_db"] == pytest.approx(10 * np.log10(2.88), abs=1e-5)


# WORST PICKS OVER THE BAND
# The noise sweep runs past both band edges, where the noise is highest of all.

NOISE_GRID = np.linspace(4.0e9, 6.0e9, 21)


def test_nf_maximum_at_upper_edge(tmp_path):
    inoise = EQUAL_NOISE * NOISE_GRID / 5e9
    figures = run_with_noise(tmp_path, NOISE_GRID, inoise)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 + 1.04**2), abs=1e-6)
    assert figures["nf_5g_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_nf_maximum_at_lower_edge(tmp_path):
    inoise = EQUAL_NOISE * 5e9 / NOISE_GRID
    figures = run_with_noise(tmp_path, NOISE_GRID, inoise)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 + (5 / 4.8) ** 2), abs=1e-6)


def test_nf_maximum_inside_band(tmp_path):
    outside = (NOISE_GRID < 4.79e9) | (NOISE_GRID > 5.21e9)
    inoise = EQUAL_NOISE * np.where(outside, 1.5, 1.0)
    inoise[9] = EQUAL_NOISE * 1.1  # 4.9 GHz
    figures = run_with_noise(tmp_path, NOISE_GRID, inoise)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 + 1.1**2), abs=1e-6)


def test_nf_at_5ghz_interpolated(tmp_path):
    # points at 4.8, 4.95, 5.05 and 5.2 GHz: 5 GHz lies midway
    noise_frequency = np.array([4.8e9, 4.95e9, 5.05e9, 5.2e9])
    inoise = EQUAL_NOISE * np.array([1.0, 1.0, 2.0, 2.0])
    figures = run_with_noise(tmp_path, noise_frequency, inoise)
    midway = (10 * np.log10(2) + 10 * np.log10(5)) / 2
    assert figures["nf_5g_db"] == pytest.approx(midway, abs=1e-6)


def test_nodal_noise_is_thermal_at_t0():
    # a lone series R referred to the EMF is its own 4 k T0 R
    inoise = input_noise([("r", "p1", "p2", 200.0)], np.array([5e9]))
    assert inoise[0] ** 2 == pytest.approx(4 * BOLTZMANN * T0 * 200.0, rel=1e-12)
