# ==============================================================================
# test_benches.py              Figure arithmetic of the osc and loop benches
# ==============================================================================
import subprocess

import numpy as np
import pytest

from sulmo import loop, measure, osc, pump
from sulmo.model.parameters import LoopParameters
from sulmo.ngspice import SimulationError

from conftest import ROOT


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------
def test_preset_on_a_linear_curve():
    points = np.array([-0.4, 0.0, 0.4])
    frequencies = np.array([540e6, 590e6, 640e6])
    vd, gain = loop.preset_from_curve(points, frequencies, 600e6)
    assert vd == pytest.approx(0.08)
    assert gain == pytest.approx(125e6)


def test_preset_takes_the_gain_of_its_own_segment():
    points = np.array([-0.4, 0.0, 0.4])
    frequencies = np.array([500e6, 580e6, 620e6])
    assert loop.preset_from_curve(points, frequencies, 600e6)[1] == pytest.approx(100e6)
    assert loop.preset_from_curve(points, frequencies, 540e6)[1] == pytest.approx(200e6)


def test_controls_encode_band_code_and_ratio():
    lines = dict(line.split()[1:4:2] for line in
                 loop.controls(1.8, band=2, pump_code=13, divide=11, dcc_code=64).splitlines())
    assert (lines["b0"], lines["b1"]) == ("0", "1.8")
    assert [lines[f"p{i}"] for i in range(5)] == ["1.8", "0", "1.8", "1.8", "0"]
    assert [lines[f"n{i}"] for i in range(3)] == ["1.8", "1.8", "0"]
    assert [lines[f"d{i}"] for i in range(7)] == ["0"] * 6 + ["1.8"]
    assert lines["pre"] == "0" and lines["en"] == "1.8"


def test_loop_needs_its_environment(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_"):
        loop.main()


def test_pump_point_is_the_nearest_of_the_sweep():
    assert loop.pump_vd_point(-0.16) == pytest.approx(-0.11)
    assert loop.pump_vd_point(0.2) == pytest.approx(0.22)
    assert loop.pump_vd_point(0.9) == pytest.approx(0.55)


def step_records(count=20, period=25e-9):
    times = np.arange(count) * period
    errors = 1e-9 * np.exp(-np.arange(count) / 5.0)
    return times, errors


def test_step_error_on_known_records():
    times, errors = step_records()
    model = errors.copy()
    model[3] += 120e-12
    assert loop.step_error_pct((times, errors), (times, model), 1e-9) == pytest.approx(12.0)
    assert loop.step_error_pct((times, errors), (times, model), 2e-9) == pytest.approx(6.0)
    assert loop.step_error_pct((times, errors), (times, errors), 1e-9) == 0.0


def test_step_error_takes_the_largest_of_either_sign():
    times, errors = step_records()
    model = errors.copy()
    model[2] += 80e-12
    model[7] -= 150e-12
    assert loop.step_error_pct((times, errors), (times, model), 1e-9) == pytest.approx(15.0)
    assert loop.step_error_pct((times, model), (times, errors), 1e-9) == pytest.approx(15.0)
    model[7] += 300e-12
    assert loop.step_error_pct((times, errors), (times, model), 1e-9) == pytest.approx(15.0)


def test_step_error_pairs_edges_by_time():
    times, errors = step_records()
    # a longer model record with its edges a little late still pairs edge for edge
    model_times = np.arange(-2, 25) * 25e-9 + 30e-12
    model_errors = np.interp(model_times, times, errors)
    value = loop.step_error_pct((times, errors), (model_times, model_errors), 1e-9)
    assert value < 1.0


def test_settled_frequency_at_the_preset():
    times = np.linspace(0, 60e-9, 601)
    vd = np.full_like(times, 0.13)
    fb = np.array([10e-9, 35e-9, 60e-9])
    frequency, mean_vd = loop.settled_frequency(fb, times, vd, 0.13, 150e6)
    assert frequency == pytest.approx(600e6)
    assert mean_vd == pytest.approx(0.13)


def test_settled_frequency_refers_the_mean_vd_to_the_preset():
    times = np.linspace(0, 60e-9, 601)
    fb = np.array([10e-9, 35e-9, 60e-9])
    # Vd rising linearly from 0.12 to 0.14 V over the last period averages 0.13 V
    vd = np.interp(times, [35e-9, 60e-9], [0.12, 0.14])
    assert loop.settled_frequency(fb, times, vd, 0.12, 100e6)[0] == pytest.approx(599e6)
    assert loop.settled_frequency(fb, times, vd, 0.14, 100e6)[0] == pytest.approx(601e6)
    assert loop.settled_frequency(fb, times, vd, 0.12, 100e6)[1] == pytest.approx(0.13)


def test_settled_frequency_refuses_missing_or_garbled_records():
    times = np.linspace(0, 60e-9, 601)
    vd = np.full_like(times, 0.13)
    fb = np.array([10e-9, 35e-9, 60e-9])
    with pytest.raises(measure.MeasureError):
        loop.settled_frequency(fb[:1], times, vd, 0.13, 150e6)
    with pytest.raises(measure.MeasureError):
        loop.settled_frequency(fb, times[:300], vd[:300], 0.13, 150e6)
    with pytest.raises(measure.MeasureError):
        loop.settled_frequency(fb, times, vd[:-1], 0.13, 150e6)
    with pytest.raises(measure.MeasureError):
        loop.settled_frequency(fb[::-1], times, vd, 0.13, 150e6)
    garbled = vd.copy()
    garbled[400] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.settled_frequency(fb, times, garbled, 0.13, 150e6)
    with pytest.raises(measure.MeasureError):
        loop.settled_frequency(fb, times, vd, 0.13, 0.0)


def test_run_in_runs_just_ahead_of_the_ring_and_the_step_follows():
    early = loop.run_in_edges(11.5e-9)
    assert early == pytest.approx([11.5e-9 - loop.RUN_IN_ADVANCE, 36.5e-9 - loop.RUN_IN_ADVANCE])
    edges, step_edge = loop.stepped_edges(early, 61.6e-9, 1e-9, 61.6e-9 + 100e-9)
    assert step_edge == pytest.approx(60.6e-9)
    assert edges[:2] == pytest.approx(early)
    assert np.diff(edges[2:]) == pytest.approx(np.full(4, 25e-9))
    assert edges.size == 7
    # a late step: the reference period before it is longer by the step
    assert loop.stepped_edges(early, 61.6e-9, -1e-9, 200e-9)[1] == pytest.approx(62.6e-9)


def test_run_in_refuses_a_start_without_room():
    with pytest.raises(SimulationError):
        loop.run_in_edges(loop.CLEAR_END, earliest=loop.CLEAR_END)
    with pytest.raises(SimulationError):
        loop.run_in_edges(0.2e-9)
    with pytest.raises(measure.MeasureError):
        loop.run_in_edges(float("nan"))
    early = loop.run_in_edges(11.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.stepped_edges(early, 40e-9, 1e-9, 3e-6)
    with pytest.raises(measure.MeasureError):
        loop.stepped_edges(early, 61.6e-9, 1e-9, 50e-9)


def test_detector_state_must_match_the_clearing_choice():
    t = np.linspace(0, 6e-9, 61)
    low, high = np.zeros_like(t), np.full_like(t, 1.8)
    pulse = np.where((t > loop.CLEAR_AT) & (t < loop.CLEAR_END), 1.8, 0.0)
    assert loop.detector_as_started({"time": t, "v(up)": low, "v(dn)": high, "v(refclr)": pulse},
                                    1.8) is True
    assert loop.detector_as_started({"time": t, "v(up)": low, "v(dn)": low, "v(refclr)": low},
                                    1.8) is False
    # DN set at the check but no pulse sent, and a pulse sent with DN clear
    with pytest.raises(SimulationError):
        loop.detector_as_started({"time": t, "v(up)": low, "v(dn)": high, "v(refclr)": low}, 1.8)
    with pytest.raises(SimulationError):
        loop.detector_as_started({"time": t, "v(up)": low, "v(dn)": low, "v(refclr)": pulse}, 1.8)
    with pytest.raises(SimulationError):
        loop.detector_as_started({"time": t, "v(up)": high, "v(dn)": low, "v(refclr)": low}, 1.8)
    # the state is read at the deck's check, the first sample after it
    late = np.where(t > loop.CLEAR_AT - 0.05e-9, 1.8, 0.0)
    assert loop.detector_as_started({"time": t, "v(up)": low, "v(dn)": late, "v(refclr)": pulse},
                                    1.8) is True
    with pytest.raises(SimulationError):
        loop.detector_as_started({"time": t[t > 3e-9], "v(up)": low[t > 3e-9],
                                  "v(dn)": low[t > 3e-9], "v(refclr)": low[t > 3e-9]}, 1.8)


def test_model_starts_from_the_given_error_and_state():
    parameters = LoopParameters.nominal()
    times, errors = loop.model_errors(parameters, 3, 0.16, 0.16, 950e-12, 10 * loop.T_REF)
    assert times[0] == 0.0
    assert errors[0] == pytest.approx(950e-12, abs=1e-15)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, loop.T_REF))
    assert abs(errors[-1]) < errors[0]
    # FB late on REF: the first correction shortens the next error
    assert errors[1] < errors[0]
    with pytest.raises(SimulationError):
        loop.model_errors(parameters, 3, 0.16, 0.16, 0.1 * parameters.divider_delay,
                          10 * loop.T_REF)


def test_reference_pulses_cross_mid_supply_at_the_edges():
    text = loop.reference_pulses(np.array([10e-9, 35e-9]), 1.8)
    values = np.array(text[4:-1].replace("\n+", " ").split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    rises = [np.interp(0.9, values[i:i + 2, 1], values[i:i + 2, 0]) for i in (1, 5)]
    assert rises == pytest.approx([10e-9, 35e-9])
    with pytest.raises(measure.MeasureError):
        loop.reference_pulses(np.array([10e-9, 20e-9]), 1.8)
    with pytest.raises(measure.MeasureError):
        loop.reference_pulses(np.array([0.1e-9]), 1.8)


def test_lock_shown_needs_the_window_and_a_settled_step():
    settled = np.full(60, 30e-12)
    assert loop.lock_shown(settled) == (True, pytest.approx(0.0))
    # one error outside the window among the last 45
    late = settled.copy()
    late[-30] = 95e-12
    assert loop.lock_shown(late)[0] is False
    assert loop.lock_shown(late, window=100e-12)[0] is True
    # a creep of 1.2 ps a cycle moves the 20-cycle mean by 24 ps, over 2 % of the step
    creep = 10e-12 + 1.2e-12 * np.arange(60)
    shown, change = loop.lock_shown(creep)
    assert shown is False and change == pytest.approx(24e-12)
    shown, change = loop.lock_shown(-creep[::-1])
    assert shown is False and change == pytest.approx(24e-12)
    assert loop.lock_shown(creep * 0.5) == (True, pytest.approx(12e-12))


def test_lock_shown_waits_for_a_long_enough_record_and_refuses_garbled_ones():
    assert loop.lock_shown(np.zeros(44)) == (False, None)
    assert loop.lock_shown(np.zeros(45))[0] is True
    with pytest.raises(measure.MeasureError):
        loop.lock_shown(np.array([0.0, np.nan] * 30))
    with pytest.raises(measure.MeasureError):
        loop.lock_shown(np.zeros(60), window=0.0)
    with pytest.raises(measure.MeasureError):
        loop.lock_shown(np.zeros(60), settle=0)


def test_lock_check_line_is_read_and_a_missing_or_garbled_one_fails():
    text = ("lock check: shown 0, edges 10, change 0 s, at 3E-07 s\n"
            "lock check: shown 1, edges 60, change -8.5E-13 s, at 1.51751E-06 s\n")
    assert loop.lock_check(text) == (True, 60, pytest.approx(-8.5e-13), pytest.approx(1.51751e-6))
    with pytest.raises(SimulationError):
        loop.lock_check("no such line\n")
    with pytest.raises(SimulationError):
        loop.lock_check("lock check: shown x, edges 60, change 0 s, at 1E-06 s\n")


def test_deck_ends_the_run_where_the_record_shows_the_lock(tmp_path):
    # REF and FB pulse trains whose offset rings down from 1 ns to 20 ps
    period, first = loop.T_REF, 30e-9
    index = np.arange(100)
    errors = 1e-9 * np.exp(-index / 6.0) * np.cos(index / 5.0) + 20e-12
    rises = first + index * period
    shown_at = next(m for m in range(1, 100) if loop.lock_shown(errors[:m])[0])
    stop = first + 90 * period
    deck = tmp_path / "lock.sp"
    deck.write_text("\n".join([
        "lock check on pulse trains",
        f"Vref ref 0 {loop.reference_pulses(np.concatenate([[5e-9], rises]), 1.8)}",
        f"Vfb fb 0 {loop.reference_pulses(np.concatenate([[5e-9], rises + errors]), 1.8, 50e-12)}",
        "Rref ref 0 1k", "Rfb fb 0 1k", ".control", "set num_threads=1",
        loop.lock_control(1.8, first, stop, 50e-12, probes=("v(ref)", "v(fb)")),
        ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    shown, edges, change, reached = loop.lock_check(result.stdout)
    assert shown is True
    # the deck checks every CHECK_CYCLES edges, so it ends at the first check after the lock
    assert shown_at <= edges < shown_at + loop.CHECK_CYCLES
    assert reached == pytest.approx(first + (edges - 0.5) * period, abs=100e-12)
    assert change == pytest.approx(loop.lock_shown(errors[:edges])[1], abs=0.5e-12)
    # a ring-down too slow for the run's span ends at its limit with no lock shown
    deck.write_text(deck.read_text().replace(f"{stop - 50e-12:.6e}", f"{first + 30 * period:.6e}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert loop.lock_check(result.stdout)[0] is False


def test_step_error_refuses_missing_or_garbled_records():
    times, errors = step_records()
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((np.delete(times, 5), np.delete(errors, 5)), (times, errors), 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times, errors), (times[:10], errors[:10]), 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times, errors), (times + 10e-9, errors), 1e-9)
    garbled = errors.copy()
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times, garbled), (times, errors), 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times, errors[:-1]), (times, errors), 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times, errors), None, 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times, errors), (times, errors), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct((times[::-1], errors), (times, errors), 1e-9)


# ------------------------------------------------------------------------------
# Oscillator bench
# ------------------------------------------------------------------------------
def linear_band(low, high):
    return np.linspace(low, high, len(osc.VD_POINTS))


def test_overlap_is_the_least_over_the_narrower_span():
    bands = [linear_band(300, 400), linear_band(380, 480), linear_band(470, 620),
             linear_band(590, 700)]
    figures = osc.figures(bands)
    assert figures["fmin_mhz"] == 300 and figures["fmax_mhz"] == 700
    assert figures["overlap_pct"] == pytest.approx(10.0)
    lowest_pair_first = [linear_band(300, 400), linear_band(390, 490), linear_band(460, 620),
                         linear_band(580, 700)]
    assert osc.figures(lowest_pair_first)["overlap_pct"] == pytest.approx(10.0)


def test_single_band_cover_and_missing_lock_points():
    bands = [linear_band(400, 450), linear_band(440, 500), linear_band(490, 560),
             linear_band(550, 610)]
    figures = osc.figures(bands)
    assert figures["single_band_cover_pct"] == pytest.approx(100 * 70 / 280)
    assert figures["lock_points_missing"] == 2
    assert "kv_n8_mhz_per_v" not in figures and "kv_n9_mhz_per_v" not in figures


def test_gain_at_a_lock_point_of_a_straight_band():
    bands = [linear_band(300, 400), linear_band(380, 480), linear_band(470, 570),
             linear_band(550, 650)]
    assert osc.figures(bands)["kv_n15_mhz_per_v"] == pytest.approx(100.0, rel=1e-3)


def centred_bands(centres, slope=100.0):
    return [centre + slope * osc.VD_POINTS for centre in centres]


def test_temperature_hold_takes_the_worst_of_both_orders():
    cold = centred_bands([340, 420, 500, 580])
    hot = centred_bands([350, 430, 510, 590])
    corner = centred_bands([345, 425, 505, 585])
    forward = osc.hold_figures(corner, cold, hot)
    backward = osc.hold_figures(corner, hot, cold)
    assert forward["hold_vd_max"] == pytest.approx(0.3)
    assert backward["hold_vd_max"] == pytest.approx(0.3)
    assert forward["centre_drift_pct"] == pytest.approx(100 * 10 / 345)


def test_temperature_hold_extrapolates_past_the_band_end():
    # N = 13 searched hot ties bands 1 and 2, takes band 1 and needs +1 V cold
    cold = centred_bands([340, 420, 500, 580])
    hot = centred_bands([400, 480, 560, 640])
    assert osc.hold_figures(cold, cold, hot)["hold_vd_max"] == pytest.approx(1.0)


def test_figures_refuse_garbled_bands():
    bands = [linear_band(300, 400), linear_band(380, 480), linear_band(470, 620),
             linear_band(590, 700)]
    with pytest.raises(ValueError):
        osc.figures(bands[:3])
    bands[2] = bands[2].copy()
    bands[2][4] = np.nan
    with pytest.raises(ValueError):
        osc.figures(bands)
    with pytest.raises(ValueError):
        osc.hold_figures(bands, bands, bands)


def pwl_level(circuit, source, time):
    """Level of a PWL source line of `circuit` at `time` in seconds."""
    line = next(line for line in circuit.splitlines() if line.startswith(source + " "))
    values = line[line.index("PWL(") + 4:line.rindex(")")].replace("n", "").split()
    times, levels = np.array(values[0::2], float) * 1e-9, np.array(values[1::2], float)
    return float(np.interp(time, times, levels))


def test_band_sequence_steps_the_code_and_vd_on_one_schedule():
    class Supply:
        vdd = 1.8

    points = np.array([-0.5, 0.0, 0.5])
    circuit = osc.circuit(Supply, [0, 1, 2, 3], True, True, points)
    for slot in range(4 * len(points)):
        band, vd = divmod(slot, len(points))
        start, stop = osc.window(slot)
        middle = (start + stop) / 2
        assert pwl_level(circuit, "Vb0", middle) == pytest.approx(1.8 * (band & 1))
        assert pwl_level(circuit, "Vb1", middle) == pytest.approx(1.8 * (band >> 1))
        assert pwl_level(circuit, "Vctp", middle) - pwl_level(circuit, "Vctn", middle) \
            == pytest.approx(points[vd])

    # one band keeps its fixed code lines
    single = osc.circuit(Supply, 2, True, True, points)
    assert "Vb0   b0   0 0.0" in single and "Vb1   b1   0 1.8" in single
    with pytest.raises(ValueError):
        osc.circuit(Supply, [0, 4], True, True, points)


def test_window_frequency_reads_a_slow_window_and_refuses_an_empty_one():
    t = np.arange(0, 40e-9, 5e-12)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 150e6 * t + 0.3)
    start, stop = 5e-9, 19.5e-9
    assert osc.window_frequency(t, v, 0.9, start, stop) == pytest.approx(150.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        osc.window_frequency(t, np.full_like(t, 0.9 - 0.1), 0.9, start, stop)


def test_window_frequency_reads_four_phases_over_little_more_than_a_period():
    t = np.arange(0, 20e-9, 5e-12)
    phases = [0.9 + 0.5 * np.sin(2 * np.pi * (217e6 * t - stage / 8)) for stage in range(4)]
    start = 3.1e-9
    stop = start + 1.2 / 217e6
    assert osc.window_frequency(t, phases, 0.9, start, stop) == pytest.approx(217.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        osc.window_frequency(t, phases[:1], 0.9, start, start + 0.9 / 217e6)


def write_deck_run(path, frequency_of, divide_of=lambda band, index: 1, ring_swing=0.3):
    """Four phase outputs and four ring differentials whose frequency steps on the schedule.

    The ring runs at frequency_of(band, index), and the phase outputs at that
    divided by divide_of(band, index), as a buffer that drops edges gives.
    """
    stop = osc.deck_stop_ns() * 1e-9
    step = 10e-12
    t = np.arange(0, stop + 1e-9, step)
    f = np.full_like(t, 200e6)
    divide = np.ones_like(t)
    for band in range(osc.BANDS):
        for index in range(len(osc.VD_POINTS)):
            start = osc.slot_start_ns(band, index) * 1e-9
            inside = (t >= start) & (t < start + osc.slot_ns(band) * 1e-9)
            f[inside] = frequency_of(band, index)
            divide[inside] = divide_of(band, index)
    ring_phase = 2 * np.pi * np.cumsum(f) * step
    out_phase = 2 * np.pi * np.cumsum(f / divide) * step
    phases = [np.where(np.sin(out_phase - np.pi * stage / 4) > 0, 1.8, 0.0) for stage in range(4)]
    rings = [ring_swing * np.sin(ring_phase - np.pi * stage / 4 + 0.1) for stage in range(4)]
    current = np.full_like(t, -1e-3)
    table = np.column_stack([t, *phases, *rings, current, current, current])
    header = " ".join(("time",) + osc.DECK_PROBES)
    np.savetxt(path, table, header=header, comments="", fmt="%.12e")


def stepped(band, index):
    return (300 + 100 * band + 10 * index) * 1e6


def test_deck_run_follows_the_schedule(tmp_path):
    path = tmp_path / "osc_corner.dat"
    write_deck_run(path, stepped)
    bands, ring, power = osc.read_deck_run(path, 1.8)
    expected = np.array([[300 + 100 * band + 10 * index for index in range(len(osc.VD_POINTS))]
                         for band in range(osc.BANDS)])
    assert np.allclose(bands, expected, rtol=5e-3)
    assert np.allclose(ring, expected, rtol=5e-3)
    assert power["vring"] == pytest.approx(1.8)
    messages, worst = osc.ring_mismatches("corner", bands, ring)
    assert messages == [] and worst < 0.5


def test_deck_run_reads_a_buffer_at_a_third_of_the_ring(tmp_path):
    path = tmp_path / "osc_corner.dat"
    write_deck_run(path, lambda band, index: 1368.7e6, lambda band, index: 3)
    bands, ring, _ = osc.read_deck_run(path, 1.8)
    assert np.allclose(ring, 1368.7, rtol=5e-3)
    assert np.allclose(bands, 1368.7 / 3, rtol=5e-3)
    messages, worst = osc.ring_mismatches("corner", bands, ring)
    assert len(messages) == osc.BANDS * len(osc.VD_POINTS)
    assert worst == pytest.approx(100 * 2 / 3, rel=1e-2)


def test_one_dropped_point_is_named_with_both_frequencies(tmp_path):
    path = tmp_path / "osc_cold.dat"
    write_deck_run(path, stepped, lambda band, index: 2 if (band, index) == (3, 8) else 1)
    bands, ring, _ = osc.read_deck_run(path, 1.8)
    messages, _ = osc.ring_mismatches("cold", bands, ring)
    assert len(messages) == 1
    assert messages[0].startswith("cold, band 3, Vd +0.500 V: phase outputs 34")
    assert "ring 680." in messages[0] or "ring 679." in messages[0]


def test_ring_mismatch_fails_either_way_and_takes_the_worst():
    ring = np.full((osc.BANDS, len(osc.VD_POINTS)), 500.0)
    close = ring * 1.005
    assert osc.ring_mismatches("corner", close, ring)[0] == []
    assert osc.ring_mismatches("corner", ring / 1.005, ring)[0] == []
    above, below = ring.copy(), ring.copy()
    above[1, 2] = 510.0
    below[2, 6] = 490.0
    both = above.copy()
    both[2, 6] = 485.0
    for bands in (above, below):
        messages, worst = osc.ring_mismatches("corner", bands, ring)
        assert len(messages) == 1 and worst == pytest.approx(2.0)
    assert osc.ring_mismatches("hot", both, ring)[1] == pytest.approx(3.0)
    swapped = both.copy()
    swapped[1, 2], swapped[2, 6] = 485.0, 510.0
    assert osc.ring_mismatches("hot", swapped, ring)[1] == pytest.approx(3.0)


def test_ring_mismatch_names_a_buffer_with_no_whole_period():
    ring = np.full((osc.BANDS, len(osc.VD_POINTS)), 1061.6)
    bands = ring.copy()
    bands[3, 4] = np.nan
    messages, worst = osc.ring_mismatches("corner", bands, ring)
    assert messages == ["corner, band 3, Vd +0.000 V: phase outputs no whole period, "
                        "ring 1061.6 MHz"]
    assert worst == np.inf


def test_ring_mismatch_refuses_garbled_rings():
    ring = np.full((osc.BANDS, len(osc.VD_POINTS)), 500.0)
    with pytest.raises(ValueError):
        osc.ring_mismatches("corner", ring, ring[:3])
    broken = ring.copy()
    broken[0, 0] = np.nan
    with pytest.raises(ValueError):
        osc.ring_mismatches("corner", ring, broken)
    broken[0, 0] = 0.0
    with pytest.raises(ValueError):
        osc.ring_mismatches("corner", ring, broken)


def test_deck_run_refuses_a_stopped_ring(tmp_path):
    path = tmp_path / "osc_corner.dat"
    write_deck_run(path, stepped, ring_swing=1e-4)
    with pytest.raises(measure.MeasureError):
        osc.read_deck_run(path, 1.8)


def test_deck_run_refuses_a_short_or_missing_file(tmp_path):
    path = tmp_path / "osc_corner.dat"
    write_deck_run(path, lambda band, index: 400e6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SimulationError):
        osc.read_deck_run(path, 1.8)
    with pytest.raises(SimulationError):
        osc.read_deck_run(tmp_path / "osc_cold.dat", 1.8)


def test_deck_run_refuses_a_file_without_the_ring(tmp_path):
    path = tmp_path / "osc_corner.dat"
    write_deck_run(path, lambda band, index: 400e6)
    table = np.loadtxt(path, skiprows=1)
    kept = [0, 1, 2, 3, 4, 9, 10, 11]
    header = " ".join(("time",) + osc.DECK_PHASES + ("i(vring)", "i(vbias)", "i(vbuf)"))
    np.savetxt(path, table[:, kept], header=header, comments="", fmt="%.12e")
    with pytest.raises(SimulationError):
        osc.read_deck_run(path, 1.8)


def test_post_script_fails_on_a_buffer_that_drops_edges(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_deck_run(tmp_path / "osc_corner.dat", stepped,
                   lambda band, index: 3 if band == 3 and index >= 7 else 1)
    with pytest.raises(SimulationError) as failure:
        osc.main(["--detection", "off"])
    text = str(failure.value)
    assert "at 2 points" in text and "corner, band 3, Vd +0.375 V" in text
    assert "corner, band 3, Vd +0.500 V" in text
    assert capsys.readouterr().out == ""


def test_post_script_prints_the_ring_beside_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_deck_run(tmp_path / "osc_corner.dat", stepped)
    osc.main(["--detection", "off"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmax_mhz"]) == pytest.approx(680.0, rel=5e-3)
    assert float(printed["ring_fmax_mhz"]) == pytest.approx(680.0, rel=5e-3)
    assert float(printed["ring_gap_pct"]) < 0.5


SCHEDULE_SOURCES = ("Vcode0", "Vcode1", "Vhalf")


def deck_sources(deck):
    """The schedule's PWL sources of a deck, each as (times in s, levels), and its control lines."""
    text = deck.read_text().replace("\n+", " ")
    sources = {}
    for line in text.splitlines():
        if "PWL(" in line and line.split()[0] in SCHEDULE_SOURCES:
            values = line[line.index("PWL(") + 4:line.rindex(")")].replace("n", "").split()
            sources[line.split()[0]] = (np.array(values[0::2], float) * 1e-9,
                                        np.array(values[1::2], float))
    missing = [name for name in SCHEDULE_SOURCES if name not in sources]
    assert not missing, f"{deck.name} has no PWL source {', '.join(missing)}"
    control = text[text.index(".control"):]
    return sources, control


@pytest.mark.parametrize("name", ["osc.spice", "osc_off.spice"])
def test_deck_steps_on_the_schedule_of_the_post_script(name):
    deck = ROOT / "benches" / name
    sources, control = deck_sources(deck)
    for band in range(osc.BANDS):
        for index, vd in enumerate(osc.VD_POINTS):
            for time in osc.deck_window(band, index):
                assert np.interp(time, *sources["Vcode0"]) == pytest.approx(band & 1)
                assert np.interp(time, *sources["Vcode1"]) == pytest.approx(band >> 1)
                assert np.interp(time, *sources["Vhalf"]) == pytest.approx(vd / 2)
    for line in control.splitlines():
        words = line.split()
        if words and words[0] == "tran":
            assert float(words[2].rstrip("n")) == pytest.approx(osc.deck_stop_ns())
        if words and words[0] == "wrdata":
            assert tuple(words[2:]) == osc.DECK_PROBES


def test_periodic_edge_skips_the_power_up_toggle():
    edges = np.array([1.955e-9, 14.417e-9, 39.42e-9])
    assert loop.periodic_edge(edges) == pytest.approx(14.417e-9)
    assert loop.periodic_edge(np.array([5.17e-9, 30.2e-9])) == pytest.approx(5.17e-9)


def test_periodic_edge_fails_without_a_period():
    with pytest.raises(loop.SimulationError):
        loop.periodic_edge(np.array([1.9e-9, 14.4e-9]))
    with pytest.raises(loop.SimulationError):
        loop.periodic_edge(np.array([]))


# ------------------------------------------------------------------------------
# Pump bench
# ------------------------------------------------------------------------------
def test_pump_run_choice_reads_the_deck_and_refuses_garbled_files(tmp_path):
    path = tmp_path / "pump_run.txt"
    with pytest.raises(SimulationError):
        pump.deck_choice(path)
    for text, sample in (("mismatch_sample = 1\n", True), ("mismatch_sample = 0\n", False)):
        path.write_text(text)
        assert pump.deck_choice(path) is sample
    for text in ("", "mismatch_sample = 2\n", "mismatch = 1\n", "mismatch_sample = \n"):
        path.write_text(text)
        with pytest.raises(SimulationError):
            pump.deck_choice(path)


def test_pump_deck_writes_each_choice_in_the_form_the_post_script_reads(tmp_path):
    control = (ROOT / "benches" / "pump.spice").read_text().split(".control")[1]
    choices = set()
    for line in control.splitlines():
        words = line.split()
        if words[:1] == ["echo"] and words[-2:] == [">", "pump_run.txt"]:
            path = tmp_path / "pump_run.txt"
            path.write_text(" ".join(words[1:-2]) + "\n")
            choices.add(pump.deck_choice(path))
    assert choices == {True, False}
