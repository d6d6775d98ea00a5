import math

import pytest

from conftest import corrupt, run_module
from schwake.measure import settle

WINDOW_NS = 2.5
ONE_DB_BELOW = math.log(1 / (1 - 10 ** (-1 / 20)))
ONE_DB_ABOVE = math.log(0.5 / (10 ** (1 / 20) - 1))


@pytest.fixture(scope="module")
def record(simulate):
    return simulate("settle.cir") / "settle.dat"


def figures_of(cli, record, *options):
    code, figures, message = cli(settle, "--file", record, *options)
    assert code == 0, message
    assert set(figures) == {"t_settle_ns", "t_ready_ns", "ready_margin_ns", "tone_gain_db"}
    return figures


@pytest.mark.ngspice
def test_exponential_envelope(cli, record):
    figures = figures_of(cli, record)

    # the window that holds the 1 dB point ends after it, by less than a window
    crossing = 20 * ONE_DB_BELOW
    assert crossing <= figures["t_settle_ns"] < crossing + WINDOW_NS
    assert figures["t_ready_ns"] == pytest.approx(120, abs=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(120 - figures["t_settle_ns"], abs=1e-3)

    # 31.6228 mV into 50 ohm against sqrt(2 * 50 ohm * 0.1 uW)
    assert figures["tone_gain_db"] == pytest.approx(20, abs=0.02)


@pytest.mark.ngspice
def test_late_dip_after_early_settling(cli, record):
    figures = figures_of(cli, record, "--out", "v(late)")
    assert 155 <= figures["t_settle_ns"] < 155 + WINDOW_NS
    assert figures["ready_margin_ns"] == pytest.approx(120 - figures["t_settle_ns"], abs=1e-3)
    assert figures["tone_gain_db"] == pytest.approx(10, abs=0.02)


@pytest.mark.ngspice
def test_overshoot_counts_as_outside(cli, record):
    figures = figures_of(cli, record, "--out", "v(over)")
    assert abs(figures["t_settle_ns"] - 20 * ONE_DB_ABOVE) < WINDOW_NS
    assert figures["tone_gain_db"] == pytest.approx(20, abs=0.02)


@pytest.mark.ngspice
def test_settled_before_the_edge(cli, record):
    figures = figures_of(cli, record, "--out", "v(steady)")
    assert figures["t_settle_ns"] == 0
    assert figures["ready_margin_ns"] == pytest.approx(120, abs=0.01)


@pytest.mark.ngspice
def test_input_power_sets_gain(cli, record):
    figures = figures_of(cli, record, "--pin-dbm", -34)
    assert figures["tone_gain_db"] == pytest.approx(14, abs=0.02)


@pytest.mark.ngspice
def test_module_reads_signoff_dir(record):
    result = run_module("settle", "--file", record.name, signoff_dir=record.parent)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["t_settle_ns", "t_ready_ns", "ready_margin_ns", "tone_gain_db"]


# Records that must fail

@pytest.mark.ngspice
@pytest.mark.parametrize("options", [
    ["--en", "v(low)"],
    ["--ready", "v(low)"],
    ["--out", "v(none)"],
    ["--tail", 400e-9],
])
def test_signal_missing(cli, record, options):
    code, _, message = cli(settle, "--file", record, *options)
    assert code == 1, message


@pytest.mark.ngspice
@pytest.mark.parametrize("line, replacement", [
    (20000, lambda words: words[:1] + ["garbled"] + words[2:]),
    (20000, lambda words: words[:1] + ["nan"] + words[2:]),
    (20000, lambda words: words[:-1]),
    (20000, lambda words: ["1e-9"] + words[1:]),
    (0, lambda words: ["0"] * len(words)),
])
def test_bad_record(cli, record, tmp_path, line, replacement):
    bad = corrupt(record, tmp_path / "bad.dat", line, replacement)
    code, _, message = cli(settle, "--file", bad)
    assert code == 1, message


@pytest.mark.ngspice
def test_truncated_record(cli, record, tmp_path):
    figures_of(cli, record, "--tail", 200e-9)
    lines = record.read_text().splitlines()
    cut = next(number for number, line in enumerate(lines[1:], 1) if float(line.split()[0]) > 200e-9)
    bad = corrupt(record, tmp_path / "cut.dat", cut, None)
    code, _, message = cli(settle, "--file", bad, "--tail", 200e-9)
    assert code == 1
    assert "shorter" in message


def test_missing_and_empty(cli, tmp_path):
    (tmp_path / "empty.dat").write_text("")
    assert cli(settle, "--dir", tmp_path, "--file", "none.dat")[0] == 1
    assert cli(settle, "--dir", tmp_path, "--file", "empty.dat")[0] == 1
