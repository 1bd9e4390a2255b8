#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import fft, special

sys.path.insert(0, str(Path(__file__).resolve().parent))
import receiver  # noqa: E402

UI = 1 / receiver.BIT_RATE
PRBS31_TAPS = (31, 28)
PRBS31_LONGEST_RUN = 31
EDGE_S = 100e-12
AMPLITUDE_UA = 20.0  # peak-to-peak photocurrent of the PRBS7 eye row
BITS = 2**20
SAMPLES_PER_UI = 32
SCAN_UI = (-0.5, 3.0)  # sampling instant after the bit centre
TAIL_BITS = 8
GUARD_TIME_CONSTANTS = 25
MIN_GUARD_BITS = 1024
CHUNK = 2**18
BRACKET_STEPS = 40
BISECTION_TOLERANCE = 1e-4


# PATTERN
def lfsr(taps, count):
    """Fibonacci LFSR seeded with all ones, b[n] = b[n - long] ^ b[n - short], as in tools/prbs.py.

    The register is worked in blocks as long as the shorter tap, since no bit of a
    block depends on another bit of the same block.
    """
    long, short = taps
    if not 0 < short < long:
        raise ValueError(f"taps {taps} must be two stages, the longer first")
    if count < 1:
        raise ValueError("count must be at least 1")
    bits = np.ones(long + count, dtype=np.uint8)
    for start in range(long, long + count, short):
        stop = min(start + short, long + count)
        bits[start:stop] = bits[start - long:stop - long] ^ bits[start - short:stop - short]
    return bits[long:]


def prbs31(count):
    return lfsr(PRBS31_TAPS, count)


def longest_run(bits):
    changes = np.flatnonzero(np.diff(bits.astype(np.int8))) + 1
    edges = np.concatenate(([0], changes, [bits.size]))
    return int(np.diff(edges).max())


def photocurrent(bits, samples_per_ui, edge_ui):
    """Unit peak-to-peak NRZ about its mid level, taken as periodic.

    Every change of level is a linear ramp of edge_ui centred on the bit boundary,
    and sample j of bit k lies at (k + j / samples_per_ui) UI.
    """
    if not 0 < edge_ui < 1:
        raise ValueError("edge must be positive and shorter than the UI")
    levels = bits.astype(float) - 0.5
    previous = np.roll(levels, 1)
    following = np.roll(levels, -1)
    position = np.arange(samples_per_ui) / samples_per_ui
    wave = np.repeat(levels[:, None], samples_per_ui, axis=1)

    for column in np.flatnonzero(position < edge_ui / 2):
        wave[:, column] = previous + (levels - previous) * (position[column] / edge_ui + 0.5)
    for column in np.flatnonzero(position > 1 - edge_ui / 2):
        wave[:, column] = levels + (following - levels) * ((position[column] - 1) / edge_ui + 0.5)
    return wave.ravel()


# FILTERING
def filter_wave(wave, sample_s, responses):
    """The wave through each response, by circular FFT.

    responses(freq) returns a tuple of complex gains at the given positive
    frequencies. The DC bin is set to zero. The offset loop leaves only
    1 / (1 + T(0)) of the mean, and the model divides by zero at 0 Hz when a
    coil is lossless.
    """
    spectrum = fft.rfft(wave)
    freq = fft.rfftfreq(wave.size, sample_s)
    outputs = None
    for start in range(1, freq.size, CHUNK):
        stop = min(start + CHUNK, freq.size)
        gains = responses(freq[start:stop])
        if outputs is None:
            outputs = [np.zeros_like(spectrum) for _ in gains]
        for output, gain in zip(outputs, gains):
            if not np.all(np.isfinite(gain)):
                raise ValueError("response is not finite inside the band")
            output[start:stop] = spectrum[start:stop] * gain
    del spectrum
    return [fft.irfft(output, n=wave.size) for output in outputs]


def receiver_responses(model):
    """Output behind the decision filter, and the baseline the offset loop takes out of it, per ampere."""
    def responses(freq):
        forward = model.forward(freq) * model.decision_filter(freq)
        high_pass = model.high_pass(freq)
        return forward * high_pass, forward * (high_pass - 1)
    return responses


# BIT ERROR RATIO
def log_ber(distances, sigma):
    """Natural log of the mean of 0.5 erfc(d / (sigma sqrt 2)) over the bits.

    A bit on the wrong side of the threshold has a negative distance. The sum is
    taken in logs so that an open eye far above the noise keeps its figure.
    """
    distances = np.asarray(distances, dtype=float)
    if distances.size == 0:
        raise ValueError("no bits to count")
    if not sigma > 0:
        raise ValueError("noise must be positive")
    terms = special.log_ndtr(-distances / sigma)
    largest = terms.max()
    return float(largest + math.log(np.exp(terms - largest).sum()) - math.log(distances.size))


def best_index(values):
    """Index of the smallest value, the first on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ValueError("values must be a non-empty list of numbers")
    return int(np.argmin(values))


def bathtub_span(log10_ber, best, target_log10):
    """Edges, in fractional indices, of the span around best where BER stays at or below the target.

    Each edge is interpolated in log BER between the last phase inside and the
    first outside. A span that reaches the end of the list stops there. Returns
    None when the best phase itself misses the target.
    """
    log10_ber = np.asarray(log10_ber, dtype=float)
    if log10_ber[best] > target_log10:
        return None
    edges = []
    for step in (-1, 1):
        index = best
        while 0 <= index + step < log10_ber.size and log10_ber[index + step] <= target_log10:
            index += step
        edge = float(index)
        if 0 <= index + step < log10_ber.size:
            inside, outside = log10_ber[index], log10_ber[index + step]
            edge += step * (target_log10 - inside) / (outside - inside)
        edges.append(edge)
    return tuple(edges)


def format_ber(log10_value):
    if log10_value < -300:
        exponent = math.floor(log10_value)
        return f"{10 ** (log10_value - exponent):.3f}e{exponent}"
    return f"{10 ** log10_value:.4g}"


# SENSITIVITY
def threshold(distances, sigma, target, high):
    """Amplitude at which one open phase reaches the target log BER, below a passing high."""
    low = high / 2
    while log_ber(low * distances, sigma) <= target:
        low /= 2
    while high / low - 1 > BISECTION_TOLERANCE:
        middle = math.sqrt(low * high)
        if log_ber(middle * distances, sigma) <= target:
            high = middle
        else:
            low = middle
    return high


def smallest_amplitude(unit_distances, sigma, target_ber):
    """Smallest peak-to-peak photocurrent whose best phase reaches the target BER, and that phase.

    unit_distances holds one row of signed distances per phase for 1 A peak-to-peak.
    Every open phase gets its own threshold by bisection on the log of the
    amplitude, but only if it passes at the smallest threshold found so far, since
    its BER falls with amplitude. A tie goes to the earlier phase.
    """
    open_phases = [index for index, row in enumerate(unit_distances) if row.min() > 0]
    if not open_phases:
        raise ValueError("the eye is closed at every phase, so no amplitude reaches the target BER")
    target = math.log(target_ber)

    guess = receiver.q_for_ber(target_ber) * sigma / max(unit_distances[index].mean() for index in open_phases)
    trial = [log_ber(guess * unit_distances[index], sigma) for index in open_phases]
    order = [open_phases[position] for position in np.argsort(trial, kind="stable")]

    smallest = guess
    for _ in range(BRACKET_STEPS):
        if log_ber(smallest * unit_distances[order[0]], sigma) <= target:
            break
        smallest *= 2
    else:
        raise ValueError("no amplitude within the bracket reaches the target BER")
    smallest = threshold(unit_distances[order[0]], sigma, target, smallest)
    best = order[0]
    for index in order[1:]:
        if log_ber(smallest * unit_distances[index], sigma) > target:
            continue
        amplitude = threshold(unit_distances[index], sigma, target, smallest)
        if amplitude < smallest or (amplitude == smallest and index < best):
            smallest, best = amplitude, index
    return smallest, best


# WANDER
def droop(f_low_hz, run_bits, ui=UI):
    """Droop of a run of identical bits through a single-pole high-pass at f_low."""
    return 1 - math.exp(-2 * math.pi * f_low_hz * run_bits * ui)


# NOISE BENCH
def read_noise_log(path):
    """in_rms_na from the run.log of the noise bench."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read noise log {path}: {error}") from error
    found = re.findall(r"^\s*in_rms_na\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if not found:
        raise ValueError(f"noise log {path} has no in_rms_na")
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise ValueError(f"noise log {path}: in_rms_na is not a number: {found}") from None
    if len(values) > 1:
        raise ValueError(f"noise log {path} has differing in_rms_na values: {sorted(values)}")
    value = values.pop()
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"noise log {path}: in_rms_na must be positive, not {value}")
    return value


# RECORD THROUGH THE MODEL
def measure(model, figures, bits=BITS, samples_per_ui=SAMPLES_PER_UI, amplitude_ua=AMPLITUDE_UA):
    """Fill figures with the PRBS31 bathtub, sensitivity and wander of one model.

    Figures are added as they are found, so that those ahead of a failure can
    still be printed.
    """
    target_log10 = math.log10(receiver.BER_TARGET)
    summary = model.figures()
    noise = model.filtered_noise()
    noise_a = noise["total"] * 1e-9
    midband = noise["reference_ohm"]
    sigma = noise["output_v"]
    f_low_hz = summary["f_low_khz"] * 1e3

    # The first bits let the offset loop settle, because the FFT takes the record as periodic.
    guard = max(MIN_GUARD_BITS, math.ceil(GUARD_TIME_CONSTANTS / (2 * math.pi * f_low_hz * UI)))
    # The tail is stretched to a length the FFT factors well, since a large prime factor is slow.
    pattern = prbs31(fft.next_fast_len(guard + bits + TAIL_BITS, real=True))
    measured = pattern[guard:guard + bits].astype(bool)
    figures["corner"] = model.record["corner"]["name"]
    figures["bits"] = bits
    figures["guard_bits"] = guard
    figures["samples_per_ui"] = samples_per_ui
    figures["longest_run_bits"] = longest_run(measured)
    figures["zt_midband_ohm"] = midband
    figures["noise_filtered_na"] = noise["total"]
    figures["noise_out_mv"] = sigma * 1e3

    wave = photocurrent(pattern, samples_per_ui, EDGE_S / UI)
    output, baseline = filter_wave(wave, UI / samples_per_ui, receiver_responses(model))

    def sampled(signal, offset):
        start = guard * samples_per_ui + samples_per_ui // 2 + offset
        return signal[start::samples_per_ui][:bits]

    sign = np.where(measured, 1.0, -1.0)
    amplitude_a = amplitude_ua * 1e-6

    # BATHTUB AT THE INPUT AMPLITUDE
    offsets = np.arange(round(SCAN_UI[0] * samples_per_ui), round(SCAN_UI[1] * samples_per_ui) + 1)
    scan = np.array([log_ber(amplitude_a * sign * sampled(output, offset), sigma)
                     for offset in offsets]) / math.log(10)
    best = best_index(scan)
    span = bathtub_span(scan, best, target_log10)
    if span is not None and (span[0] == 0 or span[1] == offsets.size - 1):
        raise ValueError("the open eye reaches an end of the latency scan")
    figures["ber_best"] = format_ber(scan[best])
    figures["bathtub_width_ui"] = 0.0 if span is None else (span[1] - span[0]) / samples_per_ui

    # SENSITIVITY WITH ISI AND WANDER
    # At the input amplitude the best phase is set by the single worst bit, so the
    # search runs over one UI about the middle of the bathtub instead.
    centre = offsets[best] if span is None else offsets[0] + round((span[0] + span[1]) / 2)
    half = samples_per_ui // 2
    window = np.arange(centre - half, centre + half + 1)
    unit = [sign * sampled(output, offset) for offset in window]
    noise_only = receiver.optical(2 * receiver.q_for_ber(receiver.BER_TARGET) * noise_a)
    figures["sens_noise_only_oma_ua"] = noise_only["oma_ua"]
    smallest, phase = smallest_amplitude(unit, sigma, receiver.BER_TARGET)
    oma = receiver.optical(smallest)
    figures["sens_oma_ua"] = oma["oma_ua"]
    figures["sens_oma_dbm"] = oma["oma_dbm"]
    figures["sens_average_dbm"] = oma["average_dbm"]
    figures["sens_penalty_db"] = 10 * math.log10(oma["oma_ua"] / noise_only["oma_ua"])
    figures["sampling_phase_ps"] = window[phase] / samples_per_ui * UI * 1e12

    # LEVELS AND WANDER AT THE BEST PHASE
    levels = amplitude_a * sampled(output, window[phase])
    ones, zeros = levels[measured], levels[~measured]
    eye = ones.mean() - zeros.mean()
    figures["eye_amplitude_mv"] = eye * 1e3
    figures["ones_spread_pct"] = 100 * np.ptp(ones) / abs(eye)
    figures["zeros_spread_pct"] = 100 * np.ptp(zeros) / abs(eye)
    figures["wander_pp_pct"] = 100 * np.ptp(amplitude_a * sampled(baseline, window[phase])) / abs(eye)
    figures["f_low_khz"] = summary["f_low_khz"]
    figures["droop_31_bits_pct"] = 100 * droop(f_low_hz, PRBS31_LONGEST_RUN)
    return figures


def compare_noise(model, bench_na):
    model_na = model.noise()["total"]
    return {"noise_model_na": model_na, "noise_bench_na": bench_na,
            "noise_difference_pct": 100 * (model_na - bench_na) / bench_na}


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            value = f"{value:.6g}"
        print(f"{name} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long PRBS31 records through the receiver model.")
    parser.add_argument("record", help="parameter record (JSON) written by the model bench")
    parser.add_argument("--bits", type=int, default=BITS, help="length of the PRBS31 stretch")
    parser.add_argument("--samples-per-ui", type=int, default=SAMPLES_PER_UI)
    parser.add_argument("--amplitude-ua", type=float, default=AMPLITUDE_UA,
                        help="peak-to-peak photocurrent for the bathtub")
    parser.add_argument("--noise-log", help="run.log of the noise bench at the record's corner")
    args = parser.parse_args(argv)

    figures = {}
    try:
        if args.bits < 256:
            raise ValueError("bits must be at least 256")
        if args.samples_per_ui < 8 or args.samples_per_ui % 2:
            raise ValueError("samples per UI must be even and at least 8")
        if not (math.isfinite(args.amplitude_ua) and args.amplitude_ua > 0):
            raise ValueError("amplitude must be positive")
        model = receiver.Receiver(receiver.read_record(args.record))
        bench_na = read_noise_log(args.noise_log) if args.noise_log else None
        measure(model, figures, args.bits, args.samples_per_ui, args.amplitude_ua)
        if bench_na is not None:
            figures.update(compare_noise(model, bench_na))
    except ValueError as error:
        print_figures(figures)
        print(f"records: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
