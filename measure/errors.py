class MeasureError(ValueError):
    """Raised when a simulation output can't give a trustworthy figure."""
