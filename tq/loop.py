from dataclasses import dataclass
from math import pi

import numpy as np
from scipy import linalg, optimize, signal

# Polynomials are in s scaled by this angular frequency, so that their
# coefficients stay near unity for the solvers.
OMEGA_SCALE = 2 * pi * 1e6


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop; the gain and ratio are the oscillator's, at 2N."""
    icp: float = 67e-6              # A
    kvco: float = 2 * pi * 150e6    # rad/s/V at the oscillator
    n_ratio: float = 23.5           # f_LO / f_ref
    c1: float = 50e-12
    r1: float = 32e3
    c2: float = 1.0e-12
    r3: float = 20e3
    c3: float = 0.5e-12
    f_ref: float = 104e6

    @property
    def m_ratio(self):
        return 2 * self.n_ratio

    def filter_polys(self):
        """Z(s) = vtune / pump current, as (numerator, denominator) in scaled s."""
        s = np.poly1d([OMEGA_SCALE, 0.0])
        zero1 = 1 + s * self.r1 * self.c1
        pole3 = 1 + s * self.r3 * self.c3
        num = zero1
        den = s * self.c1 * pole3 + s * self.c2 * zero1 * pole3 + s * self.c3 * zero1
        return num, den

    def open_loop_polys(self):
        """G(s) = Icp Kvco Z(s) / (2 pi M s) as (numerator, denominator) in scaled s."""
        num, den = self.filter_polys()
        s = np.poly1d([OMEGA_SCALE, 0.0])
        num = num * (self.icp * self.kvco / (2 * pi * self.m_ratio))
        den = den * s
        scale = den.coeffs[0]
        return np.poly1d(num.coeffs / scale), np.poly1d(den.coeffs / scale)

    def filter_impedance(self, f):
        num, den = self.filter_polys()
        x = 1j * np.asarray(f, dtype=float) / 1e6
        return num(x) / den(x)

    def open_loop(self, f):
        num, den = self.open_loop_polys()
        x = 1j * np.asarray(f, dtype=float) / 1e6
        return num(x) / den(x)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)


def unity_gain_frequency(loop):
    """Frequency in Hz where |G| = 1."""
    def excess(log_f):
        return np.log(np.abs(loop.open_loop(10.0 ** log_f)))
    return 10.0 ** optimize.brentq(excess, 2.0, 9.0, xtol=1e-12)


def phase_margin(loop):
    """180 degrees plus the phase of G at unity gain."""
    gain = loop.open_loop(unity_gain_frequency(loop))
    return 180.0 + np.degrees(np.angle(gain))


def peaking_db(loop):
    """Largest |H| in dB over frequency."""
    log_f = np.linspace(3.0, 9.0, 6001)
    magnitude = 20 * np.log10(np.abs(loop.closed_loop(10.0 ** log_f)))
    best = int(np.argmax(magnitude))
    low, high = log_f[max(best - 1, 0)], log_f[min(best + 1, len(log_f) - 1)]
    result = optimize.minimize_scalar(
        lambda x: -20 * np.log10(np.abs(loop.closed_loop(10.0 ** x))),
        bounds=(low, high), method="bounded", options=dict(xatol=1e-9))
    return max(-result.fun, magnitude[best])


def step_error(loop, step, times):
    """Phase error at the PFD after a reference phase step, from the continuous model.

    step delays every reference edge from t = 0 by that many seconds. The error
    is the DIV edge time minus the REF edge time, less its static value, in
    seconds: it starts at minus the step and returns to zero as the loop pulls
    DIV back behind REF.
    """
    num, den = loop.open_loop_polys()
    a, b, c, d = signal.tf2ss(den.coeffs, (den + num).coeffs)
    scaled = np.asarray(times, dtype=float) * OMEGA_SCALE
    if scaled.ndim != 1 or np.any(scaled < 0) or np.any(np.diff(scaled) <= 0):
        raise ValueError("times must start at or after 0 and increase")

    # Closed-loop poles are all in the left half plane, so A is invertible
    # and the step response is C A^-1 (e^At - I) B + D. Distinct poles let
    # the exponential go through the modes, and near-repeated ones fall back
    # to expm at each time.
    settled = linalg.solve(a, b)
    poles, modes = linalg.eig(a)
    if np.linalg.cond(modes) < 1e6:
        weights = (c @ modes).ravel() * linalg.solve(modes, settled).ravel()
        response = (np.expm1(np.outer(scaled, poles)) @ weights).real
    else:
        response = np.array([(c @ (linalg.expm(a * tau) @ settled - settled)).item()
                             for tau in scaled])
    return -step * (response + d.item())


def sampled_step_error(loop, step, cycles):
    """The same step with the pump as one charge a reference cycle.

    Each cycle's error becomes a charge Icp * error at the reference edge,
    which is the continuous model sampled by impulse invariance. Returns the
    reference edge times and the error there, in seconds.
    """
    num, den = loop.open_loop_polys()
    a, b, c, d = signal.tf2ss(num.coeffs, den.coeffs)
    if np.any(np.abs(d) > 0) or abs((c @ b).item()) > 1e-9 * np.abs(c).max() * np.abs(b).max():
        raise ValueError("open loop must be strictly proper to second order")
    period = OMEGA_SCALE / loop.f_ref
    a_step = linalg.expm(a * period)
    b_step = a_step @ b * period

    state = np.zeros((a.shape[0], 1))
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = -step - (c @ state).item()
        state = a_step @ state + b_step * errors[k]
    return np.arange(cycles) / loop.f_ref, errors
