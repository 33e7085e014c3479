from .errors import MeasureError
from .noise import db10, noise_factor
from .rf import gain_step, rf_figures
from .sweep import band_max, band_min, band_values, require_cover, value_at
from .twoport import (
    db20,
    edwards_sinsky_mu,
    incident_wave,
    port_current,
    reflected_wave,
    rollett_k,
    s_network,
    s_parameters,
)
from .wrdata import read_drive, read_noise, read_table, read_wrdata
