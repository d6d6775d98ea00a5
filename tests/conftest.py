import os

# One BLAS thread, before numpy is loaded anywhere
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck from tests/cases once per session and return its output folder."""
    folders = {}

    def run(deck):
        if deck not in folders:
            folder = tmp_path_factory.mktemp(Path(deck).stem)
            result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                                    capture_output=True, text=True, stdin=subprocess.DEVNULL)
            log = result.stdout + result.stderr
            assert result.returncode == 0, log
            assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
            folders[deck] = folder
        return folders[deck]

    return run


@pytest.fixture
def cli(capsys):
    """Call a script's main() in this process: (exit code, figures, stderr)."""

    def call(module, *arguments):
        code = module.main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        if code == 0:
            return code, parse_figures(captured.out), captured.err
        assert captured.out == "", "a failed run printed figures"
        assert captured.err.strip(), "a failed run printed no message"
        return code, {}, captured.err

    return call


def run_module(name, *arguments, signoff_dir=None):
    """The script as the sign-off starts it, from the project root."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "-m", f"schwake.measure.{name}", *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    return result


def corrupt(source, target, line_number, replacement):
    """Copy a data file with one line replaced, or edited by a function of its words.

    None as the replacement drops the line and all after it.
    """
    lines = Path(source).read_text().splitlines()
    if replacement is None:
        lines = lines[:line_number]
    elif callable(replacement):
        lines[line_number] = " ".join(replacement(lines[line_number].split()))
    else:
        lines[line_number] = replacement
    Path(target).write_text("\n".join(lines) + "\n")
    return target


# Reference answers from ABCD matrices, for the 6.02 dB T pad of the decks

Z0 = 50.0
SERIES = 16.666667
SHUNT = 66.666667


def series(impedance):
    matrix = np.zeros(impedance.shape + (2, 2), complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = impedance
    return matrix


def shunt(admittance):
    matrix = np.zeros(admittance.shape + (2, 2), complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = admittance
    return matrix


def to_s(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s = np.empty(abcd.shape, complex)
    s[..., 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def pad_with(frequency, element):
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, float))
    ones = np.ones_like(omega, dtype=complex)
    return to_s(series(SERIES * ones) @ shunt(ones / SHUNT) @ series(SERIES * ones)
                @ series(element(omega)))


def coil(omega):
    return 1j * omega * 2e-9


def capacitor(omega):
    return 1 / (1j * omega * 1e-12)
