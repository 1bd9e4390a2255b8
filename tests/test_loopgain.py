import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import loopgain  # noqa: E402

# TEST LOOP
GM = 40e-3
RL = 1e3
CL = 1e-12
RF = 2e3
RG = 1e3
CIN = 0.5e-12

# Inverting VCCS with an RC load, fed back through Rf into Rg and Cin at its input.
# The loop is cut either between fb and the VCCS input x, or between the VCCS output x and Rf.
CUT_AT_INPUT = "G1 out 0 x 0 {gm}\nRl out 0 {rl}\nCl out 0 {cl}\nRf out fb {rf}\nRg fb 0 {rg}\nCin x 0 {cin}"
CUT_AT_OUTPUT = "G1 x 0 fb 0 {gm}\nRl x 0 {rl}\nCl x 0 {cl}\nRf ret fb {rf}\nRg fb 0 {rg}\nCin fb 0 {cin}"
CUTS = {
    "input": ("Vprobe x fb dc 0 ac 1\nIprobe 0 x dc 0 ac 0", CUT_AT_INPUT),
    "output": ("Vprobe x ret dc 0 ac 1\nIprobe 0 x dc 0 ac 0", CUT_AT_OUTPUT),
    "reversed_vprobe": ("Vprobe fb x dc 0 ac 1\nIprobe 0 x dc 0 ac 0", CUT_AT_INPUT),
    "reversed_iprobe": ("Vprobe x fb dc 0 ac 1\nIprobe x 0 dc 0 ac 0", CUT_AT_INPUT),
    "iprobe_at_minus_side": ("Vprobe x fb dc 0 ac 1\nIprobe 0 fb dc 0 ac 0", CUT_AT_INPUT),
}

DECK = """Tian probe on a VCCS loop
{probe}
{loop}
.control
set num_threads=1
ac dec 40 1e5 1e11
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 1e11
let rv1 = real(ac1.v(x))
let iv1 = imag(ac1.v(x))
let ri1 = real(ac1.i(vprobe))
let ii1 = imag(ac1.i(vprobe))
let rv2 = real(ac2.v(x))
let iv2 = imag(ac2.v(x))
let ri2 = real(ac2.i(vprobe))
let ii2 = imag(ac2.i(vprobe))
wrdata loop.txt rv1 iv1 ri1 ii1 rv2 iv2 ri2 ii2
.endc
.end
"""


def closed_form(freq):
    s = 2j * np.pi * freq
    load = RL / (1 + s * RL * CL)
    shunt = RG / (1 + s * RG * CIN)
    return GM * load * shunt / (load + RF + shunt)


def simulate(folder, cut):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    probe, loop = CUTS[cut]
    loop = loop.format(gm=GM, rl=RL, cl=CL, rf=RF, rg=RG, cin=CIN)
    (folder / "loop.cir").write_text(DECK.format(probe=probe, loop=loop))
    result = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "loop.txt"


def errors_against_closed_form(path):
    freq, vectors = loopgain.read_probe_record(path)
    T = loopgain.tian(*vectors)
    expected = closed_form(freq)
    magnitude_pct = 100 * np.max(np.abs(np.abs(T) / np.abs(expected) - 1))
    phase_deg = np.max(np.abs(np.degrees(np.angle(T / expected))))
    return magnitude_pct, phase_deg


# TIAN AGAINST NGSPICE

@pytest.mark.parametrize("cut", ["input", "output"])
def test_tian_matches_closed_form(tmp_path, cut):
    magnitude_pct, phase_deg = errors_against_closed_form(simulate(tmp_path, cut))
    assert magnitude_pct < 1
    assert phase_deg < 1


@pytest.mark.parametrize("cut", ["reversed_vprobe", "reversed_iprobe", "iprobe_at_minus_side"])
def test_wrong_probe_orientation_is_caught(tmp_path, cut):
    magnitude_pct, phase_deg = errors_against_closed_form(simulate(tmp_path, cut))
    assert magnitude_pct > 10 or phase_deg > 10


def test_command_on_simulated_loop(tmp_path):
    simulate(tmp_path, "input")
    freq = np.logspace(5, 11, 600001)
    expected_margin, _ = loopgain.phase_margin(freq, closed_form(freq))
    result = run_cli(tmp_path, "loop.txt", "--name", "pm_tia_deg")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "pm_tia_deg"
    assert float(value) == pytest.approx(expected_margin, abs=0.1)
    assert "crossings_ghz" in result.stderr


def probe_vectors(y11, y12, y21, y22):
    """Probe readings at a cut whose two sides form the admittance two-port Y, x being port 2."""
    total = y11 + y12 + y21 + y22
    v1, i1 = (y11 + y21) / total, -(y11 * y22 - y12 * y21) / total
    v2, i2 = 1 / total, (y11 + y12) / total
    return v1, i1, v2, i2


@pytest.mark.parametrize("y21", [0.0, 3e-3 - 2e-3j], ids=["unilateral", "bilateral"])
def test_tian_of_two_port(y21):
    y11, y12, y22 = 2e-3 + 1e-3j, 5e-2, 1e-3j
    assert loopgain.tian(*probe_vectors(y11, y12, y21, y22)) == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-12)


# PHASE MARGIN

def synthetic_loop(crossings, phases, freq=np.logspace(6, 10, 40001)):
    """|T| linear in dB against log f, crossing unity alternately down and up at the given frequencies.

    The phase starts at 0 deg at 1 MHz and is linear in log f between the crossings.
    """
    log_crossings = np.log10(crossings)
    knots = [6.0]
    levels = [40.0]
    for index, log_crossing in enumerate(log_crossings):
        knots += [log_crossing]
        levels += [0.0]
        if index + 1 < len(log_crossings):
            knots += [(log_crossing + log_crossings[index + 1]) / 2]
            levels += [-6.0 if index % 2 == 0 else 6.0]
    knots += [10.0]
    levels += [-40.0]
    gain_db = np.interp(np.log10(freq), knots, levels)
    phase = np.interp(np.log10(freq), [6.0, *log_crossings], [0.0, *phases])
    return freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(90, 30, 60), (60, 30, 90), (30, 60, 90), (90, 60, 30)])
def test_three_downward_crossings(margins):
    crossings = (1e7, 3e7, 1e8, 3e8, 1e9)
    phases = [margins[0] - 180, -100, margins[1] - 180, -100, margins[2] - 180]
    freq, T = synthetic_loop(crossings, phases)
    margin, found = loopgain.phase_margin(freq, T)
    assert found == pytest.approx([1e7, 1e8, 1e9], rel=1e-4)
    assert margin == pytest.approx(min(margins), abs=0.01)


def test_phase_past_minus_180_gives_negative_margin():
    freq, T = synthetic_loop((1e8,), [-200])
    margin, found = loopgain.phase_margin(freq, T)
    assert found == pytest.approx([1e8], rel=1e-4)
    assert margin == pytest.approx(-20, abs=0.01)


def test_two_pole_loop():
    freq = np.logspace(5, 11, 6001)
    s = 2j * np.pi * freq
    T = 1000 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 1e9)))
    margin, found = loopgain.phase_margin(freq, T)
    # Unity crossing at f = x MHz with (1 + x^2) (1 + x^2 / 1e6) = 1e6
    u = (-(1e6 + 1) + np.sqrt((1e6 + 1) ** 2 + 4 * (1e12 - 1e6))) / 2
    x = np.sqrt(u)
    crossing = 1e6 * x
    expected = 180 - np.degrees(np.arctan(x) + np.arctan(x / 1000))
    assert found == pytest.approx([crossing], rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)


def test_crossing_above_fmax_is_ignored():
    freq, T = synthetic_loop((1e7, 3e8, 1e9), [-150, -100, -170])
    margin, found = loopgain.phase_margin(freq, T, fmax=5e8)
    assert found == pytest.approx([1e7], rel=1e-4)
    assert margin == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("gain", [0.5, 50.0], ids=["below-unity", "above-unity"])
def test_no_crossing_fails(gain):
    freq = np.logspace(6, 10, 401)
    with pytest.raises(ValueError):
        loopgain.phase_margin(freq, gain * np.exp(-1j * freq / 1e10))


@pytest.mark.parametrize("freq, T", [
    ([], []),
    ([1e6, 1e7, 1e8], [10, float("nan"), 0.1]),
    ([1e6, 1e8, 1e7], [10, 1, 0.1]),
    ([1e6, 1e7], [10, 1, 0.1]),
], ids=["empty", "nan", "backwards", "ragged"])
def test_bad_loop_record(freq, T):
    with pytest.raises(ValueError):
        loopgain.phase_margin(freq, T)


def test_tian_rejects_nan():
    with pytest.raises(ValueError):
        loopgain.tian([1.0], [float("nan")], [1.0], [0.5])


# COMMAND LINE

def run_cli(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "loopgain.py"), *args],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def write_probe_record(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def probe_rows(freq, T):
    y11, y21, y22 = 1.0, 0.2j, 0.5
    vectors = probe_vectors(y11, T * (y11 + y22) - y21, y21, y22)
    rows = []
    for index, f in enumerate(freq):
        row = []
        for vector in vectors:
            row += [f, vector[index].real, f, vector[index].imag]
        rows.append(row)
    return rows


def test_cli_on_synthetic_record(tmp_path):
    freq, T = synthetic_loop((1e7, 3e7, 1e8, 3e8, 1e9), [-120, -100, -150, -100, -135], freq=np.logspace(6, 10, 4001))
    write_probe_record(tmp_path / "loop.txt", probe_rows(freq, T))
    result = run_cli(tmp_path, "loop.txt", "--name", "pm_offset_deg")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "pm_offset_deg"
    assert float(value) == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("content", [None, "", "1e6 1 1e6 0\n", "1e6 1 1e6 x 1e6 0 1e6 0 1e6 1 1e6 0 1e6 1 1e6 0\n",
                                     "1e6 1 1e6 0 1e6 0 1e6 0 1e6 1 1e6 0 1e6 1 1e6 0\n2e6 1 2e6 0\n"],
                         ids=["missing", "empty", "short", "text", "ragged"])
def test_cli_rejects_bad_file(tmp_path, content):
    if content is not None:
        (tmp_path / "loop.txt").write_text(content)
    result = run_cli(tmp_path, "loop.txt", "--name", "pm_tia_deg")
    assert result.returncode != 0
    assert "pm_tia_deg" not in result.stdout


def test_cli_rejects_loop_without_crossing(tmp_path):
    freq = np.logspace(6, 10, 101)
    write_probe_record(tmp_path / "loop.txt", probe_rows(freq, 0.5 + 0 * freq))
    result = run_cli(tmp_path, "loop.txt", "--name", "pm_tia_deg")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)], ids=["worst last", "worst first"])
def test_cli_prints_the_smallest_margin_of_several_records(tmp_path, first, second):
    freq = np.logspace(6, 10, 4001)
    for name, phase in (("a.txt", first), ("b.txt", second)):
        _, T = synthetic_loop((1e8,), [phase], freq=freq)
        write_probe_record(tmp_path / name, probe_rows(freq, T))
    result = run_cli(tmp_path, "a.txt", "b.txt", "--name", "pm_pdsupply_deg")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "pm_pdsupply_deg"
    assert float(value) == pytest.approx(30, abs=0.01)


def test_cli_fails_when_any_record_is_missing(tmp_path):
    freq = np.logspace(6, 10, 4001)
    _, T = synthetic_loop((1e8,), [-120], freq=freq)
    write_probe_record(tmp_path / "a.txt", probe_rows(freq, T))
    result = run_cli(tmp_path, "a.txt", "absent.txt", "--name", "pm_pdsupply_deg")
    assert result.returncode != 0
    assert result.stdout == ""
