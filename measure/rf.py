import math
from pathlib import Path

from .errors import MeasureError

from .noise import db10, noise_factor
from .sweep import band_max, band_min, value_at
from .twoport import db20, edwards_sinsky_mu, rollett_k, s_network, s_parameters, same_grid
from .wrdata import read_drive, read_noise

BAND = (4.8e9, 5.2e9)
SPAN = (0.5e9, 20e9)
CENTRE = 5e9


def rf_figures(folder):
    """The rf bench figures from the drive and noise files in a run folder."""
    folder = Path(folder)

    # S-PARAMETERS
    frequency, drive1 = read_drive(folder / "rf_drive1.txt")
    frequency2, drive2 = read_drive(folder / "rf_drive2.txt")
    same_grid(frequency, frequency2, folder)
    network = s_network(frequency, drive1, drive2)
    s11, s12, s21, s22 = s_parameters(network)

    # NOISE
    noise_frequency, inoise = read_noise(folder / "rf_noise.txt")
    nf_db = db10(noise_factor(inoise))

    ac = f"AC sweep of {folder / 'rf_drive1.txt'}"
    noise = f"noise sweep of {folder / 'rf_noise.txt'}"
    figures = {
        "s21_min_db": band_min(frequency, db20(s21), *BAND, ac),
        "s11_max_db": band_max(frequency, db20(s11), *BAND, ac),
        "s22_max_db": band_max(frequency, db20(s22), *BAND, ac),
        "s12_max_db": band_max(frequency, db20(s12), *BAND, ac),
        "s21_5g_db": value_at(frequency, db20(s21), CENTRE, ac),
        "k_min": band_min(frequency, rollett_k(s11, s12, s21, s22), *SPAN, ac),
        "mu_min": band_min(frequency, edwards_sinsky_mu(s11, s12, s21, s22), *SPAN, ac),
        "nf_max_db": band_max(noise_frequency, nf_db, *BAND, noise),
        "nf_5g_db": value_at(noise_frequency, nf_db, CENTRE, noise),
    }

    for name, value in figures.items():
        if math.isnan(value):
            raise MeasureError(f"{folder}: {name} is not a number")
    return figures
