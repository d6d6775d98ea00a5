"""Gain compression of a single tone against a weak reference tone."""

import sys

import numpy as np

from schwake.measure import twotone
from schwake.measure.common import MeasureError, parser, read_table, resolve, run


def measure(argv=None):
    arguments = parser("compression of tones at several levels against the weakest, from an ngspice wrdata file")
    arguments.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    arguments.add_argument("--tone", nargs=2, action="append", required=True, metavar=("COLUMN", "DBM"),
                           help="an output column and the available power that drove it; the first is the reference")
    arguments.add_argument("--from", dest="start", type=float, required=True, help="window start in s")
    arguments.add_argument("--to", dest="stop", type=float, required=True,
                           help="window end in s, a whole number of periods after --from")
    options = arguments.parse_args(argv)
    if len(options.tone) < 2:
        raise MeasureError("need a reference tone and at least one more")
    twotone.check_whole_periods(options.start, options.stop, options.freq)

    path = resolve(options.file, options.dir)
    columns = [column for column, _ in options.tone]
    table = read_table(path, ["time"] + columns)
    time = table["time"]
    periods = (options.stop - options.start) * options.freq
    window = twotone.window(path, time, options.start, options.stop, 20 * periods)

    # gain of each tone from its EMF to the output, in dB
    gains = []
    for column, level in options.tone:
        try:
            power = float(level)
        except ValueError:
            raise MeasureError(f"not a power in dBm: {level}") from None
        amplitude = abs(twotone.tone(time[window], table[column][window], options.freq))
        if not amplitude > 0:
            raise MeasureError(f"{path}: no tone in {column}")
        gains.append((power, 20 * np.log10(amplitude / twotone.emf_amplitude(power))))

    reference = gains[0][1]
    return {f"compression_{abs(round(power)):d}dbm_db": float(reference - gain) for power, gain in gains[1:]}


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
