import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import prbs  # noqa: E402


def runs(bits, value):
    lengths = []
    count = 0
    for bit in bits + [1 - value]:
        if bit == value:
            count += 1
        elif count:
            lengths.append(count)
            count = 0
    return lengths


def waveform(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


# PATTERNS

@pytest.mark.parametrize("order, length, ones", [(7, 127, 64), (5, 31, 16)])
def test_period_and_balance(order, length, ones):
    bits = prbs.prbs(order)
    assert len(bits) == length
    assert sum(bits) == ones
    assert set(bits) == {0, 1}


@pytest.mark.parametrize("order", [7, 5])
def test_maximal_length(order):
    # Every window of `order` bits except all zeros appears once around the cycle.
    bits = prbs.prbs(order)
    cycle = bits + bits[:order - 1]
    windows = {tuple(cycle[index:index + order]) for index in range(len(bits))}
    assert len(windows) == 2**order - 1
    assert (0,) * order not in windows


def test_prbs7_runs():
    bits = prbs.prbs(7)
    assert runs(bits, 1).count(7) == 1
    assert max(runs(bits, 1)) == 7
    assert max(runs(bits, 0)) == 6


def test_first_bits_for_all_ones_seed():
    assert "".join(map(str, prbs.prbs(7)[:16])) == "0000001000001100"
    assert "".join(map(str, prbs.prbs(5)[:10])) == "0001101110"


@pytest.mark.parametrize("order", [0, 6, 9, 31])
def test_unknown_order_fails(order):
    with pytest.raises(ValueError):
        prbs.prbs(order)


# PWL WAVEFORM

def test_known_bit_timing():
    ui = 800e-12
    points = prbs.pwl_points(prbs.prbs(7), ui=ui, edge=100e-12, low=0.0, high=20e-6, lead=8)
    # Pattern bit 6 is the first one and follows six zeros. It starts 1 + 8 + 6 UI after t = 0.
    boundary = 15 * ui
    assert waveform(points, [boundary - 0.5 * ui, boundary, boundary + 0.5 * ui]) == pytest.approx([0, 10e-6, 20e-6])
    assert waveform(points, [boundary - 50e-12, boundary + 50e-12]) == pytest.approx([0, 20e-6])
    assert waveform(points, [boundary - 40e-12]) == pytest.approx([2e-6])
    assert prbs.pattern_start(0, 127) + 6 * ui == pytest.approx(boundary)


def test_mean_then_preamble():
    ui = 800e-12
    points = prbs.pwl_points([1, 0, 0, 1], ui=ui, edge=100e-12, low=-1.0, high=3.0, lead=4)
    assert points[0] == (0.0, 1.0)
    centres = (np.arange(9) + 0.5) * ui
    assert waveform(points, centres) == pytest.approx([1, 3, -1, 3, -1, 3, -1, -1, 3])
    assert points[-1] == pytest.approx((9 * ui, 3.0))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("keywords", [{"edge": 0.0}, {"edge": 800e-12}, {"lead": -1}])
def test_bad_waveform_settings_fail(keywords):
    with pytest.raises(ValueError):
        prbs.pwl_points([0, 1], **keywords)


@pytest.mark.parametrize("bits", [[], [0, 2, 1]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        prbs.pwl_points(bits)


def periodic(points, t):
    period = points[-1][0]
    return waveform(points, np.mod(t, period))


def test_period_bits_cross_mid_level_at_their_start():
    ui = 800e-12
    bits = prbs.prbs(7)
    points = prbs.period_points(bits, ui=ui, edge=100e-12, low=-10e-6, high=10e-6)
    assert points[-1][0] == pytest.approx(127 * ui)
    centres = (np.arange(3 * 127) + 0.5) * ui
    assert periodic(points, centres) == pytest.approx([10e-6 if bit else -10e-6 for bit in bits * 3])
    # bit 6 is the first one, after six zeros
    assert periodic(points, [6 * ui - 50e-12, 6 * ui, 6 * ui + 50e-12]) == pytest.approx([-10e-6, 0, 10e-6], abs=1e-15)


def test_period_seam_carries_the_last_edge():
    # PRBS7 ends in seven ones and starts with six zeros, so its falling edge straddles the seam
    ui = 800e-12
    points = prbs.period_points(prbs.prbs(7), ui=ui, edge=100e-12, low=0.0, high=20e-6)
    assert points[0] == (0.0, 10e-6)
    assert points[-1] == pytest.approx((127 * ui, 10e-6))
    seam = 127 * ui
    assert periodic(points, [seam - 50e-12, seam - 25e-12, seam + 25e-12, seam + 50e-12]) == \
        pytest.approx([20e-6, 15e-6, 5e-6, 0], abs=1e-15)


def test_period_without_a_seam_edge():
    ui = 800e-12
    points = prbs.period_points([1, 0, 1], ui=ui, edge=100e-12, low=0.0, high=1.0)
    assert points[0] == (0.0, 1.0)
    assert points[-1] == pytest.approx((3 * ui, 1.0))
    assert periodic(points, (np.arange(6) + 0.5) * ui) == pytest.approx([1, 0, 1, 1, 0, 1])


@pytest.mark.parametrize("keywords", [{"edge": 0.0}, {"edge": 800e-12}])
def test_bad_period_settings_fail(keywords):
    with pytest.raises(ValueError):
        prbs.period_points([0, 1], **keywords)


# COMMAND LINE

def run_cli(*args, command="pwl"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "prbs.py"), command, *args],
                          capture_output=True, text=True, cwd=ROOT)


def parse_pwl(text):
    values = []
    for line in text.splitlines():
        assert line.startswith("+ ")
        fields = [float(field) for field in line[2:].split()]
        assert 0 < len(fields) <= 16 and len(fields) % 2 == 0
        values += fields
    return list(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("repeat", [1, 3])
def test_cli_prints_pattern(repeat):
    result = run_cli("--order", "7", "--repeat", str(repeat))
    assert result.returncode == 0, result.stderr
    expected = prbs.pwl_points(prbs.prbs(7) * repeat)
    printed = np.array(parse_pwl(result.stdout))
    np.testing.assert_allclose(printed, np.array(expected), rtol=1e-9, atol=0)
    assert printed[-1, 0] == pytest.approx((1 + 8 + 127 * repeat) * 800e-12)


@pytest.mark.parametrize("args", [["--order", "6"], ["--repeat", "0"], ["--edge-ps", "900"]])
def test_cli_rejects_bad_settings(args):
    result = run_cli(*args)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ngspice_reads_the_source(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = run_cli("--order", "5").stdout
    (tmp_path / "pwl.cir").write_text(
        "PWL source check\nIph 0 n PWL\n" + lines + "Rload n 0 1k\n"
        ".control\nset num_threads=1\ntran 10p 40n\nwrdata pwl.txt v(n)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "pwl.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "pwl.txt")
    points = prbs.pwl_points(prbs.prbs(5))
    check = np.linspace(0, 33e-9, 400)
    assert np.interp(check, data[:, 0], data[:, 1]) == pytest.approx(1e3 * waveform(points, check), abs=1e-4)


def test_cli_prints_one_period():
    result = run_cli("--order", "7", "--low-ua", "-10", "--high-ua", "10", command="period")
    assert result.returncode == 0, result.stderr
    expected = prbs.period_points(prbs.prbs(7), low=-10e-6, high=10e-6)
    np.testing.assert_allclose(np.array(parse_pwl(result.stdout)), np.array(expected), rtol=1e-9, atol=0)


def test_ngspice_repeats_the_period(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = run_cli("--order", "5", command="period").stdout
    (tmp_path / "period.cir").write_text(
        "PWL period check\nVdata n 0 PWL\n" + lines + "+ r=0 td=2n\nRload n 0 1k\n"
        ".control\nset num_threads=1\ntran 10p 80n\nwrdata period.txt v(n)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "period.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "period.txt")
    points = prbs.period_points(prbs.prbs(5))
    check = np.linspace(2e-9, 80e-9, 800)
    assert np.interp(check, data[:, 0], data[:, 1]) == pytest.approx(periodic(points, check - 2e-9), abs=1e-9)
