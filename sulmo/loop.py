# ==============================================================================
# loop.py                      Closed-loop transistor bench and model comparison
# ==============================================================================
"""Lock of the whole transistor loop at N = 15 from preset band, code and filter
voltage after a 1 ns phase step, then the edge model from the same start."""

import os
import re
import sys

import numpy as np
from scipy.optimize import brentq

from sulmo import characterise_pump, measure, osc
from sulmo.model.edge import EdgeLoop
from sulmo.model.parameters import BANDS, Band, LoopParameters
from sulmo.ngspice import (SHUNT_NUDGES, Corner, cpu_seconds, read_wrdata, run, run_deck,
                           SimulationError, write_deck)

F_REF            = 40e6
T_REF            = 1 / F_REF
DIVIDE           = 15
PUMP_CODE        = 15
DCC_CODE         = 64
STEP             = 1e-9
STEP_TOLERANCE   = 0.1
LOCK_WINDOW      = 100e-12
HELD_CYCLES      = 40
RUN_TIME         = 3.0e-6
PRESET_TOLERANCE = 0.5e6
PRESET_STEPS     = 1
REF_EDGE         = 0.5e-9
CLEAR_AT         = 2.0e-9
CLEAR_WIDTH      = 2.0e-9
CLEAR_END        = CLEAR_AT + CLEAR_WIDTH + 2 * REF_EDGE
PUMP_SWEEP       = (-0.55, 0.11)

# ------------------------------------------------------------------------------
# Run-in
# ------------------------------------------------------------------------------
# The ring at the loop's own pump code takes about a reference cycle to settle
# after the start, so REF runs just ahead of the ring's edges for two cycles
# and the step is taken against the feedback edge of the settled ring.
RUN_IN_CYCLES    = 2
RUN_IN_ADVANCE   = 100e-12
PWL_PAIRS        = 8

# Each run of the whole deck ends this long after the feedback edge it needs
# last, and the start run stops at the first pause after two feedback edges a
# period apart.
RUN_TAIL         = 2.5e-9
START_LIMIT      = 2.2 * T_REF
START_PAUSE      = 2e-9

# ------------------------------------------------------------------------------
# Simulator settings of the whole deck
# ------------------------------------------------------------------------------
# The maximum step is 33 ps, 50 steps a cycle at 600 MHz, and 25 ps at ff.
# Under it the trapezoidal error test with the default trtol rejected a quarter
# of the time points, each after a full Newton solve, so trtol is raised and the
# maximum step bounds the error. At 33 ps the whole deck at ff and -40 C took
# 13 Newton iterations a time point and rejected 13 % of them; at 25 ps it
# takes 6.5 and rejects none, less than half the work. At tt and ss the 25 ps
# step takes a fifth more Newton iterations than 33 ps, and moves the power by
# 0.1 %.
# Device bypass must stay off: with it the ring of the whole deck ran at
# 262 MHz instead of 599 MHz.
TIME_STEPS       = {"tt": 1 / (50 * 600e6), "ss": 1 / (50 * 600e6)}
TIME_STEP        = 25e-12
OPTIONS          = "klu trtol=20"
RUN_TIMEOUT      = 3 * 3600

CLEAR_GATE       = "Vcleargate"
CHECK_LEAD       = 1e-12

PARENTS = ["spice/top/sulmo_div.spice", "spice/top/sulmo_dcc.spice", "spice/top/sulmo_pll.spice"]

# ------------------------------------------------------------------------------
# End of the run
# ------------------------------------------------------------------------------
# The run ends once its record shows the lock: the last HELD_CYCLES + GUARD_CYCLES
# errors within STOP_WINDOW, and the step response settled to 2 % of the step,
# the mean error of the last SETTLE_CYCLES against that of the SETTLE_CYCLES
# before within SETTLE_TOLERANCE. The loop's settling tail has a time constant
# of about 0.48 us at tt, about 19 cycles, so two 20-cycle means 20 ps apart
# leave about 30 ps to settle. The deck checks that every CHECK_CYCLES
# reference cycles, and RUN_TIME from the step bounds the run.
# STOP_WINDOW lies inside LOCK_WINDOW, so the judged count reaches HELD_CYCLES
# even where the record's own interpolation differs from the deck's by a
# few ps.
GUARD_CYCLES     = 5
STOP_WINDOW      = 90e-12
SETTLE_CYCLES    = 20
SETTLE_TOLERANCE = 0.02 * STEP
CHECK_CYCLES     = 5

# The phase error is judged where the detector decides, on the outputs of its
# REF and FB input buffers, which the pump bench and the edge model describe.
# At the pins REF arrives with the source's 0.4 ns edges and FB with the
# divider's 0.13 ns edges, and the first inverter of each buffer is slower on
# the slower edge, so the pins settle about 34 ps apart at tt. That skew is
# printed beside the judged figure.
DETECTOR_PROBES  = ("v(xpll.xpfd.rck)", "v(xpll.xpfd.fck)")
PIN_PROBES       = ("v(ref)", "v(fb)")


def log(text):
    print(text, file=sys.stderr, flush=True)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Whole transistor deck
# ------------------------------------------------------------------------------
def controls(vdd, band, pump_code, divide, dcc_code):
    levels = {"EN": 1, "RDDEN": 1, "PRE": 0, "DRST": 1, "DSWAP": 0, "STROBE": 0}
    levels.update({f"B{i}": b for i, b in enumerate(bits(band, 2))})
    levels.update({f"P{i}": b for i, b in enumerate(bits(pump_code, 5))})
    levels.update({f"N{i}": b for i, b in enumerate(bits(divide - 8, 3))})
    levels.update({f"D{i}": b for i, b in enumerate(bits(dcc_code, 7))})
    lines = [f"V{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in levels.items()]
    return "\n".join(lines)


def reference_pulses(rises, high, edge=REF_EDGE, width=T_REF / 2 - REF_EDGE):
    """PWL of REF pulses whose rising edges pass mid-supply at the times `rises`."""
    rises = measure._vector("reference edges", rises)
    high = measure._number("high level", high, positive=True)
    starts = rises - edge / 2
    if starts[0] <= 0:
        raise measure.MeasureError(f"reference edge at {rises[0]:.4e} s starts before time 0")
    if np.any(np.diff(starts) <= 2 * edge + width):
        raise measure.MeasureError("reference edges lie closer than one pulse")
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high),
                   (start + 2 * edge + width, 0.0)]
    pairs = [f"{time:.6e} {level:g}" for time, level in points]
    lines = [" ".join(pairs[i:i + PWL_PAIRS]) for i in range(0, len(pairs), PWL_PAIRS)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def loop_circuit(corner, band, vd_preset, ref_edges, pump_code=PUMP_CODE, clear=False):
    """The analog top with its reference, load and static controls.

    `clear` None leaves the clearing pulse to the deck, which turns it on at
    CLEAR_AT through the source CLEAR_GATE where the detector needs it.
    """
    vdd = corner.vdd
    if ref_edges is None:
        reference = "Vrefsrc refsrc refclr 0"
    else:
        reference = f"Vrefsrc refsrc refclr {reference_pulses(ref_edges, vdd)}"
    rise = CLEAR_AT + REF_EDGE
    fall = rise + CLEAR_WIDTH
    pulse = (f"pwl(0 0 {CLEAR_AT:.4e} 0 {rise:.4e} {vdd:g} {fall:.4e} {vdd:g} "
             f"{fall + REF_EDGE:.4e} 0)")
    if clear is None:
        reference += (f"\nVclearpulse clearpulse 0 {pulse}\n{CLEAR_GATE} cleargate 0 0"
                      f"\nBrefclr refclr 0 V = v(clearpulse) * v(cleargate)")
    elif clear:
        reference += f"\nVrefclr refclr 0 {pulse}"
    else:
        reference += "\nVrefclr refclr 0 0"
    pins = ("vdd 0 ref clkout ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en rdden b0 b1 p0 p1 p2 p3 p4 pre "
            "n0 n1 n2 d0 d1 d2 d3 d4 d5 d6 drst dswap strobe fb up dn cmp")
    vctp = vdd / 2 + vd_preset / 2
    vctn = vdd / 2 - vd_preset / 2
    return f"""
{standard_cells()}
Vdd vdd 0 {vdd:g}
Vload vload 0 {vdd:g}
{reference}
Rref refsrc ref 50
Cref ref 0 0.5p
Xpll {pins} sulmo_pll
* output load: a clkbuf_16 input and 50 fF
Xload clkout 0 0 vload vload loadout sky130_fd_sc_hd__clkbuf_16
Cload clkout 0 50f
{phase_loads()}
{controls(vdd, band, pump_code, DIVIDE, DCC_CODE)}
* Filter preset, and a 20 fC kick on O0P at once to start the ring. Holding
* O0P and O0N apart by .ic instead left ngspice without an operating point at
* ff and ss (gmin and source stepping failed, and the transient fallback ran
* past an hour).
.ic v(xpll.vctp)={vctp:.4f} v(xpll.vctn)={vctn:.4f}
Ikick 0 xpll.o0p PULSE(0 100u 10p 50p 50p 0.2n 1)
* Detector flip-flops cleared, as EN low leaves them. A release of EN would
* restart the bias, and the ring's first cycles then run slow by 2 %.
.ic v(xpll.xpfd.qu)=0 v(xpll.xpfd.qd)=0 v(xpll.xpfd.qbu)={vdd:g} v(xpll.xpfd.qbd)={vdd:g}
"""


def phase_loads():
    """Each phase pin's rated load: a clkbuf_2 input and 20 fF."""
    lines = ["* phase pin loads"]
    for pin in range(8):
        lines.append(f"Xph{pin} ph{pin} 0 0 vload vload phout{pin} sky130_fd_sc_hd__clkbuf_2")
        lines.append(f"Cph{pin} ph{pin} 0 20f")
    return "\n".join(lines)


def run_loop(corner, band, vd_preset, ref_edges, stop, name, probes, pump_code=PUMP_CODE,
             clear=False, control=None):
    """Run the whole deck to `stop`, or under `control`, which pauses the transient."""
    circuit = loop_circuit(corner, band, vd_preset, ref_edges, pump_code, clear)
    step = time_step(corner)
    analysis = control or f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
    probes = list(probes)
    deck = write_deck(corner, name, circuit, analysis, probes, PARENTS, OPTIONS)
    data = corner.workdir / f"{name}.dat"
    data.unlink(missing_ok=True)
    run_deck(corner, name, deck, RUN_TIMEOUT, paused=control is not None, nudges=SHUNT_NUDGES)
    return read_wrdata(data, len(probes), probes)


def time_step(corner):
    return TIME_STEPS.get(corner.name, TIME_STEP)


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    return f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# Band characterisation
# ------------------------------------------------------------------------------
CURVE_POINTS = np.array([-0.4, 0.0, 0.4])


def band_curve(corner, band, points=CURVE_POINTS):
    """Frequency of the band at each Vd, on the oscillator bench's circuit."""
    frequencies, _ = osc.simulate(corner, band, True, True, points, name=f"curve_band{band}")
    return np.asarray(points), frequencies * 1e6


def vd_probes(prefix="xpll."):
    """Control voltage and the series capacitor's voltage of the filter."""
    return [f"v({prefix}vctp)", f"v({prefix}vctn)", f"v({prefix}xlf.zp)", f"v({prefix}xlf.zn)"]


def filter_state(data, prefix="xpll."):
    vctp, vctn, zp, zn = vd_probes(prefix)
    return data[vctp] - data[vctn], data[zp] - data[zn]


def settled_frequency(fb_edges, times, vd, vd_preset, gain, divide=DIVIDE):
    """Ring frequency over the last feedback period, referred to the preset Vd.

    The pump's small corrections move Vd during the run-in, so the mean Vd of
    the period is taken back to the preset through the band's gain.
    Returns the frequency and that mean Vd.
    """
    fb_edges = measure._vector("feedback edges", fb_edges, minimum=2)
    times = measure._vector("sample times", times, minimum=2)
    vd = measure._vector("control voltages", vd, minimum=2)
    vd_preset = measure._number("preset Vd", vd_preset)
    gain = measure._number("oscillator gain", gain, positive=True)
    if times.shape != vd.shape:
        raise measure.MeasureError(f"{times.size} sample times and {vd.size} control voltages")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("edge or sample times do not increase strictly")
    begin, end = fb_edges[-2], fb_edges[-1]
    inside = (times > begin) & (times < end)
    if begin < times[0] or end > times[-1] or np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the samples do not cover the last feedback period")
    grid = np.concatenate([[begin], times[inside], [end]])
    mean_vd = np.trapezoid(np.interp(grid, times, vd), grid) / (end - begin)
    return divide / (end - begin) - gain * (mean_vd - vd_preset), float(mean_vd)


def run_in_edges(first_edge, earliest=0.0, advance=RUN_IN_ADVANCE, cycles=RUN_IN_CYCLES, period=T_REF):
    """REF edges of the run-in, each `advance` ahead of the ring's expected feedback edge."""
    first_edge = measure._number("first feedback edge", first_edge, positive=True)
    edges = first_edge - advance + period * np.arange(cycles)
    if edges[0] - REF_EDGE / 2 < max(earliest, 0.0) or edges[0] - REF_EDGE / 2 <= 0:
        raise SimulationError(f"first feedback edge at {first_edge * 1e9:.3f} ns leaves no room "
                              f"for the run-in")
    return edges


def stepped_edges(early_edges, settled_edge, step, stop, period=T_REF):
    """Run-in edges, then a steady train from `step` ahead of the settled feedback edge."""
    early_edges = measure._vector("run-in edges", early_edges)
    step_edge = measure._number("settled feedback edge", settled_edge) - step
    if step_edge - early_edges[-1] < period / 2:
        raise measure.MeasureError(f"the step edge at {step_edge:.4e} s follows the run-in "
                                   f"by less than half a period")
    if stop <= step_edge:
        raise measure.MeasureError("the run stops before the step")
    train = step_edge + period * np.arange(int((stop - step_edge) // period) + 1)
    return np.concatenate([early_edges, train]), step_edge


def settled_start(corner, band, vd_preset, gain):
    """Run-in of the whole deck at the loop's pump code: the settled edge and frequency."""
    first_edge, clear = first_feedback_edge(corner, band, vd_preset)
    early = run_in_edges(first_edge, earliest_reference(clear))
    stop = early[-1] + T_REF + RUN_TAIL
    data = run_loop(corner, band, vd_preset, early, stop, "loop_run_in",
                    ["v(fb)"] + vd_probes(), clear=clear)
    return run_in_state(data, corner.vdd, early, vd_preset, gain, clear, first_edge)


def run_in_state(data, vdd, early, vd_preset, gain, clear, first_edge):
    """Settled feedback edge and free-running frequency from a record's run-in."""
    t = data["time"]
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > early[0] - T_REF / 4][:RUN_IN_CYCLES + 1]
    if fb_edges.size < RUN_IN_CYCLES + 1:
        raise SimulationError(f"{fb_edges.size} feedback edges in the run-in, "
                              f"{RUN_IN_CYCLES + 1} needed")
    offsets = fb_edges[:RUN_IN_CYCLES] - early
    if np.any(np.abs(offsets) > T_REF / 4):
        raise SimulationError("the run-in's feedback edges do not follow its REF edges")
    vd, _ = filter_state(data)
    free, mean_vd = settled_frequency(fb_edges, t, vd, vd_preset, gain)
    log(f"run-in: first edge {first_edge * 1e9:.3f} ns, feedback edges "
        f"{', '.join(f'{e * 1e9:.3f}' for e in fb_edges)} ns, "
        f"{DIVIDE / (fb_edges[-1] - fb_edges[-2]) / 1e6:.2f} MHz at mean Vd {mean_vd:+.4f} V, "
        f"{free / 1e6:.2f} MHz at the preset {vd_preset:+.4f} V"
        + (", DN cleared by an early REF pulse" if clear else ""))
    return {"clear": clear, "first": first_edge, "early": early, "settled": fb_edges[-1],
            "free": free}


def detector_control(vdd, stop, step=TIME_STEP):
    """Transient lines that stop at CLEAR_AT and turn the clearing pulse on where DN is set.

    The flip-flops' internal nodes follow the operating point, not the cleared
    outputs, and one of them can set DN within the first ns. A REF pulse then
    clears it through the reset path. UP set that way could only be cleared by
    an early FB edge, so the run stops there and the bench with it.
    """
    return f"""
let level = {vdd / 2:g}
let check = {CLEAR_AT - CHECK_LEAD:.6e}
stop when time > $&check
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let last = length(time) - 1
let done = 0
let cleared = 0
if v(up)[last] > level
  let done = 1
end
if v(dn)[last] > level
  if done < 0.5
    alter {CLEAR_GATE.lower()} dc = 1
    let cleared = 1
  end
end
"""


def run_end(stop, step):
    """Control lines that end a paused run at its stop time or where it no longer advances."""
    return f"""  if reached > {stop - step:.6e}
    let done = 1
  end
  if reached <= previous
    let done = 1
  end
  let previous = reached
"""


def start_control(stop, step=TIME_STEP, pause=START_PAUSE, period=T_REF):
    """Lines after the detector check that end the run once two FB edges lie a period apart.

    Edges are taken on the time points and counted from the end of the
    clearing pulse, where the deck has sent one.
    """
    return f"""
let earliest = {CLEAR_END:.6e} * cleared
let previous = 0
let check = {0.75 * period:.6e}
while done < 0.5
  delete all
  stop when time > $&check
  resume
  let last = length(time) - 1
  let reached = time[last]
  let high = v(fb) gt level
  let edge = time[1,last] * ((high[1,last] - high[0,last - 1]) gt 0.5)
  let edge = edge * (edge gt earliest)
  let latest = vecmax(edge)
  let pair = edge * (edge gt (latest - {1.25 * period:.6e})) * (edge lt (latest - {0.75 * period:.6e}))
  if vecmax(pair) > 0
    let done = 1
  end
{run_end(stop, step)}  let check = reached + {pause:.6e}
end
"""


RESUME_CONTROL = """
if done < 0.5
  delete all
  resume
end
"""


def detector_as_started(data, vdd):
    """DN at the deck's detector check, once the record shows it cleared exactly then."""
    t = data["time"]
    at = int(np.searchsorted(t, CLEAR_AT - CHECK_LEAD, side="right"))
    if at < 1 or at >= t.size:
        raise SimulationError("the run holds no sample at the detector check")
    up = data["v(up)"][at] > vdd / 2
    down = data["v(dn)"][at] > vdd / 2
    if up:
        raise SimulationError("the detector starts with UP set, which no REF pulse can clear")
    cleared = bool(np.max(data["v(refclr)"]) > vdd / 2)
    if cleared != down:
        raise SimulationError(f"the run {'sent' if cleared else 'left out'} the clearing pulse "
                              f"with DN {int(down)} at its check")
    return bool(down)


def first_feedback_edge(corner, band, vd_preset):
    """First FB edge of the deck at the loop's own pump code before any REF edge, and DN.

    The pump code changes the operating point and with it the ring's start, so
    every start measurement runs at the loop's own code. The second value is
    True where the run cleared DN.
    """
    step = time_step(corner)
    control = (detector_control(corner.vdd, START_LIMIT, step)
               + start_control(START_LIMIT, step))
    start = run_loop(corner, band, vd_preset, None, START_LIMIT, "loop_start",
                     ["v(fb)", "v(up)", "v(dn)", "v(refclr)"], clear=None, control=control)
    clear = detector_as_started(start, corner.vdd)
    edges = measure.crossings(start["time"], start["v(fb)"], corner.vdd / 2)
    return periodic_edge(edges[edges > earliest_reference(clear)]), clear


def periodic_edge(edges, period=T_REF, tolerance=0.25):
    """First feedback edge that the next one follows by about a reference period.

    The divider's power-up state can toggle FB within the first ns, before the
    ring has counted a cycle, and that edge is no grid point of the ring.
    """
    edges = np.asarray(edges, dtype=float)
    for first, second in zip(edges[:-1], edges[1:]):
        if abs(second - first - period) <= tolerance * period:
            return float(first)
    raise SimulationError(f"no two feedback edges a reference period apart in the start run "
                          f"({', '.join(f'{e * 1e9:.3f}' for e in edges)} ns)")


def preset_from_curve(points, frequencies, target):
    """Vd that gives the target, and the gain there, by linear interpolation."""
    vd = float(np.interp(target, frequencies, points))
    upper = int(np.clip(np.searchsorted(points, vd), 1, len(points) - 1))
    gain = (frequencies[upper] - frequencies[upper - 1]) / (points[upper] - points[upper - 1])
    return vd, float(gain)


def choose_band(corner, target):
    """The band the search keeps: Vd = 0 nearest the target, among bands that reach it."""
    reaching = {}
    for band in (3, 2, 1, 0):
        points, frequencies = band_curve(corner, band)
        log(f"band {band}: " + ", ".join(f"{v:+.2f} V {f / 1e6:.1f} MHz"
                                         for v, f in zip(points, frequencies)))
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError(f"band {band} does not rise with Vd: {frequencies / 1e6}")
        if frequencies[0] <= target <= frequencies[-1]:
            reaching[band] = (points, frequencies)
        if frequencies[len(points) // 2] <= target:
            break
    if not reaching:
        raise SimulationError(f"no band reaches {target / 1e6:.1f} MHz within "
                              f"{CURVE_POINTS[0]:+.1f} to {CURVE_POINTS[-1]:+.1f} V")
    center = len(CURVE_POINTS) // 2
    band = min(reaching, key=lambda b: (abs(reaching[b][1][center] - target), b))
    return band, reaching[band]


def earliest_reference(clear):
    return CLEAR_END if clear else 0.0


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def step_error_pct(transistor, model, step, period=T_REF):
    """100 max |e - m| / step over the reference edges of both records.

    Each record is (REF edge times, phase errors). Every edge of the transistor
    record must meet one model edge within a quarter period, the transistor
    record must hold one edge every period, and the model record must cover it.
    """
    step = measure._number("step", step, positive=True)
    period = measure._number("period", period, positive=True)
    records = []
    for name, record in (("transistor", transistor), ("model", model)):
        try:
            times, errors = record
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{name} record is not a pair of edge times "
                                       f"and errors") from None
        times = measure._vector(f"{name} edge times", times, minimum=2)
        errors = measure._vector(f"{name} phase errors", errors, minimum=2)
        if times.shape != errors.shape:
            raise measure.MeasureError(f"{name} record holds {times.size} edges "
                                       f"and {errors.size} errors")
        if np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"{name} edge times do not increase strictly")
        records.append((times, errors))
    (t_times, t_errors), (m_times, m_errors) = records

    tolerance = period / 4
    gaps = np.diff(t_times)
    if np.any(np.abs(gaps - period) > tolerance):
        at = int(np.argmax(np.abs(gaps - period)))
        raise measure.MeasureError(f"transistor record skips or doubles an edge after "
                                   f"{t_times[at]:.4e} s")
    nearest = np.clip(np.searchsorted(m_times, t_times), 1, m_times.size - 1)
    before = m_times[nearest - 1]
    after = m_times[nearest]
    index = np.where(np.abs(t_times - before) <= np.abs(after - t_times), nearest - 1, nearest)
    distance = np.abs(m_times[index] - t_times)
    if np.any(distance > tolerance):
        at = int(np.argmax(distance))
        raise measure.MeasureError(f"no model edge within {tolerance:.3e} s of the transistor "
                                   f"edge at {t_times[at]:.4e} s")
    if np.unique(index).size != index.size:
        raise measure.MeasureError("two transistor edges meet the same model edge")
    return float(100 * np.max(np.abs(t_errors - m_errors[index])) / step)


def pump_vd_point(vd):
    """The point of the pump bench's Vd sweep nearest the lock point."""
    start, spacing = PUMP_SWEEP
    count = int(round(-2 * start / spacing))
    index = int(np.clip(round((vd - start) / spacing), 0, count))
    return round(start + index * spacing, 6)


def model_parameters(corner, band, points, frequencies, vd_free, f_free, vd_lock):
    """Loop parameters from this bench's own measurements at this corner."""
    # The band curve comes from the oscillator circuit, which loads the ring a
    # little less than the whole deck does, so it is scaled to pass through the
    # whole deck's own free-running point.
    curve = Band(points, frequencies)
    scale = f_free / curve.frequency(vd_free)
    curve = Band(points, np.asarray(frequencies) * scale)

    up, down = characterise_pump.pump_current(corner, PUMP_CODE, vd=pump_vd_point(vd_lock))
    reset = characterise_pump.reset_pulse(corner)
    passive = characterise_pump.filter_values(corner)
    log(f"model: curve scaled by {scale:.5f}, UP {up * 1e6:.3f} uA, DN {down * 1e6:.3f} uA, "
        f"reset {reset * 1e12:.1f} ps, R {passive['r_ohm']:.0f} Ohm, "
        f"Cs {passive['c_series_f'] * 1e12:.3f} pF, Cp {passive['c_shunt_f'] * 1e12:.3f} pF")

    # Only the band in use is measured here. The edge model never leaves the
    # band it is given, so that curve fills every slot.
    parameters = LoopParameters(bands=[curve] * BANDS,
                                icp_unit=(up + down) / 2 / PUMP_CODE,
                                icp_offset=up - down,
                                r_filter=passive["r_ohm"],
                                c_series=passive["c_series_f"],
                                c_shunt=passive["c_shunt_f"],
                                reset_pulse=reset,
                                f_ref=F_REF)
    return parameters, {"up": up, "down": down, "reset": reset, **passive}


def model_errors(parameters, band, vd, vc, first_error, span):
    """Phase errors of the edge model from the transistor record's state at its first judged edge.

    The model starts at that REF edge with the record's Vd and series capacitor
    voltage, and its ring phase is set so that its feedback edge follows REF by
    `first_error`, as the record's does. Times are returned from that edge.
    """
    def started(phase):
        model = EdgeLoop(parameters, band, DIVIDE, PUMP_CODE, vd=vd)
        model.vc = float(vc)
        model.ring_high = True
        model.phase = phase
        return model

    def first_rise(phase):
        model = started(phase)
        model.ref_edge(0.0)
        rises = [time for time, name, level in model.advance(T_REF / 2) if name == "fb" and level]
        return rises[0] if rises else T_REF / 2

    late, early = DIVIDE // 2, DIVIDE
    if not first_rise(early) < first_error < first_rise(late):
        raise SimulationError(f"no ring phase of the edge model gives a first error of "
                              f"{first_error * 1e12:.0f} ps")
    phase = brentq(lambda x: first_rise(x) - first_error, late, early, xtol=1e-12)
    result = started(phase).run(span + T_REF / 2, ref_delay=0.0)
    return measure.phase_errors(result["ref"], result["fb"], T_REF)


def judged_record(data, level, step_edge, probes=DETECTOR_PROBES, prefix="xpll."):
    """Phase errors from the step edge on, read on a (REF, FB) probe pair, and Vd and Vc there."""
    t = data["time"]
    reference, feedback = probes
    ref_edges = measure.crossings(t, data[reference], level)
    ref_edges = ref_edges[ref_edges > step_edge - T_REF / 4]
    times, errors = measure.phase_errors(ref_edges, measure.crossings(t, data[feedback], level),
                                         T_REF)
    if abs(times[0] - step_edge) > T_REF / 4:
        raise SimulationError(f"the first judged REF edge at {times[0] * 1e9:.3f} ns is not "
                              f"the step edge at {step_edge * 1e9:.3f} ns")
    vd, vc = filter_state(data, prefix)
    return times, errors, float(np.interp(times[0], t, vd)), float(np.interp(times[0], t, vc))


# ------------------------------------------------------------------------------
# Lock shown by the record
# ------------------------------------------------------------------------------
def lock_shown(errors, held=HELD_CYCLES + GUARD_CYCLES, window=STOP_WINDOW,
               settle=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE):
    """(shown, change): the last `held` errors within `window` and the step settled.

    `change` is the mean of the last `settle` errors less the mean of the
    `settle` before them, or None while the record is shorter than
    max(held, 2 settle).
    """
    errors = measure._vector("phase errors", errors, minimum=0)
    held = int(held)
    settle = int(settle)
    window = measure._number("window", window, positive=True)
    tolerance = measure._number("tolerance", tolerance, positive=True)
    if held < 1 or settle < 1:
        raise measure.MeasureError("held and settle must be whole numbers of cycles")
    if errors.size < max(held, 2 * settle):
        return False, None
    change = float(np.mean(errors[-settle:]) - np.mean(errors[-2 * settle:-settle]))
    inside = bool(np.all(np.abs(errors[-held:]) < window))
    return inside and abs(change) < tolerance, change


def lock_control(vdd, step_edge, stop, step, probes=DETECTOR_PROBES,
                 held=HELD_CYCLES + GUARD_CYCLES, window=STOP_WINDOW, settle=SETTLE_CYCLES,
                 tolerance=SETTLE_TOLERANCE, every=CHECK_CYCLES, period=T_REF):
    """Transient lines that end the run once its record shows the lock, as lock_shown.

    Each REF edge of the train from `step_edge` on is measured once, half a
    period after it, against the first FB edge from a quarter period before
    it. The run pauses every `every` edges and ends at the first pause whose
    record shows the lock, or at `stop`. Its last line in the log reads
    "lock check: shown S, edges K, change C s, at T s".
    """
    reference, feedback = probes
    edges = int((stop - step_edge) // period) + 1
    need = max(held, 2 * settle)
    return f"""
let level = {vdd / 2:g}
let period = {period:.6e}
let first = {step_edge:.6e}
let errors = vector({edges})
let measured = 0
let done = 0
let shown = 0
let change = 0
let previous = 0
let check = first + {every - 0.5} * period
stop when time > $&check
tran {step:.4e} {stop:.4e} 0 {step:.4e}
while done < 0.5
  let last = length(time) - 1
  let reached = time[last]
  let edge = first + measured * period
  while edge + period / 2 <= reached
    if measured > {edges - 1}
      break
    end
    let td = edge - period / 4
    let refedge = -1
    let fbedge = -1
    meas tran refedge when {reference}=$&level rise=1 td=$&td
    meas tran fbedge when {feedback}=$&level rise=1 td=$&td
    if refedge < 0
      echo "lock check: no REF edge after $&td s"
      let done = 1
      break
    end
    if fbedge < 0
      echo "lock check: no FB edge after $&td s"
      let done = 1
      break
    end
    let errors[measured] = fbedge - refedge
    let measured = measured + 1
    let edge = first + measured * period
  end
  if measured >= {need}
    let newer = mean(errors[measured - {settle}, measured - 1])
    let older = mean(errors[measured - {2 * settle}, measured - {settle + 1}])
    let change = newer - older
    let worst = vecmax(abs(errors[measured - {held}, measured - 1]))
    if worst < {window:.6e}
      if abs(change) < {tolerance:.6e}
        let shown = 1
        let done = 1
      end
    end
  end
{run_end(stop, step)}  if done < 0.5
    let check = first + (measured + {every - 0.5}) * period
    delete all
    stop when time > $&check
    resume
  end
end
echo "lock check: shown $&shown, edges $&measured, change $&change s, at $&reached s"
"""


LOCK_CHECK = re.compile(r"^lock check: shown (\S+), edges (\S+), change (\S+) s, at (\S+) s\s*$",
                        re.MULTILINE)


def lock_check(log_text):
    """(shown, edges, change, time) from the last lock-check line of a run's log."""
    found = LOCK_CHECK.findall(log_text)
    if not found:
        raise SimulationError("the run's log holds no lock-check line")
    try:
        shown, edges, change, reached = (float(value) for value in found[-1])
    except ValueError:
        raise SimulationError(f"the lock-check line is garbled: {found[-1]}") from None
    return bool(shown > 0.5), int(round(edges)), change, reached


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
LOOP_PROBES = list(PIN_PROBES + DETECTOR_PROBES) + ["i(vdd)"] + vd_probes()


def whole_run(corner, band, vd_preset, start):
    """The whole deck from its run-in through the 1 ns step until its record shows the lock."""
    step = time_step(corner)
    stop = start["settled"] - STEP + RUN_TIME
    edges, step_edge = stepped_edges(start["early"], start["settled"], STEP, stop)
    control = lock_control(corner.vdd, step_edge, stop, step)
    data = run_loop(corner, band, vd_preset, edges, stop, "loop", LOOP_PROBES,
                    clear=start["clear"], control=control)
    check = lock_check((corner.workdir / "loop.log").read_text(errors="replace"))
    return data, step_edge, check


def main():
    corner = Corner.from_env()
    started = cpu_seconds()
    target = DIVIDE * F_REF
    if sys.argv[1:]:
        sys.exit("usage: python3 -m sulmo.loop")

    band, (points, frequencies) = choose_band(corner, target)
    vd_preset, gain = preset_from_curve(points, frequencies, target)
    log(f"band {band}, preset Vd {vd_preset:+.4f} V, Kv {gain / 1e6:.1f} MHz/V, "
        f"{cpu_seconds() - started:.0f} s of CPU so far")

    # The whole deck loads the ring a little more than the bench does, so the
    # preset is corrected from its own settled frequency.
    start = settled_start(corner, band, vd_preset, gain)
    vd_free, free = vd_preset, start["free"]
    for _ in range(PRESET_STEPS):
        if abs(free - target) <= PRESET_TOLERANCE:
            break
        vd_preset += (target - free) / gain
        start = settled_start(corner, band, vd_preset, gain)
        vd_free, free = vd_preset, start["free"]
    log(f"run-in done, {cpu_seconds() - started:.0f} s of CPU so far")

    # model parameters first, so that a failed block run stops the bench early
    parameters, fitted = model_parameters(corner, band, points, frequencies, vd_free, free,
                                           vd_preset)
    log(f"block fit done, {cpu_seconds() - started:.0f} s of CPU so far")

    # whole transistor loop
    before = cpu_seconds()
    data, step_edge, (shown, checked, _, _) = whole_run(corner, band, vd_preset, start)
    transistor_cpu = cpu_seconds() - before
    t = data["time"]
    level = corner.vdd / 2
    times, errors, vd_start, vc_start = judged_record(data, level, step_edge)
    pin_times, pin_errors, _, _ = judged_record(data, level, step_edge, PIN_PROBES)
    if errors.size < HELD_CYCLES + 5:
        raise SimulationError(f"only {errors.size} reference cycles with a feedback edge")
    if abs(errors[0] - STEP) > STEP_TOLERANCE * STEP:
        raise SimulationError(f"the run starts {errors[0] * 1e12:.0f} ps from REF at the "
                              f"detector, not {STEP * 1e12:.0f} ps")
    held = measure.cycles_held(errors, LOCK_WINDOW)
    last = errors[-HELD_CYCLES:]
    settled, settle_change = lock_shown(errors)
    log(f"initial error {errors[0] * 1e12:.0f} ps, Vd {vd_start:+.4f} V, Vc {vc_start:+.4f} V, "
        f"run {transistor_cpu:.0f} s, ended at {(t[-1] - step_edge) * 1e6:.3f} us after the step "
        f"({'lock shown' if shown else 'at its limit'}, {checked} edges checked in the deck)")

    # model from the same start
    before = cpu_seconds(children=False)
    model_times, model_error = model_errors(parameters, band, vd_start, vc_start, errors[0],
                                            times[-1] - times[0])
    model_cpu = cpu_seconds(children=False) - before
    agreement = step_error_pct((times - times[0], errors), (model_times, model_error), STEP)

    np.savetxt(corner.workdir / "phase_error.txt",
               np.column_stack([times, errors, np.interp(times, pin_times, pin_errors)]),
               header="reference edge at the detector (s), feedback minus reference at the "
                      "detector's input buffers (s), the same at the pins REF and FB (s), "
                      "whole transistor loop")
    np.savetxt(corner.workdir / "model_phase_error.txt",
               np.column_stack([model_times + times[0], model_error]),
               header="reference edge (s), feedback minus reference (s), edge model")

    power = measure.average_power(t, data["i(vdd)"], corner.vdd, times[-HELD_CYCLES], times[-1])
    print(f"band = {band}")
    print(f"free_mhz = {free / 1e6:.2f}")
    print(f"vd_preset_v = {vd_preset:.4f}")
    print(f"kv_mhz_per_v = {gain / 1e6:.2f}")
    print(f"pump_up_ua = {fitted['up'] * 1e6:.3f}")
    print(f"pump_down_ua = {fitted['down'] * 1e6:.3f}")
    print(f"reset_pulse_ps = {fitted['reset'] * 1e12:.1f}")
    print(f"step_ps = {errors[0] * 1e12:.1f}")
    print(f"vd_start_v = {vd_start:.4f}")
    print(f"lock_cycles = {held}")
    print(f"phase_error_ps = {np.mean(last) * 1e12:.2f}")
    pin_error = np.mean(pin_errors[-HELD_CYCLES:])
    print(f"pin_phase_error_ps = {pin_error * 1e12:.2f}")
    print(f"input_skew_ps = {(pin_error - np.mean(last)) * 1e12:.2f}")
    print(f"settle_change_ps = {settle_change * 1e12:.2f}")
    print(f"settled = {int(settled)}")
    print(f"run_us = {(t[-1] - step_edge) * 1e6:.3f}")
    print(f"step_error_pct = {agreement:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"transistor_cpu_minutes = {transistor_cpu / 60:.2f}")
    print(f"model_cpu_seconds = {model_cpu:.3f}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
