import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import characterisation_table as table  # noqa: E402
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "characterisation"


def supply_log(codes, currents):
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", ""]
    for code, current in zip(codes, currents):
        lines += ["No. of Data Rows : 1", f"code_held = {code:.10e}", f"supply_ma = {current:.10e}", "Reset re-loads circuit"]
    return "\n".join(lines) + "\n"


# SUPPLY CURRENT AGAINST CODE

def test_supply_points_of_the_kept_run():
    currents = table.supply_points(CASES / "supply_code_run.log")
    assert len(currents) == table.CODES
    assert np.all(np.diff(currents) > 0)


def test_supply_points_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(supply_log(range(64), 1.8 + 0.083 * np.arange(64)))
    assert table.supply_points(log)[10] == pytest.approx(1.8 + 0.83)


def test_a_failed_operating_point_shows_as_a_repeated_code(tmp_path):
    codes = list(range(64))
    codes[21] = 20
    log = tmp_path / "run.log"
    log.write_text(supply_log(codes, np.ones(64)))
    with pytest.raises(table.TableError, match="in order"):
        table.supply_points(log)


def test_a_missing_current_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(supply_log(range(64), np.ones(64)).replace("supply_ma = 1.0000000000e+00\n", "", 1))
    with pytest.raises(table.TableError, match="63 currents"):
        table.supply_points(log)


def test_a_short_run_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(supply_log(range(40), np.ones(40)))
    with pytest.raises(table.TableError):
        table.supply_points(log)


# LOGS, COMMITS AND NETLISTS

def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("s21_5g_db = 14.1\nnf_5g_db = 1.36\ns21_5g_db = 14.2\n")
    assert table.printed_once(log, "nf_5g_db") == pytest.approx(1.36)
    with pytest.raises(table.TableError, match="2 times"):
        table.printed_once(log, "s21_5g_db")
    with pytest.raises(table.TableError, match="0 times"):
        table.printed_once(log, "s11_max_db")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(table.TableError, match="can't read"):
        table.printed_once(tmp_path / "post.log", "s21_5g_db")


def test_commit_file(tmp_path):
    path = tmp_path / "run.commit"
    path.write_text("034ed90-dirty\n")
    assert table.read_commit(path) == "034ed90-dirty"
    path.write_text("")
    with pytest.raises(table.TableError):
        table.read_commit(path)


def test_netlist_words_name_each_kind(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "lna_core.spice").write_text("* lna_core, extracted by the project\n")
    (folder / "comparator.spice").write_text("* comparator, extracted by Magic\n")
    (folder / "current_dac.schematic.spice").write_text("* current_dac\n")
    (folder / "sg13g2_buf_1.schematic.spice").write_text("* sg13g2_buf_1\n")
    words = table.netlist_words(tmp_path)
    assert words.startswith("The extracted core")
    assert "lna_core from Magic's extraction with each drawn RF cell restored" in words
    assert "comparator from Magic's extraction" in words
    assert "current_dac from its schematic" in words
    assert "(sg13g2_buf_1)" in words


def test_netlist_words_need_netlists(tmp_path):
    with pytest.raises(table.TableError, match="missing folder"):
        table.netlist_words(tmp_path)
    (tmp_path / "netlists").mkdir()
    with pytest.raises(table.TableError, match="no netlists"):
        table.netlist_words(tmp_path)


def test_temperature_corners_are_defined():
    known = table.corners()
    assert [known[name]["temp"] for name in table.TEMPERATURE_CORNERS] == [-40, 27, 85]
    assert {known[name]["process"] for name in table.TEMPERATURE_CORNERS} == {"tt"}
    assert {known[name]["vdd"] for name in table.TEMPERATURE_CORNERS} == {1.2}


# IN-BAND TABLE OF THE DATASHEET

def test_band_figures_interpolate_at_the_band_edges():
    frequency = np.linspace(0.5e9, 20e9, 391)
    slope = (frequency - 5e9) / 1e9
    curve = {"frequency": frequency, "s11": -12 + slope, "s21": 14 - slope**2, "s12": -31 + 0 * slope, "s22": -15 - slope}
    figures = datasheet.band_figures({corner: curve for corner in datasheet.CORNERS})
    assert figures[("S11, highest", "typical")] == pytest.approx(-11.8)
    assert figures[("S21, lowest", "typical")] == pytest.approx(14 - 0.04)
    assert figures[("S21, highest", "typical")] == pytest.approx(14)
    assert figures[("S21 at 5 GHz", "typical")] == pytest.approx(14)
    assert figures[("S12, highest", "typical")] == pytest.approx(-31)
    assert figures[("S22, highest", "typical")] == pytest.approx(-14.8)


def test_band_figures_need_the_whole_band():
    frequency = np.linspace(0.5e9, 5e9, 91)
    curve = {name: np.zeros(91) for name in ("s11", "s21", "s12", "s22")} | {"frequency": frequency}
    with pytest.raises(datasheet.DatasheetError, match="does not cover"):
        datasheet.band_figures({corner: curve for corner in datasheet.CORNERS})
