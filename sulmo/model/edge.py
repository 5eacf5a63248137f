# ==============================================================================
# edge.py                      Edge-by-edge time-domain loop model
# ==============================================================================
import heapq
import math

import numpy as np
from scipy.optimize import brentq

from sulmo.model.parameters import BANDS, ModelError, check_divide, check_pump_code

# Gauss-Legendre nodes for the ring phase over one piece of at most QUAD_SPAN
QUAD_NODES, QUAD_WEIGHTS = np.polynomial.legendre.leggauss(8)
QUAD_SPAN = 5e-9
TIME_TOLERANCE = 1e-16


class EdgeLoop:
    """PFD, pump, filter, ring and divider, stepped from one edge to the next.

    Between events the pump current Ip is constant, so with Cd = Cp/2 across Vd,
    Ctot = Cs + Cd, u = Vd - Vc and tau_p = 2R Cs Cd / Ctot the filter is exactly
        Vd(t) = Vavg(0) + Ip t / Ctot + (Cs / Ctot) u(t)
        u(t)  = u_inf + (u(0) - u_inf) exp(-t / tau_p),  u_inf = Ip 2R Cs / Ctot
    and the ring phase is the integral of f(Vd(t)) through the band's curve.
    """

    def __init__(self, p, band, divide, pump_code, vd=0.0, preset=False, enabled=True):
        self.p = p
        self.t = 0.0
        self.vd_state = float(vd)
        self.vc = float(vd)
        self.band = self._check_band(band)
        self.divide = check_divide(divide)
        self.pump_code = check_pump_code(pump_code)
        self.preset = bool(preset)
        self.enabled = bool(enabled)
        self.ring_start = 0.0

        # ring phase in cycles since the last FB rise, and the divider's output
        self.phase = 0.0
        self.ring_high = False
        self.fb = 0
        self.fb_queue = []

        # detector
        self.up = 0
        self.dn = 0
        self.reset_at = None
        self.ref_queue = []

        self.events = []
        if self.preset:
            self.vd_state = 0.0

    # --------------------------------------------------------------------------
    # Controls
    # --------------------------------------------------------------------------
    @staticmethod
    def _check_band(band):
        if int(band) != band or not 0 <= int(band) < BANDS:
            raise ModelError(f"band {band!r} is outside 0 to {BANDS - 1}")
        return int(band)

    @property
    def vd(self):
        return 0.0 if self.preset else self.vd_state

    @property
    def icp(self):
        return self.p.icp(self.pump_code)

    @property
    def frequency(self):
        """Ring frequency now, 0 while it is stopped."""
        return self.p.bands[self.band].frequency(self.vd) if self._ring_running() else 0.0

    def set_controls(self, band=None, divide=None, pump_code=None, preset=None, enabled=None):
        """Change the controls at the present time."""
        if band is not None:
            self.band = self._check_band(band)
        if divide is not None:
            self.divide = check_divide(divide)
        if pump_code is not None:
            self.pump_code = check_pump_code(pump_code)
        if preset is not None and bool(preset) != self.preset:
            # the short takes Vd to 0 at once; the series capacitor keeps its charge
            self.preset = bool(preset)
            self.vd_state = 0.0
        if enabled is not None and bool(enabled) != self.enabled:
            self.enabled = bool(enabled)
            if self.enabled:
                self.ring_start = self.t + self.p.settle_time
            else:
                self._clear_detector()
                self.fb_queue = []
                if self.fb:
                    self.fb = 0
                    self.events.append((self.t, "fb", 0))

    def ref_edge(self, time):
        """A rising REF edge at `time`, no earlier than the model's present time."""
        if time < self.t - TIME_TOLERANCE:
            raise ModelError(f"REF edge at {time:.6e} s lies before the present {self.t:.6e} s")
        heapq.heappush(self.ref_queue, float(time))

    # --------------------------------------------------------------------------
    # Filter
    # --------------------------------------------------------------------------
    def pump_current(self):
        """Ip into the filter: +Icp for UP, -Icp for DN, the offset while both are on."""
        if not self.enabled:
            return 0.0
        if self.up and self.dn:
            return self.p.icp_offset
        return (self.up - self.dn) * self.icp

    def _filter_terms(self):
        """(a, b, c, tau_p) with Vd(t) = a + b t + c exp(-t / tau_p)."""
        p = self.p
        cd = p.c_shunt / 2
        ctot = p.c_series + cd
        r2 = 2 * p.r_filter
        ip = self.pump_current()
        vavg = (cd * self.vd_state + p.c_series * self.vc) / ctot
        u0 = self.vd_state - self.vc
        u_inf = ip * r2 * p.c_series / ctot
        share = p.c_series / ctot
        tau = r2 * p.c_series * cd / ctot
        if tau == 0.0:
            return vavg + share * u_inf, ip / ctot, 0.0, 1.0
        return vavg + share * u_inf, ip / ctot, share * (u0 - u_inf), tau

    def _vd_at(self, terms, dt):
        a, b, c, tau = terms
        return a + b * dt + c * np.exp(-np.asarray(dt) / tau)

    def _evolve_filter(self, dt):
        if self.preset:
            self.vc *= math.exp(-dt / (2 * self.p.r_filter * self.p.c_series))
            self.vd_state = 0.0
            return
        p = self.p
        terms = self._filter_terms()
        cd = p.c_shunt / 2
        ctot = p.c_series + cd
        ip = self.pump_current()
        u_inf = ip * 2 * p.r_filter * p.c_series / ctot
        tau = terms[3]
        u0 = self.vd_state - self.vc
        u = u_inf + ((u0 - u_inf) * math.exp(-dt / tau) if terms[2] != 0.0 else 0.0)
        vd = float(self._vd_at(terms, dt))
        self.vd_state = vd
        self.vc = vd - u

        # The pump's output stage runs out of headroom at the limit, so the filter
        # is held there rather than charged further.
        limit = p.vd_limit
        if abs(self.vd_state) > limit:
            self.vd_state = math.copysign(limit, self.vd_state)
            self.vc = max(-limit, min(limit, self.vc))

    # --------------------------------------------------------------------------
    # Ring phase
    # --------------------------------------------------------------------------
    def _ring_running(self, time=None):
        time = self.t if time is None else time
        return self.enabled and time >= self.ring_start - TIME_TOLERANCE

    def _phase_gain(self, dt):
        """Ring cycles from now to now + dt, the ring running and the controls held."""
        if dt <= 0:
            return 0.0
        curve = self.p.bands[self.band]
        if self.preset:
            return curve.frequency(0.0) * dt
        terms = self._filter_terms()
        pieces = max(1, math.ceil(dt / QUAD_SPAN))
        if pieces == 1:
            half = dt / 2
            nodes = half * (1 + QUAD_NODES)
            return float(np.dot(half * QUAD_WEIGHTS, curve.frequency(self._vd_at(terms, nodes))))
        edges = np.linspace(0.0, dt, pieces + 1)
        half = np.diff(edges) / 2
        nodes = (edges[:-1, None] + half[:, None] * (1 + QUAD_NODES[None, :])).ravel()
        weights = (half[:, None] * QUAD_WEIGHTS[None, :]).ravel()
        return float(np.dot(weights, curve.frequency(self._vd_at(terms, nodes))))

    def _next_threshold(self):
        """The divider's output before its delay falls after N/2 cycles and rises after N."""
        return self.divide if self.ring_high else self.divide // 2

    # --------------------------------------------------------------------------
    # Detector
    # --------------------------------------------------------------------------
    def _set(self, name, level):
        if getattr(self, name) != level:
            setattr(self, name, level)
            self.events.append((self.t, name, level))

    def _clear_detector(self):
        self.reset_at = None
        self._set("up", 0)
        self._set("dn", 0)

    def _detector_edge(self, name):
        if not self.enabled or (self.up and self.dn):
            return
        self._set(name, 1)
        if self.up and self.dn:
            self.reset_at = self.t + self.p.reset_pulse

    # --------------------------------------------------------------------------
    # Stepping
    # --------------------------------------------------------------------------
    def _evolve(self, t_next):
        dt = t_next - self.t
        if dt <= 0:
            return
        if self._ring_running(t_next):
            start = max(self.t, self.ring_start) - self.t
            if start > 0:
                self._evolve_filter(start)
                self.t += start
                dt -= start
            self.phase += self._phase_gain(dt)
        self._evolve_filter(dt)
        self.t = t_next

    def _ring_crossing(self, horizon):
        """Time of the divider's next ring edge before `horizon`, or None."""
        if not self._ring_running(horizon):
            return None
        start = max(self.t, self.ring_start)
        if start > self.t:
            return None if start >= horizon else start
        need = self._next_threshold() - self.phase
        if need <= 0:
            return self.t
        if self._phase_gain(horizon - self.t) < need:
            return None
        dt = brentq(lambda x: self._phase_gain(x) - need, 0.0, horizon - self.t,
                    xtol=TIME_TOLERANCE, rtol=1e-15, maxiter=200)
        return self.t + dt

    def advance(self, t_stop):
        """Run every event up to t_stop; return them as (time, 'fb'|'up'|'dn', level)."""
        if t_stop < self.t - TIME_TOLERANCE:
            raise ModelError(f"cannot advance to {t_stop:.6e} s from {self.t:.6e} s")
        self.events = []
        while True:
            scheduled = [t_stop]
            if self.ref_queue:
                scheduled.append(self.ref_queue[0])
            if self.fb_queue:
                scheduled.append(self.fb_queue[0][0])
            if self.reset_at is not None:
                scheduled.append(self.reset_at)
            horizon = min(scheduled)

            crossing = self._ring_crossing(horizon)
            if crossing is not None and crossing < horizon:
                self._evolve(crossing)
                self._ring_edge()
                continue
            if crossing is not None and crossing == horizon and horizon == self.t:
                self._ring_edge()
                continue

            self._evolve(horizon)
            handled = False
            if self.reset_at is not None and self.reset_at <= self.t + TIME_TOLERANCE:
                self._clear_detector()
                handled = True
            while self.fb_queue and self.fb_queue[0][0] <= self.t + TIME_TOLERANCE:
                _, level = heapq.heappop(self.fb_queue)
                self._set("fb", level)
                if level and self.enabled:
                    self._detector_edge("dn")
                handled = True
            while self.ref_queue and self.ref_queue[0] <= self.t + TIME_TOLERANCE:
                heapq.heappop(self.ref_queue)
                self._detector_edge("up")
                handled = True
            if not handled and self.t >= t_stop - TIME_TOLERANCE:
                break
        return self.events

    def _ring_edge(self):
        # the phase is set to the threshold itself, so that rounding in the solver
        # can never leave it just short and find the same edge again
        if self.ring_high:
            self.phase = 0.0
            level = 1
        else:
            self.phase = float(self.divide // 2)
            level = 0
        self.ring_high = not self.ring_high
        heapq.heappush(self.fb_queue, (self.t + self.p.divider_delay, level))

    # --------------------------------------------------------------------------
    # Free run
    # --------------------------------------------------------------------------
    def run(self, t_stop, ref_delay=0.0):
        """Free run with REF at ref_delay + k Tref: REF and FB rising edges, Vd at each REF."""
        t_ref = self.p.t_ref
        count = int(math.floor((t_stop - ref_delay) / t_ref)) + 1
        ref, fb, vd = [], [], []
        for index in range(count):
            edge = ref_delay + index * t_ref
            if edge < self.t:
                continue
            for time, name, level in self.advance(edge):
                if name == "fb" and level:
                    fb.append(time)
            vd.append(self.vd)
            ref.append(edge)
            self.ref_edge(edge)
        for time, name, level in self.advance(t_stop):
            if name == "fb" and level:
                fb.append(time)
        return {"ref": np.array(ref), "fb": np.array(fb), "vd": np.array(vd)}
