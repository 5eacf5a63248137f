# ==============================================================================
# analog.py                    Loop and DCC models around sulmo_ctrl
# ==============================================================================
import heapq
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from sulmo.model.edge import EdgeLoop
from sulmo.model.parameters import LoopParameters

PS = 1e-12
PINS = {"fb": "fb_clk", "up": "up", "dn": "dn", "cmp": "cmp"}

# The model runs this far past each boundary, so that an FB edge dithered
# ahead of a REF edge can still be driven before it.
LOOKAHEAD = 1000


def loop_parameters():
    """The fitted set named by SULMO_LOOP_PARAMETERS, else the nominal one."""
    path = os.environ.get("SULMO_LOOP_PARAMETERS", "").strip()
    return LoopParameters.load(Path(path)) if path else LoopParameters.nominal()


def now():
    return get_sim_time("ps") * PS


def level(signal):
    """Integer value of a DUT output; an unknown bit is an error."""
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{signal._name} is unknown: {value}")
    return int(value)


# ------------------------------------------------------------------------------
# DCC
# ------------------------------------------------------------------------------
class DutyCorrector:
    """Output duty from the code, and a detector with an input offset.

    SWAP exchanges the detector's inputs, so it reverses the duty error and leaves
    its own offset: CMP = (duty' + offset > 50 %), duty' = duty or 100 - duty.
    """

    def __init__(self, duty_in=50.0, offset=0.0, step=0.5, settle=10e-9, comparator=1e-9):
        self.duty_in = duty_in
        self.offset = offset
        self.step = step
        self.settle = settle
        self.comparator = comparator
        self.duty = duty_in
        self.integral = 0.0
        self.cmp = 0

    def target(self, code):
        return self.duty_in + (code - 64) * self.step

    def integrate(self, code, reset, swap, dt):
        """First-order settle of the duty, then the integrated error over dt."""
        pieces = max(1, int(dt / 1e-9))
        for _ in range(pieces):
            h = dt / pieces
            self.duty += (self.target(code) - self.duty) * min(1.0, h / self.settle)
            if reset:
                self.integral = 0.0
            else:
                seen = 100.0 - self.duty if swap else self.duty
                self.integral += (seen + self.offset - 50.0) * h

    def decide(self):
        self.cmp = int(self.integral > 0)
        return self.cmp


# ------------------------------------------------------------------------------
# Loop driver
# ------------------------------------------------------------------------------
class LoopDriver:
    """REF, FB, UP, DN and CMP for sulmo_ctrl, from the edge model and the DCC model.

    Controls are read once the logic has settled after each REF edge and apply to
    the model from 1 ns after that edge, so a change acts up to one half period late.
    """

    def __init__(self, dut, params=None, vd=0.0, dcc=None, fb_dither=0.0):
        self.dut = dut
        self.params = params or loop_parameters()
        self.half = round(self.params.t_ref / 2 / PS)
        self.model = EdgeLoop(self.params, band=0, divide=15, pump_code=15, vd=vd,
                              preset=True, enabled=False)
        self.dcc = dcc or DutyCorrector()
        self.fb_dither = fb_dither
        self.dither_signs = random.Random(1)
        self.ref_running = True
        self.ref_level = 0
        self.ref_edges = []
        self.fb_edges = []
        self.last_dcc = None
        self.task = None

    def start(self):
        for name in ("ref_clk", "fb_clk", "up", "dn", "cmp"):
            getattr(self.dut, name).value = 0
        self.task = cocotb.start_soon(self._run())

    def stop_reference(self):
        self.ref_running = False

    def restart_reference(self):
        self.ref_running = True

    async def _run(self):
        """One queue of pin changes and half-period boundaries, in time order."""
        queue = [(get_sim_time("ps"), 1, "boundary", None)]
        first = queue[0][0]
        self.model.ref_edge(first * PS)
        committed = {first}
        while True:
            time_ps, _, kind, payload = heapq.heappop(queue)
            delay = time_ps - get_sim_time("ps")
            if delay > 0:
                await Timer(delay, "ps")
            if kind == "pin":
                name, value = payload
                getattr(self.dut, PINS[name]).value = value
                continue

            # reference: a rising edge already handed to the model is always driven
            if time_ps in committed:
                committed.discard(time_ps)
                self.ref_level = 1
                self.dut.ref_clk.value = 1
                self.ref_edges.append(time_ps * PS)
            elif self.ref_level:
                self.ref_level = 0
                self.dut.ref_clk.value = 0
            rising_next = (time_ps - first) // self.half % 2 == 1

            # controls after the logic settles
            await ReadOnly()
            dut = self.dut
            self.model.set_controls(band=level(dut.band), divide=level(dut.div_sel) + 8,
                                    pump_code=level(dut.pump), preset=level(dut.pre),
                                    enabled=level(dut.en))
            dcc = (level(dut.dcc_code), level(dut.dcc_rst), level(dut.dcc_swap), level(dut.strobe))
            if self.last_dcc is not None:
                code, reset, swap, _ = self.last_dcc
                self.dcc.integrate(code, reset, swap, self.half * PS)
            if dcc[3] and not (self.last_dcc and self.last_dcc[3]):
                heapq.heappush(queue, (time_ps + round(self.dcc.comparator / PS), 0, "pin",
                                       ("cmp", self.dcc.decide())))
            self.last_dcc = dcc

            # model events to just past the next boundary
            following = time_ps + self.half
            if rising_next and self.ref_running:
                self.model.ref_edge(following * PS)
                committed.add(following)
            earliest = get_sim_time("ps") + 1
            for time, name, value in self.model.advance((following + LOOKAHEAD) * PS):
                when = round(time / PS)
                if name == "fb" and value:
                    self.fb_edges.append(time)
                    when += round(self.fb_dither / PS) * self.dither_signs.choice((-1, 1))
                heapq.heappush(queue, (max(when, earliest), 0, "pin", (name, value)))
            heapq.heappush(queue, (following, 1, "boundary", None))


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges, t_ref):
    """(REF time, FB minus REF) for each REF edge with an FB edge within half a period."""
    result = []
    index = 0
    for ref in ref_edges:
        while index + 1 < len(fb_edges) and fb_edges[index + 1] <= ref:
            index += 1
        near = [fb for fb in fb_edges[max(index - 1, 0):index + 2] if abs(fb - ref) < t_ref / 2]
        if near:
            result.append((ref, min(near, key=lambda fb: abs(fb - ref)) - ref))
    return result
