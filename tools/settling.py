#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from wrdata import read_table, run_file

FINAL_WINDOW = 2e-6
FINAL_FRACTION = 0.05
SUPPLY_FRACTION = 0.95
STARTUP_REL_TOL = 0.02


def check_record(t, y):
    if t is None or y is None:
        raise ValueError("missing record")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1 or t.size == 0 or t.size != y.size:
        raise ValueError("time and value must be one-dimensional, non-empty and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record contains NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, y


def final_window(t):
    duration = t[-1] - t[0]
    if duration > FINAL_WINDOW:
        return FINAL_WINDOW
    return FINAL_FRACTION * duration


def final_value(t, y):
    """Time-weighted mean of y over the last 2 us, or over the last 5 % of a shorter record."""
    t, y = check_record(t, y)
    inside = t >= t[-1] - final_window(t)
    t_end, y_end = t[inside], y[inside]
    if t_end[-1] <= t_end[0]:
        return float(np.mean(y_end))
    area = np.sum(0.5 * (y_end[1:] + y_end[:-1]) * np.diff(t_end))
    return float(area / (t_end[-1] - t_end[0]))


def settle_time(t, y, start, final=None, abs_tol=None, rel_tol=None):
    """Time after start from which y stays within the band about final.

    The band is the larger of abs_tol and rel_tol * |final|. The record must
    hold y inside the band over its final window (2 us, or 5 % of a shorter
    record), otherwise it is taken as never settling and ValueError is raised.
    """
    t, y = check_record(t, y)
    if start is None or not math.isfinite(start) or start < t[0] or start > t[-1]:
        raise ValueError(f"start {start} lies outside the record {t[0]} to {t[-1]}")
    if final is None:
        final = final_value(t, y)
    if abs_tol is None and rel_tol is None:
        raise ValueError("give abs_tol or rel_tol")
    band = max(abs_tol or 0.0, (rel_tol or 0.0) * abs(final))
    if not band > 0:
        raise ValueError("settling band must be positive")

    outside = np.abs(y - final) > band
    if np.any(outside[t >= t[-1] - final_window(t)]):
        raise ValueError("record does not settle before its end")

    excursions = np.nonzero(outside)[0]
    if excursions.size == 0:
        return 0.0

    # The last outside sample is always followed by an inside one, because the final window is inside.
    last = excursions[-1]
    edge = final + math.copysign(band, y[last] - final)
    fraction = (y[last] - edge) / (y[last] - y[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return max(0.0, float(crossing - start))


def read_columns(path, count):
    """Numeric columns of a wrdata file, with or without its header line and shared scale."""
    data = read_table(path)
    width = data.shape[1]
    if width == count + 1:
        return [data[:, 0]] + [data[:, column] for column in range(1, width)]
    if width == 2 * count:
        # wrdata without wr_singlescale repeats the scale before every vector
        scales = data[:, 0::2]
        if not np.all(scales == scales[:, :1]):
            raise ValueError(f"{path}: scale columns disagree")
        return [data[:, 0]] + [data[:, column] for column in range(1, width, 2)]
    raise ValueError(f"{path}: expected {count} vectors, found {width} columns")


def first_crossing(t, y, level):
    above = np.nonzero(y >= level)[0]
    if above.size == 0:
        raise ValueError(f"never reaches {level:.4g}")
    index = above[0]
    if index == 0:
        return float(t[0])
    fraction = (level - y[index - 1]) / (y[index] - y[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def startup(path, design_ua, design_tol_pct):
    """Start-up time in us and the start-up branch current in uA at the end.

    A core that never reaches its design current has not started within the
    record, so the time is given as a lower bound: from vdd reaching 95 % to
    the end of the record.
    """
    t, vdd, core, kick = read_columns(path, 3)
    t, vdd = check_record(t, vdd)
    core = np.abs(check_record(t, core)[1])
    kick = np.abs(check_record(t, kick)[1])

    core_final = final_value(t, core)
    kick_ua = final_value(t, kick) * 1e6
    core_ua = core_final * 1e6
    supply_up = first_crossing(t, vdd, SUPPLY_FRACTION * final_value(t, vdd))
    if abs(core_ua - design_ua) > design_tol_pct / 100 * design_ua:
        print(f"settling: core current {core_ua:.3f} uA is not within {design_tol_pct:g} % of {design_ua:g} uA; "
              "the bias did not start, and t_us is the record length after the supply ramp", file=sys.stderr)
        return (t[-1] - supply_up) * 1e6, kick_ua
    delay = settle_time(t, core, supply_up, final=core_final, rel_tol=STARTUP_REL_TOL)
    return delay * 1e6, kick_ua


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling figures from ngspice wrdata records.")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("startup", help="bias start-up after a supply ramp")
    bench.add_argument("file", help="wrdata file with time, v(vdd), core and start-up currents")
    bench.add_argument("--design-ua", type=float, required=True, help="design core current in uA")
    bench.add_argument("--design-tol-pct", type=float, default=25.0,
                       help="allowed distance of the final core current from the design value")
    args = parser.parse_args(argv)

    path = run_file(args.file)
    try:
        t_us, istart_ua = startup(path, args.design_ua, args.design_tol_pct)
    except ValueError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"t_us = {t_us:.4f}")
    print(f"istart_ua = {istart_ua:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
