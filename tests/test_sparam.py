import math

import numpy as np
import pytest

from conftest import Z0, capacitor, coil, corrupt, pad_with, run_module
from schwake.measure import sparam

PAD_DB = 20 * math.log10(0.5)


def mu_by_geometry(s):
    """1 / largest |output reflection| over every lossless source, independent of the formula."""
    source = np.exp(2j * math.pi * np.arange(7200) / 7200)
    s11, s12, s21, s22 = (s[..., i, j, None] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    return 1 / abs(s22 + s12 * s21 * source / (1 - s11 * source)).max(axis=-1)


def db(values):
    return 20 * np.log10(abs(values))


# Known networks through ngspice

@pytest.mark.ngspice
def test_pad(simulate, cli):
    code, figures, _ = cli(sparam, "--dir", simulate("pad_sp.cir"), "--file", "pad.s2p",
                           "--at", 4e9)
    assert code == 0
    assert set(figures) == {"s21_min_db", "s11_max_db", "mu_min", "s21_at_db"}
    assert figures["s21_min_db"] == pytest.approx(PAD_DB, abs=1e-3)
    assert figures["s21_at_db"] == pytest.approx(PAD_DB, abs=1e-3)
    assert figures["s11_max_db"] < -40
    # matched, so mu = 1 / |S21|^2
    assert figures["mu_min"] == pytest.approx(4.0, rel=1e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("deck, element, worst", [
    ("pad_l_sp.cir", coil, 4.8e9),
    ("pad_c_sp.cir", capacitor, 3.1e9),
])
def test_worst_at_either_band_edge(simulate, cli, deck, element, worst):
    name = deck.replace("_sp.cir", ".s2p")
    code, figures, _ = cli(sparam, "--dir", simulate(deck), "--file", name)
    assert code == 0

    edges = pad_with([3.1e9, 4.8e9], element)
    assert abs(np.diff(db(edges[:, 1, 0]))) > 0.5
    expected = pad_with(worst, element)[0]
    assert figures["s21_min_db"] == pytest.approx(db(expected[1, 0]), abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(db(expected[0, 0]), abs=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("deck, element, worst", [
    ("pad_l_sp.cir", coil, 20e9),
    ("pad_c_sp.cir", capacitor, 10e6),
])
def test_mu_at_either_band_edge(simulate, cli, deck, element, worst):
    name = deck.replace("_sp.cir", ".s2p")
    code, figures, _ = cli(sparam, "--dir", simulate(deck), "--file", name, "--only", "mu")
    assert code == 0
    dense = mu_by_geometry(pad_with(np.geomspace(10e6, 20e9, 400), element))
    assert dense.max() > 3
    assert dense.min() == pytest.approx(mu_by_geometry(pad_with(worst, element))[0], rel=1e-9)
    assert figures == {"mu_min": pytest.approx(dense.min(), rel=1e-3)}


@pytest.mark.ngspice
def test_forward_direction_and_output_side(simulate, cli):
    """A transconductor with weak feedback: S21 and S12 differ by 70 dB, S11 and S22 by 20 dB."""
    code, figures, _ = cli(sparam, "--dir", simulate("gm_sp.cir"), "--file", "gm.s2p",
                           "--at", 4e9, "--band", 1e9, 5e9)
    assert code == 0

    y = np.array([[1 / 50 + 1e-4, -1e-4], [0.3 - 1e-4, 1 / 100 + 1e-4]])
    s = (np.eye(2) - Z0 * y) @ np.linalg.inv(np.eye(2) + Z0 * y)
    assert figures["s21_at_db"] == pytest.approx(db(s[1, 0]), abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(db(s[1, 0]), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(db(s[0, 0]), abs=1e-3)
    assert figures["mu_min"] == pytest.approx(mu_by_geometry(s[None])[0], rel=1e-4)


@pytest.mark.ngspice
def test_stage_figure_under_its_own_name(simulate, cli):
    code, figures, _ = cli(sparam, "--dir", simulate("pad_sp.cir"), "--file", "pad.s2p",
                           "--only", "mu", "--name", "mu1_min")
    assert code == 0
    assert figures == {"mu1_min": pytest.approx(4.0, rel=1e-4)}


@pytest.mark.ngspice
def test_module_reads_signoff_dir(simulate):
    result = run_module("sparam", "--file", "pad.s2p", signoff_dir=simulate("pad_sp.cir"))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["s21_min_db", "s11_max_db", "mu_min"]


# Inputs that must fail

@pytest.mark.ngspice
@pytest.mark.parametrize("options", [
    ["--band", 3.1e9, 25e9],
    ["--mu-band", 1e6, 20e9],
    ["--at", 30e9],
    ["--band", 4.8e9, 3.1e9],
    ["--only", "at"],
    ["--only", "s21", "mu", "--name", "x_db"],
])
def test_band_or_option_not_served(simulate, cli, options):
    code, _, message = cli(sparam, "--dir", simulate("pad_sp.cir"), "--file", "pad.s2p",
                           *options)
    assert code == 1, message


@pytest.mark.ngspice
@pytest.mark.parametrize("line, replacement", [
    (7, " 3.0e+06  garbled"),
    (7, " 3.000000e+06   nan   0.0   0.5   0.0   0.5   0.0   0.0   0.0"),
    (7, " 3.000000e+06   1e-07   0.0   0.5   0.0   0.5   0.0   0.0"),
    (7, "[Version] 2.0"),
    (3, "# GHz Y RI R 50"),
    (9, " 1.000000e+06   1e-07   0.0   0.5   0.0   0.5   0.0   0.0   0.0"),
])
def test_bad_file(simulate, cli, tmp_path, line, replacement):
    source = simulate("pad_sp.cir") / "pad.s2p"
    bad = corrupt(source, tmp_path / "bad.s2p", line, replacement)
    code, _, message = cli(sparam, "--file", bad)
    assert code == 1, message


@pytest.mark.ngspice
def test_truncated_file(simulate, cli, tmp_path):
    text = (simulate("pad_sp.cir") / "pad.s2p").read_text()
    (tmp_path / "cut.s2p").write_text(text[:len(text) // 2].rstrip()[:-20])
    assert cli(sparam, "--file", tmp_path / "cut.s2p", "--only", "s21")[0] == 1


def test_missing_and_empty(cli, tmp_path):
    (tmp_path / "empty.s2p").write_text("")
    assert cli(sparam, "--dir", tmp_path, "--file", "none.s2p")[0] == 1
    assert cli(sparam, "--dir", tmp_path, "--file", "empty.s2p")[0] == 1
