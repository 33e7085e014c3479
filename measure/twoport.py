import numpy as np
import skrf

from .errors import MeasureError

Z0 = 50.0


def port_current(voltage, emf, z0=Z0):
    """Current into a port driven by an EMF behind z0."""
    return (emf - voltage) / z0


def incident_wave(voltage, current, z0=Z0):
    return (voltage + z0 * current) / (2 * np.sqrt(z0))


def reflected_wave(voltage, current, z0=Z0):
    return (voltage - z0 * current) / (2 * np.sqrt(z0))


def s_network(frequency, drive1, drive2, emf=1.0, z0=Z0):
    """Two-port from two drives: S = B A^-1.

    drive1 and drive2 hold the port voltages, shape (points, 2), with the EMF
    at port 1 and at port 2 respectively. Column k of A and B holds drive k."""
    voltage = np.stack([drive1, drive2], axis=2)
    emfs = np.array([[emf, 0.0], [0.0, emf]])
    current = port_current(voltage, emfs, z0)

    a = incident_wave(voltage, current, z0)
    b = reflected_wave(voltage, current, z0)
    s = b @ np.linalg.inv(a)

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def same_grid(frequency1, frequency2, what):
    if frequency1.shape != frequency2.shape or not np.array_equal(frequency1, frequency2):
        raise MeasureError(f"{what}: the two drives were swept on different frequency grids")


def s_parameters(network):
    s = network.s
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def db20(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def determinant(s11, s12, s21, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s12, s21, s22):
    delta = determinant(s11, s12, s21, s22)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_sinsky_mu(s11, s12, s21, s22):
    """mu of the input port: distance from the chart centre to the nearest
    unstable load."""
    delta = determinant(s11, s12, s21, s22)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s21 * s12))
