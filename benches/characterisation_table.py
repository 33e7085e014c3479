#!/usr/bin/env python3
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CONFIG = ROOT / "benches/characterisation.toml"
LIMITS = ROOT / "signoff/carrier_lna.limits.toml"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

TEMPERATURE_CORNERS = ("tt_cold", "typical", "tt_hot")
SUPPLY_CORNER = "typical"
CODES = 64

FIGURE_SIZE = (7, 4)  # inches, at 100 dpi
DPI = 100

# rf figures in the temperature table: run log or post log, name, column title, format
RF_COLUMNS = [
    ("run.log", "code", "code", "{:.0f}"),
    ("post.log", "s21_5g_db", "S21 at 5 GHz (dB)", "{:.2f}"),
    ("post.log", "s21_min_db", "S21 lowest in band (dB)", "{:.2f}"),
    ("post.log", "nf_5g_db", "NF at 5 GHz (dB)", "{:.2f}"),
    ("post.log", "nf_max_db", "NF highest in band (dB)", "{:.2f}"),
    ("post.log", "s11_max_db", "S11 highest in band (dB)", "{:.2f}"),
    ("post.log", "s22_max_db", "S22 highest in band (dB)", "{:.2f}"),
]


class TableError(Exception):
    pass


# READING

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: can't read ({error})") from None


def printed(path, name):
    """Every value that a log prints as 'name = number', in order."""
    values = []
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] == name:
            if not NUMBER.fullmatch(match[2]):
                raise TableError(f"{path}: {name} = {match[2]!r} is not a number")
            values.append(float(match[2]))
    return values


def printed_once(path, name):
    values = printed(path, name)
    if len(values) != 1:
        raise TableError(f"{path}: {name} is printed {len(values)} times, expected once")
    return values[0]


def read_commit(path):
    lines = read_text(path).split()
    if len(lines) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", lines[0]):
        raise TableError(f"{path}: expected one commit, found {lines!r}")
    return lines[0]


def corners():
    """Every corner by name: the locked ones and those of the characterisation configuration."""
    found = {}
    for path in (LIMITS, CONFIG):
        for corner in tomllib.loads(read_text(path)).get("corner", []):
            found[corner["name"]] = corner
    return found


def netlist_words(run):
    """How the run simulated each cell, from the first line of each netlist it used."""
    folder = Path(run) / "netlists"
    try:
        simulated, schematic, restored = datasheet.read_netlists(folder)
    except datasheet.DatasheetError as error:
        raise TableError(str(error)) from None
    extracted = [name for name in simulated if name not in restored]
    if not restored + extracted + schematic:
        raise TableError(f"{folder}: no netlists")
    if not restored + extracted:
        return "Every cell was simulated from its schematic."
    kit = [name for name in schematic if name.startswith("sg13g2_")]
    own = [name for name in schematic if name not in kit]
    parts = []
    if restored:
        parts.append(f"{join(restored)} from Magic's extraction with each drawn RF cell restored as one instance (layout/merge_rf.py)")
    if extracted:
        parts.append(f"{join(extracted)} from Magic's extraction")
    if own:
        parts.append(f"{join(own)} from {'its' if len(own) == 1 else 'their'} schematic")
    if kit:
        parts.append(f"the kit's logic cells ({', '.join(kit)}) from their SPICE netlists")
    return f"The extracted core, as the sign-off simulates it: {join(parts)}."


def join(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def verdict(run):
    """The rows of the run's table.md, less those that the specification holds at typical alone."""
    typical_only = {row.get("about", row["name"]) for row in tomllib.loads(read_text(LIMITS)).get("spec", []) if row.get("corners") == ["typical"]}
    lines = [line for line in read_text(Path(run) / "spec" / "table.md").splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise TableError(f"{Path(run) / 'spec' / 'table.md'}: no table of rows")
    return [line for line in lines if line.split("|")[1].strip() not in typical_only]


def rf_figures(run, corner):
    folder = Path(run) / "spec" / "rf" / corner
    return {name: printed_once(folder / log, name) for log, name, _, _ in RF_COLUMNS}


def supply_points(path):
    """Held code and supply current from each operating point; every code exactly once, in order."""
    codes, currents = printed(path, "code_held"), printed(path, "supply_ma")
    if len(codes) != len(currents):
        raise TableError(f"{path}: {len(codes)} codes against {len(currents)} currents")
    if codes != [float(code) for code in range(CODES)]:
        raise TableError(f"{path}: the held codes are not 0 to {CODES - 1} in order, each once")
    return np.array(currents)


# PLOTS

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def plot_temperature(rows, stamp, path):
    temperatures = [row["temp"] for row in rows]
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    gain_axis.plot(temperatures, [row["s21_5g_db"] for row in rows], "o-", color="tab:blue", label="at 5 GHz")
    gain_axis.plot(temperatures, [row["s21_min_db"] for row in rows], "s--", color="tab:red", label="lowest in band")
    noise_axis.plot(temperatures, [row["nf_5g_db"] for row in rows], "o-", color="tab:blue", label="at 5 GHz")
    noise_axis.plot(temperatures, [row["nf_max_db"] for row in rows], "s--", color="tab:red", label="highest in band")
    for axis in (gain_axis, noise_axis):
        axis.set_xlabel("temperature (C)")
        axis.set_xticks(temperatures)
        axis.grid(True, color="0.9")
        axis.legend(fontsize=8)
    gain_axis.set_ylabel("S21 (dB)")
    noise_axis.set_ylabel("noise figure (dB)")
    gain_axis.set_title("Gain, tt, 1.2 V", fontsize=10)
    noise_axis.set_title("Noise figure, tt, 1.2 V", fontsize=10)
    footer(figure, stamp)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_supply(currents, corner, stamp, path):
    vdd = corner["vdd"]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(range(CODES), currents, "o-", color="tab:blue", markersize=3, linewidth=1.2)
    axis.set_xlim(-1, CODES)
    axis.set_xlabel("held DAC code")
    axis.set_ylabel("supply current (mA)")
    axis.set_title(f"Supply current after calibration, {corner['process']}, {vdd:g} V, {corner['temp']:g} C")
    axis.grid(True, color="0.9")
    power = axis.secondary_yaxis("right", functions=(lambda current: current * vdd, lambda power: power / vdd))
    power.set_ylabel("supply power (mW)")
    footer(figure, stamp)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# TABLES

def temperature(run, commit, plot):
    known = corners()
    rows = []
    for name in TEMPERATURE_CORNERS:
        if name not in known:
            raise TableError(f"no corner {name} in {LIMITS.name} or {CONFIG.name}")
        rows.append({"corner": name, "temp": known[name]["temp"], **rf_figures(run, name)})
    words = netlist_words(run)
    stamp = f"make temperature at commit {commit}, extracted core"
    lines = [
        "# Gain and noise figure against temperature",
        "",
        "Generated by benches/characterisation_table.py from `make temperature`, which runs",
        f"`signoff sim benches/characterisation.toml rf --corner {','.join(TEMPERATURE_CORNERS)} --samples 0` at commit {commit}.",
        "Each temperature is at typical process and 1.2 V and searches its own code, which the rf bench",
        f"then holds for the S-parameters and .noise. {words}",
        "",
        "| temperature (C) | corner | " + " | ".join(title for _, _, title, _ in RF_COLUMNS) + " |",
        "|---|---|" + "---|" * len(RF_COLUMNS),
    ]
    for row in rows:
        cells = [form.format(round(row[name], 3) + 0.0) for _, name, _, form in RF_COLUMNS]
        lines.append(f"| {row['temp']:g} | {row['corner']} | " + " | ".join(cells) + " |")
    lines += ["", "![Gain and noise figure against temperature](plots/temperature.png)"]
    lines += ["", "## The sign-off's verdict at these temperatures", ""]
    lines += [
        "Rows that the specification sets at the typical corner alone are left out. A row reads \"on the",
        "schematic\" when any cell, here current_dac or a kit logic cell, was simulated from its schematic.",
        "",
    ]
    lines += verdict(run)
    plot_temperature(rows, stamp, plot)
    return "\n".join(lines)


def supply_code(run, commit, plot):
    known = corners()
    corner = known[SUPPLY_CORNER]
    currents = supply_points(Path(run) / "spec" / "supply_code" / SUPPLY_CORNER / "run.log")
    step = np.diff(currents)
    words = netlist_words(run)
    stamp = f"make supply_code at commit {commit}, extracted core"
    lines = [
        "# Supply current against the DAC code",
        "",
        "Generated by benches/characterisation_table.py from `make supply_code`, which runs",
        f"`signoff sim benches/characterisation.toml supply_code --corner {SUPPLY_CORNER} --samples 0` at commit {commit}.",
        f"The deck holds each code in turn at the {SUPPLY_CORNER} corner ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)",
        "with calibration over, so cal_en is low and the replica branches and the comparator's clock are",
        "off, and takes the current into vdd from one operating point a code, the bench's 10 uA IREF",
        f"left out. {words}",
        "",
        f"The current rises from {currents[0]:.3f} mA at code 0 to {currents[-1]:.3f} mA at code {CODES - 1},",
        f"by {step.min() * 1e3:.0f} to {step.max() * 1e3:.0f} uA a step.",
        "",
        "Supply current (mA) at code row + column:",
        "",
        "| code | " + " | ".join(f"+{column}" for column in range(8)) + " |",
        "|---|" + "---|" * 8,
    ]
    for start in range(0, CODES, 8):
        cells = [f"{current:.3f}" for current in currents[start:start + 8]]
        lines.append(f"| {start} | " + " | ".join(cells) + " |")
    lines += ["", "![Supply current against the DAC code](plots/supply_code.png)"]
    plot_supply(currents, corner, stamp, plot)
    return "\n".join(lines)


TABLES = {"temperature": temperature, "supply_code": supply_code}


def main(arguments):
    if len(arguments) != 4 or arguments[0] not in TABLES:
        print(f"usage: characterisation_table.py {'|'.join(TABLES)} RUN_FOLDER COMMIT_FILE PLOT", file=sys.stderr)
        return 2
    kind, run, commit_file, plot = arguments
    try:
        text = TABLES[kind](run, read_commit(commit_file), plot)
    except TableError as error:
        print(f"characterisation_table: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
