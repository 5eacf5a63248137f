# ==============================================================================
# test_measure.py              Waveform measurements on known signals
# ==============================================================================
import math

import numpy as np
import pytest

from sulmo import measure
from sulmo.measure import MeasureError

VDD     = 1.8
LEVEL   = 0.9
RISE    = 20e-12


def square(freq, duty, cycles, delay=0.0):
    """Piecewise-linear clock whose mid-level crossings fall exactly at k/freq + delay."""
    period = 1.0 / freq
    t = [delay - period / 4]
    v = [0.0]
    for k in range(cycles):
        start = delay + k * period
        for time, value in ((start - RISE / 2, 0.0), (start + RISE / 2, VDD),
                            (start + duty * period - RISE / 2, VDD),
                            (start + duty * period + RISE / 2, 0.0)):
            t.append(time)
            v.append(value)
    t.append(delay + cycles * period)
    v.append(0.0)
    return np.array(t), np.array(v)


def ring_edges(period, cycles, shift_deg=None, repeat=None):
    """Rising edges of PH0..PH7, with optional per-phase shifts in degrees."""
    repeat = period if repeat is None else repeat
    shift_deg = shift_deg or {}
    return [np.array([1e-9 + k * repeat + (phase * 45.0 + shift_deg.get(phase, 0.0))
                      / 360.0 * period for k in range(cycles)])
            for phase in range(8)]


# ------------------------------------------------------------------------------
# Edges, frequency and duty
# ------------------------------------------------------------------------------
def test_crossings_tell_rise_from_fall():
    t, v = square(40e6, 0.3, 4, delay=5e-9)
    rises = measure.crossings(t, v, LEVEL, "rise")
    falls = measure.crossings(t, v, LEVEL, "fall")
    assert rises == pytest.approx(5e-9 + 25e-9 * np.arange(4), abs=1e-15)
    assert falls == pytest.approx(5e-9 + 7.5e-9 + 25e-9 * np.arange(4), abs=1e-15)


def test_frequency_of_40_mhz_clock():
    t, v = square(40e6, 0.5, 12)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(40e6, rel=1e-9)


def test_periods_of_40_mhz_clock():
    t, v = square(40e6, 0.5, 6)
    assert measure.periods(t, v, LEVEL, skip=1) == pytest.approx(np.full(4, 25e-9), rel=1e-9)


def test_duty_cycle_is_high_time_over_period():
    t, v = square(40e6, 0.3, 10)
    assert measure.duty_cycle(t, v, LEVEL) == pytest.approx(0.30, abs=1e-9)
    assert measure.duty_cycle(t, VDD - v, LEVEL) == pytest.approx(0.70, abs=1e-9)


def test_too_few_edges_raise():
    t, v = square(40e6, 0.5, 3)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.frequency(t, v, LEVEL)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.frequency(t, np.zeros_like(v), LEVEL)


@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "shape"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "increase"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], "NaN"),
    ([0.0], [0.0], "two samples"),
])
def test_garbled_waveform_raises(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(t, v, LEVEL)


def test_unknown_edge_raises():
    t, v = square(40e6, 0.5, 4)
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(t, v, LEVEL, "both")


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------
def test_phase_error_is_fb_minus_ref():
    period = 25e-9
    ref = 1e-9 + period * np.arange(8)
    times, errors = measure.phase_errors(ref, ref + 100e-12, period)
    assert times == pytest.approx(ref, abs=1e-18)
    assert errors == pytest.approx(np.full(8, 100e-12), abs=1e-18)

    times, errors = measure.phase_errors(ref + 100e-12, ref, period)
    assert errors == pytest.approx(np.full(8, -100e-12), abs=1e-18)


def test_phase_error_pairs_within_half_period():
    period = 25e-9
    ref = 1e-9 + period * np.arange(6)
    fb = np.delete(ref + 0.6 * period, 2)
    times, errors = measure.phase_errors(ref, fb, period)
    assert times == pytest.approx(ref[[1, 2, 4, 5]], abs=1e-18)
    assert errors == pytest.approx(np.full(4, -0.4 * period), abs=1e-18)


def test_phase_error_without_pairs_raises():
    with pytest.raises(MeasureError, match="half a period"):
        measure.phase_errors([0.0, 1e-6], [0.5e-6 + 2e-9], 1e-7)
    with pytest.raises(MeasureError, match="feedback edges"):
        measure.phase_errors([0.0, 1e-6], [], 1e-7)
    with pytest.raises(MeasureError, match="period"):
        measure.phase_errors([0.0], [0.0], 0.0)


def test_cycles_held_counts_from_the_end():
    errors = [5e-9, 0.1e-9, -0.2e-9, -3e-9, 0.1e-9, -0.1e-9, 0.05e-9]
    assert measure.cycles_held(errors, 0.5e-9) == 3
    assert measure.cycles_held(errors[:4], 0.5e-9) == 0
    assert measure.cycles_held(errors[4:], 0.5e-9) == 3
    assert measure.cycles_held([], 0.5e-9) == 0


# ------------------------------------------------------------------------------
# Ring phase spacing
# ------------------------------------------------------------------------------
def test_even_ring_has_no_spacing_error():
    edges = ring_edges(2e-9, 10)
    assert measure.phase_spacing_error_deg(edges, 2e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [{3: +2.0, 6: -1.0}, {3: -1.0, 6: +2.0},
                                   {3: -2.0, 6: +1.0}, {3: +1.0, 6: -2.0}])
def test_spacing_error_picks_the_worst(shift):
    edges = ring_edges(2e-9, 10, shift)
    assert measure.phase_spacing_error_deg(edges, 2e-9) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("stretch_deg", [+4.0, -4.0])
def test_spacing_error_wraps_ph7_to_next_ph0(stretch_deg):
    period = 2e-9
    edges = ring_edges(period, 10, repeat=period * (1 + stretch_deg / 360.0))
    assert measure.phase_spacing_error_deg(edges, period) == pytest.approx(4.0, abs=1e-9)


def test_spacing_error_starts_at_first_ph0():
    edges = ring_edges(2e-9, 10, {5: 1.5})
    edges[0] = edges[0][1:]
    assert measure.phase_spacing_error_deg(edges, 2e-9) == pytest.approx(1.5, abs=1e-9)


def test_spacing_error_rejects_bad_phase_sets():
    edges = ring_edges(2e-9, 10)
    with pytest.raises(MeasureError, match="8 phases"):
        measure.phase_spacing_error_deg(edges[:7], 2e-9)
    with pytest.raises(MeasureError, match="PH"):
        measure.phase_spacing_error_deg(edges[::-1], 2e-9)
    with pytest.raises(MeasureError, match="NaN"):
        measure.phase_spacing_error_deg(edges[:7] + [np.full(10, np.nan)], 2e-9)
    with pytest.raises(MeasureError, match="one cycle"):
        measure.phase_spacing_error_deg([e[:1] for e in edges], 2e-9)
    with pytest.raises(MeasureError, match="period"):
        measure.phase_spacing_error_deg(edges, -2e-9)


# ------------------------------------------------------------------------------
# Jitter integration
# ------------------------------------------------------------------------------
def test_flat_phase_noise_gives_closed_form():
    sigma = measure.integrate_jitter([1e3, 1e8], [-100.0, -100.0], 10e3, 20e6, 600e6)
    expected = math.sqrt(2 * 1e-10 * (20e6 - 10e3)) / (2 * math.pi * 600e6)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_sloped_phase_noise_gives_closed_form():
    offset = np.array([1e3, 1e5, 1e7, 1e8])
    level = -100.0 - 20.0 * np.log10(offset / 1e6)
    sigma = measure.integrate_jitter(offset, level, 10e3, 20e6, 320e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 20e6)) / (2 * math.pi * 320e6)
    assert sigma == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("offset, level, message", [
    ([1e3, 1e5, 1e8], [-100.0, -100.0], "length"),
    ([1e8, 1e3], [-100.0, -100.0], "increase"),
    ([1e5, 1e8], [-100.0, -100.0], "inside the data"),
    ([1e3, 1e8], [-100.0, float("nan")], "NaN"),
    ([1e3, 1e8], ["-100", "flat"], "not numeric"),
    ([], [], "at least 2"),
])
def test_garbled_phase_noise_raises(offset, level, message):
    with pytest.raises(MeasureError, match=message):
        measure.integrate_jitter(offset, level, 10e3, 20e6, 600e6)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------
def test_power_uses_ngspice_source_sign():
    t = np.linspace(0.0, 100e-9, 11)
    assert measure.average_power(t, np.full(11, -1e-3), 1.8, 0.0, 100e-9) \
        == pytest.approx(1.8e-3, rel=1e-12)
    assert measure.average_power(t, np.full(11, +1e-3), 1.8, 0.0, 100e-9) \
        == pytest.approx(-1.8e-3, rel=1e-12)


def test_power_window_cuts_between_samples():
    t = np.array([0.0, 2e-9])
    current = np.array([0.0, -2e-3])
    assert measure.average_power(t, current, 1.8, 0.5e-9, 1.5e-9) \
        == pytest.approx(1.8e-3, rel=1e-12)


def test_power_keeps_narrow_spikes():
    t = np.array([0.0, 1e-9, 1e-9 + 10e-15, 1e-9 + 20e-15, 2e-9])
    current = np.array([0.0, 0.0, -1.0, 0.0, 0.0])
    assert measure.average_power(t, current, 1.8, 0.0, 2e-9) \
        == pytest.approx(1.8 * 10e-15 / 2e-9, rel=1e-9)


def test_power_window_outside_run_raises():
    t = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.average_power(t, np.zeros(11), 1.8, 50e-9, 150e-9)
