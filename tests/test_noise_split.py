import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import noise_split  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def record(rf_main=3e-4, amp_main=4e-4, sink=1e-4, zt=2000.0, total=None):
    sources = {
        "onoise_total_r.xdut.xtia.xmain_rf.rbody": rf_main,
        "onoise_total_r.xdut.xtia.xmain_rf.rbody_thermal": rf_main,
        "onoise_total.m.xdut.xtia.xmain_in.msky130_fd_pr__nfet_01v8_lvt": amp_main,
        "onoise_total.m.xdut.xtia.xmain_in.msky130_fd_pr__nfet_01v8_lvt.id": amp_main,
        "onoise_total.m.xdut.xloop.xms.msky130_fd_pr__nfet_01v8": sink,
    }
    if total is None:
        total = (rf_main ** 2 + amp_main ** 2 + sink ** 2) ** 0.5
    lines = [f"onoise_total = {total:.6e}", f"zt_ref = {zt:.6e}", "inoise_total = 1.0e-07"]
    lines += [f"{name} = {value:.6e}" for name, value in sources.items()]
    return "\n".join(lines) + "\n"


def test_groups_are_referred_through_the_transimpedance():
    figures = noise_split.split(noise_split.parse(record()))
    assert figures["in_rf_main_na"] == pytest.approx(150.0, rel=1e-4)
    assert figures["in_amp_main_na"] == pytest.approx(200.0, rel=1e-4)
    assert figures["in_sinks_na"] == pytest.approx(50.0, rel=1e-4)
    assert figures["in_sum_na"] == pytest.approx(254.95, rel=1e-3)
    assert figures["in_other_na"] == 0


def test_extracted_pair_devices_form_one_group():
    text = record(sink=0.0).replace("xtia.xmain_rf.", "xtia.x17.").replace("xtia.xmain_in.", "xtia.x10.")
    figures = noise_split.split(noise_split.parse(text))
    assert figures["in_tia_pair_na"] == pytest.approx(250.0, rel=1e-4)
    assert figures["in_rf_main_na"] == 0
    assert figures["in_amp_main_na"] == 0


def test_sub_generators_are_not_counted_twice():
    # each source also lists its own parts (.id, _thermal); counting them would double the sum
    figures = noise_split.split(noise_split.parse(record(rf_main=1e-4, amp_main=1e-4, sink=1e-4)))
    assert figures["in_rf_main_na"] == pytest.approx(50.0, rel=1e-4)


def test_missing_source_fails():
    with pytest.raises(ValueError, match="sum"):
        noise_split.split(noise_split.parse(record(total=1e-3)))


def test_missing_total_fails():
    text = "\n".join(line for line in record().splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(ValueError, match="onoise_total"):
        noise_split.split(noise_split.parse(text))


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        noise_split.parse("onoise_total = 1e-4\nzt_ref = many\n")


def test_command_on_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_split.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_figures(tmp_path):
    (tmp_path / "noise_sources.txt").write_text(record())
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_split.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "in_rf_main_na = 150.000" in result.stdout
