import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, special

ROOT = Path(__file__).resolve().parents[1]
# The mutation test points this at a patched copy of the tree
SOURCE = Path(os.environ.get("MODEL_UNDER_TEST", ROOT))
sys.path.insert(0, str(SOURCE / "model"))
sys.path.insert(0, str(SOURCE / "tools"))
import prbs  # noqa: E402
import receiver  # noqa: E402
import records  # noqa: E402

Q_1E12 = 7.034484


def coil(name, inductance):
    return {"name": name, "l_h": inductance, "r_ohm": 0.0, "c_wind_f": 0.0}


def record():
    """A flat TIA of about 2 kohm with a 1.5 GHz driver pole and a 2 MHz low cutoff."""
    return {
        "corner": {"name": "test", "temp_c": 27.0},
        "photodiode": {"c_f": 0.3e-12},
        "line": {"nodes": ["in", "out"], "shunt_f": {},
                 "links": [{"from": "in", "to": "out", "coils": [coil("l1", 1e-15)], "bridge_f": 0.0}]},
        "tia": {"gm_s": 0.1, "f_cascode_hz": 1e15, "r_load_ohm": 1000.0, "c_out_f": 0.0, "g_in_s": 0.0,
                "c_in_f": 0.2e-12, "c_io_f": 0.0, "r_f_ohm": 2000.0, "c_f_f": 0.0, "c_in_replica_f": 0.5e-12,
                "noise_amp_a2_hz": 0.0, "noise_amp_corner_hz": 0.0},
        "driver": {"gain": -1.0, "f_pole1_hz": 1.5e9, "f_pole2_hz": 1e16, "g_in_s": 0.0, "c_in_f": 0.0,
                   "noise_v2_hz": 0.0, "noise_corner_hz": 0.0},
        "loop": {"k_s": 1.0, "f_integrator_hz": 1000.0, "f_second_pole_hz": 1e15, "t_zero_s": 0.0, "k_fast_s": 0.0, "f_fast_hz": 1e15, "g_sink_s": 0.0, "c_sink_f": 0.0, "g_pedestal_s": 0.0,
                 "c_pedestal_f": 0.0, "noise_sink_a2_hz": 0.0, "noise_sink_corner_hz": 0.0,
                 "noise_pedestal_a2_hz": 0.0, "noise_pedestal_corner_hz": 0.0},
        "offset": {"pairs": [{"block": "tia_pair", "device": "input", "path": "forward", "model": "nfet",
                              "area_um2": 10.0, "avt_v_um": 5e-3, "gain_to_output": 2.0}]},
    }


class Flat:
    """A receiver of flat transimpedance, no offset loop and no decision filter, for answers known by hand."""

    record = {"corner": {"name": "flat"}}

    def __init__(self, ohm, noise_na, sign=1.0):
        self.ohm, self.noise_na, self.sign = ohm, noise_na, sign

    def figures(self):
        return {"f_low_khz": 1000.0}

    def noise(self):
        return {"total": self.noise_na}

    def filtered_noise(self):
        return {"total": self.noise_na, "output_v": self.noise_na * 1e-9 * self.ohm, "reference_ohm": self.ohm}

    @staticmethod
    def decision_filter(freq):
        return np.ones(np.shape(freq), dtype=complex)

    def transimpedance(self, freq):
        return np.full(np.shape(freq), self.ohm, dtype=complex)

    def forward(self, freq):
        return self.sign * self.transimpedance(freq)

    def high_pass(self, freq):
        return np.ones(np.shape(freq), dtype=complex)


def run_lengths(bits):
    return records.longest_run(np.asarray(bits, dtype=np.uint8))


# PATTERN
def test_prbs31_first_bits_from_the_all_ones_seed():
    # b[n] = b[n-31] ^ b[n-28] with b[-1] to b[-31] all ones
    expected = [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6
    assert records.prbs31(62).tolist() == expected


def test_prbs31_against_a_bitwise_register():
    register, bits = (1 << 31) - 1, []
    for _ in range(5000):
        bit = ((register >> 30) ^ (register >> 27)) & 1
        register = ((register << 1) | bit) & ((1 << 31) - 1)
        bits.append(bit)
    assert records.prbs31(5000).tolist() == bits


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (5, (5, 3))])
def test_same_code_gives_the_prbs_tool_patterns(order, taps):
    assert records.lfsr(taps, 2**order - 1).tolist() == prbs.prbs(order)


@pytest.mark.parametrize("taps, period, ones", [((7, 6), 127, 64), ((5, 3), 31, 16)])
def test_period_and_balance_of_a_short_register(taps, period, ones):
    bits = records.lfsr(taps, 3 * period)
    assert np.array_equal(bits[:period], bits[period:2 * period])
    assert np.array_equal(bits[:period], bits[2 * period:])
    assert all(not np.array_equal(bits[:period], bits[shift:shift + period]) for shift in range(1, period))
    assert int(bits[:period].sum()) == ones


def test_bad_taps_fail():
    with pytest.raises(ValueError):
        records.lfsr((28, 31), 10)
    with pytest.raises(ValueError):
        records.lfsr((31, 28), 0)


def test_longest_run_in_both_orders():
    assert run_lengths([0, 1, 1, 1, 0, 0]) == 3
    assert run_lengths([0, 0, 1, 1, 1, 0]) == 3
    assert run_lengths([1, 0, 0, 0, 0, 1]) == 4


# PHOTOCURRENT
def test_edges_are_ramps_centred_on_the_boundaries():
    wave = records.photocurrent(np.array([0, 1, 1, 0], dtype=np.uint8), 8, 0.5).reshape(4, 8)
    assert wave[0].tolist() == pytest.approx([-0.5, -0.5, -0.5, -0.5, -0.5, -0.5, -0.5, -0.25])
    assert wave[1].tolist() == pytest.approx([0, 0.25, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5])
    assert wave[2].tolist() == pytest.approx([0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.25])
    assert wave[3].tolist() == pytest.approx([0, -0.25, -0.5, -0.5, -0.5, -0.5, -0.5, -0.5])


def test_pattern_wraps_around():
    wave = records.photocurrent(np.array([1, 0, 0, 0], dtype=np.uint8), 8, 0.5).reshape(4, 8)
    assert wave[0].tolist() == pytest.approx([0, 0.25, 0.5, 0.5, 0.5, 0.5, 0.5, 0.25])
    assert wave[3].tolist() == pytest.approx([-0.5, -0.5, -0.5, -0.5, -0.5, -0.5, -0.5, -0.25])


# FILTERING
def test_flat_response_scales_and_drops_the_mean():
    wave = records.photocurrent(records.prbs31(300), 8, 0.25)
    (output,) = records.filter_wave(wave, 1e-10, lambda freq: (np.full(freq.shape, 2.0 + 0j),))
    assert output == pytest.approx(2 * (wave - wave.mean()), abs=1e-12)


def test_phase_lag_delays_the_output():
    wave = records.photocurrent(records.prbs31(300), 8, 0.25)
    step = 1e-10
    (output,) = records.filter_wave(wave, step, lambda freq: (np.exp(-2j * np.pi * freq * 3 * step),))
    assert output == pytest.approx(np.roll(wave - wave.mean(), 3), abs=1e-9)


def test_records_see_the_decision_filter():
    model = receiver.Receiver(record())
    freq = np.array([1e6, 937.5e6, 3e9])
    output, baseline = records.receiver_responses(model)(freq)
    bessel = receiver.decision_filter(freq)
    assert abs(bessel[1]) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert output == pytest.approx(model.transimpedance(freq) * bessel, rel=1e-9, abs=0)
    assert baseline == pytest.approx(model.forward(freq) * (model.high_pass(freq) - 1) * bessel, rel=1e-9, abs=0)


def test_record_noise_is_the_filtered_noise():
    model = receiver.Receiver(record())
    figures = records.measure(model, {}, bits=2048, samples_per_ui=16)
    filtered = model.filtered_noise()
    assert figures["noise_filtered_na"] == pytest.approx(filtered["total"], rel=1e-12)
    assert figures["noise_out_mv"] == pytest.approx(filtered["output_v"] * 1e3, rel=1e-12)
    assert figures["sens_noise_only_oma_ua"] == pytest.approx(2 * Q_1E12 * filtered["total"] * 1e-3, rel=1e-5)


def test_single_pole_high_pass_droops_as_the_formula():
    f_low, samples, run = 5e6, 16, 31
    bits = np.zeros(2048, dtype=np.uint8)
    bits[1000:1000 + run] = 1
    wave = records.photocurrent(bits, samples, 0.125)

    def high_pass(freq):
        s = 2j * np.pi * freq
        return (s / (s + 2 * np.pi * f_low),)

    (output,) = records.filter_wave(wave, records.UI / samples, high_pass)
    first = output[1000 * samples + samples // 2]
    last = output[(1000 + run - 1) * samples + samples // 2]
    assert 1 - last / first == pytest.approx(records.droop(f_low, run - 1), rel=1e-3)


def test_droop_of_31_bits_by_hand():
    # 2 pi 485.787 kHz 31 x 800 ps = 0.0756968
    assert records.droop(485.787e3, 31) == pytest.approx(1 - math.exp(-0.0756968), rel=1e-6)
    assert records.droop(485.787e3, 31) == pytest.approx(0.0729027, rel=1e-5)
    assert records.droop(2 * 485.787e3, 31) > records.droop(485.787e3, 31)


# BIT ERROR RATIO
@pytest.mark.parametrize("one, zero", [(5e-3, 6e-3), (6e-3, 5e-3)])
def test_ber_of_a_rectangular_nrz_against_erfc(one, zero):
    sigma = 1e-3
    bits = np.array([1, 1, 1, 0, 0])
    levels = np.where(bits == 1, one, -zero)
    distances = levels * np.where(bits == 1, 1, -1)
    by_hand = (3 * 0.5 * math.erfc(one / (sigma * math.sqrt(2)))
               + 2 * 0.5 * math.erfc(zero / (sigma * math.sqrt(2)))) / 5
    assert math.exp(records.log_ber(distances, sigma)) == pytest.approx(by_hand, rel=1e-9, abs=0)


def test_bit_on_the_wrong_side_is_an_error():
    assert math.exp(records.log_ber([10.0, -10.0], 1.0)) == pytest.approx(0.5, rel=1e-12)


def test_far_open_eye_keeps_its_figure():
    log10_ber = records.log_ber([50.0, 50.0], 1.0) / math.log(10)
    assert log10_ber == pytest.approx(special.log_ndtr(-50.0) / math.log(10))
    assert records.format_ber(log10_ber).endswith("e-545")
    assert records.format_ber(math.log10(2.5e-12)) == "2.5e-12"


def test_log_ber_refuses_no_bits_and_no_noise():
    with pytest.raises(ValueError):
        records.log_ber([], 1.0)
    with pytest.raises(ValueError):
        records.log_ber([1.0], 0.0)


def test_best_phase_in_both_orders():
    assert records.best_index([-3.0, -5.0, -4.0]) == 1
    assert records.best_index([-4.0, -5.0, -3.0]) == 1
    assert records.best_index([-1.0, -2.0]) == 1
    assert records.best_index([-2.0, -1.0]) == 0
    assert records.best_index([-2.0, -2.0]) == 0
    with pytest.raises(ValueError):
        records.best_index([-1.0, float("nan")])


def test_bathtub_edges_interpolate_in_log_ber():
    curve = [-1.0, -5.0, -10.0, -14.0, -20.0, -16.0, -13.0, -8.0, -2.0]
    assert records.bathtub_span(curve, 4, -12.0) == pytest.approx((2.5, 6.2))
    assert records.bathtub_span(curve[::-1], 4, -12.0) == pytest.approx((1.8, 5.5))


def test_closed_bathtub_and_a_span_at_the_end():
    assert records.bathtub_span([-1.0, -3.0, -1.0], 1, -12.0) is None
    assert records.bathtub_span([-20.0, -20.0, -1.0], 0, -12.0) == pytest.approx((0.0, 1.0 + 8 / 19))


# SENSITIVITY
def test_clean_eye_needs_the_noise_only_amplitude():
    sigma = 1e-7
    amplitude, phase = records.smallest_amplitude([np.full(100, 0.5)], sigma, 1e-12)
    assert amplitude == pytest.approx(2 * Q_1E12 * sigma, rel=1e-3, abs=0)
    assert phase == 0


@pytest.mark.parametrize("rows, best", [((0.5, 0.4), 0), ((0.4, 0.5), 1)])
def test_sensitivity_takes_the_better_phase_in_both_orders(rows, best):
    sigma = 1e-7
    unit = [np.full(100, value) for value in rows]
    amplitude, phase = records.smallest_amplitude(unit, sigma, 1e-12)
    assert phase == best
    assert amplitude == pytest.approx(2 * Q_1E12 * sigma, rel=1e-3, abs=0)


@pytest.mark.parametrize("flip", [False, True])
def test_rare_close_bits_outweigh_a_good_mean(flip):
    # The phase with rare bits at 0.3 looks better at a low amplitude and worse at 1e-12.
    sigma = 1e-7
    even = np.full(10000, 0.45)
    rare = np.full(10000, 0.6)
    rare[0] = 0.3
    unit = [rare, even] if not flip else [even, rare]
    amplitude, phase = records.smallest_amplitude(unit, sigma, 1e-12)
    assert phase == (0 if flip else 1)
    assert amplitude == pytest.approx(Q_1E12 * sigma / 0.45, rel=1e-3, abs=0)


def test_closed_eye_has_no_sensitivity():
    unit = [np.array([0.5, -0.1, 0.5]), np.array([-0.5, 0.5, 0.5])]
    with pytest.raises(ValueError, match="closed"):
        records.smallest_amplitude(unit, 1e-7, 1e-12)


def test_optical_figures_match_the_model():
    expected = receiver.Receiver(record()).sensitivity(100.0)
    result = receiver.optical(2 * receiver.q_for_ber(1e-12) * 100e-9)
    for name in ("oma_ua", "oma_dbm", "average_dbm"):
        assert result[name] == pytest.approx(expected[name], rel=1e-9)


# WHOLE RECORD
def test_flat_receiver_gives_the_answer_by_hand():
    ohm, noise_na, bits, samples = 2000.0, 200.0, 2048, 16
    figures = records.measure(Flat(ohm, noise_na), {}, bits=bits, samples_per_ui=samples, amplitude_ua=20.0)
    assert figures["corner"] == "flat"
    assert figures["eye_amplitude_mv"] == pytest.approx(20e-6 * ohm * 1e3, rel=1e-9)
    assert figures["ones_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["zeros_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["wander_pp_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["noise_out_mv"] == pytest.approx(noise_na * 1e-9 * ohm * 1e3)

    # The FFT drops the record's mean, so the levels sit at 0.5 - mean and -0.5 - mean.
    guard = figures["guard_bits"]
    pattern = records.prbs31(guard + bits + records.TAIL_BITS)
    total = records.fft.next_fast_len(guard + bits + records.TAIL_BITS, real=True)
    mean = records.photocurrent(records.prbs31(total), samples, records.EDGE_S / records.UI).mean()
    measured = pattern[guard:guard + bits]
    ones, zeros = int(measured.sum()), bits - int(measured.sum())
    sigma = noise_na * 1e-9 * ohm

    def log10_ber(amplitude):
        ber = (ones * special.ndtr(-(0.5 - mean) * amplitude * ohm / sigma)
               + zeros * special.ndtr(-(0.5 + mean) * amplitude * ohm / sigma)) / bits
        return math.log10(ber)

    smallest = optimize.brentq(lambda amplitude: log10_ber(amplitude) + 12, 1e-7, 1e-5, xtol=1e-13)
    assert figures["sens_oma_ua"] == pytest.approx(smallest * 1e6, rel=2e-4)
    assert figures["sens_noise_only_oma_ua"] == pytest.approx(2 * Q_1E12 * noise_na * 1e-3, rel=1e-5)
    assert figures["sens_penalty_db"] == pytest.approx(
        10 * math.log10(smallest / (2 * Q_1E12 * noise_na * 1e-9)), abs=1e-3)

    # A 100 ps edge closes only the boundary sample of the 16, and each edge is interpolated.
    assert 14 / 16 <= figures["bathtub_width_ui"] < 1.0


def test_inverted_output_reads_as_a_closed_eye():
    figures = {}
    with pytest.raises(ValueError, match="closed"):
        records.measure(Flat(2000.0, 200.0, sign=-1.0), figures, bits=2048, samples_per_ui=16)
    assert float(figures["ber_best"]) > 0.1
    assert figures["bathtub_width_ui"] == 0.0


def test_model_record_through_the_command(tmp_path, capsys):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record()))
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\nin_rms_na = 100.0\nNote: Simulation executed from .control section\n")
    assert records.main([str(path), "--bits", "2048", "--samples-per-ui", "16", "--noise-log", str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    model_na = receiver.Receiver(record()).noise()["total"]
    assert float(printed["noise_model_na"]) == pytest.approx(model_na, rel=1e-5)
    assert float(printed["noise_bench_na"]) == 100.0
    assert float(printed["noise_difference_pct"]) == pytest.approx(model_na - 100.0, rel=1e-5)
    for name in ("ber_best", "bathtub_width_ui", "sens_oma_ua", "sens_oma_dbm", "sens_average_dbm",
                 "sens_penalty_db", "wander_pp_pct", "ones_spread_pct", "zeros_spread_pct", "droop_31_bits_pct"):
        assert name in printed
    assert float(printed["bathtub_width_ui"]) > 0.5
    assert float(printed["droop_31_bits_pct"]) == pytest.approx(
        100 * records.droop(float(printed["f_low_khz"]) * 1e3, 31), rel=1e-5)


# MISSING OR GARBLED INPUTS
def test_noise_log_gives_in_rms_na(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 85.000000\nin_rms_na = 169.157\n")
    assert records.read_noise_log(log) == 169.157


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 1\n",
    "in_sinks_na = 65.1\n",
    "in_rms_na = abc\n",
    "in_rms_na = nan\n",
    "in_rms_na = 0\n",
    "in_rms_na = 169.1\nin_rms_na = 170.2\n",
])
def test_noise_log_without_a_good_in_rms_na_fails(tmp_path, capsys, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        records.read_noise_log(log)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record()))
    assert records.main([str(path), "--bits", "2048", "--noise-log", str(log)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_noise_log_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record()))
    assert records.main([str(path), "--noise-log", str(tmp_path / "absent.log")]) == 1


def test_missing_or_garbled_record_fails(tmp_path):
    assert records.main([str(tmp_path / "absent.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": {"name": "tt", ')
    assert records.main([str(garbled)]) == 1
    broken = record()
    del broken["loop"]["k_s"]
    incomplete = tmp_path / "incomplete.json"
    incomplete.write_text(json.dumps(broken))
    assert records.main([str(incomplete)]) == 1


@pytest.mark.parametrize("option", [["--bits", "100"], ["--samples-per-ui", "7"], ["--amplitude-ua", "0"]])
def test_bad_options_fail(tmp_path, option):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record()))
    assert records.main([str(path), *option]) == 1


def test_command_line_fails_with_a_non_zero_exit(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), str(tmp_path / "absent.json")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
