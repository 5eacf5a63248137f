# ==============================================================================
# test_startup.py              Settling time and divider count arithmetic
# ==============================================================================
import numpy as np
import pytest

from sulmo import divider, startup
from sulmo.measure import MeasureError

VDD     = 1.8
LEVEL   = 0.9


def clock(edges, stop, step=10e-12, ramp=60e-12):
    """Sampled clock whose mid-level rising crossings fall exactly on `edges`."""
    times, values = [0.0], [0.0]
    for start, end in zip(edges[:-1], edges[1:]):
        fall = start + 0.3 * (end - start)
        times += [start - ramp / 2, start + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        values += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, values)


def ring_edges(enable, first_mhz, final_mhz, switch, stop):
    """Rising edges from EN on, at first_mhz until `switch` and final_mhz after it."""
    edges = [enable + 1e-9]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1e-6 / (first_mhz if edges[-1] < switch else final_mhz))
    return np.array(edges)


def enable_wave(t, at):
    return np.where(t >= at, VDD, 0.0)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first_mhz", [450.0, 700.0])
def test_settle_is_en_to_last_cycle_outside_one_percent(first_mhz):
    t, v = clock(ring_edges(100e-9, first_mhz, 600.0, 400e-9, 1.2e-6), 1.2e-6)
    settle, final = startup.settle_time(t, v, enable_wave(t, 100e-9), LEVEL)
    assert final == pytest.approx(600e6, rel=1e-3)

    # the first edge at 600 MHz comes at 401 ns, and the last average that still
    # holds an old cycle ends AVERAGE - 1 cycles later
    assert settle == pytest.approx(301e-9 + (startup.AVERAGE - 1) / 600e6, abs=0.1e-9)


def test_settle_ignores_a_step_within_tolerance():
    t, v = clock(ring_edges(100e-9, 596.0, 600.0, 400e-9, 1.2e-6), 1.2e-6)
    settle, _ = startup.settle_time(t, v, enable_wave(t, 100e-9), LEVEL)
    assert settle == pytest.approx(1e-9, abs=0.1e-9)


def test_settle_fails_without_en_or_ring_or_final_value():
    t, v = clock(ring_edges(100e-9, 450.0, 600.0, 400e-9, 1.2e-6), 1.2e-6)
    with pytest.raises(MeasureError, match="EN rises 0 times"):
        startup.settle_time(t, v, np.zeros_like(t), LEVEL)
    with pytest.raises(MeasureError, match="rising edges after EN"):
        startup.settle_time(t, np.zeros_like(t), enable_wave(t, 100e-9), LEVEL)
    t, v = clock(ring_edges(100e-9, 450.0, 600.0, 1.15e-6, 1.2e-6), 1.2e-6)
    with pytest.raises(MeasureError, match="too short"):
        startup.settle_time(t, v, enable_wave(t, 100e-9), LEVEL)
    with pytest.raises(MeasureError, match="NaN"):
        startup.settle_time(t, np.full_like(t, np.nan), enable_wave(t, 100e-9), LEVEL)


def restart_wave(t, rise, fall, again):
    return np.where((t >= rise) & (t < fall) | (t >= again), VDD, 0.0)


@pytest.mark.parametrize("first_mhz, again_mhz", [(600.0, 590.0), (590.0, 600.0)])
def test_restart_gives_each_start_its_own_settle_and_final(first_mhz, again_mhz):
    first = ring_edges(100e-9, 450.0, first_mhz, 300e-9, 1.0e-6)
    again = ring_edges(1.3e-6, 700.0, again_mhz, 1.7e-6, 2.4e-6)
    t, v = clock(np.concatenate([first, again]), 2.4e-6)
    (settle_first, final_first), (settle_again, final_again) = startup.restart(
        t, v, restart_wave(t, 100e-9, 1.0e-6, 1.3e-6), LEVEL)
    assert final_first == pytest.approx(first_mhz * 1e6, rel=1e-3)
    assert final_again == pytest.approx(again_mhz * 1e6, rel=1e-3)
    assert settle_first == pytest.approx(201e-9 + (startup.AVERAGE - 1) / (first_mhz * 1e6), abs=0.2e-9)
    assert settle_again == pytest.approx(401e-9 + (startup.AVERAGE - 1) / (again_mhz * 1e6), abs=0.2e-9)


def test_restart_fails_without_a_second_start():
    t, v = clock(ring_edges(100e-9, 450.0, 600.0, 400e-9, 1.2e-6), 1.2e-6)
    with pytest.raises(MeasureError, match="EN rises 1 and falls 0 times"):
        startup.restart(t, v, enable_wave(t, 100e-9), LEVEL)
    with pytest.raises(MeasureError, match="EN rises 1 and falls 1 times"):
        startup.restart(t, v, restart_wave(t, 100e-9, 1.0e-6, 5e-6), LEVEL)


# ------------------------------------------------------------------------------
# Divider count
# ------------------------------------------------------------------------------
def divided(ratio, periods, drop=None):
    """PH0 at 800 MHz and an FB high for two input cycles of every `ratio`."""
    period = 1.25e-9
    edges = divider.SETTLE_NS * 1e-9 + period * np.arange(ratio * (periods + 1) + 4)
    t, ph0 = clock(edges, edges[-1] + period)
    starts = edges[::ratio]
    if drop is not None:
        starts = np.delete(starts, drop)
    times, values = [0.0], [0.0]
    for start in starts + 0.1e-9:
        times += [start, start + 50e-12, start + 2 * period, start + 2 * period + 50e-12]
        values += [0.0, VDD, VDD, 0.0]
    return t, ph0, np.interp(t, times, values)


@pytest.mark.parametrize("ratio", [8, 15])
def test_divider_counts_whole_periods(ratio):
    t, ph0, fb = divided(ratio, 11)
    errors, judged, ring_mhz = divider.judge(ratio, t, ph0, fb, LEVEL)
    assert (errors, judged) == (0, 12)
    assert ring_mhz == pytest.approx(800.0, rel=1e-3)


def test_divider_counts_a_wrong_ratio_and_a_lost_pulse():
    t, ph0, fb = divided(8, 11)
    assert divider.judge(15, t, ph0, fb, LEVEL)[0] == 12
    t, ph0, fb = divided(15, 11, drop=5)
    assert divider.judge(15, t, ph0, fb, LEVEL)[0] == 1


def test_divider_counts_missing_periods_and_fails_without_a_ring():
    t, ph0, fb = divided(8, 6)
    assert divider.judge(8, t, ph0, fb, LEVEL)[0] == divider.PERIODS_REQUIRED - 7
    with pytest.raises(Exception, match="does not run"):
        divider.judge(8, t, np.zeros_like(t), fb, LEVEL)
