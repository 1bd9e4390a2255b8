import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import prbs  # noqa: E402
import ramp  # noqa: E402

VDD = 1.8
UI = 800e-12
PERIOD = 127 * UI
SET_AT = 3.0e-6
CLEAR_AT = 7.0e-6
END = 10.0e-6
STEP = 100e-12


def smeared(amplitude, tau):
    """Time for an exponential of this amplitude to fall to 10 mV, seen through a centred one-period mean."""
    x = PERIOD / (2 * tau)
    return tau * np.log(abs(amplitude) * np.sinh(x) / x / 0.010)


def flag(t, changes):
    """Flag record that toggles at each given time, with 2 ns edges."""
    high = np.zeros_like(t)
    for index, time in enumerate(changes):
        edge = np.clip((t - time) / 2e-9 + 0.5, 0, 1) * VDD
        high = edge - high if index % 2 == 0 else high - edge
    return np.abs(high)


def record(set_tau=0.2e-6, clear_tau=0.22e-6, set_jump=-0.100, clear_jump=0.080, levels=(0.008, 0.002, 0.008),
           data_v=0.0, changes=(SET_AT, CLEAR_AT)):
    """Synthetic ramp record: a level before the set, in the high mode and after the clear, with an
    exponential excursion starting at each change and optional PRBS7 data riding on it."""
    t = np.arange(0, END + STEP / 2, STEP)
    low, middle, last = levels
    vdiff = np.where(t < SET_AT, low, np.where(t < CLEAR_AT, middle, last))
    vdiff = vdiff + np.where(t >= SET_AT, set_jump * np.exp(-(t - SET_AT) / set_tau), 0.0) * (t < CLEAR_AT)
    vdiff = vdiff + np.where(t >= CLEAR_AT, clear_jump * np.exp(-(t - CLEAR_AT) / clear_tau), 0.0)
    if data_v:
        bits = np.array(prbs.prbs(7))
        bit = np.arange(t.size) // round(UI / STEP) % 127
        vdiff = vdiff + data_v * (2 * bits[bit] - 1)
    light = 20 + 10 * t / 1e-6
    return t, vdiff, flag(t, changes), np.full_like(t, VDD), light


def figures_of(columns):
    return ramp.measure(*columns, UI, 127)


# KNOWN ANSWERS

def test_exponential_excursions():
    figures = figures_of(record())
    assert figures["mode_changes"] == 2
    assert figures["disturb_set_us"] == pytest.approx(smeared(-0.100, 0.2e-6) * 1e6, abs=0.002)
    assert figures["disturb_clear_us"] == pytest.approx(smeared(0.080, 0.22e-6) * 1e6, abs=0.002)


def test_slower_excursion_doubles_the_time():
    fast = figures_of(record(set_tau=0.1e-6, clear_tau=0.1e-6, set_jump=-0.050, clear_jump=0.050))
    slow = figures_of(record(set_tau=0.2e-6, clear_tau=0.2e-6, set_jump=-0.050, clear_jump=0.050))
    assert slow["disturb_set_us"] == pytest.approx(2 * fast["disturb_set_us"], rel=0.05)
    assert slow["disturb_clear_us"] == pytest.approx(2 * fast["disturb_clear_us"], rel=0.05)


@pytest.mark.parametrize("set_tau, clear_tau", [(0.11e-6, 0.22e-6), (0.22e-6, 0.11e-6)])
def test_each_change_keeps_its_own_figure(set_tau, clear_tau):
    figures = figures_of(record(set_tau=set_tau, clear_tau=clear_tau, set_jump=-0.1, clear_jump=0.1))
    assert figures["disturb_set_us"] == pytest.approx(smeared(0.1, set_tau) * 1e6, abs=0.002)
    assert figures["disturb_clear_us"] == pytest.approx(smeared(0.1, clear_tau) * 1e6, abs=0.002)


def test_light_at_each_change():
    figures = figures_of(record())
    assert figures["set_ua"] == pytest.approx(20 + 10 * SET_AT / 1e-6, abs=0.01)
    assert figures["clear_ua"] == pytest.approx(20 + 10 * CLEAR_AT / 1e-6, abs=0.01)


def test_data_averages_out():
    plain = figures_of(record())
    with_data = figures_of(record(data_v=0.025))
    assert with_data["disturb_set_us"] == pytest.approx(plain["disturb_set_us"], abs=0.001)
    assert with_data["disturb_clear_us"] == pytest.approx(plain["disturb_clear_us"], abs=0.001)


# UNDISTURBED BEHAVIOUR

def test_shift_within_the_band_is_no_disturbance():
    # 8 mV of lag that the new mode drops is within 10 mV of the old level
    figures = figures_of(record(set_jump=0.0, clear_jump=0.0, levels=(0.008, 0.0, -0.006)))
    assert figures["disturb_set_us"] == 0
    assert figures["disturb_clear_us"] == 0


def test_slow_shift_between_the_levels_is_no_disturbance():
    # 18 mV from the old level to the new one: every point between lies within 10 mV of one of them
    t, vdiff, high, vdd, light = record(set_jump=0.0, clear_jump=0.0, levels=(0.018, 0.0, 0.0))
    vdiff = np.where(t >= SET_AT, 0.018 * np.exp(-(t - SET_AT) / 0.3e-6), vdiff) * (t < CLEAR_AT)
    figures = figures_of((t, vdiff, high, vdd, light))
    assert figures["disturb_set_us"] == 0


def test_positive_and_negative_levels_are_not_confused():
    # Levels of opposite sign: an excursion to +50 mV from -20 mV in a mode that settles at -20 mV
    figures = figures_of(record(set_jump=0.070, set_tau=0.2e-6, levels=(-0.020, -0.020, -0.020), clear_jump=0.0))
    assert figures["disturb_set_us"] == pytest.approx(smeared(0.070, 0.2e-6) * 1e6, abs=0.002)
    assert figures["disturb_clear_us"] == 0


# RECORDS IT CANNOT MEASURE

def test_unsettled_high_mode_fails():
    t, vdiff, high, vdd, light = record()
    vdiff = vdiff + np.where((t > SET_AT) & (t < CLEAR_AT), 0.03 * np.sin(2 * np.pi * t / 0.5e-6), 0.0)
    with pytest.raises(ValueError):
        figures_of((t, vdiff, high, vdd, light))


def test_clear_too_close_to_the_end_fails():
    with pytest.raises(ValueError):
        figures_of(record(changes=(SET_AT, END - 0.5e-6)))


def test_clear_before_set_fails():
    t, vdiff, high, vdd, light = record()
    with pytest.raises(ValueError):
        figures_of((t, vdiff, VDD - high, vdd, light))


@pytest.mark.parametrize("changes", [(), (SET_AT,), (SET_AT, 5e-6, CLEAR_AT)])
def test_other_counts_give_the_count_alone(changes):
    figures = figures_of(record(changes=changes))
    assert figures == {"mode_changes": len(changes)}


# COMMAND LINE

def write_record(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.10g")


def run(path, *extra):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "ramp.py"), str(path), *extra],
                          capture_output=True, text=True)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_command_prints_the_figures(tmp_path):
    path = tmp_path / "ramp_data.txt"
    write_record(path, record(data_v=0.025))
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert int(figures["mode_changes"]) == 2
    assert float(figures["disturb_set_us"]) == pytest.approx(smeared(-0.100, 0.2e-6) * 1e6, abs=0.002)
    assert float(figures["disturb_clear_us"]) == pytest.approx(smeared(0.080, 0.22e-6) * 1e6, abs=0.002)


@pytest.mark.parametrize("changes", [(), (SET_AT,), (SET_AT, 5e-6, CLEAR_AT)])
def test_command_prints_other_counts_alone(tmp_path, changes):
    path = tmp_path / "ramp_data.txt"
    write_record(path, record(changes=changes))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"mode_changes": str(len(changes))}


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    path.write_text("time vdiff high vdd light\n0 0 0 1.8 20\n1e-9 zero 0 1.8 20\n")
    result = run(path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    t, vdiff, high, vdd, _ = record()
    write_record(path, (t, vdiff, high, vdd))
    result = run(path)
    assert result.returncode != 0
    assert "=" not in result.stdout
