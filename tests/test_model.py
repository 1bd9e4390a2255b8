import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize, signal

ROOT = Path(__file__).resolve().parents[1]
# The mutation test points this at a patched copy of the tree
SOURCE = Path(os.environ.get("MODEL_UNDER_TEST", ROOT))
sys.path.insert(0, str(SOURCE / "model"))
import receiver  # noqa: E402

BOLTZMANN = 1.380649e-23
FOUR_KT = 4 * BOLTZMANN * 300.15

# the fixture's TIA by hand
GM, LOAD, FEEDBACK = 0.1, 1e-3, 1 / 2000.0
ZT_TIA = (GM - FEEDBACK) / (FEEDBACK * (LOAD + GM))
INPUT_F = 0.5e-12  # c_in and the photodiode

PAIR = {"block": "tia_pair", "device": "input", "path": "forward", "model": "nfet", "area_um2": 10.0,
        "avt_v_um": 5e-3, "gain_to_output": 2.0}


def coil(name, inductance, resistance=0.0, winding=0.0):
    return {"name": name, "l_h": inductance, "r_ohm": resistance, "c_wind_f": winding}


def record(**changes):
    """A receiver with a short lossless line, a flat amplifier and a driver of gain -1."""
    base = {
        "corner": {"name": "test", "temp_c": 27.0},
        "photodiode": {"c_f": 0.3e-12},
        "line": {"nodes": ["in", "out"], "shunt_f": {},
                 "links": [{"from": "in", "to": "out", "coils": [coil("l1", 1e-15)], "bridge_f": 0.0}]},
        "tia": {"gm_s": GM, "f_cascode_hz": 1e15, "r_load_ohm": 1 / LOAD, "c_out_f": 0.0, "g_in_s": 0.0,
                "c_in_f": 0.2e-12, "c_io_f": 0.0, "r_f_ohm": 1 / FEEDBACK, "c_f_f": 0.0, "c_in_replica_f": 0.5e-12,
                "noise_amp_a2_hz": 0.0, "noise_amp_corner_hz": 0.0},
        "driver": {"gain": -1.0, "f_pole1_hz": 1e15, "f_pole2_hz": 1e16, "g_in_s": 0.0, "c_in_f": 0.0,
                   "noise_v2_hz": 0.0, "noise_corner_hz": 0.0},
        "loop": {"k_s": 1.0, "f_integrator_hz": 10.0, "f_second_pole_hz": 1e15, "t_zero_s": 0.0, "k_fast_s": 0.0, "f_fast_hz": 1e15, "g_sink_s": 0.0, "c_sink_f": 0.0,
                 "g_pedestal_s": 0.0, "c_pedestal_f": 0.0, "noise_sink_a2_hz": 0.0, "noise_sink_corner_hz": 0.0,
                 "noise_pedestal_a2_hz": 0.0, "noise_pedestal_corner_hz": 0.0},
        "offset": {"pairs": [copy.deepcopy(PAIR)]},
    }
    for path, value in changes.items():
        group, key = path.split("__")
        base[group][key] = value
    return base


def input_density(model, name, freq=1e6):
    """A source's output density referred to the input through the model's transimpedance, A^2/Hz."""
    at = np.array([freq])
    return model.noise_sources(at)[name][0] / abs(model.transimpedance(at)[0]) ** 2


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
    assert first[1, 0][0] == pytest.approx(s[0] * 10e-15, rel=1e-9, abs=0)
    assert last[1, 0][0] == pytest.approx(s[0] * 1.01e-12, rel=1e-9, abs=0)
    expected = 1 / (1 / (2.0 + s[0] * 1e-9) + s[0] * 50e-15)
    assert link[0, 1][0] == pytest.approx(expected, rel=1e-9, abs=0)


# TIA LOOP
def test_one_pole_tia_bandwidth_and_transimpedance():
    model = receiver.Receiver(record())
    pole = FEEDBACK * (LOAD + GM) / (2 * math.pi * INPUT_F * (LOAD + FEEDBACK))
    figures = model.figures()
    assert 10 ** (figures["zt_dbohm"] / 20) == pytest.approx(ZT_TIA, rel=1e-3)
    assert figures["bw_mhz"] * 1e6 == pytest.approx(pole, rel=0.01)


def test_input_impedance_is_rf_over_loop_gain():
    model = receiver.Receiver(record())
    expected = (LOAD + FEEDBACK) / (FEEDBACK * (LOAD + GM))
    assert abs(model.input_impedance(np.array([1e3]))[0]) == pytest.approx(expected, rel=1e-3)


def test_driver_pole_sets_the_bandwidth_of_a_fast_tia():
    model = receiver.Receiver(record(driver__f_pole1_hz=500e6))
    tia_pole = FEEDBACK * (LOAD + GM) / (2 * math.pi * INPUT_F * (LOAD + FEEDBACK))

    def gain(f):
        return 1 / abs((1 + 1j * f / 500e6) * (1 + 1j * f / tia_pole))

    edge = optimize.brentq(lambda f: gain(f) - gain(50e6) / math.sqrt(2), 100e6, 5e9)
    assert model.figures()["bw_mhz"] * 1e6 == pytest.approx(edge, rel=0.01)


# OFFSET LOOP
def test_offset_loop_sets_the_low_cutoff():
    # K = k / (1 + s / w_i) with G = Zt: the loop cuts off near k Zt f_i for k Zt >> 1
    model = receiver.Receiver(record(loop__k_s=0.1, loop__f_integrator_hz=10.0))
    assert model.figures()["f_low_khz"] * 1e3 == pytest.approx(0.1 * ZT_TIA * 10.0, rel=0.02)


def test_loop_transconductance_has_two_poles():
    loop = record(loop__k_s=0.07, loop__f_integrator_hz=1500.0, loop__f_second_pole_hz=8e6)["loop"]
    freq = np.array([100.0, 1500.0, 1e6, 8e6])
    expected = 0.07 / ((1 + 1j * freq / 1500.0) * (1 + 1j * freq / 8e6))
    got = receiver.loop_transconductance(2j * math.pi * freq, loop)
    assert got == pytest.approx(expected, rel=1e-9, abs=0)


def test_loop_gain_at_dc_by_hand():
    # T(0) = k Zt of the TIA times the driver's -1 and the TIA's inversion
    model = receiver.Receiver(record(loop__k_s=0.1))
    assert model.loop_gain_dc == pytest.approx(0.1 * ZT_TIA, rel=1e-4)


@pytest.mark.parametrize("k", [-0.1, -1e-9])
def test_positive_feedback_is_refused(k):
    with pytest.raises(ValueError, match="positive feedback"):
        receiver.Receiver(record(loop__k_s=k))


def test_inverted_driver_reads_as_positive_feedback():
    with pytest.raises(ValueError, match="positive feedback"):
        receiver.Receiver(record(driver__gain=1.0))


# SERIES BRANCHES
def test_branch_at_its_corner_is_half_real():
    # s C / (1 + s tau) at w tau = 1 is w C (1 + j) / 2
    tau = 20e-12
    s = np.array([1j / tau])
    value = receiver.branch(s, {"c": 5e-15, "t": tau}, "c", "t")[0]
    assert value == pytest.approx(5e-15 / tau * (1 + 1j) / 2, rel=1e-12, abs=0)
    assert receiver.branch(s, {}, "c", "t")[0] == 0


def test_load_branch_lowers_the_gain_above_its_corner():
    # a flat TIA with a 40 fF branch behind 25 ps at its gain node, by hand at 2 GHz
    freq = np.array([2e9])
    s = 2j * math.pi * freq
    tia = record(tia__c_out_branch_f=40e-15, tia__tau_out_s=25e-12)["tia"]
    y22 = receiver.tia_admittances(s, tia)[3]
    expected = LOAD + FEEDBACK + s * 40e-15 / (1 + s * 25e-12)
    assert y22[0] == pytest.approx(expected[0], rel=1e-12, abs=0)


def test_port_branches_reach_their_nodes():
    freq = np.array([1e9])
    s = 2j * math.pi * freq
    loop = record(loop__c_sink_branch_f=10e-15, loop__tau_sink_s=16e-12,
                  loop__c_pedestal_branch_f=-7e-15, loop__tau_pedestal_s=23e-12)["loop"]
    assert receiver.sink_admittance(s, loop)[0] == pytest.approx((s * 10e-15 / (1 + s * 16e-12))[0], rel=1e-12, abs=0)
    assert receiver.pedestal_admittance(s, loop)[0] == pytest.approx((-s * 7e-15 / (1 + s * 23e-12))[0], rel=1e-12,
                                                                    abs=0)
    driver = record(driver__c_in_branch_f=16e-15, driver__tau_in_s=25e-12)["driver"]
    assert receiver.driver_admittance(s, driver)[0] == pytest.approx((s * 16e-15 / (1 + s * 25e-12))[0], rel=1e-12,
                                                                    abs=0)


def test_driver_branch_lowers_the_bandwidth():
    plain = receiver.Receiver(record(tia__c_out_f=100e-15)).figures()["bw_mhz"]
    loaded = receiver.Receiver(record(tia__c_out_f=100e-15, driver__c_in_branch_f=100e-15,
                                      driver__tau_in_s=1e-12)).figures()["bw_mhz"]
    assert loaded < 0.9 * plain


@pytest.mark.parametrize("change, message", [
    ({"tia__tau_f_s": -1e-12}, "tia.tau_f_s"),
    ({"loop__tau_pedestal_s": float("nan")}, "loop.tau_pedestal_s"),
    ({"driver__c_in_branch_f": "16f"}, "driver.c_in_branch_f"),
])
def test_garbled_branch_fails(change, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        receiver.Receiver(record(**change))


@pytest.mark.parametrize("change, key", [({"tia__c_out_branch_f": 36e-15}, "tia.c_out_branch_f"),
                                         ({"loop__tau_sink_s": 16e-12}, "loop.tau_sink_s")])
def test_branch_without_its_partner_fails(change, key):
    with pytest.raises(ValueError, match=key.replace(".", r"\.") + " without its partner"):
        receiver.Receiver(record(**change))


@pytest.mark.parametrize("change, key", [({"tia__f_lead_zero_hz": 4e9}, "tia.f_lead_zero_hz"),
                                         ({"tia__f_lead_pole_hz": 10e9}, "tia.f_lead_pole_hz")])
def test_lead_without_its_partner_fails(change, key):
    with pytest.raises(ValueError, match=key.replace(".", r"\.") + " without its partner"):
        receiver.Receiver(record(**change))


def test_garbled_lead_fails():
    with pytest.raises(ValueError, match=r"tia\.f_lead_zero_hz"):
        receiver.Receiver(record(tia__f_lead_zero_hz=-4e9, tia__f_lead_pole_hz=10e9))


def test_lead_lifts_the_transconductance_between_its_zero_and_pole():
    s = 2j * math.pi * np.array([4e9, 1e12])
    tia = {"f_lead_zero_hz": 4e9, "f_lead_pole_hz": 10e9}
    gain = receiver.lead(s, tia)
    assert abs(gain[0]) == pytest.approx(abs(1 + 1j) / abs(1 + 0.4j), rel=1e-9)
    assert abs(gain[1]) == pytest.approx(2.5, rel=1e-3)
    swapped = receiver.lead(s, {"f_lead_zero_hz": 10e9, "f_lead_pole_hz": 4e9})
    assert abs(swapped[1]) == pytest.approx(0.4, rel=1e-3)
    assert receiver.lead(s, {}) == 1


def test_negative_branch_is_kept():
    receiver.Receiver(record(tia__c_f_branch_f=-4.5e-15, tia__tau_f_s=23e-12))


# NOISE TABLES
def test_table_reads_in_log_log_and_extends_as_one_over_f_and_flat():
    table = {"f_hz": [1e6, 1e8, 1e9], "density": [4e-22, 1e-22, 1e-22]}
    freq = np.array([1e4, 1e5, 1e6, 1e7, 5e8, 1e9, 1e10])
    expected = [4e-20, 4e-21, 4e-22, 2e-22, 1e-22, 1e-22, 1e-22]
    assert receiver.tabled(table, freq) == pytest.approx(expected, rel=1e-12, abs=0)


def test_table_takes_the_place_of_white_and_flicker():
    white = receiver.Receiver(record(loop__noise_sink_a2_hz=2e-24, loop__noise_sink_corner_hz=0.0))
    freq = [1e3, 1e9]
    tabled = receiver.Receiver(record(loop__noise_sink_table={"f_hz": freq, "density": [2e-24, 2e-24]},
                                      loop__noise_sink_a2_hz=8e-24))
    assert tabled.noise()["sink"] == pytest.approx(white.noise()["sink"], rel=1e-9, abs=0)
    assert input_density(tabled, "sink") == pytest.approx(2e-24, rel=1e-6, abs=0)


def test_amplifier_table_counts_in_main_and_replica():
    table = {"f_hz": [1e3, 1e10], "density": [1e-22, 1e-22]}
    share, model = replica_share(tia__noise_amp_table=table)
    assert share == pytest.approx(model.noise_sources(np.array([1e6]))["amplifier"][0], rel=1e-4, abs=0)
    white = receiver.Receiver(record(tia__noise_amp_a2_hz=1e-22))
    assert input_density(model, "amplifier") == pytest.approx(input_density(white, "amplifier"), rel=1e-9, abs=0)


@pytest.mark.parametrize("table, message", [
    ({"f_hz": [1e6, 1e9], "density": [1e-22]}, "each with its density"),
    ({"f_hz": [1e9, 1e6], "density": [1e-22, 1e-22]}, "does not rise"),
    ({"f_hz": [1e6, 1e9], "density": [1e-22, -1e-22]}, r"density\[1\]"),
    ({"f_hz": [0.0, 1e9], "density": [1e-22, 1e-22]}, r"f_hz\[0\]"),
    ({"f_hz": [1e6], "density": [1e-22]}, "two or more"),
    ([1e6, 1e-22], "not a table"),
])
def test_malformed_noise_table_fails(table, message):
    with pytest.raises(ValueError, match=message):
        receiver.Receiver(record(driver__noise_table=table))


def test_noise_source_in_neither_form_fails():
    broken = record()
    del broken["loop"]["noise_pedestal_corner_hz"]
    with pytest.raises(ValueError, match="neither loop.noise_pedestal_table nor loop.noise_pedestal_a2_hz"):
        receiver.Receiver(broken)


# NOISE, EACH SOURCE BY HAND AT 1 MHZ
def test_rf_noise_is_four_kt_over_rf_at_the_input():
    # Rf's current enters the gate and leaves the gain node: (y11 + y21) / y21 = gm / (gm - 1/Rf) at low frequency
    model = receiver.Receiver(record())
    expected = FOUR_KT * FEEDBACK * (GM / (GM - FEEDBACK)) ** 2
    assert input_density(model, "rf") == pytest.approx(expected, rel=1e-4, abs=0)


def test_amplifier_noise_is_referred_through_the_feedback():
    # a current at the gain node is i y11 / y21 at the gate, with y11 = 1/Rf + s (c_in + C_pd)
    model = receiver.Receiver(record(tia__noise_amp_a2_hz=1e-22, tia__noise_amp_corner_hz=3e6))
    admittance = FEEDBACK ** 2 + (2 * math.pi * 1e6 * INPUT_F) ** 2
    expected = 1e-22 * 4 * admittance / (GM - FEEDBACK) ** 2
    assert input_density(model, "amplifier") == pytest.approx(expected, rel=1e-4, abs=0)


def test_sink_noise_is_a_current_at_the_input():
    model = receiver.Receiver(record(loop__noise_sink_a2_hz=2e-24, loop__noise_sink_corner_hz=3e6))
    assert input_density(model, "sink") == pytest.approx(2e-24 * 4, rel=1e-6, abs=0)


@pytest.mark.parametrize("freq", [1e6, 100e6])
def test_coil_loss_of_one_section_is_four_kt_r_through_the_photodiode(freq):
    # The loss voltage and the photocurrent both drive the loop photodiode - coil - TIA, so the
    # loss voltage refers to the input as e s C_pd at every frequency.
    line = {"nodes": ["in", "out"], "shunt_f": {},
            "links": [{"from": "in", "to": "out", "coils": [coil("l1", 5e-9, 12.0)], "bridge_f": 0.0}]}
    model = receiver.Receiver(record(line__links=line["links"]))
    expected = FOUR_KT * 12.0 * (2 * math.pi * freq * 0.3e-12) ** 2
    assert input_density(model, "coils", freq) == pytest.approx(expected, rel=1e-6, abs=0)


def test_replica_rf_matches_the_main_rf_when_its_gate_matches():
    model = receiver.Receiver(record())
    expected = FOUR_KT * FEEDBACK * (GM / (GM - FEEDBACK)) ** 2
    assert input_density(model, "replica") == pytest.approx(expected, rel=1e-4, abs=0)


def replica_share(**changes):
    """The replica's density at 1 MHz with the changes, less its Rf's alone."""
    freq = np.array([1e6])
    quiet = receiver.Receiver(record()).noise_sources(freq)["replica"][0]
    model = receiver.Receiver(record(**changes))
    return model.noise_sources(freq)["replica"][0] - quiet, model


def test_replica_amplifier_noise_counts_once_more():
    share, model = replica_share(tia__noise_amp_a2_hz=1e-22, tia__noise_amp_corner_hz=3e6)
    assert share == pytest.approx(model.noise_sources(np.array([1e6]))["amplifier"][0], rel=1e-4, abs=0)


def test_pedestal_noise_is_a_current_at_the_replica_input():
    share, model = replica_share(loop__noise_pedestal_a2_hz=3e-24, loop__noise_pedestal_corner_hz=1e6)
    expected = 3e-24 * 2 * abs(model.transimpedance(np.array([1e6]))[0]) ** 2
    assert share == pytest.approx(expected, rel=1e-4, abs=0)


def test_driver_noise_goes_out_through_its_gain():
    model = receiver.Receiver(record(driver__gain=-2.0, driver__noise_v2_hz=1e-18, driver__noise_corner_hz=1e6))
    freq = np.array([1e6])
    density = model.noise_sources(freq)["driver"][0]
    expected = 4 * 1e-18 * 2 * abs(model.high_pass(freq)[0]) ** 2
    assert density == pytest.approx(expected, rel=1e-9, abs=0)
    assert density / abs(model.transimpedance(freq)[0]) ** 2 == pytest.approx(2e-18 / ZT_TIA ** 2, rel=1e-4, abs=0)


def test_resistor_noise_integrates_over_the_band():
    # a flat 4kT/Rf to 1 GHz, far below the TIA pole, with the replica's Rf as loud as the main one
    model = receiver.Receiver(record(tia__c_in_f=1e-16, photodiode__c_f=1e-16, tia__c_in_replica_f=1e-16))
    noise = model.noise()
    expected = math.sqrt(FOUR_KT * FEEDBACK * (1e9 - 10e3)) * GM / (GM - FEEDBACK) * 1e9
    assert noise["rf"] == pytest.approx(expected, rel=2e-3)
    assert noise["replica"] == pytest.approx(expected, rel=2e-3)
    assert noise["total"] == pytest.approx(math.sqrt(2) * expected, rel=2e-3)


# DECISION FILTER
def test_decision_filter_edge_is_at_three_quarters_of_the_bit_rate():
    edge = optimize.brentq(lambda f: abs(receiver.decision_filter(np.array([f]))[0]) - 1 / math.sqrt(2), 1e8, 1e10)
    assert edge == pytest.approx(0.75 * 1.25e9, rel=0.01)
    assert abs(receiver.decision_filter(np.array([1e3]))[0]) == pytest.approx(1.0, rel=1e-9)


def test_decision_filter_is_fourth_order():
    # a fourth-order low-pass falls 80 dB a decade far above its edge
    high = np.abs(receiver.decision_filter(np.array([100e9, 1000e9])))
    assert 20 * math.log10(high[0] / high[1]) == pytest.approx(80.0, abs=0.1)


def test_white_noise_through_the_filter_has_its_noise_bandwidth():
    # Noise bandwidth by Parseval in time: the one-sided integral of |H|^2 is half that of h(t)^2.
    b, a = signal.bessel(4, 2 * math.pi * 937.5e6, btype="low", analog=True, norm="mag")
    time = np.linspace(0, 20e-9, 400001)
    _, impulse = signal.impulse((b, a), T=time)
    bandwidth = integrate.trapezoid(impulse ** 2, time) / 2
    assert bandwidth / 937.5e6 == pytest.approx(1.0464, abs=1e-3)

    # the driver's white noise alone, through a flat chain and a weak offset loop
    # at 0 K the resistors are silent
    model = receiver.Receiver(record(corner__temp_c=-273.15, driver__gain=-2.0, driver__noise_v2_hz=1e-18,
                                     loop__k_s=1e-6))
    noise = model.filtered_noise()
    assert noise["output_v"] ** 2 == pytest.approx(4 * 1e-18 * bandwidth, rel=2e-3)
    assert noise["reference_ohm"] == pytest.approx(2 * ZT_TIA, rel=1e-3)
    assert noise["total"] == pytest.approx(noise["output_v"] / noise["reference_ohm"] * 1e9, rel=1e-9)


def test_sensitivity_takes_the_filtered_noise():
    model = receiver.Receiver(record(driver__noise_v2_hz=1e-18))
    filtered = model.filtered_noise()["total"]
    assert model.sensitivity()["oma_ua"] == pytest.approx(2 * 7.0345 * filtered * 1e-3, rel=1e-4)
    assert model.sensitivity()["oma_ua"] == pytest.approx(model.sensitivity(filtered)["oma_ua"], rel=1e-12)


# OFFSET AND SENSITIVITY
def test_offset_of_an_error_amplifier_pair():
    pair = {"block": "loop", "device": "xm1", "path": "error_amplifier", "model": "nfet", "area_um2": 40.0,
            "avt_v_um": 3.356e-3, "gain_to_output": 1.0}
    model = receiver.Receiver(record(offset__pairs=[pair]))
    assert model.offset()["total"] == pytest.approx(3 * math.sqrt(2) * 3.356 / math.sqrt(40), rel=1e-6)


def test_forward_offset_is_divided_by_one_plus_the_loop_gain():
    model = receiver.Receiver(record(loop__k_s=0.1))
    raw = 3 * math.sqrt(2) * 5 / math.sqrt(10) * 2.0
    assert model.offset()["total"] == pytest.approx(raw / (1 + 0.1 * ZT_TIA), rel=1e-4)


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
    assert result["oma_ua"] == pytest.approx(2.0, rel=1e-12)
    assert result["oma_dbm"] == pytest.approx(-26.284, abs=0.002)
    assert result["average_dbm"] == pytest.approx(-28.194, abs=0.002)


# THE -3 DB CROSSING
def test_crossing_interpolates_in_log_frequency():
    freq = np.array([1e8, 1e9, 1e10])
    assert receiver.crossing(freq, np.array([1.0, 0.8, 0.6]), 0.7) == pytest.approx(10 ** 9.5, rel=1e-12)


def test_crossing_walks_downward_for_the_low_cutoff():
    freq = np.array([1e6, 1e5, 1e4])
    assert receiver.crossing(freq, np.array([1.0, 0.9, 0.5]), 0.7) == pytest.approx(10 ** 4.5, rel=1e-12)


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


@pytest.mark.parametrize("change, message", [
    ({"tia__c_in_f": -1e-15}, "tia.c_in_f"),
    ({"tia__c_f_f": -20e-15}, "tia.c_f_f"),
    ({"tia__c_in_replica_f": -0.5e-12}, "tia.c_in_replica_f"),
    ({"driver__c_in_f": -40e-15}, "driver.c_in_f"),
    ({"photodiode__c_f": -0.3e-12}, "photodiode.c_f"),
    ({"tia__r_f_ohm": -2000.0}, "tia.r_f_ohm"),
    ({"tia__r_load_ohm": 0.0}, "tia.r_load_ohm"),
    ({"tia__g_in_s": -1e-9}, "tia.g_in_s"),
    ({"loop__g_sink_s": -1e-6}, "loop.g_sink_s"),
    ({"loop__g_pedestal_s": -1e-6}, "loop.g_pedestal_s"),
    ({"loop__f_second_pole_hz": 0.0}, "loop.f_second_pole_hz"),
    ({"tia__noise_amp_a2_hz": -1e-22}, "tia.noise_amp_a2_hz"),
    ({"line__shunt_f": {"out": -1e-12}}, "line.shunt_f.out"),
])
def test_value_out_of_its_range_fails(change, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        receiver.Receiver(record(**change))


@pytest.mark.parametrize("links, message", [
    ([{"from": "in", "to": "out", "coils": [coil("l1", -1e-9)], "bridge_f": 0.0}], "l_h"),
    ([{"from": "in", "to": "out", "coils": [coil("l1", 1e-9, -2.0)], "bridge_f": 0.0}], "r_ohm"),
    ([{"from": "in", "to": "out", "coils": [coil("l1", 1e-9, 2.0, -1e-15)], "bridge_f": 0.0}], "c_wind_f"),
    ([{"from": "in", "to": "out", "coils": [coil("l1", 1e-9)], "bridge_f": -1e-15}], "bridge_f"),
    ([{"from": "in", "to": "out", "coils": [], "bridge_f": 0.0}], "no coils"),
    ([{"from": "in", "to": "out", "coils": [{"name": "l1"}], "bridge_f": 0.0}], "no l_h"),
    ([{"from": "in", "to": "out", "bridge_f": 0.0}], "no coils"),
    ("in-out", "not a list"),
    ([], "not a list"),
    (["in-out"], "not a table"),
])
def test_malformed_line_fails(links, message):
    with pytest.raises(ValueError, match=message):
        receiver.Receiver(record(line__links=links))


@pytest.mark.parametrize("nodes", ["in out", ["in"], ["in", 3]])
def test_malformed_nodes_fail(nodes):
    with pytest.raises(ValueError, match="line.nodes"):
        receiver.Receiver(record(line__nodes=nodes))


@pytest.mark.parametrize("pairs, message", [
    ([], "no matched pair"),
    ({}, "no matched pair"),
    ("xm1", "no matched pair"),
    ([dict(PAIR, path="sideways")], "unknown path"),
    ([dict(PAIR, area_um2=0.0)], "area_um2"),
    ([dict(PAIR, avt_v_um=-5e-3)], "avt_v_um"),
    ([dict(PAIR, gain_to_output="2")], "gain_to_output"),
    ([{key: value for key, value in PAIR.items() if key != "path"}], "no path"),
    (["xm1"], "not a table"),
])
def test_unknown_or_empty_pairs_fail(pairs, message):
    with pytest.raises(ValueError, match=message):
        receiver.Receiver(record(offset__pairs=pairs))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"corner": {"name": "tt", ')
    with pytest.raises(ValueError, match="cannot read"):
        receiver.read_record(path)
    assert receiver.main([str(path)]) == 1
    assert receiver.main([str(tmp_path / "absent.json")]) == 1


@pytest.mark.parametrize("broken", [
    record(offset__pairs=[]),
    record(tia__c_in_f=-1e-15),
    record(line__links="in-out"),
    record(loop__k_s=-0.1),
    [1, 2, 3],
])
def test_refused_record_gives_a_message(tmp_path, capsys, broken):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(broken))
    assert receiver.main([str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("model: ")
    assert printed.out == ""


def test_refused_record_ends_without_a_traceback(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record(line__links=[{"from": "in", "to": "out", "bridge_f": 0.0}])))
    result = subprocess.run([sys.executable, str(SOURCE / "model" / "receiver.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == "model: line link has no coils\n"
    assert result.stdout == ""


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record()))
    assert receiver.main([str(path)]) == 0
    printed = capsys.readouterr().out
    for name in ("model_bw_mhz", "model_sens_oma_dbm", "model_noise_filtered_na", "model_noise_total_na"):
        assert f"{name} = " in printed


def test_record_is_not_changed_by_the_model():
    original = record()
    kept = copy.deepcopy(original)
    receiver.Receiver(original).figures()
    assert original == kept


def test_loop_transconductance_adds_its_zero_and_fast_path():
    loop = record(loop__k_s=0.006, loop__f_integrator_hz=25e3, loop__f_second_pole_hz=1.5e6,
                  loop__t_zero_s=1 / (2 * math.pi * 600e3), loop__k_fast_s=2e-4, loop__f_fast_hz=300e3)["loop"]
    s = 2j * math.pi * np.array([300e3])
    expected = 0.006 * (1 + 0.5j) / ((1 + 12j) * (1 + 0.2j)) + 2e-4 / (1 + 1j)
    assert receiver.loop_transconductance(s, loop)[0] == pytest.approx(expected, rel=1e-12, abs=0)
