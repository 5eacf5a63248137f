# ==============================================================================
# test_model.py                Known answers of the loop model
# ==============================================================================
import json
import math

import numpy as np
import pytest

from sulmo.model import linear
from sulmo.model.edge import EdgeLoop
from sulmo.model.parameters import Band, LoopParameters, ModelError
from test_benches import pwl_level


def second_order():
    """Nominal loop without shunt capacitors or sampling delay."""
    p = LoopParameters.nominal()
    p.c_shunt = 0.0
    p.f_ref = 1e18
    return p


def locked_error(p, divide=15, code=15, cycles=400):
    """Mean FB minus REF over the last 20 REF cycles of a free run from the lock point."""
    band, vd, _ = p.lock_point(divide)
    loop = EdgeLoop(p, band, divide, code, vd=vd)
    result = loop.run(cycles * p.t_ref, ref_delay=1e-9)
    ref, fb = result["ref"][-20:], result["fb"]
    return np.mean([fb[np.argmin(abs(fb - edge))] - edge for edge in ref])


# ------------------------------------------------------------------------------
# Tuning curve
# ------------------------------------------------------------------------------
def test_band_interpolates_and_extrapolates_with_end_slopes():
    band = Band([-0.5, 0.0, 0.5], [300e6, 350e6, 410e6])
    assert band.frequency(0.0) == pytest.approx(350e6)
    assert band.frequency(0.7) == pytest.approx(410e6 + 120e6 * 0.2)
    assert band.frequency(-0.6) == pytest.approx(300e6 - 100e6 * 0.1)
    assert band.gain(0.7) == pytest.approx(120e6)
    assert band.gain(-0.9) == pytest.approx(100e6)
    for vd in (-0.8, -0.3, 0.1, 0.45, 0.9):
        assert band.vd_for(band.frequency(vd)) == pytest.approx(vd, abs=1e-9)
    grid = np.linspace(-0.5, 0.5, 101)
    assert np.all(np.diff(band.frequency(grid)) > 0)


def test_band_reads_the_same_inside_the_span_and_across_its_ends():
    band = Band([-0.5, -0.25, 0.0, 0.25, 0.5], [300e6, 322e6, 350e6, 377e6, 410e6])
    inside = np.linspace(-0.5, 0.5, 7)
    across = np.concatenate([inside, [-0.7, 0.8]])
    assert np.array_equal(band.frequency(inside), band.frequency(across)[:inside.size])
    assert [band.frequency(vd) for vd in inside] == list(band.frequency(inside))


def test_nominal_bands_and_lock_points():
    p = LoopParameters.nominal()
    assert [band.frequency(0.0) for band in p.bands] == pytest.approx([340e6, 420e6, 500e6, 580e6])
    assert p.bands[2].gain(0.1) == pytest.approx(125e6)
    assert [p.keep_band(n) for n in range(8, 16)] == [0, 0, 1, 1, 2, 2, 3, 3]
    band, vd, kv = p.lock_point(8)
    assert (band, vd, kv) == (0, pytest.approx(-0.16), pytest.approx(125e6))


@pytest.mark.parametrize("vd, freq", [
    ([0.0, 0.5, 1.0], [3e8, 2.9e8, 3.2e8]),
    ([0.5, 0.0, 1.0], [3e8, 3.1e8, 3.2e8]),
    ([0.0, 0.5], [3e8, float("nan")]),
    ([0.0, 0.5, 1.0], [3e8, 3.1e8]),
    ([0.0], [3e8]),
    (["low", "high"], [3e8, 3.1e8]),
])
def test_garbled_band_fails(vd, freq):
    with pytest.raises(ModelError):
        Band(vd, freq)


def test_vd_for_out_of_reach_fails():
    with pytest.raises(ModelError):
        LoopParameters.nominal().bands[0].vd_for(-1.0)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"bands": []}, {"r_filter": -10e3}, {"c_series": 0.0}, {"icp_unit": float("nan")},
    {"reset_pulse": -1e-12}, {"icp_offset": "high"}, {"f_ref": float("inf")},
])
def test_bad_parameters_fail(change):
    values = {"bands": LoopParameters.nominal().bands}
    values.update(change)
    with pytest.raises(ModelError):
        LoopParameters(**values)


def test_parameters_round_trip(tmp_path):
    p = LoopParameters.nominal()
    p.icp_offset = 1e-7
    path = tmp_path / "loop.json"
    p.save(path)
    again = LoopParameters.load(path)
    assert again.icp_offset == p.icp_offset
    assert again.bands[3].frequency(0.2) == pytest.approx(p.bands[3].frequency(0.2))


@pytest.mark.parametrize("text", ["", "{", '{"icp_unit": 1e-6}', '{"bands": [{"vd": [0, 1]}]}',
                                  '{"bands": [], "colour": 1}', "[1, 2]"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "loop.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        LoopParameters.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        LoopParameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("divide, code", [(7, 8), (16, 15), (15, 32), (15, -1), (8.5, 8)])
def test_out_of_range_controls_fail(divide, code):
    p = LoopParameters.nominal()
    with pytest.raises(ModelError):
        linear.bandwidth(p, 125e6, divide, code)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
def test_filter_impedance_at_dc_and_high_frequency():
    p = LoopParameters.nominal()
    low = 2j * math.pi * 1.0
    high = 2j * math.pi * 1e11
    assert abs(linear.filter_impedance(low, p)) == pytest.approx(1 / (1.0 * 2 * math.pi * 30.75e-12),
                                                                 rel=1e-4)
    assert abs(linear.filter_impedance(high, p)) == pytest.approx(1 / (1e11 * 2 * math.pi * 0.75e-12),
                                                                  rel=1e-3)


def test_filter_impedance_against_pole_zero_form():
    p = LoopParameters.nominal()
    total = 30e-12 + 0.75e-12
    tau_z = 20e3 * 30e-12
    tau_p = 20e3 * 30e-12 * 0.75e-12 / total
    for f in (1e4, 2.7e5, 1e6, 1.1e7, 1e8):
        s = 2j * math.pi * f
        expected = (1 + s * tau_z) / (s * total * (1 + s * tau_p))
        assert linear.filter_impedance(s, p) == pytest.approx(expected, rel=1e-9)
    # the plateau between zero and pole is the two series resistors
    assert abs(linear.filter_impedance(2j * math.pi * 2e6, p)) == pytest.approx(20e3, rel=0.05)


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------
def test_second_order_crossover_margin_and_bandwidth():
    p = second_order()
    kv, divide, code = 125e6, 15, 15
    gain = 15 * 2.4e-6 * kv / (divide * 30e-12)
    tau = 20e3 * 30e-12
    wc = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    assert linear.crossover(p, kv, divide, code) == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert linear.phase_margin(p, kv, divide, code) == pytest.approx(math.degrees(math.atan(wc * tau)),
                                                                     abs=1e-3)
    wn = math.sqrt(gain)
    zeta = gain * tau / (2 * wn)
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a ** 2 + 1))
    assert linear.bandwidth(p, kv, divide, code) == pytest.approx(w3 / (2 * math.pi), rel=1e-6)


def test_closed_loop_sign_and_dc_gain():
    p = LoopParameters.nominal()
    h = linear.closed_loop(np.array([1e2, 1e3]), p, 125e6, 12, 12)
    assert h == pytest.approx([12, 12], rel=1e-3)
    g = linear.open_loop(1e3, p, 125e6, 12, 12)
    assert np.degrees(np.angle(g)) == pytest.approx(-180 + 0.2, abs=1.0) or \
        np.degrees(np.angle(g)) == pytest.approx(180 - 0.2, abs=1.0)
    assert np.real(g) < 0


def test_sampling_delay_costs_its_phase():
    p = LoopParameters.nominal()
    fc = linear.crossover(p, 125e6, 15, 15)
    without = LoopParameters.nominal()
    without.f_ref = 1e18
    loss = linear.phase_margin(without, 125e6, 15, 15) - linear.phase_margin(p, 125e6, 15, 15)
    assert loss == pytest.approx(180 * fc * p.t_ref, rel=1e-6)


def test_nominal_loop_matches_the_design_values():
    p = LoopParameters.nominal()
    assert linear.crossover(p, 125e6, 15, 15) == pytest.approx(0.963e6, rel=0.01)
    assert linear.phase_margin(p, 125e6, 15, 15) == pytest.approx(65.2, abs=0.2)
    assert linear.bandwidth(p, 125e6, 15, 15) == pytest.approx(1.405e6, rel=0.01)


def test_loop_gain_follows_pump_and_oscillator_gain():
    p = LoopParameters.nominal()
    base = linear.crossover(p, 125e6, 15, 15)
    assert linear.crossover(p, 250e6, 15, 15) > 1.6 * base
    assert linear.crossover(p, 125e6, 15, 30) == pytest.approx(linear.crossover(p, 250e6, 15, 15))
    assert linear.crossover(p, 125e6, 8, 8) == pytest.approx(base)


@pytest.mark.parametrize("kv, code", [(0.0, 15), (-125e6, 15), (125e6, 0)])
def test_loop_without_gain_fails(kv, code):
    with pytest.raises(ModelError):
        linear.phase_margin(LoopParameters.nominal(), kv, 15, code)


# ------------------------------------------------------------------------------
# Edge model
# ------------------------------------------------------------------------------
def test_locked_loop_has_no_phase_error_without_offset():
    assert abs(locked_error(LoopParameters.nominal())) < 0.1e-12


@pytest.mark.parametrize("offset, pulse", [(6e-6, 150e-12), (-6e-6, 150e-12), (6e-6, 300e-12)])
def test_pump_offset_sets_the_static_phase_error(offset, pulse):
    p = LoopParameters.nominal()
    p.icp_offset = offset
    p.reset_pulse = pulse
    expected = -offset * pulse / (15 * p.icp_unit)
    assert locked_error(p) == pytest.approx(expected, rel=0.01)


def test_loop_pulls_in_to_the_reference():
    p = LoopParameters.nominal()
    loop = EdgeLoop(p, band=3, divide=15, pump_code=15, vd=-0.3)
    result = loop.run(12e-6)
    periods = np.diff(result["fb"][-10:])
    assert periods == pytest.approx(np.full(9, p.t_ref), rel=1e-6)
    assert result["vd"][-1] == pytest.approx(p.bands[3].vd_for(600e6), abs=1e-3)


def test_filter_integrates_pump_charge_exactly():
    p = LoopParameters.nominal()
    loop = EdgeLoop(p, band=0, divide=8, pump_code=2, vd=0.0, enabled=True)
    loop.up = 1
    loop._evolve_filter(1e-6)
    # 4.8 uA for 1 us on 30.75 pF, plus the drop of the series branch's share
    # of the current across the resistors, seen through the capacitive divider
    charge = 4.8e-6 * 1e-6 / 30.75e-12
    step = 4.8e-6 * 20e3 * (30e-12 / 30.75e-12) ** 2
    assert loop.vd == pytest.approx(charge + step, rel=1e-6)

    # held at the pump's limit
    loop._evolve_filter(10e-6)
    assert loop.vd == pytest.approx(p.vd_limit)


def test_preset_holds_vd_at_zero_and_discharges_the_capacitor():
    p = LoopParameters.nominal()
    loop = EdgeLoop(p, band=1, divide=10, pump_code=10, vd=0.4)
    loop.set_controls(preset=True)
    loop.advance(0.6e-6)
    assert loop.vd == 0.0
    assert loop.vc == pytest.approx(0.4 / math.e, rel=1e-6)


def test_disabled_ring_gives_no_feedback_edges():
    p = LoopParameters.nominal()
    loop = EdgeLoop(p, band=1, divide=10, pump_code=0, enabled=False)
    events = loop.advance(1e-6)
    assert not [e for e in events if e[1] == "fb"]
    loop.set_controls(enabled=True)
    events = loop.advance(2e-6 + p.settle_time)
    edges = [time for time, name, level in events if name == "fb" and level]
    assert edges and edges[0] > 1e-6 + p.settle_time
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 10 / 420e6), rel=1e-9)


def test_advancing_backwards_fails():
    loop = EdgeLoop(LoopParameters.nominal(), band=0, divide=8, pump_code=8)
    loop.advance(1e-6)
    with pytest.raises(ModelError):
        loop.advance(0.5e-6)
    with pytest.raises(ModelError):
        loop.ref_edge(0.2e-6)
    with pytest.raises(ModelError):
        EdgeLoop(LoopParameters.nominal(), band=4, divide=8, pump_code=8)


def test_filter_matches_the_single_ended_network():
    """The four-node network, Icp into VCTP and out of VCTN, integrated numerically."""
    from scipy.integrate import solve_ivp

    p = LoopParameters.nominal()
    r, cs, cp, icp = 10e3, 30e-12, 1.5e-12, 12e-6

    # the floating capacitor passes the same current from ZP to ZN, so its
    # voltage and the two grounded sides are the states
    def network(t, v):
        vctp, vctn, vc = v
        pump = icp if t < 40e-9 else -icp
        through = (vctp - vctn - vc) / (2 * r)
        return [(pump - through) / cp, (through - pump) / cp, through / cs]

    start = [0.95, 0.85, 0.1]
    solution = solve_ivp(network, (0, 70e-9), start, method="LSODA", rtol=1e-10, atol=1e-13,
                         t_eval=[40e-9, 70e-9])
    vd_ref = solution.y[0] - solution.y[1]

    loop = EdgeLoop(p, band=0, divide=8, pump_code=5, vd=0.1)
    loop.up = 1
    loop._evolve_filter(40e-9)
    at_switch = loop.vd
    loop.up, loop.dn = 0, 1
    loop._evolve_filter(30e-9)
    assert [at_switch, loop.vd] == pytest.approx(list(vd_ref), abs=1e-6)


def test_phase_step_response_matches_the_linear_loop():
    """A 1 ns REF step against 1/(1 + G), the delay as a first-order Pade term.

    The error is read at REF edges, half a cycle after the mean of the pulse it
    follows, so the linear response is read half a cycle late.
    """
    from scipy import signal

    p = LoopParameters.nominal()
    step, settle, cycles = 1e-9, 400, 160
    band, vd, kv = p.lock_point(15)
    loop = EdgeLoop(p, band, 15, 15, vd=vd)
    refs, fbs = [], []
    for k in range(settle + cycles):
        edge = 1e-9 + k * p.t_ref + (step if k >= settle else 0.0)
        fbs += [t for t, name, level in loop.advance(edge) if name == "fb" and level]
        loop.ref_edge(edge)
        refs.append(edge)
    fbs += [t for t, name, level in loop.advance(refs[-1] + p.t_ref / 2) if name == "fb" and level]
    fbs, refs = np.array(fbs), np.array(refs[settle:])
    error = np.array([fbs[np.argmin(abs(fbs - ref))] - ref for ref in refs])

    total = p.c_series + p.c_shunt / 2
    tau_z = 2 * p.r_filter * p.c_series
    tau_p = tau_z * (p.c_shunt / 2) / total
    delay = p.t_ref / 4
    gain = p.icp(15) * kv / 15
    numerator = np.polymul([gain * tau_z, gain], [-delay, 1])
    denominator = np.polymul(np.polymul([total, 0, 0], [tau_p, 1]), [delay, 1])
    fine = np.linspace(0, (cycles + 1) * p.t_ref, 20000)
    _, response = signal.step((denominator, np.polyadd(denominator, numerator)), T=fine)
    expected = -step * np.interp(refs - refs[0] + p.t_ref / 2, fine, response)

    assert error[0] == pytest.approx(-step, rel=1e-3)
    assert np.max(np.abs(error - expected)) < 0.1 * step


# ------------------------------------------------------------------------------
# Start-up settling from a waveform
# ------------------------------------------------------------------------------
def ring_waveform(frequency, stop=1.2e-6, enable_at=5e-9, step=20e-12):
    """Sine whose instantaneous frequency follows frequency(t), and an EN step."""
    from sulmo.model.fit import settle_from

    t = np.arange(0.0, stop, step)
    phase = np.cumsum(frequency(t)) * step
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    enable = np.where(t >= enable_at, 1.8, 0.0)
    return settle_from, t, clock, enable


def test_settling_time_of_a_known_ramp():
    # 500 MHz rising linearly to 600 MHz at 300 ns: within 1 % from 282 ns
    settle_from, t, clock, enable = ring_waveform(
        lambda t: 500e6 + 100e6 * np.clip(t / 300e-9, 0, 1))
    settle, final = settle_from(t, clock, enable, 0.9)
    assert final == pytest.approx(600e6, rel=1e-3)
    assert settle == pytest.approx(282e-9 - 5e-9, abs=3e-9)


def test_settling_fails_on_a_run_too_short_or_without_enable():
    from sulmo.ngspice import SimulationError

    settle_from, t, clock, enable = ring_waveform(lambda t: 500e6 + 100e6 * t / 1.2e-6)
    with pytest.raises(SimulationError):
        settle_from(t, clock, enable, 0.9)
    settle_from, t, clock, enable = ring_waveform(lambda t: np.full_like(t, 600e6))
    with pytest.raises(SimulationError):
        settle_from(t, clock, np.zeros_like(t), 0.9)
    with pytest.raises(Exception):
        settle_from(t, clock[:-5], enable, 0.9)


# ------------------------------------------------------------------------------
# Runs that stop once their check is met
# ------------------------------------------------------------------------------
RC_STEP = "V1 in 0 pwl(0 0 1n 1.8)\nX1 in out lowpass\n"
RC_HALF = """
if v(out)[last] > 0.9
  let met = 1
end
"""


def rc_run(limit):
    from sulmo.model.fit import paused_transient, run_paused
    from sulmo.ngspice import Corner

    corner = Corner.from_env()
    control = paused_transient(5e-9, 0.2e-6, 0.1e-6, limit, "", RC_HALF, "rc")
    data = run_paused(corner, "rc", RC_STEP, control, ["v(out)"])
    return data["time"], (corner.workdir / "rc.log").read_text()


def test_paused_run_ends_at_the_check_that_is_met(signoff_env):
    # the 1 us low-pass passes half its step at 0.69 us, checked every 0.1 us
    t, text = rc_run(5e-6)
    assert 0.69e-6 < t[-1] < 0.81e-6
    assert "simulation interrupted" in text
    assert "rc check: met 1" in text


def test_paused_run_goes_on_to_the_limit_while_unmet(signoff_env):
    t, text = rc_run(0.6e-6)
    assert t[-1] == pytest.approx(0.6e-6, rel=1e-6)
    assert "rc check: met 0" in text


def chirp(frequency):
    """EN step at 5 ns and a clock on OUT0 whose phase in cycles is `frequency`."""
    return ("Ven en 0 PWL(0 0 5n 0 5.5n 1.8)\n"
            f"Bout out0 0 V = 0.9 + 0.9 * sin(6.283185307 * ({frequency}))\n")


def test_steady_run_stops_after_a_settling_clock(signoff_env):
    from sulmo.model.fit import SETTLE_STOP, settle_from, steady_run
    from sulmo.ngspice import Corner

    # 600 MHz less 5 % decaying with 50 ns: within 1 % from 80.5 ns, EN at 5.25 ns
    corner = Corner.from_env()
    circuit = chirp("600e6 * time - 600e6 * 0.05 * 50e-9 * (1 - exp(-time / 50e-9))")
    data = steady_run(corner, "chirp", circuit, 28e-12, 0.9)
    t = data["time"]
    assert t[-1] < SETTLE_STOP / 2
    settle, final = settle_from(t, data["v(out0)"], data["v(en)"], 0.9)
    assert final == pytest.approx(600e6, rel=1e-3)
    assert settle == pytest.approx(80.5e-9 - 5.25e-9, abs=3e-9)


@pytest.mark.parametrize("final_mhz", [323.0, 499.0, 701.0, float("nan")])
def test_start_outside_the_intended_state_fails(final_mhz):
    from sulmo.model.fit import judge_start
    from sulmo.ngspice import SimulationError

    with pytest.raises(SimulationError, match="outside 500 to 700 MHz"):
        judge_start(final_mhz * 1e6)


@pytest.mark.parametrize("final_mhz", [501.0, 626.0])
def test_start_in_the_intended_state_passes(final_mhz):
    from sulmo.model.fit import judge_start

    judge_start(final_mhz * 1e6)


def test_steady_run_fails_on_a_clock_that_keeps_moving(signoff_env):
    from sulmo.model.fit import steady_run
    from sulmo.ngspice import Corner, SimulationError

    # 500 MHz rising by 100 MHz a microsecond
    corner = Corner.from_env()
    with pytest.raises(SimulationError, match="not steady"):
        steady_run(corner, "ramp", chirp("500e6 * time + 50e12 * time * time"), 28e-12, 0.9)


# ------------------------------------------------------------------------------
# Band fit schedule
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("names, least_window", [
    (("CURVE_POINTS", "FIT_SCHEDULE"), 11.9e-9),
    # one and a half periods of the slowest band at the crossings, about 209 MHz
    (("GAIN_POINTS", "GAIN_SCHEDULE"), 1.5 / 209e6)])
def test_fit_schedule_holds_band_and_vd_over_each_window(names, least_window):
    from sulmo import osc
    from sulmo.model import fit

    class Supply:
        vdd = 1.8

    points, schedule = (getattr(fit, name) for name in names)
    circuit = osc.circuit(Supply, [0, 1, 2, 3], True, True, points, schedule)
    slots = 4 * len(points)
    assert schedule.stop_ns(np.tile(points, 4)) == pytest.approx(
        schedule.start_ns + (slots - 1) * schedule.step_ns)
    for slot in range(slots):
        band, index = divmod(slot, len(points))
        start, stop = schedule.window(slot)
        assert stop - start > least_window
        for time in (start, stop):
            assert pwl_level(circuit, "Vb0", time) == pytest.approx(1.8 * (band & 1))
            assert pwl_level(circuit, "Vb1", time) == pytest.approx(1.8 * (band >> 1))
            assert pwl_level(circuit, "Vctp", time) - pwl_level(circuit, "Vctn", time) \
                == pytest.approx(points[index])

    # the oscillator bench keeps its own schedule
    assert osc.window(1) == osc.SCHEDULE.window(1) == pytest.approx((87e-9, 103.5e-9))


@pytest.mark.parametrize("phase", np.linspace(0.0, 1.0, 12, endpoint=False))
def test_gain_window_reads_the_slowest_band_at_any_phase(phase):
    from sulmo import osc
    from sulmo.model.fit import GAIN_SCHEDULE

    start, stop = GAIN_SCHEDULE.window(1)
    t = np.arange(start, stop, 1e-12)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * (209e6 * (t - start) + phase))
    assert osc.window_frequency(t, wave, 0.9, start, stop) == pytest.approx(209.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Loop gain over the lock points
# ------------------------------------------------------------------------------
def slowed(factor):
    """Nominal loop whose bands all run `factor` times as fast, Kv scaled alike."""
    p = LoopParameters.nominal()
    p.bands = [Band(band.vd, factor * band.freq) for band in p.bands]
    return p


def test_loop_points_take_the_kept_band_and_pump_code_n():
    from sulmo.model.__main__ import loop_points

    p = LoopParameters.nominal()
    points, missing = loop_points(p)
    assert missing == []
    assert [(n, band, code) for n, band, code, _, _ in points] == \
        [(8, 0, 8), (9, 0, 9), (10, 1, 10), (11, 1, 11), (12, 2, 12), (13, 2, 13),
         (14, 3, 14), (15, 3, 15)]
    for n, band, _, vd, kv in points:
        assert p.bands[band].frequency(vd) == pytest.approx(n * 40e6)
        assert kv == pytest.approx(125e6)


def test_loop_points_name_the_lock_points_beyond_every_band():
    from sulmo.model.__main__ import loop_points

    # band 3 then spans 414 to 514 MHz, short of N = 13 to 15
    points, missing = loop_points(slowed(0.8))
    assert missing == [(13, 3), (14, 3), (15, 3)]
    assert [n for n, *_ in points] == list(range(8, 13))
    assert all(kv == pytest.approx(100e6) for *_, kv in points)


def test_loop_figures_are_the_extremes_over_the_lock_points(capsys):
    from sulmo.model.__main__ import loop_points, print_loop_figures

    p = slowed(0.8)
    points, missing = loop_points(p)
    print_loop_figures(p, points, missing)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    widths = [linear.bandwidth(p, kv, n, code) for n, _, code, _, kv in points]
    margins = [linear.phase_margin(p, kv, n, code) for n, _, code, _, kv in points]
    assert float(printed["bw_min_mhz"]) == pytest.approx(min(widths) / 1e6, abs=1e-4)
    assert float(printed["bw_max_mhz"]) == pytest.approx(max(widths) / 1e6, abs=1e-4)
    assert float(printed["pm_min_deg"]) == pytest.approx(min(margins), abs=0.01)
    assert printed["lock_points_missing"] == "3"
    assert float(printed["kv_min_mhz_per_v"]) == pytest.approx(100.0)


def test_loop_figures_fail_where_no_band_reaches_a_lock_point():
    from sulmo.model.__main__ import loop_points, print_loop_figures
    from sulmo.ngspice import SimulationError

    p = slowed(0.4)
    points, missing = loop_points(p)
    assert points == [] and len(missing) == 8
    with pytest.raises(SimulationError, match="no band reaches any lock point"):
        print_loop_figures(p, points, missing)
