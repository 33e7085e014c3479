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


MODES = {"high": "", "low": "_low"}


def mode_network(folder, mode):
    """Frequency, S-parameters, and the NF sweep of one gain mode's files."""
    folder = Path(folder)
    tag = MODES[mode]
    frequency, drive1 = read_drive(folder / f"rf_drive1{tag}.txt")
    frequency2, drive2 = read_drive(folder / f"rf_drive2{tag}.txt")
    same_grid(frequency, frequency2, folder)
    network = s_network(frequency, drive1, drive2)
    noise_frequency, inoise = read_noise(folder / f"rf_noise{tag}.txt")
    return frequency, s_parameters(network), noise_frequency, db10(noise_factor(inoise))


def rf_figures(folder, mode="high"):
    """The rf bench figures of one gain mode from its drive and noise files in a run folder.
    The low-gain figures carry the suffix _low."""
    folder = Path(folder)
    tag = MODES[mode]
    frequency, (s11, s12, s21, s22), noise_frequency, nf_db = mode_network(folder, mode)

    ac = f"AC sweep of {folder / f'rf_drive1{tag}.txt'}"
    noise = f"noise sweep of {folder / f'rf_noise{tag}.txt'}"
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
    if mode == "low":
        figures = {name.replace("_db", "_low_db") if name.endswith("_db") else name + "_low": value
                   for name, value in figures.items()}

    for name, value in figures.items():
        if math.isnan(value):
            raise MeasureError(f"{folder}: {name} is not a number")
    return figures


def gain_step(folder):
    """S21 of high gain minus S21 of low gain, lowest and highest over the band."""
    folder = Path(folder)
    frequency, (_, _, s21_high, _), _, _ = mode_network(folder, "high")
    frequency_low, (_, _, s21_low, _), _, _ = mode_network(folder, "low")
    same_grid(frequency, frequency_low, folder)
    step = db20(s21_high) - db20(s21_low)
    ac = f"AC sweeps of both gain modes in {folder}"
    figures = {
        "step_min_db": band_min(frequency, step, *BAND, ac),
        "step_max_db": band_max(frequency, step, *BAND, ac),
    }
    for name, value in figures.items():
        if math.isnan(value):
            raise MeasureError(f"{folder}: {name} is not a number")
    return figures
