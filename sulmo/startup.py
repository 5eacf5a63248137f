# ==============================================================================
# startup.py                   Oscillator settling time after enable
# ==============================================================================
"""Time from EN to a ring frequency that stays within 1 % of its final value."""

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


def log(text):
    print(text, file=sys.stderr)


def settle_time(t, clock, enable, level):
    """Seconds from the rising EN crossing to the end of the last average outside the tolerance."""
    enabled = measure.crossings(t, enable, level, "rise")
    if enabled.size != 1:
        raise measure.MeasureError(f"EN rises {enabled.size} times, once expected")
    edges = measure.crossings(t, clock, level, "rise")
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


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"the post script needs SIGNOFF_DIR and SIGNOFF_VDD: {exc}") from None

    data = read_wrdata(folder / "startup.dat", 2, ["v(ph0)", "v(en)"])
    settle, final = settle_time(data["time"], data["v(ph0)"], data["v(en)"], vdd / 2)
    log(f"final frequency {final / 1e6:.1f} MHz")
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"final_mhz = {final / 1e6:.4g}")


if __name__ == "__main__":
    main()
