#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.noise import db10, noise_factor  # noqa: E402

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
SWEEP_DBM = np.arange(-40.0, 0.5, 1.0)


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


def top_instances():
    """The passive instance lines of carrier_lna, as written in its schematic."""
    found = {}
    for line in (ROOT / "circuits/carrier_lna.spice").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() in PASSIVES:
            found[tokens[0].lower()] = tokens
    missing = set(PASSIVES) - set(found)
    if missing:
        raise BenchError(f"carrier_lna has no instance {', '.join(sorted(missing))}")
    return found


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


# S21 AND NOISE AT 5 GHZ, THE SAME FOR THE TRANSISTORS AND THE MODEL

SMALL_SIGNAL = """alter vs1 acmag=1
alter vs2 acmag=0
ac lin 1 5g 5g
let s21_re = 2*real(v(p2))
let s21_im = 2*imag(v(p2))
print s21_re s21_im
noise v(p2) vs1 lin 1 5g 5g
let inoise_5g = inoise_spectrum
print inoise_5g"""
SMALL_SIGNAL_NAMES = ["s21_re", "s21_im", "inoise_5g"]


# TRANSISTORS: SEARCH, HOLD, S21 AND NOISE AT 5 GHZ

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

optran 1 1 1 0 0 0
alterparam hold=1
alterparam held_code=$code_found
reset
op
let vhalf = vsupply/2
let code_held = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf) + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf)
if code_held ne $code_found
  echo ERROR: the held code differs from the searched code
end
let bias_g = v(xdut.g)
let bias_d = v(xdut.d)
let bias_vcas = v(xdut.vcas)
let bias_icore = v(xdut.icore)
print code_held bias_g bias_d bias_vcas bias_icore

""" + SMALL_SIGNAL + """
.endc
.end
"""


def amplifier(environment, folder):
    frame = inline(ROOT / "benches/frame.spice", CELLS)
    frame = frame.replace("$ROOT", str(ROOT))
    deck = "carrier-lna model bench: the transistors at their searched code\n" + head(environment) + frame + AMPLIFIER_CONTROL
    text = run_ngspice(deck, "amplifier", folder)
    names = ["code", "code_held", "bias_g", "bias_d", "bias_vcas", "bias_icore"] + SMALL_SIGNAL_NAMES
    return printed(text, names, "amplifier.sp")


# BLOCKS: THE CORE AT ITS HELD BIAS, EACH PASSIVE OF THE TOP

def blocks(environment, folder, bias):
    """y-parameters at 5 GHz of the core (s grounded) and of every passive, the core's
    drain noise with the gate and drain shorted, and its drain current against drain voltage."""
    instances = top_instances()
    lines = ["carrier-lna model bench: blocks at the held bias", head(environment)]
    lines.append(f".include {ROOT}/circuits/coils.spice")

    # core
    lines += [
        "xcore cg cs cd cvcas cicore 0 lna_core",
        "vcs cs 0 dc 0 ac 0",
        f"vcg cg 0 dc {bias['bias_g']:.6g} ac 0",
        f"vcvcas cvcas 0 dc {bias['bias_vcas']:.6g}",
        f"vcicore cicore 0 dc {bias['bias_icore']:.6g}",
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

    sources_a = ["vcg"] + [f"v{name}_a" for name in instances]
    sources_b = ["vcd"] + [f"v{name}_b" for name in instances]
    control = [".control", "op", "let id_core = -i(vcd)", "print id_core"]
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
        f"dc vcd {bias['bias_d']:.6g} 0.05 -0.005",
        "wrdata knee.txt -i(vcd)",
        ".endc",
        ".end",
    ]
    text = run_ngspice("\n".join(lines + control) + "\n", "blocks", folder)

    names = ["id_core", "id_noise", "g_bias"]
    for drive in "abc":
        for source in sources_a + sources_b + ["vcs"]:
            names += [f"y_{drive}_{source}_re", f"y_{drive}_{source}_im"]
    values = printed(text, names, "blocks.sp")

    def y(drive, source):
        return values[f"y_{drive}_{source}_re"] + 1j * values[f"y_{drive}_{source}_im"]

    # the core as a three-port (gate, drain, source) against the substrate
    order = ("vcg", "vcd", "vcs")
    two_ports = {"core": np.array([[y(drive, source) for drive in "abc"] for source in order])}
    for name in instances:
        a, b = f"v{name}_a", f"v{name}_b"
        two_ports[name] = np.array([[y("a", a), y("b", a)], [y("a", b), y("b", b)]])

    knee = np.loadtxt(folder / "knee.txt")
    if knee.ndim != 2 or knee.shape[0] < 10:
        raise BenchError("knee.txt: the drain sweep wrote no table")
    return values, two_ports, knee[:, 0], knee[:, 1]


# PARAMETERS

def series_of(y):
    """Series branch and the shunts at each end of a two-port's pi network."""
    return -y[0, 1], y[0, 0] + y[0, 1], y[1, 1] + y[0, 1]


def parameters(values, two_ports, drain_voltage, drain_current, bias, temperature):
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
    transconductance = y_core[drain, gate] * gate_factor
    p["gm"] = transconductance.real
    p["tau"] = max(-transconductance.imag / (OMEGA * p["gm"]), 0.0)
    source_share = 1j * OMEGA * p["r_g"] * p["c_gs"] / gate_factor
    p["gmb"] = max((-y_core[drain, source] - transconductance * (1 - source_share)).real, 0.0)
    p["r_b"] = 1 / values["g_bias"]
    add_shunt("s", 1j * y_core[:, 2].sum().imag)
    add_shunt("d", y_core[1, 1])

    # channel noise: the drain noise less Rg's, against 4kT gm
    four_kt = 4 * 1.380649e-23 * (temperature + 273.15)
    gate_part = four_kt * p["r_g"] * abs(y_core[1, 0]) ** 2
    p["gamma"] = max(values["id_noise"] ** 2 - gate_part, 0.0) / (four_kt * p["gm"])

    for node, key in (("rfin", "c_in"), ("g", "c_g"), ("s", "c_s"), ("rfout", "c_out")):
        p[key] = max(shunt[node].imag / OMEGA, 0.0)
    p["c_d"] = max(shunt["d"].imag / OMEGA, 0.0)
    p["g_d"] = max(shunt["d"].real, 0.0)

    # swing limit: the drain voltage where the core's current has fallen by 10 %
    bias_current = values["id_core"]
    order = np.argsort(drain_voltage)
    voltage, current = drain_voltage[order], drain_current[order]
    below = np.nonzero(current < 0.9 * bias_current)[0]
    if below.size == 0:
        raise BenchError("the drain sweep never took the core's current 10 % below its bias")
    knee = voltage[below[-1]]
    p["v_knee"] = knee
    p["i_d"] = bias_current
    p["swing"] = bias["bias_d"] - knee
    return p


def drain_impedance(p):
    """Impedance at the drain at 5 GHz with the tap into the 50 ohm port and its pad."""
    w = OMEGA
    port = 1 / (1 / Z0 + 1j * w * 50e-15)
    out = 1 / (1 / port + 1j * w * p["c_out"] + 1 / p["r_out"] + 1 / (p["r_c2"] + 1 / (1j * w * p["c_2"])))
    tap = p["r_c1"] + 1 / (1j * w * p["c_1"]) + out
    tank = 1 / (1j * w * p["c_d"] + p["g_d"] + 1 / (p["r_ld"] + 1j * w * p["l_d"]) + 1 / p["r_dq"] + 1 / tap)
    return tank


# THE MODEL

MODEL_KEYS = ("c_in", "c_dc", "r_dc", "c_g", "r_b", "r_g", "c_gs", "c_gb", "c_gd", "l_s", "r_ls", "c_s", "gm", "tau", "gmb", "gamma", "i_max",
              "c_d", "g_d", "l_d", "r_ld", "r_dq", "c_1", "r_c1", "c_2", "r_c2", "c_out", "r_out")


def model_deck(p, osdi, control):
    values = " ".join(f"{key}={p[key]:.6g}" for key in MODEL_KEYS)
    return "\n".join([
        "carrier-lna behavioural model between the bench's ports",
        f".temp {os.environ['SIGNOFF_TEMP']}",
        f".include {ROOT}/circuits/coils.spice",
        ".param emf_tone=0 f_tone=5g t_tone=0",
        f".include {ROOT}/benches/ports.spice",
        "nlna rfin p2 lna",
        f".model lna carrier_lna_model {values}",
        ".control",
        f"pre_osdi {osdi}",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def run_model(p, osdi, folder):
    text = run_ngspice(model_deck(p, osdi, SMALL_SIGNAL), "model_ac", folder)
    values = printed(text, SMALL_SIGNAL_NAMES, "model_ac.sp")

    # 5 GHz tone, 8 ns, 1 ps steps, one ngspice run a power; the last 2 ns (ten periods) give the fundamental
    for index, power in enumerate(SWEEP_DBM):
        emf = 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (power / 10))
        tone = f"""alter @vs1[sin] = [ 0 {emf:.6g} 5g 0 ]
tran 1p 8n 0 1p
set wr_singlescale
wrdata tone{index}.txt v(p2)"""
        run_ngspice(model_deck(p, osdi, tone), f"model_tone{index}", folder)

    rows = []
    for index, power in enumerate(SWEEP_DBM):
        table = np.loadtxt(folder / f"tone{index}.txt")
        if table.ndim != 2 or table.shape[0] < 1000 or table[-1, 0] < 7.99e-9:
            raise BenchError(f"tone{index}.txt: the transient stopped short of 8 ns")
        time, voltage = table[:, 0], table[:, 1]
        window = time >= 6e-9
        t, v = time[window], voltage[window]
        phasor = 2 * np.trapezoid(v * np.exp(-2j * np.pi * FREQUENCY * t), t) / (t[-1] - t[0])
        output = 10 * np.log10(abs(phasor) ** 2 / (2 * Z0) / 1e-3)
        rows.append((power, output, output - power))
    return values, np.array(rows)


def compression_point(rows):
    gain = rows[:, 2]
    drop = gain[0] - gain
    if gain[1] - gain[0] < -0.05:
        raise BenchError("the model's gain at the lowest powers is not flat; the sweep starts too high")
    past = np.nonzero(drop >= 1.0)[0]
    if past.size == 0:
        raise BenchError("the model's gain never fell by 1 dB over the sweep")
    k = past[0]
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [rows[k - 1, 0], rows[k, 0]]))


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
        transistors = amplifier(environment, folder)
        values, two_ports, drain_voltage, drain_current = blocks(environment, folder, transistors)
        p = parameters(values, two_ports, drain_voltage, drain_current, transistors, temperature)
        z_drain = drain_impedance(p)
        p["i_max"] = min(p["swing"] / abs(z_drain), p["i_d"])
        small, rows = run_model(p, osdi, folder)
        p1db = compression_point(rows)
    except BenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    header = "pin_dbm pout_dbm gain_db"
    np.savetxt(folder / "model_sweep.txt", rows, fmt="%.4f", header=header, comments="")

    s21_transistors = 20 * np.log10(abs(transistors["s21_re"] + 1j * transistors["s21_im"]))
    s21_model = 20 * np.log10(abs(small["s21_re"] + 1j * small["s21_im"]))
    figures = {
        "code": transistors["code"],
        "s21_transistors_db": s21_transistors,
        "s21_model_db": s21_model,
        "s21_error_db": s21_model - s21_transistors,
        "nf_transistors_db": db10(noise_factor(transistors["inoise_5g"])),
        "nf_model_db": db10(noise_factor(small["inoise_5g"])),
        "p1db_in_dbm": p1db,
        "gm_ms": p["gm"] * 1e3,
        "cgs_ff": p["c_gs"] * 1e15,
        "rg_ohm": p["r_g"],
        "gamma": p["gamma"],
        "drain_swing_v": p["swing"],
        "drain_impedance_ohm": abs(z_drain),
        "i_max_ma": p["i_max"] * 1e3,
        "c1_ff": p["c_1"] * 1e15,
        "c2_ff": p["c_2"] * 1e15,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    with (folder / "model_parameters.txt").open("w") as out:
        for key in MODEL_KEYS + ("v_knee", "i_d", "swing"):
            out.write(f"{key} = {p[key]:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
