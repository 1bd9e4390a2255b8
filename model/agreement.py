"""The model's figures set against the transistors' curves and printed figures."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from wrdata import read_table  # noqa: E402

CURVE_BAND_HZ = (1e6, 1.5e9)


def read_curve(path):
    """|Zt| against frequency as wrdata writes it: frequency rising, magnitude positive."""
    data = read_table(path)
    if data.shape[1] != 2 or len(data) < 10:
        raise ValueError(f"{path}: expected two columns of frequency and magnitude")
    freq, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(value <= 0):
        raise ValueError(f"{path}: frequency must rise and the magnitude be positive and finite")
    return freq, value


def largest_difference_db(freq, model, reference, band=CURVE_BAND_HZ):
    """The model's largest departure from the reference on the band, in dB with its sign, and where."""
    freq = np.asarray(freq, dtype=float)
    chosen = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(chosen) < 5:
        raise ValueError(f"fewer than 5 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    model, reference = np.abs(np.asarray(model)[chosen]), np.abs(np.asarray(reference)[chosen])
    if np.any(model <= 0) or np.any(reference <= 0) or not np.all(np.isfinite(model / reference)):
        raise ValueError("a curve is zero or not finite on the band")
    difference = 20 * np.log10(model / reference)
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), float(freq[chosen][worst])


def error_pct(model, reference):
    """|model - reference| as a share of a positive reference."""
    if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0:
        raise ValueError(f"cannot compare {model!r} with the reference {reference!r}")
    return abs(model - reference) / reference * 100


def echoed(log, name):
    """The value of a 'name = number' line in an ngspice log; a missing or second line fails."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {found[0]}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite: {found[0]}")
    return value
