import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETLIST = """* tia_pair, extracted by Magic
.subckt tia_pair tia_in tia_out vss
X0 main_x tia_in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
C0 tia_in vss 4.5f
C1 tia_out tia_in 2.0f
C2 tia_out vss 0.012p
C3 vss main_x 800a
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "tia_pair.spice"
    path.write_text(text)
    return path


def test_capacitors_add_on_both_of_their_nets(tmp_path):
    total = wiring.net_capacitance(write(tmp_path, NETLIST))
    assert total["tia_in"] == pytest.approx(6.5)
    assert total["tia_out"] == pytest.approx(14.0)
    assert total["main_x"] == pytest.approx(0.8)


def test_devices_are_not_counted(tmp_path):
    total = wiring.net_capacitance(write(tmp_path, NETLIST))
    assert "main_x" in total and total["main_x"] < 1.0


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring.net_capacitance(write(tmp_path, NETLIST.replace("4.5f", "four")))


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
