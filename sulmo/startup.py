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


def restart(t, clock, enable, level, clock_level=RING_LEVEL):
    """(settle, final) of the start before EN's fall and of the start after it.

    The first start ends where EN falls, so its final frequency is that of the
    ring just before the power-down.
    """
    rises = measure.crossings(t, enable, level, "rise")
    falls = measure.crossings(t, enable, level, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise measure.MeasureError(f"EN rises {rises.size} and falls {falls.size} times, "
                                   f"once each and rising again expected")
    first = t < falls[0]
    second = t >= falls[0]
    return (settle_time(t[first], clock[first], enable[first], level, clock_level),
            settle_time(t[second], clock[second], enable[second], level, clock_level))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"the post script needs SIGNOFF_DIR and SIGNOFF_VDD: {exc}") from None

    data = read_wrdata(folder / "startup.dat", 2, ["ring", "v(en)"])
    if "--ramp" in sys.argv[1:]:
        settle, final = settle_time(data["time"], data["ring"], data["v(en)"], vdd / 2)
        log(f"start with the supply ramp: final {final / 1e6:.1f} MHz, settled {settle * 1e6:.3f} us")
        print(f"settle_us = {settle * 1e6:.4g}")
        print(f"final_mhz = {final / 1e6:.4g}")
        return

    starts = restart(data["time"], data["ring"], data["v(en)"], vdd / 2)
    for name, (settle, final) in zip(("first start", "re-enable"), starts):
        log(f"{name}: final {final / 1e6:.1f} MHz, settled {settle * 1e6:.3f} us")
    (settle_first, final_first), (settle_again, final_again) = starts
    print(f"settle_us = {max(settle_first, settle_again) * 1e6:.4g}")
    print(f"final_mhz = {min(final_first, final_again) / 1e6:.4g}")
    print(f"restart_error_pct = {100 * (final_again / final_first - 1):.4g}")


if __name__ == "__main__":
    main()
