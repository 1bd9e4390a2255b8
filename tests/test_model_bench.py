import math
import os
import subprocess
import sys
import pathlib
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
# what tia_in holds beside the sink: 180 fF of gate and pin, Rf of 2 kohm with 20 fF
TIA = {"gm_s": 0.03, "f_cascode_hz": 20e9, "r_load_ohm": 300.0, "c_out_f": 80e-15, "g_in_s": 0.0, "c_in_f": 180e-15,
       "c_io_f": 0.0, "r_f_ohm": 2000.0, "c_f_f": 20e-15, "c_in_replica_f": 480e-15}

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
# v_d / v_in, the gain from tia_in to the outputs in the high mode at ss_hot
FORWARD = 1.8


def sunk(transconductance, port, forward=FORWARD):
    """k and y_sink of a loop deck whose sunk current is K v_d + Y_sink v_in, with v_d = forward v_in."""
    return transconductance + port / forward, transconductance * forward + port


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


def test_point_error_is_relative_or_a_share_of_its_scale():
    fitted, data = np.array([1.0, 2.0]), np.array([1.25, 2.0])
    assert bench.point_error(fitted, data) == pytest.approx(0.2, rel=1e-12, abs=0)
    assert bench.point_error(fitted, data, scale=np.array([10.0, 1.0])) == pytest.approx(0.025, rel=1e-12, abs=0)
    assert bench.point_error(data, fitted) == pytest.approx(0.25, rel=1e-12, abs=0)
    # the worst point last
    assert bench.point_error(fitted[::-1], data[::-1]) == pytest.approx(0.2, rel=1e-12, abs=0)
    assert bench.point_error(np.array([2.0, 1.0, 3.0]), np.array([2.0, 1.0, 2.0])) == pytest.approx(0.5, rel=1e-12,
                                                                                                    abs=0)


@pytest.mark.parametrize("conductance, capacitance, branch, tau", [
    (2e-6, 150e-15, 30e-15, 5e-12),
    (0.0, 34e-15, -4.5e-15, 23e-12),
    (5e-4, 21e-15, 5.4e-15, 23e-12),
])
def test_branch_fit_recovers_a_capacitance_behind_a_resistance(conductance, capacitance, branch, tau):
    data = conductance + S * capacitance + S * branch / (1 + S * tau)
    fitted = bench.branch_fit(FREQ, data, (10e6, 5e9))
    assert fitted[0] == pytest.approx(conductance, rel=1e-6, abs=0)
    assert fitted[1] == pytest.approx(capacitance, rel=1e-6, abs=0)
    assert fitted[2] == pytest.approx(branch, rel=1e-6, abs=0)
    assert fitted[3] == pytest.approx(tau, rel=1e-6, abs=0)


def test_branch_fit_of_plain_data_keeps_no_branch():
    fitted = bench.branch_fit(FREQ, 1e-3 + S * 20e-15, (10e6, 5e9))
    assert fitted[0] == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert fitted[1] == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert fitted[2:] == (0.0, 0.0)


@pytest.mark.parametrize("branch, kept", [(1e-25, False), (1e-17, True)])
def test_branch_fit_keeps_a_branch_only_above_the_floor(branch, kept):
    # behind 5 ps, 1e-25 F moves |Y| by at most 2.4e-12 on the band, under the floor, and 1e-17 F by 2.4e-4
    data = 1e-3 + S * 20e-15 + S * branch / (1 + S * 5e-12)
    fitted = bench.branch_fit(FREQ, data, (10e6, 5e9))
    assert fitted[1] == pytest.approx(20e-15, rel=1e-6, abs=0)
    if kept:
        assert fitted[2] == pytest.approx(branch, rel=1e-6, abs=0)
        assert fitted[3] == pytest.approx(5e-12, rel=1e-6, abs=0)
    else:
        assert fitted[2:] == (0.0, 0.0)


def test_noise_table_of_a_power_law_reads_exactly_between_its_points():
    density = 4e-22 * (1e6 / FREQ)
    table, error = bench.noise_table(FREQ, density)
    assert table["f_hz"] == FREQ.tolist()
    assert table["density"] == density.tolist()
    assert error == pytest.approx(0.0, abs=1e-12)


def test_noise_table_error_of_a_kink():
    # the middle point read from its neighbours in log-log is 2, against 1
    table, error = bench.noise_table(np.array([1e6, 2e6, 4e6]), np.array([1.0, 1.0, 4.0]))
    assert error == pytest.approx(1.0, rel=1e-12, abs=0)
    _, error = bench.noise_table(np.array([1e6, 2e6, 4e6]), np.array([4.0, 1.0, 1.0]))
    assert error == pytest.approx(1.0, rel=1e-12, abs=0)


def test_noise_table_at_or_below_its_floor_fails():
    with pytest.raises(bench.BenchError, match="floor"):
        bench.noise_table(FREQ, np.full_like(FREQ, 1e-22), floor=1e-22)


def tia_data(gm=0.03, pole=20e9, load=300.0, c_out=80e-15, c_in=150e-15, c_io=2e-15, rf=2000.0, cf=20e-15,
             c_fb=30e-15, c_fb_rep=10e-15, f_branch=(5.4e-15, 23e-12), out_branch=(36e-15, 22e-12), lead=None):
    feedback = 1 / rf + S * cf + S * f_branch[0] / (1 + S * f_branch[1])
    y11 = S * c_in
    y12 = -S * c_io
    gain = 1 if lead is None else (1 + S / (2 * math.pi * lead[0])) / (1 + S / (2 * math.pi * lead[1]))
    y21 = gm * gain / (1 + S / (2 * math.pi * pole)) - S * c_io
    y22 = 1 / load + S * c_out + S * out_branch[0] / (1 + S * out_branch[1]) + feedback
    return y11, y21, y12, y22, feedback, S * 0.46e-12, feedback + S * c_fb, feedback + S * c_fb_rep, feedback


def test_tia_fit_recovers_the_two_port():
    fitted = bench.fit_tia(FREQ, *tia_data())
    assert fitted["gm_s"] == pytest.approx(0.03, rel=1e-4)
    assert fitted["f_cascode_hz"] == pytest.approx(20e9, rel=1e-3)
    assert fitted["r_load_ohm"] == pytest.approx(300.0, rel=1e-6)
    assert fitted["c_out_f"] == pytest.approx(80e-15, rel=1e-6, abs=0)
    assert fitted["c_out_branch_f"] == pytest.approx(36e-15, rel=1e-6, abs=0)
    assert fitted["tau_out_s"] == pytest.approx(22e-12, rel=1e-6, abs=0)
    assert fitted["g_in_s"] == 0
    assert fitted["c_io_f"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    # gate and feedback pin together
    assert fitted["c_in_f"] == pytest.approx(180e-15, rel=1e-6, abs=0)
    assert fitted["r_f_ohm"] == pytest.approx(2000.0, rel=1e-6)
    assert fitted["c_f_f"] == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert fitted["c_f_branch_f"] == pytest.approx(5.4e-15, rel=1e-6, abs=0)
    assert fitted["tau_f_s"] == pytest.approx(23e-12, rel=1e-6, abs=0)
    # replica gate of 460 fF and its pin's 10 fF
    assert fitted["c_in_replica_f"] == pytest.approx(0.47e-12, rel=1e-6, abs=0)
    for name in bench.FITS["tia"]:
        if name != "noise":
            assert fitted[f"fit_error_{name}"] < 1e-6, name


def test_tia_fit_takes_the_lead_of_a_degenerated_pair():
    fitted = bench.fit_tia(FREQ, *tia_data(gm=0.01, lead=(4e9, 10e9)))
    assert fitted["gm_s"] == pytest.approx(0.01, rel=1e-3)
    assert fitted["f_lead_zero_hz"] == pytest.approx(4e9, rel=1e-2)
    assert fitted["f_lead_pole_hz"] == pytest.approx(10e9, rel=1e-2)
    assert fitted["fit_error_y21"] < 1e-3


def test_tia_fit_leaves_out_a_lead_the_data_lacks():
    fitted = bench.fit_tia(FREQ, *tia_data())
    assert "f_lead_zero_hz" not in fitted and "f_lead_pole_hz" not in fitted


def test_tia_fit_reports_the_misfit_of_each_admittance():
    # a 1 uS conductance at the gate that the fit holds at zero, and a sign-flipped branch in the load
    y11, y21, y12, y22, yf, y11_rep, y_fb, y_fb_rep, yf_rep = tia_data()
    fitted = bench.fit_tia(FREQ, y11 - 1e-6, y21, y12, y22, yf, y11_rep, y_fb, y_fb_rep, yf_rep)
    chosen = (FREQ >= 10e6) & (FREQ <= 5e9)
    worst = np.max(np.abs(1e-6 / (S[chosen] * 180e-15 - 1e-6)))
    assert fitted["fit_error_input"] == pytest.approx(worst, rel=1e-3)
    assert fitted["fit_error_load"] < 1e-6


@pytest.mark.parametrize("cf, c_fb", [(20e-15, 30e-15), (45e-15, 5e-15)])
def test_tia_fit_keeps_cf_apart_from_the_pin(cf, c_fb):
    fitted = bench.fit_tia(FREQ, *tia_data(cf=cf, c_fb=c_fb))
    assert fitted["c_f_f"] == pytest.approx(cf, rel=1e-6, abs=0)
    assert fitted["c_in_f"] == pytest.approx(150e-15 + c_fb, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(3e9, 25e9), (25e9, 3e9)])
def test_driver_fit_orders_its_poles_and_keeps_the_sign(first, second):
    gain = -1.6 / ((1 + S / (2 * math.pi * first)) * (1 + S / (2 * math.pi * second)))
    fitted = bench.fit_driver(FREQ, gain, S * 26e-15 + S * 16e-15 / (1 + S * 25e-12))
    assert fitted["gain"] == pytest.approx(-1.6, rel=1e-4)
    assert fitted["f_pole1_hz"] == pytest.approx(3e9, rel=1e-3)
    assert fitted["f_pole2_hz"] == pytest.approx(25e9, rel=1e-3)
    assert fitted["c_in_f"] == pytest.approx(26e-15, rel=1e-6, abs=0)
    assert fitted["c_in_branch_f"] == pytest.approx(16e-15, rel=1e-6, abs=0)
    assert fitted["tau_in_s"] == pytest.approx(25e-12, rel=1e-6, abs=0)
    assert fitted["g_in_s"] == 0
    assert fitted["fit_error_gain"] < 1e-6
    assert fitted["fit_error_input"] < 1e-6


@pytest.mark.parametrize("k, first, second", [(0.07, 2500.0, 8e6), (-0.07, 2500.0, 8e6), (0.05, 1300.0, 20e6)])
def test_loop_fit_recovers_the_integrator_and_its_second_pole(k, first, second):
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    transconductance = k / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    measured, y_sink = sunk(transconductance, 2e-6 + s * 17e-15)
    fitted = bench.fit_loop(freq, measured, y_sink, 2e-6 + s * 14e-15 + s * 68e-15 / (1 + s * 23e-12), TIA)
    assert fitted["k_s"] == pytest.approx(k, rel=1e-4)
    assert fitted["f_integrator_hz"] == pytest.approx(first, rel=1e-3)
    assert fitted["f_second_pole_hz"] == pytest.approx(second, rel=1e-3)
    assert fitted["fit_error_k"] < 1e-5
    assert fitted["g_sink_s"] == pytest.approx(2e-6, rel=5e-3, abs=0)
    assert fitted["c_sink_f"] == pytest.approx(17e-15, rel=5e-3, abs=0)
    assert fitted["c_sink_branch_f"] == 0
    assert fitted["g_pedestal_s"] == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert fitted["c_pedestal_f"] == pytest.approx(14e-15, rel=1e-6, abs=0)
    assert fitted["c_pedestal_branch_f"] == pytest.approx(68e-15, rel=1e-6, abs=0)
    assert fitted["tau_pedestal_s"] == pytest.approx(23e-12, rel=1e-6, abs=0)
    assert fitted["fit_error_sink"] < 1e-5
    assert fitted["fit_error_pedestal"] < 1e-6


def test_sink_misfit_is_a_share_of_the_node_at_tia_in():
    # a port conductance rising as the root of f, which no port form holds
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    sink = s * 33e-15 + 5e-6 * np.sqrt(freq / 100e6)
    k = 0.07 / ((1 + s / (2 * math.pi * 2500.0)) * (1 + s / (2 * math.pi * 8e6)))
    fitted = bench.fit_loop(freq, *sunk(k, sink), s * 16e-15, TIA)
    chosen = (freq >= 100e6) & (freq <= 5e9)
    branch = fitted["c_sink_branch_f"] / (1 + s[chosen] * fitted["tau_sink_s"])
    model = fitted["g_sink_s"] + s[chosen] * (fitted["c_sink_f"] + branch)
    node = 1 / 2000.0 + s[chosen] * (180e-15 + 20e-15) + sink[chosen]
    assert fitted["fit_error_sink"] == pytest.approx(np.max(np.abs(model - sink[chosen]) / np.abs(node)), rel=1e-3)
    assert fitted["fit_error_sink"] < bench.point_error(model, sink[chosen])


@pytest.mark.parametrize("fast", [2e-4, -1e-4])
def test_loop_fit_recovers_the_fast_path(fast):
    # the high mode's K at ss_cold and 100 uA: the integrator and a fast path near 640 kHz
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    transconductance = (0.37 / ((1 + s / (2 * math.pi * 1.5e3)) * (1 + s / (2 * math.pi * 3.4e6)))
                        + fast / (1 + s / (2 * math.pi * 640e3)))
    fitted = bench.fit_loop(freq, *sunk(transconductance, s * 17e-15), s * 16e-15, TIA)
    assert fitted["k_s"] == pytest.approx(0.37, rel=1e-4, abs=0)
    assert fitted["f_integrator_hz"] == pytest.approx(1.5e3, rel=1e-3)
    assert fitted["f_second_pole_hz"] == pytest.approx(3.4e6, rel=1e-2)
    assert fitted["k_fast_s"] == pytest.approx(fast, rel=1e-2, abs=0)
    assert fitted["f_fast_hz"] == pytest.approx(640e3, rel=1e-2)
    assert fitted["fit_error_k"] < 1e-5
    # above the band the fitted K still follows the data
    check = np.array([10e6, 100e6])
    exact = 0.37 / ((1 + 1j * check / 1.5e3) * (1 + 1j * check / 3.4e6)) + fast / (1 + 1j * check / 640e3)
    assert np.max(np.abs(receiver.loop_transconductance(2j * math.pi * check, fitted) / exact - 1)) < 1e-2


def test_loop_fit_recovers_the_zero_of_a_second_path():
    # the high mode's K at ss_hot and 500 uA, where the coarse sink leaves saturation
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    zero = 1 / (2 * math.pi * 440e3)
    transconductance = (6.5e-3 * (1 + s * zero) / ((1 + s / (2 * math.pi * 28e3)) * (1 + s / (2 * math.pi * 600e3)))
                        + 4e-5 / (1 + s / (2 * math.pi * 30e6)))
    fitted = bench.fit_loop(freq, *sunk(transconductance, s * 17e-15), s * 16e-15, TIA)
    # the fast path and the second pole may trade places, which leaves the same K
    assert fitted["f_integrator_hz"] == pytest.approx(28e3, rel=1e-6)
    assert fitted["k_s"] + fitted["k_fast_s"] == pytest.approx(6.54e-3, rel=1e-4, abs=0)
    assert fitted["fit_error_k"] < 1e-6
    check = np.array([1e3, 440e3, 10e6])
    exact = 6.5e-3 * (1 + 2j * math.pi * check * zero) / ((1 + 1j * check / 28e3) * (1 + 1j * check / 600e3)) \
        + 4e-5 / (1 + 1j * check / 30e6)
    fitted_k = receiver.loop_transconductance(2j * math.pi * check, fitted)
    # the fast path still carries a quarter of the port current at 100 MHz, where the port is fitted
    assert np.max(np.abs(fitted_k / exact - 1)) < 1e-2


@pytest.mark.parametrize("conductance, forward", [(0.41e-3, FORWARD), (0.41e-3, -FORWARD), (10e-6, FORWARD)])
def test_loop_fit_leaves_the_sink_port_out_of_k(conductance, forward):
    # the coarse sink in triode at ss_hot and 500 uA: its 0.41 mS at tia_in puts a floor of 0.23 mS under k
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    transconductance = 0.015 / ((1 + s / (2 * math.pi * 15e3)) * (1 + s / (2 * math.pi * 270e3)))
    fitted = bench.fit_loop(freq, *sunk(transconductance, conductance + s * 95e-15, forward), s * 16e-15, TIA)
    assert fitted["k_s"] == pytest.approx(0.015, rel=1e-4, abs=0)
    assert abs(fitted["k_fast_s"]) < 1e-3 * conductance / FORWARD
    assert fitted["g_sink_s"] == pytest.approx(conductance, rel=1e-4, abs=0)
    assert fitted["c_sink_f"] == pytest.approx(95e-15, rel=1e-3, abs=0)
    check = 2j * math.pi * np.array([1e6, 10e6, 100e6])
    exact = 0.015 / ((1 + check / (2 * math.pi * 15e3)) * (1 + check / (2 * math.pi * 270e3)))
    assert np.max(np.abs(receiver.loop_transconductance(check, fitted) / exact - 1)) < 1e-3


def test_loop_fit_of_a_low_mode_integrator_leaves_the_fast_path_negligible():
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    transconductance = 0.07 / ((1 + s / (2 * math.pi * 2500.0)) * (1 + s / (2 * math.pi * 8e6)))
    fitted = bench.fit_loop(freq, *sunk(transconductance, s * 17e-15), s * 16e-15, TIA)
    # at 1 MHz the integrator gives 0.17 mS; a fast path of 1 % of that would show
    assert abs(fitted["k_fast_s"]) < 1e-7
    assert fitted["fit_error_k"] < 1e-5


def test_loop_fit_of_one_pole_reports_its_misfit():
    # a second pole at 3 MHz bends K inside the band; a fit with it far away would miss by tens of %
    freq = np.logspace(2, 10, 161)
    s = 2j * math.pi * freq
    transconductance = 0.07 / ((1 + s / (2 * math.pi * 2500.0)) * (1 + s / (2 * math.pi * 3e6)))
    fitted = bench.fit_loop(freq, *sunk(transconductance, s * 17e-15), s * 16e-15, TIA)
    assert fitted["f_second_pole_hz"] == pytest.approx(3e6, rel=1e-3)


# NOISE
def write_density(path, freq, density):
    np.savetxt(path, np.column_stack([freq, density]))


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_amplifier_noise_leaves_out_four_kt_over_rf(tmp_path, temp_c):
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) / 2000.0
    amplifier = 7e-22 * (1 + (2e6 / FREQ) ** 2)
    write_density(tmp_path / "pair_noise.txt", FREQ, np.sqrt(amplifier + thermal))
    table, _ = bench.amplifier_noise(tmp_path / "pair_noise.txt", 2000.0, temp_c)
    assert table["f_hz"] == pytest.approx(FREQ, rel=1e-9, abs=0)
    assert table["density"] == pytest.approx(amplifier, rel=1e-6, abs=0)


def test_pair_noise_below_its_rf_fails(tmp_path):
    write_density(tmp_path / "pair_noise.txt", FREQ, np.full_like(FREQ, 1e-12))
    with pytest.raises(bench.BenchError, match="no more than its Rf"):
        bench.amplifier_noise(tmp_path / "pair_noise.txt", 2000.0, 27.0)


def test_noise_fit_squares_the_density(tmp_path):
    write_density(tmp_path / "driver_noise.txt", FREQ, np.full_like(FREQ, 3e-9))
    table, error = bench.noise_fit(tmp_path / "driver_noise.txt")
    assert table["density"] == pytest.approx(np.full_like(FREQ, 9e-18), rel=1e-6, abs=0)
    assert error == pytest.approx(0.0, abs=1e-12)


# FIT ERRORS
def fitted_record(**errors):
    record = {group: {f"fit_error_{name}": 0.0 for name in names} for group, names in bench.FITS.items()}
    for key, value in errors.items():
        group, name = key.split("__")
        record[group][f"fit_error_{name}"] = value
    return record


FIT_KEYS = [f"{group}__{name}" for group, names in bench.FITS.items() for name in names]


@pytest.mark.parametrize("key", FIT_KEYS)
def test_fit_beyond_its_limit_fails(key):
    group, name = key.split("__")
    with pytest.raises(bench.BenchError, match=f"{group} fit {name} misses"):
        bench.check_fits(fitted_record(**{key: 0.08}))


@pytest.mark.parametrize("key", FIT_KEYS)
def test_fit_without_an_error_fails(key):
    group, name = key.split("__")
    record = fitted_record()
    del record[group][f"fit_error_{name}"]
    with pytest.raises(bench.BenchError, match=f"{group} fit {name} records no error"):
        bench.check_fits(record)


def test_every_fit_of_the_record_is_checked():
    assert bench.FITS == {"tia": ["y21", "input", "replica_input", "reverse", "feedback", "load", "noise"],
                          "driver": ["gain", "input", "noise"],
                          "loop": ["k", "sink", "pedestal", "sink_noise", "pedestal_noise"]}


def test_fits_inside_the_limit_pass():
    assert bench.FIT_ERROR_LIMIT == 0.05
    assert bench.NOISE_TABLE_LIMIT == 0.02
    bench.check_fits(fitted_record(tia__y21=0.05, driver__gain=0.03, loop__sink=0.05, tia__noise=0.02))
    with pytest.raises(bench.BenchError):
        bench.check_fits(fitted_record(tia__y21=0.05 * 1.001))
    with pytest.raises(bench.BenchError, match="noise misses"):
        bench.check_fits(fitted_record(driver__noise=0.03))
    with pytest.raises(bench.BenchError):
        bench.check_fits(fitted_record(loop__pedestal=float("nan")))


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
    monkeypatch.setattr(bench, "high_curves", lambda *args: {})
    monkeypatch.setattr(bench.modes, "high_curve_errors",
                        lambda record, curves: {"model_high_zt_curve_error_db_500ua": 0.25})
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
    assert printed["model_high_zt_curve_error_db_500ua"] == "0.25"


# BLOCK RECORD WITH ITS DECKS STUBBED
def stub_decks(monkeypatch, pair_noise_error):
    """Every deck and netlist reader of block_record replaced by clean data, the pair's noise table given its error."""
    loop_freq = np.logspace(2, 10, 161)
    loop_s = 2j * math.pi * loop_freq
    columns = {
        "pair_y.txt": (FREQ, list(tia_data())),
        "driver_ac.txt": (FREQ, [-1.6 / ((1 + S / (2 * math.pi * 4e9)) * (1 + S / (2 * math.pi * 25e9))),
                                 S * 26e-15 + S * 16e-15 / (1 + S * 25e-12), 3.0 + 0 * S]),
        "loop_ac.txt": (loop_freq, [*sunk(0.07 / ((1 + loop_s / (2 * math.pi * 2500.0))
                                                   * (1 + loop_s / (2 * math.pi * 8e6))), loop_s * 33e-15),
                                    2e-6 + loop_s * 80e-15]),
    }
    table = {"f_hz": [1e6, 1e9], "density": [1e-22, 1e-22]}
    printed = {"tia_out_dc": 0.78, "sink_ua": 20.0, "ped_ua": 10.0, "gm_pair": 1e-4, "gm_fold": 1e-4,
               "gm_mirror": 1e-4}
    monkeypatch.setattr(bench, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench, "subcircuits", lambda path: {})
    monkeypatch.setattr(bench, "read_printed", lambda path: printed)
    monkeypatch.setattr(bench, "line_record", lambda blocks, parts: good_record()["line"])
    monkeypatch.setattr(bench, "read_complex", lambda path, count: columns[pathlib.Path(path).name])
    monkeypatch.setattr(bench, "amplifier_noise", lambda *args: (table, pair_noise_error))
    monkeypatch.setattr(bench, "noise_fit", lambda path: (table, 0.0))
    monkeypatch.setattr(bench, "mismatch_coefficients", lambda header: {"nfet": 5e-3})
    monkeypatch.setattr(bench, "mos_area", lambda *args, **kwargs: (10.0, "nfet"))
    # the second phase's decks are left out: their fits are checked in high_mode_record itself
    monkeypatch.setattr(bench, "high_mode_record", lambda *args: {})
    monkeypatch.setattr(bench, "supply_record", lambda *args: {})


def test_block_record_of_clean_data_holds_every_fit_error(tmp_path, monkeypatch):
    stub_decks(monkeypatch, 0.0)
    record = bench.block_record(tmp_path, "h", "n", "tt", 27.0)
    for group, names in bench.FITS.items():
        for name in names:
            assert record[group][f"fit_error_{name}"] < 1e-6, f"{group}.{name}"
    receiver.check_record(record)


def test_bench_exits_non_zero_when_a_fit_misses(tmp_path, monkeypatch, capsys):
    stub_decks(monkeypatch, 0.03)
    with pytest.raises(bench.BenchError, match="tia fit noise misses its data by 3 %"):
        bench.block_record(tmp_path, "h", "n", "tt", 27.0)
    for name, setting in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                          ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, setting)
    assert bench.main() == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("model: tia fit noise misses")
    assert printed.out == ""
