"""S21, S11 and Edwards-Sinsky mu from a 2-port Touchstone file."""

import sys

import numpy as np
import skrf

from schwake.measure.common import (BAND, MeasureError, band_values, check_band, check_increasing,
                                    parse_number, parser, read_lines, resolve, run, value_at)

FIGURES = {"s21": "s21_min_db", "s11": "s11_max_db", "mu": "mu_min", "at": "s21_at_db"}
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def scan_touchstone(path):
    """Check the file line by line, so that nothing in it is skipped silently."""
    scale = None
    frequency = []
    for number, line in enumerate(read_lines(path), 1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue

        if text.startswith("#"):
            if scale is not None or frequency:
                raise MeasureError(f"{path}:{number}: option line repeated or after the data")
            scale = read_options(text[1:].split(), path, number)
            continue

        if scale is None:
            raise MeasureError(f"{path}:{number}: data before the option line")
        tokens = text.split()
        if len(tokens) != 9:
            raise MeasureError(f"{path}:{number}: {len(tokens)} values where a 2-port line has 9")
        values = [parse_number(token, path, number) for token in tokens]
        frequency.append(values[0] * scale)

    if scale is None:
        raise MeasureError(f"{path}: no option line")
    if len(frequency) < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    frequency = np.array(frequency)
    check_increasing(frequency, path, "frequency")
    return frequency


def read_options(tokens, path, number):
    scale = 1e9
    words = iter(token.lower() for token in tokens)
    for word in words:
        if word in UNITS:
            scale = UNITS[word]
        elif word in ("s", "ri", "ma", "db"):
            pass
        elif word == "r":
            resistance = parse_number(next(words, "missing"), path, number)
            if resistance <= 0:
                raise MeasureError(f"{path}:{number}: reference resistance {resistance:g}")
        else:
            raise MeasureError(f"{path}:{number}: option '{word}' is not read here "
                               "(S-parameters in Touchstone 1 only)")
    return scale


def read_network(path):
    frequency = scan_touchstone(path)
    if path.suffix.lower() != ".s2p":
        raise MeasureError(f"{path}: a 2-port Touchstone file must end in .s2p")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it ({error})") from None

    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, not 2")
    if len(network.f) != len(frequency) or not np.allclose(network.f, frequency, rtol=1e-9):
        raise MeasureError(f"{path}: scikit-rf read other frequencies than the file holds")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: S-parameters are not finite")
    return network


def edwards_sinsky_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(values))


def measure(argv=None):
    arguments = parser("S21, S11 and mu of a 2-port Touchstone file")
    arguments.add_argument("--band", nargs=2, type=float, default=list(BAND),
                           metavar=("LOW", "HIGH"), help="band of S21 and S11 in Hz")
    arguments.add_argument("--mu-band", nargs=2, type=float, default=[10e6, 20e9],
                           metavar=("LOW", "HIGH"), help="band of mu in Hz")
    arguments.add_argument("--at", type=float, help="also print S21 in dB at this frequency")
    arguments.add_argument("--only", nargs="+", choices=sorted(FIGURES),
                           help="print only these figures")
    arguments.add_argument("--name", help="print the one figure under this name")
    options = arguments.parse_args(argv)

    wanted = options.only or ["s21", "s11", "mu"] + (["at"] if options.at is not None else [])
    if "at" in wanted and options.at is None:
        raise MeasureError("--only at needs --at FREQUENCY")
    if options.name and len(wanted) != 1:
        raise MeasureError("--name needs exactly one figure in --only")
    check_band(options.band, "--band")
    check_band(options.mu_band, "--mu-band")

    path = resolve(options.file, options.dir)
    network = read_network(path)
    frequency = network.f
    s21_db = decibels(network.s[:, 1, 0])
    s11_db = decibels(network.s[:, 0, 0])

    figures = {}
    for key in wanted:
        if key == "s21":
            value = band_values(frequency, s21_db, options.band, path, "S21").min()
        elif key == "s11":
            value = band_values(frequency, s11_db, options.band, path, "S11").max()
        elif key == "mu":
            mu = edwards_sinsky_mu(network.s)
            value = band_values(frequency, mu, options.mu_band, path, "mu").min()
        else:
            value = value_at(frequency, s21_db, options.at, path, "S21")
        figures[options.name or FIGURES[key]] = float(value)
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
