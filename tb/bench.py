# ==============================================================================
# bench.py                     Register access and lock checks
# ==============================================================================
import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer

from analog import LoopDriver, level, now, phase_errors

CTRL, DIV, BAND, PUMP, DCC, STATUS, COUNT = range(7)

LOCKED    = 0x01
LOST      = 0x02
BAND_DONE = 0x04
BAND_FAIL = 0x08
DCC_DONE  = 0x10
DCC_FAIL  = 0x20
BUSY      = 0x40
REFUSED   = 0x80

PHASE_WINDOW = 100e-12


class Bench:
    def __init__(self, dut, **driver_options):
        self.dut = dut
        self.driver = LoopDriver(dut, **driver_options)
        self.lock_changes = []
        self.en_changes = []
        self.busy_samples = []
        self.reset_time = None

    @property
    def model(self):
        return self.driver.model

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        await Timer(1, "ns")
        self.driver.start()
        cocotb.start_soon(self._watch_lock())
        cocotb.start_soon(self._watch_en())
        cocotb.start_soon(self._watch_busy())
        await Timer(99, "ns")
        dut.rst_n.value = 1
        self.reset_time = now()

        # the reset is released through a synchroniser, which ignores writes until then
        await ClockCycles(dut.ref_clk, 4)

    async def _watch_lock(self):
        while True:
            await self.dut.locked.value_change
            await ReadOnly()
            self.lock_changes.append((now(), level(self.dut.locked)))

    async def _watch_en(self):
        while True:
            await self.dut.en.value_change
            await ReadOnly()
            self.en_changes.append((now(), level(self.dut.en)))

    async def _watch_busy(self):
        """busy at each falling REF edge, with EN and the synchronised reset."""
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_clk)
            await ReadOnly()
            self.busy_samples.append((now(), level(dut.en), level(dut.busy),
                                      level(dut.ref_rst_n)))

    def en_low_intervals(self, since):
        """(fall, rise) of each EN-low interval that starts after `since` and has ended."""
        intervals, fall = [], None
        for time, value in self.en_changes:
            if time < since:
                continue
            if value == 0:
                fall = time
            elif fall is not None:
                intervals.append((fall, time))
                fall = None
        return intervals

    def off_times(self, since):
        return [rise - fall for fall, rise in self.en_low_intervals(since)]

    def off_time_busy(self, since):
        """busy at the falling REF edges out of reset inside each EN-low interval
        that starts after `since` and has ended, as (time, busy) pairs."""
        intervals = self.en_low_intervals(since)
        return [(time, busy) for time, en, busy, out_of_reset in self.busy_samples
                if out_of_reset and not en
                and any(fall < time < rise for fall, rise in intervals)]

    # --------------------------------------------------------------------------
    # Registers
    # --------------------------------------------------------------------------
    async def write(self, addr, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, addr):
        await FallingEdge(self.dut.ref_clk)
        self.dut.addr.value = addr
        await Timer(1, "ns")
        return level(self.dut.rdata)

    # --------------------------------------------------------------------------
    # Lock
    # --------------------------------------------------------------------------
    def locked(self):
        return level(self.dut.locked) == 1

    def last_lock_rise(self):
        rises = [time for time, value in self.lock_changes if value == 1]
        return rises[-1] if rises else None

    async def wait_lock(self, limit_us, hold_us=3.0):
        """Wait until LOCK has stayed high for hold_us; the time of its last rise."""
        stop = now() + limit_us * 1e-6
        while now() < stop:
            await Timer(250, "ns")
            rise = self.last_lock_rise()
            if self.locked() and rise is not None and now() - rise >= hold_us * 1e-6:
                return rise
        raise AssertionError(f"no lock held for {hold_us} us within {limit_us} us")

    def phase_errors(self, since):
        edges = [t for t in self.driver.ref_edges if t >= since]
        return phase_errors(edges, self.driver.fb_edges, self.driver.params.t_ref)

    def settled_from(self, since):
        """First REF edge after which every phase error stays within 100 ps."""
        errors = self.phase_errors(since)
        if not errors:
            raise AssertionError("no FB edge near any REF edge after lock")
        if abs(errors[-1][1]) > PHASE_WINDOW:
            raise AssertionError(f"phase error {errors[-1][1] * 1e12:.0f} ps at the end")
        start = errors[0][0]
        for time, error in errors:
            if abs(error) > PHASE_WINDOW:
                start = None
            elif start is None:
                start = time
        return start
