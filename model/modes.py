#!/usr/bin/env python3
"""Second phase of the receiver model: the high mode, the rssi copy and the supply's path from vdd."""

import argparse
import math
import sys

import numpy as np

import agreement
import receiver

HIGH_CURRENTS_UA = ("100", "500")
PSRR_FREQUENCIES_HZ = (1e6, 10e6, 100e6, 400e6)
PAIR_PINS = ("in", "out", "rep_in", "rep_out")
LOOP_PINS = ("in", "rep_in")


# RECORD
def number_list(value, where, count=None):
    if not isinstance(value, list) or not value or (count is not None and len(value) != count):
        raise ValueError(f"{where} is not a list of {count or 'some'} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ValueError(f"{where} holds {item!r}, not a finite number")
    return np.array(value, dtype=float)


def complex_curve(value, where, count):
    """A curve stored as [re, im] pairs, one a frequency."""
    if not isinstance(value, list) or len(value) != count or any(
            not isinstance(pair, list) or len(pair) != 2 for pair in value):
        raise ValueError(f"{where} is not a list of {count} [re, im] pairs")
    parts = number_list([part for pair in value for part in pair], where)
    return parts[0::2] + 1j * parts[1::2]


def stored_curve(curve):
    return [[float(value.real), float(value.imag)] for value in np.asarray(curve)]


def high_record(record, current):
    """The receiver's record with the pair and the offset loop of the high mode at a current in uA."""
    return record | {"tia": record["high"]["tia"], "loop": record["high"]["loops"][current]}


def check_record(record):
    """Refuse a record whose second-phase groups are missing or garbled."""
    receiver.check_record(record)
    for group in ("high", "rssi", "supply"):
        if not isinstance(record.get(group), dict):
            raise ValueError(f"parameter record has no group {group}")

    high = record["high"]
    if not isinstance(high.get("tia"), dict) or not isinstance(high.get("loops"), dict):
        raise ValueError("high group needs tia and loops")
    for current in HIGH_CURRENTS_UA:
        if not isinstance(high["loops"].get(current), dict):
            raise ValueError(f"high group has no loop at {current} uA")
        try:
            receiver.check_record(high_record(record, current))
        except ValueError as error:
            raise ValueError(f"high mode at {current} uA: {error}") from None

    rssi = record["rssi"]
    iph = number_list(rssi.get("iph_ua"), "rssi.iph_ua")
    number_list(rssi.get("rssi_ua"), "rssi.rssi_ua", len(iph))
    if np.any(iph < 0):
        raise ValueError("rssi.iph_ua holds a negative photocurrent")

    supply = record["supply"]
    freq = number_list(supply.get("freq_hz"), "supply.freq_hz")
    if len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("supply.freq_hz must rise from above zero")
    complex_curve(supply.get("pdbias_per_vdd"), "supply.pdbias_per_vdd", len(freq))
    for source in ("pair_vdd", "pair_pdbias"):
        if not isinstance(supply.get(source), dict):
            raise ValueError(f"supply group has no {source}")
        for pin in PAIR_PINS:
            complex_curve(supply[source].get(pin), f"supply.{source}.{pin}", len(freq))
    if not isinstance(supply.get("loop_vdd"), dict):
        raise ValueError("supply group has no loop_vdd")
    for pin in LOOP_PINS:
        complex_curve(supply["loop_vdd"].get(pin), f"supply.loop_vdd.{pin}", len(freq))
    return record


def read_record(path):
    return check_record(receiver.read_json(path))


# HIGH MODE
def high_figures(record):
    return {current: receiver.Receiver(high_record(record, current)).figures() for current in HIGH_CURRENTS_UA}


def high_curve_errors(record, curves):
    """The model's largest |Zt| departure from the transistors' high-mode curve at each current: dB with its sign, and where."""
    printed = {}
    for current in HIGH_CURRENTS_UA:
        if current not in curves:
            raise ValueError(f"no high-mode curve of the transistors at {current} uA")
        freq, zt = curves[current]
        model = receiver.Receiver(high_record(record, current)).transimpedance(freq)
        worst_db, worst_hz = agreement.largest_difference_db(freq, model, zt)
        printed[f"model_high_zt_curve_error_db_{current}ua"] = abs(worst_db)
        printed[f"model_high_zt_curve_worst_db_{current}ua"] = worst_db
        printed[f"model_high_zt_curve_worst_mhz_{current}ua"] = worst_hz / 1e6
    return printed


# RSSI
def rssi_errors(record):
    """rssi less the photocurrent at each recorded current, uA."""
    rssi = record["rssi"]
    return {iph: out - iph for iph, out in zip(rssi["iph_ua"], rssi["rssi_ua"])}


# SUPPLY PATH
def interpolate(freq, table_freq, curve):
    """A complex curve at freq, linear in log frequency; a frequency outside the table is refused."""
    freq, table_freq = np.asarray(freq, dtype=float), np.asarray(table_freq, dtype=float)
    if np.any(freq < table_freq[0] * (1 - 1e-9)) or np.any(freq > table_freq[-1] * (1 + 1e-9)):
        raise ValueError(f"the supply curves span {table_freq[0]:.3g} to {table_freq[-1]:.3g} Hz only")
    where = np.log10(freq)
    table = np.log10(table_freq)
    return np.interp(where, table, curve.real) + 1j * np.interp(where, table, curve.imag)


def replica_nodes(s, record):
    """Node admittances of the replica's gate and gain node, C_rep inside its gate capacitance."""
    tia, loop = record["tia"], record["loop"]
    y11, y12, y21, y22 = receiver.tia_admittances(s, tia)
    pedestal = receiver.pedestal_admittance(s, loop)
    gate = y11 + s * (tia["c_in_replica_f"] - tia["c_in_f"]) + pedestal
    return np.array([[gate, y12], [y21, y22 + receiver.driver_admittance(s, record["driver"])]])


def supply_output(record, freq):
    """Differential output per volt on vdd.

    vdd reaches pdbias through the supply block, and pdbias drives the line through C_pd (a
    source of s C_pd v_pdbias beside C_pd, as the photocurrent is) and both gates through the
    pair's own coupling, C_rep among it. vdd also drives each pin of the pair directly, and
    the sink and the pedestal through the bias block and the offset loop. Each copy's gain
    node answers its injections, the driver takes the difference, and the offset loop divides
    it by 1 + T.
    """
    model = receiver.Receiver(record)
    supply = record["supply"]
    table = np.array(supply["freq_hz"], dtype=float)

    def curve(value, where):
        return interpolate(freq, table, complex_curve(value, where, len(table)))

    pdbias = curve(supply["pdbias_per_vdd"], "supply.pdbias_per_vdd")
    injected = {pin: curve(supply["pair_vdd"][pin], pin) + pdbias * curve(supply["pair_pdbias"][pin], pin)
                for pin in PAIR_PINS}
    for pin in LOOP_PINS:
        injected[pin] = injected[pin] + curve(supply["loop_vdd"][pin], pin)

    s, _, _, current_gain, nodes = model.network(freq)
    photodiode = pdbias * s * record["photodiode"]["c_f"] * current_gain
    _, main_out = model.solve(nodes, (injected["in"] + photodiode, injected["out"]))
    _, replica_out = model.solve(replica_nodes(s, record), (injected["rep_in"], injected["rep_out"]))
    return (main_out - replica_out) * receiver.driver_gain(s, record["driver"]) * model.high_pass(freq)


def supply_rejection(record, freq=PSRR_FREQUENCIES_HZ):
    """vdd over the differential output, dB, at each frequency."""
    freq = np.asarray(freq, dtype=float)
    output = np.abs(supply_output(record, freq))
    with np.errstate(divide="ignore"):
        return dict(zip(freq.tolist(), (-20 * np.log10(output)).tolist()))


def pdbias_rejection(record, freq=PSRR_FREQUENCIES_HZ):
    """vdd over pdbias through the supply block alone, dB."""
    supply = record["supply"]
    table = np.array(supply["freq_hz"], dtype=float)
    pdbias = interpolate(freq, table, complex_curve(supply["pdbias_per_vdd"], "supply.pdbias_per_vdd", len(table)))
    return dict(zip(np.asarray(freq, dtype=float).tolist(), (-20 * np.log10(np.abs(pdbias))).tolist()))


# FIGURES
def figures(record):
    """Every printed figure of the second phase, by name."""
    printed = {}
    for current, high in high_figures(record).items():
        printed[f"model_high_zt_dbohm_{current}ua"] = high["zt_dbohm"]
        printed[f"model_high_bw_mhz_{current}ua"] = high["bw_mhz"]
        printed[f"model_high_f_low_khz_{current}ua"] = high["f_low_khz"]
    for iph, error in rssi_errors(record).items():
        printed[f"model_rssi_error_ua_{iph:g}ua"] = error
    for freq, rejection in pdbias_rejection(record).items():
        printed[f"model_pdbias_rejection_{freq / 1e6:g}mhz_db"] = rejection
    for freq, rejection in supply_rejection(record).items():
        printed[f"model_psrr_{freq / 1e6:g}mhz_db"] = rejection
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second-phase figures of the receiver model from a parameter record.")
    parser.add_argument("record", help="parameter record (JSON) written by model/bench.py")
    args = parser.parse_args(argv)
    try:
        printed = figures(read_record(args.record))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
