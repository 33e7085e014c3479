import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from measure import read_drive, read_noise  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
SERIES_SHUNT_CASE = CASES / "rf_series_shunt"

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

# 0.5 to 20 GHz in 100 MHz steps, with points on both band edges
SPAN_GRID = np.linspace(0.5e9, 20e9, 196)


# NODAL SOLUTION OF A PASSIVE NETWORK
# Elements are (kind, node, node, value) with kind "r", "c" or "l" and node "0"
# for ground. A resistor value can be an array over frequency, to make a
# synthetic network whose loss is swept. Both ports see 50 Ohm, as in the bench.

def admittance(kind, value, frequency):
    omega = 2 * np.pi * frequency
    if kind == "r":
        return 1 / np.broadcast_to(np.asarray(value, dtype=float), frequency.shape)
    if kind == "c":
        return 1j * omega * value
    if kind == "l":
        return 1 / (1j * omega * value)
    raise ValueError(kind)


def node_impedances(elements, frequency):
    nodes = ["p1", "p2"]
    for _, *pins, _ in elements:
        nodes += [node for node in pins if node != "0" and node not in nodes]
    index = {node: position for position, node in enumerate(nodes)}

    y = np.zeros((len(frequency), len(nodes), len(nodes)), complex)
    for kind, node_a, node_b, value in elements:
        g = admittance(kind, value, frequency)
        for this, other in ((node_a, node_b), (node_b, node_a)):
            if this != "0":
                y[:, index[this], index[this]] += g
                if other != "0":
                    y[:, index[this], index[other]] -= g
    y[:, 0, 0] += 1 / Z0
    y[:, 1, 1] += 1 / Z0
    return np.linalg.inv(y), index


def drive_voltages(elements, frequency, emf=1.0):
    """Port voltages, shape (points, 2), with the EMF at port 1, then at port 2."""
    z, _ = node_impedances(elements, frequency)
    # an EMF behind Z0 is a current EMF / Z0 into the port node
    return z[:, :2, 0] * emf / Z0, z[:, :2, 1] * emf / Z0


def input_noise(elements, frequency, temperature=T0):
    """Resistor noise at port 2 referred to port 1's EMF, noiseless ports."""
    z, index = node_impedances(elements, frequency)
    gain = z[:, 1, 0] / Z0

    def to_output(node):
        return 0 if node == "0" else z[:, 1, index[node]]

    power = np.zeros(len(frequency))
    for kind, node_a, node_b, value in elements:
        if kind == "r":
            current_density = 4 * BOLTZMANN * temperature / np.asarray(value, dtype=float)
            power += abs(to_output(node_a) - to_output(node_b)) ** 2 * current_density
    return np.sqrt(power) / abs(gain)


# CLOSED FORMS FROM ABCD MATRICES

def series(z):
    z = np.asarray(z, complex)
    return np.moveaxis(np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]]), -1, 0)


def shunt(y):
    y = np.asarray(y, complex)
    return np.moveaxis(np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]]), -1, 0)


def abcd_to_s(abcd):
    """S11, S12, S21, S22 of a cascade in a Z0 system."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    return (
        (a + b / Z0 - c * Z0 - d) / denominator,
        2 * (a * d - b * c) / denominator,
        2 / denominator,
        (-a + b / Z0 - c * Z0 + d) / denominator,
    )


def s_to_drives(s11, s12, s21, s22, emf=1.0):
    """Port voltages for given S: the driven port sees a = EMF / (2 sqrt(Z0))."""
    drive1 = np.stack([(1 + s11) / 2, s21 / 2], axis=1) * emf
    drive2 = np.stack([s12 / 2, (1 + s22) / 2], axis=1) * emf
    return drive1, drive2


def matched_attenuator(ratio):
    """T attenuator with voltage ratio `ratio` (power loss ratio**2) in Z0."""
    arm = Z0 * (ratio - 1) / (ratio + 1)
    leg = 2 * Z0 * ratio / (ratio**2 - 1)
    return [("r", "p1", "mid", arm), ("r", "mid", "p2", arm), ("r", "mid", "0", leg)]


SERIES_SHUNT = [("r", "p1", "p2", 30.0), ("r", "p2", "0", 100.0), ("c", "p2", "0", 0.2e-12)]


def series_shunt_s(frequency):
    shunt_admittance = 1 / 100.0 + 2j * np.pi * frequency * 0.2e-12
    return abcd_to_s(series(np.full(len(frequency), 30.0)) @ shunt(shunt_admittance))


# FILES IN WRDATA LAYOUT
# ngspice 45 with wr_singlescale and wr_vecnames: a header of names each in
# " %-15s", then rows of "% .8e " fields. A complex vector takes two columns,
# real then imaginary, under its name twice.

def wrdata_text(frequency, vectors):
    names = ["frequency"]
    columns = [frequency]
    for name, values in vectors:
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def write_drive(path, frequency, voltages):
    text = wrdata_text(frequency, [("v(p1)", voltages[:, 0]), ("v(p2)", voltages[:, 1])])
    Path(path).write_text(text)


def write_noise(path, frequency, inoise):
    Path(path).write_text(wrdata_text(frequency, [("inoise_spectrum", inoise)]))


def write_run(folder, frequency, drive1, drive2, noise_frequency, inoise):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_drive(folder / "rf_drive1.txt", frequency, drive1)
    write_drive(folder / "rf_drive2.txt", frequency, drive2)
    write_noise(folder / "rf_noise.txt", noise_frequency, inoise)
    return folder


def write_circuit_run(folder, elements, frequency=SPAN_GRID, noise_frequency=None):
    if noise_frequency is None:
        noise_frequency = np.linspace(4.8e9, 5.2e9, 9)
    drive1, drive2 = drive_voltages(elements, frequency)
    return write_run(folder, frequency, drive1, drive2, noise_frequency, input_noise(elements, noise_frequency))


# SELF-CHECKS OF THE SYNTHESIS

@pytest.mark.parametrize("name", ["rf_drive1.txt", "rf_drive2.txt"])
def test_drive_layout_matches_ngspice(name, tmp_path):
    frequency, voltages = read_drive(SERIES_SHUNT_CASE / name)
    write_drive(tmp_path / name, frequency, voltages)
    assert (tmp_path / name).read_text() == (SERIES_SHUNT_CASE / name).read_text()


def test_noise_layout_matches_ngspice(tmp_path):
    frequency, inoise = read_noise(SERIES_SHUNT_CASE / "rf_noise.txt")
    write_noise(tmp_path / "rf_noise.txt", frequency, inoise)
    assert (tmp_path / "rf_noise.txt").read_text() == (SERIES_SHUNT_CASE / "rf_noise.txt").read_text()


def test_nodal_solution_matches_ngspice():
    frequency, simulated1 = read_drive(SERIES_SHUNT_CASE / "rf_drive1.txt")
    _, simulated2 = read_drive(SERIES_SHUNT_CASE / "rf_drive2.txt")
    drive1, drive2 = drive_voltages(SERIES_SHUNT, frequency)
    np.testing.assert_allclose(simulated1, drive1, rtol=0, atol=1e-8)
    np.testing.assert_allclose(simulated2, drive2, rtol=0, atol=1e-8)

    noise_frequency, simulated_noise = read_noise(SERIES_SHUNT_CASE / "rf_noise.txt")
    np.testing.assert_allclose(simulated_noise, input_noise(SERIES_SHUNT, noise_frequency), rtol=1e-6)


def test_nodal_divider():
    # 50 Ohm source, 50 Ohm series, 50 Ohm load: a third of the EMF at port 2
    drive1, _ = drive_voltages([("r", "p1", "p2", 50.0)], np.array([1e9]))
    np.testing.assert_allclose(drive1[0], [2 / 3, 1 / 3])
