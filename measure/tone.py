import numpy as np

from .errors import MeasureError
from .wrdata import read_table, vector_columns

# Inside the window no step may be longer than this fraction of the shortest
# period asked for, so that a record written at a coarse step is refused.
LONGEST_STEP = 1 / 16

# A window counts as whole periods of a tone when it holds an integer number of
# them to this fraction of a period.
WHOLE = 1e-6


def read_transient(path, name):
    """Time and one real vector of a file written by wrdata after tran, with
    wr_vecnames and wr_singlescale set."""
    names, rows = read_table(path, scale="time")
    columns = vector_columns(names, path)
    if name not in columns:
        raise MeasureError(f"{path}: missing column {name}")
    if len(columns[name]) != 1:
        raise MeasureError(f"{path}: {name} is complex, a transient vector was expected")
    time = rows[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time is not increasing")
    return time, rows[:, columns[name][0]]


def segment_integrals(time, value, omega):
    """Integral of v(t) exp(-j omega t) over each step, with v linear between the
    simulator's points, so that uneven steps need no resampling."""
    h = np.diff(time)
    start, end = np.exp(-1j * omega * time[:-1]), np.exp(-1j * omega * time[1:])
    jw = 1j * omega
    slope = np.diff(value) / h
    return value[:-1] * (start - end) / jw + slope * ((start - end) / jw**2 - h * end / jw)


def phasor(time, value, frequency, start, stop):
    """Complex peak amplitude of the component at frequency between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a transient record needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the transient record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    span = (time[-1] - time[0]) * WHOLE
    if start < time[0] - span or stop > time[-1] + span:
        raise MeasureError(f"the record runs from {time[0]:g} to {time[-1]:g} s and does not cover {start:g} to {stop:g} s")

    # the window's ends are put on the record by interpolation
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[ends[0]], value[inside], [ends[1]]])
    if np.max(np.diff(t)) > LONGEST_STEP / frequency:
        raise MeasureError(f"a step of {np.max(np.diff(t)):g} s is too coarse for {frequency:g} Hz")

    omega = 2 * np.pi * frequency
    return 2 * np.sum(segment_integrals(t, v, omega)) / (stop - start)


def check_whole(frequency, duration):
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > WHOLE * max(cycles, 1) or round(cycles) < 1:
        raise MeasureError(f"{duration:g} s is not a whole number of periods of {frequency:g} Hz")


def tones(time, value, frequencies, duration):
    """Phasors of several tones over the last duration of the record, which must
    hold a whole number of periods of each."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("a transient record needs two points or more")
    for frequency in frequencies:
        check_whole(frequency, duration)
    stop = time[-1]
    return [phasor(time, value, frequency, stop - duration, stop) for frequency in frequencies]


def fundamental(time, value, frequency, periods):
    """Phasor of one tone over its last whole periods in the record."""
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"{periods!r} is not a whole number of periods")
    return tones(time, value, [frequency], periods / frequency)[0]


def dbm(peak, resistance=50.0):
    """Power of a sine of this peak amplitude into the resistance, in dBm."""
    magnitude = np.abs(peak)
    if np.any(magnitude <= 0):
        raise MeasureError("a tone of zero amplitude has no power in dBm")
    return 10 * np.log10(magnitude**2 / (2 * resistance) / 1e-3)


def compression_point(power, gain, reference):
    """Input power at which the gain has fallen 1 dB below the reference gain,
    between the first two points that bracket the fall."""
    power = np.asarray(power, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if power.ndim != 1 or power.shape != gain.shape or power.size < 2:
        raise MeasureError("a compression sweep needs matching power and gain vectors of two points or more")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain)) and np.isfinite(reference)):
        raise MeasureError("the compression sweep holds a value that is not finite")
    if np.any(np.diff(power) <= 0):
        raise MeasureError("the compression sweep's input power is not increasing")
    drop = reference - gain
    if drop[0] >= 1.0:
        raise MeasureError(f"the gain is already {drop[0]:.2f} dB down at {power[0]:g} dBm, the sweep starts too high")
    past = np.nonzero(drop >= 1.0)[0]
    if past.size == 0:
        raise MeasureError(f"the gain never falls 1 dB below {reference:.2f} dB up to {power[-1]:g} dBm")
    k = past[0]
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [power[k - 1], power[k]]))


def intercept_point(input_dbm, fundamental_dbm, product_dbm):
    """Input-referred third-order intercept from one two-tone point, each tone's
    available input power, output power and the third-order product's."""
    return input_dbm + (fundamental_dbm - product_dbm) / 2
