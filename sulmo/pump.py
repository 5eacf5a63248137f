# ==============================================================================
# pump.py                      Figures of the detector and pump bench
# ==============================================================================
"""Static phase, dead zone and reference spur from the runs of the pump bench deck."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from sulmo import measure
from sulmo.ngspice import SimulationError, read_wrdata

F_REF          = 40e6
T_REF          = 1 / F_REF
WARM_CYCLES    = 2
SWEEP_POINTS   = 17
NEAR_SPAN      = 21e-12
OUTER_SPAN     = 45e-12
RESOLUTION     = 2e-12
LOCK_CYCLES    = 2
LOCK_TOLERANCE = 2e-12
RING_SETTLE    = 7.2e-9
RING_VD        = (-0.1, 0.1)


def log(text):
    print(text, file=sys.stderr)


class Run:
    """The deck's run folder and supply, as signoff hands them to a post script."""

    def __init__(self):
        folder = os.environ.get("SIGNOFF_DIR", "").strip()
        text = os.environ.get("SIGNOFF_VDD", "").strip()
        if not folder or not text:
            raise SimulationError("the post script needs SIGNOFF_DIR and SIGNOFF_VDD "
                                  "(run it through signoff)")
        try:
            self.vdd = float(text)
        except ValueError:
            raise SimulationError(f"SIGNOFF_VDD is not a number: {text!r}") from None
        if not math.isfinite(self.vdd) or self.vdd <= 0:
            raise SimulationError(f"SIGNOFF_VDD is not a supply: {text!r}")
        self.workdir = Path(folder)
        if not self.workdir.is_dir():
            raise SimulationError(f"SIGNOFF_DIR {folder} is not a folder")

        # The deck runs the sweep alone for a mismatch sample, and writes its
        # choice to pump_run.txt.
        self.sample = deck_choice(self.workdir / "pump_run.txt")


def deck_choice(path):
    """The deck's `mismatch_sample = 0 or 1`, which says whether it ran the sweep alone."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise SimulationError(f"the deck wrote no run choice: {exc}") from None
    fields = [part.strip() for part in text.strip().split("=")]
    if len(fields) != 2 or fields[0] != "mismatch_sample" or fields[1] not in ("0", "1"):
        raise SimulationError(f"unparsed run choice in {path.name}: {text.strip()!r}")
    return fields[1] == "1"


def table(corner, name, probes):
    return read_wrdata(corner.workdir / f"{name}.dat", len(probes), probes)


# ------------------------------------------------------------------------------
# Offsets and charge
# ------------------------------------------------------------------------------
def edge_pairs(t, ref, fb, level):
    """Rising REF edges and FB minus REF for each of them."""
    ref_edges = measure.crossings(t, ref, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    times, offsets = measure.phase_errors(ref_edges, fb_edges, T_REF)
    if times.size != ref_edges.size:
        raise SimulationError(f"{ref_edges.size - times.size} reference edges have no "
                              f"feedback edge within half a period")
    return times, offsets


def sweep(corner):
    data = table(corner, "pump_sweep", ["v(ref)", "v(fb)", "i(vamp)", "i(vamn)"])
    t = data["time"]
    times, offsets = edge_pairs(t, data["v(ref)"], data["v(fb)"], corner.vdd / 2)
    times, offsets = times[WARM_CYCLES:], offsets[WARM_CYCLES:]
    whole = times + T_REF / 2 <= t[-1]
    times, offsets = times[whole], offsets[whole]
    if times.size != SWEEP_POINTS:
        raise SimulationError(f"the sweep holds {times.size} whole cycles after the first "
                              f"{WARM_CYCLES}, not {SWEEP_POINTS}")

    # UP drives current into VCTP and out of VCTN
    differential = (data["i(vamp)"] - data["i(vamn)"]) / 2
    charges = measure.window_charges(t, differential, times - T_REF / 2, T_REF)
    return offsets, charges


def lock(corner):
    data = table(corner, "pump_lock",
                 ["v(ref)", "v(fb)", "v(vctp)", "v(vctn)", "i(vamp)", "i(vamn)"])
    t = data["time"]
    times, offsets = edge_pairs(t, data["v(ref)"], data["v(fb)"], corner.vdd / 2)
    start = times[-1] - (LOCK_CYCLES - 0.5) * T_REF
    if start - T_REF < times[0]:
        raise SimulationError(f"the lock run holds only {times.size} reference cycles")
    ripple = measure.fundamental(t, data["v(vctp)"] - data["v(vctn)"], F_REF, start, LOCK_CYCLES)
    differential = (data["i(vamp)"] - data["i(vamn)"]) / 2
    residual = measure.window_charges(t, differential, [start], LOCK_CYCLES * T_REF)[0]
    return float(np.mean(offsets[-LOCK_CYCLES:])), ripple, residual / LOCK_CYCLES


def ring_frequency(corner, name):
    data = table(corner, name, ["v(out0)"])
    t = data["time"]
    inside = t >= RING_SETTLE
    return measure.frequency(t[inside], data["v(out0)"][inside], corner.vdd / 2, skip=0)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Run()
    try:
        offsets, charges = sweep(corner)
        static, gain = measure.zero_charge_offset(offsets, charges, NEAR_SPAN)
        dead = measure.dead_zone(offsets, charges, static, OUTER_SPAN, resolution=RESOLUTION)
        if not corner.sample:
            lock_offset, ripple, residual = lock(corner)
            low = ring_frequency(corner, "pump_ring_low")
            high = ring_frequency(corner, "pump_ring_high")
    except measure.MeasureError as exc:
        raise SimulationError(str(exc)) from exc

    for offset, charge in zip(offsets, charges):
        log(f"offset {offset * 1e12:+8.2f} ps  net charge {charge * 1e15:+8.4f} fC")
    figures = [f"static_phase_ps = {static * 1e12:.3f}",
               f"dead_zone_ps = {dead * 1e12:.3f}",
               f"gain_ua = {gain * 1e6:.3f}"]
    if corner.sample:
        print("\n".join(figures))
        return

    if abs(lock_offset - static) > LOCK_TOLERANCE:
        raise SimulationError(f"the lock run sat at {lock_offset * 1e12:.2f} ps, "
                              f"not at zero net charge ({static * 1e12:.2f} ps)")
    kv = (high - low) / (RING_VD[1] - RING_VD[0])
    if not kv > 0:
        raise SimulationError(f"the ring runs {low / 1e6:.2f} MHz at Vd = {RING_VD[0]} V and "
                              f"{high / 1e6:.2f} MHz at {RING_VD[1]} V, so Kv is not positive")

    figures += [f"lock_offset_ps = {lock_offset * 1e12:.3f}",
                f"lock_charge_fc = {residual * 1e15:.4f}",
                f"ripple_uv = {ripple * 1e6:.2f}",
                f"ring_low_mhz = {low / 1e6:.3f}",
                f"ring_high_mhz = {high / 1e6:.3f}",
                f"kv_mhz_per_v = {kv / 1e6:.2f}",
                f"spur_dbc = {measure.spur_dbc(kv, ripple, F_REF):.2f}"]
    print("\n".join(figures))


if __name__ == "__main__":
    main()
