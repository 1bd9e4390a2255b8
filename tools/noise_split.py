#!/usr/bin/env python3
"""Input-referred noise of the receiver, split by source."""

import argparse
import math
import re
import sys

from wrdata import run_file

# GROUPS, first match wins
GROUPS = [
    ("rf_main", r"\.xtia\.xmain_rf\."),
    ("rf_replica", r"\.xtia\.xrep_rf\."),
    ("loads", r"\.xtia\.x(main|rep)_load\."),
    ("amp_main", r"\.xtia\.xmain_"),
    ("amp_replica", r"\.xtia\.xrep_"),
    ("tia_bias", r"\.xtia\.x(cas|clamp)_"),
    # the extracted pair numbers its devices (x0, x1, ...), so they are one group
    ("tia_pair", r"\.xtia\."),
    ("sinks", r"\.xloop\.x(ms|rs|rser|mped|rpeds|rped)\."),
    ("offset_loop", r"\.xloop\."),
    ("coils", r"\.xline\."),
    ("driver", r"\.xdriver\."),
    ("pd_supply", r"\.xsupply\."),
    ("bias", r"\.xbias\."),
    ("bench", r"^onoise_total_r[a-z0-9_]*$"),
]
# device-level totals only: a MOS ends in its model name, a resistor in rbody, rhead or its own name
DEVICE = re.compile(r"^onoise_total(\.m\..*\.msky130_fd_pr__[a-z0-9_]+|_r\.\S+\.(rbody|rhead|rloss)|_r[a-z0-9_]+)$")
PAIR_GROUPS = ("rf_main", "rf_replica", "loads", "amp_main", "amp_replica", "tia_bias")
TOTAL = "onoise_total"
REFERENCE = "zt_ref"


def parse(text):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ValueError(f"line {number}: not 'name = value': {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"line {number}: not a number: {value.strip()!r}") from None
    return values


def split(values):
    """Input-referred rms noise in nA of each group that holds a device, and in total.

    Returns the figures and a note for every group without a device, which gets no figure.
    """
    for key in (TOTAL, REFERENCE):
        if key not in values:
            raise ValueError(f"no {key} in the record")
    reference = values[REFERENCE]
    if not reference > 0:
        raise ValueError("transimpedance must be positive")
    names = [name for name, _ in GROUPS] + ["other"]
    squares = dict.fromkeys(names, 0.0)
    devices = dict.fromkeys(names, 0)
    for name, value in values.items():
        if not DEVICE.match(name):
            continue
        group = next((label for label, pattern in GROUPS if re.search(pattern, name)), "other")
        squares[group] += value ** 2
        devices[group] += 1
    if not any(devices.values()):
        raise ValueError("the record holds no device noise")
    total_nA = values[TOTAL] / reference * 1e9
    listed = math.sqrt(sum(squares.values())) / reference * 1e9
    # the groups must account for the total, else a source was missed or counted twice
    if not math.isclose(listed, total_nA, rel_tol=0.02):
        raise ValueError(f"sources sum to {listed:.2f} nA against a total of {total_nA:.2f} nA")
    figures = {f"in_{name}_na": math.sqrt(squares[name]) / reference * 1e9 for name in names if devices[name]}
    figures["in_sum_na"] = listed
    notes = [f"noise split: no device in group {name} ({why_empty(name, devices)})" for name in names
             if not devices[name]]
    return figures, notes


def why_empty(group, devices):
    if group in PAIR_GROUPS and devices["tia_pair"]:
        return "the extracted pair numbers its devices"
    if group == "tia_pair":
        return "every device of the pair has a named group"
    if group == "other":
        return "every device falls in a named group"
    return "no device name matches it"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="noise_sources.txt")
    args = parser.parse_args(argv)
    path = run_file(args.file)
    try:
        figures, notes = split(parse(path.read_text()))
    except (OSError, ValueError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
