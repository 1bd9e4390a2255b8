#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import read_table, run_file

import prbs

LATENCY_STEPS_PER_UI = 50
MAX_LATENCY_UI = 3
COVER_TOLERANCE_UI = 1e-3


def measure(t, v, bits, ui, start):
    """Bit errors and vertical eye opening of a differential output record.

    Bit k is sampled at start + latency + (k + 0.5) * ui with a 0 V threshold,
    a one being positive. The latency is swept from 0 to 3 UI in steps of
    ui / 50 and the one with the widest opening min(ones) - max(zeros) is kept
    (the earliest on a tie). Returns (errors, eye_pct, latency), with eye_pct
    the opening in percent of mean(ones) - mean(zeros), negative when closed.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if t.ndim != 1 or v.ndim != 1 or t.size < 2 or t.size != v.size:
        raise ValueError("time and value must be one-dimensional, of equal length and at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record contains NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if bits.ndim != 1 or bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("pattern needs both ones and zeros")
    if not (ui > 0 and np.isfinite(start)):
        raise ValueError("ui must be positive and start finite")
    end = start + (bits.size + MAX_LATENCY_UI) * ui
    if t[0] > start or t[-1] < end - COVER_TOLERANCE_UI * ui:
        raise ValueError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")

    # SWEEP LATENCY
    latencies = np.arange(MAX_LATENCY_UI * LATENCY_STEPS_PER_UI + 1) * ui / LATENCY_STEPS_PER_UI
    centres = start + (np.arange(bits.size) + 0.5) * ui
    samples = np.array([np.interp(centres + latency, t, v) for latency in latencies])
    openings = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(openings))

    # FIGURES AT THE BEST LATENCY
    chosen = samples[best]
    errors = int(np.count_nonzero((chosen > 0) != ones))
    swing = chosen[ones].mean() - chosen[~ones].mean()
    if swing == 0:
        raise ValueError("ones and zeros have the same mean level")
    # Take the swing as a magnitude so that an inverted output reads as a closed eye.
    eye_pct = 100 * openings[best] / abs(swing)
    return errors, float(eye_pct), float(latencies[best])


def read_record(path):
    """Time and value from a wrdata file of one vector, with an optional header line."""
    data = read_table(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected rows of time and value")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bit errors and eye opening of a PRBS transient.")
    parser.add_argument("file", help="wrdata file with time and v(outp)-v(outn)")
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--ui-ps", type=float, default=800.0)
    parser.add_argument("--lead-bits", type=int, default=8)
    parser.add_argument("--repeat", type=int, default=1)
    args = parser.parse_args(argv)

    path = run_file(args.file)
    try:
        if args.repeat < 1 or args.lead_bits < 0:
            raise ValueError("repeat must be at least 1 and lead bits not negative")
        bits = prbs.prbs(args.order)
        ui = args.ui_ps * 1e-12
        start = prbs.pattern_start(args.repeat - 1, len(bits), ui=ui, lead=args.lead_bits)
        t, v = read_record(path)
        errors, eye_pct, latency = measure(t, v, bits, ui, start)
    except ValueError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"latency_ps = {latency * 1e12:.1f}", file=sys.stderr)
    print(f"errors = {errors}")
    print(f"eye_pct = {eye_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
