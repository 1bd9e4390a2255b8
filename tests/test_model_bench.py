import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# The mutation test points this at a patched copy of the tree
SOURCE = Path(os.environ.get("MODEL_UNDER_TEST", ROOT))
sys.path.insert(0, str(SOURCE / "model"))
import bench  # noqa: E402
import receiver  # noqa: E402

BOLTZMANN = 1.380649e-23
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
    assert fitted[0] == pytest.approx(conductance, rel=1e-6, abs=0)
    assert fitted[1] == pytest.approx(capacitance, rel=1e-6, abs=0)


def test_unresolved_negative_conductance_is_held_at_zero():
    # 1 nS under 150 fF is below what 10 MHz to 5 GHz resolves; the capacitance must stay exact
    fitted = bench.conductance_and_capacitance(FREQ, -1e-9 + S * 150e-15, (10e6, 5e9))
    assert fitted[0] == 0
    assert fitted[1] == pytest.approx(150e-15, rel=1e-6, abs=0)


def test_negative_capacitance_is_kept_for_the_record_to_refuse():
    fitted = bench.conductance_and_capacitance(FREQ, 1e-3 - S * 20e-15, (10e6, 5e9))
    assert fitted[1] == pytest.approx(-20e-15, rel=1e-6, abs=0)


def test_narrow_band_fails():
    with pytest.raises(bench.BenchError, match="fewer than 5 points"):
        bench.conductance_and_capacitance(FREQ, S * 1e-15, (1.1e6, 1.2e6))


def test_white_and_flicker():
    density = 4e-22 * (1 + 2e6 / FREQ)
    white, corner = bench.white_and_flicker_fit(FREQ, density)
    assert white == pytest.approx(4e-22, rel=1e-6, abs=0)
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
    assert fitted["c_out_f"] == pytest.approx(80e-15, rel=1e-6, abs=0)
    assert fitted["g_in_s"] == 0
    assert fitted["c_io_f"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    # gate and feedback pin together
    assert fitted["c_in_f"] == pytest.approx(180e-15, rel=1e-6, abs=0)
    assert fitted["c_fb_f"] == pytest.approx(30e-15, rel=1e-6, abs=0)
    assert fitted["r_f_ohm"] == pytest.approx(2000.0, rel=1e-6)
    assert fitted["c_f_f"] == pytest.approx(20e-15, rel=1e-6, abs=0)
    # replica gate of 460 fF and its pin's 10 fF
    assert fitted["c_fb_replica_f"] == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert fitted["c_in_replica_f"] == pytest.approx(0.47e-12, rel=1e-6, abs=0)
    assert fitted["fit_error_y21"] < 1e-6


@pytest.mark.parametrize("cf, c_fb", [(20e-15, 30e-15), (45e-15, 5e-15)])
def test_tia_fit_keeps_cf_apart_from_the_pin(cf, c_fb):
    fitted = bench.fit_tia(FREQ, *tia_data(cf=cf, c_fb=c_fb))
    assert fitted["c_f_f"] == pytest.approx(cf, rel=1e-6, abs=0)
    assert fitted["c_in_f"] == pytest.approx(150e-15 + c_fb, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(3e9, 25e9), (25e9, 3e9)])
def test_driver_fit_orders_its_poles_and_keeps_the_sign(first, second):
    gain = -1.6 / ((1 + S / (2 * math.pi * first)) * (1 + S / (2 * math.pi * second)))
    fitted = bench.fit_driver(FREQ, gain, S * 40e-15)
    assert fitted["gain"] == pytest.approx(-1.6, rel=1e-4)
    assert fitted["f_pole1_hz"] == pytest.approx(3e9, rel=1e-3)
    assert fitted["f_pole2_hz"] == pytest.approx(25e9, rel=1e-3)
    assert fitted["c_in_f"] == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert fitted["g_in_s"] == 0
    assert fitted["fit_error_gain"] < 1e-6


@pytest.mark.parametrize("k, first, second", [(0.07, 2500.0, 8e6), (-0.07, 2500.0, 8e6), (0.05, 1300.0, 20e6)])
def test_loop_fit_recovers_the_integrator_and_its_second_pole(k, first, second):
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    transconductance = k / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    fitted = bench.fit_loop(freq, transconductance, 2e-6 + s * 17e-15, s * 16e-15)
    assert fitted["k_s"] == pytest.approx(k, rel=1e-4)
    assert fitted["f_integrator_hz"] == pytest.approx(first, rel=1e-3)
    assert fitted["f_second_pole_hz"] == pytest.approx(second, rel=1e-3)
    assert fitted["fit_error_k"] < 1e-6
    assert fitted["g_sink_s"] == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert fitted["c_sink_f"] == pytest.approx(17e-15, rel=1e-6, abs=0)
    assert fitted["g_pedestal_s"] == 0
    assert fitted["c_pedestal_f"] == pytest.approx(16e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("zero_hz", [300e3, -2e6])
def test_loop_fit_recovers_the_zero_of_a_second_path(zero_hz):
    # the high mode's K at ss_hot and 500 uA: a pole near 25 kHz, a zero and a second pole
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    zero = 1 / (2 * math.pi * zero_hz)
    transconductance = 6e-3 * (1 + s * zero) / ((1 + s / (2 * math.pi * 25e3)) * (1 + s / (2 * math.pi * 1.5e6)))
    fitted = bench.fit_loop(freq, transconductance, s * 17e-15, s * 16e-15)
    assert fitted["k_s"] == pytest.approx(6e-3, rel=1e-4, abs=0)
    assert fitted["f_integrator_hz"] == pytest.approx(25e3, rel=1e-3)
    assert fitted["f_second_pole_hz"] == pytest.approx(1.5e6, rel=1e-3)
    assert fitted["t_zero_s"] == pytest.approx(zero, rel=1e-3, abs=0)
    assert fitted["fit_error_k"] < 1e-6


def test_loop_fit_of_a_low_mode_integrator_leaves_no_zero():
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    fitted = bench.fit_loop(freq, 0.07 / ((1 + s / (2 * math.pi * 2500.0)) * (1 + s / (2 * math.pi * 8e6))),
                            s * 17e-15, s * 16e-15)
    # a zero in the band would show at 1 MHz as t_z of about 1.6e-7 s
    assert abs(fitted["t_zero_s"]) < 1e-11


def test_loop_fit_of_one_pole_reports_its_misfit():
    # a second pole at 3 MHz bends K inside the band; a fit with it far away would miss by tens of %
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    fitted = bench.fit_loop(freq, 0.07 / ((1 + s / (2 * math.pi * 2500.0)) * (1 + s / (2 * math.pi * 3e6))),
                            s * 17e-15, s * 16e-15)
    assert fitted["f_second_pole_hz"] == pytest.approx(3e6, rel=1e-3)


# NOISE
@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_amplifier_noise_leaves_out_four_kt_over_rf(temp_c):
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) / 2000.0
    amplifier, corner = bench.amplifier_noise(7e-22 + thermal, 2e6, 2000.0, temp_c)
    assert amplifier == pytest.approx(7e-22, rel=1e-9, abs=0)
    # the flicker part is the pair's own, so its corner grows as the white floor shrinks
    assert corner == pytest.approx(2e6 * (7e-22 + thermal) / 7e-22, rel=1e-9)


def test_pair_noise_below_its_rf_fails():
    with pytest.raises(bench.BenchError, match="no more than its Rf"):
        bench.amplifier_noise(1e-24, 2e6, 2000.0, 27.0)


# FIT ERRORS
def fitted_record(tia=0.0, driver=0.0, loop=0.0):
    return {"tia": {"fit_error_y21": tia}, "driver": {"fit_error_gain": driver}, "loop": {"fit_error_k": loop}}


@pytest.mark.parametrize("errors, name", [((0.08, 0.01, 0.0), "y21"), ((0.01, 0.08, 0.0), "gain"),
                                          ((0.0, 0.01, 0.08), "k")])
def test_fit_beyond_its_limit_fails(errors, name):
    with pytest.raises(bench.BenchError, match=f"fit {name} misses"):
        bench.check_fits(fitted_record(*errors))


def test_fits_inside_the_limit_pass():
    limit = bench.FIT_ERROR_LIMIT
    assert limit == 0.05
    bench.check_fits(fitted_record(limit, limit / 2, 0.0))
    with pytest.raises(bench.BenchError):
        bench.check_fits(fitted_record(limit * 1.001, 0.0, 0.0))
    with pytest.raises(bench.BenchError):
        bench.check_fits(fitted_record(float("nan"), 0.0, 0.0))


# NETLIST
def test_line_record_orders_the_ladder_and_values_its_parts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LINE)
    line = bench.line_record(bench.subcircuits(path), PARTS)
    assert line["nodes"] == ["in", "n1", "out"]
    assert line["shunt_f"]["n1"] == pytest.approx(25 * 2e-15 + 20 * 0.15e-15, rel=1e-6, abs=0)
    assert line["shunt_f"]["out"] == pytest.approx(2 * (100 * 2e-15 + 40 * 0.15e-15), rel=1e-6, abs=0)
    first, second = line["links"]
    assert first["bridge_f"] == pytest.approx(36 * 2e-15 + 24 * 0.15e-15, rel=1e-6, abs=0)
    assert second["bridge_f"] == 0
    coil = first["coils"][0]
    assert coil["l_h"] == pytest.approx(18.4e-9, rel=1e-9, abs=0)
    assert coil["r_ohm"] == pytest.approx(2 * math.pi * 1e9 * 18.4e-9 / 8, rel=1e-6)
    assert coil["c_wind_f"] == pytest.approx(10e-15, rel=1e-9, abs=0)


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
    assert bench.si_number("18.4n") == pytest.approx(18.4e-9, rel=1e-12, abs=0)
    assert bench.si_number("2meg") == pytest.approx(2e6, rel=1e-12)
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
    result = subprocess.run([sys.executable, str(SOURCE / "model" / "bench.py")], env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("model: SIGNOFF_DIR is not set")


def good_record():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import test_model
    return test_model.record()


@pytest.mark.parametrize("group, key, value, message", [
    ("tia", "c_in_f", -1e-15, "tia.c_in_f"),
    ("driver", "c_in_f", -1e-15, "driver.c_in_f"),
    ("tia", "r_f_ohm", -2000.0, "tia.r_f_ohm"),
    ("loop", "g_sink_s", -1e-6, "loop.g_sink_s"),
    ("offset", "pairs", [], "no matched pair"),
    ("offset", "pairs", [{"path": "sideways", "area_um2": 1.0, "avt_v_um": 5e-3, "gain_to_output": 1.0}],
     "unknown path"),
    ("loop", "k_s", "0.1", "loop.k_s"),
    ("line", "links", None, "line.links"),
    ("loop", "k_s", -0.1, "positive feedback"),
])
def test_bench_refuses_a_bad_record_with_a_message(tmp_path, monkeypatch, capsys, group, key, value, message):
    record = good_record()
    record[group][key] = value
    monkeypatch.setattr(bench, "block_record", lambda *args: record)
    monkeypatch.setattr(bench, "transistor_figures", lambda *args: {"zt_dbohm": 69.0, "bw_mhz": 1700.0,
                                                                    "f_low_khz": 500.0})
    for name, setting in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                          ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, setting)
    assert bench.main() == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("model: ")
    assert message in printed.err
    assert printed.out == ""


def test_bench_prints_the_filtered_figures(tmp_path, monkeypatch, capsys):
    record = good_record()
    model = receiver.Receiver(record)
    monkeypatch.setattr(bench, "block_record", lambda *args: record)
    monkeypatch.setattr(bench, "transistor_figures", lambda *args: {"zt_dbohm": 69.0, "bw_mhz": 1700.0,
                                                                    "f_low_khz": 500.0})
    # the receiver's own curve and noise are the model's, so both agreements read zero
    freq = np.logspace(3, 10, 281)
    np.savetxt(tmp_path / "zt_curve.txt", np.column_stack([freq, np.abs(model.transimpedance(freq))]))
    monkeypatch.setattr(bench, "noise_figure", lambda *args: model.noise()["total"])
    monkeypatch.setattr(bench.modes, "read_record", lambda path: record)
    monkeypatch.setattr(bench.modes, "figures", lambda record: {"model_high_zt_dbohm_100ua": 57.0})
    for name, setting in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                          ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, setting)
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    filtered = model.filtered_noise()["total"]
    assert float(printed["model_noise_filtered_na"]) == pytest.approx(filtered, rel=1e-5)
    assert float(printed["model_sens_oma_ua"]) == pytest.approx(model.sensitivity(filtered)["oma_ua"], rel=1e-5)
    assert float(printed["zt_curve_error_db"]) < 1e-3
    assert float(printed["noise_error_pct"]) < 1e-3
    assert printed["model_high_zt_dbohm_100ua"] == "57"
