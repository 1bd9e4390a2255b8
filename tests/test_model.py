import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import receiver  # noqa: E402

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parents[1]


def coil(name, inductance, resistance=0.0, winding=0.0):
    return {"name": name, "l_h": inductance, "r_ohm": resistance, "c_wind_f": winding}


def record(**changes):
    """A receiver with a short lossless line, a flat amplifier and a driver of gain -1."""
    base = {
        "corner": {"name": "test", "temp_c": 27.0},
        "photodiode": {"c_f": 0.3e-12},
        "line": {"nodes": ["in", "out"], "shunt_f": {},
                 "links": [{"from": "in", "to": "out", "coils": [coil("l1", 1e-15)], "bridge_f": 0.0}]},
        "tia": {"gm_s": 0.1, "f_cascode_hz": 1e15, "r_load_ohm": 1000.0, "c_out_f": 0.0, "g_in_s": 0.0,
                "c_in_f": 0.2e-12, "c_io_f": 0.0, "r_f_ohm": 2000.0, "c_f_f": 0.0, "c_in_replica_f": 0.5e-12,
                "noise_amp_a2_hz": 0.0, "noise_amp_corner_hz": 0.0},
        "driver": {"gain": -1.0, "f_pole1_hz": 1e15, "f_pole2_hz": 1e16, "g_in_s": 0.0, "c_in_f": 0.0,
                   "noise_v2_hz": 0.0, "noise_corner_hz": 0.0},
        "loop": {"k_s": 1.0, "f_integrator_hz": 10.0, "g_sink_s": 0.0, "c_sink_f": 0.0, "g_pedestal_s": 0.0,
                 "c_pedestal_f": 0.0, "noise_sink_a2_hz": 0.0, "noise_sink_corner_hz": 0.0,
                 "noise_pedestal_a2_hz": 0.0, "noise_pedestal_corner_hz": 0.0},
        "offset": {"pairs": []},
    }
    for path, value in changes.items():
        group, key = path.split("__")
        base[group][key] = value
    return base


# LINE
def test_constant_k_section_cuts_off_at_one_over_pi_root_lc():
    inductance, capacitance = 10e-9, 4e-12
    line = {"nodes": ["in", "out"], "shunt_f": {"in": capacitance / 2, "out": capacitance / 2},
            "links": [{"from": "in", "to": "out", "coils": [coil("l1", inductance)], "bridge_f": 0.0}]}
    freq = np.linspace(1e9, 2.5e9, 30001)
    s = 2j * math.pi * freq
    section = receiver.cascade(*[matrix for _, _, matrix in receiver.line_sections(s, line)])
    half_trace = np.abs((section[0, 0] + section[1, 1]).real / 2)
    cutoff = freq[np.nonzero(half_trace > 1)[0][0]]
    assert cutoff == pytest.approx(1 / (math.pi * math.sqrt(inductance * capacitance)), rel=1e-3)


def test_line_missing_a_link_fails():
    line = {"nodes": ["in", "mid", "out"], "shunt_f": {},
            "links": [{"from": "in", "to": "mid", "coils": [coil("l1", 1e-9)], "bridge_f": 0.0}]}
    with pytest.raises(ValueError, match="no link from mid"):
        receiver.line_sections(np.array([1j]), line)


def test_bridge_and_winding_capacitance_enter_the_line():
    line = {"nodes": ["in", "out"], "shunt_f": {"out": 1e-12},
            "links": [{"from": "in", "to": "out", "coils": [coil("l1", 1e-9, 2.0, 10e-15)], "bridge_f": 50e-15}]}
    s = np.array([2j * math.pi * 1e9])
    (_, _, first), (_, _, link), (_, _, last) = receiver.line_sections(s, line)
    assert first[1, 0][0] == pytest.approx(s[0] * 10e-15)
    assert last[1, 0][0] == pytest.approx(s[0] * 1.01e-12)
    expected = 1 / (1 / (2.0 + s[0] * 1e-9) + s[0] * 50e-15)
    assert link[0, 1][0] == pytest.approx(expected)


# TIA LOOP
def test_one_pole_tia_bandwidth_and_transimpedance():
    model = receiver.Receiver(record())
    gm, load, feedback, total = 0.1, 1e-3, 1 / 2000.0, 0.5e-12
    zt = (gm - feedback) / (feedback * (load + gm))
    pole = feedback * (load + gm) / (2 * math.pi * total * (load + feedback))
    figures = model.figures()
    assert 10 ** (figures["zt_dbohm"] / 20) == pytest.approx(zt, rel=1e-3)
    assert figures["bw_mhz"] * 1e6 == pytest.approx(pole, rel=0.01)


def test_input_impedance_is_rf_over_loop_gain():
    model = receiver.Receiver(record())
    gm, load, feedback = 0.1, 1e-3, 1 / 2000.0
    expected = (load + feedback) / (feedback * (load + gm))
    assert abs(model.input_impedance(np.array([1e3]))[0]) == pytest.approx(expected, rel=1e-3)


def test_driver_pole_sets_the_bandwidth_of_a_fast_tia():
    model = receiver.Receiver(record(driver__f_pole1_hz=500e6))
    gm, load, feedback, total = 0.1, 1e-3, 1 / 2000.0, 0.5e-12
    tia_pole = feedback * (load + gm) / (2 * math.pi * total * (load + feedback))

    def gain(f):
        return 1 / abs((1 + 1j * f / 500e6) * (1 + 1j * f / tia_pole))

    edge = optimize.brentq(lambda f: gain(f) - gain(50e6) / math.sqrt(2), 100e6, 5e9)
    assert model.figures()["bw_mhz"] * 1e6 == pytest.approx(edge, rel=0.01)


def test_offset_loop_sets_the_low_cutoff():
    # K = k / (1 + s / w_i) with G = Zt: the loop cuts off near k Zt f_i for k Zt >> 1
    model = receiver.Receiver(record(loop__k_s=0.1, loop__f_integrator_hz=10.0))
    zt = 10 ** (model.figures()["zt_dbohm"] / 20)
    assert model.figures()["f_low_khz"] * 1e3 == pytest.approx(0.1 * zt * 10.0, rel=0.02)


# NOISE
def test_rf_noise_is_four_kt_over_rf_at_the_input():
    model = receiver.Receiver(record())
    freq = np.array([1e6])
    density = model.noise_sources(freq)["rf"][0] / abs(model.transimpedance(freq)[0]) ** 2
    assert density == pytest.approx(4 * BOLTZMANN * 300.15 / 2000.0, rel=0.01)


def test_resistor_noise_integrates_over_the_band():
    # a flat 4kT/Rf to 1 GHz, far below the TIA pole, with the replica's Rf as loud as the main one
    model = receiver.Receiver(record(tia__c_in_f=1e-16, photodiode__c_f=1e-16, tia__c_in_replica_f=1e-16))
    noise = model.noise()
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 2000.0 * (1e9 - 10e3)) * 1e9
    assert noise["rf"] == pytest.approx(expected, rel=0.02)
    assert noise["replica"] == pytest.approx(expected, rel=0.02)
    assert noise["total"] == pytest.approx(math.sqrt(2) * expected, rel=0.02)


def test_driver_noise_is_divided_by_the_transimpedance():
    model = receiver.Receiver(record(driver__noise_v2_hz=1e-18))
    freq = np.array([1e6])
    density = model.noise_sources(freq)["driver"][0] / abs(model.transimpedance(freq)[0]) ** 2
    zt = abs(model.forward(freq)[0])
    assert density == pytest.approx(1e-18 / zt ** 2, rel=0.01)


# OFFSET AND SENSITIVITY
def test_offset_of_an_error_amplifier_pair():
    pair = {"block": "loop", "device": "xm1", "path": "error_amplifier", "model": "nfet", "area_um2": 40.0,
            "avt_v_um": 3.356e-3, "gain_to_output": 1.0}
    model = receiver.Receiver(record(offset__pairs=[pair]))
    assert model.offset()["total"] == pytest.approx(3 * math.sqrt(2) * 3.356 / math.sqrt(40), rel=1e-6)


def test_forward_offset_is_divided_by_the_loop_gain():
    pair = {"block": "tia_pair", "device": "input", "path": "forward", "model": "nfet", "area_um2": 10.0,
            "avt_v_um": 5e-3, "gain_to_output": 2.0}
    model = receiver.Receiver(record(loop__k_s=0.1, offset__pairs=[pair]))
    result = model.offset()
    raw = 3 * math.sqrt(2) * 5 / math.sqrt(10) * 2.0
    assert result["loop_gain_dc"] > 50
    assert result["total"] == pytest.approx(raw / (1 + result["loop_gain_dc"]), rel=1e-6)


def test_q_for_a_ber_of_1e_12():
    assert receiver.q_for_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert receiver.q_for_ber(1e-9) == pytest.approx(5.998, abs=1e-3)
    with pytest.raises(ValueError):
        receiver.q_for_ber(0.7)


def test_sensitivity_of_100_na():
    result = receiver.Receiver(record()).sensitivity(100.0)
    oma = 2 * 7.0345 * 100e-9
    assert result["oma_ua"] == pytest.approx(oma * 1e6, rel=1e-3)
    assert result["oma_dbm"] == pytest.approx(10 * math.log10(oma / receiver.RESPONSIVITY_A_W / 1e-3), abs=0.01)
    assert result["average_dbm"] < result["oma_dbm"]


def test_optical_power_of_2_ua():
    # 2 uA at 0.85 A/W is 2.353 uW of OMA; a 9 dB extinction ratio puts the average at 1.288 OMA / 2
    result = receiver.optical(2e-6)
    assert result["oma_ua"] == pytest.approx(2.0)
    assert result["oma_dbm"] == pytest.approx(-26.284, abs=0.002)
    assert result["average_dbm"] == pytest.approx(-28.194, abs=0.002)


# THE -3 DB CROSSING
def test_crossing_interpolates_in_log_frequency():
    freq = np.array([1e8, 1e9, 1e10])
    assert receiver.crossing(freq, np.array([1.0, 0.8, 0.6]), 0.7) == pytest.approx(10 ** 9.5)


def test_crossing_walks_downward_for_the_low_cutoff():
    freq = np.array([1e6, 1e5, 1e4])
    assert receiver.crossing(freq, np.array([1.0, 0.9, 0.5]), 0.7) == pytest.approx(10 ** 4.5)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never falls"):
        receiver.crossing(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 0.7)


# PARAMETER RECORD
def test_missing_key_fails():
    broken = record()
    del broken["tia"]["r_f_ohm"]
    with pytest.raises(ValueError, match="tia.r_f_ohm"):
        receiver.Receiver(broken)


def test_missing_group_fails():
    broken = record()
    del broken["driver"]
    with pytest.raises(ValueError, match="no group driver"):
        receiver.Receiver(broken)


@pytest.mark.parametrize("value", [float("nan"), "2k", None, True])
def test_garbled_value_fails(value):
    broken = record(tia__gm_s=value)
    with pytest.raises(ValueError, match="tia.gm_s"):
        receiver.Receiver(broken)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"corner": {"name": "tt", ')
    with pytest.raises(ValueError, match="cannot read"):
        receiver.read_record(path)
    assert receiver.main([str(path)]) == 1
    assert receiver.main([str(tmp_path / "absent.json")]) == 1


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record()))
    assert receiver.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "model_bw_mhz = " in printed and "model_sens_oma_dbm = " in printed


def test_record_is_not_changed_by_the_model():
    original = record()
    kept = copy.deepcopy(original)
    receiver.Receiver(original).figures()
    assert original == kept
