import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import eye  # noqa: E402
import prbs  # noqa: E402

UI = 800e-12
START = 9 * UI
ONE = 0.3
ZERO = -0.2
ISI = 0.1  # fraction of the previous bit's step still present at the next centre
BITS = prbs.prbs(7)


def levels(bits, previous=0):
    """Output at the bit centres: one and zero levels with first-order ISI from the previous bit."""
    target = np.where(np.asarray(bits) == 1, ONE, ZERO)
    before = np.concatenate([[ONE if previous else ZERO], target[:-1]])
    return target + ISI * (before - target)


def record(bits=BITS, latency=1.36 * UI, start=START, tail=4, polarity=1, centres=None):
    """Piecewise-linear output through the bit centres, with 1010 before the pattern and the pattern again after it."""
    lead = [1, 0] * 4
    stream = lead + list(bits) + list(bits[:tail])
    values = levels(stream, previous=1)
    if centres is not None:
        values[len(lead):len(lead) + len(bits)] = centres
    times = start + latency + (np.arange(len(stream)) - len(lead) + 0.5) * UI
    return np.concatenate([[0.0], times]), polarity * np.concatenate([[values[0]], values])


def expected_eye_pct(bits=BITS):
    bits = np.asarray(bits)
    ones, zeros = levels(bits)[bits == 1], levels(bits)[bits == 0]
    # Ones after a zero sit ISI * (ONE - ZERO) low, zeros after a one as much high.
    assert ones.min() == pytest.approx(ONE - ISI * (ONE - ZERO))
    assert zeros.max() == pytest.approx(ZERO + ISI * (ONE - ZERO))
    return 100 * (ONE - ZERO) * (1 - 2 * ISI) / (ones.mean() - zeros.mean())


# KNOWN EYES

def test_open_eye():
    errors, eye_pct, latency = eye.measure(*record(), BITS, UI, START)
    assert errors == 0
    assert eye_pct == pytest.approx(expected_eye_pct(), rel=1e-6)
    assert 85 < eye_pct < 92
    assert latency == pytest.approx(1.36 * UI, abs=1e-15)


def test_inverted_polarity_gives_errors():
    errors, eye_pct, _ = eye.measure(*record(polarity=-1), BITS, UI, START)
    assert errors > 30
    assert eye_pct < 0


def test_one_corrupted_bit():
    centres = levels(BITS)
    # Bit 3 is in the middle of the run of six zeros.
    assert BITS[:6] == [0] * 6
    centres[3] = 0.05
    errors, eye_pct, latency = eye.measure(*record(centres=centres), BITS, UI, START)
    assert errors == 1
    assert latency == pytest.approx(1.36 * UI, abs=1e-15)
    assert eye_pct < expected_eye_pct() - 10


@pytest.mark.parametrize("latency_ui", [0.0, 0.5, 2.2, 3.0])
def test_latency_is_found(latency_ui):
    errors, eye_pct, latency = eye.measure(*record(latency=latency_ui * UI), BITS, UI, START)
    assert errors == 0
    assert eye_pct == pytest.approx(expected_eye_pct(), rel=1e-6)
    assert latency == pytest.approx(latency_ui * UI, abs=1e-15)


def test_prbs5_eye():
    bits = prbs.prbs(5)
    errors, eye_pct, _ = eye.measure(*record(bits=bits), bits, UI, START)
    assert errors == 0
    assert eye_pct == pytest.approx(expected_eye_pct(bits), rel=1e-6)


def test_offset_output_gives_errors_on_zeros():
    t, v = record()
    errors, _, _ = eye.measure(t, v - ZERO + 0.01, BITS, UI, START)
    assert errors == BITS.count(0)


# REJECTED RECORDS

@pytest.mark.parametrize("t, v, bits", [
    (*record(tail=0, latency=0.0), BITS),
    (*record(), BITS[:-1] + [2]),
    ([], [], BITS),
    (*record(), [1] * 127),
    (*record(), [0] * 127),
], ids=["short", "not-binary", "empty", "all-ones", "all-zeros"])
def test_bad_input_fails(t, v, bits):
    with pytest.raises(ValueError):
        eye.measure(t, v, bits, UI, START)


def test_nan_fails():
    t, v = record()
    v[100] = np.nan
    with pytest.raises(ValueError):
        eye.measure(t, v, BITS, UI, START)


def test_backwards_time_fails():
    t, v = record()
    t[[100, 101]] = t[[101, 100]]
    with pytest.raises(ValueError):
        eye.measure(t, v, BITS, UI, START)


def test_record_starting_late_fails():
    t, v = record()
    with pytest.raises(ValueError):
        eye.measure(t[20:], v[20:], BITS, UI, START)


# COMMAND LINE

def run_cli(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "eye.py"), "prbs.txt", *args],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def write_record(path, t, v):
    path.write_text("".join(f" {time:.15e} {value:.8e}\n" for time, value in zip(t, v)))


def test_cli_measures_last_repeat(tmp_path):
    # First repeat inverted, second clean: only the second may count.
    last = (1 + 8 + 127) * UI
    t_first, v_first = record(start=START, polarity=-1, tail=0)
    t_last, v_last = record(start=last)
    keep = t_last > t_first[-1]
    t, v = np.concatenate([t_first, t_last[keep]]), np.concatenate([v_first, v_last[keep]])
    write_record(tmp_path / "prbs.txt", t, v)
    result = run_cli(tmp_path, "--order", "7", "--ui-ps", "800", "--lead-bits", "8", "--repeat", "2")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"errors", "eye_pct"}
    assert int(figures["errors"]) == 0
    assert float(figures["eye_pct"]) == pytest.approx(expected_eye_pct(), abs=1e-3)

    result = run_cli(tmp_path, "--order", "7", "--ui-ps", "800", "--lead-bits", "8", "--repeat", "1")
    assert result.returncode == 0, result.stderr
    assert int(dict(line.split(" = ") for line in result.stdout.splitlines())["errors"]) > 30


def test_cli_reads_header_line(tmp_path):
    t, v = record()
    write_record(tmp_path / "prbs.txt", t, v)
    text = (tmp_path / "prbs.txt").read_text()
    (tmp_path / "prbs.txt").write_text(" time v(diff)\n" + text)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "errors = 0"


@pytest.mark.parametrize("content", [
    None,
    "",
    "0 0.1\n1e-9 0.2 0.3\n",
    "0 0.1\n1e-9 x\n",
    "0 0.1\n1e-9 nan\n",
    "0 0.1\n1e-9 0.2\n",
], ids=["missing", "empty", "ragged", "text", "nan", "short"])
def test_cli_rejects_bad_file(tmp_path, content):
    if content is not None:
        (tmp_path / "prbs.txt").write_text(content)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_cli_rejects_truncated_simulation(tmp_path):
    t, v = record()
    keep = t < START + 100 * UI
    write_record(tmp_path / "prbs.txt", t[keep], v[keep])
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
