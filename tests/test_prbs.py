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


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "prbs.py"), "pwl", *args],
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


# PERIODIC FORM

def test_periodic_known_corners():
    points, repeat = prbs.periodic_points([1, 0, 0], ui=1.0, edge=0.1, low=0.0, high=1.0, lead=2)
    expected = [(0.0, 0.5), (0.95, 0.5), (1.05, 1.0), (1.95, 1.0), (2.05, 0.0), (2.95, 0.0), (3.05, 1.0),
                (3.95, 1.0), (4.05, 0.0), (5.95, 0.0), (6.05, 1.0)]
    np.testing.assert_allclose(np.array(points), np.array(expected), rtol=0, atol=1e-12)
    assert repeat == pytest.approx(3.05, abs=1e-12)
    # one period from the repeat corner to the last, equal levels at both ends
    assert points[-1][0] - repeat == pytest.approx(3.0, abs=1e-12)
    assert points[-1][1] == dict(points)[repeat]


def test_periodic_equal_ends_and_first_level():
    points, repeat = prbs.periodic_points([1, 0, 1], ui=1.0, edge=0.1, low=0.0, high=1.0, lead=0, first=0.25)
    assert points[0] == (0.0, 0.25)
    assert repeat == pytest.approx(1.05, abs=1e-12)
    assert points[-1] == pytest.approx((4.05, 1.0), abs=1e-12)
    assert points[-2] == pytest.approx((3.05, 1.0), abs=1e-12)


def test_periodic_cli():
    result = run_cli("--order", "7", "--periodic", "--low-ua", "0", "--high-ua", "1000", "--first-ua", "10")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "+ r=7.25e-09"
    assert lines[-2].endswith(")")
    lines[-2] = lines[-2][:-1]
    printed = np.array(parse_pwl("\n".join(lines[:-1])))
    assert printed[0].tolist() == [0.0, 1e-5]
    assert printed[-1, 0] - 7.25e-9 == pytest.approx(127 * 800e-12, rel=1e-9)


@pytest.mark.parametrize("args", [["--periodic", "--repeat", "2"], ["--first-ua", "10"]])
def test_periodic_cli_rejects(args):
    result = run_cli(*args)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ngspice_repeats_the_periodic_source(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = run_cli("--order", "5", "--periodic", "--low-ua", "0", "--high-ua", "1000").stdout
    (tmp_path / "pwl.cir").write_text(
        "PWL repeat check\nVdata n 0 PWL(\n" + lines + "\nRload n 0 1k\n"
        ".control\nset num_threads=1\ntran 10p 130n\nwrdata pwl.txt v(n)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "pwl.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "pwl.txt")
    bits = np.array(prbs.prbs(5))
    for copy in range(4):
        centres = prbs.pattern_start(copy, bits.size) + (np.arange(bits.size) + 0.5) * 800e-12
        levels = np.interp(centres, data[:, 0], data[:, 1])
        np.testing.assert_allclose(levels, 1e-3 * bits, rtol=0, atol=1e-9)
