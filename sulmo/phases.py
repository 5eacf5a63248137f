# ==============================================================================
# phases.py                    Phase spacing from the phases bench
# ==============================================================================
"""Worst spacing error of PH0..PH7 from the waveforms the phases deck wrote."""

import os
import sys
from pathlib import Path

from sulmo import measure
from sulmo.ngspice import SimulationError, read_wrdata

BANDS = ("band3", "band0")
COPIES = {"all": "pa", "ph0": "pb"}
# A noiseless run repeats every cycle, and the worst spacing falls in the
# first judged cycles, where the amplitude still settles: 2 judged cycles in
# place of 10 moved the worst spacing by at most 0.05 deg over the corners and
# ten samples (each band and copy by at most 0.09 deg).
CYCLES = 2

# The ring's amplitude, and with it the frequency, settles within about six
# cycles of the kick. Five are left unjudged: the sixth moved the worst spacing
# by at most 0.05 deg over the corners and by under 0.1 deg in ten samples.
SETTLE_CYCLES = 5


def log(text):
    print(text, file=sys.stderr)


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"the post script needs SIGNOFF_DIR and SIGNOFF_VDD: {exc}") from None
    return folder, vdd


def band_figures(path, vdd):
    probes = [f"v({prefix}{phase})" for prefix in COPIES.values() for phase in range(8)]
    data = read_wrdata(path, len(probes), probes)
    t = data["time"]
    level = vdd / 2

    result = {}
    for copy, prefix in COPIES.items():
        waves = [data[f"v({prefix}{phase})"] for phase in range(8)]
        edges = measure.crossings(t, waves[0], level, "rise")
        if edges.size <= SETTLE_CYCLES + CYCLES:
            raise measure.MeasureError(f"{path.name}: {copy} PH0 has {edges.size} rising edges, "
                                       f"{SETTLE_CYCLES + CYCLES + 1} needed")
        start, end = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + CYCLES]

        # judged cycles from PH0 to PH0, whatever the deck ran past them
        judged = []
        for phase, wave in enumerate(waves):
            found = measure.crossings(t, wave, level, "rise")
            found = found[(found >= start) & (found <= end)]
            if found.size != CYCLES + (phase == 0):
                raise measure.MeasureError(f"{path.name}: {copy} PH{phase} has {found.size} "
                                           f"rising edges in the {CYCLES} judged cycles")
            judged.append(found)
        result[copy] = measure.phase_spacing_error_deg(judged)
        result[f"f_{copy}_mhz"] = (edges.size - 1 - SETTLE_CYCLES) / (edges[-1] - start) / 1e6
    return result


def main():
    folder, vdd = environment()
    figures = {}
    for band in BANDS:
        result = band_figures(folder / f"phases_{band}.dat", vdd)
        for copy in COPIES:
            figures[f"spacing_{band}_{copy}_deg"] = result[copy]
            figures[f"f_{band}_{copy}_mhz"] = result[f"f_{copy}_mhz"]
        log(f"{band}: all pins loaded {result['all']:.3f} deg at {result['f_all_mhz']:.1f} MHz, "
            f"PH0 alone {result['ph0']:.3f} deg at {result['f_ph0_mhz']:.1f} MHz")

    worst = max(value for name, value in figures.items() if name.startswith("spacing_"))
    print(f"spacing_error_deg = {worst:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
