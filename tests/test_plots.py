import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
PAIR_CORNERS = ["tt", "ss_hot", "ff_cold"]


def run(root, out, *figures):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--out", str(out), "--only", *figures],
                          capture_output=True, text=True, timeout=120)


def run_folder(root, bench, corner):
    folder = root / f"{bench}_{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def write_zin(root):
    freq = np.logspace(6, 10, 81)
    zin = 250 / (1 + 1j * freq / 3e9)
    out = 2000 / (1 + 1j * freq / 2e9)
    for corner in PAIR_CORNERS:
        columns = [freq, zin.real, freq, zin.imag, freq, out.real, freq, out.imag]
        np.savetxt(run_folder(root, "tia_pair", corner) / "zin.txt", np.column_stack(columns))


def write_wakeup(root):
    t = np.linspace(0, 21e-6, 2101)
    awake = t >= 1e-6
    vdiff = np.where(awake, 0.05 * np.exp(-(t - 1e-6) / 1e-6), 0.0)
    vcm = np.where(awake, 1.65, 1.8)
    idd = np.where(awake, 14e-3, 1e-9)
    pd = np.where(awake, 0.0, 1.8)
    vdd = np.full_like(t, 1.8)
    columns = [column for trace in (vdiff, vcm, idd, pd, vdd) for column in (t, trace)]
    np.savetxt(run_folder(root, "wakeup", "tt") / "wakeup.txt", np.column_stack(columns))


def test_writes_pngs_from_synthetic_runs(tmp_path):
    write_zin(tmp_path / "runs")
    write_wakeup(tmp_path / "runs")
    result = run(tmp_path / "runs", tmp_path / "out", "zin", "wakeup")
    assert result.returncode == 0, result.stderr
    for name in ("zin", "wakeup"):
        png = (tmp_path / "out" / f"datasheet_{name}.png").read_bytes()
        assert png.startswith(b"\x89PNG")
        assert 5e3 < len(png) < 100e3


def test_missing_root_fails(tmp_path):
    result = run(tmp_path / "absent", tmp_path / "out", "zin")
    assert result.returncode != 0
    assert "no folder" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    write_zin(tmp_path / "runs")
    result = run(tmp_path / "runs", tmp_path / "out", "zin", "wakeup")
    assert result.returncode != 0
    assert "wakeup_tt" in result.stderr
    assert not (tmp_path / "out" / "datasheet_zin.png").exists()


def test_garbled_file_fails(tmp_path):
    write_zin(tmp_path / "runs")
    path = tmp_path / "runs" / "tia_pair_ss_hot" / "spec" / "tia_pair" / "ss_hot" / "zin.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path / "runs", tmp_path / "out", "zin")
    assert result.returncode != 0
    assert "zin.txt" in result.stderr
    assert not (tmp_path / "out").exists()


def test_truncated_file_fails(tmp_path):
    write_wakeup(tmp_path / "runs")
    path = tmp_path / "runs" / "wakeup_tt" / "spec" / "wakeup" / "tt" / "wakeup.txt"
    path.write_text(path.read_text()[:5000].rsplit(" ", 3)[0] + "\n")
    result = run(tmp_path / "runs", tmp_path / "out", "wakeup")
    assert result.returncode != 0
    assert "wakeup.txt" in result.stderr


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
RSSI_CURRENTS_UA = [0, 1, 2, 5, 10, 20, 50, 100, 200, 500]


def write_psrr(root):
    freq = np.logspace(5, 9, 161)
    rejection = 48 - 20 * np.log10(1 + freq / 30e6)
    for corner in CORNERS:
        np.savetxt(run_folder(root, "psrr", corner) / "psrr_curve.txt", np.column_stack([freq, rejection]))


def write_rssi(root, skip=None):
    for corner in CORNERS:
        for current in RSSI_CURRENTS_UA:
            if (corner, current) == skip:
                continue
            folder = root / f"rssi_{corner}" / "spec" / "rssi" / f"{corner}_iph_ua_{float(current)}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"rssi_drift_ua = 0\nrssi_error_ua = {0.01 * current + 0.02:.6g}\n")


def write_ramp(root, log="set_ua = 61\nclear_ua = 38\n"):
    t = np.linspace(0, 88e-6, 8801)
    iph = np.interp(t, [0, 6e-6, 46e-6, 48e-6, 88e-6], [20, 20, 150, 150, 20])
    rising = t <= 47e-6
    high = np.where((rising & (iph > 61)) | (~rising & (iph > 38)), 1.8, 0.0)
    vdiff = np.zeros_like(t)
    folder = run_folder(root, "ramp", "tt")
    np.savetxt(folder / "ramp.txt", np.column_stack([t, vdiff, t, high, t, iph, t, np.full_like(t, 1.8)]))
    (folder / "run.log").write_text(log)


def test_writes_second_phase_pngs(tmp_path):
    write_psrr(tmp_path / "runs")
    write_rssi(tmp_path / "runs")
    write_ramp(tmp_path / "runs")
    result = run(tmp_path / "runs", tmp_path / "out", "psrr", "rssi", "ramp")
    assert result.returncode == 0, result.stderr
    for name in ("psrr", "rssi", "ramp"):
        png = (tmp_path / "out" / f"datasheet_{name}.png").read_bytes()
        assert png.startswith(b"\x89PNG")
        assert 5e3 < len(png) < 100e3


def test_missing_rssi_current_fails(tmp_path):
    write_rssi(tmp_path / "runs", skip=("ff_hot", 200))
    result = run(tmp_path / "runs", tmp_path / "out", "rssi")
    assert result.returncode != 0
    assert "ff_hot_iph_ua_200.0" in result.stderr


def test_rssi_log_without_figure_fails(tmp_path):
    write_rssi(tmp_path / "runs")
    log = tmp_path / "runs" / "rssi_tt" / "spec" / "rssi" / "tt_iph_ua_10.0" / "run.log"
    log.write_text("rssi: not settled, rssi moved 0.1 uA between the last two windows\n")
    result = run(tmp_path / "runs", tmp_path / "out", "rssi")
    assert result.returncode != 0
    assert "no rssi_error_ua" in result.stderr


def test_ramp_that_never_set_fails(tmp_path):
    write_ramp(tmp_path / "runs", log="ramp: the flag did not both set and clear on the ramp\n")
    result = run(tmp_path / "runs", tmp_path / "out", "ramp")
    assert result.returncode != 0
    assert "no set_ua" in result.stderr


def write_modes(root, currents=(100, 500), low_scale=1.0):
    freq = np.logspace(3, 10, 281)
    for current in currents:
        folder = root / "ac_high_tt" / "spec" / "ac_high" / f"tt_iph_ua_{current:.1f}"
        folder.mkdir(parents=True)
        high = 600 / np.abs(1 + 1j * freq / 1.8e9)
        low = low_scale * 2500 / np.abs(1 + 1j * freq / 1.8e9)
        np.savetxt(folder / "zt_high_curve.txt", np.column_stack([freq, high]))
        np.savetxt(folder / "zt_low_curve.txt", np.column_stack([freq, low]))


def test_modes_png_from_synthetic_runs(tmp_path):
    write_modes(tmp_path / "runs")
    result = run(tmp_path / "runs", tmp_path / "out", "modes")
    assert result.returncode == 0, result.stderr
    png = (tmp_path / "out" / "datasheet_modes.png").read_bytes()
    assert png.startswith(b"\x89PNG")


def test_modes_curves_read_both_modes(tmp_path):
    sys.path.insert(0, str(ROOT / "doc"))
    import plots
    write_modes(tmp_path / "runs")
    curves = plots.load_modes(tmp_path / "runs")
    assert set(curves) == {"low mode, 10 uA", "high mode, 100 uA", "high mode, 500 uA"}
    freq, low = curves["low mode, 10 uA"]
    _, high = curves["high mode, 500 uA"]
    step = np.interp(50e6, freq, low) - np.interp(50e6, freq, high)
    assert abs(step - 20 * np.log10(2500 / 600)) < 0.01


def test_modes_missing_current_fails(tmp_path):
    write_modes(tmp_path / "runs", currents=(500,))
    result = run(tmp_path / "runs", tmp_path / "out", "modes")
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_modes_negative_curve_fails(tmp_path):
    write_modes(tmp_path / "runs", low_scale=-1.0)
    result = run(tmp_path / "runs", tmp_path / "out", "modes")
    assert result.returncode != 0
    assert "not positive" in result.stderr
