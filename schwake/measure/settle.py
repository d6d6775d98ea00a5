"""Settling of a known tone after each enable edge and each gain change, and the ready flag's timing."""

import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from schwake.measure.common import MeasureError, parser, read_table, resolve, run

SAMPLES_PER_PERIOD = 32


def rising_crossings(time, values, threshold):
    index = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, values, threshold):
    return rising_crossings(time, -values, -threshold)


def window_amplitudes(time, output, start, frequency, window, count):
    """Amplitude of a*cos + b*sin + c fitted to each window, windows placed from start on."""
    samples = math.ceil(window * frequency * SAMPLES_PER_PERIOD)
    step = window / samples

    # Resample through a cubic spline: a straight line between ngspice's time points loses
    # (2 pi f h)^2 / 12 of the amplitude, 0.2 dB at 4 GHz with 20 ps steps
    offset = (np.arange(samples) + 0.5) * step
    grid = start + np.arange(count)[:, None] * window + offset[None, :]
    resampled = CubicSpline(time, output)(grid.ravel()).reshape(count, samples)

    # Every window has the same offsets, so one pseudo-inverse fits them all

    phase = 2 * math.pi * frequency * offset
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples)])
    coefficients = np.linalg.pinv(basis) @ resampled.T
    return np.hypot(coefficients[0], coefficients[1])


def measure(argv=None):
    arguments = parser("settling time of a tone after each enable edge")
    arguments.add_argument("--freq", type=float, default=4e9, help="tone frequency in Hz")
    arguments.add_argument("--pin-dbm", type=float, default=-40.0, help="available tone power")
    arguments.add_argument("--rs", type=float, default=50.0, help="source and load resistance")
    arguments.add_argument("--window", type=float, default=2.5e-9, help="fit window in s")
    arguments.add_argument("--tail", type=float, default=100e-9,
                           help="end of the record that sets the settled amplitude, in s")
    arguments.add_argument("--db", type=float, default=1.0, help="settling band, +- dB")
    arguments.add_argument("--out", default="v(rfout)", help="output column")
    arguments.add_argument("--en", default="v(en)", help="enable column")
    arguments.add_argument("--ready", default="v(ready)", help="ready column")
    arguments.add_argument("--gain", default=None,
                           help="gain-mode column: each of its edges while en is high starts a record")
    arguments.add_argument("--skip", type=int, default=0,
                           help="rising enable edges to pass over before the first wake measured")
    options = arguments.parse_args(argv)
    for name in ("freq", "rs", "window", "tail", "db"):
        if not getattr(options, name) > 0:
            raise MeasureError(f"--{name} must be positive")
    if options.skip < 0:
        raise MeasureError("--skip must not be negative")
    if options.window * options.freq < 1:
        raise MeasureError("--window holds less than one period of --freq")

    path = resolve(options.file, options.dir)
    columns = [options.out, options.en, options.ready] + ([options.gain] if options.gain else [])
    table = read_table(path, ["time"] + columns)
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice can repeat a time point at a breakpoint: keep the first
    keep = np.concatenate([[True], np.diff(time) > 0])
    time = time[keep]
    output, enable, ready = (table[name][keep] for name in (options.out, options.en, options.ready))

    # Enable edges
    # Each rising edge starts a wake, which lasts until en falls again or the record ends.
    enable_high = enable.max()
    edges = rising_crossings(time, enable, enable_high / 2) if enable_high > 0 else []
    if len(edges) == 0:
        raise MeasureError(f"{path}: {options.en} never rises")
    falls = falling_crossings(time, enable, enable_high / 2)
    ready_high = ready.max()
    if ready_high < enable_high / 2:
        raise MeasureError(f"{path}: {options.ready} never rises (highest {ready_high:g})")
    ready_rises = rising_crossings(time, ready, ready_high / 2)
    ready_falls = falling_crossings(time, ready, ready_high / 2)

    # Gain changes
    # Only an edge of the gain input while en is high changes the gain; one in sleep is taken at
    # the next release. Every record ends at the next edge of either input.
    changes = np.array([])
    if options.gain:
        gain = table[options.gain][keep]
        changes = np.sort(np.concatenate([rising_crossings(time, gain, enable_high / 2),
                                          falling_crossings(time, gain, enable_high / 2)]))
        awake = np.interp(changes, time, enable) > enable_high / 2
        changes = changes[awake]
        if len(changes) == 0:
            raise MeasureError(f"{path}: {options.gain} never changes while {options.en} is high")
    boundaries = np.sort(np.concatenate([falls, changes]))

    # An edge passed over still numbers the wakes after it
    if len(edges) <= options.skip:
        raise MeasureError(f"{path}: {options.en} rises {len(edges)} times, no wake left after "
                           f"passing over {options.skip}")
    wakes = {}
    for number, edge in enumerate(edges, 1):
        if number <= options.skip:
            continue
        later = boundaries[boundaries > edge]
        stop = later[0] if len(later) else time[-1]
        where = f"wake {number} at {edge * 1e9:.4g} ns"
        wakes[number] = measure_wake(time, output, edge, stop, ready_rises, options, f"{path}: {where}")

    # The worse wake sets each figure
    available = math.sqrt(2 * options.rs * 10 ** ((options.pin_dbm - 30) / 10))
    measured = list(wakes.values())
    figures = {
        "t_settle_ns": max(wake["t_settle"] for wake in measured) * 1e9,
        "t_ready_ns": max(wake["t_ready"] for wake in measured) * 1e9,
        "ready_margin_ns": min(wake["t_ready"] - wake["t_settle"] for wake in measured) * 1e9,
        "tone_gain_db": min(20 * math.log10(wake["settled"] / available) for wake in measured),
    }
    for number, wake in wakes.items():
        figures[f"t_settle_wake{number}_ns"] = wake["t_settle"] * 1e9
        figures[f"t_ready_wake{number}_ns"] = wake["t_ready"] * 1e9
        figures[f"tone_gain_wake{number}_db"] = 20 * math.log10(wake["settled"] / available)
    if options.gain:
        figures.update(measure_changes(time, output, changes, boundaries, ready_rises, ready_falls,
                                       available, options, path))
    return figures


def measure_changes(time, output, changes, boundaries, ready_rises, ready_falls, available, options,
                    path):
    """The tone's settling to its new level after each gain change, and ready's drop and return."""
    measured = {}
    for number, edge in enumerate(changes, 1):
        later = boundaries[boundaries > edge]
        stop = later[0] if len(later) else time[-1]
        where = f"{path}: gain change {number} at {edge * 1e9:.4g} ns"

        # ready must drop before it can rise again for the new mode
        drops = ready_falls[(ready_falls >= edge) & (ready_falls <= stop)]
        if len(drops) == 0:
            raise MeasureError(f"{where}: {options.ready} does not fall")
        change = measure_wake(time, output, edge, stop, ready_rises[ready_rises > drops[0]],
                              options, where)
        change["t_drop"] = drops[0] - edge
        measured[number] = change

    every = list(measured.values())
    figures = {
        "t_change_ns": max(change["t_settle"] for change in every) * 1e9,
        "t_change_ready_ns": max(change["t_ready"] for change in every) * 1e9,
        "change_ready_margin_ns": min(change["t_ready"] - change["t_settle"] for change in every) * 1e9,
        "change_ready_drop_ns": max(change["t_drop"] for change in every) * 1e9,
    }
    for number, change in measured.items():
        figures[f"t_settle_change{number}_ns"] = change["t_settle"] * 1e9
        figures[f"tone_gain_change{number}_db"] = 20 * math.log10(change["settled"] / available)
    return figures


def measure_wake(time, output, edge, stop, ready_rises, options, where):
    record = stop - edge
    if record < options.tail + options.window:
        raise MeasureError(f"{where}: {record * 1e9:.4g} ns long, shorter than the tail and one "
                           f"window ({(options.tail + options.window) * 1e9:.4g} ns)")

    # Amplitude per window
    count = int(math.floor(record / options.window * (1 + 1e-12)))
    amplitude = window_amplitudes(time, output, edge, options.freq, options.window, count)
    window_end = (np.arange(count) + 1) * options.window
    tail = window_end - options.window >= record - options.tail - 1e-6 * options.window
    settled = amplitude[tail].mean()
    if not settled > 0:
        raise MeasureError(f"{where}: no tone at {options.freq:g} Hz in its last "
                           f"{options.tail * 1e9:g} ns")

    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitude / settled)
    outside = np.nonzero(abs(error_db) > options.db)[0]
    t_settle = window_end[outside[-1]] if len(outside) else 0.0

    # Ready flag
    rises = ready_rises[(ready_rises >= edge) & (ready_rises <= stop)]
    if len(rises) == 0:
        raise MeasureError(f"{where}: {options.ready} does not rise before en falls")
    return {"t_settle": t_settle, "t_ready": rises[0] - edge, "settled": settled}


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
