# ==============================================================================
# loop.py                      Closed-loop transistor bench and model comparison
# ==============================================================================
"""Lock of the whole transistor loop at N = 15 from preset band, code and filter
voltage after a 1 ns phase step, then the edge model from the same start."""

import os
import resource
import sys

import numpy as np

from sulmo import characterise_pump, measure, osc
from sulmo.model.edge import EdgeLoop
from sulmo.model.parameters import BANDS, Band, LoopParameters
from sulmo.ngspice import Corner, run, SimulationError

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
# Simulator settings of the whole deck
# ------------------------------------------------------------------------------
# The maximum step holds 50 steps a ring cycle. Under it the trapezoidal error
# test with the default trtol rejected a quarter of the time points, each after
# a full Newton solve, so trtol is raised and the maximum step bounds the error.
# Device bypass must stay off: with it the ring of the whole deck ran at
# 262 MHz instead of 599 MHz.
STEPS_PER_CYCLE  = 50
RING_MAX_HZ      = 600e6
TIME_STEP        = 1 / (STEPS_PER_CYCLE * RING_MAX_HZ)
OPTIONS          = "klu trtol=20"
RUN_TIMEOUT      = 3 * 3600

PARENTS = ["spice/top/sulmo_div.spice", "spice/top/sulmo_dcc.spice", "spice/top/sulmo_pll.spice"]

# ------------------------------------------------------------------------------
# Two-run form
# ------------------------------------------------------------------------------
# At these corners the whole transistor run would pass its CPU budget. The
# settling run then has a behavioural oscillator and divider fitted to this
# corner's band curve, and a short run of the whole deck, started in lock,
# shows the count and the sign of the correction.
TWO_RUN_CORNERS  = ("ff",)
SHORT_CYCLES     = 10
SHORT_OFFSET     = 200e-12
SETTLING_STEP    = 50e-12
FB_SHARPNESS     = 20


def cpu_seconds(children=True):
    used = resource.getrusage(resource.RUSAGE_SELF)
    total = used.ru_utime + used.ru_stime
    if children:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        total += used.ru_utime + used.ru_stime
    return total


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


def loop_circuit(corner, band, vd_preset, ref_delay, pump_code=PUMP_CODE, clear=False):
    """The analog top with its reference, load and static controls."""
    vdd = corner.vdd
    if ref_delay is None:
        reference = "Vrefsrc refsrc refclr 0"
    else:
        reference = (f"Vrefsrc refsrc refclr pulse(0 {vdd:g} {ref_delay:.6e} {REF_EDGE:g} "
                     f"{REF_EDGE:g} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})")
    if clear:
        rise = CLEAR_AT + REF_EDGE
        fall = rise + CLEAR_WIDTH
        reference += (f"\nVrefclr refclr 0 pwl(0 0 {CLEAR_AT:.4e} 0 {rise:.4e} {vdd:g} "
                      f"{fall:.4e} {vdd:g} {fall + REF_EDGE:.4e} 0)")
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
* filter preset, and ring stage 0 unbalanced so that the ring starts at once
.ic v(xpll.vctp)={vctp:.4f} v(xpll.vctn)={vctn:.4f} v(xpll.o0p)={vdd:g} v(xpll.o0n)={vdd - 0.4:g}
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


def run_loop(corner, band, vd_preset, ref_delay, stop, name, probes, pump_code=PUMP_CODE,
             clear=False):
    return run(corner, name, loop_circuit(corner, band, vd_preset, ref_delay, pump_code, clear),
               f"tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}", probes,
               includes=PARENTS, options=OPTIONS, timeout=RUN_TIMEOUT)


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


def free_frequency(corner, band, vd_preset):
    """Feedback edges and the oscillator frequency of the whole deck with the pump at code 0."""
    free = run_loop(corner, band, vd_preset, None, 2.8 * T_REF, "loop_free", ["v(fb)"],
                    pump_code=0)
    edges = measure.crossings(free["time"], free["v(fb)"], corner.vdd / 2)
    if edges.size < 3:
        raise SimulationError(f"{edges.size} feedback edges in the free-running start")
    return edges, DIVIDE / (edges[2] - edges[1])


def detector_clear_needed(corner, band, vd_preset):
    """True when DN is set just after the start, so that a REF pulse must clear it.

    The flip-flops' internal nodes follow the operating point, not the cleared
    outputs, and one of them can set DN within the first ns. A REF pulse then
    clears it through the reset path. UP set that way could only be cleared by
    an early FB edge, so it stops the bench.
    """
    start = run_loop(corner, band, vd_preset, None, CLEAR_AT, "loop_detector", ["v(up)", "v(dn)"])
    up = start["v(up)"][-1] > corner.vdd / 2
    down = start["v(dn)"][-1] > corner.vdd / 2
    if up:
        raise SimulationError("the detector starts with UP set, which no REF pulse can clear")
    return bool(down)


def first_feedback_edge(corner, band, vd_preset, clear):
    """First FB edge of the deck at the loop's own pump code, before any REF edge.

    The pump code changes the operating point and with it the ring's start, so
    this edge can lie several ns from the one of the free-running run at code 0.
    """
    start = run_loop(corner, band, vd_preset, None, 1.1 * T_REF, "loop_start", ["v(fb)"],
                     clear=clear)
    edges = measure.crossings(start["time"], start["v(fb)"], corner.vdd / 2)
    edges = edges[edges > earliest_reference(clear)]
    if edges.size < 1:
        raise SimulationError("no feedback edge in the first reference period")
    return edges[0]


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


def reference_delay(fb_edges, lead=STEP, earliest=0.0):
    """Start of the reference pulse whose mid-edge leads the first feedback edge by `lead`.

    REF must come first, since a feedback edge alone sets DN until the next REF
    edge and pulls the ring down by several per cent. It must also come after
    `earliest`, the end of any clearing pulse.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 1:
        raise SimulationError("no feedback edge to place the step against")
    delay = fb_edges[0] - lead - REF_EDGE / 2
    if delay < earliest:
        raise SimulationError(f"first feedback edge at {fb_edges[0] * 1e9:.3f} ns leaves no room "
                              f"for a {lead * 1e9:g} ns lead")
    return delay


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


def model_errors(parameters, band, vd_preset, first_error, span):
    """Phase errors of the edge model from the transistor run's start.

    The model's first REF edge is placed `first_error` ahead of its first
    feedback edge, as the transistor run's is, so the divider delay drops out.
    Times are returned from that first REF edge.
    """
    # Without REF the detector holds DN after the first feedback edge, so only
    # that first edge of the probe is a free-running one.
    probe = EdgeLoop(parameters, band, DIVIDE, PUMP_CODE, vd=vd_preset)
    rises = [time for time, name, level in probe.advance(1.5 * T_REF) if name == "fb" and level]
    if not rises:
        raise SimulationError("the edge model gave no feedback edge in its free run")
    ref_delay = rises[0] - first_error
    if ref_delay < 0:
        raise SimulationError(f"the edge model's first feedback edge at {rises[0] * 1e9:.3f} ns "
                              f"leaves no room for the step")
    model = EdgeLoop(parameters, band, DIVIDE, PUMP_CODE, vd=vd_preset)
    result = model.run(ref_delay + span + T_REF / 2, ref_delay=ref_delay)
    times, errors = measure.phase_errors(result["ref"], result["fb"], T_REF)
    return times - ref_delay, errors


# ------------------------------------------------------------------------------
# Settling run with a behavioural oscillator and divider
# ------------------------------------------------------------------------------
def fitted_curve(points, frequencies, vd_free, f_free):
    """Quadratic f(Vd) through the band curve, scaled to the whole deck's free-running point."""
    coefficients = np.polyfit(points, frequencies, 2)
    return coefficients * f_free / np.polyval(coefficients, vd_free)


def settling_circuit(corner, coefficients, vd_preset, ref_delay, pump_code=PUMP_CODE):
    """Bias, detector, pump and filter on transistors; oscillator and divider behavioural.

    A quadrature pair turns once a feedback cycle at f(Vd) / N, so its phase never
    grows large, and FB is a steep function of its sine. It starts at -90 degrees,
    so FB rises first a quarter of a feedback cycle in.
    """
    vdd = corner.vdd
    c2, c1, c0 = coefficients
    vd = "(v(vctp) - v(vctn))"
    omega = f"(6.283185307 / {DIVIDE} * ({c0:.6e} + {c1:.6e} * {vd} + {c2:.6e} * {vd} * {vd}))"
    vctp = vdd / 2 + vd_preset / 2
    vctn = vdd / 2 - vd_preset / 2
    codes = "\n".join(f"Vp{i} p{i} 0 {vdd * b:g}" for i, b in enumerate(bits(pump_code, 5)))
    reference = (f"Vrefsrc refsrc 0 pulse(0 {vdd:g} {ref_delay:.6e} {REF_EDGE:g} {REF_EDGE:g} "
                 f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})")
    return f"""
Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
Vpre pre 0 0
{codes}
{reference}
Rref refsrc ref 50
Cref ref 0 0.5p

* bias, with the detection bias input as a pfet diode on IRDD
Xbias vdd 0 en irdd icp sulmo_bias
XPirdd irdd irdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpfd vdd 0 ref fb en up upb dn dnb sulmo_pfd
Xcp vdd 0 up upb dn dnb icp p0 p1 p2 p3 p4 pre en vctp vctn sulmo_cp
Xlf vctp vctn 0 sulmo_lf

* nets between blocks
Cw_irdd irdd 0 10f
Cw_icp  icp  0 10f
Cw_up   up   0 10f
Cw_upb  upb  0 10f
Cw_dn   dn   0 10f
Cw_dnb  dnb  0 10f
Cw_vctp vctp 0 10f
Cw_vctn vctn 0 10f
Cw_fb   fb   0 10f
Cw_ref  ref  0 10f

* behavioural oscillator and divider
Cx osx 0 1n
Cy osy 0 1n
Bx 0 osx I = -1n * {omega} * v(osy)
By 0 osy I = 1n * {omega} * v(osx)
Bfb fbs 0 V = {vdd / 2:g} * (1 + tanh({FB_SHARPNESS} * v(osy)))
Rfb fbs fb 100

.ic v(osx)=0 v(osy)=-1 v(vctp)={vctp:.4f} v(vctn)={vctn:.4f}
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.qbu)={vdd:g} v(xpfd.qbd)={vdd:g}
"""


def settling_run(corner, coefficients, vd_preset):
    """Phase errors of the settling run, REF leading the first FB edge by the step."""
    first_rise = DIVIDE / np.polyval(coefficients, vd_preset) / 4
    ref_delay = reference_delay([first_rise])
    circuit = settling_circuit(corner, coefficients, vd_preset, ref_delay)
    data = run(corner, "loop_settling", circuit,
               f"tran {SETTLING_STEP:.4e} {RUN_TIME:.4e} 0 {SETTLING_STEP:.4e}",
               ["v(ref)", "v(fb)"], options=OPTIONS, timeout=RUN_TIMEOUT)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], corner.vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], corner.vdd / 2)
    return measure.phase_errors(ref_edges, fb_edges, T_REF)


# ------------------------------------------------------------------------------
# Short run of the whole deck, started in lock
# ------------------------------------------------------------------------------
def count_ok(fb_edges, ring_edges, divide=DIVIDE):
    """1 when every whole feedback period holds exactly `divide` ring edges, else 0."""
    fb_edges = measure._vector("feedback edges", fb_edges, minimum=2)
    ring_edges = measure._vector("ring edges", ring_edges, minimum=divide)
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(ring_edges) <= 0):
        raise measure.MeasureError("edge times do not increase strictly")
    if ring_edges[0] > fb_edges[0] or ring_edges[-1] < fb_edges[-1]:
        raise measure.MeasureError("the ring edges do not span the feedback edges")
    counts = np.diff(np.searchsorted(ring_edges, fb_edges, side="right"))
    return int(np.all(counts == divide))


def correction_sign(errors, vd):
    """+1 when Vd moves the way that shrinks the phase error, -1 when it moves the other way.

    An FB edge late on REF (error > 0) needs a faster ring, so Vd must rise.
    """
    errors = measure._vector("phase errors", errors, minimum=2)
    vd = measure._vector("control voltages", vd, minimum=2)
    if errors[0] == 0:
        raise measure.MeasureError("the short run starts with no phase error to correct")
    change = vd[-1] - vd[0]
    if change == 0:
        raise measure.MeasureError("Vd did not move in the short run")
    return int(np.sign(change) * np.sign(errors[0]))


def short_run(corner, band, vd_preset, first_edge, clear):
    """Ten reference cycles of the whole deck, REF leading the first FB edge a little.

    Vd is read before the first REF edge and averaged over the last cycle, so
    that the pump's proportional kick of each cycle does not mask the change.
    """
    ref_delay = reference_delay([first_edge], SHORT_OFFSET, earliest_reference(clear))
    stop = ref_delay + (SHORT_CYCLES + 0.5) * T_REF
    data = run_loop(corner, band, vd_preset, ref_delay, stop, "loop_short",
                    ["v(ref)", "v(fb)", "v(ph0)", "v(xpll.vctp)", "v(xpll.vctn)", "i(vdd)"],
                    clear=clear)
    t = data["time"]
    level = corner.vdd / 2
    ref_edges = measure.crossings(t, data["v(ref)"], level)
    ref_edges = ref_edges[ref_edges > earliest_reference(clear)]
    fb_edges = measure.crossings(t, data["v(fb)"], level)
    ring_edges = measure.crossings(t, data["v(ph0)"], level)
    times, errors = measure.phase_errors(ref_edges, fb_edges, T_REF)
    if times.size < SHORT_CYCLES:
        raise SimulationError(f"only {times.size} reference cycles in the short run")
    vd = data["v(xpll.vctp)"] - data["v(xpll.vctn)"]
    last = (t >= times[-2]) & (t <= times[-1])
    vd_ends = np.array([np.interp(times[0] - REF_EDGE, t, vd),
                        np.trapezoid(vd[last], t[last]) / (t[last][-1] - t[last][0])])
    counted = fb_edges[(fb_edges > ring_edges[0]) & (fb_edges < ring_edges[-1])]
    power = measure.average_power(t, data["i(vdd)"], corner.vdd, times[0], times[-1])
    return {"count_ok": count_ok(counted, ring_edges),
            "sign": correction_sign(errors, vd_ends),
            "first_ps": errors[0] * 1e12, "last_ps": errors[-1] * 1e12,
            "vd_change_mv": (vd_ends[-1] - vd_ends[0]) * 1e3, "power_mw": power * 1e3}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_env()
    started = cpu_seconds()
    target = DIVIDE * F_REF
    two_runs = corner.name in TWO_RUN_CORNERS

    band, (points, frequencies) = choose_band(corner, target)
    vd_preset, gain = preset_from_curve(points, frequencies, target)
    log(f"band {band}, preset Vd {vd_preset:+.4f} V, Kv {gain / 1e6:.1f} MHz/V")

    # The whole deck loads the ring a little more than the bench does, so the
    # preset is corrected from its own free-running frequency.
    fb_edges, free = free_frequency(corner, band, vd_preset)
    vd_free = vd_preset
    log(f"free-running at {free / 1e6:.2f} MHz with Vd {vd_preset:+.4f} V")
    for _ in range(PRESET_STEPS):
        if abs(free - target) <= PRESET_TOLERANCE:
            break
        vd_preset += (target - free) / gain
        fb_edges, free = free_frequency(corner, band, vd_preset)
        vd_free = vd_preset
        log(f"free-running at {free / 1e6:.2f} MHz with Vd {vd_preset:+.4f} V")
    clear = detector_clear_needed(corner, band, vd_preset)
    first_edge = first_feedback_edge(corner, band, vd_preset, clear)
    log(f"free-running feedback edges at {', '.join(f'{e * 1e9:.3f}' for e in fb_edges)} ns, "
        f"first edge at pump code {PUMP_CODE} at {first_edge * 1e9:.3f} ns, "
        f"{'DN cleared by an early REF pulse' if clear else 'detector clear'}")

    # model parameters first, so that a failed block run stops the bench early
    parameters, fitted = model_parameters(corner, band, points, frequencies, vd_free, free,
                                           vd_preset)

    # settling run, on transistors or in the two-run form
    before = cpu_seconds()
    if two_runs:
        coefficients = fitted_curve(points, frequencies, vd_free, free)
        times, errors = settling_run(corner, coefficients, vd_preset)
        settling_cpu = cpu_seconds() - before
        log(f"settling run {settling_cpu:.0f} s")
        before = cpu_seconds()
        short = short_run(corner, band, vd_preset, first_edge, clear)
        transistor_cpu = cpu_seconds() - before
    else:
        ref_delay = reference_delay([first_edge], STEP, earliest_reference(clear))
        data = run_loop(corner, band, vd_preset, ref_delay, RUN_TIME, "loop",
                        ["v(ref)", "v(fb)", "i(vdd)"], clear=clear)
        transistor_cpu = cpu_seconds() - before
        t = data["time"]
        ref_edges = measure.crossings(t, data["v(ref)"], corner.vdd / 2)
        ref_edges = ref_edges[ref_edges > earliest_reference(clear)]
        times, errors = measure.phase_errors(ref_edges,
                                             measure.crossings(t, data["v(fb)"], corner.vdd / 2),
                                             T_REF)
    if errors.size < HELD_CYCLES + 5:
        raise SimulationError(f"only {errors.size} reference cycles with a feedback edge")
    if abs(errors[0] - STEP) > STEP_TOLERANCE * STEP:
        raise SimulationError(f"the run starts {errors[0] * 1e12:.0f} ps from REF, "
                              f"not {STEP * 1e12:.0f} ps")
    held = measure.cycles_held(errors, LOCK_WINDOW)
    last = errors[-HELD_CYCLES:]
    log(f"initial error {errors[0] * 1e12:.0f} ps, run {transistor_cpu:.0f} s")

    # model from the same start
    before = cpu_seconds(children=False)
    model_times, model_error = model_errors(parameters, band, vd_preset, errors[0],
                                            times[-1] - times[0])
    model_cpu = cpu_seconds(children=False) - before
    agreement = step_error_pct((times - times[0], errors), (model_times, model_error), STEP)

    np.savetxt(corner.workdir / "phase_error.txt", np.column_stack([times, errors]),
               header="reference edge (s), feedback minus reference (s)"
               + (", settling run" if two_runs else ", transistors"))
    np.savetxt(corner.workdir / "model_phase_error.txt",
               np.column_stack([model_times + times[0], model_error]),
               header="reference edge (s), feedback minus reference (s), edge model")

    print(f"band = {band}")
    print(f"free_mhz = {free / 1e6:.2f}")
    print(f"vd_preset_v = {vd_preset:.4f}")
    print(f"kv_mhz_per_v = {gain / 1e6:.2f}")
    print(f"pump_up_ua = {fitted['up'] * 1e6:.3f}")
    print(f"pump_down_ua = {fitted['down'] * 1e6:.3f}")
    print(f"reset_pulse_ps = {fitted['reset'] * 1e12:.1f}")
    print(f"two_runs = {int(two_runs)}")
    print(f"step_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_cycles = {held}")
    print(f"phase_error_ps = {np.mean(last) * 1e12:.2f}")
    print(f"step_error_pct = {agreement:.2f}")
    if two_runs:
        print(f"settling_cpu_minutes = {settling_cpu / 60:.2f}")
        print(f"transistor_count_ok = {short['count_ok']}")
        print(f"transistor_correction_sign = {short['sign']}")
        print(f"transistor_first_error_ps = {short['first_ps']:.1f}")
        print(f"transistor_last_error_ps = {short['last_ps']:.1f}")
        print(f"transistor_vd_change_mv = {short['vd_change_mv']:.3f}")
        print(f"transistor_power_mw = {short['power_mw']:.3f}")
    else:
        power = measure.average_power(t, data["i(vdd)"], corner.vdd, times[-HELD_CYCLES],
                                      times[-1])
        print(f"power_mw = {power * 1e3:.3f}")
    print(f"transistor_cpu_minutes = {transistor_cpu / 60:.2f}")
    print(f"model_cpu_seconds = {model_cpu:.3f}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
