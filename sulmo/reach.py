# ==============================================================================
# reach.py                     Phase buffer reach against the ring's top
# ==============================================================================
"""Fastest ring point in band 3 and the highest frequency one phase buffer follows."""

import sys

import numpy as np

from sulmo import measure, osc
from sulmo.loop import standard_cells
from sulmo.ngspice import SHUNT_NUDGES, Corner, SimulationError, read_wrdata, run_deck, write_deck

# ------------------------------------------------------------------------------
# Ring top
# ------------------------------------------------------------------------------
# Band 3 at the top of the osc bench's sweep and at the pump's output limit,
# on the osc bench's circuit with detection on.
TOP_POINTS = np.array([0.5, 0.55])
TOP_BAND = 3

# 10 ps is 50 steps a cycle at 2 GHz, above the fastest ring met (1.37 GHz at
# a skewed process).
RING_TOP_HZ = 2e9
RING_NODES = ("v(o0p)", "v(o0n)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(o3p)", "v(o3n)")
RING_PROBES = osc.DECK_PHASES + RING_NODES

# ------------------------------------------------------------------------------
# Buffer sweep
# ------------------------------------------------------------------------------
# One sulmo_d2s with PH0's load, its inputs driven by a sine of the ring's own
# swing and common mode. The frequency rises on a coarse grid until the output
# misses, then the last gap is halved down to REACH_RESOLUTION.
SWEEP_START_HZ = 400e6
SWEEP_RATIO = 1.1
SWEEP_STOP_HZ = 10e9
REACH_RESOLUTION = 0.01
SETTLE_CYCLES = 12
JUDGED_CYCLES = 24
STEPS_PER_CYCLE = 100

# A followed cycle: one rising OUT edge and one rising OUTB edge a cycle, each
# period within this share of the input's.
PERIOD_TOLERANCE = 0.05

BUFFER_PROBES = ("v(out)", "v(outb)")


def log(text):
    print(text, file=sys.stderr)


def ring_circuit(corner):
    return osc.circuit(corner, TOP_BAND, True, True, TOP_POINTS)


def read_top(data, vdd, schedule=osc.SCHEDULE):
    """Ring and phase-output frequency (MHz) and ring node swing and level (V) at each point.

    The swing is half the peak-to-peak of each single node, the least of the
    eight, and the level is the mean of all eight over the window.
    """
    t = data["time"]
    phases = np.array([data[probe] for probe in osc.DECK_PHASES])
    nodes = np.array([data[probe] for probe in RING_NODES])
    rings = nodes[0::2] - nodes[1::2]
    points = []
    for index in range(len(TOP_POINTS)):
        start, stop = schedule.window(index)
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        ring = osc.ring_frequency(t, rings, start, stop)
        phase = osc.phase_frequency(t, phases, vdd / 2, start, stop)
        swing = float(min(np.ptp(node[inside]) for node in nodes)) / 2
        level = float(np.mean(nodes[:, inside]))
        points.append({"ring_mhz": ring, "phase_mhz": phase, "swing_v": swing, "level_v": level})
    return points


def ring_top(corner):
    step = 1.0 / (50 * RING_TOP_HZ)
    stop = osc.SCHEDULE.stop_ns(TOP_POINTS)
    analysis = f"tran {step * 1e12:.0f}p {stop:.1f}n 0 {step * 1e12:.0f}p"
    deck = write_deck(corner, "ring_top", ring_circuit(corner), analysis, RING_PROBES,
                      options=osc.TRUNCATION)
    data_path = corner.workdir / "ring_top.dat"
    data_path.unlink(missing_ok=True)
    run_deck(corner, "ring_top", deck, nudges=SHUNT_NUDGES)
    return read_top(read_wrdata(data_path, len(RING_PROBES), RING_PROBES), corner.vdd)


# ------------------------------------------------------------------------------
# One buffer
# ------------------------------------------------------------------------------
def buffer_circuit(corner, frequency, swing, level):
    """sulmo_d2s with PH0's load on both outputs, inputs in antiphase about `level`."""
    return f"""
{standard_cells()}
Vbuf vddb 0 {corner.vdd:g}
Ven  en   0 {corner.vdd:g}
Vinp inp  0 SIN({level:.4f} {swing:.4f} {frequency:.6e} 0 0 0)
Vinn inn  0 SIN({level:.4f} {swing:.4f} {frequency:.6e} 0 0 180)
Xd2s vddb 0 en inp inn out outb sulmo_d2s

* divider and DCC inputs and 30 fF of wire, as PH0 carries in the IP, matched
* on OUTB, and each pin's rated load
Xdum   vddb 0 out  phase_dummy
Xdumb  vddb 0 outb phase_dummy
Cw     out  0 30f
Cwb    outb 0 30f
Xpin   out  0 0 vddb vddb pin  sky130_fd_sc_hd__clkbuf_2
Xpinb  outb 0 0 vddb vddb pinb sky130_fd_sc_hd__clkbuf_2
Cpin   out  0 20f
Cpinb  outb 0 20f
Cnext  pin  0 5f
Cnextb pinb 0 5f
"""


def follows(t, out, outb, frequency, level, start):
    """True where OUT and OUTB each rise once a cycle of the input from `start` on."""
    period = 1.0 / frequency
    stop = start + JUDGED_CYCLES * period
    for wave in (out, outb):
        edges = measure.crossings(t, wave, level, "rise")
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size != JUDGED_CYCLES:
            return False
        periods = np.diff(edges)
        if np.any(np.abs(periods / period - 1.0) > PERIOD_TOLERANCE):
            return False
    return True


def buffer_follows(corner, frequency, swing, level, name):
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE
    start = SETTLE_CYCLES * period
    stop = start + (JUDGED_CYCLES + 1) * period
    analysis = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
    deck = write_deck(corner, name, buffer_circuit(corner, frequency, swing, level), analysis,
                      BUFFER_PROBES, includes=("benches/ring_core.spice",))
    data_path = corner.workdir / f"{name}.dat"
    data_path.unlink(missing_ok=True)
    run_deck(corner, name, deck)
    data = read_wrdata(data_path, len(BUFFER_PROBES), BUFFER_PROBES)
    return follows(data["time"], data["v(out)"], data["v(outb)"], frequency, corner.vdd / 2,
                   start)


def reach(judge, start=SWEEP_START_HZ, ratio=SWEEP_RATIO, top=SWEEP_STOP_HZ,
          resolution=REACH_RESOLUTION):
    """Highest frequency below the first miss on a rising grid, the gap halved to resolution.

    judge(frequency) says whether the buffer follows there. A miss at the
    first frequency, or no miss below `top`, fails.
    """
    if not judge(start):
        raise measure.MeasureError(f"the buffer misses already at {start / 1e6:.0f} MHz")
    low = start
    while True:
        high = low * ratio
        if high > top:
            raise measure.MeasureError(f"the buffer still follows at {low / 1e6:.0f} MHz, "
                                       f"above the {top / 1e6:.0f} MHz searched")
        if not judge(high):
            break
        low = high
    while high / low - 1.0 > resolution:
        middle = np.sqrt(low * high)
        if judge(middle):
            low = middle
        else:
            high = middle
    return low


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_env()
    points = ring_top(corner)
    for vd, point in zip(TOP_POINTS, points):
        phase = (f"{point['phase_mhz']:.1f} MHz" if np.isfinite(point["phase_mhz"])
                 else "no whole period")
        log(f"band {TOP_BAND}, Vd {vd:+.2f} V: ring {point['ring_mhz']:.1f} MHz, phase outputs "
            f"{phase}, node swing {point['swing_v'] * 1e3:.0f} mV about {point['level_v']:.3f} V")
    limit = points[-1]

    runs = []

    def judge(frequency):
        name = f"d2s_{len(runs):02d}"
        result = buffer_follows(corner, frequency, limit["swing_v"], limit["level_v"], name)
        runs.append((frequency, result))
        log(f"{name}: {frequency / 1e6:.1f} MHz, " + ("followed" if result else "missed"))
        return result

    reach_hz = reach(judge)
    top_mhz = max(point["ring_mhz"] for point in points)
    result = {
        "ring_top_mhz": points[0]["ring_mhz"],
        "ring_limit_mhz": points[-1]["ring_mhz"],
        "ring_swing_mv": limit["swing_v"] * 1e3,
        "ring_level_v": limit["level_v"],
        "reach_mhz": reach_hz / 1e6,
        "reach_margin_pct": 100.0 * (reach_hz / 1e6 / top_mhz - 1.0),
    }
    for key, value in result.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as exc:
        print(f"reach: {exc}", file=sys.stderr)
        sys.exit(1)
