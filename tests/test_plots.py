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
