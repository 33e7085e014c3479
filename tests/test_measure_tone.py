import numpy as np
import pytest

from measure import MeasureError
from measure.tone import compression_point, dbm, fundamental, intercept_point, phasor, read_transient, tones

FREQUENCY = 5e9


def uneven_time(stop, points, seed=3):
    """Sorted time points with steps that differ by a factor of up to four, as the
    simulator's own steps do."""
    steps = np.random.default_rng(seed).uniform(1.0, 4.0, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def write_transient(path, time, columns, header="time v(p2)"):
    lines = [f" {header}"]
    for row in zip(time, *columns):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ONE TONE

def test_tone_with_harmonics_on_uneven_steps():
    time = uneven_time(4e-9, 6000)
    omega = 2 * np.pi * FREQUENCY
    value = 0.3 + 0.25 * np.cos(omega * time - 0.7) + 0.08 * np.cos(2 * omega * time + 1.1) + 0.03 * np.sin(3 * omega * time)
    found = fundamental(time, value, FREQUENCY, 10)
    assert abs(found) == pytest.approx(0.25, rel=1e-4)
    assert np.angle(found) == pytest.approx(-0.7, abs=1e-3)


def test_twice_the_amplitude_is_six_decibels_more():
    time = uneven_time(4e-9, 5000)
    tone = np.sin(2 * np.pi * FREQUENCY * time)
    one = fundamental(time, 0.1 * tone, FREQUENCY, 10)
    two = fundamental(time, 0.2 * tone, FREQUENCY, 10)
    assert dbm(two) - dbm(one) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert dbm(one) == pytest.approx(10 * np.log10(0.1**2 / 100 / 1e-3), abs=1e-3)


def test_a_second_harmonic_gives_no_fundamental():
    time = uneven_time(4e-9, 5000)
    value = np.sin(2 * np.pi * 2 * FREQUENCY * time)
    assert abs(fundamental(time, value, FREQUENCY, 10)) < 1e-4
    assert abs(fundamental(time, value, 2 * FREQUENCY, 20)) == pytest.approx(1.0, rel=1e-3)


def test_the_window_is_the_end_of_the_record():
    time = uneven_time(4e-9, 5000)
    envelope = np.where(time < 2e-9, 0.05, 0.2)
    value = envelope * np.cos(2 * np.pi * FREQUENCY * time)
    assert abs(fundamental(time, value, FREQUENCY, 10)) == pytest.approx(0.2, rel=1e-3)
    assert abs(phasor(time, value, FREQUENCY, 0.0, 2e-9)) == pytest.approx(0.05, rel=1e-3)


# TWO TONES

def test_third_order_intercept_of_a_cubic():
    low, high = 4.95e9, 5.05e9
    time = uneven_time(24e-9, 60000)
    amplitude, a1, a3 = 0.01, 4.0, -2.0
    x = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    y = a1 * x + a3 * x**3
    fund, product = (abs(value) for value in tones(time, y, [low, 2 * low - high], 20e-9))
    assert product == pytest.approx(0.75 * abs(a3) * amplitude**3, rel=1e-3)

    # intercept where the extrapolated fundamental and product meet, in input amplitude
    input_dbm = dbm(amplitude)
    expected = dbm(np.sqrt(4 / 3 * abs(a1 / a3)))
    assert intercept_point(input_dbm, dbm(fund), dbm(product)) == pytest.approx(expected, abs=0.01)


def test_the_window_must_hold_whole_periods_of_every_tone():
    time = uneven_time(24e-9, 60000)
    value = np.cos(2 * np.pi * 4.95e9 * time)
    with pytest.raises(MeasureError, match="whole number"):
        tones(time, value, [4.95e9, 5.05e9], 15e-9)
    with pytest.raises(MeasureError, match="whole number"):
        fundamental(time, value, FREQUENCY, 2.5)


# RECORDS THAT MUST FAIL

def test_a_record_shorter_than_the_window_fails():
    time = uneven_time(1.5e-9, 2000)
    with pytest.raises(MeasureError, match="does not cover"):
        fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 10)


def test_a_coarse_record_fails():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasureError, match="too coarse"):
        fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 10)


def test_a_record_with_a_bad_point_fails():
    time = uneven_time(4e-9, 5000)
    value = np.sin(2 * np.pi * FREQUENCY * time)
    value[-10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fundamental(time, value, FREQUENCY, 10)
    backwards = time.copy()
    backwards[-5], backwards[-6] = backwards[-6], backwards[-5]
    with pytest.raises(MeasureError, match="not increasing"):
        fundamental(backwards, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 10)


def test_read_transient(tmp_path):
    time = uneven_time(4e-9, 3000)
    value = 0.1 * np.sin(2 * np.pi * FREQUENCY * time)
    path = tmp_path / "burst.txt"
    write_transient(path, time, [value])
    read_time, read_value = read_transient(path, "v(p2)")
    assert abs(fundamental(read_time, read_value, FREQUENCY, 10)) == pytest.approx(0.1, rel=1e-3)


def test_read_transient_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_transient(tmp_path / "none.txt", "v(p2)")

    time = uneven_time(4e-9, 100)
    path = tmp_path / "burst.txt"
    write_transient(path, time, [np.zeros_like(time)])
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        read_transient(path, "v(p2)")

    write_transient(path, time, [np.zeros_like(time)], header="frequency v(p2)")
    with pytest.raises(MeasureError, match="must start with 'time'"):
        read_transient(path, "v(p2)")

    write_transient(path, time, [np.zeros_like(time)])
    with pytest.raises(MeasureError, match="missing column v\\(p1\\)"):
        read_transient(path, "v(p1)")

    write_transient(path, time, [np.zeros_like(time)] * 2, header="time v(p2) v(p2)")
    with pytest.raises(MeasureError, match="complex"):
        read_transient(path, "v(p2)")

    backwards = time.copy()
    backwards[40], backwards[41] = backwards[41], backwards[40]
    write_transient(path, backwards, [np.zeros_like(time)])
    with pytest.raises(MeasureError, match="time is not increasing"):
        read_transient(path, "v(p2)")


# COMPRESSION POINT

def limiter_gain(power, limit_dbm):
    """Gain of an ideal soft limiter, output limit * tanh(input / limit) in amplitude."""
    amplitude = 10 ** (power / 20)
    limit = 10 ** (limit_dbm / 20)
    return 20 * np.log10(limit * np.tanh(amplitude / limit) / amplitude)


def test_compression_point_of_a_limiter():
    power = np.arange(-40.0, 0.5, 1.0)
    gain = limiter_gain(power, -10.0)
    found = compression_point(power, gain, gain[0])
    assert limiter_gain(found, -10.0) == pytest.approx(-1.0, abs=0.03)

    # 1 dB steps around the point, with a reference far below it
    coarse = np.array([-40.0, -15.0, -14.0, -13.0, -12.0])
    assert compression_point(coarse, limiter_gain(coarse, -10.0), 0.0) == pytest.approx(found, abs=0.1)


def test_compression_point_takes_the_first_fall():
    power = np.array([-40.0, -20.0, -15.0, -10.0, -5.0])
    gain = np.array([10.0, 9.5, 8.0, 9.5, 7.0])
    assert compression_point(power, gain, 10.0) == pytest.approx(-20.0 + 5 * (0.5 / 1.5))
    assert compression_point(power, np.array([10.0, 10.0, 9.5, 8.0, 7.0]), 10.0) == pytest.approx(-15.0 + 5 * (0.5 / 1.5))


def test_compression_point_needs_a_fall_bracketed_in_order():
    power = np.array([-40.0, -20.0, -10.0])
    with pytest.raises(MeasureError, match="never falls"):
        compression_point(power, np.array([10.0, 9.8, 9.5]), 10.0)
    with pytest.raises(MeasureError, match="already"):
        compression_point(power, np.array([8.5, 8.0, 7.0]), 10.0)
    with pytest.raises(MeasureError, match="not increasing"):
        compression_point(power[::-1].copy(), np.array([10.0, 9.0, 7.0]), 10.0)
    with pytest.raises(MeasureError, match="not finite"):
        compression_point(power, np.array([10.0, np.nan, 7.0]), 10.0)
