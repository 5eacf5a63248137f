# ==============================================================================
# loop.py                      Closed-loop transistor bench
# ==============================================================================
"""Lock of the whole transistor loop at N = 15 from preset band, code and filter voltage.

The band in use is characterised first at this corner, which gives the filter
preset and the oscillator gain. The loop then runs from a 1 ns phase step.
"""

import os
import resource
import sys

import numpy as np

from sulmo import measure, osc
from sulmo.ngspice import Corner, run, SimulationError

F_REF = 40e6
T_REF = 1 / F_REF
DIVIDE = 15
PUMP_CODE = 15
DCC_CODE = 64
STEP = 1e-9
LOCK_WINDOW = 100e-12
HELD_CYCLES = 40
RUN_TIME = 3.0e-6
PRESET_TOLERANCE = 0.3e6
PRESET_STEPS = 2

PARENTS = ["spice/top/sulmo_div.spice", "spice/top/sulmo_dcc.spice", "spice/top/sulmo_pll.spice"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def loop_circuit(corner, band, vd_preset, ref_delay, pump_code=PUMP_CODE):
    """The analog top with its reference, load and static controls."""
    vdd = corner.vdd
    if ref_delay is None:
        reference = "Vrefsrc refsrc 0 0"
    else:
        reference = (f"Vrefsrc refsrc 0 pulse(0 {vdd:g} {ref_delay:.6e} 0.5n 0.5n "
                     f"{T_REF / 2 - 0.5e-9:.6e} {T_REF:.6e})")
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
{controls(vdd, band, pump_code, DIVIDE, DCC_CODE)}
.ic v(xpll.vctp)={vctp:.4f} v(xpll.vctn)={vctn:.4f} v(ph0)={vdd:g} v(ph4)={vdd - 0.4:g}
* detector flip-flops cleared, as EN low leaves them
.ic v(xpll.xpfd.qu)=0 v(xpll.xpfd.qd)=0 v(xpll.xpfd.qbu)={vdd:g} v(xpll.xpfd.qbd)={vdd:g}
"""


def run_loop(corner, band, vd_preset, ref_delay, stop, name, pump_code=PUMP_CODE):
    includes = PARENTS
    probes = ["v(ref)", "v(fb)", "v(xpll.vctp)", "v(xpll.vctn)", "i(vdd)"]
    step = 1 / (50 * 600e6)
    return run(corner, name, loop_circuit(corner, band, vd_preset, ref_delay, pump_code),
               f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", probes, includes=includes)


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
    free = run_loop(corner, band, vd_preset, None, 2.8 * T_REF, "loop_free", pump_code=0)
    edges = measure.crossings(free["time"], free["v(fb)"], corner.vdd / 2)
    if edges.size < 3:
        raise SimulationError(f"{edges.size} feedback edges in the free-running start")
    return edges, DIVIDE / (edges[2] - edges[1])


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


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_env()
    started = cpu_seconds()
    target = DIVIDE * F_REF

    band, (points, frequencies) = choose_band(corner, target)
    vd_preset, gain = preset_from_curve(points, frequencies, target)
    log(f"band {band}, preset Vd {vd_preset:+.4f} V, Kv {gain / 1e6:.1f} MHz/V")

    # The whole deck loads the ring a little more than the bench does, so the
    # preset is corrected once from its own free-running frequency.
    fb_edges, free = free_frequency(corner, band, vd_preset)
    log(f"free-running at {free / 1e6:.2f} MHz with Vd {vd_preset:+.4f} V")
    for _ in range(PRESET_STEPS):
        if abs(free - target) <= PRESET_TOLERANCE:
            break
        vd_preset += (target - free) / gain
        fb_edges, free = free_frequency(corner, band, vd_preset)
        log(f"free-running at {free / 1e6:.2f} MHz with Vd {vd_preset:+.4f} V")

    # the reference leads the feedback grid by the step
    ref_delay = fb_edges[1] - STEP - 0.25e-9 - T_REF
    if ref_delay < 0.2e-9:
        ref_delay += T_REF
    log(f"feedback edges at {', '.join(f'{e * 1e9:.3f}' for e in fb_edges)} ns, "
        f"reference delay {ref_delay * 1e9:.3f} ns")

    data = run_loop(corner, band, vd_preset, ref_delay, RUN_TIME, "loop")
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], corner.vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], corner.vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges, T_REF)
    if errors.size < HELD_CYCLES + 5:
        raise SimulationError(f"only {errors.size} reference cycles with a feedback edge")
    held = measure.cycles_held(errors, LOCK_WINDOW)
    last = errors[-HELD_CYCLES:]
    window_start = times[-HELD_CYCLES]
    power = measure.average_power(t, data["i(vdd)"], corner.vdd, window_start, times[-1])
    np.savetxt(corner.workdir / "phase_error.txt", np.column_stack([times, errors]),
               header="reference edge (s), feedback minus reference (s)")
    log(f"initial error {errors[0] * 1e12:.0f} ps, cpu {cpu_seconds() - started:.0f} s")

    print(f"band = {band}")
    print(f"free_mhz = {free / 1e6:.2f}")
    print(f"vd_preset_v = {vd_preset:.4f}")
    print(f"kv_mhz_per_v = {gain / 1e6:.2f}")
    print(f"step_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_cycles = {held}")
    print(f"phase_error_ps = {np.mean(last) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
