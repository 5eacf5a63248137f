# ==============================================================================
# divider.py                   Divider count from the divider bench
# ==============================================================================
"""Count PH0 cycles in each FB period that the divider deck wrote, N = 8 and 15."""

import os
import sys
from pathlib import Path

import numpy as np

from sulmo import measure
from sulmo.ngspice import SimulationError, read_wrdata

RATIOS = (8, 15)
PERIODS_REQUIRED = 10
FB_HIGH_MIN_NS = 1.0

# FB periods that begin before SETTLE_NS are start-up and are not judged. The
# ring's first edge comes about 3 ns after its kick at 0.2 ns, and its
# frequency is within 1 % of its final value 4 ns later.
SETTLE_NS = 10.0


def log(text):
    print(text, file=sys.stderr)


def judge(ratio, t, clock, fb, level):
    """Return (errors, periods judged, input MHz) of one run."""
    clock_edges = measure.crossings(t, clock, level, "rise")
    rises = measure.crossings(t, fb, level, "rise")
    falls = measure.crossings(t, fb, level, "fall")
    rises = rises[rises >= SETTLE_NS * 1e-9]

    errors = 0
    judged = 0
    for start, stop in zip(rises[:-1], rises[1:]):
        count = int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
        fall = falls[(falls > start) & (falls < stop)]
        high_ns = (fall[0] - start) * 1e9 if fall.size else 0.0
        if count != ratio or fall.size != 1 or high_ns < FB_HIGH_MIN_NS:
            errors += 1
            log(f"N {ratio}: period at {start * 1e9:.2f} ns counts {count} cycles, "
                f"{fall.size} falling edges, high {high_ns:.2f} ns")
        judged += 1
    missing = max(0, PERIODS_REQUIRED - judged)
    if missing:
        log(f"N {ratio}: {judged} FB periods after {SETTLE_NS:.0f} ns, {missing} missing")

    window = clock_edges[clock_edges >= SETTLE_NS * 1e-9]
    if window.size < 3:
        raise SimulationError(f"N = {ratio}: the ring does not run at the divider input")
    ring_mhz = (window.size - 1) / (window[-1] - window[0]) / 1e6

    # an FB that stops near the end of the run
    last = rises[-1] if rises.size else SETTLE_NS * 1e-9
    if t[-1] - last > 1.5 * ratio / (ring_mhz * 1e6):
        missing += 1
        log(f"N {ratio}: no FB edge after {last * 1e9:.2f} ns")
    return errors + missing, judged, ring_mhz


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"the post script needs SIGNOFF_DIR and SIGNOFF_VDD: {exc}") from None

    errors = 0
    periods = 0
    ring = []
    for ratio in RATIOS:
        data = read_wrdata(folder / f"divider_n{ratio}.dat", 2, ["v(ph0)", "v(fb)"])
        count_errors, judged, ring_mhz = judge(ratio, data["time"], data["v(ph0)"],
                                               data["v(fb)"], vdd / 2)
        log(f"N {ratio}: {judged} periods, {count_errors} errors, input {ring_mhz:.1f} MHz")
        errors += count_errors
        periods += judged
        ring.append(ring_mhz)

    print(f"count_errors = {errors}")
    print(f"ring_mhz = {min(ring):.1f}")
    print(f"fb_periods = {periods}")


if __name__ == "__main__":
    main()
