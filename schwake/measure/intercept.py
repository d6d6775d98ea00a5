"""Input third-order intercept from a two-tone transient of the output."""

import sys

from schwake.measure.common import MeasureError, parser, read_table, resolve, run
from schwake.measure import twotone


def measure(argv=None):
    arguments = parser("input intercept of two equal tones from an ngspice wrdata file")
    arguments.add_argument("--column", default="v(rfout)", help="output voltage")
    arguments.add_argument("--name", default="iip3_dbm", help="name of the printed figure")
    arguments.add_argument("--emf", type=float, required=True,
                           help="each tone's source EMF amplitude in V, behind --rs")
    arguments.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    arguments.add_argument("--tones", nargs=2, type=float, required=True, metavar=("F1", "F2"))
    arguments.add_argument("--from", dest="start", type=float, required=True,
                           help="window start in s, after the start-up")
    arguments.add_argument("--to", dest="stop", type=float, required=True,
                           help="window end in s: whole periods of every tone and product")
    options = arguments.parse_args(argv)
    f1, f2 = options.tones
    if not (0 < f1 < f2) or options.emf <= 0 or options.rs <= 0:
        raise MeasureError("need 0 < F1 < F2 and a positive --emf and --rs")

    # the window must hold whole periods of the tone spacing
    twotone.check_whole_periods(options.start, options.stop, f2 - f1)

    path = resolve(options.file, options.dir)
    table = read_table(path, ["time", options.column])
    time = table["time"]
    span = options.stop - options.start
    window = twotone.window(path, time, options.start, options.stop, 10 * span * (2 * f2 - f1))

    output = table[options.column][window]
    worst = None
    for tone, product in ((f1, 2 * f1 - f2), (f2, 2 * f2 - f1)):
        fundamental = abs(twotone.tone(time[window], output, tone))
        third = abs(twotone.tone(time[window], output, product))
        try:
            a1, a3 = twotone.coefficients(options.emf, fundamental, third)
        except Exception as error:
            raise MeasureError(f"{path}: {error}") from None
        amplitude = twotone.intercept(a1, a3)
        worst = amplitude if worst is None else min(worst, amplitude)
    return {options.name: float(twotone.available_dbm(worst, options.rs))}


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
