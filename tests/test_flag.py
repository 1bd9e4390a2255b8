import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flag  # noqa: E402

VDD = 1.8
STEP = 5e-9
DRIFT_START = 4e-6
TRIGGER = 30e-6
HOLD = 40e-6
SETTLE = 20e-6
END = 80e-6


def flag_record(t, changes, start_high=False):
    """Flag that starts low (or high) and toggles at each given time, with 2 ns edges."""
    state = np.full(t.shape, 1.0 if start_high else 0.0)
    for time in changes:
        edge = np.clip((t - time) / 2e-9 + 0.5, 0, 1)
        state = state + edge * (1 - 2 * state)
    return state * VDD


def hold_record(later=(), trigger=TRIGGER, side=1, delta=0.5, seen_delay=3e-9, end=END):
    """Hold bench record: the light drifts at 1 uA/us from 4 us, the flag changes at the trigger,
    the bench's latch rises seen_delay later, the light steps by delta and is held; the flag then
    changes again at each time in later."""
    t = np.arange(0, end + STEP / 2, STEP)
    start_light = 40.0 if side > 0 else 100.0
    seen_at = trigger + seen_delay
    drift = np.clip(np.minimum(t, seen_at) - DRIFT_START, 0, None) * 1e6
    seen = np.clip((t - seen_at) / 1e-9 + 0.5, 0, 1)
    light = start_light + side * (drift + delta * (seen > 0.5))
    high = flag_record(t, [trigger, *later], start_high=side < 0)
    vdiff = np.zeros_like(t)
    return t, vdiff, high, np.full_like(t, VDD), seen, light


def figures_of(columns, hold=HOLD, settle=SETTLE):
    t, _, high, vdd, seen, light = columns
    return flag.held(t, high, vdd, seen, light, hold, settle)


# KNOWN ANSWERS

def test_a_held_flag_has_no_changes():
    figures = figures_of(hold_record())
    assert figures["hold_changes"] == 0
    assert figures["late_changes"] == 0


def test_light_at_the_threshold_and_in_the_hold():
    figures = figures_of(hold_record(delta=0.5))
    threshold = 40 + (TRIGGER - DRIFT_START) * 1e6
    assert figures["threshold_ua"] == pytest.approx(threshold, abs=0.01)
    assert figures["hold_ua"] == pytest.approx(threshold + 0.5, abs=0.01)


def test_clear_side_light_falls():
    figures = figures_of(hold_record(side=-1, delta=1.0, later=(TRIGGER + 0.4e-6,)))
    threshold = 100 - (TRIGGER - DRIFT_START) * 1e6
    assert figures["threshold_ua"] == pytest.approx(threshold, abs=0.01)
    assert figures["hold_ua"] == pytest.approx(threshold - 1.0, abs=0.01)
    assert figures["hold_changes"] == 1


def test_chatter_counts_every_change():
    later = TRIGGER + np.arange(1, 31) * 1.2e-6
    figures = figures_of(hold_record(later=tuple(later)))
    assert figures["hold_changes"] == 30
    assert figures["late_changes"] == np.count_nonzero(later > TRIGGER + 3e-9 + SETTLE)


@pytest.mark.parametrize("early, late", [(1, 3), (3, 1)])
def test_early_and_late_changes_are_told_apart(early, late):
    times = [TRIGGER + (1 + k) * 1e-6 for k in range(early)]
    times += [TRIGGER + (25 + k) * 1e-6 for k in range(late)]
    figures = figures_of(hold_record(later=tuple(times)))
    assert figures["hold_changes"] == early + late
    assert figures["late_changes"] == late


@pytest.mark.parametrize("seen_delay", [3e-9, -1e-9])
def test_latch_and_flag_in_either_order(seen_delay):
    figures = figures_of(hold_record(seen_delay=seen_delay))
    assert figures["hold_changes"] == 0
    assert figures["threshold_ua"] == pytest.approx(40 + (TRIGGER - DRIFT_START) * 1e6, abs=0.01)


def test_glitch_right_after_the_change_counts():
    # a clear 7 ns after the set, and a set again 0.2 us later
    figures = figures_of(hold_record(later=(TRIGGER + 7e-9, TRIGGER + 0.2e-6)))
    assert figures["hold_changes"] == 2


def test_settling_time_sets_the_boundary():
    record = hold_record(later=(TRIGGER + 15e-6,))
    assert figures_of(record, settle=20e-6)["late_changes"] == 0
    assert figures_of(record, settle=10e-6)["late_changes"] == 1


def test_changes_after_the_hold_are_not_counted():
    figures = figures_of(hold_record(later=(TRIGGER + 45e-6,)))
    assert figures["hold_changes"] == 0


def test_a_set_and_a_clear_count_alike():
    one = figures_of(hold_record(later=(TRIGGER + 25e-6,)))
    other = figures_of(hold_record(side=-1, later=(TRIGGER + 25e-6,)))
    assert one["late_changes"] == other["late_changes"] == 1


# RECORDS IT CANNOT MEASURE

def test_never_triggered_fails():
    t, vdiff, high, vdd, seen, light = hold_record()
    with pytest.raises(ValueError):
        figures_of((t, vdiff, np.zeros_like(high), vdd, np.zeros_like(seen), light))


def test_hold_without_a_change_fails():
    # the latch rose at the drift's start with no change of the flag, as when the wake-up left the wrong mode
    t, vdiff, high, vdd, seen, light = hold_record()
    with pytest.raises(ValueError):
        figures_of((t, vdiff, np.zeros_like(high), vdd, seen, light))


@pytest.mark.parametrize("seen_delay", [1e-6, -1e-6])
def test_change_far_from_the_hold_fails(seen_delay):
    with pytest.raises(ValueError):
        figures_of(hold_record(seen_delay=seen_delay))


def test_latch_set_from_the_start_fails():
    t, vdiff, high, vdd, seen, light = hold_record()
    with pytest.raises(ValueError):
        figures_of((t, vdiff, high, vdd, np.ones_like(seen), light))


def test_short_record_fails():
    with pytest.raises(ValueError):
        figures_of(hold_record(end=TRIGGER + 30e-6))


def test_settling_past_the_hold_fails():
    with pytest.raises(ValueError):
        figures_of(hold_record(), hold=20e-6, settle=20e-6)


def test_count_of_a_ramp():
    t = np.arange(0, 88e-6, STEP)
    for changes in ([], [20e-6, 80e-6], [20e-6, 20.4e-6, 21e-6, 80e-6]):
        assert flag.count_changes(t, flag_record(t, changes), np.full_like(t, VDD)) == len(changes)


def test_count_follows_the_supply():
    # a flag at 1.0 V is high on a 1.8 V supply and low on a 2.2 V one
    t = np.arange(0, 10e-6, STEP)
    high = np.where(t > 5e-6, 1.0, 0.0)
    assert flag.count_changes(t, high, np.full_like(t, 1.8)) == 1
    assert flag.count_changes(t, high, np.full_like(t, 2.2)) == 0


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "flag.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_command_hold(tmp_path):
    path = tmp_path / "hold.txt"
    np.savetxt(path, np.column_stack(hold_record(later=(TRIGGER + 2e-6, TRIGGER + 30e-6))), fmt="%.10g")
    result = run("hold", path, "--hold-us", 40, "--settle-us", 20)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["hold_changes"] == "2"
    assert figures["late_changes"] == "1"
    assert float(figures["threshold_ua"]) == pytest.approx(66.0, abs=0.01)


def test_command_count(tmp_path):
    path = tmp_path / "ramp.txt"
    t = np.arange(0, 88e-6, STEP)
    columns = (t, np.zeros_like(t), flag_record(t, [20e-6, 20.3e-6, 21e-6, 80e-6]), np.full_like(t, 50.0),
               np.full_like(t, VDD))
    np.savetxt(path, np.column_stack(columns), fmt="%.10g")
    result = run("count", path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"mode_changes": "4"}


def test_missing_file_fails(tmp_path):
    for command in ("count", "hold"):
        result = run(command, tmp_path / "absent.txt")
        assert result.returncode != 0
        assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("0 0 0 1.8 0 40\n5e-9 0 zero 1.8 0 40\n")
    result = run("hold", path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_column_fails(tmp_path):
    path = tmp_path / "hold.txt"
    t, vdiff, high, vdd, seen, _ = hold_record()
    np.savetxt(path, np.column_stack((t, vdiff, high, vdd, seen)), fmt="%.10g")
    result = run("hold", path)
    assert result.returncode != 0
    assert "=" not in result.stdout
