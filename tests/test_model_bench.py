import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(6, 10, 81)
S = 2j * math.pi * FREQ

LINE = """* test line
.subckt coil a b vss inductance=10n
Lcoil a mid {inductance}
.ends coil
.subckt line in out vss
Xl1 in n1 vss coil inductance=18.4n
Xcb1 in n1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 m=1 $ bridge
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
+ mult=1 m=1
Xl2 n1 out vss coil inductance=4.8n
Xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
.ends line
.subckt offset_loop a b vss
XM1 d1 a s vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 mult=4 m=4
XM2 d2 b s vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 mult=4 m=4
.ends
"""
# Parts of a MIM of 2 fF/um2 and 0.15 fF/um, and a 10 nH coil of Q 8 with 10 fF windings
PARTS = {"c_small": 25 * 2e-15 + 20 * 0.15e-15, "c_large": 400 * 2e-15 + 80 * 0.15e-15,
         "r_coil": 2 * math.pi * 1e9 * 10e-9 / 8, "l_coil": 10e-9, "c_wind": 10e-15}


# FITS
@pytest.mark.parametrize("conductance, capacitance", [(1e-3, 20e-15), (2e-6, 150e-15)])
def test_conductance_and_capacitance(conductance, capacitance):
    fitted = bench.conductance_and_capacitance(FREQ, conductance + S * capacitance, (10e6, 5e9))
    assert fitted[0] == pytest.approx(conductance, rel=1e-6)
    assert fitted[1] == pytest.approx(capacitance, rel=1e-6)


def test_narrow_band_fails():
    with pytest.raises(bench.BenchError, match="fewer than 5 points"):
        bench.conductance_and_capacitance(FREQ, S * 1e-15, (1.1e6, 1.2e6))


def test_white_and_flicker():
    density = 4e-22 * (1 + 2e6 / FREQ)
    white, corner = bench.white_and_flicker_fit(FREQ, density)
    assert white == pytest.approx(4e-22, rel=1e-6)
    assert corner == pytest.approx(2e6, rel=1e-6)


def test_noise_without_a_floor_fails():
    with pytest.raises(bench.BenchError, match="no white floor"):
        bench.white_and_flicker_fit(FREQ, 1e-20 * (1e6 / FREQ) ** 2)


def tia_data(gm=0.03, pole=20e9, load=300.0, c_out=80e-15, c_in=150e-15, c_io=2e-15, rf=2000.0, cf=20e-15,
             c_fb=30e-15, c_fb_rep=10e-15):
    feedback = 1 / rf + S * cf
    y11 = S * c_in
    y12 = -S * c_io
    y21 = gm / (1 + S / (2 * math.pi * pole)) - S * c_io
    y22 = 1 / load + S * c_out + feedback
    return y11, y21, y12, y22, feedback, S * 0.46e-12, feedback + S * c_fb, feedback + S * c_fb_rep, feedback


def test_tia_fit_recovers_the_two_port():
    fitted = bench.fit_tia(FREQ, *tia_data())
    assert fitted["gm_s"] == pytest.approx(0.03, rel=1e-4)
    assert fitted["f_cascode_hz"] == pytest.approx(20e9, rel=1e-3)
    assert fitted["r_load_ohm"] == pytest.approx(300.0, rel=1e-6)
    assert fitted["c_out_f"] == pytest.approx(80e-15, rel=1e-6)
    assert fitted["c_in_f"] == pytest.approx(180e-15, rel=1e-6, abs=0)
    assert fitted["c_fb_f"] == pytest.approx(30e-15, rel=1e-6, abs=0)
    assert fitted["r_f_ohm"] == pytest.approx(2000.0, rel=1e-6)
    assert fitted["c_f_f"] == pytest.approx(20e-15, rel=1e-6)
    assert fitted["c_in_replica_f"] == pytest.approx(0.47e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(3e9, 25e9), (25e9, 3e9)])
def test_driver_fit_orders_its_poles_and_keeps_the_sign(first, second):
    gain = -1.6 / ((1 + S / (2 * math.pi * first)) * (1 + S / (2 * math.pi * second)))
    fitted = bench.fit_driver(FREQ, gain, S * 40e-15)
    assert fitted["gain"] == pytest.approx(-1.6, rel=1e-4)
    assert fitted["f_pole1_hz"] == pytest.approx(3e9, rel=1e-3)
    assert fitted["f_pole2_hz"] == pytest.approx(25e9, rel=1e-3)
    assert fitted["c_in_f"] == pytest.approx(40e-15, rel=1e-6)


def test_loop_fit_recovers_the_integrator():
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    k = 0.07 / (1 + s / (2 * math.pi * 2500.0))
    fitted = bench.fit_loop(freq, k, s * 17e-15, s * 16e-15)
    assert fitted["k_s"] == pytest.approx(0.07, rel=1e-4)
    assert fitted["f_integrator_hz"] == pytest.approx(2500.0, rel=1e-3)
    assert fitted["c_sink_f"] == pytest.approx(17e-15, rel=1e-6)
    assert fitted["c_pedestal_f"] == pytest.approx(16e-15, rel=1e-6)


# NETLIST
def test_line_record_orders_the_ladder_and_values_its_parts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LINE)
    line = bench.line_record(bench.subcircuits(path), PARTS)
    assert line["nodes"] == ["in", "n1", "out"]
    assert line["shunt_f"]["n1"] == pytest.approx(25 * 2e-15 + 20 * 0.15e-15, rel=1e-6)
    assert line["shunt_f"]["out"] == pytest.approx(2 * (100 * 2e-15 + 40 * 0.15e-15), rel=1e-6)
    first, second = line["links"]
    assert first["bridge_f"] == pytest.approx(36 * 2e-15 + 24 * 0.15e-15, rel=1e-6)
    assert second["bridge_f"] == 0
    coil = first["coils"][0]
    assert coil["l_h"] == pytest.approx(18.4e-9)
    assert coil["r_ohm"] == pytest.approx(2 * math.pi * 1e9 * 18.4e-9 / 8, rel=1e-6)
    assert coil["c_wind_f"] == pytest.approx(10e-15)


def test_unknown_line_element_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LINE.replace("Xc2 out vss sky130_fd_pr__cap_mim_m3_1", "Xc2 out vss sky130_fd_pr__cap_vpp_08p6x07p8"))
    with pytest.raises(bench.BenchError, match="no place in the model"):
        bench.line_record(bench.subcircuits(path), PARTS)


def test_broken_ladder_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LINE.replace("Xl2 n1 out vss coil", "Xl2 n1 n2 vss coil"))
    with pytest.raises(bench.BenchError, match="not a ladder"):
        bench.line_record(bench.subcircuits(path), PARTS)


def test_mos_area_by_name_and_by_gate(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LINE)
    blocks = bench.subcircuits(path)
    assert bench.mos_area(blocks, "offset_loop", names=["xm1"]) == (40.0, "sky130_fd_pr__nfet_01v8")
    assert bench.mos_area(blocks, "offset_loop", gate="b")[0] == 40.0
    with pytest.raises(bench.BenchError):
        bench.mos_area(blocks, "offset_loop", gate="nowhere")


def test_si_numbers():
    assert bench.si_number("18.4n") == pytest.approx(18.4e-9)
    assert bench.si_number("2meg") == pytest.approx(2e6)
    with pytest.raises(bench.BenchError):
        bench.si_number("4.8x")


# FILES
def test_garbled_printed_value_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("tia_out_dc = 7.8e-01\nrep_out_dc = nan-ish\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_printed(path)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "pair_y.txt"
    np.savetxt(path, np.ones((20, 5)))
    with pytest.raises(bench.BenchError, match="expected 6 finite columns"):
        bench.read_complex(path, 2)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_complex(tmp_path / "absent.txt", 2)


def test_failing_simulation_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\nXnone a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(bench.BenchError, match="broken"):
        bench.run_deck("broken", tmp_path, tmp_path / "empty.spice", tmp_path / "empty.spice", source=deck)


def test_bench_outside_signoff_exits_non_zero():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
