"""Noise figure from the input-referred noise of an ngspice .noise run."""

import sys

import numpy as np

from schwake.measure.common import (BAND, MeasureError, band_values, check_band, check_increasing,
                                    parser, read_table, resolve, run)

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise, rs, noiseless_source):
    source = 4 * BOLTZMANN * T0 * rs
    if noiseless_source:
        return 1 + inoise ** 2 / source
    return inoise ** 2 / source


def measure(argv=None):
    arguments = parser("worst noise figure in a band from an ngspice wrdata file")
    arguments.add_argument("--band", nargs=2, type=float, default=list(BAND),
                           metavar=("LOW", "HIGH"), help="band in Hz")
    arguments.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    arguments.add_argument("--column", default="inoise_spectrum",
                           help="input-referred noise density in V/sqrt(Hz)")
    arguments.add_argument("--noiseless-source", action="store_true",
                           help="the deck's source resistor has noisy=0, so its own 290 K noise "
                                "is added here")
    options = arguments.parse_args(argv)
    check_band(options.band, "--band")
    if not options.rs > 0:
        raise MeasureError(f"--rs {options.rs:g}: must be positive")

    path = resolve(options.file, options.dir)
    table = read_table(path, ["frequency", options.column])
    frequency = table["frequency"]
    check_increasing(frequency, path, "frequency")

    factor = noise_factor(table[options.column], options.rs, options.noiseless_source)

    # A factor below 1 means the source was not at 290 K or --rs is wrong, never a good amplifier
    if np.any(factor < 1 - 1e-6):
        worst = frequency[np.argmin(factor)]
        raise MeasureError(f"{path}: noise factor {factor.min():.4g} below 1 at {worst:g} Hz "
                           f"(source not at 290 K, or not {options.rs:g} ohm)")

    figure_db = 10 * np.log10(factor)
    return {"nf_max_db": float(band_values(frequency, figure_db, options.band, path, "noise").max())}


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
