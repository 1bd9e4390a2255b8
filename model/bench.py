#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the fitted parameter record, and the model against the transistors."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import agreement  # noqa: E402
import modes  # noqa: E402
import receiver  # noqa: E402
from wrdata import read_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
PHOTODIODE_F = 0.3e-12
RUN_LIMIT_S = 600

# FIT WINDOWS, Hz
TWO_PORT_BAND = (10e6, 5e9)
DRIVER_BAND = (1e6, 10e9)
INTEGRATOR_BAND = (100.0, 1e6)
PORT_BAND = (100e6, 5e9)

# The model's bandwidth is held to 10 % of the transistors', so no fitted response or admittance may miss by half that
FIT_ERROR_LIMIT = 0.05
# The model reads each noise table between its points, so every point must lie this close to its neighbours' line
NOISE_TABLE_LIMIT = 0.02
BRANCH_TAU_S = (1e-13, 1e-9)  # time constants a series branch may take
# ngspice writes 9 digits, so a plain G + sC that misses by less than this share fits to the data's own rounding
BRANCH_FLOOR = 1e-6
LOOP_FORM_TARGET = 0.005  # the loop fit takes a further term only where the simpler form misses by more
LEAD_TARGET = 0.02  # the pair's transconductance takes its lead only where the plain form misses by more

# Every fit of the record by group, each with its error
FITS = {
    "tia": ["y21", "input", "replica_input", "reverse", "feedback", "load", "noise"],
    "driver": ["gain", "input", "noise"],
    "loop": ["k", "sink", "pedestal", "sink_noise", "pedestal_noise"],
}


class BenchError(Exception):
    pass


# SIMULATION
def run_deck(name, folder, header, netlist, params=None, source=None):
    """Run a deck (benches/model/NAME.sp unless given) with the corner's header and netlist in folder."""
    lines = (source or DECKS / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    deck += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit ' + str(result.returncode)])[0].strip()}")
    return log


def read_printed(path):
    """name = value lines of an ngspice print or echo."""
    values = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}: not a number: {line!r}") from None
    return values


def table(path):
    try:
        return read_table(path)
    except ValueError as error:
        raise BenchError(str(error)) from error


def read_complex(path, count):
    """wrdata of count complex vectors: columns f re im, repeated."""
    data = table(path)
    if data.shape[1] != 3 * count or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {3 * count} finite columns")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_real(path):
    data = table(path)
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected 2 finite columns")
    return data[:, 0], data[:, 1]


# NETLIST
def subcircuits(path):
    """Instance lines of every subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    blocks, current = {}, None
    for line in joined:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            blocks.setdefault(current, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(fields)
    return blocks


def parameters(fields):
    return {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def si_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise BenchError(f"unknown unit in {text}")
    return float(match.group(1)) * scale[suffix]


def line_record(blocks, parts):
    """Nodes, shunt MIMs and series links of the line, valued from the parts deck."""
    if "line" not in blocks:
        raise BenchError("netlist has no line")
    ports = ["in", "out"]
    area_f_um2 = (parts["c_large"] / 80 - parts["c_small"] / 20) / (400 / 80 - 25 / 20)
    edge_f_um = (parts["c_small"] - 25 * area_f_um2) / 20
    q_at_1ghz = 2 * math.pi * 1e9 * parts["l_coil"] / parts["r_coil"]
    shunt, links = {}, {}
    for fields in blocks["line"]:
        name, model = fields[0].lower(), None
        nets = [field for field in fields[1:] if "=" not in field]
        model = nets[-1]
        values = parameters(fields)
        if model == "coil":
            a, b = nets[0], nets[1]
            inductance = si_number(values["inductance"])
            coil = {"name": name, "l_h": inductance, "r_ohm": 2 * math.pi * 1e9 * inductance / q_at_1ghz,
                    "c_wind_f": parts["c_wind"]}
            links.setdefault((a, b), {"from": a, "to": b, "coils": [], "bridge_f": 0.0})["coils"].append(coil)
        elif model == "sky130_fd_pr__cap_mim_m3_1":
            a, b = nets[0], nets[1]
            w, l = float(values["w"]), float(values["l"])
            count = float(values.get("m", 1))
            capacitance = count * (area_f_um2 * w * l + edge_f_um * 2 * (w + l))
            if b == "vss":
                shunt[a] = shunt.get(a, 0.0) + capacitance
            else:
                links.setdefault((a, b), {"from": a, "to": b, "coils": [], "bridge_f": 0.0})["bridge_f"] += capacitance
        else:
            raise BenchError(f"line element {name} of {model} has no place in the model")

    # order the nodes from the photodiode along the links
    nodes = [ports[0]]
    while nodes[-1] != ports[1]:
        following = [link["to"] for link in links.values() if link["from"] == nodes[-1]]
        if len(following) != 1:
            raise BenchError(f"line is not a ladder at {nodes[-1]}")
        nodes.append(following[0])
    if any(not link["coils"] for link in links.values()):
        raise BenchError("a line link has no coil")
    return {"nodes": nodes, "shunt_f": shunt, "links": list(links.values())}


def mos_area(blocks, block, gate=None, names=None):
    """Total W L m of the MOS in a block with the given gate net or instance names."""
    total, model = 0.0, None
    for fields in blocks.get(block, []):
        values = parameters(fields)
        nets = [field for field in fields[1:] if "=" not in field]
        if len(nets) != 5 or not nets[4].startswith("sky130_fd_pr__") or "fet" not in nets[4]:
            continue
        if gate is not None and nets[1] != gate:
            continue
        if names is not None and fields[0].lower() not in names:
            continue
        count = float(values.get("m", 1))
        total += float(values["w"]) * float(values["l"]) * count
        model = nets[4]
    if model is None:
        raise BenchError(f"no MOS in {block} for {gate or names}")
    return total, model


def mismatch_coefficients(header):
    """A_VT of each device from the kit's global model parameters, V um."""
    text = pathlib.Path(header).read_text()
    match = re.search(r"^\.include\s+(\S*models_global\.spice)", text, re.MULTILINE)
    if not match:
        raise BenchError("header includes no models_global.spice")
    coefficients = {}
    for name, value in re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)",
                                  pathlib.Path(match.group(1)).read_text()):
        coefficients[name] = float(value)
    return coefficients


# FITS
def band(freq, limits):
    chosen = (freq >= limits[0]) & (freq <= limits[1])
    if np.count_nonzero(chosen) < 5:
        raise BenchError(f"fewer than 5 points between {limits[0]:.3g} and {limits[1]:.3g} Hz")
    return chosen


def conductance_and_capacitance(freq, admittance, limits):
    """Least-squares G + sC on a band, real and imaginary parts weighted by |Y|.

    G is held at zero or more. A gate's conductance is far below what the band
    resolves against its susceptance, and a free fit leaves it a few nS negative.
    C is left free, so a negative capacitance reaches the record and is refused there.
    """
    chosen = band(freq, limits)
    s = 2j * math.pi * freq[chosen]
    basis = np.array([np.ones_like(s), s]).T / np.abs(admittance[chosen])[:, None]
    target = admittance[chosen] / np.abs(admittance[chosen])
    matrix = np.vstack([basis.real, basis.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.abs(matrix).max(axis=0)
    result = optimize.lsq_linear(matrix / scale, vector, bounds=([0, -np.inf], [np.inf, np.inf]), method="bvls")
    if not result.success:
        raise BenchError(f"G + sC fit did not converge: {result.message}")
    conductance, capacitance = result.x / scale
    return float(conductance), float(capacitance)


def complex_fit(function, start, freq, data, limits):
    chosen = band(freq, limits)
    f, y = freq[chosen], data[chosen]

    def residual(logs):
        ratio = function(np.exp(logs), f) / y - 1
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise BenchError(f"fit did not converge: {result.message}")
    return np.exp(result.x), float(np.max(np.abs(residual(result.x))))


def point_error(fitted, data, scale=None):
    """Largest error over the band, relative to each point or, where given, as a share of scale."""
    reference = np.abs(data if scale is None else scale)
    return float(np.max(np.abs(fitted - data) / reference))


def with_branch(s, g, c, c_branch, tau):
    return g + s * c + s * c_branch / (1 + s * tau)


def branch_fit(freq, admittance, limits, scale=None):
    """G + sC + s C_b / (1 + s tau) on a band, relative error weighted: (G, C, C_b, tau).

    For each tau the rest is linear, with G and C held at zero or more, so tau is searched on a
    grid and refined. The branch is kept only where plain G + sC misses by more than BRANCH_FLOOR,
    the branch at least halves that misfit (both judged against scale on the band where given)
    and its tau lies inside the grid; otherwise C_b and tau are zero.
    """
    chosen = band(freq, limits)
    y = admittance[chosen]
    s = 2j * math.pi * freq[chosen]

    def solve(columns):
        basis = np.array(columns).T / np.abs(y)[:, None]
        matrix = np.vstack([basis.real, basis.imag])
        vector = np.concatenate([(y / np.abs(y)).real, (y / np.abs(y)).imag])
        scale = np.abs(matrix).max(axis=0)
        lower = [0.0, 0.0] + [-np.inf] * (len(columns) - 2)
        result = optimize.lsq_linear(matrix / scale, vector, bounds=(lower, np.inf), method="bvls", tol=1e-14)
        if not result.success:
            raise BenchError(f"admittance fit did not converge: {result.message}")
        return result.x / scale, result.cost

    def at(log_tau):
        return solve([np.ones_like(s), s, s / (1 + s * 10 ** log_tau)])

    grid = np.linspace(*np.log10(BRANCH_TAU_S), 81)
    best = int(np.argmin([at(log_tau)[1] for log_tau in grid]))
    (g, c), _ = solve([np.ones_like(s), s])
    plain = (float(g), float(c), 0.0, 0.0)
    plain_error = point_error(with_branch(s, *plain), y, scale)
    if best in (0, len(grid) - 1) or plain_error <= BRANCH_FLOOR:
        return plain
    log_tau = optimize.minimize_scalar(lambda value: at(value)[1], bounds=(grid[best - 1], grid[best + 1]),
                                       method="bounded", options={"xatol": 1e-10}).x
    (g_b, c_b, c_branch), _ = at(log_tau)
    fitted = (float(g_b), float(c_b), float(c_branch), float(10 ** log_tau))
    if point_error(with_branch(s, *fitted), y, scale) < 0.5 * plain_error:
        return fitted
    return plain


def noise_table(freq, density, floor=0.0):
    """A simulated density less a floor, as the model's table, and how well its points read between neighbours.

    The error is that of each inner point read from its two neighbours in log-log, which
    overstates the error of reading the table between adjacent points.
    """
    power = density - floor
    if not np.all(power > 0):
        raise BenchError(f"noise density falls to {power.min():.4g} against a floor of {floor:.4g}")
    log_f, log_power = np.log(freq), np.log(power)
    between = log_power[:-2] + (log_power[2:] - log_power[:-2]) * (log_f[1:-1] - log_f[:-2]) / (log_f[2:] - log_f[:-2])
    error = float(np.max(np.abs(np.exp(between - log_power[1:-1]) - 1)))
    return {"f_hz": freq.tolist(), "density": power.tolist()}, error


def fit_tia(freq, y11, y21, y12, y22, yf, y11_rep, y_fb, y_fb_rep, yf_rep):
    chosen = band(freq, TWO_PORT_BAND)
    s = 2j * math.pi * freq[chosen]

    # Each input node is fitted whole: gate and feedback pin beside Rf and Cf. The gate's series
    # resistance and the pin's branch bend G + sC in opposite directions, so their sum is nearly plain.
    # In the high mode the closed gain-step switch hangs its channel from the pin behind its own
    # resistance, so the node takes a branch; the replica has the same switch and shares it.
    main_in, replica_in = y11 + y_fb - yf, y11_rep + y_fb_rep - yf_rep
    g_in, c_in, c_in_branch, tau_in = branch_fit(freq, main_in, TWO_PORT_BAND)
    input_branch = with_branch(2j * math.pi * freq, 0.0, 0.0, c_in_branch, tau_in)
    _, c_rep = conductance_and_capacitance(freq, replica_in - input_branch, TWO_PORT_BAND)
    _, c_io = conductance_and_capacitance(freq, -y12, TWO_PORT_BAND)
    g_f, c_f, c_f_branch, tau_f = branch_fit(freq, yf, TWO_PORT_BAND)
    g_load, c_out, c_out_branch, tau_out = branch_fit(freq, y22 - yf, TWO_PORT_BAND)

    def transconductance(values, f):
        gm, pole = values[:2]
        s = 2j * math.pi * f
        lead = (1 + s / (2 * math.pi * values[2])) / (1 + s / (2 * math.pi * values[3])) if len(values) > 2 else 1
        return gm * lead / (1 + s / (2 * math.pi * pole)) - s * c_io

    # In the high mode the degenerated input devices' source node adds a lead: the source resistance's
    # bypass capacitance restores gm toward its undegenerated value above a few GHz. The lead is kept only
    # where the plain form misses by more than LEAD_TARGET and the lead at least halves its misfit.
    (gm, pole), error = complex_fit(transconductance, [abs(y21[0]), 20e9], freq, y21, TWO_PORT_BAND)
    lead = {}
    if error > LEAD_TARGET:
        (gm_lead, pole_lead, zero_hz, lead_pole_hz), lead_error = complex_fit(
            transconductance, [abs(y21[0]), 20e9, 3e9, 6e9], freq, y21, TWO_PORT_BAND)
        if lead_error <= error / 2 and zero_hz < lead_pole_hz:
            gm, pole, error = gm_lead, pole_lead, lead_error
            lead = {"f_lead_zero_hz": zero_hz, "f_lead_pole_hz": lead_pole_hz}
    return lead | {"gm_s": gm, "f_cascode_hz": pole, "r_load_ohm": 1 / g_load, "c_out_f": c_out,
            "c_out_branch_f": c_out_branch, "tau_out_s": tau_out,
            "g_in_s": g_in, "c_in_f": c_in, "c_in_branch_f": c_in_branch, "tau_in_s": tau_in,
            "c_io_f": c_io, "r_f_ohm": 1 / g_f, "c_f_f": c_f,
            "c_f_branch_f": c_f_branch, "tau_f_s": tau_f, "c_in_replica_f": c_rep,
            "fit_error_y21": error,
            "fit_error_input": point_error(with_branch(s, g_in, c_in, c_in_branch, tau_in), main_in[chosen]),
            "fit_error_replica_input": point_error(with_branch(s, g_in, c_rep, c_in_branch, tau_in),
                                                   replica_in[chosen]),
            # c_io is a few fF beside Rf, so it is judged as a share of the closed reverse admittance
            "fit_error_reverse": point_error(-s * c_io, y12[chosen], scale=(y12 - yf)[chosen]),
            "fit_error_feedback": point_error(with_branch(s, g_f, c_f, c_f_branch, tau_f), yf[chosen]),
            "fit_error_load": point_error(with_branch(s, g_load, c_out, c_out_branch, tau_out),
                                          (y22 - yf)[chosen])}


def fit_driver(freq, gain, admittance):
    sign = float(np.sign(gain[0].real))

    def response(values, f):
        magnitude, pole1, pole2 = values
        s = 2j * math.pi * f
        return sign * magnitude / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))

    (magnitude, pole1, pole2), error = complex_fit(response, [abs(gain[0]), 3e9, 20e9], freq, gain, DRIVER_BAND)
    g_in, c_in, c_branch, tau = branch_fit(freq, admittance, TWO_PORT_BAND)
    chosen = band(freq, TWO_PORT_BAND)
    s = 2j * math.pi * freq[chosen]
    return {"gain": sign * magnitude, "f_pole1_hz": min(pole1, pole2), "f_pole2_hz": max(pole1, pole2),
            "g_in_s": g_in, "c_in_f": c_in, "c_in_branch_f": c_branch, "tau_in_s": tau,
            "fit_error_gain": error,
            "fit_error_input": point_error(with_branch(s, g_in, c_in, c_branch, tau), admittance[chosen])}


def transconductance_fit(freq, k):
    """K = k (1 + s t_z) / ((1 + s / w_1) (1 + s / w_2)) + k_f / (1 + s / w_f) on the integrator's band,
    the best of several starts: its parameters and its largest relative misfit."""
    chosen = band(freq, INTEGRATOR_BAND)
    f, data = freq[chosen], k[chosen]
    s = 2j * math.pi * f
    zero_scale = 2 * math.pi * INTEGRATOR_BAND[1]

    def response(values):
        gain, log_pole1, log_pole2, zero, fast, log_fast_pole = values
        integrator = gain * (1 + s * zero / zero_scale) / ((1 + s / (2 * math.pi * np.exp(log_pole1)))
                                                           * (1 + s / (2 * math.pi * np.exp(log_pole2))))
        return integrator + fast / (1 + s / (2 * math.pi * np.exp(log_fast_pole)))

    def residual(values):
        ratio = response(values) / data - 1
        return np.concatenate([ratio.real, ratio.imag])

    # The forms are tried from the simplest, and the first that fits within LOOP_FORM_TARGET is kept.
    # A form with more terms than the data needs lets its terms cancel inside the band and leaves K
    # unbounded above it (a zero and a fast path at ff_hot and 500 uA read as a 200 MHz bandwidth).
    gain = float(data[0].real)
    phase = np.unwrap(np.angle(data * math.copysign(1.0, gain)))
    crossing = np.nonzero(phase < -math.pi / 4)[0]
    if gain == 0 or crossing.size == 0:
        raise BenchError("offset loop's transconductance shows no integrator in its band")
    limits = (math.log(1e-3), math.log(1e12))
    lower = np.array([-np.inf, limits[0], limits[0], 0.0, -np.inf, limits[0]])
    upper = np.array([np.inf, limits[1], limits[1], np.inf, np.inf, limits[1]])
    forms = [([0, 1, 2], [None], [None]),
             ([0, 1, 2, 4, 5], [None], [(1e5, 1e-4), (1e6, 1e-3), (1e7, -1e-3)]),
             ([0, 1, 2, 3, 4, 5], [3e5, 1e6], [(1e5, 1e-4), (1e6, 1e-3), (1e7, -1e-3)])]
    best = None
    for free, zeros, fasts in forms:
        for zero_hz in zeros:
            for fast_path in fasts:
                full = np.array([gain, math.log(f[crossing[0]]), math.log(1e7 if zero_hz is None else 3 * zero_hz),
                                 0.0 if zero_hz is None else zero_scale / (2 * math.pi * zero_hz),
                                 0.0 if fast_path is None else fast_path[1] * gain,
                                 math.log(1e7 if fast_path is None else fast_path[0])])

                def reduced(values, full=full, free=free):
                    values_full = full.copy()
                    values_full[free] = values
                    return residual(values_full)

                result = optimize.least_squares(reduced, full[free], bounds=(lower[free], upper[free]),
                                                method="trf", x_scale="jac", max_nfev=5000)
                values = full.copy()
                values[free] = result.x
                error = float(np.max(np.abs(residual(values))))
                if np.all(np.isfinite(values)) and (best is None or error < best[0]):
                    best = (error, values)
        if best is not None and best[0] <= LOOP_FORM_TARGET:
            break
    error, (gain, log_pole1, log_pole2, zero, fast, log_fast_pole) = best
    pole1, pole2 = sorted((math.exp(log_pole1), math.exp(log_pole2)))
    return {"k_s": float(gain), "f_integrator_hz": pole1, "f_second_pole_hz": pole2,
            "t_zero_s": float(zero / zero_scale), "k_fast_s": float(fast), "f_fast_hz": math.exp(log_fast_pole)}, error


def fit_loop(freq, k, y_sink, y_ped, tia):
    """The offset loop's transconductance K (see transconductance_fit) and the admittances of its two ports.

    The second term of K is the integrator's fast path: the error amplifier's output reaches the
    sink through the integrating capacitor ahead of the integration. The zero is the high mode's
    second path beside the integrator, which shows where the coarse sink leaves saturation (ss_hot
    at 500 uA); elsewhere t_z stays near zero.

    The sunk current is K v_d + Y_sink v_in, and the deck gives it per volt of each (k and y_sink),
    so k / y_sink is v_in / v_d. K is fitted to k less the port's share, Y_sink v_in / v_d, and the
    port above a few hundred MHz to y_sink less the loop's share, K v_d / v_in, which is small there.
    The port is fitted first without it and both once more with it. Left in K, a port in triode (the
    coarse sink at 500 uA) reads as a fast path that never falls, and the model would count its
    conductance at tia_in twice.

    The sink's fit is judged as a share of what tia_in holds on the TIA's side (gate, pin and
    feedback network, from tia), and the pedestal's as a share of rep_in's node.
    """
    # PEDESTAL
    ports = band(freq, PORT_BAND)
    s_ports, s = 2j * math.pi * freq[ports], 2j * math.pi * freq
    beside = receiver.tia_admittances(s_ports, tia)[0]
    replica = beside + s_ports * (tia["c_in_replica_f"] - tia["c_in_f"])
    pedestal = branch_fit(freq, y_ped, PORT_BAND, scale=replica + y_ped[ports])

    # SINK AND TRANSCONDUCTANCE IN TURN
    loop_share = np.zeros_like(y_sink)
    for _ in range(2):
        port_data = y_sink - loop_share
        sink = branch_fit(freq, port_data, PORT_BAND, scale=beside + y_sink[ports])
        transconductance, error = transconductance_fit(freq, k - with_branch(s, *sink) * k / y_sink)
        loop_share = receiver.loop_transconductance(s, transconductance) * y_sink / k

    return transconductance | {
        "g_sink_s": sink[0], "c_sink_f": sink[1], "c_sink_branch_f": sink[2], "tau_sink_s": sink[3],
        "g_pedestal_s": pedestal[0], "c_pedestal_f": pedestal[1], "c_pedestal_branch_f": pedestal[2],
        "tau_pedestal_s": pedestal[3],
        "fit_error_k": error,
        "fit_error_sink": point_error(with_branch(s_ports, *sink), port_data[ports], scale=beside + y_sink[ports]),
        "fit_error_pedestal": point_error(with_branch(s_ports, *pedestal), y_ped[ports], scale=replica + y_ped[ports])}


def amplifier_noise(path, r_f_ohm, temp_c):
    """The pair's short-circuit noise less its Rf's 4kT/Rf, which the model adds on its own."""
    freq, density = read_real(path)
    thermal = 4 * receiver.BOLTZMANN * (temp_c + 273.15) / r_f_ohm
    try:
        return noise_table(freq, density ** 2, floor=thermal)
    except BenchError as error:
        raise BenchError(f"pair noise is no more than its Rf's 4kT/Rf: {error}") from None


def check_fits(record):
    """Refuse a record with a fit that records no error or misses its data by more than its limit."""
    for group in FITS:
        check_group_fits(group, group, record[group])


def check_group_fits(kind, where, group):
    for name in FITS[kind]:
        value = group.get(f"fit_error_{name}")
        if value is None:
            raise BenchError(f"{where} fit {name} records no error")
        limit = NOISE_TABLE_LIMIT if name.endswith("noise") else FIT_ERROR_LIMIT
        if not value <= limit:
            raise BenchError(f"{where} fit {name} misses its data by {100 * value:.3g} %, "
                             f"more than {100 * limit:.3g} %")


def noise_fit(path):
    """A noise density written per root hertz, as a table of its square."""
    freq, density = read_real(path)
    return noise_table(freq, density ** 2)


# BLOCK SIMULATIONS TO PARAMETER RECORD
def pair_record(folder, name, temp_c):
    """The pair's two-port, noise table and gain-node level from a pair deck's files NAME_*.txt."""
    freq, columns = read_complex(folder / f"{name}_y.txt", 9)
    tia = fit_tia(freq, *columns)
    tia["noise_amp_table"], tia["fit_error_noise"] = amplifier_noise(folder / f"{name}_noise.txt", tia["r_f_ohm"],
                                                                     temp_c)
    tia["tia_out_dc_v"] = read_printed(folder / f"{name}_op.txt")["tia_out_dc"]
    return tia


def loop_record(folder, name, tia, operating):
    """The offset loop's fit and noise tables from a loop deck's files NAME_*.txt, at its operating point."""
    freq, (k, y_sink, y_ped) = read_complex(folder / f"{name}_ac.txt", 3)
    loop = fit_loop(freq, k, y_sink, y_ped, tia)
    loop["noise_sink_table"], loop["fit_error_sink_noise"] = noise_fit(folder / f"{name}_sink_noise.txt")
    loop["noise_pedestal_table"], loop["fit_error_pedestal_noise"] = noise_fit(folder / f"{name}_ped_noise.txt")
    loop["sink_ua"], loop["pedestal_ua"] = operating["sink_ua"], operating["ped_ua"]
    return loop


def block_record(folder, header, netlist, corner, temp_c):
    blocks = subcircuits(netlist)

    # line parts
    run_deck("line_parts", folder, header, netlist)
    line = line_record(blocks, read_printed(folder / "line_parts.txt"))

    # TIA pair
    run_deck("pair", folder, header, netlist)
    tia = pair_record(folder, "pair", temp_c)

    # driver
    run_deck("driver", folder, header, netlist, {"tia_out_dc": tia["tia_out_dc_v"]})
    freq, (gain, admittance, pre) = read_complex(folder / "driver_ac.txt", 3)
    driver = fit_driver(freq, gain, admittance)
    driver["pre_gain"] = float(abs(pre[0]))
    driver["noise_table"], driver["fit_error_noise"] = noise_fit(folder / "driver_noise.txt")

    # offset loop in place
    run_deck("loop", folder, header, netlist)
    loop_op = read_printed(folder / "loop_op.txt")
    loop = loop_record(folder, "loop", tia, loop_op)

    # matched pairs: error amplifier input-referred, forward path to the outputs
    avt = mismatch_coefficients(header)
    drive = abs(driver["gain"])
    pairs = []
    for path, block, names, gain in [
            ("error_amplifier", "offset_loop", ["xm1"], 1.0),
            ("error_amplifier", "offset_loop", ["xmp1"], loop_op["gm_fold"] / loop_op["gm_pair"]),
            ("error_amplifier", "offset_loop", ["xmn1"], loop_op["gm_mirror"] / loop_op["gm_pair"]),
            ("forward", "driver", ["xmpm"], drive),
            ("forward", "driver", ["xmcm"], drive / driver["pre_gain"])]:
        area, model = mos_area(blocks, block, names=names)
        pairs.append({"block": block, "device": names[0], "path": path, "model": model, "area_um2": area,
                      "avt_v_um": avt[model], "gain_to_output": gain})
    area, model = mos_area(blocks, "tia_pair", gate="tia_in")
    pairs.append({"block": "tia_pair", "device": "input", "path": "forward", "model": model, "area_um2": area,
                  "avt_v_um": avt[model], "gain_to_output": drive})

    record = {
        "corner": {"name": corner, "temp_c": temp_c},
        "photodiode": {"c_f": PHOTODIODE_F},
        "line": line,
        "tia": tia,
        "driver": driver,
        "loop": loop,
        "offset": {"pairs": pairs},
    }
    check_fits(record)
    record["high"] = high_mode_record(folder, header, netlist, temp_c)
    record |= supply_record(folder, header, netlist)
    return record


def transistor_figures(folder, header, netlist):
    """The whole receiver's ac bench, run here in its own folder."""
    log = run_deck("receiver_ac", folder, header, netlist, source=ROOT / "benches" / "ac.sp")
    figures = {}
    for name in ("zt_dbohm", "bw_mhz", "f_low_khz"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"receiver ac printed no {name}")
        figures[name] = float(match.group(1))
    return figures


# SECOND PHASE
# The range flag's hold must carry no more than this for the held operating point to be the receiver's own
HOLD_LIMIT_NA = 10.0
RSSI_CURRENTS_UA = (0, 2, 10, 100, 500)


def high_mode_record(folder, header, netlist, temp_c):
    """The pair with the gain step closed, and the offset loop in place at each high-mode current."""
    run_deck("pair_high", folder, header, netlist)
    tia = pair_record(folder, "pair_high", temp_c)
    check_group_fits("tia", "high-mode tia", tia)

    loops = {}
    for current in modes.HIGH_CURRENTS_UA:
        # one deck at several currents: each run's files are renamed before the next
        name = f"loop_high_{current}ua"
        run_deck(name, folder, header, netlist, {"iph_ua": float(current)}, source=DECKS / "loop_high.sp")
        for kind in ("op", "ac", "sink_noise", "ped_noise"):
            try:
                (folder / f"loop_high_{kind}.txt").replace(folder / f"{name}_{kind}.txt")
            except OSError as error:
                raise BenchError(f"{name}: {error}") from error
        operating = read_printed(folder / f"{name}_op.txt")
        if not operating.get("hold_na", math.inf) < HOLD_LIMIT_NA:
            raise BenchError(f"{name}: the range flag's hold carries {operating.get('hold_na')} nA")
        if not operating.get("high_v", 0.0) > 0.9 * operating.get("vdd_v", math.inf):
            raise BenchError(f"{name}: the range flag is not set ({operating.get('high_v')} V on high)")
        loop = loop_record(folder, name, tia, operating)
        check_group_fits("loop", f"high-mode loop at {current} uA", loop)
        loops[current] = loop
    return {"tia": tia, "loops": loops}


def supply_record(folder, header, netlist):
    """rssi of the supply block alone, vdd to pdbias, and what vdd and pdbias drive into the receiver's nodes."""
    run_deck("supply", folder, header, netlist)
    printed = read_printed(folder / "supply_rssi.txt")
    missing = [f"rssi_{current}ua" for current in RSSI_CURRENTS_UA if f"rssi_{current}ua" not in printed]
    if missing:
        raise BenchError(f"supply printed no {', '.join(missing)}")
    rssi = {"iph_ua": list(RSSI_CURRENTS_UA), "rssi_ua": [printed[f"rssi_{current}ua"] for current in RSSI_CURRENTS_UA]}
    freq, (pdbias,) = read_complex(folder / "supply_ac.txt", 1)

    run_deck("pair_supply", folder, header, netlist)
    pair_freq, pair = read_complex(folder / "pair_supply.txt", 8)
    run_deck("loop_supply", folder, header, netlist)
    loop_freq, loop = read_complex(folder / "loop_supply.txt", 2)
    for other in (pair_freq, loop_freq):
        if len(other) != len(freq) or not np.allclose(other, freq, rtol=1e-9):
            raise BenchError("the supply decks sweep different frequencies")
    pins = modes.PAIR_PINS
    return {"rssi": rssi,
            "supply": {"freq_hz": freq.tolist(), "pdbias_per_vdd": modes.stored_curve(pdbias),
                       "pair_vdd": dict(zip(pins, map(modes.stored_curve, pair[:4]))),
                       "pair_pdbias": dict(zip(pins, map(modes.stored_curve, pair[4:]))),
                       "loop_vdd": dict(zip(modes.LOOP_PINS, map(modes.stored_curve, loop)))}}


def high_curves(folder, header, netlist):
    """|Zt| of the whole receiver's high-mode ac bench at each high-mode current, run here in its own folder."""
    curves = {}
    for current in modes.HIGH_CURRENTS_UA:
        # one deck at several currents: each run's curve is renamed before the next
        name = f"receiver_ac_high_{current}ua"
        written, kept = folder / "zt_high_curve.txt", folder / f"zt_high_curve_{current}ua.txt"
        written.unlink(missing_ok=True)
        log = run_deck(name, folder, header, netlist, {"iph_ua": float(current)},
                       source=ROOT / "benches" / "ac_high.sp")

        # the deck prints its figures only from the held high mode, and says why otherwise
        try:
            agreement.echoed(log, "zt_dbohm")
        except ValueError as error:
            refusals = [line.strip() for line in log.splitlines() if line.strip().startswith("ac_high:")]
            raise BenchError(f"{name}: {refusals[0] if refusals else error}") from None
        try:
            written.replace(kept)
            curves[current] = agreement.read_curve(kept)
        except (OSError, ValueError) as error:
            raise BenchError(f"{name}: {error}") from error
    return curves


def noise_figure(folder, header, netlist):
    """The whole receiver's noise bench, run here in its own folder."""
    log = run_deck("receiver_noise", folder, header, netlist, source=ROOT / "benches" / "noise.sp")
    try:
        return agreement.echoed(log, "in_rms_na")
    except ValueError as error:
        raise BenchError(f"receiver noise: {error}") from error


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; the model bench runs under signoff")
        values[key] = os.environ[key]
    return values


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        record = block_record(folder, header, netlist, env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]))
        (folder / "model_record.json").write_text(json.dumps(record, indent=1) + "\n")
        transistors = transistor_figures(folder, header, netlist)
        model = receiver.Receiver(receiver.read_record(folder / "model_record.json"))
        figures = model.figures()
        noise = model.noise()
        filtered = model.filtered_noise()
        offset = model.offset()
        sensitivity = model.sensitivity(filtered["total"])

        # agreement beyond the bandwidth: the ac deck's curve, its low cutoff, the noise deck
        curve_freq, curve_zt = agreement.read_curve(folder / "zt_curve.txt")
        curve_db, curve_hz = agreement.largest_difference_db(curve_freq, model.transimpedance(curve_freq), curve_zt)
        f_low_error = agreement.error_pct(figures["f_low_khz"], transistors["f_low_khz"])
        transistor_noise = noise_figure(folder, header, netlist)
        noise_error = agreement.error_pct(noise["total"], transistor_noise)
        stored = modes.read_record(folder / "model_record.json")
        second_phase = modes.figures(stored)
        high_curve = modes.high_curve_errors(stored, high_curves(folder, header, netlist))
    except (BenchError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # COMPARISON
    error_pct = abs(figures["bw_mhz"] - transistors["bw_mhz"]) / transistors["bw_mhz"] * 100
    print(f"bw_error_pct = {error_pct:.4g}")
    print(f"transistor_bw_mhz = {transistors['bw_mhz']:.6g}")
    print(f"transistor_zt_dbohm = {transistors['zt_dbohm']:.6g}")
    print(f"transistor_f_low_khz = {transistors['f_low_khz']:.6g}")
    print(f"model_bw_mhz = {figures['bw_mhz']:.6g}")
    print(f"model_zt_dbohm = {figures['zt_dbohm']:.6g}")
    print(f"model_f_low_khz = {figures['f_low_khz']:.6g}")
    print(f"model_zin_50mhz_ohm = {figures['zin_50mhz_ohm']:.6g}")
    print(f"model_open_loop_gain = {figures['open_loop_gain']:.6g}")
    for name, value in noise.items():
        print(f"model_noise_{name}_na = {value:.6g}")
    print(f"model_noise_filtered_na = {filtered['total']:.6g}")
    print(f"model_offset_3sigma_mv = {offset['total']:.6g}")
    print(f"model_offset_loop_gain_dc = {offset['loop_gain_dc']:.6g}")
    print(f"model_sens_oma_ua = {sensitivity['oma_ua']:.6g}")
    print(f"model_sens_oma_dbm = {sensitivity['oma_dbm']:.6g}")
    print(f"model_sens_average_dbm = {sensitivity['average_dbm']:.6g}")

    print(f"zt_curve_error_db = {abs(curve_db):.4g}")
    print(f"zt_curve_worst_db = {curve_db:.4g}")
    print(f"zt_curve_worst_mhz = {curve_hz / 1e6:.4g}")
    print(f"f_low_error_pct = {f_low_error:.4g}")
    print(f"transistor_noise_na = {transistor_noise:.6g}")
    print(f"noise_error_pct = {noise_error:.4g}")
    for name, value in second_phase.items():
        print(f"{name} = {value:.6g}")
    for name, value in high_curve.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
