#!/usr/bin/env python3
"""Receiver model: the line, the TIA pair, the driver and the offset loop from block parameters."""

import argparse
import json
import math
import sys

import numpy as np
from scipy import integrate, signal, special

BOLTZMANN = 1.380649e-23
ZT_REFERENCE_HZ = 50e6
NOISE_BAND_HZ = (10e3, 1e9)
POINTS_PER_DECADE = 200
BIT_RATE = 1.25e9
BER_TARGET = 1e-12
RESPONSIVITY_A_W = 0.85  # InGaAs photodiode at 1310 nm
EXTINCTION_RATIO_DB = 9.0
DECISION_FILTER_ORDER = 4
DECISION_EDGE_RATIO = 0.75  # Bessel -3 dB edge as a share of the bit rate
FILTERED_NOISE_BAND_HZ = (1e3, 20e9)

# Every key the model reads, by group; a record missing one is refused
RECORD = {
    "corner": ["name", "temp_c"],
    "photodiode": ["c_f"],
    "line": ["nodes", "shunt_f", "links"],
    "tia": ["gm_s", "f_cascode_hz", "r_load_ohm", "c_out_f", "g_in_s", "c_in_f", "c_io_f",
            "r_f_ohm", "c_f_f", "c_in_replica_f"],
    "driver": ["gain", "f_pole1_hz", "f_pole2_hz", "g_in_s", "c_in_f"],
    "loop": ["k_s", "f_integrator_hz", "f_second_pole_hz", "t_zero_s", "k_fast_s", "f_fast_hz", "g_sink_s", "c_sink_f", "g_pedestal_s", "c_pedestal_f"],
    "offset": ["pairs"],
}

# A capacitance behind a series resistance, as its capacitance and time constant; absent means none
BRANCHES = {
    "tia": [("c_f_branch_f", "tau_f_s"), ("c_out_branch_f", "tau_out_s"), ("c_in_branch_f", "tau_in_s")],
    "driver": [("c_in_branch_f", "tau_in_s")],
    "loop": [("c_sink_branch_f", "tau_sink_s"), ("c_pedestal_branch_f", "tau_pedestal_s")],
}

# A zero and a pole that come together; absent means neither
LEADS = {"tia": [("f_lead_zero_hz", "f_lead_pole_hz")]}

# Each noise source as a simulated table or as white + 1/f: (table, white level, corner)
NOISE = {
    "tia": [("noise_amp_table", "noise_amp_a2_hz", "noise_amp_corner_hz")],
    "driver": [("noise_table", "noise_v2_hz", "noise_corner_hz")],
    "loop": [("noise_sink_table", "noise_sink_a2_hz", "noise_sink_corner_hz"),
             ("noise_pedestal_table", "noise_pedestal_a2_hz", "noise_pedestal_corner_hz")],
}


TEXT_KEYS = ("name", "nodes", "shunt_f", "links", "pairs")
PAIR_PATHS = ("forward", "error_amplifier")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} is not a finite number: {value!r}")
    return float(value)


def bounded(value, where, positive=False):
    """A finite number that is not negative, or positive where zero has no meaning."""
    value = number(value, where)
    if value < 0 or (positive and value == 0):
        raise ValueError(f"{where} must be {'positive' if positive else 'zero or more'}, not {value:.6g}")
    return value


def check_value(group, key, value):
    where = f"{group}.{key}"
    if key.endswith("_branch_f"):
        # a branch found as the difference of two measurements may subtract
        number(value, where)
    elif key.startswith("tau_"):
        bounded(value, where)
    elif key.startswith("r_") or (key.startswith("f_") and key.endswith("_hz")):
        bounded(value, where, positive=True)
    elif key.endswith("_f") or (key.startswith("g_") and key.endswith("_s")) or key.startswith("noise_"):
        bounded(value, where)
    elif key == "gm_s":
        bounded(value, where, positive=True)
    else:
        number(value, where)


def check_line(line):
    nodes, shunt_f, links = line["nodes"], line["shunt_f"], line["links"]
    if not isinstance(nodes, list) or len(nodes) < 2 or not all(isinstance(node, str) for node in nodes):
        raise ValueError("line.nodes is not a list of two or more node names")
    if not isinstance(shunt_f, dict):
        raise ValueError("line.shunt_f is not a table of node capacitances")
    for node, capacitance in shunt_f.items():
        bounded(capacitance, f"line.shunt_f.{node}")
    if not isinstance(links, list) or not links:
        raise ValueError("line.links is not a list of links")
    for link in links:
        if not isinstance(link, dict):
            raise ValueError("line link is not a table")
        for key in ("from", "to", "coils", "bridge_f"):
            if key not in link:
                raise ValueError(f"line link has no {key}")
        bounded(link["bridge_f"], f"line link {link['from']}-{link['to']} bridge_f")
        if not isinstance(link["coils"], list) or not link["coils"]:
            raise ValueError(f"line link {link['from']}-{link['to']} has no coils")
        for coil in link["coils"]:
            if not isinstance(coil, dict):
                raise ValueError("line coil is not a table")
            for key in ("l_h", "r_ohm", "c_wind_f"):
                if key not in coil:
                    raise ValueError(f"line coil has no {key}")
            where = f"coil {coil.get('name', '?')}"
            bounded(coil["l_h"], f"{where} l_h", positive=True)
            bounded(coil["r_ohm"], f"{where} r_ohm")
            bounded(coil["c_wind_f"], f"{where} c_wind_f")


def check_table(table, where):
    """A noise density on rising frequencies, every value positive."""
    if not isinstance(table, dict) or not isinstance(table.get("f_hz"), list) \
            or not isinstance(table.get("density"), list):
        raise ValueError(f"{where} is not a table of f_hz and density")
    freq, density = table["f_hz"], table["density"]
    if len(freq) < 2 or len(freq) != len(density):
        raise ValueError(f"{where} needs two or more frequencies, each with its density")
    for index, (f, value) in enumerate(zip(freq, density)):
        bounded(f, f"{where}.f_hz[{index}]", positive=True)
        bounded(value, f"{where}.density[{index}]", positive=True)
    if not all(b > a for a, b in zip(freq, freq[1:])):
        raise ValueError(f"{where}.f_hz does not rise")


def check_noise(group, entries):
    for table, white, corner in NOISE[group]:
        if table in entries:
            check_table(entries[table], f"{group}.{table}")
        elif white in entries and corner in entries:
            check_value(group, white, entries[white])
            check_value(group, corner, entries[corner])
        else:
            raise ValueError(f"parameter record has neither {group}.{table} nor {group}.{white} with its corner")


def check_pairs(pairs):
    if not isinstance(pairs, list) or not pairs:
        raise ValueError("offset.pairs holds no matched pair")
    for index, pair in enumerate(pairs):
        if not isinstance(pair, dict):
            raise ValueError(f"offset pair {index} is not a table")
        for key in ("path", "area_um2", "avt_v_um", "gain_to_output"):
            if key not in pair:
                raise ValueError(f"offset pair {index} has no {key}")
        if pair["path"] not in PAIR_PATHS:
            raise ValueError(f"offset pair {index} has an unknown path {pair['path']!r}")
        bounded(pair["area_um2"], f"offset pair {index} area_um2", positive=True)
        bounded(pair["avt_v_um"], f"offset pair {index} avt_v_um")
        number(pair["gain_to_output"], f"offset pair {index} gain_to_output")


def check_record(record):
    """Refuse a record with a missing group or key, or a value that is malformed or out of its range."""
    if not isinstance(record, dict):
        raise ValueError("parameter record is not a table")
    for group, keys in RECORD.items():
        if not isinstance(record.get(group), dict):
            raise ValueError(f"parameter record has no group {group}")
        for key in keys:
            if key not in record[group]:
                raise ValueError(f"parameter record has no {group}.{key}")
            if key not in TEXT_KEYS:
                check_value(group, key, record[group][key])
        for capacitance, tau in BRANCHES.get(group, []) + LEADS.get(group, []):
            present = [key for key in (capacitance, tau) if key in record[group]]
            if len(present) == 1:
                raise ValueError(f"parameter record has {group}.{present[0]} without its partner")
            for key in present:
                check_value(group, key, record[group][key])
        if group in NOISE:
            check_noise(group, record[group])
    check_line(record["line"])
    check_pairs(record["offset"]["pairs"])
    return record


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read parameter record {path}: {error}") from error


def read_record(path):
    return check_record(read_json(path))


def frequencies(start, stop, per_decade=POINTS_PER_DECADE):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def white_and_flicker(density, corner_hz, freq):
    return density * (1 + corner_hz / freq)


def tabled(table, freq):
    """A simulated density, interpolated in log-log; 1/f below the table and flat above it."""
    known_f, known = np.log(table["f_hz"]), np.log(table["density"])
    log_f = np.log(freq)
    inside = np.interp(log_f, known_f, known)
    below = known[0] - (log_f - known_f[0])
    return np.exp(np.where(log_f < known_f[0], below, inside))


def source_density(entries, source, freq):
    """Density of one noise source of a group, from its table or its white level and corner."""
    table, white, corner = source
    if table in entries:
        return tabled(entries[table], freq)
    return white_and_flicker(entries[white], entries[corner], freq)


def branch(s, entries, capacitance, tau):
    """s C / (1 + s tau): a capacitance behind a series resistance, zero where the record has none."""
    return s * entries.get(capacitance, 0.0) / (1 + s * entries.get(tau, 0.0))


# TWO-PORT MATRICES
def shunt(admittance):
    one = np.ones_like(admittance)
    return np.array([[one, 0 * one], [admittance, one]])


def series(impedance):
    one = np.ones_like(impedance)
    return np.array([[one, impedance], [0 * one, one]])


def cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijf,jkf->ikf", total, matrix)
    return total


def identity(s):
    one = np.ones_like(s)
    return np.array([[one, 0 * one], [0 * one, one]])


def norton(matrix, source_admittance):
    """Short-circuit current per unit source current, and the admittance seen looking back.

    A current source with source_admittance across port 1 of the ABCD matrix gives
    I_sc = I_s / (Y_s B + D) at a shorted port 2 and Y_back = (Y_s A + C) / (Y_s B + D).
    """
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    denominator = source_admittance * b + d
    return 1 / denominator, (source_admittance * a + c) / denominator


# LINE
def coil_impedance(s, coil):
    return coil["r_ohm"] + s * coil["l_h"]


def link_impedance(s, link):
    admittance = s * link["bridge_f"]
    for coil in link["coils"]:
        admittance = admittance + 1 / coil_impedance(s, coil)
    return 1 / admittance


def node_admittance(s, line, node):
    """MIM shunts at the node plus the winding capacitance of every coil that ends there."""
    capacitance = line["shunt_f"].get(node, 0.0)
    for link in line["links"]:
        if node in (link["from"], link["to"]):
            capacitance += sum(coil["c_wind_f"] for coil in link["coils"])
    return s * capacitance


def line_sections(s, line):
    """The line as a list of ABCD matrices from the photodiode node to the TIA input."""
    nodes = line["nodes"]
    sections = []
    for index, node in enumerate(nodes):
        sections.append(("shunt", node, shunt(node_admittance(s, line, node))))
        if index + 1 < len(nodes):
            link = next((item for item in line["links"]
                         if item["from"] == node and item["to"] == nodes[index + 1]), None)
            if link is None:
                raise ValueError(f"line has no link from {node} to {nodes[index + 1]}")
            sections.append(("link", link, series(link_impedance(s, link))))
    return sections


# TIA PAIR
def lead(s, tia):
    """(1 + s / w_z) / (1 + s / w_p) of the degenerated input devices, one where the record has none."""
    if "f_lead_zero_hz" not in tia and "f_lead_pole_hz" not in tia:
        return 1
    return (1 + s / (2 * math.pi * tia["f_lead_zero_hz"])) / (1 + s / (2 * math.pi * tia["f_lead_pole_hz"]))


def tia_admittances(s, tia):
    """Two-port of one TIA copy with Rf and Cf closed from the gain node back to the gate."""
    feedback = 1 / tia["r_f_ohm"] + s * tia["c_f_f"] + branch(s, tia, "c_f_branch_f", "tau_f_s")
    y11 = tia["g_in_s"] + s * tia["c_in_f"] + branch(s, tia, "c_in_branch_f", "tau_in_s")
    y12 = -s * tia["c_io_f"]
    y21 = tia["gm_s"] * lead(s, tia) / (1 + s / (2 * math.pi * tia["f_cascode_hz"])) - s * tia["c_io_f"]
    y22 = 1 / tia["r_load_ohm"] + s * tia["c_out_f"] + branch(s, tia, "c_out_branch_f", "tau_out_s")
    return y11 + feedback, y12 - feedback, y21 - feedback, y22 + feedback


def open_loop_gain(tia):
    return tia["gm_s"] * tia["r_load_ohm"]


# DRIVER AND OFFSET LOOP
def driver_gain(s, driver):
    poles = (1 + s / (2 * math.pi * driver["f_pole1_hz"])) * (1 + s / (2 * math.pi * driver["f_pole2_hz"]))
    return driver["gain"] / poles


def driver_admittance(s, driver):
    return driver["g_in_s"] + s * driver["c_in_f"] + branch(s, driver, "c_in_branch_f", "tau_in_s")


def sink_admittance(s, loop):
    return loop["g_sink_s"] + s * loop["c_sink_f"] + branch(s, loop, "c_sink_branch_f", "tau_sink_s")


def pedestal_admittance(s, loop):
    return loop["g_pedestal_s"] + s * loop["c_pedestal_f"] + branch(s, loop, "c_pedestal_branch_f", "tau_pedestal_s")


def loop_transconductance(s, loop):
    """Current sunk at tia_in per volt across the outputs: an integrator with finite DC gain, a second
    pole and the zero of a second path, beside the fast path through its integrating capacitor."""
    integrator = loop["k_s"] * (1 + s * loop["t_zero_s"]) / ((1 + s / (2 * math.pi * loop["f_integrator_hz"]))
                                                             * (1 + s / (2 * math.pi * loop["f_second_pole_hz"])))
    return integrator + loop["k_fast_s"] / (1 + s / (2 * math.pi * loop["f_fast_hz"]))


def decision_filter(freq):
    """Fourth-order Bessel low-pass with its -3 dB edge at 0.75 times the bit rate."""
    edge = 2 * math.pi * DECISION_EDGE_RATIO * BIT_RATE
    b, a = signal.bessel(DECISION_FILTER_ORDER, edge, btype="low", analog=True, norm="mag")
    _, response = signal.freqs(b, a, worN=2 * math.pi * np.asarray(freq, dtype=float))
    return response


# WHOLE RECEIVER
class Receiver:
    decision_filter = staticmethod(decision_filter)

    def __init__(self, record):
        self.record = check_record(record)
        # T at 1 mHz stands for T(0), where a lossless coil divides by zero
        self.loop_gain_dc = float(self.loop_gain(np.array([1e-3]))[0].real)
        if not self.loop_gain_dc > 0:
            raise ValueError(f"offset loop has positive feedback: Re T(0) = {self.loop_gain_dc:.4g}")

    def network(self, freq):
        """Node admittances of the closed main TIA with the line and its loads at every frequency."""
        record = self.record
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        sections = line_sections(s, record["line"])
        line = cascade(*[matrix for _, _, matrix in sections])
        source = s * record["photodiode"]["c_f"]
        current_gain, line_back = norton(line, source)
        y11, y12, y21, y22 = tia_admittances(s, record["tia"])
        sink = sink_admittance(s, record["loop"])
        load = driver_admittance(s, record["driver"])
        nodes = np.array([[line_back + y11 + sink, y12], [y21, y22 + load]])
        return s, sections, source, current_gain, nodes

    @staticmethod
    def solve(nodes, currents):
        """Node voltages of tia_in and tia_out for currents injected into each."""
        determinant = nodes[0, 0] * nodes[1, 1] - nodes[0, 1] * nodes[1, 0]
        v_in = (nodes[1, 1] * currents[0] - nodes[0, 1] * currents[1]) / determinant
        v_out = (nodes[0, 0] * currents[1] - nodes[1, 0] * currents[0]) / determinant
        return v_in, v_out

    def input_impedance(self, freq):
        """Z_in of the main TIA as the line sees it, with the sink and the driver as loads."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        y11, y12, y21, y22 = tia_admittances(s, self.record["tia"])
        sink = sink_admittance(s, self.record["loop"])
        load = driver_admittance(s, self.record["driver"])
        return 1 / (y11 + sink - y12 * y21 / (y22 + load))

    def forward(self, freq):
        """Differential output per unit photocurrent, before the offset loop closes."""
        s, _, _, current_gain, nodes = self.network(freq)
        zero = np.zeros_like(s)
        _, tia_out = self.solve(nodes, (current_gain, zero))
        return tia_out * driver_gain(s, self.record["driver"])

    def loop_gain(self, freq):
        """Offset loop gain K G, with G the transimpedance from tia_in to the outputs."""
        s, _, _, _, nodes = self.network(freq)
        _, tia_out = self.solve(nodes, (np.ones_like(s), np.zeros_like(s)))
        return loop_transconductance(s, self.record["loop"]) * tia_out * driver_gain(s, self.record["driver"])

    def high_pass(self, freq):
        return 1 / (1 + self.loop_gain(freq))

    def transimpedance(self, freq):
        return self.forward(freq) * self.high_pass(freq)

    def figures(self):
        freq = frequencies(1e3, 20e9)
        zt = np.abs(self.transimpedance(freq))
        reference = float(np.abs(self.transimpedance(np.array([ZT_REFERENCE_HZ])))[0])
        edge = reference / math.sqrt(2)
        above = freq > ZT_REFERENCE_HZ
        return {
            "zt_dbohm": 20 * math.log10(reference),
            "bw_mhz": crossing(freq[above], zt[above], edge) / 1e6,
            "f_low_khz": crossing(freq[~above][::-1], zt[~above][::-1], edge) / 1e3,
            "open_loop_gain": open_loop_gain(self.record["tia"]),
            "zin_50mhz_ohm": float(np.abs(self.input_impedance(np.array([50e6])))[0]),
        }

    # NOISE
    def noise_sources(self, freq):
        """Differential output noise density (V^2/Hz) of each source."""
        record = self.record
        temperature = record["corner"]["temp_c"] + 273.15
        four_kt = 4 * BOLTZMANN * temperature
        s, sections, source, current_gain, nodes = self.network(freq)
        driver = driver_gain(s, record["driver"]) * self.high_pass(freq)
        zero = np.zeros_like(s)
        one = np.ones_like(s)
        tia, loop = record["tia"], record["loop"]

        def out(currents):
            return np.abs(self.solve(nodes, currents)[1] * driver) ** 2

        densities = {}

        # Rf between gain node and gate, the amplifier's current at the gain node
        densities["rf"] = out((one, -one)) * four_kt / tia["r_f_ohm"]
        amplifier = source_density(tia, NOISE["tia"][0], freq)
        densities["amplifier"] = out((zero, one)) * amplifier

        # sink current at the gate
        densities["sink"] = out((one, zero)) * source_density(loop, NOISE["loop"][0], freq)

        # coil losses: each series voltage as a Norton current at tia_in
        coils = np.zeros_like(freq)
        for index, (kind, link, _) in enumerate(sections):
            if kind != "link":
                continue
            left = cascade(*[matrix for _, _, matrix in sections[:index + 1]])
            right = cascade(*[matrix for _, _, matrix in sections[index + 1:]]) if index + 1 < len(sections) \
                else identity(s)
            _, left_back = norton(left, source)
            right_short = right[0, 1] / right[1, 1]
            link_z = link_impedance(s, link)
            for coil in link["coils"]:
                # a loss voltage in one branch of the link acts through its share of the link
                share = link_z / coil_impedance(s, coil)
                current = share / (1 / left_back + right_short) / right[1, 1]
                coils = coils + out((current, zero)) * four_kt * coil["r_ohm"]
        densities["coils"] = coils

        # replica copy: its own Rf and amplifier, the pedestal at its gate, C_rep in its gate capacitance
        y11, y12, y21, y22 = tia_admittances(s, tia)
        pedestal = pedestal_admittance(s, loop)
        rep_gate = y11 + s * (tia["c_in_replica_f"] - tia["c_in_f"]) + pedestal
        rep_nodes = np.array([[rep_gate, y12], [y21, y22 + driver_admittance(s, record["driver"])]])

        def replica(currents):
            return np.abs(self.solve(rep_nodes, currents)[1] * driver) ** 2

        densities["replica"] = (
            replica((one, -one)) * four_kt / tia["r_f_ohm"]
            + replica((zero, one)) * amplifier
            + replica((one, zero)) * source_density(loop, NOISE["loop"][1], freq))

        # driver: its input-referred voltage
        densities["driver"] = np.abs(driver) ** 2 * source_density(record["driver"], NOISE["driver"][0], freq)
        return densities

    def noise(self):
        """Input-referred rms current of each source, integrated like the noise bench: nA."""
        freq = frequencies(*NOISE_BAND_HZ)
        reference = float(np.abs(self.transimpedance(np.array([ZT_REFERENCE_HZ])))[0])
        result = {}
        total = 0.0
        for name, density in self.noise_sources(freq).items():
            power = float(integrate.trapezoid(density, freq))
            total += power
            result[name] = math.sqrt(power) / reference * 1e9
        result["total"] = math.sqrt(total) / reference * 1e9
        return result

    def filtered_noise(self):
        """Output noise through the decision filter over the whole band, and referred to the filtered 50 MHz gain."""
        freq = frequencies(*FILTERED_NOISE_BAND_HZ)
        shaping = np.abs(self.decision_filter(freq)) ** 2
        power = sum(float(integrate.trapezoid(density * shaping, freq))
                    for density in self.noise_sources(freq).values())
        reference_hz = np.array([ZT_REFERENCE_HZ])
        reference = float(np.abs(self.transimpedance(reference_hz) * self.decision_filter(reference_hz))[0])
        return {"output_v": math.sqrt(power), "reference_ohm": reference, "total": math.sqrt(power) / reference * 1e9}

    # OFFSET
    def offset(self):
        """3-sigma output offset after cancellation, mV.

        Each matched pair gives sigma(dVT) = sqrt(2) A_VT / sqrt(W L), referred to the
        output through its gain. The loop leaves the forward pairs divided by 1 + T(0)
        and the error amplifier's own input offset in full.
        """
        loop_gain = self.loop_gain_dc
        squares = {"forward": 0.0, "error_amplifier": 0.0}
        for pair in self.record["offset"]["pairs"]:
            sigma = math.sqrt(2) * pair["avt_v_um"] / math.sqrt(pair["area_um2"])
            referred = sigma * pair["gain_to_output"]
            if pair["path"] == "forward":
                referred /= 1 + loop_gain
            squares[pair["path"]] += referred ** 2
        return {name: 3e3 * math.sqrt(value) for name, value in squares.items()} | {
            "total": 3e3 * math.sqrt(sum(squares.values())), "loop_gain_dc": loop_gain}

    # SENSITIVITY
    def sensitivity(self, noise_na=None):
        """Optical modulation amplitude for the BER target with Gaussian noise on both levels.

        Without a figure of its own it takes the noise behind the decision filter.
        """
        if noise_na is None:
            noise_na = self.filtered_noise()["total"]
        q = q_for_ber(BER_TARGET)
        return {"q": q} | optical(2 * q * noise_na * 1e-9)


def optical(oma_a):
    """A peak-to-peak photocurrent as OMA in uA and dBm, and as average power for the extinction ratio."""
    oma_w = oma_a / RESPONSIVITY_A_W
    ratio = 10 ** (EXTINCTION_RATIO_DB / 10)
    average_w = oma_w / 2 * (ratio + 1) / (ratio - 1)
    return {"oma_ua": oma_a * 1e6, "oma_dbm": 10 * math.log10(oma_w / 1e-3),
            "average_dbm": 10 * math.log10(average_w / 1e-3)}


def q_for_ber(ber):
    """Q with BER = erfc(Q / sqrt(2)) / 2."""
    if not 0 < ber < 0.5:
        raise ValueError("BER must lie between 0 and 0.5")
    return math.sqrt(2) * float(special.erfcinv(2 * ber))


def crossing(freq, value, level):
    """First frequency, walking the arrays in order, where value falls through level (log interpolation)."""
    below = np.nonzero(value < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("response never falls through the -3 dB level inside the sweep")
    index = below[0]
    f0, f1 = math.log10(freq[index - 1]), math.log10(freq[index])
    v0, v1 = value[index - 1], value[index]
    return 10 ** (f0 + (level - v0) / (v1 - v0) * (f1 - f0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the receiver model from a parameter record.")
    parser.add_argument("record", help="parameter record (JSON) written by model/bench.py")
    args = parser.parse_args(argv)
    try:
        receiver = Receiver(read_record(args.record))
        figures = receiver.figures()
        noise = receiver.noise()
        filtered = receiver.filtered_noise()
        offset = receiver.offset()
        sensitivity = receiver.sensitivity(filtered["total"])
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in noise.items():
        print(f"model_noise_{name}_na = {value:.6g}")
    print(f"model_noise_filtered_na = {filtered['total']:.6g}")
    print(f"model_offset_3sigma_mv = {offset['total']:.6g}")
    print(f"model_sens_oma_ua = {sensitivity['oma_ua']:.6g}")
    print(f"model_sens_oma_dbm = {sensitivity['oma_dbm']:.6g}")
    print(f"model_sens_average_dbm = {sensitivity['average_dbm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
