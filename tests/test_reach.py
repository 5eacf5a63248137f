# ==============================================================================
# test_reach.py                Ring top and phase buffer reach measurement
# ==============================================================================
import numpy as np
import pytest

from sulmo import measure, osc, reach


# ------------------------------------------------------------------------------
# Buffer follows its input
# ------------------------------------------------------------------------------
def square(t, frequency, delay=0.0, divide=1):
    return np.where(np.sin(2 * np.pi * frequency / divide * (t - delay)) > 0, 1.8, 0.0)


def buffer_case(frequency, divide=1, outb_divide=None):
    period = 1.0 / frequency
    stop = (reach.SETTLE_CYCLES + reach.JUDGED_CYCLES + 1) * period
    t = np.arange(0, stop, period / 200)
    out = square(t, frequency, 0.1 * period, divide)
    outb = 1.8 - square(t, frequency, 0.1 * period, outb_divide or divide)
    return t, out, outb, reach.SETTLE_CYCLES * period


def test_buffer_follows_a_clock_at_its_input_rate():
    t, out, outb, start = buffer_case(1.2e9)
    assert reach.follows(t, out, outb, 1.2e9, 0.9, start)


@pytest.mark.parametrize("divide", [3, 2, 0.5])
def test_buffer_at_another_rate_does_not_follow(divide):
    t, out, outb, start = buffer_case(1.2e9, divide)
    assert not reach.follows(t, out, outb, 1.2e9, 0.9, start)


def test_buffer_whose_complement_drops_edges_does_not_follow():
    t, out, outb, start = buffer_case(1.2e9, 1, 3)
    assert not reach.follows(t, out, outb, 1.2e9, 0.9, start)
    assert not reach.follows(t, out, np.full_like(t, 1.8), 1.2e9, 0.9, start)


def test_buffer_that_skips_one_edge_does_not_follow():
    frequency = 1.2e9
    t, out, outb, start = buffer_case(frequency)
    period = 1.0 / frequency
    skipped = (t > start + 5.1 * period) & (t < start + 6.1 * period)
    out = np.where(skipped, 0.0, out)
    assert not reach.follows(t, out, outb, frequency, 0.9, start)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def test_reach_lands_just_below_the_first_miss():
    for limit in (0.777e9, 1.234e9, 2.9e9):
        found = reach.reach(lambda frequency: frequency <= limit)
        assert limit / (1 + reach.REACH_RESOLUTION) <= found <= limit


def test_reach_fails_without_a_pass_or_without_a_miss():
    with pytest.raises(measure.MeasureError):
        reach.reach(lambda frequency: False)
    with pytest.raises(measure.MeasureError):
        reach.reach(lambda frequency: True)


# ------------------------------------------------------------------------------
# Ring top
# ------------------------------------------------------------------------------
def ring_top_data(frequencies, swing=0.1, level=1.1, divide=1):
    stop = osc.SCHEDULE.stop_ns(reach.TOP_POINTS) * 1e-9
    step = 2e-12
    t = np.arange(0, stop, step)
    f = np.where(t < osc.SCHEDULE.step_start_ns(1) * 1e-9, frequencies[0], frequencies[1])
    phase = 2 * np.pi * np.cumsum(f) * step
    data = {"time": t}
    for stage in range(4):
        node = swing * np.sin(phase - np.pi * stage / 4)
        data[f"v(o{stage}p)"] = level + node
        data[f"v(o{stage}n)"] = level - node
        data[f"v(out{stage})"] = np.where(np.sin(phase / divide - np.pi * stage / 4) > 0,
                                          1.8, 0.0)
    return data


def test_ring_top_reads_frequency_swing_and_level():
    points = reach.read_top(ring_top_data((1199e6, 1211e6), 0.094, 1.065), 1.8)
    assert [point["ring_mhz"] for point in points] == pytest.approx([1199, 1211], rel=2e-3)
    assert [point["phase_mhz"] for point in points] == pytest.approx([1199, 1211], rel=2e-3)
    assert points[1]["swing_v"] == pytest.approx(0.094, rel=1e-2)
    assert points[1]["level_v"] == pytest.approx(1.065, abs=1e-3)


def test_ring_top_reads_a_third_on_the_phase_outputs():
    points = reach.read_top(ring_top_data((1199e6, 1211e6), divide=3), 1.8)
    assert points[0]["ring_mhz"] == pytest.approx(1199, rel=2e-3)
    assert points[0]["phase_mhz"] == pytest.approx(1199 / 3, rel=5e-3)


def test_ring_top_refuses_a_stopped_ring_or_a_short_record():
    with pytest.raises(measure.MeasureError):
        reach.read_top(ring_top_data((600e6, 610e6), swing=1e-4), 1.8)
    data = ring_top_data((600e6, 610e6))
    short = {key: values[data["time"] < 60e-9] for key, values in data.items()}
    with pytest.raises(measure.MeasureError):
        reach.read_top(short, 1.8)
