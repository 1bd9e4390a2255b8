#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import eye  # noqa: E402
import prbs  # noqa: E402
import receiver  # noqa: E402
from settling import read_columns  # noqa: E402
from wrdata import read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange",
           "ff_cold": "tab:cyan"}
NOISE_CORNER = "ss_hot"
PAIR_CORNERS = ["tt", "ss_hot", "ff_cold"]
ZT_MIN_DBOHM = 63
ZT_BAND_HZ = (100e3, 10e9)
UI_S = 800e-12
PRBS_ORDER = 7
LEAD_BITS = 8
EYE_POINTS_PER_UI = 80
MIN_ROWS = 10
RSSI_CURRENTS_UA = [0, 1, 2, 5, 10, 20, 50, 100, 200, 500]
PSRR_BAND_HZ = (100e3, 1e9)
RAMP_CORNER = "tt"
MODES_CORNER = "tt"
MODES_CURRENTS_UA = [100, 500]
MODES_BAND_HZ = (100e3, 10e9)
RAMP_START_S = 6e-6
SIZE_IN = (6, 3.6)
DPI = 100


class PlotError(Exception):
    pass


# RUN FILES
def run_file(root, bench, corner, name):
    """A file of the run that signoff sim wrote under root/BENCH_CORNER."""
    folder = root / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def table(path, width):
    data = read_table(path)
    if data.shape[1] != width:
        raise PlotError(f"{path}: expected {width} columns, found {data.shape[1]}")
    if len(data) < MIN_ROWS:
        raise PlotError(f"{path}: only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: NaN or infinite values")
    return data


def scale(path, data, columns):
    """The shared scale of wrdata columns, which must agree and rise."""
    first = data[:, columns[0]]
    for column in columns[1:]:
        if not np.array_equal(first, data[:, column]):
            raise PlotError(f"{path}: scale columns disagree")
    if np.any(np.diff(first) <= 0):
        raise PlotError(f"{path}: scale does not rise")
    return first


def frequency(path, data, columns):
    freq = scale(path, data, columns)
    if freq[0] <= 0:
        raise PlotError(f"{path}: frequency is not positive")
    return freq


def model(root, corner):
    return receiver.Receiver(receiver.read_record(run_file(root, "model", corner, "model_record.json")))


# LOADING
def band_curve(root, bench, corner, name, limits):
    """A two-column wrdata curve of a run, on the frequency band given."""
    path = run_file(root, bench, corner, name)
    data = table(path, 2)
    freq = frequency(path, data, [0])
    chosen = (freq >= limits[0] * 0.999) & (freq <= limits[1] * 1.001)
    if np.count_nonzero(chosen) < MIN_ROWS:
        raise PlotError(f"{path}: too few points between {limits[0]:.3g} and {limits[1]:.3g} Hz")
    return path, freq[chosen], data[chosen, 1]


def load_zt(root):
    curves = {}
    for corner in CORNERS:
        path, freq, zt = band_curve(root, "model", corner, "zt_curve.txt", ZT_BAND_HZ)
        if np.any(zt <= 0):
            raise PlotError(f"{path}: |Zt| is not positive")
        fitted = np.abs(model(root, corner).transimpedance(freq))
        curves[corner] = (freq, 20 * np.log10(zt), 20 * np.log10(fitted))
    return curves


def load_noise(root):
    path = run_file(root, "noise", NOISE_CORNER, "noise_density.txt")
    data = table(path, 4)
    freq = frequency(path, data, [0, 2])
    density = data[:, 1]
    if np.any(density <= 0):
        raise PlotError(f"{path}: noise density is not positive")

    fitted = model(root, NOISE_CORNER)
    output = sum(fitted.noise_sources(freq).values())
    referred = np.sqrt(output) / np.abs(fitted.transimpedance(freq))
    return freq, density, referred


def eye_traces(root, bench, name):
    path = run_file(root, bench, "tt", name)
    t, v = eye.read_record(path)
    if len(t) < MIN_ROWS:
        raise PlotError(f"{path}: only {len(t)} rows")
    bits = prbs.prbs(PRBS_ORDER)
    start = prbs.pattern_start(0, len(bits), ui=UI_S, lead=LEAD_BITS)
    try:
        _, _, latency = eye.measure(t, v, bits, UI_S, start)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None

    # The best sampling instant can sit anywhere on a flat eye, so the traces are placed by the
    # mean phase of the zero crossings instead, and only the latency's whole UI is kept from it.
    end = start + latency + len(bits) * UI_S
    window = (t[:-1] >= start + latency - UI_S) & (t[1:] <= end)
    changes = np.nonzero(window & (np.sign(v[:-1]) != np.sign(v[1:])) & (v[:-1] != v[1:]))[0]
    if changes.size == 0:
        raise PlotError(f"{path}: output never crosses 0 V")
    crossings = t[changes] - v[changes] * (t[changes + 1] - t[changes]) / (v[changes + 1] - v[changes])
    phase = np.angle(np.mean(np.exp(2j * np.pi * (crossings - start) / UI_S))) / (2 * np.pi) * UI_S
    delay = phase + UI_S * np.round((latency - phase) / UI_S)

    # one trace of two UI per bit, bit k in the middle, leaving out the ends of the pattern
    offsets = np.linspace(0, 2 * UI_S, 2 * EYE_POINTS_PER_UI + 1)
    edges = start + delay + (np.arange(1, len(bits) - 1) - 0.5) * UI_S
    return offsets, np.interp(edges[:, None] + offsets[None, :], t, v)


def load_eye(root):
    return eye_traces(root, "prbs7", "prbs7.txt")


def load_overload(root):
    return eye_traces(root, "overload", "overload.txt")


def printed(path, name):
    """The last 'name = value' line of a run log."""
    matches = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", path.read_text(), re.MULTILINE)
    if not matches:
        raise PlotError(f"{path}: no {name} printed")
    return float(matches[-1])


def load_rssi(root):
    """rssi and its error against the photocurrent, from runs of the rssi bench with iph_ua set."""
    curves = {}
    for corner in CORNERS:
        errors = []
        for current in RSSI_CURRENTS_UA:
            folder = root / f"rssi_{corner}" / "spec" / "rssi" / f"{corner}_iph_ua_{float(current)}"
            path = folder / "run.log"
            if not path.is_file():
                raise PlotError(f"{path} is missing")
            errors.append(printed(path, "rssi_error_ua"))
        current = np.array(RSSI_CURRENTS_UA, dtype=float)
        curves[corner] = (current, current + np.array(errors), np.array(errors))
    return curves


def load_psrr(root):
    curves = {}
    for corner in CORNERS:
        _, freq, rejection = band_curve(root, "psrr", corner, "psrr_curve.txt", PSRR_BAND_HZ)
        curves[corner] = (freq, rejection)
    return curves


def load_ramp(root):
    path = run_file(root, "ramp", RAMP_CORNER, "ramp.txt")
    t, vdiff, high, iph, _ = read_columns(path, 4)
    if len(t) < MIN_ROWS:
        raise PlotError(f"{path}: only {len(t)} rows")
    if not np.all(np.isfinite(np.array([t, vdiff, high, iph]))):
        raise PlotError(f"{path}: NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise PlotError(f"{path}: time does not rise")
    # the ramp starts once the wake-up at 20 uA has settled
    kept = t >= RAMP_START_S
    t, vdiff, high, iph = t[kept], vdiff[kept], high[kept], iph[kept]
    log = path.parent / "run.log"
    thresholds = (printed(log, "set_ua"), printed(log, "clear_ua"))
    return t, iph, high, vdiff, thresholds


def load_wakeup(root):
    path = run_file(root, "wakeup", "tt", "wakeup.txt")
    t, vdiff, _, idd, pd, _ = read_columns(path, 5)
    if len(t) < MIN_ROWS:
        raise PlotError(f"{path}: only {len(t)} rows")
    if not np.all(np.isfinite(np.array([t, vdiff, idd, pd]))):
        raise PlotError(f"{path}: NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return t, pd, vdiff, idd


def load_zin(root):
    curves = {}
    for corner in PAIR_CORNERS:
        path = run_file(root, "tia_pair", corner, "zin.txt")
        data = table(path, 8)
        freq = frequency(path, data, [0, 2, 4, 6])
        curves[corner] = (freq, np.abs(data[:, 1] + 1j * data[:, 3]))
    return curves


def load_modes(root):
    """Zt of the low mode at 10 uA and of the high mode at each current, from the ac_high runs."""
    curves = {}
    for current in MODES_CURRENTS_UA:
        folder = root / f"ac_high_{MODES_CORNER}" / "spec" / "ac_high" / f"{MODES_CORNER}_iph_ua_{current:.1f}"
        if not folder.is_dir():
            raise PlotError(f"no run folder {folder}")
        for name, label in (("zt_high_curve.txt", f"high mode, {current} uA"), ("zt_low_curve.txt", "low mode, 10 uA")):
            path = folder / name
            if not path.is_file():
                raise PlotError(f"{path} is missing")
            data = table(path, 2)
            freq = frequency(path, data, [0])
            chosen = (freq >= MODES_BAND_HZ[0] * 0.999) & (freq <= MODES_BAND_HZ[1] * 1.001)
            if np.count_nonzero(chosen) < MIN_ROWS:
                raise PlotError(f"{path}: too few points in the band")
            if np.any(data[chosen, 1] <= 0):
                raise PlotError(f"{path}: |Zt| is not positive")
            curves[label] = (freq[chosen], 20 * np.log10(data[chosen, 1]))
    return curves


# DRAWING
def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def draw_zt(curves, path):
    fig, (axis,) = figure()
    for corner, (freq, zt, fitted) in curves.items():
        axis.semilogx(freq, zt, color=COLOURS[corner], linewidth=1.2, label=corner)
        axis.semilogx(freq, fitted, color=COLOURS[corner], linewidth=1.2, linestyle="--")
    axis.axhline(ZT_MIN_DBOHM, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(*ZT_BAND_HZ)
    low = min(min(zt.min(), fitted.min()) for _, zt, fitted in curves.values())
    high = max(max(zt.max(), fitted.max()) for _, zt, fitted in curves.values())
    axis.set_ylim(max(low, ZT_MIN_DBOHM - 20) - 2, high + 3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|Zt| (dBohm)")
    axis.set_title("Receiver transimpedance")
    handles, labels = axis.get_legend_handles_labels()
    handles += [Line2D([], [], color="grey", linewidth=1.2),
                Line2D([], [], color="grey", linewidth=1.2, linestyle="--"),
                Line2D([], [], color="grey", linewidth=0.8, linestyle=":")]
    labels += ["transistors", "model", f"{ZT_MIN_DBOHM} dBohm"]
    axis.legend(handles, labels, fontsize=7, ncol=2, loc="lower center")
    axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    save(fig, path)


def draw_noise(curves, path):
    freq, density, fitted = curves
    fig, (axis,) = figure()
    axis.loglog(freq, density * 1e12, color=COLOURS[NOISE_CORNER], linewidth=1.2, label="transistors")
    axis.loglog(freq, fitted * 1e12, color=COLOURS[NOISE_CORNER], linewidth=1.2, linestyle="--",
                label="model")
    axis.set_xlim(freq[0], freq[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (pA/$\\sqrt{\\mathrm{Hz}}$)")
    axis.set_title(f"Input-referred noise current, {NOISE_CORNER}")
    axis.legend(fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    save(fig, path)


def draw_eye(curves, path, title="PRBS7 eye at 1.25 Gb/s, tt"):
    offsets, traces = curves
    fig, (axis,) = figure()
    segments = np.stack([np.broadcast_to(offsets * 1e12, traces.shape), traces * 1e3], axis=-1)
    axis.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.6, alpha=0.3))
    axis.set_xlim(0, 2 * UI_S * 1e12)
    margin = 0.1 * np.ptp(traces) * 1e3
    axis.set_ylim(traces.min() * 1e3 - margin, traces.max() * 1e3 + margin)
    axis.set_xlabel("Time (ps)")
    axis.set_ylabel("v(outp) - v(outn) (mV)")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    save(fig, path)


def draw_wakeup(curves, path):
    t, pd, vdiff, idd = curves
    fig, axes = figure(3)
    time_us = t * 1e6
    for axis, value, label in zip(axes, [pd, vdiff * 1e3, idd * 1e3], ["pd (V)", "vdiff (mV)", "idd (mA)"]):
        axis.plot(time_us, value, color="black", linewidth=1.0)
        axis.set_ylabel(label, fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Wake-up from power-down, tt", fontsize=11)
    axes[-1].set_xlabel("Time (us)", fontsize=9)
    axes[-1].set_xlim(time_us[0], time_us[-1])
    fig.tight_layout(h_pad=0.3)
    save(fig, path)


def draw_by_corner(curves, path, limits, ylabel, title):
    fig, (axis,) = figure()
    for corner, (freq, value) in curves.items():
        axis.semilogx(freq, value, color=COLOURS[corner], linewidth=1.2, label=corner)
    axis.set_xlim(*limits)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    save(fig, path)


def draw_zin(curves, path):
    limits = (min(freq[0] for freq, _ in curves.values()), max(freq[-1] for freq, _ in curves.values()))
    draw_by_corner(curves, path, limits, "|Z_in| (ohm)", "TIA pair input impedance")


def draw_overload(curves, path):
    draw_eye(curves, path, "PRBS7 eye from 0 to 1 mA in the high mode, tt")


def draw_rssi(curves, path):
    fig, axes = figure(2)
    for corner, (current, rssi, error) in curves.items():
        axes[0].plot(current, rssi, color=COLOURS[corner], linewidth=1.0, marker=".", label=corner)
        allowance = 0.05 * current + 0.2
        axes[1].semilogx(np.maximum(current, 0.5), 100 * error / allowance, color=COLOURS[corner],
                         linewidth=1.0, marker=".")
    axes[0].set_xscale("symlog", linthresh=1)
    axes[0].set_yscale("symlog", linthresh=1)
    axes[0].set_ylabel("rssi (uA)", fontsize=9)
    axes[0].set_title("rssi against the photocurrent, 1 kohm to vss", fontsize=11)
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].axhline(100, color="grey", linewidth=0.8, linestyle=":")
    axes[1].axhline(-100, color="grey", linewidth=0.8, linestyle=":")
    axes[1].set_ylabel("error, % of allowance", fontsize=9)
    axes[1].set_xlabel("Photocurrent (uA; 0 drawn at 0.5)", fontsize=9)
    for axis in axes:
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout(h_pad=0.3)
    save(fig, path)


def draw_psrr(curves, path):
    draw_by_corner(curves, path, PSRR_BAND_HZ, "Rejection of vdd at outp - outn (dB)",
                   "Supply rejection, photodiode on pdbias at 10 uA")


def draw_ramp(curves, path):
    t, iph, high, vdiff, (set_ua, clear_ua) = curves
    fig, axes = figure(2)
    rising = t <= t[np.argmax(iph)]
    for axis, value, label in zip(axes, [high, vdiff * 1e3], ["range flag (V)", "vdiff (mV)"]):
        axis.plot(iph[rising], value[rising], color="tab:red", linewidth=1.0, label="rising")
        axis.plot(iph[~rising], value[~rising], color="tab:blue", linewidth=1.0, label="falling")
        axis.set_ylabel(label, fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    for level in (set_ua, clear_ua):
        axes[0].axvline(level, color="grey", linewidth=0.8, linestyle=":")
    axes[0].set_title(f"Mode on a slow ramp, {RAMP_CORNER}: sets at {set_ua:.0f} uA, clears at {clear_ua:.0f} uA",
                      fontsize=10)
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("Photocurrent (uA)", fontsize=9)
    fig.tight_layout(h_pad=0.3)
    save(fig, path)


def draw_modes(curves, path):
    fig, (axis,) = figure()
    styles = {"low mode, 10 uA": ("black", "-")}
    shades = ["tab:red", "tab:blue"]
    for index, current in enumerate(MODES_CURRENTS_UA):
        styles[f"high mode, {current} uA"] = (shades[index % len(shades)], "-")
    for label, (freq, zt) in curves.items():
        colour, line = styles[label]
        axis.semilogx(freq, zt, color=colour, linestyle=line, linewidth=1.2, label=label)
    axis.set_xlim(*MODES_BAND_HZ)
    low = min(zt.min() for _, zt in curves.values())
    high = max(zt.max() for _, zt in curves.values())
    axis.set_ylim(max(low, high - 40) - 2, high + 3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|Zt| (dBohm)")
    axis.set_title(f"Transimpedance in both modes, {MODES_CORNER}")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    save(fig, path)


FIGURES = {
    "zt": (load_zt, draw_zt),
    "noise": (load_noise, draw_noise),
    "eye": (load_eye, draw_eye),
    "wakeup": (load_wakeup, draw_wakeup),
    "zin": (load_zin, draw_zin),
    "overload": (load_overload, draw_overload),
    "rssi": (load_rssi, draw_rssi),
    "psrr": (load_psrr, draw_psrr),
    "ramp": (load_ramp, draw_ramp),
    "modes": (load_modes, draw_modes),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from the folders of signoff sim runs.")
    parser.add_argument("root", type=pathlib.Path, help="folder holding the runs as BENCH_CORNER")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=list(FIGURES), default=list(FIGURES))
    args = parser.parse_args(argv)

    # Every file is read and checked before the first figure is written, to avoid a partial set.
    try:
        if not args.root.is_dir():
            raise PlotError(f"no folder {args.root}")
        loaded = {name: FIGURES[name][0](args.root) for name in args.only}
    except (PlotError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, data in loaded.items():
        path = args.out / f"datasheet_{name}.png"
        FIGURES[name][1](data, path)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
