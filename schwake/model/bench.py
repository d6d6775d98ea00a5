"""The model bench: the blocks simulated at the sign-off corner, then cascaded."""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

from schwake.measure import twotone
from schwake.measure.common import BAND, MeasureError, ngspice_failure, read_table
from schwake.model import linearity, settling
from schwake.model.twoport import ModelError, fit_correlation, from_s

DECKS = Path(__file__).resolve().parent / "decks"

# points across the band, and the point compared with the transistors
POINTS = 18
CENTRE = 4e9

# source impedances for the noise fit (ohm, henry), and the bench DC block ahead of stage 1
SOURCES = [(50, 1e-15), (20, 1e-15), (125, 1e-15), (50, 2e-9)]
DC_BLOCK = 10e-9

# two tones 200 MHz apart, so 10 ns holds whole periods of both and of their products
TONES = (3.9e9, 4.1e9)
TONE_DBM = -25.0
STAGE2_DBM = -20.0

# the tones in low gain, 10 dB up so that the third-order products stand as far above the floor
TONE_DBM_LOW = -15.0
STAGE2_DBM_LOW = -10.0
TONE_SETTLE = 3e-9
TONE_WINDOW = 10e-9
TONE_STEP = 2e-12

# gain slope against a bias node
OFFSET = 0.02

# release schedule of wake_seq at the worst phase: en 2 ns after a clock edge, stages released at
# the second edge after it
CLOCK_PERIOD = 25e-9
RELEASE_EDGE = 2
EN_AFTER_EDGE = 2e-9
T_WAKE = 20e-6
T_RELEASE = RELEASE_EDGE * CLOCK_PERIOD - EN_AFTER_EDGE
SETTLE_DB = 1.0

# The decay of a node is fitted where its own gain error lies between these, around the 1 dB point.
FIT_DB = (0.1, 3.0)


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


class Simulator:
    """Writes the model's decks into the run folder and runs ngspice on each."""

    def __init__(self, environment, root):
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.folder.mkdir(parents=True, exist_ok=True)

        # The amplifier's own netlist, less its includes: signoff's netlist brings lna_core (the
        # extracted one where there is one), lna_cas and lna_bias.
        amplifier = (root / "spice" / "schwake.spice").read_text()
        amplifier = "\n".join(line for line in amplifier.splitlines()
                              if not line.lower().startswith(".include"))
        (self.folder / "amplifier.spice").write_text(amplifier + "\n")
        self.preamble = [
            f".include {environment['SIGNOFF_HEADER']}",
            f".include {environment['SIGNOFF_NETLIST']}",
            f".include {root / 'spice' / 'coil.spice'}",
            f".include {self.folder / 'amplifier.spice'}",
            f".include {root / 'benches' / 'fixture.spice'}",
        ]
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (self.folder / ".spiceinit").write_text("".join(
            f"osdi {kit / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                "mosvar.osdi")))

    def run(self, name, parameters, control, shared=True, tag=""):
        body = (DECKS / f"{name}.sp").read_text().splitlines()
        lines = [body[0]] + self.preamble
        if shared:
            lines.append(f".include {DECKS / 'common.sp'}")
        lines += [f".param {key} = {value:.12g}" for key, value in parameters.items()]
        lines += body[1:]
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += control + [".endc", ".end"]
        deck = self.folder / f"{name}{tag}.cir"
        deck.write_text("\n".join(lines) + "\n")

        log = self.folder / f"{name}{tag}.log"
        reason = ngspice_failure(deck.name, self.folder, log)
        if reason:
            raise ModelError(f"{deck}: {reason}, see {log}")
        return self.folder


def read_network(path):
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ModelError(f"{path}: unreadable Touchstone file ({error})") from None
    if network.nports != 2 or not np.all(np.isfinite(network.s)):
        raise ModelError(f"{path}: not a finite two-port")
    return network


def frequency_index(frequency, point):
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-6 * point:
        raise ModelError(f"no point at {point:g} Hz")
    return index


def sweep():
    return f"lin {POINTS} {BAND[0]:g} {BAND[1]:g}"


def suffix(low):
    """What the low gain's files and figures carry after their high-gain names."""
    return "_low" if low else ""


# Blocks

def two_ports(simulator, low=0):
    """S-parameters of the match, stage 1, stage 2 and the whole amplifier in one gain mode."""
    tag = suffix(low)
    control = [f"sp {sweep()}", "let Rbase = 50", f"wrs2p match{tag}.s2p"]
    for name, (a, b) in {"stage1": (3, 4), "stage2": (5, 6), "amplifier": (7, 8)}.items():
        control += [f"let S_1_1 = S_{a}_{a}", f"let S_2_1 = S_{b}_{a}",
                    f"let S_1_2 = S_{a}_{b}", f"let S_2_2 = S_{b}_{b}", f"wrs2p {name}{tag}.s2p"]
    folder = simulator.run("sparam", {"low": low}, control, tag=tag)
    return {name: read_network(folder / f"{name}{tag}.s2p")
            for name in ("match", "stage1", "stage2", "amplifier")}


def noise_correlations(simulator, low=0):
    """Chain-form noise of each block, fitted to its added noise from the four sources."""
    tag = suffix(low)
    control = []
    for block in (1, 2, 3):
        for case, (resistance, inductance) in enumerate(SOURCES, 1):
            control += [f"alter rsource{block} = {resistance:g}",
                        f"alter lsource{block} = {inductance:g}",
                        f"noise v(o{block}) vsource{block} {sweep()}",
                        "setplot previous",
                        f"wrdata noise{tag}_{block}_{case}.dat inoise_spectrum",
                        "destroy all"]
    folder = simulator.run("noise", {"low": low}, control, tag=tag)

    correlations = {}
    for block, name in enumerate(("match", "stage1", "stage2"), 1):
        impedances, densities = [], []
        for case, (resistance, inductance) in enumerate(SOURCES, 1):
            table = read_table(folder / f"noise{tag}_{block}_{case}.dat", ["frequency", "inoise_spectrum"])
            omega = 2 * np.pi * table["frequency"]
            impedance = resistance + 1j * omega * inductance
            if name == "stage1":
                impedance = impedance + 1 / (1j * omega * DC_BLOCK)
            impedances.append(impedance)
            densities.append(table["inoise_spectrum"] ** 2)
        correlations[name] = (table["frequency"], fit_correlation(impedances, densities))
    return correlations


def cascade(networks, correlations):
    blocks = []
    for name in ("match", "stage1", "stage2"):
        network = networks[name]
        frequency, correlation = correlations[name]
        if not np.allclose(frequency, network.f, rtol=1e-6):
            raise ModelError(f"{name}: noise and S-parameter frequencies differ")
        blocks.append(from_s(network.f, network.s, correlation, name))
    return blocks[0] @ blocks[1] @ blocks[2]


def intercepts(simulator, low=0):
    """Each stage's intercept from two tones, and the cascade's in available power."""
    tag = suffix(low)
    source = twotone.emf_amplitude(TONE_DBM_LOW if low else TONE_DBM)
    drive = twotone.emf_amplitude(STAGE2_DBM_LOW if low else STAGE2_DBM)
    stop = TONE_SETTLE + TONE_WINDOW
    parameters = {"f1": TONES[0], "f2": TONES[1], "amplitude1": source, "amplitude2": drive,
                  "low": low}
    control = [f"tran {TONE_STEP:g} {stop:g} 0 {TONE_STEP:g}",
               "linearize v(x1) v(o1) v(x2) v(o2)",
               f"wrdata twotone{tag}.dat v(x1) v(o1) v(x2) v(o2)"]
    folder = simulator.run("twotone", parameters, control, tag=tag)
    data = folder / f"twotone{tag}.dat"
    table = read_table(data, ["time", "v(x1)", "v(o1)", "v(x2)", "v(o2)"])

    time = table["time"]
    window = (time >= TONE_SETTLE - 1e-15) & (time < stop - 1e-15)
    if np.count_nonzero(window) < 10 * TONE_WINDOW * max(TONES):
        raise ModelError(f"{data}: too few samples in the window")

    def amplitude(node, frequency):
        return abs(twotone.tone(time[window], table[node][window], frequency))

    # each side of the pair, the lower intercept kept
    f1, f2 = TONES
    worst = None
    for tone, product in ((f1, 2 * f1 - f2), (f2, 2 * f2 - f1)):
        # stage 1 from the source EMF to x, loaded by stage 2
        a1, a3 = twotone.coefficients(source, amplitude("v(x1)", tone),
                                        amplitude("v(x1)", product))
        first, gain = twotone.intercept(a1, a3), a1
        # stage 2 from x to rfout
        x_level = amplitude("v(x2)", tone)
        b1, b3 = twotone.coefficients(x_level, amplitude("v(o2)", tone),
                                        amplitude("v(o2)", product))
        second = twotone.intercept(b1, b3)
        total = linearity.cascade_intercept([first, second], [gain, b1])
        if worst is None or total < worst[0]:
            worst = (total, first, second, gain)
    total, first, second, gain = worst
    # each stage's intercept referred to the amplifier's input
    return {"iip3_dbm": twotone.available_dbm(total),
            "stage1_iip3_dbm": twotone.available_dbm(first),
            "stage2_iip3_dbm": twotone.available_dbm(second / gain)}


def gain_slopes(simulator, networks):
    """dB of the cascade's S21 at 4 GHz per volt on gn (stage 1) and on g2 (stage 2)."""
    control = []
    for sign, label in ((1, "up"), (-1, "down")):
        control += [f"alter voffset_gn dc = {sign * OFFSET:g}",
                    f"alter voffset_g2 dc = {sign * OFFSET:g}",
                    f"sp lin 3 {CENTRE - 1e8:g} {CENTRE + 1e8:g}",
                    "let Rbase = 50",
                    f"wrs2p stage1_{label}.s2p",
                    "let S_1_1 = S_3_3", "let S_2_1 = S_4_3", "let S_1_2 = S_3_4",
                    "let S_2_2 = S_4_4", f"wrs2p stage2_{label}.s2p"]
    folder = simulator.run("sensitivity", {"low": 0}, control)

    centre = frequency_index(networks["match"].f, CENTRE)
    slopes = {}
    for node, stage in (("gn", "stage1"), ("g2", "stage2")):
        gains = []
        for label in ("up", "down"):
            blocks = {name: networks[name][centre] for name in ("match", "stage1", "stage2")}
            moved = read_network(folder / f"{stage}_{label}.s2p")
            blocks[stage] = moved[frequency_index(moved.f, CENTRE)]
            chain = blocks["match"] ** blocks["stage1"] ** blocks["stage2"]
            gains.append(chain.s_db[0, 1, 0])
        slopes[node] = (gains[0] - gains[1]) / (2 * OFFSET)
    return slopes


def wake_up(simulator, slopes):
    """Tone gain error after the release from the fitted decay of gn and g2."""
    step = 0.1e-9
    start = T_WAKE - 50e-9
    stop = T_WAKE + T_RELEASE + 300e-9
    parameters = {"t_wake": T_WAKE, "t_release": T_WAKE + T_RELEASE}
    control = ["save v(xdut.gn) v(xdut.g2)",
               f"tran {step:g} {stop:g} {start:g} 5n",
               "linearize v(xdut.gn) v(xdut.g2)",
               "wrdata release.dat v(xdut.gn) v(xdut.g2)"]
    folder = simulator.run("release", parameters, control, shared=False)
    table = read_table(folder / "release.dat", ["time", "v(xdut.gn)", "v(xdut.g2)"])

    time = table["time"] - T_WAKE
    release = T_RELEASE
    settled = time > time[-1] - 20e-9
    figures = {}
    model_time = np.linspace(release, release + 1e-6, 20001)
    model_error = np.zeros_like(model_time)
    for node in ("gn", "g2"):
        voltage = table[f"v(xdut.{node})"]
        final = voltage[settled].mean()
        held = np.interp(release - 1e-9, time, voltage)
        slope = abs(slopes[node])
        low, high = FIT_DB[0] / slope, FIT_DB[1] / slope
        amplitude, tau = settling.fit_decay(time, voltage - final, release, low, high)
        model_error += slopes[node] * settling.decay(model_time, release, amplitude, tau)
        figures[f"{node}_held_mv"] = 1e3 * (held - final)
        figures[f"{node}_step_mv"] = 1e3 * amplitude
        figures[f"{node}_tau_ns"] = 1e9 * tau
    figures["t_settle_ns"] = 1e9 * settling.settle_time(model_time, model_error, SETTLE_DB)
    return figures


def mode_figures(simulator, low):
    """The cascade's S21, noise and intercepts in one gain mode, against the whole amplifier's S21."""
    mode, words = suffix(low), "low gain, " if low else ""
    networks = two_ports(simulator, low)
    model = cascade(networks, noise_correlations(simulator, low))
    centre = frequency_index(model.frequency, CENTRE)
    s21 = model.s21_db()
    amplifier = networks["amplifier"].s_db[centre, 1, 0]
    figures = [
        (f"s21{mode}_err_db", abs(s21[centre] - amplifier), "dB",
         f"model's {'low-gain ' if low else ''}S21 at 4 GHz against the whole amplifier simulated here"),
        (f"s21{mode}_db", s21[centre], "dB", f"model, {words}at 4 GHz"),
        (f"s21{mode}_min_db", s21.min(), "dB", f"model, {words}least in band"),
        (f"nf{mode}_max_db", model.noise_figure_db().max(), "dB", f"model, {words}most in band"),
    ]
    for name, value in intercepts(simulator, low).items():
        figures.append((name.replace("_dbm", f"{mode}_dbm"), value, "dBm", f"model, {words}at 4 GHz"))
    return networks, amplifier, figures


def measure():
    environment = corner()
    simulator = Simulator(environment, Path.cwd())

    # high gain, then the low gain from the same blocks with step high
    networks, amplifier, figures = mode_figures(simulator, low=0)
    _, amplifier_low, figures_low = mode_figures(simulator, low=1)
    figures += figures_low
    slopes = gain_slopes(simulator, networks)
    for node, value in slopes.items():
        figures.append((f"slope_{node}_db_per_v", value, "dB/V", "model, gain against the bias node"))
    for name, value in wake_up(simulator, slopes).items():
        unit = name.rsplit("_", 1)[-1]
        figures.append((name, value, unit, "model, wake-up at the worst clock phase"))

    print(f"reference: whole amplifier on transistors, S21 at 4 GHz {amplifier:.3f} dB, "
          f"{amplifier_low:.3f} dB in low gain")
    for name, value, unit, source in figures:
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g} {unit}, {source}")


def main():
    try:
        measure()
    except (ModelError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
