# ==============================================================================
# parameters.py                Loop parameters and tuning curves
# ==============================================================================
import json
import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.interpolate import PchipInterpolator


class ModelError(ValueError):
    pass


BANDS       = 4
DIVIDES     = range(8, 16)
PUMP_CODES  = range(0, 32)


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ModelError(f"{name} must be {'non-negative' if allow_zero else 'positive'} "
                         f"and finite, not {value}")
    return value


def check_divide(divide):
    if int(divide) != divide or int(divide) not in DIVIDES:
        raise ModelError(f"divide ratio {divide!r} is outside 8 to 15")
    return int(divide)


def check_pump_code(code):
    if int(code) != code or int(code) not in PUMP_CODES:
        raise ModelError(f"pump code {code!r} is outside 0 to 31")
    return int(code)


# ------------------------------------------------------------------------------
# Tuning curve of one band
# ------------------------------------------------------------------------------
class Band:
    """f(Vd) of one band from measured points, monotone between them, linear beyond."""

    def __init__(self, vd, freq):
        try:
            vd = np.asarray(vd, dtype=float)
            freq = np.asarray(freq, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"tuning curve is not numeric: {exc}") from None
        if vd.ndim != 1 or vd.shape != freq.shape:
            raise ModelError(f"Vd and frequency differ in shape: {vd.shape} and {freq.shape}")
        if vd.size < 2:
            raise ModelError("a tuning curve needs at least two points")
        if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(freq))):
            raise ModelError("tuning curve holds NaN or infinite values")
        if np.any(np.diff(vd) <= 0):
            raise ModelError(f"Vd does not rise: {vd}")
        if np.any(np.diff(freq) <= 0):
            raise ModelError(f"frequency does not rise with Vd: {freq}")
        if np.any(freq <= 0):
            raise ModelError(f"frequency must be positive: {freq}")
        self.vd = vd
        self.freq = freq
        self._curve = PchipInterpolator(vd, freq, extrapolate=False)
        self._slope = self._curve.derivative()
        self._low_slope = (freq[1] - freq[0]) / (vd[1] - vd[0])
        self._high_slope = (freq[-1] - freq[-2]) / (vd[-1] - vd[-2])

    def __repr__(self):
        points = ", ".join(f"{v:+.3f} V {f / 1e6:.2f} MHz" for v, f in zip(self.vd, self.freq))
        return f"Band({points})"

    def frequency(self, vd):
        """f(Vd) in Hz; end slopes outside the measured span, never below 1 % of f(Vd min)."""
        vd = np.asarray(vd, dtype=float)
        low, high = self.vd[0], self.vd[-1]
        if vd.min() >= low and vd.max() <= high:
            result = np.maximum(self._curve(vd), 0.01 * self.freq[0])
            return float(result) if result.ndim == 0 else result
        inside = self._curve(np.clip(vd, low, high))
        below = self.freq[0] + self._low_slope * (vd - low)
        above = self.freq[-1] + self._high_slope * (vd - high)
        result = np.where(vd < low, below, np.where(vd > high, above, inside))
        result = np.maximum(result, 0.01 * self.freq[0])
        return float(result) if result.ndim == 0 else result

    def gain(self, vd):
        """Kv = df/dVd in Hz/V."""
        vd = np.asarray(vd, dtype=float)
        low, high = self.vd[0], self.vd[-1]
        inside = self._slope(np.clip(vd, low, high))
        result = np.where(vd < low, self._low_slope, np.where(vd > high, self._high_slope, inside))
        return float(result) if result.ndim == 0 else result

    def vd_for(self, freq):
        """Vd at which the band runs at freq, by bisection on the monotone curve."""
        freq = _positive("frequency", freq)
        low, high = self.vd[0] - 2.0, self.vd[-1] + 2.0
        if not self.frequency(low) <= freq <= self.frequency(high):
            raise ModelError(f"{freq / 1e6:.2f} MHz is beyond any control voltage of {self!r}")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < freq:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def reaches(self, freq):
        """True when the lock point lies within the measured control range."""
        return bool(self.freq[0] <= freq <= self.freq[-1])

    def to_dict(self):
        return {"vd": self.vd.tolist(), "freq": self.freq.tolist()}


# ------------------------------------------------------------------------------
# Loop parameters
# ------------------------------------------------------------------------------
@dataclass
class LoopParameters:
    bands: list = field(default_factory=list)
    icp_unit: float = 2.4e-6
    icp_offset: float = 0.0
    r_filter: float = 10e3
    c_series: float = 30e-12
    c_shunt: float = 1.5e-12
    reset_pulse: float = 150e-12
    divider_delay: float = 0.5e-9
    settle_time: float = 1.0e-6
    f_ref: float = 40e6
    vd_limit: float = 0.6

    def __post_init__(self):
        if len(self.bands) != BANDS or not all(isinstance(b, Band) for b in self.bands):
            raise ModelError(f"{BANDS} bands are needed, not {len(self.bands)}")
        for name in ("icp_unit", "r_filter", "c_series", "f_ref", "vd_limit"):
            setattr(self, name, _positive(name, getattr(self, name)))
        for name in ("c_shunt", "reset_pulse", "divider_delay", "settle_time"):
            setattr(self, name, _positive(name, getattr(self, name), allow_zero=True))
        try:
            self.icp_offset = float(self.icp_offset)
        except (TypeError, ValueError):
            raise ModelError(f"icp_offset is not a number: {self.icp_offset!r}") from None
        if not math.isfinite(self.icp_offset):
            raise ModelError(f"icp_offset must be finite, not {self.icp_offset}")

    @classmethod
    def nominal(cls):
        """Linear bands centred at 340, 420, 500 and 580 MHz, Kv = 125 MHz/V."""
        vd = np.linspace(-0.5, 0.5, 5)
        bands = [Band(vd, centre + 125e6 * vd) for centre in (340e6, 420e6, 500e6, 580e6)]
        return cls(bands=bands)

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    def icp(self, pump_code):
        """Icp = code x unit."""
        return check_pump_code(pump_code) * self.icp_unit

    def keep_band(self, divide):
        """The band the search keeps: f(Vd = 0) nearest N fref, the lower one on a tie."""
        target = check_divide(divide) * self.f_ref
        return min(range(BANDS), key=lambda b: (abs(self.bands[b].frequency(0.0) - target), b))

    def lock_point(self, divide, band=None):
        """(band, Vd, Kv) at N fref in the kept band, or in the band given."""
        band = self.keep_band(divide) if band is None else band
        vd = self.bands[band].vd_for(check_divide(divide) * self.f_ref)
        return band, vd, self.bands[band].gain(vd)

    # serialisation for the logic bench and the report
    def to_dict(self):
        values = {f.name: getattr(self, f.name) for f in fields(self) if f.name != "bands"}
        values["bands"] = [band.to_dict() for band in self.bands]
        return values

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError("loop parameters must be a table")
        known = {f.name for f in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ModelError(f"unknown loop parameters: {', '.join(sorted(unknown))}")
        if "bands" not in values:
            raise ModelError("loop parameters hold no bands")
        try:
            bands = [Band(b["vd"], b["freq"]) for b in values["bands"]]
        except (KeyError, TypeError) as exc:
            raise ModelError(f"band table is garbled: {exc!r}") from None
        return cls(bands=bands, **{k: v for k, v in values.items() if k != "bands"})

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
        except OSError as exc:
            raise ModelError(f"loop parameters cannot be read: {exc}") from None
        except json.JSONDecodeError as exc:
            raise ModelError(f"{path} is not valid JSON: {exc}") from None
        return cls.from_dict(values)
