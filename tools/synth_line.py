#!/usr/bin/env python3
"""Synthesize the input line against the TIA's simulated input impedance."""

import argparse
import math
import sys

import numpy as np
from scipy import optimize

from wrdata import read_table

PHOTODIODE_F = 0.3e-12
WINDING_F = 10e-15
Q_AT_1GHZ = 8.0
MAX_COIL_H = 20e-9
FLAT_TO_HZ = 1e9
SEED = 7
Z0_RANGE = (150.0, 260.0)
MIN_CUTOFF_HZ = 2e9
MAX_RIPPLE_DB = 0.5
# An end section with m near 1 is a plain coil, so the bridge must put its attenuation pole
# within 2.3 times the line's bandwidth. The middle section's own image cutoff is no reference,
# since the photodiode and the end coils set where the whole ladder cuts off.
M_RANGE = (0.6, 0.9)

# BOUNDS: L1, Cb1, C1, L2, C2, L3, Cb3, C3 (H and F)
BOUNDS = [(2e-9, 20e-9), (0.0, 0.2e-12), (0.05e-12, 1.2e-12), (4e-9, 40e-9),
          (0.05e-12, 1.2e-12), (2e-9, 20e-9), (0.0, 0.2e-12), (0.0, 0.6e-12)]
NAMES = ["L1", "Cb1", "C1", "L2", "C2", "L3", "Cb3", "C3"]


def read_tia(path):
    """Columns as wrdata writes them: f Re(Zin) f Im(Zin) f Re(Zt) f Im(Zt)."""
    data = read_table(path)
    if data.shape[1] < 8 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected 8 finite columns over at least 10 frequencies")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return freq, data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def coil(omega, inductance, bridge=0.0):
    """Series arm: L with R for Q = 8 at 1 GHz, optionally bridged by a capacitor."""
    resistance = 2 * math.pi * 1e9 * inductance / Q_AT_1GHZ
    z = resistance + 1j * omega * inductance
    if bridge > 0:
        z = 1 / (1 / z + 1j * omega * bridge)
    return z


def series_count(inductance):
    return max(1, math.ceil(inductance / MAX_COIL_H - 1e-9))


def arm_matrix(omega, inductance, bridge=0.0):
    """A coil split into equal spirals, each with its winding capacitance at both ends."""
    count = series_count(inductance)
    total = np.tile(np.eye(2, dtype=complex)[:, :, None], (1, 1, len(omega)))
    for _ in range(count):
        shunt = 1j * omega * WINDING_F
        total = cascade(total, shunt_matrix(shunt))
        total = cascade(total, series_matrix(coil(omega, inductance / count, bridge if count == 1 else 0.0)))
        total = cascade(total, shunt_matrix(shunt))
    return total


def shunt_matrix(admittance):
    one = np.ones_like(admittance)
    return np.array([[one, 0 * one], [admittance, one]])


def series_matrix(impedance):
    one = np.ones_like(impedance)
    return np.array([[one, impedance], [0 * one, one]])


def cascade(left, right):
    return np.einsum("ijf,jkf->ikf", left, right)


def response(values, freq, z_in, z_t):
    """Transimpedance from photocurrent to tia_out through the line."""
    l1, cb1, c1, l2, c2, l3, cb3, c3 = values
    omega = 2 * math.pi * freq
    network = shunt_matrix(1j * omega * PHOTODIODE_F)
    network = cascade(network, arm_matrix(omega, l1, cb1))
    network = cascade(network, shunt_matrix(1j * omega * c1))
    network = cascade(network, arm_matrix(omega, l2))
    network = cascade(network, shunt_matrix(1j * omega * c2))
    network = cascade(network, arm_matrix(omega, l3, cb3))
    load = 1 / (1 / z_in + 1j * omega * c3)
    c, d = network[1, 0], network[1, 1]
    # current into the load per unit photocurrent, split between C3 and the TIA
    into_tia = (load / z_in) / (c * load + d)
    return z_t * into_tia


def figures(values, freq, z_in, z_t):
    h = response(values, freq, z_in, z_t)
    magnitude = np.abs(h)
    reference = magnitude[np.argmin(np.abs(freq - 50e6))]
    relative_db = 20 * np.log10(magnitude / reference)
    below = np.nonzero(relative_db < -3)[0]
    bandwidth = freq[below[0]] if len(below) else freq[-1]
    phase = np.unwrap(np.angle(h))
    delay = -np.gradient(phase, 2 * math.pi * freq)
    band = freq <= FLAT_TO_HZ
    return {"bw_hz": bandwidth,
            "ripple_db": float(relative_db[band].max() - relative_db[band].min()),
            "peak_db": float(relative_db.max()),
            "delay_spread_s": float(delay[band].max() - delay[band].min()),
            "zt_ohm": float(reference)}


def cost(values, freq, z_in, z_t):
    result = figures(values, freq, z_in, z_t)
    penalty = 0.0
    penalty += 10 * max(0.0, result["ripple_db"] - MAX_RIPPLE_DB)
    penalty += 10 * max(0.0, result["peak_db"] - 0.5)
    penalty += 1e10 * max(0.0, result["delay_spread_s"] - 40e-12)
    z0, cutoff = image_figures(values)
    penalty += 0.1 * max(0.0, Z0_RANGE[0] - z0, z0 - Z0_RANGE[1])
    penalty += 10 * max(0.0, MIN_CUTOFF_HZ - cutoff) / 1e9
    for inductance, bridge in ((values[0], values[1]), (values[5], values[6])):
        m = end_m(inductance, bridge, result["bw_hz"])
        penalty += 10 * max(0.0, M_RANGE[0] - m, m - M_RANGE[1])
    return -result["bw_hz"] / 1e9 + penalty


def image_figures(values):
    """Image impedance and cutoff of the middle constant-k section."""
    l2, c1, c2 = values[3], values[2], values[4]
    shunt = (c1 + c2) / 2
    return math.sqrt(l2 / shunt), 1 / (math.pi * math.sqrt(l2 * shunt))


def mim_side_um(capacitance):
    """Square sky130_fd_pr__cap_mim_m3_1 side: 2 fF/um2 on the drawn side plus 0.15 um."""
    return math.sqrt(capacitance / 2e-15) - 0.15


def m_factor(inductance, bridge, cutoff):
    """m of a bridged-coil end section from its attenuation pole."""
    pole = 1 / (2 * math.pi * math.sqrt(inductance * bridge))
    return math.sqrt(max(0.0, 1 - (cutoff / pole) ** 2)), pole


def end_m(inductance, bridge, cutoff):
    """m of an end section against a cutoff; a coil with no bridge has m = 1."""
    if bridge <= 0:
        return 1.0
    return m_factor(inductance, bridge, cutoff)[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tia_file", help="wrdata file of the tia_pair bench")
    parser.add_argument("--iterations", type=int, default=60)
    args = parser.parse_args()
    try:
        freq, z_in, z_t = read_tia(args.tia_file)
    except ValueError as error:
        sys.exit(f"synth_line: {error}")
    keep = freq <= 10e9
    freq, z_in, z_t = freq[keep], z_in[keep], z_t[keep]
    result = optimize.differential_evolution(cost, BOUNDS, args=(freq, z_in, z_t), seed=SEED,
                                             maxiter=args.iterations, popsize=20, tol=1e-6, polish=True)
    values = result.x
    for name, value in zip(NAMES, values):
        unit = "nH" if name.startswith("L") else "fF"
        scale = 1e9 if unit == "nH" else 1e15
        spirals = f" ({series_count(value)} spirals)" if name.startswith("L") else ""
        mim = f" (MIM {mim_side_um(value):.2f} um square)" if unit == "fF" and value > 5e-15 else ""
        print(f"{name} = {value * scale:.2f} {unit}{spirals}{mim}")
    z0, cutoff = image_figures(values)
    print(f"z0_ohm = {z0:.1f}")
    print(f"fc_ghz = {cutoff / 1e9:.2f}")
    result = figures(values, freq, z_in, z_t)
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    for name, inductance, bridge in (("m1", values[0], values[1]), ("m3", values[5], values[6])):
        if bridge > 0:
            m, pole = m_factor(inductance, bridge, result["bw_hz"])
            print(f"{name} = {m:.2f} (pole at {pole / 1e9:.2f} GHz)")
        else:
            print(f"{name} = 1 (no bridge)")


if __name__ == "__main__":
    main()
