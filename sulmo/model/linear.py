# ==============================================================================
# linear.py                    Linear loop gain of the charge-pump PLL
# ==============================================================================
import numpy as np
from scipy.optimize import brentq

from sulmo.model.parameters import ModelError, check_divide

F_LOW   = 1e3
F_HIGH  = 1e10


def filter_impedance(s, p):
    """Z(s) = Vd / Icp = (2R + 1/(s Cs)) || 2/(s Cp), the shunt pair in series across Vd."""
    s = np.asarray(s, dtype=complex)
    series = 2 * p.r_filter + 1 / (s * p.c_series)
    return 1 / (s * p.c_shunt / 2 + 1 / series)


def open_loop(f, p, kv, divide, pump_code):
    """G(s) = Icp Kv Z(s) / (N s) exp(-s Tref/2), Kv in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    icp = p.icp(pump_code)
    return icp * kv * filter_impedance(s, p) / (check_divide(divide) * s) * np.exp(-s * p.t_ref / 2)


def closed_loop(f, p, kv, divide, pump_code):
    """H(s) = N G / (1 + G), output phase over reference phase."""
    g = open_loop(f, p, kv, divide, pump_code)
    return check_divide(divide) * g / (1 + g)


def _check_loop(kv, pump_code):
    if not np.isfinite(kv) or kv <= 0:
        raise ModelError(f"oscillator gain must be positive, not {kv}")
    if pump_code <= 0:
        raise ModelError(f"pump code {pump_code} gives no loop gain")


def crossover(p, kv, divide, pump_code):
    """fc where |G| = 1."""
    _check_loop(kv, pump_code)

    def excess(log_f):
        return np.log(abs(open_loop(10 ** log_f, p, kv, divide, pump_code)))

    if excess(np.log10(F_LOW)) < 0 or excess(np.log10(F_HIGH)) > 0:
        raise ModelError("loop gain does not cross unity between 1 kHz and 10 GHz")
    return 10 ** brentq(excess, np.log10(F_LOW), np.log10(F_HIGH), xtol=1e-10)


def bandwidth(p, kv, divide, pump_code):
    """f-3dB of |H / N|: the first frequency where it falls to 1/sqrt(2)."""
    _check_loop(kv, pump_code)
    divide = check_divide(divide)

    def excess(log_f):
        return abs(closed_loop(10 ** log_f, p, kv, divide, pump_code)) / divide - 2 ** -0.5

    grid = np.linspace(np.log10(F_LOW), np.log10(F_HIGH), 2000)
    below = np.nonzero(excess(grid) < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("closed loop has no -3 dB point between 1 kHz and 10 GHz")
    return 10 ** brentq(excess, grid[below[0] - 1], grid[below[0]], xtol=1e-10)


def phase_margin(p, kv, divide, pump_code):
    """PM = 180 deg + arg G(j 2 pi fc), the sampling delay included."""
    fc = crossover(p, kv, divide, pump_code)
    s = 2j * np.pi * fc
    # arg Z stays within (-90, 0) deg, so the sum is taken term by term without wrapping
    phase = (np.degrees(np.angle(filter_impedance(s, p))) - 90.0
             - np.degrees(2 * np.pi * fc * p.t_ref / 2))
    return 180.0 + phase
