"""Generates the datasheet's plots in doc/ from the bench files of the signoff runs given."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

os.environ.setdefault("MPLBACKEND", "Agg")

import matplotlib.pyplot as plt
import numpy as np

from schwake.measure import settle
from schwake.measure.common import BAND, MeasureError, check_increasing, read_lines, read_table
from schwake.measure.noisefig import noise_factor
from schwake.measure.sparam import decibels, read_network

SPAN = (2e9, 8e9)
SOURCE_OHMS = 50.0
TONE_HZ = 4e9
WINDOW = 2.5e-9
TAIL = 100e-9
WAKE_CORNER = "tt"
WAKE_SPAN = (-20e-9, 240e-9)
GAIN_SPAN = (-20e-9, 535e-9)
SIZE = (6, 3.5)
DPI = 100

COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
          "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


class PlotError(Exception):
    pass


def bench_file(runs, bench, corner, name):
    """RUN/spec/BENCH/CORNER/NAME, as signoff sim and signoff run leave it."""
    found = []
    for run in runs:
        spec = run / "spec" if (run / "spec").is_dir() else run
        path = spec / bench / corner / name
        if path.is_file():
            found.append(path)
    if not found:
        folders = ", ".join(str(run) for run in runs)
        raise PlotError(f"no {bench}/{corner}/{name} under {folders}")
    if len(found) > 1:
        raise PlotError(f"{bench}/{corner}/{name} is in more than one run: "
                        + ", ".join(str(path) for path in found))
    return found[0]


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "schwake.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


# readers

# the low gain's runs sit in CORNER_low_1, as signoff names a run at low = 1
def read_sparam(runs, corner, low=False):
    path = bench_file(runs, "sp", f"{corner}_low_1" if low else corner, "sp.s2p")
    network = read_network(path)
    frequency = network.f
    if frequency[0] > SPAN[0] or frequency[-1] < SPAN[1]:
        raise PlotError(f"{path}: {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the plot")
    inside = (frequency >= SPAN[0]) & (frequency <= SPAN[1])
    return (frequency[inside], decibels(network.s[inside, 1, 0]),
            decibels(network.s[inside, 0, 0]))


# The noise bench's source resistor is silent, so its 290 K noise is added here, as the bench's
# own post script does with --noiseless-source.
def read_noise(runs, corner):
    path = bench_file(runs, "noise", corner, "noise.dat")
    table = read_table(path, ["frequency", "inoise_spectrum"])
    frequency = table["frequency"]
    check_increasing(frequency, path, "frequency")
    if frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6):
        raise PlotError(f"{path}: {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    factor = noise_factor(table["inoise_spectrum"], SOURCE_OHMS, noiseless_source=True)
    return frequency, 10 * np.log10(factor)


def read_release_times(path):
    """en_s2's rising edges, the releases that the wake bench measures but does not write to wake.dat."""
    times = {}
    for line in read_lines(path):
        match = re.match(r"\s*(t_release_first|t_release_second)\s*=\s*(\S+)", line)
        if match:
            if match.group(1) in times:
                raise PlotError(f"{path}: {match.group(1)} printed twice")
            try:
                times[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: cannot read {match.group(0).strip()!r}") from None
    missing = {"t_release_first", "t_release_second"} - times.keys()
    if missing:
        raise PlotError(f"{path}: no {', '.join(sorted(missing))}")
    return [times["t_release_first"], times["t_release_second"]]


def read_wake(runs):
    path = bench_file(runs, "wake", WAKE_CORNER, "wake.dat")
    log = bench_file(runs, "wake", WAKE_CORNER, "run.log")
    figures = settle.measure(["--file", str(path)])

    table = read_table(path, ["time", "v(rfout)", "v(en)", "v(ready)"])
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    columns = ("time", "v(rfout)", "v(en)", "v(ready)")
    time, output, enable, ready = (table[name][keep] for name in columns)
    high = enable.max()
    edges = settle.rising_crossings(time, enable, high / 2)
    releases = read_release_times(log)
    if len(edges) != len(releases):
        raise PlotError(f"{path}: {len(edges)} enable edges against {len(releases)} releases "
                        f"in {log}")

    # windows on the settling script's grid, settled level over the last 100 ns
    falls = settle.falling_crossings(time, enable, high / 2)
    before = int(round(-WAKE_SPAN[0] / WINDOW))
    wakes = []
    for number, (edge, release) in enumerate(zip(edges, releases), 1):
        later = falls[falls > edge]
        stop = later[0] if len(later) else time[-1]
        record = stop - edge
        count = int(math.floor(record / WINDOW * (1 + 1e-12)))
        start = edge - before * WINDOW
        if start < time[0] or record < WAKE_SPAN[1] or record < TAIL + WINDOW:
            raise PlotError(f"{path}: wake {number} is not recorded from {WAKE_SPAN[0] * 1e9:g} "
                            f"to {WAKE_SPAN[1] * 1e9:g} ns around its edge")
        amplitude = settle.window_amplitudes(time, output, start, TONE_HZ, WINDOW, before + count)
        window_start = (np.arange(before + count) - before) * WINDOW
        tail = window_start >= record - TAIL - 1e-6 * WINDOW
        settled = amplitude[tail].mean()
        if not settled > 0:
            raise PlotError(f"{path}: wake {number} has no settled tone")

        inside = (time >= edge + WAKE_SPAN[0]) & (time <= edge + WAKE_SPAN[1])
        wakes.append({
            "time": window_start + WINDOW / 2,
            "amplitude": amplitude,
            "settled": settled,
            "signal_time": time[inside] - edge,
            "enable": enable[inside] / high,
            "ready": ready[inside] / high,
            "release": release - edge,
        })
    return wakes, figures


def read_gain(runs):
    """The gain bench's record at tt: the tone's amplitude per window from before the wake to the end."""
    path = bench_file(runs, "gain", WAKE_CORNER, "gain.dat")
    figures = settle.measure(["--file", str(path), "--gain", "v(gain_low)"])
    columns = ("time", "v(rfout)", "v(en)", "v(ready)", "v(gain_low)", "v(step)")
    table = read_table(path, list(columns))
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    time, output, enable, ready, gain_low, step = (table[name][keep] for name in columns)
    high = enable.max()
    edges = settle.rising_crossings(time, enable, high / 2)
    if len(edges) != 1:
        raise PlotError(f"{path}: {len(edges)} enable edges, one expected")
    edge = edges[0]
    count = int(math.floor((GAIN_SPAN[1] - GAIN_SPAN[0]) / WINDOW))
    if edge + GAIN_SPAN[0] < time[0] or edge + GAIN_SPAN[1] > time[-1]:
        raise PlotError(f"{path}: not recorded from {GAIN_SPAN[0] * 1e9:g} to "
                        f"{GAIN_SPAN[1] * 1e9:g} ns around the enable edge")
    amplitude = settle.window_amplitudes(time, output, edge + GAIN_SPAN[0], TONE_HZ, WINDOW, count)
    inside = (time >= edge + GAIN_SPAN[0]) & (time <= edge + GAIN_SPAN[1])
    return {
        "time": GAIN_SPAN[0] + (np.arange(count) + 0.5) * WINDOW,
        "amplitude": amplitude,
        "signal_time": time[inside] - edge,
        "traces": [("en", enable[inside] / high), ("gain_low", gain_low[inside] / high),
                   ("step", step[inside] / high), ("ready", ready[inside] / high)],
    }, figures


# plots

def band_marks(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
    axes.grid(True, color="0.85", linewidth=0.5)


def plot_sparam(data, path, s21_limit=10, title=""):
    figure, (gain, match) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, (frequency, s21, s11) in data.items():
        gain.plot(frequency / 1e9, s21, color=COLORS.get(corner), linewidth=1, label=corner)
        match.plot(frequency / 1e9, s11, color=COLORS.get(corner), linewidth=1)
    gain.axhline(s21_limit, color="0.4", linestyle="--", linewidth=0.8)
    match.axhline(-6, color="0.4", linestyle="--", linewidth=0.8)
    for axes, name in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        band_marks(axes)
        axes.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(name + title, fontsize=10)
    gain.legend(fontsize=7, loc="lower center")
    save(figure, path)


def plot_noise(data, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, (frequency, figure_db) in data.items():
        axes.plot(frequency / 1e9, figure_db, color=COLORS.get(corner), linewidth=1, label=corner)
    axes.axhline(5, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes.set_ylim(0, 6)
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    save(figure, path)


def plot_wake(wakes, figures, path):
    figure, (tone, logic) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    styles = ("-", "--")
    names = ("first wake, after power-up", "second wake, after a short sleep")
    settled = wakes[0]["settled"] * 1e3
    tone.axhspan(settled / 10 ** 0.05, settled * 10 ** 0.05, color="0.88", zorder=0,
                 label="within 1 dB of the settled tone")
    for wake, style, name in zip(wakes, styles, names):
        tone.plot(wake["time"] * 1e9, wake["amplitude"] * 1e3, color="black", linestyle=style,
                  linewidth=1, label=name)
    worst = figures["t_settle_ns"]
    tone.axvline(worst, color="tab:red", linewidth=0.8)
    tone.annotate(f"{worst:g} ns, the worse wake", (worst, 0.15 * settled), xytext=(3, 0),
                  textcoords="offset points", fontsize=7, color="tab:red")
    tone.set_ylim(0, 1.3 * settled)
    tone.set_ylabel("output tone (mV)", fontsize=8)
    tone.legend(fontsize=7, loc="center right")
    tone.grid(True, color="0.85", linewidth=0.5)

    # en_b and en_s1 are not written by the bench: en_b follows en at once and en_s1 rises
    # with en_s2, whose edge the bench measures
    first = wakes[0]
    time_ns = first["signal_time"] * 1e9
    release = np.where(first["signal_time"] >= first["release"], 1.0, 0.0)
    traces = (("en, en_b", first["enable"]), ("en_s1, en_s2", release), ("ready", first["ready"]))
    plot_logic(logic, time_ns, traces, WAKE_SPAN)
    save(figure, path)


def plot_gain(gain, figures, path):
    figure, (tone, logic) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    tone.plot(gain["time"] * 1e9, gain["amplitude"] * 1e3, color="black", linewidth=1)
    tone.set_ylabel("output tone (mV)", fontsize=8)
    tone.set_ylim(0, 1.15 * gain["amplitude"].max() * 1e3)
    tone.grid(True, color="0.85", linewidth=0.5)
    tone.set_title(f"low-gain wake {figures['t_settle_ns']:g} ns, gain changes within "
                   f"{figures['t_change_ns']:g} ns", fontsize=9)

    plot_logic(logic, gain["signal_time"] * 1e9, gain["traces"], GAIN_SPAN)
    save(figure, path)


def plot_logic(axes, time_ns, traces, span):
    """Digital traces, each normalised to its supply, stacked top to bottom."""
    offsets = [1.5 * (len(traces) - 1 - row) for row in range(len(traces))]
    for offset, (name, values) in zip(offsets, traces):
        axes.plot(time_ns, offset + np.clip(values, 0, 1.2), color="tab:blue", linewidth=1)
    axes.set_yticks([offset + 0.5 for offset in offsets], [name for name, _ in traces], fontsize=7)
    axes.set_ylim(-0.3, 1.5 * len(traces))
    axes.set_xlim(span[0] * 1e9, span[1] * 1e9)
    axes.set_xlabel("time after the enable edge (ns)")
    axes.grid(True, axis="x", color="0.85", linewidth=0.5)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("runs", nargs="+", type=Path,
                           help="signoff run or sim folders (their --out), searched together")
    arguments.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    options = arguments.parse_args(argv)

    # every input is read before any plot is written
    try:
        for run in options.runs:
            if not run.is_dir():
                raise PlotError(f"{run}: no such folder")
        names = corners()
        sparam = {corner: read_sparam(options.runs, corner) for corner in names}
        sparam_low = {corner: read_sparam(options.runs, corner, low=True) for corner in names}
        noise = {corner: read_noise(options.runs, corner) for corner in names}
        wakes, figures = read_wake(options.runs)
        gain, gain_figures = read_gain(options.runs)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    plot_sparam(sparam, options.out / "sparam.png", title=", high gain")
    plot_sparam(sparam_low, options.out / "sparam_low.png", s21_limit=-4, title=", low gain")
    plot_noise(noise, options.out / "noise.png")
    plot_wake(wakes, figures, options.out / "wake.png")
    plot_gain(gain, gain_figures, options.out / "gain.png")
    for name in ("sparam", "sparam_low", "noise", "wake", "gain"):
        path = options.out / f"{name}.png"
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
