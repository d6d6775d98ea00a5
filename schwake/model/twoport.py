"""Two-ports in chain (ABCD) form with their noise, cascaded."""

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0


class ModelError(Exception):
    pass


class NoisyTwoPort:
    """ABCD matrices and chain-form noise correlation over frequency.

    The noise of a two-port is a voltage source vn in series with its input and a current source in
    across it, ahead of the noiseless two-port. correlation[k] is E[(vn, in) (vn, in)^H] at
    frequency k, one-sided, in V^2/Hz, V A/Hz and A^2/Hz. A source of impedance zs then sees an
    added noise EMF of density |vn + zs in|^2.
    """

    def __init__(self, frequency, abcd, correlation, name=""):
        self.frequency = np.asarray(frequency, float)
        self.abcd = np.asarray(abcd, complex)
        self.correlation = np.asarray(correlation, complex)
        self.name = name
        count = len(self.frequency)
        if self.abcd.shape != (count, 2, 2) or self.correlation.shape != (count, 2, 2):
            raise ModelError(f"{name}: ABCD and noise need one 2x2 matrix per frequency")

    def __matmul__(self, following):
        if not np.allclose(self.frequency, following.frequency, rtol=1e-9):
            raise ModelError(f"{self.name} and {following.name}: frequencies differ")
        abcd = self.abcd @ following.abcd
        correlation = self.correlation + self.abcd @ following.correlation @ _hermitian(self.abcd)
        return NoisyTwoPort(self.frequency, abcd, correlation, f"{self.name}+{following.name}")

    def s(self, z0=50.0):
        return skrf.network.a2s(self.abcd, z0)

    def s21_db(self, z0=50.0):
        return 20 * np.log10(np.abs(self.s(z0)[:, 1, 0]))

    def noise_figure_db(self, zs=50.0):
        """Noise figure with a source zs at 290 K."""
        zs = np.broadcast_to(np.asarray(zs, complex), self.frequency.shape)
        added = equivalent_noise(self.correlation, zs)
        factor = 1 + added / (4 * BOLTZMANN * T0 * zs.real)
        return 10 * np.log10(factor)


def _hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def equivalent_noise(correlation, zs):
    """|vn + zs in|^2 from the chain-form correlation, V^2/Hz."""
    c = correlation
    value = (c[:, 0, 0] + np.conj(zs) * c[:, 0, 1] + zs * c[:, 1, 0]
             + np.abs(zs) ** 2 * c[:, 1, 1])
    return value.real


def from_s(frequency, s, correlation, name="", z0=50.0):
    return NoisyTwoPort(frequency, skrf.network.s2a(np.asarray(s, complex), z0), correlation, name)


def fit_correlation(zs, density):
    """Chain-form correlation from the added noise EMF seen by at least four source impedances.

    density[m, k] is |vn + zs in|^2 for source m at frequency k, and
    |vn + zs in|^2 = Cvv + |zs|^2 Cii + 2 Re(zs) Re(Civ) - 2 Im(zs) Im(Civ),
    which is linear in the four real unknowns.
    """
    zs = np.asarray(zs, complex)
    density = np.asarray(density, float)
    if zs.shape != density.shape or zs.shape[0] < 4:
        raise ModelError("the noise fit needs four or more source impedances at each frequency")
    count = zs.shape[1]
    correlation = np.empty((count, 2, 2), complex)
    for k in range(count):
        z = zs[:, k]
        terms = np.column_stack([np.ones_like(z.real), np.abs(z) ** 2, 2 * z.real, -2 * z.imag])
        (vv, ii, real, imaginary), *_ = np.linalg.lstsq(terms, density[:, k], rcond=None)
        iv = real + 1j * imaginary
        correlation[k] = [[vv, np.conj(iv)], [iv, ii]]
    return correlation


def correlation_from_parameters(fmin, rn, yopt):
    """Chain-form correlation of a two-port with noise parameters Fmin (factor), Rn and Yopt."""
    fmin, rn, yopt = np.broadcast_arrays(np.asarray(fmin, float), np.asarray(rn, float),
                                         np.asarray(yopt, complex))
    cross = (fmin - 1) / 2 - rn * yopt
    correlation = np.empty(fmin.shape + (2, 2), complex)
    correlation[..., 0, 0] = rn
    correlation[..., 0, 1] = np.conj(cross)
    correlation[..., 1, 0] = cross
    correlation[..., 1, 1] = rn * np.abs(yopt) ** 2
    return 4 * BOLTZMANN * T0 * correlation
