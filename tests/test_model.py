import math

import numpy as np
import pytest

from conftest import CASES, series, shunt, to_s
from schwake.measure import twotone
from schwake.measure.common import MeasureError, read_table
from schwake.model import bench, linearity, settling
from schwake.model.twoport import (BOLTZMANN, T0, ModelError, NoisyTwoPort,
                                   correlation_from_parameters, equivalent_noise, fit_correlation,
                                   from_s)

FREQUENCY = np.array([3.1e9, 4.0e9, 4.8e9])
QUIET = np.zeros((3, 2, 2), complex)


def amplifier(gain_db, figure_db, rn=20.0):
    """Matched one-way stage whose noise figure from 50 ohm is its Fmin."""
    s = np.zeros((3, 2, 2), complex)
    s[:, 1, 0] = 10 ** (gain_db / 20)
    correlation = correlation_from_parameters(10 ** (figure_db / 10), rn, 1 / 50)
    return from_s(FREQUENCY, s, np.broadcast_to(correlation, (3, 2, 2)))


# Cascade

def test_series_then_shunt_gives_their_product():
    omega = 2 * math.pi * FREQUENCY
    first = series(1j * omega * 2e-9)
    second = shunt(1j * omega * 1e-12)
    chain = NoisyTwoPort(FREQUENCY, first, QUIET) @ NoisyTwoPort(FREQUENCY, second, QUIET)
    assert np.allclose(chain.s(), to_s(first @ second), atol=1e-12)
    backwards = NoisyTwoPort(FREQUENCY, second, QUIET) @ NoisyTwoPort(FREQUENCY, first, QUIET)
    assert not np.allclose(backwards.s(), chain.s(), atol=1e-3)


def test_cascade_follows_friis():
    first, second = amplifier(12.0, 2.0), amplifier(8.0, 5.0)
    f1, f2, g1 = 10 ** 0.2, 10 ** 0.5, 10 ** 1.2
    expected = 10 * math.log10(f1 + (f2 - 1) / g1)
    assert np.allclose((first @ second).noise_figure_db(), expected, atol=1e-9)
    swapped = 10 * math.log10(f2 + (f1 - 1) / 10 ** 0.8)
    assert np.allclose((second @ first).noise_figure_db(), swapped, atol=1e-9)
    assert np.allclose((first @ second).s21_db(), 20.0, atol=1e-9)


def test_series_resistor_adds_its_own_noise():
    resistance = 25.0
    abcd = series(np.full(3, resistance, complex))
    correlation = np.zeros((3, 2, 2), complex)
    correlation[:, 0, 0] = 4 * BOLTZMANN * T0 * resistance
    figure = NoisyTwoPort(FREQUENCY, abcd, correlation).noise_figure_db(50.0)
    assert np.allclose(figure, 10 * math.log10(1.5))


def test_noise_parameters_give_fmin_at_the_optimum():
    fmin, rn, yopt = 10 ** 0.15, 12.0, 1 / 35 - 1j / 80
    correlation = np.broadcast_to(correlation_from_parameters(fmin, rn, yopt), (3, 2, 2))
    stage = NoisyTwoPort(FREQUENCY, np.broadcast_to(np.eye(2), (3, 2, 2)), correlation)
    assert np.allclose(stage.noise_figure_db(1 / yopt), 1.5)
    ys = 1 / 50
    expected = fmin + rn / ys.real * abs(ys - yopt) ** 2
    assert np.allclose(stage.noise_figure_db(50.0), 10 * math.log10(expected))


def test_fit_recovers_a_known_correlation():
    known = np.broadcast_to(correlation_from_parameters(10 ** 0.2, 15.0, 1 / 40 + 1j / 90), (3, 2, 2))
    impedances = []
    for resistance, inductance in bench.SOURCES:
        impedances.append(resistance + 1j * 2 * math.pi * FREQUENCY * inductance)
    densities = [equivalent_noise(known, impedance) for impedance in impedances]
    assert np.allclose(fit_correlation(impedances, densities), known, rtol=1e-6, atol=0)


def test_fit_needs_four_sources():
    impedances = [np.full(3, 50.0 + 0j), np.full(3, 20.0 + 0j), np.full(3, 125.0 + 0j)]
    with pytest.raises(ModelError):
        fit_correlation(impedances, [np.ones(3)] * 3)


# Intercepts

def test_two_tones_through_a_cubic_give_its_intercept():
    a1, a3 = 3.0, -40.0
    amplitude, f1, f2 = 5e-3, 3.9e9, 4.1e9
    time = np.arange(0, 10e-9, 1e-12)
    drive = amplitude * (np.sin(2 * math.pi * f1 * time) + np.sin(2 * math.pi * f2 * time))
    output = a1 * drive + a3 * drive ** 3
    fundamental = abs(twotone.tone(time, output, f1))
    product = abs(twotone.tone(time, output, 2 * f1 - f2))
    b1, b3 = twotone.coefficients(amplitude, fundamental, product)
    assert b1 == pytest.approx(a1, rel=1e-3)
    assert abs(b3) == pytest.approx(abs(a3), rel=1e-6)
    assert twotone.intercept(b1, b3) == pytest.approx(math.sqrt(4 * a1 / (3 * abs(a3))), rel=1e-3)


def test_cascade_intercept_on_known_stages():
    assert linearity.cascade_intercept([1.0, 2.0], [4.0, 3.0]) == pytest.approx(1 / math.sqrt(5))
    assert linearity.cascade_intercept([2.0, 1.0], [3.0, 4.0]) == pytest.approx(1 / math.sqrt(9.25))


def test_available_power_of_an_emf():
    assert twotone.available_dbm(twotone.emf_amplitude(-25.0)) == pytest.approx(-25.0)
    assert twotone.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


# Settling

def test_first_order_decay_and_its_settling_time():
    tau, amplitude, start = 5e-9, -0.08, 48e-9
    time = np.linspace(0, 200e-9, 20001)
    error = settling.decay(time, start, amplitude, tau)
    fitted, fitted_tau = settling.fit_decay(time, error, start, 0.002, 0.05)
    assert fitted == pytest.approx(amplitude, rel=1e-6)
    assert fitted_tau == pytest.approx(tau, rel=1e-6)
    slope = 30.0
    expected = start + tau * math.log(abs(amplitude) * slope / 1.0)
    assert settling.settle_time(time, slope * error, 1.0) == pytest.approx(expected, abs=2e-11)


def test_error_that_never_settles_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ModelError):
        settling.settle_time(time, np.full(101, 2.0), 1.0)
    with pytest.raises(ModelError):
        settling.fit_decay(time, 0.01 * np.exp(time / 20e-9), 0, 1e-3, 1.0)


# Simulation outputs

def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.read_network(tmp_path / "stage1.s2p")


def test_garbled_touchstone_fails(tmp_path):
    path = tmp_path / "stage1.s2p"
    path.write_text("# Hz S RI R 50\n3.1e9 0.1 0.2 nan 1 0 0 0.1 0.1\n")
    with pytest.raises(ModelError):
        bench.read_network(path)
    path.write_text("# Hz S RI R 50\n3.1e9 0.1 0.2 five\n")
    with pytest.raises(ModelError):
        bench.read_network(path)


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "noise_1_1.dat"
    path.write_text(" frequency inoise_spectrum\n 3.1e9 7.6e-10\n 3.2e9 ?\n")
    with pytest.raises(MeasureError):
        read_table(path, ["frequency", "inoise_spectrum"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


@pytest.mark.ngspice
def test_failed_simulation_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* empty corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_missing_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    simulator = bench.Simulator(bench.corner(), CASES.parent.parent)
    with pytest.raises(ModelError):
        bench.two_ports(simulator)
