"""Shared parts of the measurement scripts."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# the specification's band, in Hz
BAND = (3.1e9, 4.8e9)

# Relative tolerance on band edges, because ngspice writes 7 to 9 significant digits
EDGE_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


def ngspice_failure(deck, folder, log):
    """Runs ngspice on deck in folder with its output in log; returns why it failed, or None."""
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = Path(log).read_text(errors="replace")
    failed = re.search(r"^\s*(error.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", text,
                       re.IGNORECASE | re.MULTILINE)
    if status != 0 or failed:
        return failed.group(0).strip() if failed else f"ngspice exited with {status}"
    return None


def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--file", required=True,
                           help="data file, relative names are looked up in --dir")
    arguments.add_argument("--dir", default=None,
                           help="folder of relative file names (default $SIGNOFF_DIR, else the current folder)")
    return arguments


def resolve(name, directory=None):
    path = Path(name)
    if path.is_absolute():
        return path
    if directory is None:
        directory = os.environ.get("SIGNOFF_DIR") or "."
    return Path(directory) / path


def read_lines(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    return text.splitlines()


def parse_number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: cannot read '{token}' as a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: value '{token}' is not finite")
    return value


def read_table(path, required):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_lines(path)
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]

    header_number, names = rows[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{header_number}: header line of column names expected "
                           "(set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: repeated column name (set wr_singlescale)")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(names)})")

    data = rows[1:]
    for number, tokens in data:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values for {len(names)} columns")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    # Convert in one go, and go back to the rows only to name a bad one
    try:
        values = np.array([tokens for _, tokens in data], dtype=float)
        bad = ~np.isfinite(values).all(axis=1)
    except ValueError:
        bad = None
    if bad is None or bad.any():
        for number, tokens in data:
            for token in tokens:
                parse_number(token, path, number)
        raise MeasureError(f"{path}: unreadable values")
    return {name: values[:, index] for index, name in enumerate(names)}


def check_increasing(values, path, what):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{path}: {what} is not strictly increasing")


def check_band(band, option):
    low, high = band
    if not (0 < low < high):
        raise MeasureError(f"{option} {low:g} {high:g}: need 0 < low < high")


def covers(frequency, low, high):
    return (frequency[0] <= low * (1 + EDGE_TOLERANCE)
            and frequency[-1] >= high * (1 - EDGE_TOLERANCE))


def band_values(frequency, values, band, path, what):
    """Values inside the band, with values interpolated at both band edges."""
    low, high = band
    if not covers(frequency, low, high):
        raise MeasureError(f"{path}: data from {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                           f"cover the {what} band {low:g} to {high:g} Hz")
    inside = values[(frequency >= low) & (frequency <= high)]
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([inside, edges])


def value_at(frequency, values, point, path, what):
    if not covers(frequency, point, point):
        raise MeasureError(f"{path}: data from {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                           f"reach {what} at {point:g} Hz")
    return float(np.interp(point, frequency, values))


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(measure, argv=None):
    """Run one measurement and turn its failure into a message and exit code 1."""
    try:
        figures = measure(argv)
        emit(figures)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
