import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, IEEE reference temperature
Z0 = 50.0


def noise_factor(inoise, z0=Z0, t0=T0):
    """F from the noise density referred to the source EMF, with a noiseless
    source resistance in the simulation."""
    return 1 + inoise**2 / (4 * BOLTZMANN * t0 * z0)


def db10(x):
    return 10 * np.log10(x)
