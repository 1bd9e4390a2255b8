import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import burst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
DROP = 11e-6
END = 18e-6


def record(tau=0.5e-6, start_offset=-0.1, set_at=6.5e-6, clear_at=12e-6, glitches=()):
    t = np.linspace(0, END, 18001)
    vdiff = np.where(t >= DROP, start_offset * np.exp(-(t - DROP) / tau), 0.0)
    high = np.where((t >= set_at) & (t < clear_at), VDD, 0.0)
    for start, stop in glitches:
        high = np.where((t >= start) & (t < stop), VDD - high, high)
    return t, vdiff, high, np.full_like(t, VDD)


def test_exponential_recovery_time():
    # 100 mV decaying with tau 0.5 us enters the 10 mV band after tau ln(10)
    t, vdiff, _, _ = record()
    assert burst.recovery(t, vdiff, DROP) == pytest.approx(0.5e-6 * np.log(10), rel=0.02)


def test_positive_excursion_recovers_the_same():
    t, vdiff, _, _ = record(start_offset=0.1)
    assert burst.recovery(t, vdiff, DROP) == pytest.approx(0.5e-6 * np.log(10), rel=0.02)


def test_slower_tau_doubles_the_time():
    fast = burst.recovery(*record(tau=0.25e-6)[:2], DROP)
    slow = burst.recovery(*record(tau=0.5e-6)[:2], DROP)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_time_counts_from_the_drop():
    t, vdiff, _, _ = record()
    later = burst.recovery(t, vdiff, DROP - 1e-6)
    assert later == pytest.approx(1e-6 + 0.5e-6 * np.log(10), rel=0.02)


def test_late_spike_sets_the_recovery():
    # a 30 mV spike at 12.5 us, as a late mode change gives, counts as leaving the band
    t, vdiff, _, _ = record()
    vdiff = np.where((t >= 12.5e-6) & (t < 12.52e-6), 0.03, vdiff)
    assert burst.recovery(t, vdiff, DROP) == pytest.approx(1.52e-6, abs=0.01e-6)


def test_two_mode_changes():
    t, _, high, vdd = record()
    assert burst.mode_changes(t, high, vdd) == 2


def test_chatter_counts_every_edge():
    t, _, high, vdd = record(glitches=[(7e-6, 7.1e-6), (12.5e-6, 12.6e-6)])
    assert burst.mode_changes(t, high, vdd) == 6


def test_flag_never_set_counts_zero():
    t, _, high, vdd = record(set_at=END + 1, clear_at=END + 2)
    assert burst.mode_changes(t, high, vdd) == 0


def test_threshold_follows_the_supply():
    # 1.0 V is above half of 1.71 V but below half of 2.2 V
    t, _, _, _ = record()
    high = np.where((t >= 6.5e-6) & (t < 12e-6), 1.0, 0.0)
    assert burst.mode_changes(t, high, np.full_like(t, 1.71)) == 2
    assert burst.mode_changes(t, high, np.full_like(t, 2.2)) == 0


def test_unsettled_record_raises():
    t, vdiff, _, _ = record(tau=5e-6)
    vdiff = vdiff + 0.05 * np.sin(2 * np.pi * t / 1e-6)
    with pytest.raises(ValueError):
        burst.recovery(t, vdiff, DROP)


def test_drop_outside_record_raises():
    t, vdiff, _, _ = record()
    with pytest.raises(ValueError):
        burst.recovery(t, vdiff, END + 1e-6)


def write_record(path, columns):
    np.savetxt(path, np.column_stack(columns))


def run(path, *extra):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "burst.py"), str(path), *extra],
                          capture_output=True, text=True)


def test_command_prints_both_figures(tmp_path):
    path = tmp_path / "burst.txt"
    write_record(path, record())
    result = run(path, "--drop-us", "11")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["recovery_us"]) == pytest.approx(0.5 * np.log(10), rel=0.02)
    assert int(figures["mode_changes"]) == 2


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", "--drop-us", "11")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "burst.txt"
    path.write_text("time vdiff high vdd\n0 0 0 1.8\n1e-6 zero 0 1.8\n")
    result = run(path, "--drop-us", "11")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_column_fails(tmp_path):
    path = tmp_path / "burst.txt"
    t, vdiff, high, _ = record()
    write_record(path, (t, vdiff, high))
    result = run(path, "--drop-us", "11")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_drop_time_fails(tmp_path):
    path = tmp_path / "burst.txt"
    write_record(path, record())
    result = run(path)
    assert result.returncode != 0
    assert "=" not in result.stdout
