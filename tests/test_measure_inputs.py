import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from test_measure_circuits import (
    REPOSITORY,
    SERIES_SHUNT,
    SERIES_SHUNT_CASE,
    SPAN_GRID,
    drive_voltages,
    input_noise,
    matched_attenuator,
    write_circuit_run,
    write_drive,
    write_noise,
)

from measure import MeasureError, gain_step, read_drive, read_noise, rf_figures

RF_POST = REPOSITORY / "benches" / "rf_post.py"
NAMES = [
    "s21_min_db",
    "s11_max_db",
    "s22_max_db",
    "s12_max_db",
    "s21_5g_db",
    "k_min",
    "mu_min",
    "nf_max_db",
    "nf_5g_db",
]
NAMES = NAMES + [name.replace("_db", "_low_db") if name.endswith("_db") else name + "_low" for name in NAMES]
NAMES += ["step_min_db", "step_max_db"]
RUN_FILES = ("rf_drive1.txt", "rf_drive2.txt", "rf_noise.txt")


def write_low_gain(folder, elements):
    """The low-gain mode's files of a circuit, beside the high-gain ones."""
    other = write_circuit_run(folder / "low", elements)
    for name in RUN_FILES:
        (other / name).replace(folder / name.replace(".txt", "_low.txt"))
    (folder / "low").rmdir()
    return folder


def good_run(folder):
    write_circuit_run(folder, SERIES_SHUNT)
    return write_low_gain(folder, matched_attenuator(4.0))


def rf_post(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, str(RF_POST), *map(str, arguments)],
        capture_output=True,
        text=True,
        env=environment,
        cwd="/",
    )


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


# BROKEN RUN FOLDERS
# Each takes a good run folder and spoils one thing. The message must name the trouble.

def missing_drive(folder):
    (folder / "rf_drive2.txt").unlink()
    return "rf_drive2.txt: missing file"


def missing_noise(folder):
    (folder / "rf_noise.txt").unlink()
    return "rf_noise.txt: missing file"


def empty_drive(folder):
    (folder / "rf_drive1.txt").write_text("")
    return "empty file"


def header_only(folder):
    path = folder / "rf_noise.txt"
    path.write_text(path.read_text().splitlines(keepends=True)[0])
    return "no data rows"


def truncated_mid_row(folder):
    path = folder / "rf_drive1.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    return "fields, header has 5"


def truncated_mid_number(folder):
    path = folder / "rf_noise.txt"
    text = path.read_text().rstrip()
    path.write_text(text[:-4])
    return "non-numeric field"


def truncated_at_row(folder):
    # whole rows lost after 5.1 GHz: the file parses but stops short of the band edge
    path = folder / "rf_noise.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:7]))
    return "rf_noise.txt runs from 4.8e+09 to 5.05e+09 Hz"


def truncated_drives_at_row(folder):
    # both drives lose the rows above 12 GHz
    for name in ("rf_drive1.txt", "rf_drive2.txt"):
        path = folder / name
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:117]))
    return "rf_drive1.txt runs from 5e+08 to 1.2e+10 Hz"


def truncated_one_drive_at_row(folder):
    path = folder / "rf_drive2.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:117]))
    return "different frequency grids"


def number_cut_short(folder):
    # a field without its exponent would read as a valid but wrong number
    edit_line(folder / "rf_drive1.txt", 60, lambda line: line[:27] + " " + line[31:])
    return "non-numeric field"


def garbled_number(folder):
    edit_line(folder / "rf_drive1.txt", 40, lambda line: line.replace("e-01", "e-0l", 1))
    return "non-numeric field"


def nan_field(folder):
    edit_line(folder / "rf_drive2.txt", 44, lambda line: line[:16] + " nan            " + line[32:])
    return "non-numeric field 'nan'"


def infinite_noise(folder):
    edit_line(folder / "rf_noise.txt", 3, lambda line: line[:16] + " inf\n")
    return "non-numeric field 'inf'"


def huge_number(folder):
    edit_line(folder / "rf_noise.txt", 3, lambda line: line[:16] + " 1.0e+999\n")
    return "not finite"


def extra_field(folder):
    edit_line(folder / "rf_noise.txt", 5, lambda line: line.rstrip() + "  1.00000000e-09\n")
    return "3 fields, header has 2"


def missing_column(folder):
    frequency, voltages = read_drive(folder / "rf_drive1.txt")
    write_drive(folder / "rf_drive1.txt", frequency, voltages)
    path = folder / "rf_drive1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line[:48] for line in lines) + "\n")
    return "missing column v(p2)"


def real_instead_of_complex(folder):
    path = folder / "rf_drive1.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    lines[0] = "".join(f" {name:<15s}" for name in header[:4] + ["v(p3)"])
    path.write_text("\n".join(lines) + "\n")
    return "v(p2) has one column"


def wrong_noise_vector(folder):
    edit_line(folder / "rf_noise.txt", 0, lambda line: line.replace("inoise_spectrum", "onoise_spectrum"))
    return "missing column inoise_spectrum"


def no_header(folder):
    path = folder / "rf_noise.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    return "header must start with 'frequency'"


def repeated_scale(folder):
    # the layout without wr_singlescale
    path = folder / "rf_drive1.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:3] + row[:1] + row[3:]) for row in rows) + "\n")
    return "without wr_singlescale"


def frequency_not_increasing(folder):
    path = folder / "rf_drive1.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[50], lines[51] = lines[51], lines[50]
    path.write_text("".join(lines))
    return "rf_drive1.txt:52: frequency is not increasing"


def repeated_frequency(folder):
    path = folder / "rf_noise.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(4, lines[4])
    path.write_text("".join(lines))
    return "frequency is not increasing"


def second_sweep_appended(folder):
    path = folder / "rf_noise.txt"
    text = path.read_text()
    path.write_text(text + text)
    return "non-numeric field 'frequency'"


def drives_on_different_grids(folder):
    frequency = np.linspace(0.4e9, 20e9, 197)
    _, drive2 = drive_voltages(SERIES_SHUNT, frequency)
    write_drive(folder / "rf_drive2.txt", frequency, drive2)
    return "different frequency grids"


def sweep_starts_above_span(folder):
    frequency = SPAN_GRID[1:]
    drive1, drive2 = drive_voltages(SERIES_SHUNT, frequency)
    write_drive(folder / "rf_drive1.txt", frequency, drive1)
    write_drive(folder / "rf_drive2.txt", frequency, drive2)
    return "does not cover 5e+08 to 2e+10 Hz"


def sweep_misses_band(folder):
    # covers the span but jumps from 4.7 to 5.3 GHz
    frequency = np.concatenate([np.linspace(0.5e9, 4.7e9, 43), np.linspace(5.3e9, 20e9, 148)])
    drive1, drive2 = drive_voltages(SERIES_SHUNT, frequency)
    write_drive(folder / "rf_drive1.txt", frequency, drive1)
    write_drive(folder / "rf_drive2.txt", frequency, drive2)
    return "rf_drive1.txt has no grid point from 4.8e+09 to 5.2e+09 Hz"


def noise_stops_short(folder):
    frequency = np.linspace(4.8e9, 5.1e9, 7)
    write_noise(folder / "rf_noise.txt", frequency, input_noise(SERIES_SHUNT, frequency))
    return "rf_noise.txt runs from 4.8e+09 to 5.1e+09 Hz and does not cover 4.8e+09 to 5.2e+09 Hz"


def noise_starts_late(folder):
    frequency = np.linspace(4.85e9, 5.2e9, 8)
    write_noise(folder / "rf_noise.txt", frequency, input_noise(SERIES_SHUNT, frequency))
    return "does not cover 4.8e+09 to 5.2e+09 Hz"


def negative_noise(folder):
    edit_line(folder / "rf_noise.txt", 2, lambda line: line[:16] + "-" + line[17:])
    return "negative noise density"


def isolated_ports(folder):
    # port 1 open and no transmission: K and mu are 0 / 0
    drive1 = np.tile([1.0 + 0j, 0.0 + 0j], (len(SPAN_GRID), 1))
    drive2 = np.tile([0.0 + 0j, 0.5 + 0j], (len(SPAN_GRID), 1))
    write_drive(folder / "rf_drive1.txt", SPAN_GRID, drive1)
    write_drive(folder / "rf_drive2.txt", SPAN_GRID, drive2)
    return "k_min is not a number"


BROKEN = [
    missing_drive,
    missing_noise,
    empty_drive,
    header_only,
    truncated_mid_row,
    truncated_mid_number,
    truncated_at_row,
    truncated_drives_at_row,
    truncated_one_drive_at_row,
    number_cut_short,
    garbled_number,
    nan_field,
    infinite_noise,
    huge_number,
    extra_field,
    missing_column,
    real_instead_of_complex,
    wrong_noise_vector,
    no_header,
    repeated_scale,
    frequency_not_increasing,
    repeated_frequency,
    second_sweep_appended,
    drives_on_different_grids,
    sweep_starts_above_span,
    sweep_misses_band,
    noise_stops_short,
    noise_starts_late,
    negative_noise,
    isolated_ports,
]


@pytest.mark.parametrize("spoil", BROKEN, ids=lambda spoil: spoil.__name__)
def test_broken_run_raises(spoil, tmp_path):
    folder = good_run(tmp_path)
    message = spoil(folder)
    with pytest.raises(MeasureError) as error:
        rf_figures(folder)
    assert message in str(error.value)


@pytest.mark.parametrize("spoil", [missing_drive, truncated_mid_row, garbled_number, sweep_misses_band, noise_stops_short], ids=lambda spoil: spoil.__name__)
def test_rf_post_fails_on_broken_run(spoil, tmp_path):
    folder = good_run(tmp_path)
    message = spoil(folder)
    result = rf_post(folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# RF_POST ON A GOOD RUN

def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def test_rf_post_prints_every_figure(tmp_path):
    folder = good_run(tmp_path)
    result = rf_post(folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = printed_figures(result.stdout)
    assert list(printed) == NAMES
    for name, value in rf_figures(folder).items():
        assert printed[name] == pytest.approx(value, rel=1e-5)


def test_rf_post_reads_signoff_dir(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(SERIES_SHUNT_CASE, folder)
    for name in RUN_FILES:
        shutil.copy(folder / name, folder / name.replace(".txt", "_low.txt"))
    result = rf_post(signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["nf_max_db"] == pytest.approx(4.5939, abs=1e-4)


def test_rf_post_without_folder_fails():
    result = rf_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_rf_post_on_empty_folder_fails(tmp_path):
    result = rf_post(tmp_path)
    assert result.returncode == 1
    assert "missing file" in result.stderr


def test_reader_rejects_directory(tmp_path):
    with pytest.raises(MeasureError):
        read_noise(tmp_path)


# BOTH GAIN MODES

def test_gain_step_of_two_attenuators(tmp_path):
    write_circuit_run(tmp_path, matched_attenuator(2.0))
    write_low_gain(tmp_path, matched_attenuator(8.0))
    step = gain_step(tmp_path)
    assert step["step_min_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert step["step_max_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    low = rf_figures(tmp_path, "low")
    assert low["s21_min_low_db"] == pytest.approx(-20 * np.log10(8.0), abs=1e-6)
    assert set(low) == set(NAMES[9:18])


@pytest.mark.parametrize("name", RUN_FILES)
def test_rf_post_fails_without_a_low_gain_file(name, tmp_path):
    folder = good_run(tmp_path)
    (folder / name.replace(".txt", "_low.txt")).unlink()
    result = rf_post(folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert name.replace(".txt", "_low.txt") + ": missing file" in result.stderr


def test_rf_post_writes_both_touchstone_files(tmp_path):
    folder = good_run(tmp_path)
    result = rf_post(folder)
    assert result.returncode == 0, result.stderr
    assert "high gain" in (folder / "carrier_lna.s2p").read_text()
    assert "low gain" in (folder / "carrier_lna_low.s2p").read_text()
