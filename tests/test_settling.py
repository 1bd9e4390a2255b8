import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import settling  # noqa: E402

TAU = 1e-6
T = np.linspace(0, 20e-6, 20001)


def triangle(t, center, half_width, height):
    return height * np.clip(1 - np.abs(t - center) / half_width, 0, None)


# EXPONENTIAL SETTLING

def test_exponential_matches_tau_ln_tol():
    y = 1 - np.exp(-T / TAU)
    assert settling.settle_time(T, y, 0.0, rel_tol=0.02) == pytest.approx(TAU * math.log(50), rel=0.02)


@pytest.mark.parametrize("direction", [1, -1])
def test_from_below_and_above(direction):
    y = 1 - direction * 0.5 * np.exp(-T / TAU)
    assert settling.settle_time(T, y, 0.0, rel_tol=0.02) == pytest.approx(TAU * math.log(25), rel=0.02)


def test_absolute_band_about_zero():
    y = 0.3 * np.exp(-T / TAU)
    assert settling.settle_time(T, y, 0.0, abs_tol=0.01) == pytest.approx(TAU * math.log(30), rel=0.02)


def test_late_step_is_timed_from_start():
    start = 10e-6
    y = np.where(T < start, 0.0, 1 - np.exp(-(T - start) / TAU))
    assert settling.settle_time(T, y, start, rel_tol=0.02) == pytest.approx(TAU * math.log(50), rel=0.02)


def test_already_settled_gives_zero():
    y = 1 - np.exp(-T / TAU)
    assert settling.settle_time(T, y, 15e-6, rel_tol=0.02) == 0.0


# LAST EXCURSION WINS

def test_ringing_last_excursion():
    y = 1 + np.exp(-T / (2 * TAU)) * np.sin(2 * np.pi * 1e6 * T)
    dense = np.linspace(0, 20e-6, 2000001)
    reference = 1 + np.exp(-dense / (2 * TAU)) * np.sin(2 * np.pi * 1e6 * dense)
    expected = dense[np.nonzero(np.abs(reference - 1) > 0.02)[0][-1]]
    assert settling.settle_time(T, y, 0.0, final=1.0, abs_tol=0.02) == pytest.approx(expected, abs=5e-9)


@pytest.mark.parametrize("heights", [(0.5, -0.1), (-0.1, 0.5)])
def test_later_bump_sets_answer_whatever_its_size(heights):
    y = 1 + triangle(T, 3e-6, 1e-6, heights[0]) + triangle(T, 8e-6, 1e-6, heights[1])
    expected = 8e-6 + 1e-6 * (1 - 0.02 / abs(heights[1]))
    assert settling.settle_time(T, y, 0.0, final=1.0, abs_tol=0.02) == pytest.approx(expected, rel=1e-3)


# REJECTED RECORDS

@pytest.mark.parametrize("y", [np.sin(2 * np.pi * 1e6 * T), T * 1e6], ids=["sine", "ramp"])
def test_never_settles(y):
    with pytest.raises(ValueError):
        settling.settle_time(T, y, 0.0, rel_tol=0.02)


@pytest.mark.parametrize("t, y", [
    (None, None),
    ([], []),
    ([0, 1e-6, 2e-6], [0, float("nan"), 1]),
    ([0, 2e-6, 1e-6], [0, 1, 1]),
    ([0, 1e-6], [0, 1, 1]),
], ids=["missing", "empty", "nan", "backwards", "ragged"])
def test_bad_input(t, y):
    with pytest.raises(ValueError):
        settling.settle_time(t, y, 0.0, rel_tol=0.02)


@pytest.mark.parametrize("start", [-1e-6, 21e-6])
def test_start_outside_record(start):
    with pytest.raises(ValueError):
        settling.settle_time(T, 1 - np.exp(-T / TAU), start, rel_tol=0.02)


# COMMAND LINE

RECORD_END = 26e-6


def write_record(path, core, kick, ramp=1e-6, header=True):
    t = np.linspace(0, RECORD_END, 5001)
    vdd = 1.8 * np.clip(t / ramp, 0, 1)
    with open(path, "w") as handle:
        if header:
            handle.write(" time v(vdd) core kick\n")
        for row in zip(t, vdd, core(t), kick(t)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def run_cli(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "settling.py"), "startup", "startup.txt", *args],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def starting_core(t):
    return 25e-6 * (1 - np.exp(-np.clip(t - 2e-6, 0, None) / 0.5e-6))


def test_cli_reports_startup(tmp_path):
    write_record(tmp_path / "startup.txt", starting_core, lambda t: np.where(t < 2e-6, 5e-6, 1e-9))
    result = run_cli(tmp_path, "--design-ua", "25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = 2e-6 + 0.5e-6 * math.log(50) - 0.95e-6
    assert float(figures["t_us"]) == pytest.approx(expected * 1e6, rel=0.005)
    assert float(figures["istart_ua"]) == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("core, design", [
    (lambda t: 1e-9 + 0 * t, "25"),
    (starting_core, "40"),
], ids=["never-starts", "off-design"])
def test_cli_bias_that_never_reaches_design_is_a_lower_bound(tmp_path, core, design):
    # the record ends 25 us after the 1 us ramp, so the figure must read as not started by then
    write_record(tmp_path / "startup.txt", core, lambda t: 0 * t)
    result = run_cli(tmp_path, "--design-ua", design)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_us"]) == pytest.approx(RECORD_END * 1e6 - 0.95, rel=0.01)
    assert "did not start" in result.stderr


def test_cli_reports_start_up_branch_left_on(tmp_path):
    write_record(tmp_path / "startup.txt", starting_core, lambda t: 0.5e-6 + 0 * t)
    result = run_cli(tmp_path, "--design-ua", "25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["istart_ua"]) == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("content", [None, "", "time v(vdd) core kick\n0 0 0\n1e-6 1.8 x 0\n", "0 0 0 0\n1e-6 1.8 1e-5\n"],
                         ids=["missing", "empty", "text", "ragged"])
def test_cli_rejects_bad_file(tmp_path, content):
    if content is not None:
        (tmp_path / "startup.txt").write_text(content)
    result = run_cli(tmp_path, "--design-ua", "25")
    assert result.returncode != 0
    assert "t_us" not in result.stdout
