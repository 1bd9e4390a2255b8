#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import read_table, run_file

VECTORS = 8  # Re and Im of v1, i1, v2, i2


def tian(v1, i1, v2, i2):
    """Loop gain T by Tian's method, with closed loop = A / (1 + T).

    M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001.

    Probe at a cut in the loop wire. Node x is on one side of the cut and the
    other side is node y (either side can be x, whatever the signal direction):

        Vprobe x y dc 0 ac 1    positive terminal at x, so i(Vprobe) flows from x through Vprobe to y
        Iprobe 0 x dc 0 ac 0    pushes current from ground into x

    Run 1 has Vprobe ac 1 and Iprobe ac 0 and gives v1 = v(x), i1 = i(Vprobe).
    Run 2 has Vprobe ac 0 and Iprobe ac 1 and gives v2 = v(x), i2 = i(Vprobe).
    With D = 2 (i1 v2 - v1 i2) + v1 + i2 the loop gain is T = D / (1 - D).

    If the rest of the circuit is the admittance two-port I = Y V seen from x
    and y, then D = (y12 + y21) / (y11 + y12 + y21 + y22), so
    T = (y12 + y21) / (y11 + y22). For a loop cut at the input of a controlled
    source this is the return ratio of that source. Reversing Vprobe or
    Iprobe, or injecting at y instead of x, gives a wrong answer.
    """
    v1, i1, v2, i2 = (np.asarray(vector, dtype=complex) for vector in (v1, i1, v2, i2))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise ValueError("probe vectors differ in length")
    if v1.size == 0:
        raise ValueError("no probe data")
    if not all(np.all(np.isfinite(vector)) for vector in (v1, i1, v2, i2)):
        raise ValueError("probe data contains NaN or infinite values")
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1):
        raise ValueError("loop gain is infinite at some frequency")
    return d / (1 - d)


def phase_margin(freq, T, fmax=10e9):
    """Smallest phase margin in degrees over every downward unity crossing of |T| up to fmax.

    A downward crossing is |T| going from above 1 to 1 or below with rising
    frequency. It is interpolated linearly in log frequency on |T| in dB, and
    the margin there is 180 plus the phase of T unwrapped from the lowest
    frequency. Returns (margin, crossing frequencies). A loop with no downward
    crossing below fmax has no phase margin and raises ValueError.
    """
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != T.shape:
        raise ValueError("frequency and loop gain must be one-dimensional, of equal length and at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(T))):
        raise ValueError("record contains NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(T == 0):
        raise ValueError("loop gain is zero at some frequency")

    gain_db = 20 * np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    log_freq = np.log10(freq)

    # DOWNWARD CROSSINGS
    above = gain_db > 0
    crossings = []
    margins = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossing = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        if crossing > fmax:
            break
        crossings.append(float(crossing))
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))

    if not crossings:
        raise ValueError(f"|T| has no downward unity crossing below {fmax:.4g} Hz")
    return float(min(margins)), crossings


def read_probe_record(path):
    """Frequency and the four probe vectors from a wrdata file.

    Takes 16 columns (scale before each of Re v1, Im v1, Re i1, Im i1, Re v2,
    Im v2, Re i2, Im i2), 12 columns (complex v1, i1, v2, i2 written directly,
    each as scale, Re, Im) or 9 columns (one shared scale). An optional header
    line is allowed.
    """
    data = read_table(path)
    width = data.shape[1]
    if width == 16:
        scales, values = data[:, 0::2], data[:, 1::2]
    elif width == 12:
        scales, values = data[:, 0::3], np.delete(data, np.s_[0::3], axis=1)
    elif width == 9:
        scales, values = data[:, :1], data[:, 1:]
    else:
        raise ValueError(f"{path}: expected 16, 12 or 9 columns, found {width}")
    if not np.all(scales == scales[:, :1]):
        raise ValueError(f"{path}: scale columns disagree")
    vectors = [values[:, 2 * index] + 1j * values[:, 2 * index + 1] for index in range(VECTORS // 2)]
    return data[:, 0], vectors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin from a Tian loop probe.")
    parser.add_argument("files", nargs="+", metavar="file",
                        help="wrdata file with f, v1, i1, v2, i2 as real and imaginary parts; "
                             "with several, the smallest margin is printed")
    parser.add_argument("--name", required=True, help="figure name, for example pm_tia_deg")
    parser.add_argument("--fmax-ghz", type=float, default=10.0, help="highest crossing frequency taken")
    args = parser.parse_args(argv)

    if not args.name.isidentifier():
        print(f"loopgain: figure name {args.name!r} is not a plain identifier", file=sys.stderr)
        return 1
    margins = []
    for file in args.files:
        path = run_file(file)
        try:
            freq, (v1, i1, v2, i2) = read_probe_record(path)
            T = tian(v1, i1, v2, i2)
            margin, crossings = phase_margin(freq, T, fmax=args.fmax_ghz * 1e9)
        except ValueError as error:
            print(f"loopgain: {error}", file=sys.stderr)
            return 1
        top = min(args.fmax_ghz * 1e9, freq[-1])
        if np.interp(np.log10(top), np.log10(freq), np.abs(T)) > 1:
            print(f"loopgain: warning, |T| is above 1 at {top / 1e9:.4g} GHz in {file}, the top of the checked "
                  "range", file=sys.stderr)
        print(f"{file}: margin {margin:.3f} deg, crossings_ghz = "
              + ",".join(f"{crossing / 1e9:.4g}" for crossing in crossings), file=sys.stderr)
        margins.append(margin)
    print(f"{args.name} = {min(margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
