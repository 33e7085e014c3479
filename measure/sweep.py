import numpy as np

from .errors import MeasureError

# A grid point within this fraction of a band edge counts as on the edge,
# because wrdata prints frequency to nine significant digits.
EDGE_TOLERANCE = 1e-6


def require_cover(frequency, low, high, what="sweep"):
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"{what} runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
            f"and does not cover {low:.6g} to {high:.6g} Hz"
        )


def band_values(frequency, values, low, high, what="sweep"):
    """Values at the grid points in [low, high], with both edges interpolated."""
    require_cover(frequency, low, high, what)
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if not np.any(inside):
        raise MeasureError(f"{what} has no grid point from {low:.6g} to {high:.6g} Hz")
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([edges, values[inside]])


def value_at(frequency, values, point, what="sweep"):
    """Linear interpolation at one frequency inside the sweep."""
    require_cover(frequency, point, point, what)
    return float(np.interp(point, frequency, values))


def band_min(frequency, values, low, high, what="sweep"):
    return float(np.min(band_values(frequency, values, low, high, what)))


def band_max(frequency, values, low, high, what="sweep"):
    return float(np.max(band_values(frequency, values, low, high, what)))
