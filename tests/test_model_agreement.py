import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402

FREQ = np.logspace(3, 10, 281)
FLAT = np.full_like(FREQ, 2900.0)


def write_curve(path, freq, value, header=True):
    lines = ["frequency zt"] if header else []
    lines += [f" {f:.8e}  {v:.8e} " for f, v in zip(freq, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


# CURVE FILE
def test_curve_reads_back(tmp_path):
    freq, value = agreement.read_curve(write_curve(tmp_path / "zt.txt", FREQ, FLAT))
    assert freq[0] == 1e3 and freq[-1] == pytest.approx(1e10, rel=1e-8, abs=0)
    assert np.all(value == 2900.0)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        agreement.read_curve(tmp_path / "zt.txt")


def test_garbled_curve_fails(tmp_path):
    path = write_curve(tmp_path / "zt.txt", FREQ, FLAT)
    lines = path.read_text().splitlines()
    lines[100] = " 1.0e6  nan?"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="not a row of numbers"):
        agreement.read_curve(path)


@pytest.mark.parametrize("freq, value", [
    (FREQ[::-1], FLAT),
    (FREQ, -FLAT),
    (FREQ, np.where(FREQ > 1e8, np.nan, FLAT)),
])
def test_falling_frequency_or_bad_magnitude_fails(tmp_path, freq, value):
    with pytest.raises(ValueError, match="frequency must rise"):
        agreement.read_curve(write_curve(tmp_path / "zt.txt", freq, value))


def test_one_column_fails(tmp_path):
    path = tmp_path / "zt.txt"
    path.write_text("\n".join(f"{f:.6e}" for f in FREQ))
    with pytest.raises(ValueError, match="two columns"):
        agreement.read_curve(path)


# LARGEST DIFFERENCE
def test_twice_the_reference_is_six_db():
    worst, where = agreement.largest_difference_db(FREQ, 2 * FLAT, FLAT)
    assert worst == pytest.approx(20 * math.log10(2), rel=1e-9, abs=0)
    assert 1e6 <= where <= 1.5e9


def test_swapped_order_swaps_the_sign():
    worst, _ = agreement.largest_difference_db(FREQ, FLAT, 2 * FLAT)
    assert worst == pytest.approx(-20 * math.log10(2), rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second, expected", [(0.5, -0.8, -0.8), (-0.8, 0.5, -0.8), (0.8, -0.5, 0.8),
                                                     (-0.5, 0.8, 0.8)])
def test_the_larger_departure_wins_whatever_its_place(first, second, expected):
    model = FLAT.copy()
    low, high = np.argmin(np.abs(FREQ - 3e6)), np.argmin(np.abs(FREQ - 1e9))
    model[low] *= 10 ** (first / 20)
    model[high] *= 10 ** (second / 20)
    worst, where = agreement.largest_difference_db(FREQ, model, FLAT)
    assert worst == pytest.approx(expected, rel=1e-9, abs=0)
    assert where == FREQ[low if abs(first) > abs(second) else high]


def test_departures_outside_the_band_are_not_counted():
    model = FLAT * np.where((FREQ < 1e6) | (FREQ > 1.5e9), 10.0, 1.0)
    model[np.argmin(np.abs(FREQ - 1.2e9))] *= 10 ** (0.3 / 20)
    worst, where = agreement.largest_difference_db(FREQ, model, FLAT)
    assert worst == pytest.approx(0.3, rel=1e-9, abs=0)
    assert where == pytest.approx(1.2e9, rel=0.05, abs=0)


def test_complex_curves_compare_by_magnitude():
    worst, _ = agreement.largest_difference_db(FREQ, -2j * FLAT, FLAT)
    assert worst == pytest.approx(20 * math.log10(2), rel=1e-9, abs=0)


def test_narrow_band_fails():
    with pytest.raises(ValueError, match="fewer than 5 points"):
        agreement.largest_difference_db(FREQ, FLAT, FLAT, band=(1e6, 1.1e6))


def test_a_zero_on_the_band_fails():
    model = FLAT.copy()
    model[np.argmin(np.abs(FREQ - 1e8))] = 0.0
    with pytest.raises(ValueError, match="zero or not finite"):
        agreement.largest_difference_db(FREQ, model, FLAT)


# RELATIVE ERROR
def test_error_of_a_tenth_and_of_a_factor_of_two():
    assert agreement.error_pct(110.0, 100.0) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert agreement.error_pct(90.0, 100.0) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert agreement.error_pct(200.0, 100.0) == pytest.approx(100.0, rel=1e-12, abs=0)


def test_error_is_a_share_of_the_reference_not_of_the_model():
    assert agreement.error_pct(100.0, 200.0) == pytest.approx(50.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (1.0, -3.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_error_without_a_positive_finite_reference_fails(model, reference):
    with pytest.raises(ValueError, match="cannot compare"):
        agreement.error_pct(model, reference)


# ECHOED FIGURES
def test_echoed_figure_is_read():
    log = "Circuit: noise\nzt_ohm = 2900\nin_rms_na = 1.706e+02\nNo. of Data Rows : 1\n"
    assert agreement.echoed(log, "in_rms_na") == pytest.approx(170.6, rel=1e-12, abs=0)


@pytest.mark.parametrize("log, message", [
    ("in_rms_na_total = 3\n", "0 times"),
    ("in_rms_na = 1\nin_rms_na = 2\n", "2 times"),
    ("in_rms_na = 1.2.3\n", "not a number"),
    ("in_rms_na = nan\n", "not finite"),
])
def test_missing_repeated_or_garbled_echo_fails(log, message):
    with pytest.raises(ValueError, match=message):
        agreement.echoed(log, "in_rms_na")
