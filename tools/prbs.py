#!/usr/bin/env python3
import argparse
import sys

TAPS = {7: (7, 6), 5: (5, 3)}


def prbs(order):
    """One period of PRBS7 (x^7 + x^6 + 1, 127 bits) or PRBS5 (x^5 + x^3 + 1, 31 bits).

    Fibonacci LFSR with its register seeded with all ones. At every step the
    new bit is the XOR of the two tapped stages (7 and 6, or 5 and 3), it is
    shifted in at stage 1 and it is the output bit, so b[n] = b[n-7] ^ b[n-6]
    for PRBS7 with b[-1] to b[-7] all ones. PRBS7 then starts 0000001000001100
    and PRBS5 starts 0001101110.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} is not supported; use 5 or 7")
    first, second = TAPS[order]
    register = [1] * order
    bits = []
    for _ in range(2**order - 1):
        bit = register[first - 1] ^ register[second - 1]
        register = [bit] + register[:-1]
        bits.append(bit)
    return bits


def preamble(lead):
    return [1 - index % 2 for index in range(lead)]


def pattern_start(repeat_index, length, ui=800e-12, lead=8):
    """Time at which bit 0 of the given repeat crosses mid-level in the waveform of pwl_points."""
    return (1 + lead + repeat_index * length) * ui


def checked_bits(bits, ui, edge):
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must be positive and shorter than the UI {ui}")
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return bits


def edges(levels, ui, edge):
    """Corners of a linear ramp of length edge centred on each boundary where the level changes."""
    points = []
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = index * ui
            points.append((boundary - edge / 2, levels[index - 1]))
            points.append((boundary + edge / 2, levels[index]))
    return points


def pwl_points(bits, ui=800e-12, edge=100e-12, low=0.0, high=20e-6, lead=8):
    """Corners of the photocurrent waveform as (time, value) pairs.

    The waveform holds (low + high) / 2 for the first UI, then carries lead
    bits of 1010 preamble and the bits. Every change of level is a linear ramp
    of length edge centred on the bit boundary, so each bit crosses mid-level
    exactly at its start.
    """
    if lead < 0:
        raise ValueError("lead must not be negative")
    bits = checked_bits(bits, ui, edge)

    levels = [(low + high) / 2] + [high if bit else low for bit in preamble(lead) + bits]
    points = [(0.0, levels[0])] + edges(levels, ui, edge)
    points.append((len(levels) * ui, levels[-1]))
    return points


def period_points(bits, ui=800e-12, edge=100e-12, low=0.0, high=20e-6):
    """Corners of one period of the waveform, for a PWL that repeats from t = 0.

    Bit k crosses mid-level at k * ui as in pwl_points, but there is no mean
    level or preamble. When the last bit differs from the first, their edge is
    split across the seam, so the period starts and ends at mid-level and a
    source that repeats it from t = 0 has neither a step nor a missing edge.
    """
    bits = checked_bits(bits, ui, edge)

    levels = [high if bit else low for bit in bits]
    seam = levels[0] if levels[0] == levels[-1] else (low + high) / 2
    points = [(0.0, seam)]
    if levels[0] != levels[-1]:
        points.append((edge / 2, levels[0]))
    points += edges(levels, ui, edge)
    if levels[0] != levels[-1]:
        points.append((len(levels) * ui - edge / 2, levels[-1]))
    points.append((len(levels) * ui, seam))
    return points


def pwl_lines(points, pairs_per_line=8):
    fields = [f"{time:.12g} {value:.12g}" for time, value in points]
    return ["+ " + " ".join(fields[index:index + pairs_per_line])
            for index in range(0, len(fields), pairs_per_line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS patterns and photocurrent PWL sources.")
    commands = parser.add_subparsers(dest="command", required=True)
    pwl = commands.add_parser("pwl", help="print a PWL argument list as continuation lines")
    pwl.add_argument("--order", type=int, default=7)
    pwl.add_argument("--repeat", type=int, default=1)
    pwl.add_argument("--ui-ps", type=float, default=800.0)
    pwl.add_argument("--edge-ps", type=float, default=100.0)
    pwl.add_argument("--low-ua", type=float, default=0.0)
    pwl.add_argument("--high-ua", type=float, default=20.0)
    pwl.add_argument("--lead-bits", type=int, default=8)
    period = commands.add_parser("period", help="print one period of a PWL that repeats from t = 0 (r=0)")
    period.add_argument("--order", type=int, default=7)
    period.add_argument("--ui-ps", type=float, default=800.0)
    period.add_argument("--edge-ps", type=float, default=100.0)
    period.add_argument("--low-ua", type=float, default=0.0)
    period.add_argument("--high-ua", type=float, default=20.0)
    args = parser.parse_args(argv)

    try:
        shape = dict(ui=args.ui_ps * 1e-12, edge=args.edge_ps * 1e-12, low=args.low_ua * 1e-6, high=args.high_ua * 1e-6)
        if args.command == "period":
            points = period_points(prbs(args.order), **shape)
        else:
            if args.repeat < 1:
                raise ValueError("repeat must be at least 1")
            points = pwl_points(prbs(args.order) * args.repeat, lead=args.lead_bits, **shape)
    except ValueError as error:
        print(f"prbs: {error}", file=sys.stderr)
        return 1
    print("\n".join(pwl_lines(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
