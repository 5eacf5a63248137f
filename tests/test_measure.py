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


def drifting_edges(period, cycles, stretch, shift_deg=None):
    """PH0..PH7 of a ring whose period grows by `stretch` each cycle."""
    shift_deg = shift_deg or {}
    starts = 1e-9 + period * np.concatenate(([0.0], np.cumsum((1 + stretch) ** np.arange(cycles))))
    return [np.array([starts[k] + (phase * 45.0 + shift_deg.get(phase, 0.0)) / 360.0
                      * (starts[k + 1] - starts[k]) for k in range(cycles)])
            for phase in range(8)]


def phase_waves(period, cycles, shift_deg=None, duty=None):
    """Sampled PH0..PH7 clocks; `duty` per phase moves only the falling edges."""
    shift_deg = shift_deg or {}
    duty = duty or {}
    waves = []
    for phase in range(8):
        delay = (phase * 45.0 + shift_deg.get(phase, 0.0)) / 360.0 * period
        t, v = square(1.0 / period, duty.get(phase, 0.5), cycles + 2, delay=delay)
        waves.append((t, v))
    grid = np.arange(0.0, (cycles + 2) * period, period / 400)
    return grid, [np.interp(grid, t, v) for t, v in waves]


def test_own_cycle_period_ignores_drift():
    edges = drifting_edges(2e-9, 20, 0.01)
    assert measure.phase_spacing_error_deg(edges) == pytest.approx(0.0, abs=1e-9)
    assert measure.phase_spacing_error_deg(edges, 2e-9) > 5.0


@pytest.mark.parametrize("shift", [{2: +1.0, 6: -2.5}, {2: +2.5, 6: -1.0},
                                   {2: -1.0, 6: +2.5}, {2: -2.5, 6: +1.0}])
def test_own_cycle_period_picks_the_worst(shift):
    edges = drifting_edges(2e-9, 20, 0.002, shift)
    assert measure.phase_spacing_error_deg(edges) == pytest.approx(2.5, abs=1e-9)


def test_waves_give_the_rising_edge_spacing():
    # PH3 is late by 1.5 deg; unequal duty would show up if falling edges were used
    t, waves = phase_waves(1.0 / 600e6, 20, {3: 1.5}, {1: 0.40, 3: 0.55, 6: 0.45})
    error = measure.phase_spacing_deg(t, waves, LEVEL, cycles=20)
    assert error == pytest.approx(1.5, abs=0.01)


def test_waves_in_reverse_order_raise():
    t, waves = phase_waves(1.0 / 600e6, 20)
    with pytest.raises(MeasureError, match="was due"):
        measure.phase_spacing_deg(t, waves[::-1], LEVEL)


def test_waves_missing_or_garbled_raise():
    period = 1.0 / 600e6
    t, waves = phase_waves(period, 20)
    with pytest.raises(MeasureError, match="8 phase waveforms"):
        measure.phase_spacing_deg(t, waves[:7], LEVEL)
    with pytest.raises(MeasureError, match="PH5 has 0 rising edges"):
        measure.phase_spacing_deg(t, waves[:5] + [np.zeros_like(t)] + waves[6:], LEVEL)
    with pytest.raises(MeasureError, match="21 needed for 20 cycles"):
        measure.phase_spacing_deg(t, waves, LEVEL, start=10 * period, cycles=20)
    garbled = waves[:2] + [np.where(t > 5 * period, np.nan, waves[2])] + waves[3:]
    with pytest.raises(MeasureError, match="NaN"):
        measure.phase_spacing_deg(t, garbled, LEVEL)
    with pytest.raises(MeasureError, match="shape"):
        measure.phase_spacing_deg(t[:-1], waves, LEVEL)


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


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------
def pump_charges(offsets, gain=36e-6, zero=0.0, dead=0.0):
    """Net charge of an ideal pump whose output is lost within +/- dead of zero."""
    distance = np.asarray(offsets) - zero
    return np.where(np.abs(distance) < dead, 0.0, gain * distance)


SWEEP = np.array([-200, -150, -100, -50, -30, -20, -10, -6, -4, -2, 0,
                  2, 4, 6, 10, 20, 30, 50, 100, 150, 200]) * 1e-12


def test_window_charges_of_a_pulse_train():
    t = np.array([0.0, 1e-9, 1e-9 + 1e-12, 1.2e-9, 1.2e-9 + 1e-12, 25e-9,
                  26e-9, 26e-9 + 1e-12, 26.1e-9, 26.1e-9 + 1e-12, 50e-9])
    current = np.array([0, 0, 36e-6, 36e-6, 0, 0, 0, -36e-6, -36e-6, 0, 0])
    charges = measure.window_charges(t, current, [0.0, 25e-9], 25e-9)
    assert charges == pytest.approx([36e-6 * 201e-12, -36e-6 * 101e-12], rel=1e-9)


def test_window_charges_cut_between_samples():
    t = np.array([0.0, 10e-9])
    current = np.array([0.0, 10e-6])
    assert measure.window_charges(t, current, [2e-9], 4e-9)[0] \
        == pytest.approx(4e-6 * 4e-9, rel=1e-12)


def test_window_charges_outside_the_run_raise():
    t = np.linspace(0.0, 50e-9, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.window_charges(t, np.zeros(11), [0.0, 30e-9], 25e-9)


@pytest.mark.parametrize("zero", [-7e-12, 12e-12])
def test_zero_charge_offset_and_gain(zero):
    found, gain = measure.zero_charge_offset(SWEEP, pump_charges(SWEEP, zero=zero), 31e-12)
    assert found == pytest.approx(zero, abs=1e-16)
    assert gain == pytest.approx(36e-6, rel=1e-9)


def test_zero_charge_offset_in_any_order():
    order = np.random.default_rng(3).permutation(SWEEP.size)
    found, _ = measure.zero_charge_offset(SWEEP[order], pump_charges(SWEEP, zero=5e-12)[order],
                                          31e-12)
    assert found == pytest.approx(5e-12, abs=1e-16)


def test_zero_charge_offset_refuses_a_swapped_sign():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.zero_charge_offset(SWEEP, -pump_charges(SWEEP), 31e-12)


def test_ideal_pump_has_no_dead_zone():
    assert measure.dead_zone(SWEEP, pump_charges(SWEEP), 0.0, 45e-12) == 0.0


def test_dead_zone_edge_is_interpolated():
    # ratio 0 at 6 ps and 1 at 10 ps, so a tenth is reached at 6.4 ps
    charges = pump_charges(SWEEP, dead=7e-12)
    assert measure.dead_zone(SWEEP, charges, 0.0, 45e-12) == pytest.approx(6.4e-12)


def test_dead_zone_about_the_zero_charge_offset():
    charges = pump_charges(SWEEP, zero=4e-12, dead=5e-12)
    # below: short 4 ps away at 0 ps, full 6 ps away; above: short 2, full 6 ps away
    assert measure.dead_zone(SWEEP, charges, 4e-12, 45e-12) == pytest.approx(4.2e-12)


@pytest.mark.parametrize("side", [-1, 1])
def test_dead_zone_picks_the_worse_side(side):
    charges = pump_charges(SWEEP)
    lost = (side * SWEEP > 0) & (np.abs(SWEEP) <= 20e-12)
    charges[lost] *= 0.05
    charges[(-side * SWEEP > 0) & (np.abs(SWEEP) <= 4e-12)] = 0.0
    # ratio 0.05 at 20 ps and 1 at 30 ps
    assert measure.dead_zone(SWEEP, charges, 0.0, 45e-12) \
        == pytest.approx(20e-12 + 0.05 / 0.95 * 10e-12)


def test_dead_zone_counts_a_wrong_sign():
    charges = pump_charges(SWEEP)
    charges[SWEEP == 10e-12] = -36e-6 * 10e-12
    # ratio -1 at 10 ps and 1 at 20 ps
    assert measure.dead_zone(SWEEP, charges, 0.0, 45e-12) == pytest.approx(15.5e-12)


def test_dead_zone_skips_offsets_inside_the_resolution():
    charges = pump_charges(SWEEP, zero=-0.5e-12)
    charges[SWEEP == 0] = -1e-18
    assert measure.dead_zone(SWEEP, charges, -0.5e-12, 45e-12) > 0
    assert measure.dead_zone(SWEEP, charges, -0.5e-12, 45e-12, resolution=1e-12) == 0.0
    charges[SWEEP == 2e-12] = 0.0
    assert measure.dead_zone(SWEEP, charges, -0.5e-12, 45e-12, resolution=1e-12) \
        == pytest.approx(2.5e-12 + 0.1 * 2e-12)


def test_dead_zone_reaching_the_last_offset():
    charges = pump_charges(SWEEP)
    charges[SWEEP == 200e-12] = 0.0
    assert measure.dead_zone(SWEEP, charges, 0.0, 45e-12) == pytest.approx(200e-12)


def test_dead_zone_half_gain_is_no_dead_zone():
    charges = pump_charges(SWEEP)
    charges[np.abs(SWEEP) <= 10e-12] *= 0.5
    assert measure.dead_zone(SWEEP, charges, 0.0, 45e-12) == 0.0


@pytest.mark.parametrize("offsets, charges, message", [
    (SWEEP[:10], pump_charges(SWEEP), "differ in length"),
    (SWEEP, np.where(SWEEP == 0, np.nan, pump_charges(SWEEP)), "NaN"),
    (np.where(SWEEP == 2e-12, 0.0, SWEEP), pump_charges(SWEEP), "same offset"),
    (SWEEP[SWEEP < 60e-12], pump_charges(SWEEP[SWEEP < 60e-12]), "fewer than two"),
    (SWEEP, ["none"] * SWEEP.size, "not numeric"),
])
def test_garbled_sweep_raises(offsets, charges, message):
    with pytest.raises(MeasureError, match=message):
        measure.dead_zone(offsets, charges, 0.0, 45e-12)


def test_fundamental_of_a_sine_on_uneven_samples():
    t = np.sort(np.random.default_rng(1).uniform(0.0, 100e-9, 20000))
    t = np.concatenate(([0.0], t, [100e-9]))
    v = 0.3 + 2e-3 * np.sin(2 * np.pi * 40e6 * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 80e6 * t)
    assert measure.fundamental(t, v, 40e6, 25e-9, 2) == pytest.approx(2e-3, rel=1e-3)
    assert measure.fundamental(t, v, 80e6, 25e-9, 4) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_of_a_square_wave():
    t, v = square(40e6, 0.5, 4)
    assert measure.fundamental(t, v, 40e6, 10e-9, 2) \
        == pytest.approx(2 * VDD / np.pi, rel=2e-3)


def test_fundamental_outside_the_run_raises():
    t = np.linspace(0.0, 50e-9, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.fundamental(t, np.zeros(101), 40e6, 10e-9, 2)


def test_spur_of_a_known_ripple():
    # 10 uV on 125 MHz/V is 1.25 kHz of deviation, a sideband at 1.5625e-5 of the carrier
    assert measure.spur_dbc(125e6, 10e-6, 40e6) == pytest.approx(-96.124, abs=1e-3)
    assert measure.spur_dbc(250e6, 10e-6, 40e6) \
        == pytest.approx(measure.spur_dbc(125e6, 10e-6, 40e6) + 6.0206, abs=1e-4)


@pytest.mark.parametrize("gain, ripple", [(-125e6, 10e-6), (125e6, 0.0), (125e6, "x")])
def test_spur_refuses_bad_input(gain, ripple):
    with pytest.raises(MeasureError):
        measure.spur_dbc(gain, ripple, 40e6)
