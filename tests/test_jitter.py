# ==============================================================================
# test_jitter.py               Jitter integration and ISF arithmetic
# ==============================================================================
import math
import types

import numpy as np
import pytest

from sulmo import jitter, measure
from sulmo.measure import MeasureError

PERIOD = 2e-9


# ------------------------------------------------------------------------------
# Integration of phase noise
# ------------------------------------------------------------------------------
def test_flat_phase_noise_at_320_mhz():
    sigma = measure.integrate_jitter([1e3, 1e8], [-110.0, -110.0], 10e3, 20e6, 320e6)
    expected = math.sqrt(2 * 1e-11 * (20e6 - 10e3)) / (2 * math.pi * 320e6)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_double_density_gives_root_two():
    level = 10 * math.log10(2)
    single = measure.integrate_jitter([1e3, 1e8], [-100.0, -100.0], 10e3, 20e6, 600e6)
    double = measure.integrate_jitter([1e3, 1e8], [-100.0 + level] * 2, 10e3, 20e6, 600e6)
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_closed_loop_sum_gives_its_sources():
    offsets = jitter.OFFSETS
    first = np.full(offsets.size, 1e-11)
    second = 1e-10 * (1e6 / offsets) ** 2
    total = jitter.rms_jitter(first + second, 600e6)
    assert total ** 2 == pytest.approx(jitter.rms_jitter(first, 600e6) ** 2
                                       + jitter.rms_jitter(second, 600e6) ** 2, rel=1e-6)


# ------------------------------------------------------------------------------
# Phase steps of charge kicks
# ------------------------------------------------------------------------------
def kicked_edges(kicks, delays, count=120):
    edges = 1e-9 + PERIOD * np.arange(count)
    for kick, delay in zip(kicks, delays):
        edges[edges > kick] += delay
    return edges


def test_kick_steps_and_phases():
    kicks = np.array([20.5, 40.25, 60.75]) * PERIOD
    delays = [3e-12, -5e-12, 1e-12]
    phases, steps = measure.kick_phase_steps(kicked_edges(kicks, delays), kicks, 3)
    assert steps == pytest.approx([-2 * np.pi * d / PERIOD for d in delays], abs=1e-9)
    # phase from the rising edge before each kick, which earlier kicks have moved
    before = 1e-9 + np.cumsum([0.0] + delays[:-1])
    expected = 2 * np.pi * (((kicks - before) / PERIOD) % 1.0)
    assert phases == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(2 * np.pi * np.array([0.0, 0.75, 0.25]), abs=0.02)


def test_later_edges_are_a_negative_step():
    kicks = np.array([30.3]) * PERIOD
    _, late = measure.kick_phase_steps(kicked_edges(kicks, [4e-12]), kicks)
    _, early = measure.kick_phase_steps(kicked_edges(kicks, [-4e-12]), kicks)
    assert late[0] < 0 < early[0]
    assert late[0] == pytest.approx(-early[0], rel=1e-6)


@pytest.mark.parametrize("kicks, delays, message", [
    ([20.5, 21.5], [1e-12, 1e-12], "settled edges"),
    ([40.5, 20.5], [1e-12, 1e-12], "increase"),
    ([20.5], [0.8e-9], "small kick"),
    ([119.5], [1e-12], "settled edges"),
])
def test_bad_kicks_raise(kicks, delays, message):
    kicks = np.array(kicks) * PERIOD
    with pytest.raises(MeasureError, match=message):
        measure.kick_phase_steps(kicked_edges(kicks, delays), kicks, 3)


def test_garbled_edges_raise():
    edges = kicked_edges([], [])
    edges[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.kick_phase_steps(edges, [20.5 * PERIOD])
    with pytest.raises(MeasureError, match="not numeric"):
        measure.kick_phase_steps(["edge"] * 10, [20.5 * PERIOD])


# ------------------------------------------------------------------------------
# Kick plan and control schedule
# ------------------------------------------------------------------------------
def test_every_stretch_holds_two_settled_edges():
    plan = jitter.kick_plan()
    times = jitter.kick_times(plan, 50e-9, PERIOD)
    gaps = np.diff(times) - jitter.SETTLE_CYCLES * PERIOD
    assert np.all(gaps > 2 * PERIOD)
    assert sum(node is None for node, _ in plan) >= 3
    for node in ("o0p", "o0n"):
        phases = [phase for n, phase in plan if n == node]
        assert len(set(phases)) == jitter.KICKS


def test_control_slot_follows_a_longer_slot():
    plan = jitter.kick_plan()
    times = jitter.kick_times(plan, 0.0, PERIOD)
    for index in range(1, len(plan)):
        if plan[index][0] is None:
            settled = times[index] - times[index - 1] - jitter.SETTLE_CYCLES * PERIOD
            assert settled > (2 + jitter.CONTROL_SETTLE) * PERIOD


def test_periodic_spline_passes_its_samples():
    phase = 2 * np.pi * (np.arange(10) + 0.3) / 10
    values = np.sin(phase) + 0.5 * np.cos(2 * phase)
    assert jitter.periodic_spline(phase, values, phase) == pytest.approx(values, abs=1e-12)
    grid = 2 * np.pi * np.arange(12) / 12
    expected = np.sin(grid) + 0.5 * np.cos(2 * grid)
    assert jitter.periodic_spline(phase, values, grid) == pytest.approx(expected, abs=0.02)


def test_ring_circuit_steps_the_control():
    corner = types.SimpleNamespace(vdd=1.8)
    circuit = jitter.ring_circuit(corner, 3, 0.1, [(100e-9, 0.14)])
    sources = [line for line in circuit.splitlines() if line.startswith(("Vctp ", "Vctn "))]
    assert len(sources) == 2
    assert sources[0].startswith("Vctp vctp 0 PWL(")
    assert "0.9500" in sources[0] and "9.950000e-08 0.9500 1.000000e-07 0.9700" in sources[0]
    assert "1.000000e-07 0.8300" in sources[1]


# ------------------------------------------------------------------------------
# ISF moments
# ------------------------------------------------------------------------------
def test_sinusoidal_isf():
    phase = 2 * np.pi * np.arange(24) / 24
    rms, dc = measure.isf_moments(phase, np.sin(phase))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-12)


def test_isf_with_offset_in_any_order():
    phase = 2 * np.pi * np.arange(36) / 36
    gamma = 0.4 + 0.8 * np.cos(phase)
    order = np.random.default_rng(1).permutation(36)
    rms, dc = measure.isf_moments(phase[order], gamma[order])
    assert dc == pytest.approx(0.4, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(0.16 + 0.32), rel=1e-9)


@pytest.mark.parametrize("phase, gamma, message", [
    ([0.0, 1.0, 2.0], [0.1, 0.2, 0.3], "at least 4"),
    ([0.0, 1.0, 2.0, 7.0], [0.1, 0.2, 0.3, 0.4], r"\[0, 2 pi\)"),
    ([0.0, 1.0, 1.0, 2.0], [0.1, 0.2, 0.3, 0.4], "twice"),
    ([0.0, 1.0, 2.0, 3.0, 4.0], [0.1, 0.2, 0.3, 0.4], "length"),
    ([0.0, 1.0, 2.0, 3.0], [0.1, float("nan"), 0.3, 0.4], "NaN"),
])
def test_garbled_isf_raises(phase, gamma, message):
    with pytest.raises(MeasureError, match=message):
        measure.isf_moments(phase, gamma)


# ------------------------------------------------------------------------------
# Phase noise from the ISF
# ------------------------------------------------------------------------------
OMEGA = 2 * np.pi * 1e6
PHASE = 2 * np.pi * np.arange(24) / 24


def test_flat_isf_white_noise():
    level = measure.isf_phase_noise([1e6], np.full(24, 1e13), np.full(24, 1e-11))
    assert level[0] == pytest.approx(1e26 * 1e-22 / (2 * OMEGA ** 2), rel=1e-9)


def test_sinusoidal_isf_white_and_flicker():
    g = 1e13 * np.cos(PHASE)
    flicker = np.full((24, 1), 1e-10)
    level = measure.isf_phase_noise([1e6], g, np.full(24, 1e-11), flicker)
    # Gamma_rms^2 = 1/2 and Gamma_dc = 0, so flicker adds nothing
    assert level[0] == pytest.approx(0.5 * 1e26 * 1e-22 / (2 * OMEGA ** 2), rel=1e-9)


def test_isf_dc_upconverts_flicker():
    g = 1e13 * (0.5 + np.cos(PHASE))
    flicker = np.full((24, 2), 1e-10)
    level = measure.isf_phase_noise([1e6, 2e6], g, np.zeros(24), flicker)
    expected = (0.5e13 * 1e-10) ** 2 / (2 * (2 * np.pi * np.array([1e6, 2e6])) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)


def test_two_nodes_add_coherently():
    g = np.stack((np.full(24, 1e13), np.full(24, -1e13)))
    current = np.stack((np.full(24, 1e-11), np.full(24, -1e-11)))
    both = measure.isf_phase_noise([1e6], g, current)
    one = measure.isf_phase_noise([1e6], g[0], current[0])
    assert both[0] == pytest.approx(4 * one[0], rel=1e-9)
    assert measure.isf_phase_noise([1e6], g, np.abs(current))[0] == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("offset, white, flicker, message", [
    ([-1e6], np.ones(24), None, "positive"),
    ([1e6], np.ones(23), None, "differ in shape"),
    ([1e6], np.full(24, np.nan), None, "NaN"),
    ([1e6], np.ones(24), np.ones((24, 3)), "offsets"),
    ([1e6], np.ones(24), np.full((24, 1), np.inf), "NaN or infinite"),
    ([1e6], ["loud"] * 24, None, "not numeric"),
])
def test_garbled_noise_raises(offset, white, flicker, message):
    with pytest.raises(MeasureError, match=message):
        measure.isf_phase_noise(offset, np.ones(24), white, flicker)


# ------------------------------------------------------------------------------
# Correlation of one device's current into O0P and O0N
# ------------------------------------------------------------------------------
def test_signed_pair_follows_correlation():
    p, n = np.array([4.0]), np.array([1.0])
    same = jitter.signed_pair(p, n, (2.0 - 1.0) ** 2 * np.ones(1))
    opposite = jitter.signed_pair(p, n, (2.0 + 1.0) ** 2 * np.ones(1))
    assert same[:, 0] == pytest.approx([2.0, 1.0])
    assert opposite[:, 0] == pytest.approx([2.0, -1.0])


# ------------------------------------------------------------------------------
# Closing the loop
# ------------------------------------------------------------------------------
def quiet_sources(level=1e-40):
    freq = np.array([1e3, 1e9])
    return (freq, np.full(2, level), np.full(2, level)), (freq, np.full(2, level)), \
        (freq, np.full(2, level))


def test_reference_is_multiplied_by_n_in_band():
    pump, detection, lf = quiet_sources()
    ring = np.full(jitter.OFFSETS.size, 1e-20)
    sources = jitter.close_loop(15, 150e6, 36e-6, ring, pump, detection, lf)
    in_band = 10 * np.log10(sources["reference"][0])
    assert in_band == pytest.approx(jitter.REFERENCE_DBC + 20 * math.log10(15), abs=0.05)


def test_ring_passes_above_the_loop():
    pump, detection, lf = quiet_sources()
    ring = np.full(jitter.OFFSETS.size, 1e-12)
    sources = jitter.close_loop(8, 110e6, 19.2e-6, ring, pump, detection, lf)
    assert sources["ring"][-1] == pytest.approx(1e-12, rel=0.1)
    assert sources["ring"][0] < 1e-16


def test_pump_in_band_gives_two_pi_n_over_icp():
    freq = np.array([1e3, 1e9])
    pump = (freq, np.full(2, 1e-22), np.full(2, 1e-22))
    _, detection, lf = quiet_sources()
    sources = jitter.close_loop(15, 150e6, 36e-6, np.zeros(jitter.OFFSETS.size), pump,
                                detection, lf)
    expected = 1e-22 * (2 * np.pi * 15 / 36e-6) ** 2 / 2
    assert sources["pump"][0] == pytest.approx(expected, rel=0.01)


def test_frequency_noise_above_the_loop():
    freq = np.array([1e3, 1e9])
    pump, _, lf = quiet_sources()
    sources = jitter.close_loop(15, 150e6, 36e-6, np.zeros(jitter.OFFSETS.size), pump,
                                (freq, np.full(2, 1e4)), lf)
    expected = 1e4 / jitter.OFFSETS[-1] ** 2 / 2
    assert sources["detection"][-1] == pytest.approx(expected, rel=0.1)


def test_jitter_needs_its_environment(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(jitter.SimulationError, match="environment"):
        jitter.main([])


# ------------------------------------------------------------------------------
# Noise tables by device
# ------------------------------------------------------------------------------
def write_noise_table(path, id_noise):
    names = ["frequency", "onoise.m.xring.xa.m.1overf", "onoise.m.xring.xa.m.id",
             "onoise.m.xring.xa.m", "onoise_r.xlf.xr.rbody_1overf", "onoise_r.xlf.xr.rbody_thermal",
             "onoise_r.xlf.xr.rbody"]
    rows = [[1e3, 3.0, id_noise, 5.0, 1.0, 2.0, 5 ** 0.5], [1e6, 0.3, id_noise, 1.0, 0.1, 2.0, 2.0]]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows))


def test_device_table_sums_generators(tmp_path):
    path = tmp_path / "noise.dat"
    write_noise_table(path, 4.0)
    freq, devices = jitter.device_table(path)
    assert freq == pytest.approx([1e3, 1e6])
    assert devices["onoise.m.xring.xa.m"][0] == pytest.approx([25.0, 16.09])
    assert devices["onoise.m.xring.xa.m"][1] == pytest.approx([9.0, 0.09])
    assert devices["onoise_r.xlf.xr.rbody"][0] == pytest.approx([5.0, 4.01])
    _, ring = jitter.device_table(path, jitter.RING_PREFIX)
    assert list(ring) == ["xa.m"]


def test_device_table_leaves_out_a_nan_generator(tmp_path):
    path = tmp_path / "noise.dat"
    write_noise_table(path, float("nan"))
    _, devices = jitter.device_table(path)
    assert devices["onoise.m.xring.xa.m"][0] == pytest.approx([9.0, 0.09])


def test_device_table_garbled_raises(tmp_path):
    path = tmp_path / "noise.dat"
    with pytest.raises(jitter.SimulationError, match="not written"):
        jitter.device_table(path)
    path.write_text("frequency onoise.m.xring.xa.m.1overf\n1e3 nan\n1e6 nan\n")
    with pytest.raises(jitter.SimulationError, match="no finite"):
        jitter.device_table(path)
    path.write_text("frequency onoise.m.xring.xa.m.1overf\n1e3 1.0 2.0\n1e6 1.0\n")
    with pytest.raises(jitter.SimulationError, match="garbled"):
        jitter.device_table(path)
