import math

import numpy as np

from schwake.measure import compression
from schwake.measure.twotone import emf_amplitude

FREQ = 4e9


def write_tones(path, compressions_db, gain_db=20.0, step=1e-12, stop=15e-9):
    """A -40 dBm reference tone at the given gain, then tones at -20 and -15 dBm compressed by the amounts given."""
    time = np.arange(0, stop + step / 2, step)
    columns = {}
    for name, level, loss in (("v(out40)", -40, 0.0), ("v(out20)", -20, compressions_db[0]),
                              ("v(out15)", -15, compressions_db[1])):
        amplitude = emf_amplitude(level) * 10 ** ((gain_db - loss) / 20)
        columns[name] = amplitude * np.sin(2 * math.pi * FREQ * time)
    lines = [" time " + " ".join(columns)]
    lines += [f" {t:.12e} " + " ".join(f"{columns[name][index]:.12e}" for name in columns)
              for index, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


def arguments(path, *extra):
    return ["--file", path, "--freq", FREQ, "--tone", "v(out40)", -40, "--tone", "v(out20)", -20,
            "--tone", "v(out15)", -15, "--from", 5e-9, "--to", 15e-9, *extra]


def test_known_compression(tmp_path, cli):
    code, figures, message = cli(compression, *arguments(write_tones(tmp_path / "c.dat", (1.0, 2.5))))
    assert code == 0, message
    assert list(figures) == ["compression_20dbm_db", "compression_15dbm_db"]
    assert abs(figures["compression_20dbm_db"] - 1.0) < 0.01
    assert abs(figures["compression_15dbm_db"] - 2.5) < 0.01


def test_expansion_reads_negative(tmp_path, cli):
    code, figures, _ = cli(compression, *arguments(write_tones(tmp_path / "c.dat", (-0.3, 0.0))))
    assert code == 0
    assert abs(figures["compression_20dbm_db"] + 0.3) < 0.01


def test_reference_alone_fails(tmp_path, cli):
    path = write_tones(tmp_path / "c.dat", (0, 0))
    code, _, error = cli(compression, "--file", path, "--freq", FREQ, "--tone", "v(out40)", -40,
                         "--from", 5e-9, "--to", 15e-9)
    assert code == 1 and "reference" in error


def test_broken_periods_fail(tmp_path, cli):
    path = write_tones(tmp_path / "c.dat", (0, 0))
    code, _, error = cli(compression, "--file", path, "--freq", FREQ, "--tone", "v(out40)", -40,
                         "--tone", "v(out20)", -20, "--from", 5e-9, "--to", 14.9e-9)
    assert code == 1 and "period" in error


def test_missing_column_fails(tmp_path, cli):
    path = write_tones(tmp_path / "c.dat", (0, 0))
    code, _, error = cli(compression, "--file", path, "--freq", FREQ, "--tone", "v(out40)", -40,
                         "--tone", "v(none)", -20, "--from", 5e-9, "--to", 15e-9)
    assert code == 1 and "no column" in error


def test_silent_tone_fails(tmp_path, cli):
    path = write_tones(tmp_path / "c.dat", (0, 0))
    text = path.read_text().splitlines()
    zeroed = [text[0]] + [" ".join(line.split()[:2] + ["0"] + line.split()[3:]) for line in text[1:]]
    path.write_text("\n".join(zeroed) + "\n")
    code, _, error = cli(compression, *arguments(path))
    assert code == 1 and "no tone" in error
