# ==============================================================================
# test_ctrl.py                 sulmo_ctrl cases around the loop model
# ==============================================================================
import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, Timer

from analog import DutyCorrector, level, loop_parameters, now
from bench import (BAND, BAND_DONE, BAND_FAIL, COUNT, CTRL, DCC, DCC_DONE, DCC_FAIL, DIV,
                   LOCKED, LOST, REFUSED, STATUS, Bench)
from sulmo.model.parameters import Band

LOCK_LIMIT_US = 25.0
START_VD = 0.55

# EN low clears the detection bias after 200 ns, and the logic holds it low
# for 16 REF cycles
CLEAR_TIME = 200e-9
OFF_TIME = 400e-9


def shifted_bands(centres, gain=125e6):
    params = loop_parameters()
    vd = np.linspace(-0.5, 0.5, 5)
    params.bands = [Band(vd, centre + gain * vd) for centre in centres]
    return params


async def locked_bench(dut, divide=15, **options):
    bench = Bench(dut, vd=options.pop("vd", START_VD), **options)
    await bench.reset()
    if divide != 15:
        await bench.write(DIV, divide)
    rise = await bench.wait_lock(60.0)
    return bench, rise


async def cold_start(dut, divide):
    bench, rise = await locked_bench(dut, divide)
    status = await bench.read(STATUS)
    assert status & (LOCKED | BAND_DONE) == LOCKED | BAND_DONE, f"STATUS {status:#04x}"
    assert not status & (BAND_FAIL | LOST), f"STATUS {status:#04x}"
    settled = bench.settled_from(rise)
    lock_time = max(rise, settled) - bench.reset_time
    dut._log.info(f"N {divide}: band {level(dut.band)}, pump {level(dut.pump)}, "
                  f"lock {lock_time * 1e6:.2f} us, Vd {bench.model.vd:+.3f} V")
    assert lock_time < LOCK_LIMIT_US * 1e-6, f"lock took {lock_time * 1e6:.2f} us"


# ------------------------------------------------------------------------------
# Lock from reset
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_from_reset_n8(dut):
    await cold_start(dut, 8)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_from_reset_n15(dut):
    await cold_start(dut, 15)


# ------------------------------------------------------------------------------
# Counting with FB edges on REF edges
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def fb_aligned_to_ref(dut):
    """In lock every 64-cycle window counts exactly 64, FB edges 30 ps either side of REF at random."""
    bench, _ = await locked_bench(dut, 15, fb_dither=30e-12)
    counts = []
    for _ in range(10):
        await Timer(1800, "ns")
        counts.append(await bench.read(COUNT))
    status = await bench.read(STATUS)
    assert counts == [64] * len(counts), f"counts {counts}"
    assert status & LOCKED and not status & LOST, f"STATUS {status:#04x}"
    assert len(bench.lock_changes) == 1, f"LOCK changed at {bench.lock_changes}"


# ------------------------------------------------------------------------------
# Stopped reference
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=120, timeout_unit="us")
async def stopped_reference(dut):
    bench, _ = await locked_bench(dut, 15)
    await FallingEdge(dut.ref_clk)
    bench.driver.stop_reference()
    stopped = now()
    await Timer(600, "ns")
    assert not bench.locked(), "LOCK stayed high with REF stopped"
    fall = [time for time, value in bench.lock_changes if value == 0 and time > stopped]
    assert fall and fall[0] - stopped < 500e-9, f"LOCK fell at {fall}"
    bench.driver.restart_reference()
    status = await bench.read(STATUS)
    assert status & LOST, f"lost not flagged, STATUS {status:#04x}"
    await bench.wait_lock(60.0)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def target_at_band_midpoint(dut):
    """480 MHz lies midway between band centres of 440 and 520 MHz."""
    params = shifted_bands((340e6, 440e6, 520e6, 580e6))
    bench, _ = await locked_bench(dut, 12, params=params)
    band = level(dut.band)
    assert band in (1, 2), f"band {band}"
    assert abs(bench.model.vd) <= 0.5, f"lock at Vd {bench.model.vd:+.3f} V in band {band}"


@cocotb.test(timeout_time=150, timeout_unit="us")
async def target_outside_every_band(dut):
    """600 MHz beyond every band: band_fail after the second failed acquisition."""
    params = shifted_bands((300e6, 320e6, 340e6, 360e6))
    bench = Bench(dut, params=params, vd=START_VD)
    await bench.reset()
    for _ in range(130):
        await Timer(1, "us")
        if await bench.read(STATUS) & BAND_FAIL:
            break
    status = await bench.read(STATUS)
    assert status & BAND_FAIL, f"no band_fail, STATUS {status:#04x}"
    assert not status & LOCKED, f"STATUS {status:#04x}"
    failed = now()
    await Timer(5, "us")
    assert await bench.read(STATUS) & BAND_FAIL and not bench.locked()
    dut._log.info(f"band_fail {(failed - bench.reset_time) * 1e6:.1f} us after reset")


# ------------------------------------------------------------------------------
# EN off time
# ------------------------------------------------------------------------------
def check_off_times(bench, since):
    times = bench.off_times(since)
    assert times, "EN never fell"
    shortest = min(times)
    bench.dut._log.info(f"EN low for {', '.join(f'{t * 1e9:.0f}' for t in times)} ns")
    assert shortest >= OFF_TIME - 1e-12, f"EN low for only {shortest * 1e9:.0f} ns"
    samples = bench.off_time_busy(since)
    assert samples, "no REF edge sampled busy while EN was low"
    quiet = [time for time, busy in samples if not busy]
    assert not quiet, f"busy low with EN low at {quiet[0] * 1e9:.1f} ns"


async def short_power_down(dut, pulse):
    """Lock, apply the pulse from a falling REF edge, check EN's off time and relock."""
    bench, _ = await locked_bench(dut, 15)
    since = now()
    await FallingEdge(dut.ref_clk)
    await pulse(bench)
    await Timer(1, "us")
    check_off_times(bench, since)
    await bench.wait_lock(60.0)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def pll_en_one_cycle_low(dut):
    """CTRL = 0x3E and 0x3F in consecutive REF cycles."""
    async def pulse(bench):
        dut.addr.value = CTRL
        dut.wdata.value = 0x3E
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.wdata.value = 0x3F
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    await short_power_down(dut, pulse)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def reset_pulse_one_cycle(dut):
    async def pulse(bench):
        dut.rst_n.value = 0
        await Timer(round(bench.driver.params.t_ref / 1e-12), "ps")
        dut.rst_n.value = 1

    await short_power_down(dut, pulse)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def failed_acquisition_retries_through_power_down(dut):
    """A static path latched outside every band, cleared once EN stays low long enough."""
    params = shifted_bands((300e6, 320e6, 340e6, 360e6))
    nominal = loop_parameters().bands
    bench = Bench(dut, params=params, vd=START_VD)
    await bench.reset()
    await bench.write(DIV, 15)
    started = now()

    async def clear_when_powered_down():
        while True:
            await dut.en.value_change
            if level(dut.en) == 0 and now() > started:
                fall = now()
                await dut.en.value_change
                if now() - fall >= CLEAR_TIME:
                    params.bands = nominal
                    return

    cocotb.start_soon(clear_when_powered_down())
    await bench.wait_lock(120.0)
    status = await bench.read(STATUS)
    assert status & LOCKED and not status & BAND_FAIL, f"STATUS {status:#04x}"
    check_off_times(bench, started)


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def refused_divide_write(dut):
    bench, _ = await locked_bench(dut, 15)
    await bench.write(DIV, 5)
    await Timer(2, "us")
    status = await bench.read(STATUS)
    assert status & REFUSED, f"refused not flagged, STATUS {status:#04x}"
    assert await bench.read(DIV) == 15
    assert level(dut.div_sel) == 7
    assert len(bench.lock_changes) == 1, f"LOCK changed at {bench.lock_changes}"
    await bench.write(STATUS, REFUSED)
    assert not await bench.read(STATUS) & REFUSED


@cocotb.test(timeout_time=150, timeout_unit="us")
async def band_and_restart_writes(dut):
    bench, _ = await locked_bench(dut, 15)
    kept = level(dut.band)

    # manual band: the write restarts the sequencer, which keeps the written band
    await bench.write(CTRL, 0x37)
    await bench.write(BAND, kept)
    await Timer(1, "us")
    assert not bench.locked(), "LOCK stayed high through a BAND write"
    await bench.wait_lock(60.0)
    assert level(dut.band) == kept

    # restart bit
    changes = len(bench.lock_changes)
    await bench.write(CTRL, 0x7F)
    await Timer(1, "us")
    assert not bench.locked(), "LOCK stayed high through a restart"
    await bench.wait_lock(60.0)
    assert len(bench.lock_changes) >= changes + 2


@cocotb.test(timeout_time=150, timeout_unit="us")
async def loss_of_lock_and_relock(dut):
    bench, _ = await locked_bench(dut, 15)

    # the filter pulled to the pump's limit, as by a large disturbance
    bench.model.vd_state = -bench.model.p.vd_limit
    bench.model.vc = -bench.model.p.vd_limit
    await Timer(5, "us")
    status = await bench.read(STATUS)
    assert status & LOST, f"loss not flagged, STATUS {status:#04x}"
    await bench.wait_lock(60.0)
    await bench.write(STATUS, LOST)
    assert not await bench.read(STATUS) & LOST


# ------------------------------------------------------------------------------
# DCC calibration
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def dcc_detector_offset(dut):
    """A detector offset of 2 % cancelled by the swap to within one step."""
    dcc = DutyCorrector(duty_in=44.3, offset=2.0)
    bench, _ = await locked_bench(dut, 15, dcc=dcc)
    for _ in range(40):
        if await bench.read(STATUS) & (DCC_DONE | DCC_FAIL):
            break
        await Timer(250, "ns")
    status = await bench.read(STATUS)
    assert status & DCC_DONE and not status & DCC_FAIL, f"STATUS {status:#04x}"
    code = await bench.read(DCC)
    assert level(dut.dcc_code) == code
    duty = dcc.target(code)
    dut._log.info(f"DCC code {code}, duty {duty:.2f} %")
    assert abs(duty - 50.0) <= dcc.step, f"duty {duty:.2f} % with code {code}"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def dcc_out_of_range(dut):
    """An input duty of 10 % needs more than the code range: dcc_fail."""
    dcc = DutyCorrector(duty_in=10.0)
    bench, _ = await locked_bench(dut, 15, dcc=dcc)
    for _ in range(40):
        if await bench.read(STATUS) & (DCC_DONE | DCC_FAIL):
            break
        await Timer(250, "ns")
    status = await bench.read(STATUS)
    assert status & DCC_FAIL, f"no dcc_fail, STATUS {status:#04x}"
