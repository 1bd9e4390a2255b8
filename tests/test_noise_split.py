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


def split(text):
    return noise_split.split(noise_split.parse(text))


def test_groups_are_referred_through_the_transimpedance():
    figures, notes = split(record())
    assert figures["in_rf_main_na"] == pytest.approx(150.0, rel=1e-4)
    assert figures["in_amp_main_na"] == pytest.approx(200.0, rel=1e-4)
    assert figures["in_sinks_na"] == pytest.approx(50.0, rel=1e-4)
    assert figures["in_sum_na"] == pytest.approx(254.95, rel=1e-3)
    assert set(figures) == {"in_rf_main_na", "in_amp_main_na", "in_sinks_na", "in_sum_na"}
    assert "noise split: no device in group other (every device falls in a named group)" in notes
    assert "noise split: no device in group rf_replica (no device name matches it)" in notes


def test_group_of_silent_devices_reads_zero():
    figures, _ = split(record(sink=0.0))
    assert figures["in_sinks_na"] == 0


def test_extracted_pair_devices_form_one_group_and_the_named_groups_print_no_figure():
    text = record(sink=0.0).replace("xtia.xmain_rf.", "xtia.x17.").replace("xtia.xmain_in.", "xtia.x10.")
    figures, notes = split(text)
    assert figures["in_tia_pair_na"] == pytest.approx(250.0, rel=1e-4)
    for group in ("rf_main", "rf_replica", "loads", "amp_main", "amp_replica", "tia_bias"):
        assert f"in_{group}_na" not in figures
        assert f"noise split: no device in group {group} (the extracted pair numbers its devices)" in notes
    assert not any("group tia_pair" in note or "group sinks" in note for note in notes)


def test_unmatched_device_goes_to_other():
    text = record().replace("xdut.xloop.xms.", "xdut.xnew.xms.")
    figures, notes = split(text)
    assert figures["in_other_na"] == pytest.approx(50.0, rel=1e-4)
    assert "noise split: no device in group sinks (no device name matches it)" in notes


def test_sub_generators_are_not_counted_twice():
    # each source also lists its own parts (.id, _thermal); counting them would double the sum
    figures, _ = split(record(rf_main=1e-4, amp_main=1e-4, sink=1e-4))
    assert figures["in_rf_main_na"] == pytest.approx(50.0, rel=1e-4)


def test_record_without_devices_fails():
    with pytest.raises(ValueError, match="no device noise"):
        split("onoise_total = 1e-4\nzt_ref = 2000\ninoise_total = 1e-7\n")


def test_missing_source_fails():
    with pytest.raises(ValueError, match="sum"):
        noise_split.split(noise_split.parse(record(total=1e-3)))


def test_missing_total_fails():
    text = "\n".join(line for line in record().splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(ValueError, match="onoise_total"):
        noise_split.split(noise_split.parse(text))


@pytest.mark.parametrize("text", ["onoise_total = 1e-4\nzt_ref = many\n", "onoise_total 1e-4\nzt_ref = 2000\n",
                                  "onoise_total = 1e-4\nzt_ref = \n"])
def test_garbled_line_fails(text):
    with pytest.raises(ValueError, match="line"):
        noise_split.parse(text)


def test_command_on_garbled_file_fails(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text(record().replace("zt_ref = ", "zt_ref = x"))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_split.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("noise_split: line 2")


def test_zero_transimpedance_fails():
    with pytest.raises(ValueError, match="transimpedance"):
        split(record(zt=0.0))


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
    lines = result.stdout.splitlines()
    assert "in_rf_main_na = 150.000" in lines
    assert not any(line.startswith("in_rf_replica_na") for line in lines)
    assert "noise split: no device in group rf_replica (no device name matches it)" in lines
