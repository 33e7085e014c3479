#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.noise import db10, noise_factor  # noqa: E402
from measure.tone import compression_point as drop_point, dbm, intercept_point, read_transient, tones  # noqa: E402

FREQUENCY = 5e9
OMEGA = 2 * np.pi * FREQUENCY
Z0 = 50.0
CELLS = ("lna_core", "current_dac", "replica_pair", "comparator")

# top-level passives of carrier_lna and the model branch each one becomes
PASSIVES = {
    "xcdc": ("g", "rfin"),
    "xls": ("s", "vss"),
    "xld": ("vdd", "d"),
    "xrdq": ("vdd", "d"),
    "xc1": ("d", "rfout"),
    "xc2": ("rfout", "vss"),
    "xrout": ("rfout", "vss"),
}
GROUND = {"vss", "vdd", "0"}

# rfin's protection in carrier_lna: nodes, kit device or cell, and the node whose shunt it
# joins in the model. Each is measured whole at its bias, since the diodes' charge follows it.
PROTECTION = {
    "xesdp": (("vdd", "rfin", "vss"), "diodevdd_2kv", "rfin"),
    "xesdn": (("vdd", "rfin", "vss"), "diodevss_2kv", "rfin"),
    "xclamp": (("g", "vdd", "vss"), "gate_clamp", "g"),
}
SWEEP_DBM = np.arange(-40.0, 0.5, 1.0)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# DC sweeps of the core for the large-signal law
GATE_SPAN = 0.45  # V either side of M1's bias in the DC sweep and its fit
KNEE_GATES = (0.0, 0.1, 0.2)  # V above M1's bias, one drain sweep each
# M1's gate-source voltages about its bias, one source sweep each, and the source's span:
# at the low-gain P1dB (-10 dBm, typical) the source swings 0.15 V and the gate-source
# voltage 0.28 V about the bias
SOURCE_GATES = (-0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
SOURCE_SPAN = (-0.15, 0.15)

# tones through the transistors and the model: a burst from the held bias, the fundamental
# over its last ten periods. The transistors' reference is at the sweep's lowest power, then
# 1 dB steps from 1 dB below the model's P1dB until two points bracket their own.
BURST = 4e-9
PERIODS = 10
TONE_STEPS = 8

# two tones for the model's IIP3, each at this available power; the window holds whole
# periods of both tones and of their third-order products
TWO_TONES = (4.95e9, 5.05e9)
TWO_TONE_DBM = -30.0
TWO_TONE_WINDOW = 20e-9
TWO_TONE_STOP = 24e-9


class BenchError(Exception):
    pass


# NETLISTS

def inline(path, skip):
    """A file with its .include lines expanded, leaving out files that define a cell."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        child = (path.parent / match.group(1)).resolve()
        text = child.read_text()
        if any(re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE) for cell in skip):
            continue
        lines.extend(inline(child, skip).splitlines())
    return "\n".join(lines) + "\n"


def instance_lines(names):
    """The named instance lines of carrier_lna, as written in its schematic."""
    found = {}
    for line in (ROOT / "circuits/carrier_lna.spice").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() in names:
            found[tokens[0].lower()] = tokens
    missing = set(names) - set(found)
    if missing:
        raise BenchError(f"carrier_lna has no instance {', '.join(sorted(missing))}")
    return found


def top_instances():
    """The passive instance lines of carrier_lna."""
    return instance_lines(PASSIVES)


def protection_instances():
    """rfin's protection instance lines of carrier_lna, each on the nodes and of the kind the
    model takes it as."""
    found = instance_lines(PROTECTION)
    for name, (nodes, kind, _) in PROTECTION.items():
        written = tuple(token.lower() for token in found[name][1:])
        if written != (*nodes, kind):
            raise BenchError(f"{name} is '{' '.join(written)}', and the model takes it as '{' '.join((*nodes, kind))}'")
    return found


def dut_nodes():
    """The frame's nodes on carrier_lna's rfin, rfout and vss, where the model is placed."""
    header = re.search(r"^\s*\.subckt\s+carrier_lna\s+(.*)$", (ROOT / "circuits/carrier_lna.spice").read_text(),
                       re.IGNORECASE | re.MULTILINE)
    lines = [line.split("$")[0].split() for line in (ROOT / "benches/frame.spice").read_text().splitlines()]
    duts = [tokens for tokens in lines if tokens and tokens[0].lower() == "xdut"]
    if not header or len(duts) != 1:
        raise BenchError("the frame has no single xdut, or carrier_lna no .subckt line")
    ports = header.group(1).lower().split()
    dut = duts[0]
    if len(dut) != len(ports) + 2 or dut[-1].lower() != "carrier_lna":
        raise BenchError("the frame's xdut does not match carrier_lna's ports")
    nodes = dict(zip(ports, (token.lower() for token in dut[1:-1])))
    return nodes["rfin"], nodes["rfout"], nodes["vss"]


def frame(folder):
    """benches/frame.spice with the cells left out. ngspice lowercases the netlist, the
    co-simulator's path too, so the logic is reached through a link in the run folder."""
    link = folder / "sar_cosim.vvp"
    if not link.is_symlink():
        link.symlink_to(ROOT / "build/sar_cosim.vvp")
    text = inline(ROOT / "benches/frame.spice", CELLS)
    if text.count("$ROOT/build/sar_cosim.vvp") != 1:
        raise BenchError("the frame does not name the co-simulator as $ROOT/build/sar_cosim.vvp once")
    return text.replace("$ROOT/build/sar_cosim.vvp", "./sar_cosim.vvp")


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}.sp, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error_" not in line.lower():
            raise BenchError(f"{name}.sp: {line.strip()}")
        if "Unable to open" in line or "mismatched XSPICE/co-simulator" in line:
            raise BenchError(f"{name}.sp: {line.strip()}")
    return text


def printed(text, names, where):
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not matches:
            raise BenchError(f"{where}: no value printed for {name}")
        values[name] = float(matches[-1].rstrip(","))
    return values


def head(environment):
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    return f".include {header}\n.include {netlist}\n"


# S21, S11 AND NOISE AT 5 GHZ, THE SAME FOR THE TRANSISTORS AND THE MODEL

def small_signal(suffix=""):
    """Control lines for S21, S11 and the input noise at 5 GHz, printed with a name suffix."""
    return f"""alter vs1 acmag=1
alter vs2 acmag=0
ac lin 1 5g 5g
let s21_re{suffix} = 2*real(v(p2))
let s21_im{suffix} = 2*imag(v(p2))
let s11_re{suffix} = 2*real(v(p1)) - 1
let s11_im{suffix} = 2*imag(v(p1))
print s21_re{suffix} s21_im{suffix} s11_re{suffix} s11_im{suffix}
noise v(p2) vs1 lin 1 5g 5g
let inoise_5g{suffix} = inoise_spectrum
print inoise_5g{suffix}"""


SMALL_SIGNAL = small_signal()
SMALL_SIGNAL_NAMES = ["s21_re", "s21_im", "s11_re", "s11_im", "inoise_5g"]
BIAS_NAMES = ["bias_g", "bias_d", "bias_vcas", "bias_icore", "bias_ish", "bias_isl", "bias_vdd", "bias_rfin"]


# HOLD: THE CODE DRIVEN INTO THE ANALOG, READ BACK FROM THE DAC'S INPUTS

def hold(code, *settings):
    """Control lines that hold code (a number or a control variable) with the logic left out,
    with further alterparam settings before the reset; a failed operating point fails the run."""
    lines = ["optran 1 1 1 0 0 0", "alterparam hold=1", f"alterparam held_code={code}"]
    lines += [f"alterparam {setting}" for setting in settings]
    lines += [
        "reset",
        "op",
        "let vhalf = vsupply/2",
        "let code_held = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf) + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf)",
        f"if code_held ne {code}",
        "  echo ERROR: the held code differs from the searched code",
        "end",
    ]
    return "\n".join(lines) + "\n"


# TRANSISTORS: SEARCH, HOLD, S21 AND NOISE AT 5 GHZ IN BOTH GAIN MODES

BIAS = """let bias_g{suffix} = v(xdut.g)
let bias_d{suffix} = v(xdut.d)
let bias_vcas{suffix} = v(xdut.vcas)
let bias_icore{suffix} = v(xdut.icore)
let bias_ish{suffix} = v(xdut.icash)
let bias_isl{suffix} = v(xdut.icasl)
let bias_vdd{suffix} = v(vdd)
let bias_rfin{suffix} = v(rfin)
let bias_vss{suffix} = v(vss)
print code_held bias_g{suffix} bias_d{suffix} bias_vcas{suffix} bias_icore{suffix}
print bias_ish{suffix} bias_isl{suffix} bias_vdd{suffix} bias_rfin{suffix} bias_vss{suffix}

"""

AMPLIFIER_CONTROL = """
.csparam vsupply={vdd}
.control
option reltol=1e-3
tran 0.2n 1.0u
option reltol=1e-4
let vhalf = vsupply/2
meas tran v_code0 find v(code0) at=0.98u
meas tran v_code1 find v(code1) at=0.98u
meas tran v_code2 find v(code2) at=0.98u
meas tran v_code3 find v(code3) at=0.98u
meas tran v_code4 find v(code4) at=0.98u
meas tran v_code5 find v(code5) at=0.98u
let code = (v_code0 gt vhalf) + 2*(v_code1 gt vhalf) + 4*(v_code2 gt vhalf) + 8*(v_code3 gt vhalf) + 16*(v_code4 gt vhalf) + 32*(v_code5 gt vhalf)
set code_found = $&code
print code
meas tran v_done find v(done) at=0.98u
if v_done lt vhalf
  echo ERROR: the search had not ended at 0.98 us
end

""" + hold("$code_found") + BIAS.format(suffix="") + SMALL_SIGNAL + """

* LOW GAIN
""" + hold("$code_found", "gain_low=1") + BIAS.format(suffix="_low") + small_signal("_low") + """
.endc
.end
"""


def amplifier(environment, folder):
    deck = "carrier-lna model bench: the transistors at their searched code\n" + head(environment) + frame(folder) + AMPLIFIER_CONTROL
    text = run_ngspice(deck, "amplifier", folder)
    names = ["code", "code_held"]
    for suffix in ("", "_low"):
        names += [name + suffix for name in BIAS_NAMES + SMALL_SIGNAL_NAMES + ["bias_vss"]]
    values = printed(text, names, "amplifier.sp")
    modes = {}
    for mode, suffix in (("high", ""), ("low", "_low")):
        # the blocks are held against their own vss, which sits on the downbonds' drop
        modes[mode] = {name: values[name + suffix] - values["bias_vss" + suffix] for name in BIAS_NAMES}
        modes[mode].update({name: values[name + suffix] for name in SMALL_SIGNAL_NAMES})
        modes[mode]["code"] = values["code"]
    return modes


# BLOCKS: THE CORE AT ITS HELD BIAS, EACH PASSIVE OF THE TOP

def core_feeds(bias, low):
    """Sources that hold the core's cascode gate, mirror node, switched biases' feeds, vdd and
    mode inputs at their levels in the amplifier; low is 1 in low gain and 0 in high gain."""
    return [
        f"vcvcas cvcas 0 dc {bias['bias_vcas']:.6g}",
        f"vcicore cicore 0 dc {bias['bias_icore']:.6g}",
        f"vcish cish 0 dc {bias['bias_ish']:.6g}",
        f"vcisl cisl 0 dc {bias['bias_isl']:.6g}",
        f"vcvdd cvdd 0 dc {bias['bias_vdd']:.6g}",
        f"vcgl cgl 0 dc {low * bias['bias_vdd']:.6g}",
        f"vcgh cgh 0 dc {(1 - low) * bias['bias_vdd']:.6g}",
    ]


def sweep_table(path, what, rows, columns=2):
    """A DC sweep written by wrdata, sorted by its swept voltage; a short, narrow or
    unfinished table fails the bench."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[0] < rows or table.shape[1] < columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: the {what} wrote no table")
    return table[np.argsort(table[:, 0])]


def blocks(environment, folder, bias, mode="high"):
    """y-parameters at 5 GHz of the core (s grounded) and of every passive, the admittance of
    each of rfin's protection instances at its node's bias, the core's drain noise with the
    gate and drain shorted, and its drain current against drain voltage and against gate
    voltage, in one gain mode. The switched biases' feeds and the core's vdd are held at
    their levels in the amplifier."""
    instances = top_instances()
    protection = protection_instances()
    tag = "" if mode == "high" else f"_{mode}"
    low = 1.0 if mode == "low" else 0.0
    lines = [f"carrier-lna model bench: blocks at the held bias, {mode} gain", head(environment)]
    lines.append(f".include {ROOT}/circuits/coils.spice")
    lines.append(f".include {ROOT}/circuits/gate_clamp.spice")

    # core
    lines += [
        "xcore cg cs cd cvcas cicore cish cisl cgl cgh cvdd 0 lna_core",
        "vcs cs 0 dc 0 ac 0",
        f"vcg cg 0 dc {bias['bias_g']:.6g} ac 0",
        *core_feeds(bias, low),
        "rcsense cd cdd 1 noisy=0",
        f"vcd cdd 0 dc {bias['bias_d']:.6g} ac 0",
    ]

    # passives, each on nodes of its own
    for name, tokens in instances.items():
        model_at = next(i for i, token in enumerate(tokens) if token.lower() in ("coil", "rppd", "cap_rfcmim", "cap_cmim"))
        nodes = tokens[1:model_at]
        test_nodes = [f"{name}_a", f"{name}_b"] + ["0"] * (len(nodes) - 2)
        lines.append(" ".join([f"{name}"] + test_nodes + tokens[model_at:]))
        lines.append(f"v{name}_a {name}_a 0 dc 0 ac 0")
        lines.append(f"v{name}_b {name}_b 0 dc 0 ac 0")

    # protection, each with its signal node on a source at that node's bias
    level = {"rfin": bias["bias_rfin"], "g": bias["bias_g"]}
    lines.append(f"vpvdd pvdd 0 dc {bias['bias_vdd']:.6g} ac 0")
    for name, (nodes, kind, node) in PROTECTION.items():
        test_nodes = [{"vdd": "pvdd", "vss": "0"}.get(each, f"{name}_a") for each in nodes]
        lines.append(" ".join([name] + test_nodes + [kind]))
        lines.append(f"v{name}_a {name}_a 0 dc {level[node]:.6g} ac 0")

    sources_a = ["vcg"] + [f"v{name}_a" for name in instances] + [f"v{name}_a" for name in protection]
    sources_b = ["vcd"] + [f"v{name}_b" for name in instances]
    control = [".control"]
    everything = sources_a + sources_b + ["vcs"]
    for drive, on in (("a", sources_a), ("b", sources_b), ("c", ["vcs"])):
        off = [source for source in everything if source not in on]
        control += [f"alter {source} acmag=1" for source in on]
        control += [f"alter {source} acmag=0" for source in off]
        control.append("ac lin 1 5g 5g")
        for source in everything:
            control.append(f"let y_{drive}_{source}_re = -real(i({source}))")
            control.append(f"let y_{drive}_{source}_im = -imag(i({source}))")
            control.append(f"print y_{drive}_{source}_re y_{drive}_{source}_im")
    control += [f"alter {source} acmag=0" for source in everything]
    control += [
        "alter vcg acmag=1",
        "ac lin 1 1meg 1meg",
        "let g_bias = -real(i(vcg))",
        "print g_bias",
        "noise v(cd,cdd) vcg lin 1 5g 5g",
        "let id_noise = onoise_spectrum",
        "print id_noise",
    ]
    for index, step in enumerate(KNEE_GATES):
        control += [
            f"alter vcg dc={bias['bias_g'] + step:.6g}",
            f"dc vcd {bias['bias_d']:.6g} 0.02 -0.005",
            f"wrdata knee{index}{tag}.txt -i(vcd)",
        ]
    control += [
        f"dc vcg {bias['bias_g'] - GATE_SPAN:.6g} {bias['bias_g'] + GATE_SPAN:.6g} 0.005",
        f"wrdata gate{tag}.txt -i(vcd)",
        ".endc",
        ".end",
    ]
    text = run_ngspice("\n".join(lines + control) + "\n", f"blocks{tag}", folder)

    names = ["id_noise", "g_bias"]
    for drive in "abc":
        for source in sources_a + sources_b + ["vcs"]:
            names += [f"y_{drive}_{source}_re", f"y_{drive}_{source}_im"]
    values = printed(text, names, f"blocks{tag}.sp")

    def y(drive, source):
        return values[f"y_{drive}_{source}_re"] + 1j * values[f"y_{drive}_{source}_im"]

    # the core as a three-port (gate, drain, source) against the substrate
    order = ("vcg", "vcd", "vcs")
    two_ports = {"core": np.array([[y(drive, source) for drive in "abc"] for source in order])}
    for name in instances:
        a, b = f"v{name}_a", f"v{name}_b"
        two_ports[name] = np.array([[y("a", a), y("b", a)], [y("a", b), y("b", b)]])
    for name in protection:
        two_ports[name] = y("a", f"v{name}_a")

    sweeps = {}
    for name in [f"knee{index}" for index in range(len(KNEE_GATES))] + ["gate"]:
        table = sweep_table(folder / f"{name}{tag}.txt", "DC sweep", 10)
        sweeps[name] = (table[:, 0], table[:, 1])
    return values, two_ports, sweeps


def source_sweeps(environment, folder, bias):
    """The core's current and x against its source voltage, with the gate held at a fixed
    voltage above the source, in high gain (M1 is the same in both modes)."""
    lines = [
        "carrier-lna model bench: the core against its source voltage, high gain",
        head(environment),
        "xcore cg cs cd cvcas cicore cish cisl cgl cgh cvdd 0 lna_core",
        "vcs cs 0 dc 0",
        "ecg cgs 0 cs 0 1",
        f"vgs cg cgs dc {bias['bias_g']:.6g}",
        *core_feeds(bias, 0.0),
        f"vcd cd 0 dc {bias['bias_d']:.6g}",
        ".control",
    ]
    for index, step in enumerate(SOURCE_GATES):
        lines += [
            f"alter vgs dc={bias['bias_g'] + step:.6g}",
            f"dc vcs {SOURCE_SPAN[0]:g} {SOURCE_SPAN[1]:g} 0.005",
            f"wrdata source{index}.txt -i(vcd) v(xcore.x)",
        ]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", "source", folder)
    sweeps = {}
    for index, step in enumerate(SOURCE_GATES):
        table = sweep_table(folder / f"source{index}.txt", "source sweep", 50, columns=4)
        sweeps[step] = (table[:, 0], table[:, 1], table[:, 3])
    return sweeps


# PARAMETERS

def series_of(y):
    """Series branch and the shunts at each end of a two-port's pi network."""
    return -y[0, 1], y[0, 0] + y[0, 1], y[1, 1] + y[0, 1]


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def channel(voltage, i_spec, v_t, n_sub, theta, phi_t):
    """The model's law for M1's current against its gate voltage (carrier_lna_model.va)."""
    f = 2 * n_sub * phi_t * np.logaddexp(0.0, (voltage - v_t) / (2 * n_sub * phi_t))
    return i_spec * f * f / (1 + theta * f * f)


def fit_channel(gate_voltage, current, v_gs0, temperature):
    """The channel law fitted to the core's DC current within GATE_SPAN of the bias, in
    relative error with a floor so that the sub-threshold tail does not rule the fit."""
    phi_t = thermal_voltage(temperature)
    inside = np.abs(gate_voltage - v_gs0) <= GATE_SPAN + 1e-9
    v, i = gate_voltage[inside], current[inside]
    bias_current = float(np.interp(v_gs0, gate_voltage, current))
    if v.size < 20 or v[0] > v_gs0 - 0.8 * GATE_SPAN or v[-1] < v_gs0 + 0.8 * GATE_SPAN:
        raise BenchError("the gate sweep does not cover the fit's span around the bias")
    if bias_current <= 0 or np.any(np.diff(i) <= 0):
        raise BenchError("the core's current does not rise with its gate voltage over the sweep")
    scale = i + 0.3 * bias_current

    def residual(x):
        return (channel(v, *x, phi_t) - i) / scale

    start = [bias_current / 0.04, v_gs0 - 0.2, 1.5, 1.0]
    fit = least_squares(residual, start, bounds=([1e-6, -0.5, 0.5, 0.0], [100.0, 1.5, 4.0, 100.0]))
    if not fit.success:
        raise BenchError(f"the channel law did not fit the gate sweep: {fit.message}")
    i_spec, v_t, n_sub, theta = fit.x
    step = 1e-4
    slope = (channel(v_gs0 + step, *fit.x, phi_t) - channel(v_gs0 - step, *fit.x, phi_t)) / (2 * step)
    return {"i_spec": i_spec, "v_t": v_t, "n_sub": n_sub, "theta": theta,
            "gm_dc": slope, "channel_fit_rms": float(np.sqrt(np.mean(fit.fun ** 2)))}


def knee_voltage(drain_voltage, current, v_d0):
    """v of the clamp 1 - exp(-(vd - v_0) / v), fitted to the core's current against drain
    voltage once the output conductance above the knee is divided out (the model has it in
    g_d). v_0 is where the current crosses zero: in low gain M3 holds x, so the drain's
    current reverses below about 0.4 V."""
    if drain_voltage[0] > 0.1 or drain_voltage[-1] < v_d0 - 0.01:
        raise BenchError("a drain sweep does not run from near 0 V to the drain's bias")
    upper = drain_voltage >= 0.6 * v_d0
    if np.count_nonzero(upper) < 5:
        raise BenchError("a drain sweep has too few points above the knee")
    slope, offset = np.polyfit(drain_voltage[upper], current[upper], 1)
    negative = np.nonzero(current <= 0)[0]
    v_0 = 0.0
    if negative.size:
        last = negative[-1]
        if last + 1 >= current.size or drain_voltage[last] > 0.6 * v_d0:
            raise BenchError("a drain sweep's current does not turn positive well below the bias")
        v_0 = float(np.interp(0.0, current[last:last + 2], drain_voltage[last:last + 2]))
    above = drain_voltage > v_0
    ratio = current[above] / (slope * drain_voltage[above] + offset)
    lift = drain_voltage[above] - v_0
    fit = least_squares(lambda x: 1 - np.exp(-lift / x[0]) - ratio, [0.1], bounds=([1e-3], [1.0]))
    if not fit.success:
        raise BenchError(f"the clamp did not fit a drain sweep: {fit.message}")
    return float(fit.x[0]), float(offset + slope * v_d0), float(np.sqrt(np.mean(fit.fun ** 2))), v_0


def fit_knee(sweeps, v_d0):
    """The clamp's knee at the bias and its growth with current, from the drain sweeps at
    M1's bias and above it: v_k (i / i_bias)^k_slope, above v_0 of the bias's sweep."""
    knees = [knee_voltage(*sweeps[f"knee{index}"], v_d0) for index in range(len(KNEE_GATES))]
    knee, current, rms, zero = (np.array(column) for column in zip(*knees))
    if np.any(np.diff(current) <= 0):
        raise BenchError("the core's current does not rise with the gate voltage of the drain sweeps")
    k_slope = float(np.polyfit(np.log(current / current[0]), np.log(knee / knee[0]), 1)[0])
    return {"v_k": float(knee[0]), "k_slope": min(max(k_slope, 0.0), 1.0), "v_0": float(zero[0]),
            "knee_fit_rms": float(rms.max())}


def source_law(x, law, v_gs0, gate_voltage, source_voltage):
    """M1's current against its gate-source and source voltages, as carrier_lna_model.va has
    it: the channel law at v_gs - eta v_s, times T(v_x - v_s) / T(v_x). Here v_x follows that
    law's current; the model takes it from its own current after x's pole."""
    eta, v_k1, v_01, k_x, x_b = x
    i_bias = channel(v_gs0, *law)
    i_sat = channel(gate_voltage - eta * source_voltage, *law)
    v_x = x_b - k_x * (np.sqrt(i_sat) - np.sqrt(i_bias))

    def triode(v):
        return 1 - np.exp(-np.maximum(v - v_01, 1e-4) / v_k1)

    return i_sat * triode(v_x - source_voltage) / triode(v_x)


def fit_source(sweeps, p, temperature):
    """eta, the triode factor's v_k1 and v_01, and x's law (k_x, x_b) from the core's current
    and x against its source voltage at fixed gate-source voltages, in relative error with
    the floor of fit_channel; gmb_law is the fitted law's own slope against v_s at the bias,
    scaled as the model scales the law, which the model keeps out of gmb."""
    law = (p["i_spec"], p["v_t"], p["n_sub"], p["theta"], thermal_voltage(temperature))
    v_gs0 = p["v_gs0"]
    i_bias = channel(v_gs0, *law)
    gate, source, current, x = [], [], [], []
    for step, (voltage, drain, node) in sweeps.items():
        if voltage[0] > SOURCE_SPAN[0] + 0.01 or voltage[-1] < SOURCE_SPAN[1] - 0.01:
            raise BenchError("a source sweep does not cover the span of the fit")
        gate += [v_gs0 + step] * voltage.size
        source += list(voltage)
        current += list(drain)
        x += list(node)
    gate, source, current, x = (np.array(column) for column in (gate, source, current, x))
    if np.any(current <= 0):
        raise BenchError("the core's current is not positive over the source sweeps")
    slope, x_b = np.polyfit(np.sqrt(current) - np.sqrt(i_bias), x, 1)
    k_x = -slope
    if k_x <= 0:
        raise BenchError("x does not fall as the core's current rises")

    def residual(y):
        return (source_law((*y, k_x, x_b), law, v_gs0, gate, source) - current) / (current + 0.3 * i_bias)

    fit = least_squares(residual, [0.1, 0.3, 0.0], bounds=([0.0, 0.005, -0.5], [1.0, 2.0, 0.5]))
    if not fit.success:
        raise BenchError(f"the source law did not fit the source sweeps: {fit.message}")
    eta, v_k1, v_01 = fit.x
    step = 1e-4
    values = (eta, v_k1, v_01, k_x, x_b)
    slope_s = (source_law(values, law, v_gs0, v_gs0, step) - source_law(values, law, v_gs0, v_gs0, -step)) / (2 * step)
    return {"eta": eta, "v_k1": v_k1, "v_01": v_01, "k_x": k_x, "x_b": x_b,
            "gmb_law": -p["gm"] / p["gm_dc"] * slope_s, "source_fit_rms": float(np.sqrt(np.mean(fit.fun ** 2)))}


def protection_of(two_ports):
    """rfin's protection as the model takes it: at rfin and at g, a susceptance that joins the
    node's shunt and a conductance of its own to vss (mostly the diodes' series resistance)."""
    charge = {"rfin": 0j, "g": 0j}
    loss = {"rfin": 0.0, "g": 0.0}
    for name, (_, _, node) in PROTECTION.items():
        charge[node] += 1j * two_ports[name].imag
        loss[node] += two_ports[name].real
    return charge, loss


def parameters(values, two_ports, sweeps, bias, temperature):
    p = {}
    shunt = {"rfin": 0j, "g": 0j, "s": 0j, "d": 0j, "rfout": 0j}

    def add_shunt(node, admittance):
        if node in GROUND:
            return
        shunt[node] += admittance

    instances = top_instances()
    for name, (first, second) in PASSIVES.items():
        nodes = [token.lower() for token in instances[name][1:3]]
        if nodes != [first, second]:
            raise BenchError(f"{name} sits on {nodes[0]} {nodes[1]}, and the model has it on {first} {second}")
        series, shunt_a, shunt_b = series_of(two_ports[name])
        add_shunt(first, shunt_a)
        add_shunt(second, shunt_b)
        z = 1 / series
        if name in ("xcdc", "xc1", "xc2"):
            key = {"xcdc": "dc", "xc1": "1", "xc2": "2"}[name]
            p[f"c_{key}"] = -1 / (OMEGA * z.imag)
            p[f"r_{'dc' if key == 'dc' else 'c' + key}"] = max(z.real, 1e-3)
        elif name in ("xls", "xld"):
            key = name[1:]
            p[f"l_{key[1]}"] = z.imag / OMEGA
            p[f"r_l{key[1]}"] = z.real
        elif name in ("xrdq", "xrout"):
            p["r_dq" if name == "xrdq" else "r_out"] = 1 / series.real
            add_shunt(second if name == "xrdq" else first, 1j * series.imag)

    # core: Rg in series with Cgs, gm behind the gate network with its channel delay,
    # gmb and the source's junction to the substrate, Cgd and the drain admittance
    y_core = two_ports["core"]
    gate, drain, source = 0, 1, 2
    z11 = 1 / y_core[gate, gate]
    gate_total = -1 / (OMEGA * z11.imag)
    p["r_g"] = z11.real
    p["c_gs"] = -y_core[gate, source].imag / OMEGA
    p["c_gd"] = max(-y_core[gate, drain].imag / OMEGA, 0.0)
    p["c_gb"] = max(gate_total - p["c_gs"] - p["c_gd"], 0.0)
    gate_factor = 1 + 1j * OMEGA * p["r_g"] * gate_total
    # M1's own transconductance from the current that leaves its source, less Cgs's
    channel_y = -y_core[source, gate] * gate_factor - 1j * OMEGA * p["c_gs"]
    p["gm"] = channel_y.real
    p["tau"] = max(-channel_y.imag / (OMEGA * p["gm"]), 0.0)
    # the drain's share of it through the cascode node, as a gain and a pole
    share = y_core[drain, gate] * gate_factor / channel_y
    p["tau_x"] = max(-share.imag / (OMEGA * share.real), 0.0)
    p["steer"] = abs(share) * np.sqrt(1 + (OMEGA * p["tau_x"]) ** 2)
    # x's own pole: in high gain the drain's current follows x's phase (0.4 degrees apart at
    # typical), and v(x) against the gate's drive is the same in both modes (M1_KEYS)
    p["tau_v"] = p["tau_x"]
    p["share"] = share
    source_share = 1j * OMEGA * p["r_g"] * p["c_gs"] / gate_factor
    p["gmb"] = max((-y_core[drain, source] / share - channel_y * (1 - source_share)).real, 0.0)
    p["r_b"] = 1 / values["g_bias"]
    # what the source's drive sends to ground, less the part of M1's current that the model
    # itself returns there past the cascode (1 - share of it)
    returned = -(1 - share) * y_core[drain, source] / share
    add_shunt("s", 1j * (y_core[:, 2].sum() - returned).imag)
    add_shunt("d", y_core[1, 1])

    # channel noise: the drain noise less Rg's, against 4kT gm
    four_kt = 4 * 1.380649e-23 * (temperature + 273.15)
    gate_part = four_kt * p["r_g"] * abs(y_core[1, 0]) ** 2
    p["gamma"] = max(values["id_noise"] ** 2 - gate_part, 0.0) / (four_kt * p["gm"] * abs(share) ** 2)

    charge, loss = protection_of(two_ports)
    for node in charge:
        add_shunt(node, charge[node])
    p["g_in"] = max(loss["rfin"], 0.0)
    p["g_g"] = max(loss["g"], 0.0)

    for node, key in (("rfin", "c_in"), ("g", "c_g"), ("s", "c_s"), ("rfout", "c_out")):
        p[key] = max(shunt[node].imag / OMEGA, 0.0)
    p["c_d"] = max(shunt["d"].imag / OMEGA, 0.0)
    p["g_d"] = max(shunt["d"].real, 0.0)

    # large signal: M1's current against its gate voltage, and the drain's knee
    p["v_gs0"] = bias["bias_g"]
    p["v_d0"] = bias["bias_d"]
    p.update(fit_channel(*sweeps["gate"], p["v_gs0"], temperature))
    p.update(fit_knee(sweeps, p["v_d0"]))
    p["i_c2"] = 0.0
    return p


# M1 and its gate network are the same in both modes, so low gain takes them from high gain
M1_KEYS = ("r_g", "c_gs", "c_gb", "gm", "tau", "gmb", "r_b", "gamma", "c_g", "g_g", "c_s",
           "i_spec", "v_t", "n_sub", "theta", "v_gs0", "gm_dc", "channel_fit_rms",
           "eta", "v_k1", "v_01", "k_x", "x_b", "gmb_law", "source_fit_rms", "tau_v")


def low_gain_parameters(high, high_values, values, two_ports, sweeps, bias, temperature):
    """Low gain: the passives, the drain's admittance and knee from the core's low-gain
    blocks, M1 from high gain, the share of M1's signal current that still reaches the
    drain, and the noise that the cascodes add there."""
    p = parameters(values, two_ports, sweeps, bias, temperature)
    for key in M1_KEYS:
        p[key] = high[key]
    ratio = p["share"] / high["share"]
    if not 0.05 < abs(ratio) < 0.95:
        raise BenchError(f"low gain leaves {abs(ratio):.3f} of the drain current, outside 0.05 to 0.95")
    p["i_c2"] = max(values["id_noise"] ** 2 - abs(ratio) ** 2 * high_values["id_noise"] ** 2, 0.0)
    return p


# THE MODEL

MODEL_KEYS = ("c_in", "g_in", "c_dc", "r_dc", "c_g", "g_g", "r_b", "r_g", "c_gs", "c_gb", "c_gd", "l_s", "r_ls", "c_s", "gm", "tau", "gmb", "gamma",
              "i_spec", "v_t", "n_sub", "theta", "v_gs0", "gm_dc", "eta", "v_k1", "v_01", "k_x", "x_b", "gmb_law",
              "v_d0", "v_k", "k_slope", "v_0",
              "steer", "tau_x", "tau_v", "i_c2", "c_d", "g_d", "l_d", "r_ld", "r_dq", "c_1", "r_c1", "c_2", "r_c2", "c_out", "r_out")


def model_deck(p, osdi, control, second_tone=None):
    """The model between the bench's ports, on the frame's nodes of carrier_lna; a second
    tone, (EMF, frequency), comes from a source in series with port 1's."""
    values = " ".join(f"{key}={p[key]:.6g}" for key in MODEL_KEYS)
    rfin, rfout, vss = dut_nodes()
    ports = (ROOT / "benches/ports.spice").read_text()
    if second_tone:
        source = "vs1 e1 0 "
        if ports.count(source) != 1:
            raise BenchError("benches/ports.spice has no single port 1 source 'vs1 e1 0'")
        emf, frequency = second_tone
        ports = ports.replace(source, "vs1 e1 e1b ") + f"vs1b e1b 0 dc 0 sin(0 {emf:.6g} {frequency:g} 0)\n"
    return "\n".join([
        "carrier-lna behavioural model between the bench's ports",
        f".temp {os.environ['SIGNOFF_TEMP']}",
        f".include {ROOT}/circuits/coils.spice",
        ".param emf_tone=0 f_tone=5g t_tone=0 output_off_chip=0",
        ports,
        f"nlna {rfin} {rfout} {vss} lna",
        f".model lna carrier_lna_model {values}",
        ".control",
        f"pre_osdi {osdi}",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def emf_of(power):
    """Peak EMF of a 50 ohm source that makes this available power in dBm."""
    return 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (power / 10))


def output_of(path, frequencies, duration):
    try:
        time, voltage = read_transient(path, "v(p2)")
        return tones(time, voltage, frequencies, duration)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def run_model(p, osdi, folder, mode="high"):
    tag = "" if mode == "high" else f"_{mode}"
    text = run_ngspice(model_deck(p, osdi, SMALL_SIGNAL), f"model_ac{tag}", folder)
    values = printed(text, SMALL_SIGNAL_NAMES, f"model_ac{tag}.sp")

    # a burst a power, as through the transistors
    rows = []
    for index, power in enumerate(SWEEP_DBM):
        tone = f"""alter @vs1[sin] = [ 0 {emf_of(power):.6g} {FREQUENCY:g} 0 ]
tran 1p {BURST:g} 0 1p
set wr_singlescale
set wr_vecnames
wrdata tone{tag}{index}.txt v(p2)"""
        run_ngspice(model_deck(p, osdi, tone), f"model_tone{tag}{index}", folder)
        (output,) = output_of(folder / f"tone{tag}{index}.txt", [FREQUENCY], PERIODS / FREQUENCY)
        rows.append((power, dbm(output), dbm(output) - power))

    # two tones, and the third-order products below and above them
    low, high = TWO_TONES
    emf = emf_of(TWO_TONE_DBM)
    tone = f"""alter @vs1[sin] = [ 0 {emf:.6g} {low:g} 0 ]
tran 1p {TWO_TONE_STOP:g} 0 1p
set wr_singlescale
set wr_vecnames
wrdata two_tone{tag}.txt v(p2)"""
    run_ngspice(model_deck(p, osdi, tone, second_tone=(emf, high)), f"model_two_tone{tag}", folder)
    products = [low, high, 2 * low - high, 2 * high - low]
    power = [dbm(phasor) for phasor in output_of(folder / f"two_tone{tag}.txt", products, TWO_TONE_WINDOW)]
    iip3 = min(intercept_point(TWO_TONE_DBM, power[0], power[2]), intercept_point(TWO_TONE_DBM, power[1], power[3]))
    return values, np.array(rows), iip3


def compression_point(rows):
    """Input P1dB of a sweep of (input dBm, output dBm, gain dB) rows, against the gain
    at its lowest power."""
    gain = rows[:, 2]
    if gain[1] - gain[0] < -0.05:
        raise BenchError("the gain at the lowest powers is not flat; the sweep starts too high")
    try:
        return drop_point(rows[:, 0], gain, gain[0])
    except MeasureError as error:
        raise BenchError(str(error)) from None


# TRANSISTORS: TONE BURSTS AT THE HELD CODE

BURST_CONTROL = """
.csparam vsupply={{vdd}}
.control
{hold}print code_held
* Gear's damping at 5 GHz costs 0.1 dB of small-signal gain at this step, trap none;
* reltol 1e-3 moves a burst's gain by 0.02 dB at most against 1e-4, in two thirds of the time
option method=trap reltol=1e-3
tran 1p {stop:g} 0 5p
set wr_singlescale
set wr_vecnames
wrdata burst{tag}{index}.txt v(p2)
.endc
.end
"""


def transistor_burst(environment, folder, code, power, index, mode):
    """Gain of the transistors for one 5 GHz burst from the held bias in one gain mode."""
    held = hold(int(code), f"emf_tone={emf_of(power):.6g}", "t_tone=0", f"gain_low={int(mode == 'low')}")
    tag = "" if mode == "high" else f"_{mode}"
    control = BURST_CONTROL.format(hold=held, stop=BURST, index=index, tag=tag)
    deck = f"carrier-lna model bench: a {power:g} dBm tone through the transistors in {mode} gain\n" + head(environment) + frame(folder) + control
    text = run_ngspice(deck, f"burst{tag}{index}", folder)
    printed(text, ["code_held"], f"burst{tag}{index}.sp")
    (output,) = output_of(folder / f"burst{tag}{index}.txt", [FREQUENCY], PERIODS / FREQUENCY)
    return dbm(output) - power


def transistor_compression(environment, folder, code, start, mode="high"):
    """The transistors' P1dB, from bursts at the sweep's lowest power and at 1 dB steps from
    1 dB below start until two bursts bracket a drop of 1 dB, TONE_STEPS of them at the most."""
    reference = transistor_burst(environment, folder, code, SWEEP_DBM[0], 0, mode)
    points = {float(SWEEP_DBM[0]): reference}
    power = float(np.round(start)) - 1
    direction = 0
    for index in range(1, TONE_STEPS + 1):
        points[power] = transistor_burst(environment, folder, code, power, index, mode)
        compressed = reference - points[power] >= 1.0
        if direction == 0:
            direction = -1 if compressed else 1
        elif compressed == (direction == 1):
            break
        power += direction
    else:
        raise BenchError(f"{TONE_STEPS} bursts from {start:.1f} dBm did not bracket the transistors' P1dB")
    powers = np.array(sorted(points))
    gains = np.array([points[key] for key in powers])
    rows = np.column_stack([powers, powers + gains, gains])
    try:
        return drop_point(powers, gains, reference), rows
    except MeasureError as error:
        raise BenchError(str(error)) from None


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not environment.get(key):
            print(f"model: {key} is not set (run by signoff)", file=sys.stderr)
            return 2
    folder = Path(environment["SIGNOFF_DIR"])
    temperature = float(environment["SIGNOFF_TEMP"])

    osdi = folder / "carrier_lna_model.osdi"
    build = subprocess.run(["openvaf", str(ROOT / "model/carrier_lna_model.va"), "-o", str(osdi)],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0 or not osdi.exists():
        print(build.stdout + build.stderr, file=sys.stderr)
        return 1

    try:
        modes = amplifier(environment, folder)
        high, low = modes["high"], modes["low"]
        values, two_ports, sweeps = blocks(environment, folder, high)
        p = parameters(values, two_ports, sweeps, high, temperature)
        p.update(fit_source(source_sweeps(environment, folder, high), p, temperature))
        small, rows, iip3 = run_model(p, osdi, folder)
        p1db = compression_point(rows)
        p1db_transistors, bursts = transistor_compression(environment, folder, high["code"], p1db)

        values_low, two_ports_low, sweeps_low = blocks(environment, folder, low, "low")
        p_low = low_gain_parameters(p, values, values_low, two_ports_low, sweeps_low, low, temperature)
        small_low, rows_low, iip3_low = run_model(p_low, osdi, folder, "low")
        p1db_low = compression_point(rows_low)
        p1db_transistors_low, bursts_low = transistor_compression(environment, folder, low["code"], p1db_low, "low")
    except BenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    header = "pin_dbm pout_dbm gain_db"
    np.savetxt(folder / "model_sweep.txt", rows, fmt="%.4f", header=header, comments="")
    np.savetxt(folder / "transistor_sweep.txt", bursts, fmt="%.4f", header=header, comments="")
    np.savetxt(folder / "model_sweep_low.txt", rows_low, fmt="%.4f", header=header, comments="")
    np.savetxt(folder / "transistor_sweep_low.txt", bursts_low, fmt="%.4f", header=header, comments="")

    def s21_db(run):
        return 20 * np.log10(abs(run["s21_re"] + 1j * run["s21_im"]))

    def s11_db(run):
        return 20 * np.log10(abs(run["s11_re"] + 1j * run["s11_im"]))

    figures = {"code": high["code"]}
    for suffix, transistors, model, p1db_model, p1db_measured, intercept in (
            ("", high, small, p1db, p1db_transistors, iip3),
            ("_low", low, small_low, p1db_low, p1db_transistors_low, iip3_low)):
        figures.update({
            f"s21_transistors{suffix}_db": s21_db(transistors),
            f"s21_model{suffix}_db": s21_db(model),
            f"s21_error{suffix}_db": s21_db(model) - s21_db(transistors),
            f"s11_transistors{suffix}_db": s11_db(transistors),
            f"s11_model{suffix}_db": s11_db(model),
            f"nf_transistors{suffix}_db": db10(noise_factor(transistors["inoise_5g"])),
            f"nf_model{suffix}_db": db10(noise_factor(model["inoise_5g"])),
            f"p1db{suffix}_in_dbm": p1db_model,
            f"iip3{suffix}_in_dbm": intercept,
            f"p1db_transistor{suffix}_dbm": p1db_measured,
            f"p1db_error{suffix}_db": p1db_model - p1db_measured,
        })
    figures.update({
        "gm_ms": p["gm"] * 1e3,
        "gm_dc_ms": p["gm_dc"] * 1e3,
        "cgs_ff": p["c_gs"] * 1e15,
        "rg_ohm": p["r_g"],
        "gamma": p["gamma"],
        "v_t_v": p["v_t"],
        "channel_fit_rms": p["channel_fit_rms"],
        "v_k_mv": p["v_k"] * 1e3,
        "knee_fit_rms": p["knee_fit_rms"],
        "eta": p["eta"],
        "v_k1_mv": p["v_k1"] * 1e3,
        "v_01_mv": p["v_01"] * 1e3,
        "k_x": p["k_x"],
        "x_b_v": p["x_b"],
        "source_fit_rms": p["source_fit_rms"],
        "c1_ff": p["c_1"] * 1e15,
        "c_in_ff": p["c_in"] * 1e15,
        "c_g_ff": p["c_g"] * 1e15,
        "g_in_us": p["g_in"] * 1e6,
        "g_g_us": p["g_g"] * 1e6,
        "c2_ff": p["c_2"] * 1e15,
        "steer": p["steer"],
        "tau_x_ps": p["tau_x"] * 1e12,
        "steer_low": p_low["steer"],
        "tau_x_low_ps": p_low["tau_x"] * 1e12,
        "v_0_mv": p["v_0"] * 1e3,
        "v_k_low_mv": p_low["v_k"] * 1e3,
        "v_0_low_mv": p_low["v_0"] * 1e3,
    })
    charge, _ = protection_of(two_ports)
    for node in charge:
        figures[f"protection_{node}_ff"] = charge[node].imag / OMEGA * 1e15
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, parameter_set in (("model_parameters.txt", p), ("model_parameters_low.txt", p_low)):
        with (folder / name).open("w") as out:
            for key in MODEL_KEYS + ("channel_fit_rms", "knee_fit_rms", "source_fit_rms"):
                out.write(f"{key} = {parameter_set[key]:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
