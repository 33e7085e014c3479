import math
import re
from pathlib import Path

import numpy as np

from .errors import MeasureError

# wrdata writes every field as d.dddddddde+dd. Anything else is refused,
# because float() would also take nan, inf, digit underscores and a number
# cut short at the end of a truncated file.
NUMBER = re.compile(r"[+-]?\d\.\d+[eE][+-]\d{2,3}")


def parse_number(field, where):
    if not NUMBER.fullmatch(field):
        raise MeasureError(f"{where}: non-numeric field {field!r}")
    value = float(field)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: field {field!r} is not finite")
    return value


def read_table(path, scale="frequency"):
    """Header names and rows of a file written by wrdata with wr_vecnames and
    wr_singlescale set: one scale column, then one column per real vector and
    two (real, imaginary) under a repeated name per complex vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].lower().split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: header must start with '{scale}', found {lines[0].strip()!r}")
    if scale in names[1:]:
        raise MeasureError(f"{path}: {scale} column repeated, the file was written without wr_singlescale")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    return names, np.array(rows)


def vector_columns(names, path):
    """Map each vector name to its column indices: one for real, two for complex."""
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: vector {name} appears twice in the header")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    return columns


def check_frequency(frequency, path):
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{row}: frequency is not increasing")


def read_wrdata(path, complex_vectors=(), real_vectors=()):
    """Frequency and the named vectors, each checked for its kind."""
    names, rows = read_table(path)
    columns = vector_columns(names, path)
    frequency = rows[:, 0]
    check_frequency(frequency, path)

    vectors = {}
    for name in complex_vectors:
        if name not in columns:
            raise MeasureError(f"{path}: missing column {name}")
        if len(columns[name]) != 2:
            raise MeasureError(f"{path}: {name} has one column, a complex vector needs two")
        real, imaginary = columns[name]
        vectors[name] = rows[:, real] + 1j * rows[:, imaginary]
    for name in real_vectors:
        if name not in columns:
            raise MeasureError(f"{path}: missing column {name}")
        if len(columns[name]) != 1:
            raise MeasureError(f"{path}: {name} is complex, a real vector was expected")
        vectors[name] = rows[:, columns[name][0]]
    return frequency, vectors


def read_drive(path, ports=("v(p1)", "v(p2)")):
    """Frequency and the port voltages, shape (points, 2)."""
    frequency, vectors = read_wrdata(path, complex_vectors=ports)
    return frequency, np.stack([vectors[name] for name in ports], axis=1)


def read_noise(path, name="inoise_spectrum"):
    """Frequency and input-referred noise density in V/sqrt(Hz)."""
    frequency, vectors = read_wrdata(path, real_vectors=(name,))
    density = vectors[name]
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, density
