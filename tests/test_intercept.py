import math

import numpy as np

from schwake.measure import intercept

F1, F2 = 3.9e9, 4.1e9
EMF = 20e-3


def write_cubic(path, a1, a3, step=1e-12, stop=25e-9):
    time = np.arange(0, stop + step / 2, step)
    drive = EMF * (np.sin(2 * math.pi * F1 * time) + np.sin(2 * math.pi * F2 * time))
    output = a1 * drive + a3 * drive ** 3
    lines = [" time v(rfout)"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def arguments(path, *extra):
    return ["--file", path, "--emf", EMF, "--tones", F1, F2, "--from", 15e-9, "--to", 25e-9, *extra]


def test_cubic_gives_its_intercept(tmp_path, cli):
    a1, a3 = 2.0, -5.0
    code, figures, _ = cli(intercept, *arguments(write_cubic(tmp_path / "iip3.dat", a1, a3)))
    assert code == 0
    expected = 10 * math.log10(4 * a1 / (3 * abs(a3)) / (8 * 50) / 1e-3)
    assert abs(figures["iip3_dbm"] - expected) < 0.05
    # a factor of 2 in the source EMF moves the answer by 6 dB
    code, doubled, _ = cli(intercept, "--file", tmp_path / "iip3.dat", "--emf", 2 * EMF, "--tones",
                           F1, F2, "--from", 15e-9, "--to", 25e-9)
    assert abs(doubled["iip3_dbm"] - figures["iip3_dbm"] - 6.02) < 0.05


def test_window_of_broken_periods_fails(tmp_path, cli):
    path = write_cubic(tmp_path / "iip3.dat", 2.0, -30.0)
    code, _, error = cli(intercept, "--file", path, "--emf", EMF, "--tones", F1, F2,
                         "--from", 15e-9, "--to", 22e-9)
    assert code == 1 and "period" in error


def test_missing_and_garbled_files_fail(tmp_path, cli):
    code, _, _ = cli(intercept, *arguments(tmp_path / "none.dat"))
    assert code == 1
    path = write_cubic(tmp_path / "iip3.dat", 2.0, -30.0)
    lines = path.read_text().splitlines()
    lines[200] = " 2.0e-10 nan"
    path.write_text("\n".join(lines) + "\n")
    code, _, _ = cli(intercept, *arguments(path))
    assert code == 1


def test_linear_output_fails(tmp_path, cli):
    code, _, error = cli(intercept, *arguments(write_cubic(tmp_path / "iip3.dat", 2.0, 0.0)))
    assert code == 1


def test_named_figure_and_column(tmp_path, cli):
    path = write_cubic(tmp_path / "iip3.dat", 2.0, -5.0)
    text = path.read_text().replace("v(rfout)", "v(rfout_low)", 1)
    path.write_text(text)
    code, figures, _ = cli(intercept, *arguments(path, "--column", "v(rfout_low)", "--name",
                                                 "iip3_low_dbm"))
    assert code == 0
    assert list(figures) == ["iip3_low_dbm"]
