# ==============================================================================
# test_benches.py              Figure arithmetic of the osc and loop benches
# ==============================================================================
import numpy as np
import pytest

from sulmo import loop, osc
from sulmo.ngspice import SimulationError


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
