#!/usr/bin/env python3
"""Wake-up time of the receiver from the wakeup bench's record."""

import argparse
import sys

import numpy as np

from settling import check_record, final_value, read_columns, settle_time
from wrdata import run_file

BAND_V = 0.010
DESIGN_IDD_A = 14.4e-3
IDD_RANGE = (0.6, 1.5)
CM_BELOW_VDD_V = (0.05, 0.30)
MAX_FINAL_OFFSET_V = 0.010


def release_time(t, pd, vdd):
    """First fall of pd through half the supply."""
    below = np.nonzero(pd < 0.5 * vdd)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("pd never falls from high")
    index = below[0]
    level = 0.5 * vdd
    fraction = (pd[index - 1] - level) / (pd[index - 1] - pd[index])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def wakeup(t, vdiff, vcm, idd, pd, vdd):
    """Time from the release of pd until vdiff stays within 10 mV of its final value.

    A receiver that never woke can also sit still, so the final state must look
    like normal operation: supply current near its design value, output common
    mode just under vdd and a small differential offset. When it does not, the
    receiver has not woken within the record, and the time is given as a lower
    bound: from the release to the end of the record.
    """
    t, vdiff = check_record(t, vdiff)
    for trace in (vcm, idd, pd, vdd):
        check_record(t, trace)
    supply = final_value(t, vdd)
    start = release_time(t, np.asarray(pd, dtype=float), supply)
    vdiff_final = final_value(t, vdiff)
    problem = abnormal(final_value(t, idd), supply - final_value(t, vcm), vdiff_final)
    if problem:
        print(f"wakeup: {problem}; the receiver did not wake, and t_us is the record length after release",
              file=sys.stderr)
        return float(t[-1] - start)
    return settle_time(t, vdiff, start, final=vdiff_final, abs_tol=BAND_V)


def abnormal(idd_final, cm_below_vdd, vdiff_final):
    """What, if anything, says that the final state is not normal operation."""
    low, high = IDD_RANGE
    if not low * DESIGN_IDD_A <= idd_final <= high * DESIGN_IDD_A:
        return f"final supply current {idd_final * 1e3:.3f} mA is not that of normal operation"
    if not CM_BELOW_VDD_V[0] <= cm_below_vdd <= CM_BELOW_VDD_V[1]:
        return f"final output common mode sits {cm_below_vdd:.3f} V under vdd, not that of normal operation"
    if abs(vdiff_final) > MAX_FINAL_OFFSET_V:
        return f"final differential output {vdiff_final * 1e3:.2f} mV is beyond 10 mV"
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="wakeup.txt",
                        help="wrdata file with vdiff, vcm, idd, v(pd) and v(vdd)")
    args = parser.parse_args(argv)
    path = run_file(args.file)
    try:
        t, vdiff, vcm, idd, pd, vdd = read_columns(path, 5)
        seconds = wakeup(t, vdiff, vcm, idd, pd, vdd)
    except ValueError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"t_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
