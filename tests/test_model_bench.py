import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402


def soft_limiter_sweep(limit_dbm, powers=None):
    if powers is None:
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


# PROTECTION AND THE FRAME'S NODES

def test_protection_sits_where_the_model_has_it():
    found = model.protection_instances()
    for name, (nodes, kind, _) in model.PROTECTION.items():
        assert tuple(token.lower() for token in found[name][1:]) == (*nodes, kind)


def moved_schematic(tmp_path, monkeypatch, old, new):
    """A copy of the project's schematic and frame under tmp_path, with one line changed."""
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    text = (model.ROOT / "circuits/carrier_lna.spice").read_text()
    assert text.count(old) == 1
    (tmp_path / "circuits/carrier_lna.spice").write_text(text.replace(old, new))
    (tmp_path / "benches/frame.spice").write_text((model.ROOT / "benches/frame.spice").read_text())
    monkeypatch.setattr(model, "ROOT", tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("xclamp g vdd vss gate_clamp", "xclamp rfin vdd vss gate_clamp", "model takes it as"),
    ("xesdn vdd rfin vss diodevss_2kv", "xesdn vdd rfin vss diodevss_4kv", "model takes it as"),
    ("xesdp vdd rfin vss diodevdd_2kv", "", "no instance xesdp"),
])
def test_moved_or_missing_protection_fails(tmp_path, monkeypatch, old, new, message):
    moved_schematic(tmp_path, monkeypatch, old, new)
    with pytest.raises(model.BenchError, match=message):
        model.protection_instances()


def test_protection_joins_the_shunts_at_rfin_and_g():
    omega = model.OMEGA
    two_ports = {"xesdp": 4e-6 + 1j * omega * 22e-15, "xesdn": 6e-6 + 1j * omega * 33e-15,
                 "xclamp": 10e-6 + 1j * omega * 50e-15}
    charge, loss = model.protection_of(two_ports)
    assert charge["rfin"].imag / omega == pytest.approx(55e-15) and charge["rfin"].real == 0
    assert charge["g"].imag / omega == pytest.approx(50e-15)
    assert loss == pytest.approx({"rfin": 10e-6, "g": 10e-6})


def test_blocks_hold_the_protection_at_its_bias(tmp_path, monkeypatch):
    decks = []

    def stop(deck, name, folder):
        decks.append(deck)
        raise model.BenchError("stopped")

    monkeypatch.setattr(model, "run_ngspice", stop)
    bias = {"bias_g": 0.68, "bias_d": 1.17, "bias_vcas": 1.05, "bias_icore": 0.68, "bias_ish": 1.05,
            "bias_isl": 0.57, "bias_vdd": 1.2, "bias_rfin": 0.0}
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    with pytest.raises(model.BenchError, match="stopped"):
        model.blocks(environment, tmp_path, bias)
    lines = decks[0].splitlines()
    for line in ("vpvdd pvdd 0 dc 1.2 ac 0",
                 "xesdp pvdd xesdp_a 0 diodevdd_2kv", "vxesdp_a xesdp_a 0 dc 0 ac 0",
                 "xesdn pvdd xesdn_a 0 diodevss_2kv", "vxesdn_a xesdn_a 0 dc 0 ac 0",
                 "xclamp xclamp_a pvdd 0 gate_clamp", "vxclamp_a xclamp_a 0 dc 0.68 ac 0"):
        assert line in lines
    assert "alter vxclamp_a acmag=1" in lines


def test_model_sits_on_the_frame_nodes_of_the_transistors(monkeypatch):
    assert model.dut_nodes() == ("rfin", "p2pad", "vss")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    p = {key: 1.0 for key in model.MODEL_KEYS}
    deck = model.model_deck(p, "lna.osdi", "op")
    assert "nlna rfin p2pad vss lna" in deck.splitlines()


def test_verilog_a_model_returns_to_its_vss():
    text = (model.ROOT / "model/carrier_lna_model.va").read_text()
    assert "module carrier_lna_model(rfin, rfout, vss);" in text
    # a single node in an access is the simulator's ground: only the helper nodes and the
    # coils' own branches may use it
    single = set(re.findall(r"\b[IV]\((\w+)\)", text))
    assert single <= {"nn", "xn", "xv", "coil_s", "coil_d"}
    assert "branch (s, vss) coil_s;" in text and "branch (d, vss) coil_d;" in text


def test_inline_leaves_out_the_cells(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt lna_core g s d vcas icore vss\n.ends lna_core\n")
    (tmp_path / "part.spice").write_text(".subckt coil a b\n.ends coil\n")
    (tmp_path / "top.spice").write_text(".include cell.spice\n.include part.spice\nx1 a b coil\n")
    text = model.inline(tmp_path / "top.spice", model.CELLS)
    assert "lna_core" not in text
    assert ".subckt coil a b" in text and "x1 a b coil" in text


# LARGE-SIGNAL FITS

def test_channel_fit_recovers_the_law_and_its_slope():
    truth = dict(i_spec=0.1, v_t=0.49, n_sub=1.9, theta=2.2)
    phi_t = model.thermal_voltage(27.0)
    v_gs0 = 0.68
    voltage = np.arange(v_gs0 - 0.5, v_gs0 + 0.5, 0.005)
    current = model.channel(voltage, *truth.values(), phi_t)
    fit = model.fit_channel(voltage, current, v_gs0, 27.0)
    slope = (model.channel(v_gs0 + 1e-4, *truth.values(), phi_t) - model.channel(v_gs0 - 1e-4, *truth.values(), phi_t)) / 2e-4
    assert fit["gm_dc"] == pytest.approx(slope, rel=1e-3)
    assert fit["channel_fit_rms"] < 1e-3
    law = [fit[key] for key in ("i_spec", "v_t", "n_sub", "theta")]
    assert model.channel(v_gs0 + 0.3, *law, phi_t) == pytest.approx(model.channel(v_gs0 + 0.3, *truth.values(), phi_t), rel=1e-3)


def test_channel_fit_needs_a_rising_current_around_the_bias():
    voltage = np.arange(0.2, 1.2, 0.005)
    with pytest.raises(model.BenchError):
        model.fit_channel(voltage, 1e-3 - 1e-4 * voltage, 0.68, 27.0)
    with pytest.raises(model.BenchError):
        model.fit_channel(voltage[voltage < 0.9], np.exp(voltage[voltage < 0.9]), 0.68, 27.0)


def knee_family(v_k, k_slope, v_d0=1.17, output=1e-4):
    voltage = np.arange(0.02, v_d0 + 1e-9, 0.005)
    sweeps, base = {}, 3.7e-3
    for index, step in enumerate(model.KNEE_GATES):
        current = base * (1 + 6 * step)
        knee = v_k * (current / base) ** k_slope
        sweeps[f"knee{index}"] = (voltage, (current + output * (voltage - v_d0)) * (1 - np.exp(-voltage / knee)))
    return sweeps


def test_knee_fit_recovers_the_clamp_and_its_growth():
    fit = model.fit_knee(knee_family(0.11, 0.25), 1.17)
    assert fit["v_k"] == pytest.approx(0.11, rel=0.02)
    assert fit["k_slope"] == pytest.approx(0.25, abs=0.02)
    flat = model.fit_knee(knee_family(0.08, 0.0), 1.17)
    assert flat["v_k"] == pytest.approx(0.08, rel=0.02) and flat["k_slope"] == pytest.approx(0.0, abs=0.02)


def test_knee_fit_finds_where_a_reversing_current_crosses_zero():
    # low gain: below about 0.4 V the drain's current reverses, fed by M3 through x
    voltage = np.arange(0.02, 1.17 + 1e-9, 0.005)
    sweeps = {}
    for index, step in enumerate(model.KNEE_GATES):
        current = 0.9e-3 * (1 + 6 * step)
        sweeps[f"knee{index}"] = (voltage, current * (1 - np.exp(-(voltage - 0.4) / 0.06)))
    fit = model.fit_knee(sweeps, 1.17)
    assert fit["v_0"] == pytest.approx(0.4, abs=0.005)
    assert fit["v_k"] == pytest.approx(0.06, rel=0.05)


def test_knee_fit_needs_a_sweep_from_near_zero():
    sweeps = knee_family(0.11, 0.25)
    voltage, current = sweeps["knee1"]
    sweeps["knee1"] = (voltage[voltage > 0.3], current[voltage > 0.3])
    with pytest.raises(model.BenchError):
        model.fit_knee(sweeps, 1.17)


LAW = dict(i_spec=0.1, v_t=0.49, n_sub=1.9, theta=2.2)


def source_family(eta=0.12, v_k1=0.3, v_01=-0.1, k_x=2.7, x_b=0.43, v_gs0=0.68):
    """Source sweeps from the model's own law, x following the current as the fit takes it."""
    law = (*LAW.values(), model.thermal_voltage(27.0))
    i_bias = model.channel(v_gs0, *law)
    voltage = np.arange(model.SOURCE_SPAN[0], model.SOURCE_SPAN[1] + 1e-9, 0.005)
    sweeps = {}
    for step in model.SOURCE_GATES:
        current = model.source_law((eta, v_k1, v_01, k_x, x_b), law, v_gs0, v_gs0 + step, voltage)
        sweeps[step] = (voltage, current, x_b - k_x * (np.sqrt(current) - np.sqrt(i_bias)))
    p = dict(LAW, v_gs0=v_gs0, gm=0.028, gm_dc=0.030)
    return sweeps, p


def test_source_fit_recovers_the_law():
    sweeps, p = source_family()
    fit = model.fit_source(sweeps, p, 27.0)
    assert fit["eta"] == pytest.approx(0.12, abs=0.01)
    assert fit["v_k1"] == pytest.approx(0.3, rel=0.03)
    assert fit["v_01"] == pytest.approx(-0.1, abs=0.01)
    assert fit["k_x"] == pytest.approx(2.7, rel=1e-3) and fit["x_b"] == pytest.approx(0.43, abs=1e-4)
    assert fit["source_fit_rms"] < 1e-3
    # the law loses current as the source rises, and the model keeps that slope out of gmb
    assert fit["gmb_law"] > 0


def test_source_fit_needs_the_whole_span_and_a_falling_x():
    sweeps, p = source_family()
    short = dict(sweeps)
    voltage, current, x = short[0.0]
    short[0.0] = (voltage[voltage < 0.1], current[voltage < 0.1], x[voltage < 0.1])
    with pytest.raises(model.BenchError, match="span"):
        model.fit_source(short, p, 27.0)
    rising = {step: (voltage, current, 0.2 + 10 * current) for step, (voltage, current, _) in sweeps.items()}
    with pytest.raises(model.BenchError, match="does not fall"):
        model.fit_source(rising, p, 27.0)


# SOURCES

def test_emf_of_an_available_power():
    assert model.emf_of(-30.0) == pytest.approx(20e-3, rel=1e-3)
    assert model.emf_of(-30.0 + 20 * np.log10(2)) / model.emf_of(-30.0) == pytest.approx(2.0, rel=1e-6)


def test_second_tone_sits_in_series_with_port_one(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    p = {key: 1.0 for key in model.MODEL_KEYS}
    deck = model.model_deck(p, "lna.osdi", "op", second_tone=(0.02, 5.05e9))
    assert "vs1 e1 e1b " in deck and "vs1b e1b 0 dc 0 sin(0 0.02 5.05e+09 0)" in deck
    assert "vs1 e1 0 " not in deck
    assert "vs1b" not in model.model_deck(p, "lna.osdi", "op")


# BRACKETING THE TRANSISTORS' P1DB

LIMIT_DBM = -10.0


def fake_bursts(monkeypatch):
    """Bursts through a soft limiter, and the powers asked for."""
    asked = []

    def burst(environment, folder, code, power, index, mode):
        asked.append(power)
        return 14.0 + soft_limiter_sweep(LIMIT_DBM, np.array([power]))[0, 2]

    monkeypatch.setattr(model, "transistor_burst", burst)
    return asked


@pytest.mark.parametrize("start", [-18.0, -13.6, -10.2])
def test_bursts_bracket_the_point_from_either_side(monkeypatch, start):
    fine = soft_limiter_sweep(LIMIT_DBM, np.arange(-40.0, 0.0, 0.01))
    expected = model.compression_point(fine)
    asked = fake_bursts(monkeypatch)
    found, rows = model.transistor_compression({}, None, 29, start)
    assert found == pytest.approx(expected, abs=0.1)
    assert asked[0] == model.SWEEP_DBM[0]
    assert len(asked) <= model.TONE_STEPS + 1
    assert np.all(np.diff(rows[:, 0]) > 0)


def test_bursts_that_never_bracket_fail(monkeypatch):
    fake_bursts(monkeypatch)
    with pytest.raises(model.BenchError):
        model.transistor_compression({}, None, 29, -30.0)


# LOW GAIN

def low_gain_case(monkeypatch, ratio):
    """A high-gain set and a low-gain core whose drain takes ratio of the high-gain share."""
    high = {key: float(index + 1) for index, key in enumerate(model.M1_KEYS)}
    high["share"] = 0.92 - 0.26j
    low = {key: -1.0 for key in model.M1_KEYS} | {"c_d": 5e-14, "share": high["share"] * ratio}
    monkeypatch.setattr(model, "parameters", lambda *arguments: dict(low))
    high_values = {"id_noise": 2e-11}
    values = {"id_noise": 1.5e-11}
    return model.low_gain_parameters(high, high_values, values, {}, {}, {}, 27.0), high


def test_low_gain_keeps_m1_and_takes_the_steered_share(monkeypatch):
    p, high = low_gain_case(monkeypatch, 0.25 * np.exp(0.1j))
    assert all(p[key] == high[key] for key in model.M1_KEYS)
    assert p["i_c2"] == pytest.approx(1.5e-11 ** 2 - 0.25 ** 2 * 2e-11 ** 2)
    assert p["c_d"] == 5e-14


@pytest.mark.parametrize("ratio", [1.0, 0.01])
def test_low_gain_outside_a_plausible_share_fails(monkeypatch, ratio):
    with pytest.raises(model.BenchError, match="outside 0.05 to 0.95"):
        low_gain_case(monkeypatch, ratio)


# CO-SIMULATOR

def test_frame_reaches_the_logic_through_a_link(tmp_path):
    # ngspice lowercases the netlist, so an absolute path with capitals would not open
    text = model.frame(tmp_path)
    assert "./sar_cosim.vvp" in text and "$ROOT" not in text
    assert (tmp_path / "sar_cosim.vvp").resolve() == (model.ROOT / "build/sar_cosim.vvp").resolve()
    model.frame(tmp_path)


def test_a_co_simulator_that_does_not_open_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("/tmp/ciG/main/build/sar_cosim.vvp: Unable to open input file.\ncode = 0\n")
        return Done()

    monkeypatch.setattr(model.subprocess, "run", fake_run)
    with pytest.raises(model.BenchError, match="Unable to open"):
        model.run_ngspice("deck\n", "amplifier", tmp_path)
