# ==============================================================================
# osc.py                       Oscillator tuning-curve bench
# ==============================================================================
"""Tuning curves of the four bands, range, overlap, temperature hold and gain at the lock points."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from sulmo import measure
from sulmo.ngspice import Corner, SimulationError, read_wrdata, run

REFERENCE_MHZ = 40.0
DIVIDE_RATIOS = range(8, 16)
RANGE_MHZ = (320.0, 600.0)
BANDS = 4
VD_POINTS = np.linspace(-0.5, 0.5, 9)
SLOWEST_MHZ = 150.0

# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------
# The first step waits for the bias, the detection loop and the ring amplitude.
START_NS = 80.0
STEP_NS = 24.0
SETTLE_NS = 7.0
EDGE_NS = 0.5
FIRST_NS = 40.0
KICK = "PULSE(0 100u 1n 50p 50p 0.2n 1)"

# The looser truncation test of benches/osc.spice takes a third less CPU time
# and moves each frequency by under 0.1 % at tt.
TRUNCATION = "trtol=20"

# time step of 50 steps a cycle at this frequency
TOP_HZ = 900e6


def log(text):
    print(text, file=sys.stderr)


@dataclass(frozen=True)
class Schedule:
    """Vd step timing: start, step length, settling before each window, first window."""
    start_ns: float = START_NS
    step_ns: float = STEP_NS
    settle_ns: float = SETTLE_NS
    first_ns: float = FIRST_NS

    def step_start_ns(self, index):
        return 0.0 if index == 0 else self.start_ns + (index - 1) * self.step_ns

    def window(self, index):
        if index == 0:
            start, stop = self.start_ns - self.first_ns, self.start_ns - EDGE_NS
        else:
            start = self.step_start_ns(index) + self.settle_ns
            stop = self.step_start_ns(index) + self.step_ns - EDGE_NS
        return start * 1e-9, stop * 1e-9

    def stop_ns(self, points):
        return self.step_start_ns(len(points) - 1) + self.step_ns


SCHEDULE = Schedule()


def step_start_ns(index, schedule=SCHEDULE):
    return schedule.step_start_ns(index)


def step_pwl(levels, schedule=SCHEDULE):
    """PWL holding one level a step on the Vd step schedule."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = schedule.step_start_ns(index)
        points += [(start - EDGE_NS, levels[index - 1]), (start, levels[index])]
    return "PWL(" + " ".join(f"{t:.2f}n {v:.4f}" for t, v in points) + ")"


def control_pwl(common_mode, sign, points=VD_POINTS, schedule=SCHEDULE):
    """PWL of the common mode + sign * Vd / 2 over the Vd steps."""
    return step_pwl([common_mode + sign * vd / 2 for vd in points], schedule)


def window(index, schedule=SCHEDULE):
    """Measurement window of Vd step `index`, in seconds."""
    return schedule.window(index)


def stop_ns(points=VD_POINTS, schedule=SCHEDULE):
    return schedule.stop_ns(points)


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------
def band_codes(band):
    """Band codes of one run, from one code or a sequence of codes."""
    codes = [int(code) for code in np.atleast_1d(band)]
    if not codes or any(not 0 <= code < BANDS for code in codes):
        raise ValueError(f"band codes {codes} are not codes 0 to {BANDS - 1}")
    return codes


def circuit(corner, band, detection, with_filter, points=VD_POINTS, schedule=SCHEDULE):
    """Oscillator bench circuit in one band, or in a sequence of bands one after another.

    A sequence steps every band over all points on one schedule, band after band.
    """
    vdd = corner.vdd
    if np.ndim(band) == 0:
        bits = [vdd if band & 1 else 0.0, vdd if band & 2 else 0.0]
    else:
        codes = band_codes(band)
        points = np.tile(points, len(codes))
        bits = [step_pwl([vdd if code >> bit & 1 else 0.0
                          for code in codes for _ in range(len(points) // len(codes))], schedule)
                for bit in range(2)]
    filter_line = "Xlf vctp vctn 0 sulmo_lf" if with_filter else "* no sulmo_lf in the netlist"
    return f"""
* supplies, one per block so that each power can be read
Vring vddr 0 {vdd}
Vbias vdda 0 {vdd}
Vbuf  vddb 0 {vdd}
Ven   en   0 {vdd}
Vrdd  rdden 0 {vdd if detection else 0.0}
Vb0   b0   0 {bits[0]}
Vb1   b1   0 {bits[1]}

* bias, with the pump's reference input as a pfet diode on ICP
Xbias vdda 0 en irdd icp sulmo_bias
XPicp icp icp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control about the pump's common mode, VDD/2
Vctp vctp 0 {control_pwl(vdd / 2, +1, points, schedule)}
Vctn vctn 0 {control_pwl(vdd / 2, -1, points, schedule)}
{filter_line}

* detection bias, ring and four buffers
Xrdd  vdda 0 en irdd vctp vctn rdden vbf vbs vbp sulmo_rdd
Xring vddr 0 vbf vbs vbp b0 b1 o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring
Xd2s0 vddb 0 en o0p o0n out0 outb0 sulmo_d2s
Xd2s1 vddb 0 en o1p o1n out1 outb1 sulmo_d2s
Xd2s2 vddb 0 en o2p o2n out2 outb2 sulmo_d2s
Xd2s3 vddb 0 en o3p o3n out3 outb3 sulmo_d2s

* buffer loads, divider and DCC inputs on stage 0 matched on every stage
Cl0 out0 0 35f
Cl1 out1 0 35f
Cl2 out2 0 35f
Cl3 out3 0 35f
Clb0 outb0 0 35f
Clb1 outb1 0 35f
Clb2 outb2 0 35f
Clb3 outb3 0 35f

* nets between blocks
Cw_irdd irdd 0 10f
Cw_icp  icp  0 10f
Cw_vctp vctp 0 10f
Cw_vctn vctn 0 10f
Cw_vbf  vbf  0 10f
Cw_vbs  vbs  0 10f
Cw_vbp  vbp  0 10f
Cw_b0   b0   0 10f
Cw_b1   b1   0 10f
Cw_o0p  o0p  0 10f
Cw_o0n  o0n  0 10f
Cw_o1p  o1p  0 10f
Cw_o1n  o1n  0 10f
Cw_o2p  o2p  0 10f
Cw_o2n  o2n  0 10f
Cw_o3p  o3p  0 10f
Cw_o3n  o3n  0 10f

* The symmetric DC point of the ring is an equilibrium that a noiseless
* transient keeps, so a 20 fC kick on O0P starts it.
Ikick 0 o0p {KICK}
"""


def simulate(corner, band, detection, with_filter, points=VD_POINTS, name=None,
             schedule=SCHEDULE, top_hz=TOP_HZ, options=TRUNCATION):
    """Frequencies (MHz) at the points and powers (mW) at the middle point.

    A sequence of bands runs in one transient and gives one row of frequencies
    and one set of powers a band, so the start is paid once. The time step is
    50 steps a cycle at top_hz, and a frequency above top_hz fails the run.
    Each window is read on both edges of PH0, since a 12 ns window of band 0
    near 300 MHz can hold only three rising edges.
    """
    codes = band_codes(band)
    name = name or f"osc_band{codes[0]}" + ("" if detection else "_off")
    sequence = np.tile(points, len(codes))
    step = 1.0 / (50 * top_hz)
    analysis = f"tran {step * 1e12:.0f}p {schedule.stop_ns(sequence):.1f}n 0 {step * 1e12:.0f}p"
    data = run(corner, name, circuit(corner, band, detection, with_filter, points, schedule),
               analysis, ["v(out0)", "i(vring)", "i(vbias)", "i(vbuf)"], options=options)
    t, out = data["time"], data["v(out0)"]
    level = corner.vdd / 2
    freqs, powers = [], []
    for offset in range(0, len(sequence), len(points)):
        row = []
        for index in range(offset, offset + len(points)):
            start, stop = schedule.window(index)
            inside = (t >= start) & (t <= stop)
            row.append(window_frequency(t, out, level, start, stop))
        if max(row) > top_hz / 1e6:
            raise SimulationError(f"{name}: {max(row):.1f} MHz is above the {top_hz / 1e6:.0f} MHz "
                                  "the time step was set for")
        freqs.append(row)
        start, stop = schedule.window(offset + len(points) // 2)
        powers.append({key: measure.average_power(t, data[f"i({key})"], corner.vdd,
                                                  start, stop) * 1e3
                       for key in ("vring", "vbias", "vbuf")})
    if np.ndim(band) == 0:
        return np.array(freqs[0]), powers[0]
    return np.array(freqs), powers


# ------------------------------------------------------------------------------
# Deck schedule
# ------------------------------------------------------------------------------
# benches/osc.spice steps the band code and Vd on this schedule: a start at the
# first point, then one slot a point and an idle slot at each band change, where
# Vd returns from +0.5 to -0.5 V. The ring settles to within about 1 % of a
# 0.125 V step in 5 ns and to a band change with that return in about 15 ns.
# Each window holds a little over one period of the band's slowest corner (ss
# at -40 C, 217 MHz in band 0), read on all four phase outputs and on the four
# ring differentials.
DECK_START_NS  = 26.0
DECK_SETTLE_NS = 5.0
DECK_CHANGE_NS = 10.0
DECK_WINDOW_NS = (6.0, 5.0, 4.0, 3.5)
DECK_RUNS      = ("corner", "cold", "hot")
DECK_PHASES    = ("v(out0)", "v(out1)", "v(out2)", "v(out3)")
DECK_RINGS     = ("v(o0p)-v(o0n)", "v(o1p)-v(o1n)", "v(o2p)-v(o2n)", "v(o3p)-v(o3n)")
DECK_PROBES    = DECK_PHASES + DECK_RINGS + ("i(vring)", "i(vbias)", "i(vbuf)")

# A buffer that drops edges shows a sub-harmonic of the ring on its output, so
# the phase outputs and the ring must agree at every point.
RING_MATCH_PCT = 1.0

# Least peak-to-peak ring differential in a window. Below it the ring is taken
# as stopped, since its zero crossings would then be numerical noise.
RING_SWING_MIN_V = 0.02


def slot_ns(band):
    return DECK_SETTLE_NS + DECK_WINDOW_NS[band] + EDGE_NS


def slot_start_ns(band, index):
    start = DECK_START_NS + band * DECK_CHANGE_NS
    start += sum(len(VD_POINTS) * slot_ns(lower) for lower in range(band))
    return start + index * slot_ns(band)


def deck_stop_ns():
    return slot_start_ns(BANDS - 1, len(VD_POINTS))


def deck_window(band, index):
    """Measurement window of one point of the deck, in seconds."""
    start = slot_start_ns(band, index) + DECK_SETTLE_NS
    return start * 1e-9, (start + DECK_WINDOW_NS[band]) * 1e-9


def window_frequency(t, waves, level, start, stop):
    """Frequency in MHz over the whole periods inside one window.

    Every edge of every phase output counts, each against the next like edge
    of its own output, so a window a little over one period reads it.
    """
    inside = (t >= start) & (t <= stop)
    periods, span = 0, 0.0
    for wave in np.atleast_2d(waves):
        for edge in ("rise", "fall"):
            edges = measure.crossings(t[inside], wave[inside], level, edge)
            if edges.size >= 2:
                periods += edges.size - 1
                span += edges[-1] - edges[0]
    if not periods:
        raise measure.MeasureError(f"no whole period from {start * 1e9:.1f} to "
                                   f"{stop * 1e9:.1f} ns, so the ring runs below "
                                   f"about {1e-6 / (stop - start):.0f} MHz or not at all")
    return periods / span / 1e6


def ring_frequency(t, rings, start, stop):
    """Frequency in MHz of the ring differentials over one window, read at zero."""
    inside = (t >= start) & (t <= stop)
    swing = min(np.ptp(ring[inside]) if inside.any() else 0.0 for ring in np.atleast_2d(rings))
    if swing < RING_SWING_MIN_V:
        raise measure.MeasureError(f"ring differential swings {swing * 1e3:.1f} mV from "
                                   f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns, so the ring "
                                   "is stopped")
    return window_frequency(t, rings, 0.0, start, stop)


def phase_frequency(t, phases, level, start, stop):
    """Frequency in MHz of the phase outputs over one window, NaN with no whole period."""
    try:
        return window_frequency(t, phases, level, start, stop)
    except measure.MeasureError:
        return np.nan


def read_deck_run(path, vdd):
    """Phase-output and ring curves (MHz, band x point) and powers (mW) of one run.

    A window in which the phase outputs hold no whole period reads NaN, so that
    the comparison with the ring names it.
    """
    data = read_wrdata(path, len(DECK_PROBES), DECK_PROBES)
    t = data["time"]
    phases = np.array([data[probe] for probe in DECK_PHASES])
    rings = np.array([data[probe] for probe in DECK_RINGS])
    end = deck_stop_ns() * 1e-9
    if t[-1] < end - 1e-12:
        raise SimulationError(f"{path} stops at {t[-1] * 1e9:.1f} ns, before the schedule's "
                              f"end at {end * 1e9:.1f} ns")
    windows = [[deck_window(band, index) for index in range(len(VD_POINTS))]
               for band in range(BANDS)]
    bands = np.array([[phase_frequency(t, phases, vdd / 2, *window) for window in row]
                      for row in windows])
    ring = np.empty((BANDS, len(VD_POINTS)))
    for band, row in enumerate(windows):
        for index, window in enumerate(row):
            try:
                ring[band, index] = ring_frequency(t, rings, *window)
            except measure.MeasureError as exc:
                raise measure.MeasureError(f"{Path(path).name}, band {band}, "
                                           f"Vd {VD_POINTS[index]:+.3f} V, ring: {exc}") from None
    start, stop = deck_window(BANDS - 1, len(VD_POINTS) // 2)
    power = {key: measure.average_power(t, data[f"i({key})"], vdd, start, stop) * 1e3
             for key in ("vring", "vbias", "vbuf")}
    return bands, ring, power


def ring_mismatches(run, bands, ring, limit_pct=RING_MATCH_PCT):
    """Points where the phase outputs and the ring differ by more than limit_pct.

    Returns one message a point, naming the run, band, Vd and both frequencies,
    and the worst difference in percent of the ring frequency (inf where the
    phase outputs hold no whole period).
    """
    bands, ring = np.asarray(bands, dtype=float), np.asarray(ring, dtype=float)
    if bands.shape != (BANDS, len(VD_POINTS)) or ring.shape != bands.shape:
        raise ValueError(f"expected {BANDS} bands of {len(VD_POINTS)} points on both "
                         "the phase outputs and the ring")
    if not (np.all(np.isfinite(ring)) and np.all(ring > 0)):
        raise ValueError("ring curves hold a missing or non-positive frequency")
    messages, worst = [], 0.0
    for band in range(BANDS):
        for index, vd in enumerate(VD_POINTS):
            phase, node = bands[band, index], ring[band, index]
            gap = 100.0 * abs(phase - node) / node if np.isfinite(phase) else np.inf
            worst = max(worst, gap)
            if gap > limit_pct:
                read = f"{phase:.1f} MHz" if np.isfinite(phase) else "no whole period"
                messages.append(f"{run}, band {band}, Vd {vd:+.3f} V: phase outputs {read}, "
                                f"ring {node:.1f} MHz")
    return messages, worst


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def monotonic(freqs):
    """The curve itself where it rises, held flat over a dead zone or a dip."""
    if np.any(np.diff(freqs) <= 0):
        log(f"tuning curve does not rise everywhere: {np.round(freqs, 1)}")
    envelope = np.maximum.accumulate(freqs)
    return envelope + 1e-6 * np.arange(len(freqs))


def curve(freqs):
    return PchipInterpolator(VD_POINTS, monotonic(freqs))


def vd_for(freqs, target):
    """Vd at which a band runs at `target`, extrapolated from its end slope outside."""
    if target < freqs[0]:
        slope = max((freqs[1] - freqs[0]) / (VD_POINTS[1] - VD_POINTS[0]), 1e-3)
        return VD_POINTS[0] - (freqs[0] - target) / slope
    if target > freqs[-1]:
        slope = max((freqs[-1] - freqs[-2]) / (VD_POINTS[-1] - VD_POINTS[-2]), 1e-3)
        return VD_POINTS[-1] + (target - freqs[-1]) / slope
    inverse = PchipInterpolator(monotonic(freqs), VD_POINTS)
    return float(inverse(target))


def centre(freqs):
    return freqs[len(VD_POINTS) // 2]


def searched_band(bands, target):
    """Band whose centre lies nearest the target, the lower one on a tie."""
    return min(range(len(bands)), key=lambda index: (abs(centre(bands[index]) - target), index))


def check_bands(bands):
    bands = [np.asarray(f, dtype=float) for f in bands]
    if len(bands) != BANDS or any(f.shape != VD_POINTS.shape for f in bands):
        raise ValueError(f"expected {BANDS} bands of {len(VD_POINTS)} points")
    if not all(np.all(np.isfinite(f)) and np.all(f > 0) for f in bands):
        raise ValueError("band curves hold a missing or non-positive frequency")
    return bands


def figures(bands):
    bands = check_bands(bands)
    result = {"fmin_mhz": bands[0][0], "fmax_mhz": bands[-1][-1]}

    overlaps = []
    for low, high in zip(bands[:-1], bands[1:]):
        narrower = min(low[-1] - low[0], high[-1] - high[0])
        overlaps.append(100.0 * (low[-1] - high[0]) / narrower)
    result["overlap_pct"] = min(overlaps)

    cover = [max(0.0, min(f[-1], RANGE_MHZ[1]) - max(f[0], RANGE_MHZ[0])) for f in bands]
    result["single_band_cover_pct"] = 100.0 * max(cover) / (RANGE_MHZ[1] - RANGE_MHZ[0])

    missing = 0
    gains = []
    for ratio in DIVIDE_RATIOS:
        target = ratio * REFERENCE_MHZ
        reaching = [index for index, f in enumerate(bands) if f[0] <= target <= f[-1]]
        if not reaching:
            log(f"N {ratio}: no band reaches {target:.0f} MHz, so no gain is printed for it")
            missing += 1
            continue
        band = min(reaching, key=lambda index: abs(centre(bands[index]) - target))
        vd = vd_for(bands[band], target)
        kv = float(curve(bands[band]).derivative()(vd))
        log(f"N {ratio}: band {band}, Vd {vd:+.3f} V, Kv {kv:.1f} MHz/V")
        result[f"kv_n{ratio}_mhz_per_v"] = kv
        gains.append(kv)
    result["lock_points_missing"] = missing
    if gains:
        result["kv_min_mhz_per_v"] = min(gains)
        result["kv_max_mhz_per_v"] = max(gains)

    reach = []
    for low, high in zip(bands[:-1], bands[1:]):
        midpoint = (centre(low) + centre(high)) / 2
        reach += [abs(vd_for(low, midpoint)), abs(vd_for(high, midpoint))]
    result["midpoint_vd_max"] = max(reach)

    for index, f in enumerate(bands):
        result[f"f_band{index}_mhz"] = centre(f)
    return result


def hold_figures(at_corner, cold, hot):
    """Temperature hold and band-centre drift over -40 to 125 C.

    For every N the band is searched at one temperature end and kept, and the
    Vd that steers it to N x 40 MHz at the other end is read. Both orders count.
    """
    at_corner, cold, hot = (check_bands(bands) for bands in (at_corner, cold, hot))
    result = {}
    worst = 0.0
    for ratio in DIVIDE_RATIOS:
        target = ratio * REFERENCE_MHZ
        for kept, steered, label in ((cold, hot, "cold to hot"), (hot, cold, "hot to cold")):
            band = searched_band(kept, target)
            vd = vd_for(steered[band], target)
            log(f"N {ratio}, {label}: band {band}, Vd {vd:+.3f} V")
            worst = max(worst, abs(vd))
    result["hold_vd_max"] = worst

    drifts = []
    for index in range(BANDS):
        centres = [centre(bands[index]) for bands in (cold, at_corner, hot)]
        drift = 100.0 * (max(centres) - min(centres)) / centre(at_corner[index])
        drifts.append(drift)
        result[f"f_band{index}_cold_mhz"] = centres[0]
        result[f"f_band{index}_hot_mhz"] = centres[2]
    result["centre_drift_pct"] = max(drifts)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--detection", choices=("on", "off"), default="on",
                        help="off reads the detection-off deck, which runs the corner alone")
    args = parser.parse_args(argv)

    workdir = os.environ.get("SIGNOFF_DIR", "").strip()
    vdd_text = os.environ.get("SIGNOFF_VDD", "").strip()
    if not workdir or not vdd_text:
        raise SimulationError("the osc post script needs SIGNOFF_DIR and SIGNOFF_VDD "
                              "(run it through signoff)")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {vdd_text!r}") from None

    runs = DECK_RUNS if args.detection == "on" else DECK_RUNS[:1]
    curves, rings, failures, worst = {}, {}, [], 0.0
    for name in runs:
        bands, ring, power = read_deck_run(Path(workdir) / f"osc_{name}.dat", vdd)
        curves[name], rings[name] = bands, ring
        for index, (freqs, nodes) in enumerate(zip(bands, ring)):
            log(f"{name}, band {index}: " + " ".join(f"{f:.1f}" for f in freqs) + " MHz, ring "
                + " ".join(f"{f:.1f}" for f in nodes) + " MHz")
        log(f"{name}, band 3 at Vd 0: ring {power['vring']:.2f} mW, "
            f"bias and rdd {power['vbias']:.2f} mW, four d2s {power['vbuf']:.2f} mW")
        messages, gap = ring_mismatches(name, bands, ring)
        failures += messages
        worst = max(worst, gap)
        if name == "corner":
            corner_power = power
    if failures:
        points = f"{len(failures)} point" + ("s" if len(failures) > 1 else "")
        raise SimulationError(f"the phase outputs differ from the ring by more than "
                              f"{RING_MATCH_PCT:g} % at {points}: " + "; ".join(failures))

    result = figures(curves["corner"])
    result["ring_power_mw"] = corner_power["vring"]
    result["bias_power_mw"] = corner_power["vbias"]
    result["ring_fmax_mhz"] = rings["corner"][-1][-1]
    result["ring_gap_pct"] = worst
    if args.detection == "on":
        result.update(hold_figures(curves["corner"], curves["cold"], curves["hot"]))

    for key, value in result.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        sys.exit(1)
