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


MAIN = ["t_settle_ns", "t_ready_ns", "ready_margin_ns", "tone_gain_db"]


def per_wake(count):
    return [f"{figure}_wake{number}_{unit}" for number in range(1, count + 1)
            for figure, unit in (("t_settle", "ns"), ("t_ready", "ns"), ("tone_gain", "db"))]


def figures_of(cli, record, *options, wakes=1):
    code, figures, message = cli(settle, "--file", record, *options)
    assert code == 0, message
    assert list(figures) == MAIN + per_wake(wakes)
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
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == MAIN + per_wake(1)


# Two wakes: the worse one sets each figure, whichever comes first

@pytest.fixture(scope="module")
def two_wakes(simulate):
    return simulate("settle_two.cir") / "settle_two.dat"


@pytest.mark.ngspice
@pytest.mark.parametrize("out, ready, slow, fast", [
    ("v(first)", "v(ready)", 1, 2),
    ("v(second)", "v(readyb)", 2, 1),
])
def test_worse_wake_sets_each_figure(cli, two_wakes, out, ready, slow, fast):
    figures = figures_of(cli, two_wakes, "--out", out, "--ready", ready, wakes=2)
    slow_crossing = 20 * ONE_DB_BELOW
    fast_crossing = 5 * ONE_DB_BELOW
    assert slow_crossing <= figures[f"t_settle_wake{slow}_ns"] < slow_crossing + WINDOW_NS
    # a window's fit averages a fast envelope, so it can close a little before the crossing
    assert abs(figures[f"t_settle_wake{fast}_ns"] - fast_crossing) < WINDOW_NS
    assert figures["t_settle_ns"] == figures[f"t_settle_wake{slow}_ns"]

    # ready is late in the slow wake, but the margin is least there too
    assert figures[f"t_ready_wake{slow}_ns"] == pytest.approx(150, abs=0.01)
    assert figures[f"t_ready_wake{fast}_ns"] == pytest.approx(120, abs=0.01)
    assert figures["t_ready_ns"] == pytest.approx(150, abs=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(150 - figures["t_settle_ns"], abs=1e-3)

    # the fast wake has the lower gain
    assert figures[f"tone_gain_wake{slow}_db"] == pytest.approx(20, abs=0.02)
    assert figures[f"tone_gain_wake{fast}_db"] == pytest.approx(14, abs=0.02)
    assert figures["tone_gain_db"] == pytest.approx(14, abs=0.02)


@pytest.mark.ngspice
def test_margin_taken_in_the_wake_that_has_least(cli, two_wakes):
    # slow tone in the first wake, but ready late in the second: margins 150 - 45 and 120 - 11
    figures = figures_of(cli, two_wakes, "--out", "v(first)", "--ready", "v(readyb)", wakes=2)
    margins = [figures["t_ready_wake1_ns"] - figures["t_settle_wake1_ns"],
               figures["t_ready_wake2_ns"] - figures["t_settle_wake2_ns"]]
    assert figures["t_ready_wake1_ns"] == pytest.approx(120, abs=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(min(margins), abs=1e-3)
    assert min(margins) == margins[0]


@pytest.mark.ngspice
@pytest.mark.parametrize("out, ready, kept, settled_ns, ready_ns, gain_db", [
    ("v(first)", "v(ready)", 2, 5, 120, 14),
    ("v(second)", "v(readyb)", 2, 20, 150, 20),
])
def test_skipped_wake_sets_nothing(cli, two_wakes, out, ready, kept, settled_ns, ready_ns, gain_db):
    code, figures, message = cli(settle, "--file", two_wakes, "--out", out, "--ready", ready,
                                 "--skip", 1)
    assert code == 0, message
    names = [f"{figure}_wake{kept}_{unit}" for figure, unit in
             (("t_settle", "ns"), ("t_ready", "ns"), ("tone_gain", "db"))]
    assert list(figures) == MAIN + names
    crossing = settled_ns * ONE_DB_BELOW
    assert abs(figures["t_settle_ns"] - crossing) < WINDOW_NS
    assert figures["t_ready_ns"] == pytest.approx(ready_ns, abs=0.01)
    assert figures["tone_gain_db"] == pytest.approx(gain_db, abs=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("skip", [2, 5, -1])
def test_nothing_left_to_measure(cli, two_wakes, skip):
    code, _, message = cli(settle, "--file", two_wakes, "--out", "v(first)", "--skip", skip)
    assert code == 1
    assert "skip" in message or "no wake left" in message


@pytest.mark.ngspice
def test_second_wake_too_short(cli, two_wakes, tmp_path):
    lines = two_wakes.read_text().splitlines()
    cut = next(number for number, line in enumerate(lines[1:], 1) if float(line.split()[0]) > 500e-9)
    bad = corrupt(two_wakes, tmp_path / "cut.dat", cut, None)
    code, _, message = cli(settle, "--file", bad, "--out", "v(first)")
    assert code == 1
    assert "wake 2" in message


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


# Gain changes while awake: each edge of the gain input starts a record of its own

CHANGES = ["t_change_ns", "t_change_ready_ns", "change_ready_margin_ns", "change_ready_drop_ns"]


def per_change(count):
    return [f"{figure}_change{number}_{unit}" for number in range(1, count + 1)
            for figure, unit in (("t_settle", "ns"), ("tone_gain", "db"))]


@pytest.fixture(scope="module")
def gain_changes(simulate):
    return simulate("settle_gain.cir") / "settle_gain.dat"


@pytest.mark.ngspice
def test_gain_changes(cli, gain_changes):
    code, figures, message = cli(settle, "--file", gain_changes, "--gain", "v(gain)")
    assert code == 0, message
    assert list(figures) == MAIN + per_wake(1) + CHANGES + per_change(2)

    # the wake ends at the first change, and the edges in sleep start nothing
    crossing = 20 * ONE_DB_BELOW
    assert crossing <= figures["t_settle_wake1_ns"] < crossing + WINDOW_NS
    assert figures["tone_gain_wake1_db"] == pytest.approx(20, abs=0.02)

    # up 10 dB: within 1 dB once 2.162/3.162 exp(-t/5 ns) is below 1 - 10^(-1/20)
    up = 40 + 5 * math.log(2.16228 / 3.16228 / (1 - 10 ** (-1 / 20)))
    down = 40 + 5 * math.log(2.16228 / (10 ** (1 / 20) - 1))
    assert up <= figures["t_settle_change1_ns"] < up + WINDOW_NS
    assert down <= figures["t_settle_change2_ns"] < down + WINDOW_NS
    assert figures["t_change_ns"] == figures["t_settle_change2_ns"]
    assert figures["tone_gain_change1_db"] == pytest.approx(30, abs=0.02)
    assert figures["tone_gain_change2_db"] == pytest.approx(20, abs=0.02)

    # ready drops 20 and 15 ns after the changes and is back 100 ns after each
    assert figures["change_ready_drop_ns"] == pytest.approx(20, abs=0.01)
    assert figures["t_change_ready_ns"] == pytest.approx(100, abs=0.01)
    assert figures["change_ready_margin_ns"] == pytest.approx(100 - figures["t_change_ns"], abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("options, words", [
    (["--gain", "v(flat)"], "never changes"),
    (["--gain", "v(gain)", "--ready", "v(readyb)"], "does not fall"),
    (["--gain", "v(none)"], "no column"),
])
def test_gain_changes_that_cannot_be_measured(cli, gain_changes, options, words):
    code, _, message = cli(settle, "--file", gain_changes, *options)
    assert code == 1
    assert words in message
