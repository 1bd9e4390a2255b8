#!/usr/bin/env python3
"""Range flag's changes, over a whole record or while the light is held past a threshold.

A change is a crossing of half the supply by the flag (high), as in tools/ramp.py.

count: reads vdiff, v(high), the light and v(vdd) (the slow ramp deck) and prints mode_changes.

hold: reads vdiff, v(high), v(vdd), v(seen) and the light in uA (the hold bench). The hold starts
where the bench's own latch (seen) passes half its 1 V swing, which it does within a few ns of the
flag's first change on the drift; that change must lie within 50 ns of it. Prints hold_changes, the
changes after that one within the hold's first HOLD us, late_changes, those after its first SETTLE
us, and the light in the last sample before the latch rose (threshold_ua), where the bench steps it, and
at the hold's end (hold_ua).
"""

import argparse
import sys

import numpy as np

from ramp import flag_changes
from settling import check_record, first_crossing, read_columns
from wrdata import run_file

SEEN_LEVEL = 0.5
TRIGGER_S = 50e-9


def count_changes(t, high, vdd):
    times, _ = flag_changes(t, high, vdd)
    return len(times)


def held(t, high, vdd, seen, light, hold, settle):
    """Changes of the flag while the light is held, and the light at the hold's start and end."""
    t, seen = check_record(t, seen)
    t, light = check_record(t, light)
    if not 0 < settle < hold:
        raise ValueError("the settling time must be positive and shorter than the hold")
    if seen[0] >= SEEN_LEVEL:
        raise ValueError("the bench's latch is set at the start of the record")
    try:
        start = first_crossing(t, seen, SEEN_LEVEL)
    except ValueError:
        raise ValueError("the flag never changed on the drift, so the light was never held") from None
    end = start + hold
    if t[-1] < end:
        raise ValueError(f"the record ends {(t[-1] - start) * 1e6:.2f} us into the hold, "
                         f"{hold * 1e6:.1f} us needed")

    # The latch and the flag may cross within one time step, in either order once interpolated
    times, _ = flag_changes(t, high, vdd)
    near = times[times >= start - TRIGGER_S]
    if near.size == 0 or near[0] > start + TRIGGER_S:
        raise ValueError(f"no change of the flag within {TRIGGER_S * 1e9:.0f} ns of the hold's start "
                         f"at {start * 1e6:.3f} us")
    trigger = near[0]
    inside = times[(times > trigger) & (times <= end)]
    return {
        "hold_changes": int(inside.size),
        "late_changes": int(np.count_nonzero(inside > start + settle)),
        "threshold_ua": float(light[np.argmax(seen >= SEEN_LEVEL) - 1]),
        "hold_ua": float(np.interp(end, t, light)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("count", help="every change in the record")
    count.add_argument("file", help="wrdata file with vdiff, v(high), the light and v(vdd)")
    hold = commands.add_parser("hold", help="changes while the light is held")
    hold.add_argument("file", help="wrdata file with vdiff, v(high), v(vdd), v(seen) and the light in uA")
    hold.add_argument("--hold-us", type=float, default=40.0)
    hold.add_argument("--settle-us", type=float, default=20.0)
    args = parser.parse_args(argv)

    try:
        if args.command == "count":
            t, _, high, _, vdd = read_columns(run_file(args.file), 4)
            figures = {"mode_changes": count_changes(t, high, vdd)}
        else:
            t, _, high, vdd, seen, light = read_columns(run_file(args.file), 5)
            figures = held(t, high, vdd, seen, light, args.hold_us * 1e-6, args.settle_us * 1e-6)
    except ValueError as error:
        print(f"flag: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
