import math

import numpy as np
import pytest

from conftest import SERIES, SHUNT, capacitor, coil, corrupt, run_module, series, shunt, to_s
from schwake.measure import noisefig

PAD_DB = 20 * math.log10(2)


def passive_noise_figure(frequency, element):
    """A passive 2-port at 290 K has F = 1 / available gain (here from a 50 ohm source)."""
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, float))
    ones = np.ones_like(omega, dtype=complex)
    s = to_s(series(element(omega)) @ series(SERIES * ones) @ shunt(ones / SHUNT)
             @ series(SERIES * ones))
    available_gain = abs(s[:, 1, 0]) ** 2 / (1 - abs(s[:, 1, 1]) ** 2)
    return -10 * np.log10(available_gain)


@pytest.mark.ngspice
def test_pad_at_290_kelvin_equals_its_loss(simulate, cli):
    code, figures, _ = cli(noisefig, "--dir", simulate("pad_noise.cir"), "--file", "pad_noise.dat")
    assert code == 0
    assert figures == {"nf_max_db": pytest.approx(PAD_DB, abs=0.01)}


@pytest.mark.ngspice
def test_noiseless_source_resistor(simulate, cli):
    folder = simulate("pad_noise.cir")
    code, figures, _ = cli(noisefig, "--dir", folder, "--file", "pad_noise_quiet.dat",
                           "--noiseless-source")
    assert code == 0
    assert figures == {"nf_max_db": pytest.approx(PAD_DB, abs=0.01)}


@pytest.mark.ngspice
@pytest.mark.parametrize("name, element, worst", [
    ("pad_l_noise.dat", coil, 4.8e9),
    ("pad_c_noise.dat", capacitor, 3.1e9),
])
def test_worst_at_either_band_edge(simulate, cli, name, element, worst):
    edges = passive_noise_figure([3.1e9, 4.8e9], element)
    assert abs(edges[1] - edges[0]) > 0.3
    code, figures, _ = cli(noisefig, "--dir", simulate("pad_noise.cir"), "--file", name)
    assert code == 0
    assert figures["nf_max_db"] == pytest.approx(passive_noise_figure(worst, element)[0], abs=0.01)


@pytest.mark.ngspice
def test_module_reads_signoff_dir(simulate):
    result = run_module("noisefig", "--file", "pad_noise.dat", "--band", 3.5e9, 4e9,
                        signoff_dir=simulate("pad_noise.cir"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("nf_max_db = 6.02")


# Inputs that must fail

@pytest.mark.ngspice
@pytest.mark.parametrize("options", [
    ["--band", 2e9, 4.8e9],
    ["--band", 3.1e9, 6e9],
    ["--rs", 250],
    ["--column", "onoise_spectrum"],
])
def test_band_or_source_not_served(simulate, cli, options):
    code, _, message = cli(noisefig, "--dir", simulate("pad_noise.cir"), "--file", "pad_noise.dat",
                           *options)
    assert code == 1, message


@pytest.mark.ngspice
@pytest.mark.parametrize("line, replacement", [
    (5, " 3.5e+09 garbled"),
    (5, " 3.5e+09 nan"),
    (5, " 3.5e+09"),
    (5, " 3.5e+09 1.8e-09 1.8e-09"),
    (0, " 3.0e+09 1.8e-09"),
    (0, " frequency inoise"),
    (5, " 3.0e+09 1.8e-09"),
    (2, None),
])
def test_bad_file(simulate, cli, tmp_path, line, replacement):
    source = simulate("pad_noise.cir") / "pad_noise.dat"
    bad = corrupt(source, tmp_path / "bad.dat", line, replacement)
    code, _, message = cli(noisefig, "--file", bad)
    assert code == 1, message


def test_missing_and_empty(cli, tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    assert cli(noisefig, "--dir", tmp_path, "--file", "none.dat")[0] == 1
    assert cli(noisefig, "--dir", tmp_path, "--file", "empty.dat")[0] == 1
