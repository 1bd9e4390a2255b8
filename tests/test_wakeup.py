import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wakeup  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
RELEASE = 1e-6


def record(tau=1e-6, start_offset=0.2, idd=14e-3, cm_below=0.15, final_offset=0.0, end=21e-6):
    t = np.linspace(0, end, 21001)
    awake = t >= RELEASE
    vdiff = np.where(awake, final_offset + start_offset * np.exp(-(t - RELEASE) / tau), 0.0)
    vcm = np.where(awake, VDD - cm_below, VDD)
    supply = np.where(awake, idd, 1e-9)
    pd = np.where(t < RELEASE, VDD, 0.0)
    return t, vdiff, vcm, supply, pd, np.full_like(t, VDD)


def test_exponential_settling_time():
    # 200 mV decaying with tau 1 us enters the 10 mV band after tau ln(20)
    seconds = wakeup.wakeup(*record())
    assert seconds == pytest.approx(1e-6 * np.log(20), rel=0.02)


def test_negative_start_settles_the_same():
    assert wakeup.wakeup(*record(start_offset=-0.2)) == pytest.approx(1e-6 * np.log(20), rel=0.02)


def test_slower_tau_is_longer():
    fast = wakeup.wakeup(*record(tau=0.5e-6))
    slow = wakeup.wakeup(*record(tau=1e-6))
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_time_counts_from_release():
    t, vdiff, vcm, supply, pd, vdd = record()
    late_pd = np.where(t < 3e-6, VDD, 0.0)
    assert wakeup.wakeup(t, vdiff, vcm, supply, late_pd, vdd) == pytest.approx(1e-6 * np.log(20) - 2e-6, abs=0.05e-6)


NOT_WOKEN = 21e-6 - RELEASE


def test_receiver_that_never_woke_is_a_lower_bound():
    # outputs at vdd with no current: no offset, but not normal operation
    assert wakeup.wakeup(*record(start_offset=0.0, idd=1e-9)) == pytest.approx(NOT_WOKEN, rel=1e-3)


def test_outputs_at_vdd_are_a_lower_bound():
    assert wakeup.wakeup(*record(cm_below=0.0)) == pytest.approx(NOT_WOKEN, rel=1e-3)


def test_large_final_offset_is_a_lower_bound():
    assert wakeup.wakeup(*record(final_offset=0.02)) == pytest.approx(NOT_WOKEN, rel=1e-3)


def test_abnormal_names_each_cause():
    assert "supply current" in wakeup.abnormal(1e-6, 0.15, 0.0)
    assert "common mode" in wakeup.abnormal(14e-3, 0.0, 0.0)
    assert "differential" in wakeup.abnormal(14e-3, 0.15, -0.02)
    assert wakeup.abnormal(14e-3, 0.15, 0.005) == ""


def test_never_settling_fails():
    # a 20 mV ring about zero: normal operation on average, but never inside the band
    t, vdiff, vcm, supply, pd, vdd = record(start_offset=0.0)
    ringing = np.where(t >= RELEASE, 0.02 * np.sin(2 * np.pi * 1e6 * t), 0.0)
    with pytest.raises(ValueError):
        wakeup.wakeup(t, ringing, vcm, supply, pd, vdd)


def run_command(folder, text):
    (folder / "wakeup.txt").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "wakeup.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_command_prints_figure(tmp_path):
    t, *traces = record()
    rows = np.column_stack([column for trace in traces for column in (t, trace)])
    lines = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows[::5])
    result = run_command(tmp_path, lines + "\n")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(1e6 * 1e-6 * np.log(20), rel=0.03)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "wakeup.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "t_us" not in result.stdout


def test_command_fails_on_garbled_file(tmp_path):
    result = run_command(tmp_path, "1 2 3\nfour five six\n")
    assert result.returncode != 0
    assert "t_us" not in result.stdout
