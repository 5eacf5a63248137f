# ==============================================================================
# test_startup.py              Settling time and divider count arithmetic
# ==============================================================================
import numpy as np
import pytest

from sulmo import divider, startup
from sulmo.measure import MeasureError
from sulmo.ngspice import SimulationError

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


def ring_wave(v):
    """Differential ring from a sampled clock, swinging -0.9 to 0.9 V about zero."""
    return v - VDD / 2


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
    (settle_first, final_first, _), (settle_again, final_again, _) = startup.restart_with_ph0(
        t, ring_wave(v), v, restart_wave(t, 100e-9, 1.0e-6, 1.3e-6), LEVEL)
    assert final_first == pytest.approx(first_mhz * 1e6, rel=1e-3)
    assert final_again == pytest.approx(again_mhz * 1e6, rel=1e-3)
    assert settle_first == pytest.approx(201e-9 + (startup.AVERAGE - 1) / (first_mhz * 1e6), abs=0.2e-9)
    assert settle_again == pytest.approx(401e-9 + (startup.AVERAGE - 1) / (again_mhz * 1e6), abs=0.2e-9)


def test_restart_fails_without_a_second_start():
    t, v = clock(ring_edges(100e-9, 450.0, 600.0, 400e-9, 1.2e-6), 1.2e-6)
    with pytest.raises(MeasureError, match="EN rises 1 and falls 0 times"):
        startup.restart_with_ph0(t, ring_wave(v), v, enable_wave(t, 100e-9), LEVEL)
    with pytest.raises(MeasureError, match="EN rises 1 and falls 1 times"):
        startup.restart_with_ph0(t, ring_wave(v), v, restart_wave(t, 100e-9, 1.0e-6, 5e-6), LEVEL)


# ------------------------------------------------------------------------------
# Ring against PH0
# ------------------------------------------------------------------------------
def buffered(edges, stop, divide=1):
    """PH0 that toggles on every `divide`-th ring edge, as a buffer that drops edges."""
    return clock(edges[::divide], stop)[1]


def test_ring_and_ph0_give_both_final_frequencies():
    edges = ring_edges(100e-9, 450.0, 600.0, 400e-9, 1.2e-6)
    t, v = clock(edges, 1.2e-6)
    settle, final, ph0 = startup.ring_and_ph0("first start", t, ring_wave(v),
                                              buffered(edges, 1.2e-6),
                                              enable_wave(t, 100e-9), LEVEL)
    assert final == pytest.approx(600e6, rel=1e-3)
    assert ph0 == pytest.approx(600e6, rel=1e-3)
    assert settle == pytest.approx(301e-9 + (startup.AVERAGE - 1) / 600e6, abs=0.1e-9)


@pytest.mark.parametrize("divide", [2, 3])
def test_ph0_at_a_fraction_of_the_ring_fails(divide):
    edges = ring_edges(100e-9, 450.0, 1050.0, 400e-9, 1.2e-6)
    t, v = clock(edges, 1.2e-6)
    with pytest.raises(MeasureError) as error:
        startup.ring_and_ph0("first start", t, ring_wave(v), buffered(edges, 1.2e-6, divide),
                             enable_wave(t, 100e-9), LEVEL)
    message = str(error.value)
    assert "first start" in message
    assert f"PH0 runs at {1050 / divide:.1f} MHz" in message
    assert "ring at 1050.0 MHz" in message


@pytest.mark.parametrize("ph0_mhz, passes", [(596.0, True), (604.0, True),
                                              (592.0, False), (608.0, False)])
def test_ph0_within_one_percent_of_the_ring(ph0_mhz, passes):
    edges = ring_edges(100e-9, 450.0, 600.0, 400e-9, 1.2e-6)
    t, v = clock(edges, 1.2e-6)
    ph0 = clock(ring_edges(100e-9, 450.0, ph0_mhz, 400e-9, 1.2e-6), 1.2e-6)[1]
    arguments = ("re-enable", t, ring_wave(v), ph0, enable_wave(t, 100e-9), LEVEL)
    if passes:
        assert startup.ring_and_ph0(*arguments)[2] == pytest.approx(ph0_mhz * 1e6, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="re-enable: PH0 runs at"):
            startup.ring_and_ph0(*arguments)


def test_ring_and_ph0_fail_on_a_stopped_or_garbled_ph0():
    edges = ring_edges(100e-9, 450.0, 600.0, 400e-9, 1.2e-6)
    t, v = clock(edges, 1.2e-6)
    arguments = (t, ring_wave(v))
    with pytest.raises(MeasureError, match="first start: PH0 gives 0 rising edges"):
        startup.ring_and_ph0("first start", *arguments, np.full_like(t, VDD),
                             enable_wave(t, 100e-9), LEVEL)
    with pytest.raises(MeasureError, match="NaN"):
        startup.ring_and_ph0("first start", *arguments, np.full_like(t, np.nan),
                             enable_wave(t, 100e-9), LEVEL)
    with pytest.raises(MeasureError, match="shape"):
        startup.ring_and_ph0("first start", *arguments, buffered(edges, 1.2e-6)[:-5],
                             enable_wave(t, 100e-9), LEVEL)

    # PH0 that stops 100 ns before the end, and PH0 that drops one edge, which
    # moves its mean frequency over the window by less than 1 %
    ph0 = buffered(edges, 1.2e-6)
    ph0[t > 1.1e-6] = 0.0
    with pytest.raises(MeasureError, match="PH0 runs at 600.0 MHz .* a gap of 100"):
        startup.ring_and_ph0("first start", *arguments, ph0, enable_wave(t, 100e-9), LEVEL)
    dropped = np.delete(edges, np.searchsorted(edges, 1.1e-6))
    with pytest.raises(MeasureError, match="a gap of 3.33 ns"):
        startup.ring_and_ph0("first start", *arguments, clock(dropped, 1.2e-6)[1],
                             enable_wave(t, 100e-9), LEVEL)


def two_starts(ph0_divide):
    """Ring and PH0 of a start and a re-enable; PH0 divides each start's edges as given."""
    first = ring_edges(100e-9, 450.0, 600.0, 300e-9, 1.0e-6)
    again = ring_edges(1.3e-6, 700.0, 590.0, 1.7e-6, 2.4e-6)
    t, v = clock(np.concatenate([first, again]), 2.4e-6)
    ph0 = clock(np.concatenate([first[::ph0_divide[0]], again[::ph0_divide[1]]]), 2.4e-6)[1]
    return t, ring_wave(v), ph0, restart_wave(t, 100e-9, 1.0e-6, 1.3e-6)


def test_restart_with_ph0_reports_each_start():
    t, ring, ph0, enable = two_starts((1, 1))
    (settle_first, final_first, ph0_first), (settle_again, final_again, ph0_again) = \
        startup.restart_with_ph0(t, ring, ph0, enable, LEVEL)
    assert (final_first, ph0_first) == pytest.approx((600e6, 600e6), rel=1e-3)
    assert (final_again, ph0_again) == pytest.approx((590e6, 590e6), rel=1e-3)
    assert settle_again == pytest.approx(401e-9 + (startup.AVERAGE - 1) / 590e6, abs=0.2e-9)


@pytest.mark.parametrize("divide, name, ph0_mhz", [((3, 1), "first start", 200.0),
                                                   ((1, 3), "re-enable", 196.7)])
def test_restart_with_ph0_names_the_start_that_drops_edges(divide, name, ph0_mhz):
    t, ring, ph0, enable = two_starts(divide)
    with pytest.raises(MeasureError) as error:
        startup.restart_with_ph0(t, ring, ph0, enable, LEVEL)
    assert str(error.value).startswith(f"{name}: PH0 runs at {ph0_mhz:.1f} MHz")
    assert "apart" in str(error.value) and ";" not in str(error.value)


def test_restart_with_ph0_names_a_start_without_a_ring():
    t, ring, ph0, enable = two_starts((1, 1))
    ring[t > 1.2e-6] = -0.4
    with pytest.raises(MeasureError, match="^re-enable: the ring gives 0 rising edges after EN$"):
        startup.restart_with_ph0(t, ring, ph0, enable, LEVEL)


def test_restart_with_ph0_reports_both_starts_when_both_fail():
    t, ring, ph0, enable = two_starts((2, 3))
    with pytest.raises(MeasureError) as error:
        startup.restart_with_ph0(t, ring, ph0, enable, LEVEL)
    first, again = str(error.value).split("; ")
    assert first.startswith("first start: PH0 runs at 300.0 MHz and the ring at 600.0 MHz")
    assert again.startswith("re-enable: PH0 runs at 196.7 MHz and the ring at 590.0 MHz")


def write_record(path, columns, names):
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run_main(monkeypatch, capsys, folder, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["startup", *argv])
    startup.main()
    printed = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed}


def test_main_prints_both_starts_from_the_record(tmp_path, monkeypatch, capsys):
    t, ring, ph0, enable = two_starts((1, 1))
    write_record(tmp_path / "startup.dat", (t, ring, enable, ph0), ("time", "ring", "v(en)", "v(ph0)"))
    figures = run_main(monkeypatch, capsys, tmp_path)
    assert figures["final_mhz"] == pytest.approx(590.0, rel=1e-3)
    assert figures["restart_error_pct"] == pytest.approx(100 * (590 / 600 - 1), abs=0.02)
    assert figures["first_ph0_mhz"] == pytest.approx(600.0, rel=1e-3)
    assert figures["again_ph0_mhz"] == pytest.approx(590.0, rel=1e-3)


def test_main_fails_on_a_record_without_ph0_or_garbled(tmp_path, monkeypatch, capsys):
    t, ring, ph0, enable = two_starts((1, 1))
    write_record(tmp_path / "startup.dat", (t, ring, enable), ("time", "ring", "v(en)"))
    with pytest.raises(SimulationError, match="expected 3 vectors"):
        run_main(monkeypatch, capsys, tmp_path)
    (tmp_path / "startup.dat").write_text("time ring v(en) v(ph0)\n0 0.1 garbled 0\n")
    with pytest.raises(SimulationError, match="garbled"):
        run_main(monkeypatch, capsys, tmp_path)
    (tmp_path / "startup.dat").unlink()
    with pytest.raises(SimulationError, match="not written"):
        run_main(monkeypatch, capsys, tmp_path)


def test_main_ramp_fails_where_ph0_drops_edges(tmp_path, monkeypatch, capsys):
    edges = ring_edges(100e-9, 450.0, 1050.0, 400e-9, 1.2e-6)
    t, v = clock(edges, 1.2e-6)
    write_record(tmp_path / "startup.dat",
                 (t, ring_wave(v), enable_wave(t, 100e-9), buffered(edges, 1.2e-6, 3)),
                 ("time", "ring", "v(en)", "v(ph0)"))
    with pytest.raises(MeasureError, match="supply ramp: PH0 runs at 350.0 MHz"):
        run_main(monkeypatch, capsys, tmp_path, ["--ramp"])
    write_record(tmp_path / "startup.dat",
                 (t, ring_wave(v), enable_wave(t, 100e-9), buffered(edges, 1.2e-6)),
                 ("time", "ring", "v(en)", "v(ph0)"))
    figures = run_main(monkeypatch, capsys, tmp_path, ["--ramp"])
    assert figures["final_mhz"] == pytest.approx(1050.0, rel=1e-3)
    assert figures["ph0_mhz"] == pytest.approx(1050.0, rel=1e-3)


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
