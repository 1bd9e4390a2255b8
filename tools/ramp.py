#!/usr/bin/env python3
"""Range flag's mode changes and the output's disturbance at each, from the ramp_data bench's record.

A mode change is a crossing of vdd/2 by the flag (high). The disturbance of a change is the
time from that crossing until the running mean of outp - outn over one pattern period (127
bits of PRBS7, so the data average out) is back, for good, within 10 mV of undisturbed
behaviour: the level held in the old mode over the period just before the change, or the
level the new mode settles to. The settled level is the running mean's average over the last
0.25 us of a window that ends 2 us after the change, or half a period before the next change
or the end of the record if either comes sooner. The window must be at least 1 us long, and
the running mean must stay within 10 mV of the settled level over that last 0.25 us.

Prints mode_changes, and for exactly one set followed by one clear also disturb_set_us,
disturb_clear_us and the light at each change (set_ua, clear_ua). With any other count it
prints the count alone, since there is no pair of changes to measure.
"""

import argparse
import sys

import numpy as np

from settling import check_record, read_columns
from wrdata import run_file

BAND_V = 0.010
WINDOW = 2.0e-6
MIN_WINDOW = 1.0e-6
SETTLED_SPAN = 0.25e-6
STEPS_PER_UI = 8


def flag_changes(t, high, vdd):
    """Times of the flag's crossings of half the supply, and +1 for a set or -1 for a clear."""
    t, high = check_record(t, high)
    t, vdd = check_record(t, vdd)
    if np.any(vdd <= 0):
        raise ValueError("supply record is not positive")
    level = 0.5 * vdd
    state = high > level
    edges = np.nonzero(state[1:] != state[:-1])[0]
    times = []
    for index in edges:
        before = high[index] - level[index]
        after = high[index + 1] - level[index + 1]
        fraction = before / (before - after)
        times.append(t[index] + fraction * (t[index + 1] - t[index]))
    signs = np.where(state[edges + 1], 1, -1)
    return np.array(times), signs


def running_mean(t, v, period, step):
    """Centred mean of v over one period, on a uniform grid of the given step.

    The period must hold a whole number of steps, so that a pattern of that period
    averages to the same value wherever the window starts.
    """
    t, v = check_record(t, v)
    per_period = int(round(period / step))
    if per_period < 1 or abs(per_period * step - period) > 1e-9 * period:
        raise ValueError(f"period {period} s is not a whole number of {step} s steps")
    grid = t[0] + step * np.arange(int(np.floor((t[-1] - t[0]) / step)) + 1)
    if grid.size <= per_period:
        raise ValueError("record is shorter than one pattern period")
    sums = np.concatenate(([0.0], np.cumsum(np.interp(grid, t, v))))
    mean = (sums[per_period:] - sums[:-per_period]) / per_period
    centres = grid[:mean.size] + 0.5 * (per_period - 1) * step
    return centres, mean


def disturbance(centres, mean, change, window_end, period):
    """Time from the change until the running mean stays within the band of undisturbed behaviour."""
    end = min(change + WINDOW, window_end)
    if end - change < MIN_WINDOW:
        raise ValueError(f"only {(end - change) * 1e6:.2f} us after the change at {change * 1e6:.3f} us "
                         f"to settle, at least {MIN_WINDOW * 1e6:.1f} us needed")
    if change - 0.5 * period < centres[0]:
        raise ValueError(f"no full period before the change at {change * 1e6:.3f} us")

    before = np.interp(change - 0.5 * period, centres, mean)
    late = (centres > end - SETTLED_SPAN) & (centres <= end)
    settled = mean[late].mean()
    if np.any(np.abs(mean[late] - settled) > BAND_V):
        raise ValueError(f"output has not settled {(end - change) * 1e6:.2f} us after the change "
                         f"at {change * 1e6:.3f} us")

    # Each mode tracks the ramp with its own lag, so the output may move from the old level to the
    # new one and still be undisturbed; only what lies beyond 10 mV of both counts.
    inside = (centres >= change) & (centres <= end)
    times = centres[inside]
    departed = (np.abs(mean[inside] - before) > BAND_V) & (np.abs(mean[inside] - settled) > BAND_V)
    if not departed.any():
        return 0.0
    return float(times[np.nonzero(departed)[0][-1]] - change)


def measure(t, vdiff, high, vdd, light, ui, bits):
    """Count of mode changes and, for one set then one clear, the disturbances and light at each."""
    t, vdiff = check_record(t, vdiff)
    t, light = check_record(t, light)
    if not (ui > 0 and bits >= 1):
        raise ValueError("ui must be positive and the period at least one bit")
    times, signs = flag_changes(t, high, vdd)
    figures = {"mode_changes": len(times)}
    if len(times) != 2:
        return figures
    if list(signs) != [1, -1]:
        raise ValueError("the flag cleared before it set")

    period = bits * ui
    centres, mean = running_mean(t, vdiff, period, ui / STEPS_PER_UI)
    record_end = centres[-1]
    set_time, clear_time = times
    figures["disturb_set_us"] = disturbance(centres, mean, set_time, clear_time - 0.5 * period, period) * 1e6
    figures["disturb_clear_us"] = disturbance(centres, mean, clear_time, record_end, period) * 1e6
    figures["set_ua"] = float(np.interp(set_time, t, light))
    figures["clear_ua"] = float(np.interp(clear_time, t, light))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", nargs="?", default="ramp_data.txt",
                        help="wrdata file with vdiff, v(high), v(vdd) and the average light in uA")
    parser.add_argument("--ui-ps", type=float, default=800.0)
    parser.add_argument("--period-bits", type=int, default=127, help="pattern period, 127 for PRBS7")
    args = parser.parse_args(argv)
    try:
        t, vdiff, high, vdd, light = read_columns(run_file(args.file), 4)
        figures = measure(t, vdiff, high, vdd, light, args.ui_ps * 1e-12, args.period_bits)
    except ValueError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    print(f"mode_changes = {figures['mode_changes']}")
    if "disturb_set_us" not in figures:
        print(f"ramp: {figures['mode_changes']} mode changes, so no set and clear to measure", file=sys.stderr)
        return 0
    print(f"disturb_set_us = {figures['disturb_set_us']:.4f}")
    print(f"disturb_clear_us = {figures['disturb_clear_us']:.4f}")
    print(f"set_ua = {figures['set_ua']:.2f}")
    print(f"clear_ua = {figures['clear_ua']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
