# ==============================================================================
# test_blocks.py               Post scripts of the phases and divider benches
# ==============================================================================
import numpy as np
import pytest

from sulmo import divider, measure, phases

VDD = 1.8


def clock(t, freq, delay=0.0, duty=0.5):
    """Rail-to-rail clock with 20 ps edges, rising at delay + k / freq."""
    phase = ((t - delay) * freq) % 1.0
    edge = 20e-12 * freq
    v = np.where(phase < duty, VDD, 0.0)
    v = np.where(phase < edge, VDD * phase / edge, v)
    v = np.where((phase >= duty) & (phase < duty + edge), VDD * (1 - (phase - duty) / edge), v)
    return np.where(t < delay, 0.0, v)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def divided(t, freq, ratio, start, skip_at=None):
    """FB high for the first of every `ratio` clock cycles from `start`, one count short at skip_at."""
    edges = start + np.arange(int((t[-1] - start) * freq) + 1) / freq
    rises = list(edges[::ratio])
    if skip_at is not None:
        rises = [r for r in rises if r < skip_at] + [r - 1 / freq for r in rises if r >= skip_at]
    fb = np.zeros_like(t)
    for rise in rises:
        fb[(t >= rise) & (t < rise + 3 / freq)] = VDD
    return fb


def test_divider_counts_every_period_after_the_start():
    freq = 670e6
    t = np.arange(0, 160e-9, 5e-12)
    ph0 = clock(t, freq, delay=2e-9)
    fb = divided(t, freq, 8, 2e-9)
    errors, judged, ring_mhz = divider.judge(8, t, ph0, fb, VDD / 2)
    assert errors == 0
    assert judged >= divider.PERIODS_REQUIRED
    assert ring_mhz == pytest.approx(670, rel=1e-3)


def test_divider_flags_a_short_period_after_the_start_only():
    freq = 670e6
    t = np.arange(0, 160e-9, 5e-12)
    ph0 = clock(t, freq, delay=2e-9)
    late = divided(t, freq, 8, 2e-9, skip_at=60e-9)
    assert divider.judge(8, t, ph0, late, VDD / 2)[0] == 1
    early = divided(t, freq, 8, 2e-9, skip_at=divider.SETTLE_NS * 1e-9 - 2e-9)
    assert divider.judge(8, t, ph0, early, VDD / 2)[0] == 0


def test_divider_counts_missing_periods_as_errors():
    freq = 670e6
    t = np.arange(0, 90e-9, 5e-12)
    ph0 = clock(t, freq, delay=2e-9)
    fb = divided(t, freq, 8, 2e-9)
    errors, judged, _ = divider.judge(8, t, ph0, fb, VDD / 2)
    assert judged < divider.PERIODS_REQUIRED
    assert errors >= divider.PERIODS_REQUIRED - judged


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------
def write_band(path, freq, cycles, late_deg=0.0):
    """Both copies of PH0..PH7 in wrdata's layout; PH3 of the first copy late_deg late."""
    t = np.arange(0, (cycles + 0.5) / freq, 2e-12)
    columns = [t]
    names = ["time"]
    for prefix in phases.COPIES.values():
        for phase in range(8):
            shift = phase * 45.0 + (late_deg if prefix == "pa" and phase == 3 else 0.0)
            columns.append(clock(t, freq, delay=0.3e-9 + shift / 360.0 / freq))
            names.append(f"v({prefix}{phase})")
    table = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row)
                                                     for row in table) + "\n")


def test_phases_reads_the_spacing_after_the_settling_cycles(tmp_path):
    needed = phases.SETTLE_CYCLES + phases.CYCLES + 2
    path = tmp_path / "phases_band3.dat"
    write_band(path, 590e6, needed, late_deg=1.5)
    result = phases.band_figures(path, VDD)
    assert result["all"] == pytest.approx(1.5, abs=0.02)
    assert result["ph0"] == pytest.approx(0.0, abs=0.02)
    assert result["f_all_mhz"] == pytest.approx(590, rel=1e-3)


def test_phases_needs_the_judged_cycles(tmp_path):
    path = tmp_path / "phases_band0.dat"
    write_band(path, 345e6, phases.SETTLE_CYCLES + phases.CYCLES - 1)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        phases.band_figures(path, VDD)


def test_phases_ends_on_the_last_judged_ph0_edge(tmp_path):
    # the deck stops just past that edge, and later cycles are never judged
    path = tmp_path / "phases_band3.dat"
    write_band(path, 590e6, phases.SETTLE_CYCLES + phases.CYCLES)
    result = phases.band_figures(path, VDD)
    assert result["all"] == pytest.approx(0.0, abs=0.02)

    names = path.read_text().splitlines()[0].split()
    table = np.loadtxt(path, skiprows=1)
    late = table[:, 0] > (phases.SETTLE_CYCLES + phases.CYCLES) / 590e6
    table[late, names.index("v(pa3)")] = 0.0
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row)
                                                     for row in table) + "\n")
    assert phases.band_figures(path, VDD)["all"] == pytest.approx(0.0, abs=0.02)
