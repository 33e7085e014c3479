import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402


def soft_limiter_sweep(limit_dbm):
    powers = np.arange(-40.0, 0.5, 1.0)
    amplitude = 10 ** (powers / 20)
    limit = 10 ** (limit_dbm / 20)
    output = limit * np.tanh(amplitude / limit)
    out_dbm = 20 * np.log10(output) + 10
    return np.column_stack([powers, out_dbm, out_dbm - powers])


def test_compression_point_of_a_tanh_limiter():
    rows = soft_limiter_sweep(-10.0)
    p1db = model.compression_point(rows)
    gain = np.interp(p1db, rows[:, 0], rows[:, 2])
    assert rows[0, 2] - gain == pytest.approx(1.0, abs=0.02)
    assert -20 < p1db < -8


def test_compression_point_needs_a_flat_start_and_a_drop():
    with pytest.raises(model.BenchError):
        model.compression_point(soft_limiter_sweep(-45.0))
    with pytest.raises(model.BenchError):
        model.compression_point(soft_limiter_sweep(20.0))


def test_pi_network_of_a_series_capacitor_with_shunts():
    omega = model.OMEGA
    series, shunt_a, shunt_b = 1j * omega * 300e-15, 1j * omega * 10e-15, 1j * omega * 25e-15
    y = np.array([[series + shunt_a, -series], [-series, series + shunt_b]])
    found = model.series_of(y)
    assert found == pytest.approx((series, shunt_a, shunt_b))


def test_top_passives_sit_where_the_model_has_them():
    instances = model.top_instances()
    for name, nodes in model.PASSIVES.items():
        assert tuple(token.lower() for token in instances[name][1:3]) == nodes


def test_inline_leaves_out_the_cells(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt lna_core g s d vcas icore vss\n.ends lna_core\n")
    (tmp_path / "part.spice").write_text(".subckt coil a b\n.ends coil\n")
    (tmp_path / "top.spice").write_text(".include cell.spice\n.include part.spice\nx1 a b coil\n")
    text = model.inline(tmp_path / "top.spice", model.CELLS)
    assert "lna_core" not in text
    assert ".subckt coil a b" in text and "x1 a b coil" in text
