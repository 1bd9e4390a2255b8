#!/usr/bin/env python3
"""Recovery time and mode changes of the receiver from the burst bench's record."""

import argparse
import sys

import numpy as np

from settling import check_record, final_value, read_columns, settle_time
from wrdata import run_file

BAND_V = 0.010


def mode_changes(t, high, vdd):
    """Number of times the range flag crosses half the supply, both ways counted."""
    t, high = check_record(t, high)
    t, vdd = check_record(t, vdd)
    if np.any(vdd <= 0):
        raise ValueError("supply record is not positive")
    state = high > 0.5 * vdd
    return int(np.count_nonzero(state[1:] != state[:-1]))


def recovery(t, vdiff, drop):
    """Time from the drop until vdiff stays within 10 mV of its final value."""
    t, vdiff = check_record(t, vdiff)
    if not t[0] < drop < t[-1]:
        raise ValueError(f"drop at {drop} s lies outside the record {t[0]} to {t[-1]} s")
    return settle_time(t, vdiff, drop, final=final_value(t, vdiff), abs_tol=BAND_V)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="burst.txt",
                        help="wrdata file with vdiff, v(high) and v(vdd)")
    parser.add_argument("--drop-us", type=float, required=True,
                        help="time at which the photocurrent falls back to its low level")
    args = parser.parse_args(argv)
    try:
        t, vdiff, high, vdd = read_columns(run_file(args.file), 3)
        seconds = recovery(t, vdiff, args.drop_us * 1e-6)
        changes = mode_changes(t, high, vdd)
    except ValueError as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    print(f"recovery_us = {seconds * 1e6:.4f}")
    print(f"mode_changes = {changes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
