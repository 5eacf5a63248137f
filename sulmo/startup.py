# ==============================================================================
# startup.py                   Oscillator settling time after enable
# ==============================================================================
"""Time from EN to a ring frequency that stays within 1 % of its final value, for each start."""

import os
import sys
from pathlib import Path

import numpy as np

from sulmo import measure
from sulmo.ngspice import SimulationError, read_wrdata

TOLERANCE = 0.01

# Frequency is averaged over AVERAGE cycles, so the time step's edge noise
# (near 0.3 % a cycle) does not read as a frequency change.
AVERAGE = 10

# The final frequency is the mean over the last FINAL_NS of the run. The two
# halves of that window must agree within STEADY, or the run was too short to
# give a settling time.
FINAL_NS = 200.0
STEADY = 0.002

# The ring is read across O0P and O0N at 0.2 V. Before the ring starts, the
# phase buffers can oscillate on their own (near 199 MHz at ss, -40 C, 1.71 V)
# and kick the stopped ring nodes by up to 0.11 V through their input MIMs,
# which PH0 or a lower level would read as a start. The ring swings about
# +/-0.45 V across its outputs.
RING_LEVEL = 0.2

# PH0 must follow the ring over the final window. A ring beyond the buffer's
# reach drives PH0 at a sub-harmonic, which a read on PH0 alone calls in range.
PH0_TOLERANCE = 0.01


def log(text):
    print(text, file=sys.stderr)


def settle_time(t, clock, enable, level, clock_level=RING_LEVEL):
    """Seconds from the rising EN crossing to the end of the last average outside the tolerance."""
    enabled = measure.crossings(t, enable, level, "rise")
    if enabled.size != 1:
        raise measure.MeasureError(f"EN rises {enabled.size} times, once expected")
    edges = measure.crossings(t, clock, clock_level, "rise")
    edges = edges[edges > enabled[0]]
    if edges.size < 3 * AVERAGE:
        raise measure.MeasureError(f"the ring gives {edges.size} rising edges after EN")
    frequency = AVERAGE / (edges[AVERAGE:] - edges[:-AVERAGE])
    ends = edges[AVERAGE:]
    final = ends - AVERAGE / frequency >= t[-1] - FINAL_NS * 1e-9
    if np.count_nonzero(final) < AVERAGE:
        raise measure.MeasureError(f"fewer than {2 * AVERAGE} cycles in the last "
                                   f"{FINAL_NS:.0f} ns")
    target = float(np.mean(frequency[final]))
    halves = np.array_split(frequency[final], 2)
    drift = abs(float(np.mean(halves[1]) - np.mean(halves[0]))) / target
    if drift > STEADY:
        raise measure.MeasureError(f"frequency still moves by {100 * drift:.2f} % in the last "
                                   f"{FINAL_NS:.0f} ns, so the run is too short")

    outside = np.nonzero(np.abs(frequency / target - 1.0) > TOLERANCE)[0]
    settled = ends[outside[-1]] if outside.size else edges[0]
    return settled - enabled[0], target


def window_edges(what, t, clock, level, start):
    """Rising edges of `clock` from `start` to the end, at least AVERAGE of them."""
    edges = measure.crossings(t, clock, level, "rise")
    edges = edges[edges >= start]
    if edges.size < AVERAGE:
        raise measure.MeasureError(f"{what} gives {edges.size} rising edges in the last "
                                   f"{FINAL_NS:.0f} ns")
    return edges


def ring_and_ph0(name, t, ring, ph0, enable, level):
    """(settle, final, PH0 frequency) of one start.

    PH0 fails where its frequency over the final window is more than 1 % off
    the ring's, or where it misses an edge anywhere in that window.
    """
    try:
        settle, final = settle_time(t, ring, enable, level)
        start = t[-1] - FINAL_NS * 1e-9
        ring_edges = window_edges("the ring", t, ring, RING_LEVEL, start)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{name}: {exc}") from None
    ring_window = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    try:
        ph0_edges = window_edges("PH0", t, ph0, level, start)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{name}: {exc}, where the ring runs at "
                                   f"{final / 1e6:.1f} MHz") from None
    ph0_window = (ph0_edges.size - 1) / (ph0_edges[-1] - ph0_edges[0])

    # a buffer that stops or drops single edges within the window
    gaps = np.diff(np.concatenate(([start], ph0_edges, [t[-1]])))
    missed = gaps.max() * ring_window > 1.5
    apart = abs(ph0_window / ring_window - 1.0) > PH0_TOLERANCE
    if missed or apart:
        reason = (f"more than {100 * PH0_TOLERANCE:.0f} % apart" if apart
                  else f"a gap of {gaps.max() * 1e9:.2f} ns between its edges")
        raise measure.MeasureError(f"{name}: PH0 runs at {ph0_window / 1e6:.1f} MHz and the "
                                   f"ring at {ring_window / 1e6:.1f} MHz, {reason}")
    return settle, final, ph0_window


def split_starts(t, enable, level):
    """Masks of the start before EN's fall and of the start after it."""
    rises = measure.crossings(t, enable, level, "rise")
    falls = measure.crossings(t, enable, level, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise measure.MeasureError(f"EN rises {rises.size} and falls {falls.size} times, "
                                   f"once each and rising again expected")
    return t < falls[0], t >= falls[0]


def restart_with_ph0(t, ring, ph0, enable, level):
    """ring_and_ph0 of the first start and of the re-enable; every start that fails is named."""
    first, second = split_starts(t, enable, level)
    starts, errors = [], []
    for name, mask in (("first start", first), ("re-enable", second)):
        try:
            starts.append(ring_and_ph0(name, t[mask], ring[mask], ph0[mask], enable[mask], level))
        except measure.MeasureError as exc:
            errors.append(str(exc))
    if errors:
        raise measure.MeasureError("; ".join(errors))
    return tuple(starts)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"the post script needs SIGNOFF_DIR and SIGNOFF_VDD: {exc}") from None

    data = read_wrdata(folder / "startup.dat", 3, ["ring", "v(en)", "v(ph0)"])
    t, ring, ph0, enable = data["time"], data["ring"], data["v(ph0)"], data["v(en)"]
    if "--ramp" in sys.argv[1:]:
        settle, final, ph0_final = ring_and_ph0("start with the supply ramp", t, ring, ph0,
                                                enable, vdd / 2)
        log(f"start with the supply ramp: ring {final / 1e6:.1f} MHz, "
            f"PH0 {ph0_final / 1e6:.1f} MHz, settled {settle * 1e6:.3f} us")
        print(f"settle_us = {settle * 1e6:.4g}")
        print(f"final_mhz = {final / 1e6:.4g}")
        print(f"ph0_mhz = {ph0_final / 1e6:.4g}")
        return

    starts = restart_with_ph0(t, ring, ph0, enable, vdd / 2)
    for name, (settle, final, ph0_final) in zip(("first start", "re-enable"), starts):
        log(f"{name}: ring {final / 1e6:.1f} MHz, PH0 {ph0_final / 1e6:.1f} MHz, "
            f"settled {settle * 1e6:.3f} us")
    (settle_first, final_first, ph0_first), (settle_again, final_again, ph0_again) = starts
    print(f"settle_us = {max(settle_first, settle_again) * 1e6:.4g}")
    print(f"final_mhz = {min(final_first, final_again) / 1e6:.4g}")
    print(f"restart_error_pct = {100 * (final_again / final_first - 1):.4g}")
    print(f"first_ring_mhz = {final_first / 1e6:.4g}")
    print(f"first_ph0_mhz = {ph0_first / 1e6:.4g}")
    print(f"again_ring_mhz = {final_again / 1e6:.4g}")
    print(f"again_ph0_mhz = {ph0_again / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as exc:
        print(f"startup: {exc}", file=sys.stderr)
        sys.exit(1)
