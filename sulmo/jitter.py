# ==============================================================================
# jitter.py                    Random jitter estimate from ISF and .noise
# ==============================================================================
"""Random jitter, 10 kHz to 20 MHz, at N = 8 and 15, as an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every figure here is an estimate: the ring's impulse sensitivity function
from charge kicks in one transient, the noise densities from .noise at bias
points, both combined as in "A General Theory of Phase Noise in Electrical
Oscillators" (Hajimiri and Lee) and closed through the linear loop model.
"""

import argparse
import dataclasses
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from sulmo import measure, osc
from sulmo.model.linear import closed_loop, filter_impedance, open_loop
from sulmo.model.parameters import Band, LoopParameters
from sulmo.ngspice import (SHUNT_NUDGES, Corner, SimulationError, cpu_seconds, read_wrdata,
                           run_deck)

F_REF           = 40e6
RATIOS          = (8, 15)
BAND_OF         = {8: 0, 15: 3}
F_LOW           = 10e3
F_HIGH          = 20e6
REFERENCE_DBC   = -150.0

# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------
# Each coarse Vd level is read over WINDOW_CYCLES after the osc bench's
# settling time. The ring's frequency settles by a factor of about three a
# cycle after a Vd step, so Kv is read only after FINE_SETTLE cycles.
COARSE_VD       = np.linspace(-0.5, 0.5, 5)
FINE_VD         = 0.04
FINE_SETTLE     = 6
TUNE_STEPS      = 100
TUNE_START_NS   = 40.0
WINDOW_CYCLES   = 4

# ------------------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------------------
# Each node gets KICKS kicks at phases spread over the cycle. A control slot
# with no charge every CONTROL_EVERY slots measures the drift of the run itself.
# A kick's phase step settles to about 1 % in three cycles, and the few percent
# still to come would pass into the next slot. The slot before a control slot
# is therefore CONTROL_SETTLE cycles longer, so the drift is not read from the
# tail of a kick.
KICKS           = 10
CONTROL_EVERY   = 11
SLOT_CYCLES     = 5
SETTLE_CYCLES   = 3
CONTROL_SETTLE  = 3
START_NS        = 50.0
START_CYCLES    = 3
KICK_CHARGE     = 2e-15
KICK_EDGE       = 5e-12
KICK_FLAT       = 10e-12
STEPS_A_CYCLE   = 200

# ------------------------------------------------------------------------------
# Bias sensitivity
# ------------------------------------------------------------------------------
BIAS_NODES      = ("vbf", "vbs", "vbp")
BIAS_CURRENT    = 5e-6
BIAS_CYCLES     = 8
BIAS_SETTLE     = 4

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
BIAS_POINTS     = 12
NOISE_START     = 1e4
NOISE_STOP      = 1e9
NOISE_PER_DEC   = 3
OFFSETS         = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), 67)
RING_NODES      = ("o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n")

OUTPUTS         = ("p", "n", "d")
RING_PREFIX     = "onoise.m.xring."

LEFT_OUT        = set()

# KLU gives wrong .noise results, so the noise decks use Sparse.
NOISE_SOLVER    = "sparse"


def log(text):
    print(text, file=sys.stderr, flush=True)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Deck runner
# ------------------------------------------------------------------------------
def run_control(corner, name, circuit, control, solver="", timeout=1800):
    """Run a deck whose .control block writes its own tables; return the log."""
    lines = [f"* {name} jitter bench at corner {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".options method=trap {solver}",
             circuit.strip(), ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=12", "option noinit"]
    lines += control + [".endc", ".end", ""]
    for line in control:
        if line.startswith("wrdata "):
            (corner.workdir / line.split()[1]).unlink(missing_ok=True)
    deck = corner.workdir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    before = cpu_seconds()
    text = run_deck(corner, name, deck, timeout, nudges=SHUNT_NUDGES)
    log(f"{name}: {cpu_seconds() - before:.1f} CPU seconds")
    return text


def table(corner, filename, probes):
    return read_wrdata(corner.workdir / filename, len(probes), probes)


def noise_control(name, output):
    """Lines of one .noise run that writes the output density to NAME.dat."""
    return [f"noise {output} vnoise dec {NOISE_PER_DEC} {NOISE_START:g} {NOISE_STOP:g}",
            "setplot noise1", f"wrdata {name}.dat onoise_spectrum", "destroy all"]


def noise_density(corner, name):
    """Output noise density squared (unit^2/Hz) against frequency."""
    data = table(corner, f"{name}.dat", ["onoise_spectrum"])
    return data["frequency"], np.abs(data["onoise_spectrum"]) ** 2


def at_offsets(freq, density, offsets=OFFSETS):
    """Density interpolated in log-log onto the offset grid."""
    if offsets[0] < freq[0] or offsets[-1] > freq[-1]:
        raise SimulationError("noise run does not span the offsets")
    floor = np.maximum(density, 1e-60)
    return 10 ** np.interp(np.log10(offsets), np.log10(freq), np.log10(floor))


# ------------------------------------------------------------------------------
# Control schedule
# ------------------------------------------------------------------------------
# sulmo_lf would sit between the two ideal control sources, so the ring decks
# leave it out.
def ring_circuit(corner, band, vd, steps=()):
    """osc circuit held at Vd, then stepped to each (time, Vd) of `steps`."""
    circuit = osc.circuit(corner, band, True, False, np.array([vd]))
    edge = osc.EDGE_NS * 1e-9
    lines = circuit.splitlines()
    for name, sign in (("Vctp", 1.0), ("Vctn", -1.0)):
        level = corner.vdd / 2 + sign * vd / 2
        points = [(0.0, level)]
        for time, value in steps:
            points += [(time - edge, level), (time, corner.vdd / 2 + sign * value / 2)]
            level = points[-1][1]
        pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        source = f"{name} {name.lower()} 0 PWL({pwl})"
        found = [index for index, line in enumerate(lines) if line.startswith(f"{name} ")]
        if len(found) != 1:
            raise SimulationError(f"osc circuit holds {len(found)} {name} sources, not one")
        lines[found[0]] = source
    return "\n".join(lines) + "\n"


def vd_steps(levels, start, period, settle=osc.SETTLE_NS * 1e-9):
    """(start, window) of Vd levels one after another, and the time after the last."""
    edge = osc.EDGE_NS * 1e-9
    result = []
    for _ in levels:
        window = (start + settle, start + settle + WINDOW_CYCLES * period)
        result.append((start, window))
        start = window[1] + edge
    return result, start


def window_frequency(data, window):
    t = data["time"]
    inside = (t >= window[0]) & (t <= window[1])
    diff = data["v(o0p)"][inside] - data["v(o0n)"][inside]
    return measure.frequency(t[inside], diff, 0.0, skip=0)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------
def lock_point(corner, ratio):
    """Band and Vd at N fref from a coarse run over the control range."""
    band = BAND_OF[ratio]
    target = ratio * F_REF
    period = 1 / target
    first = TUNE_START_NS * 1e-9
    steps, stop = vd_steps(COARSE_VD[1:], first, period)
    windows = [(first - osc.EDGE_NS * 1e-9 - WINDOW_CYCLES * period, first - osc.EDGE_NS * 1e-9)]
    windows += [window for _, window in steps]
    circuit = ring_circuit(corner, band, COARSE_VD[0],
                           [(time, vd) for (time, _), vd in zip(steps, COARSE_VD[1:])])

    name = f"tune_n{ratio}"
    step = period / TUNE_STEPS
    run_control(corner, name, circuit,
                ["save v(o0p) v(o0n)", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                 f"wrdata {name}.dat v(o0p) v(o0n)"])
    data = table(corner, f"{name}.dat", ["v(o0p)", "v(o0n)"])
    coarse = np.array([window_frequency(data, window) for window in windows])
    log(f"N {ratio} band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in coarse) + " MHz")

    curve = Band(COARSE_VD, np.maximum.accumulate(coarse) + np.arange(coarse.size))
    vd = curve.vd_for(target)
    if abs(vd) > 0.6:
        raise SimulationError(f"N {ratio}: band {band} needs Vd = {vd:+.2f} V for "
                              f"{target / 1e6:.0f} MHz, outside the control range")
    log(f"N {ratio}: lock at Vd {vd:+.4f} V from the coarse curve")
    return band, vd


def bias_steps(start, period):
    """Current steps into VBF, VBS and VBP one after another, with their windows."""
    steps, windows = [], []
    for index, node in enumerate(BIAS_NODES):
        on = start + index * BIAS_CYCLES * period
        off = on + BIAS_CYCLES * period
        windows.append((on + BIAS_SETTLE * period, off))
        steps.append(f"Istep_{node} 0 {node} PWL(0 0 {on:.6e} 0 {on + 0.1e-9:.6e} "
                     f"{BIAS_CURRENT:.3e} {off:.6e} {BIAS_CURRENT:.3e} {off + 0.1e-9:.6e} 0)")
    return steps, windows


# ------------------------------------------------------------------------------
# ISF and bias sensitivity transient
# ------------------------------------------------------------------------------
def kick_plan():
    """Slots of (node or None, phase in the cycle); None is a control slot.

    The phase rises from slot to slot, and a control slot takes the phase
    halfway between its neighbours, so every stretch between slots holds at
    least two settled edges with SLOT_CYCLES - SETTLE_CYCLES = 2.
    """
    kicks = [("o0p", 2 * np.pi * k / KICKS) for k in range(KICKS)]
    kicks += [("o0n", 2 * np.pi * (k + 0.5) / KICKS) for k in range(KICKS)]
    order = [kicks[k // 2 + (k % 2) * KICKS] for k in range(2 * KICKS)]
    half = np.pi / (2 * KICKS)
    plan = []
    for kick in order:
        if len(plan) % CONTROL_EVERY == 0:
            plan.append((None, (plan[-1][1] if plan else -2 * half) + half))
        plan.append(kick)
    plan.append((None, plan[-1][1] + half))
    return plan


def kick_times(plan, start, period):
    """Time of each slot of the plan, with the longer slot before each control slot."""
    times, cycles = [], 0.0
    for index, (_, phase) in enumerate(plan):
        times.append(start + (cycles + phase / (2 * np.pi)) * period)
        cycles += SLOT_CYCLES
        if index + 1 < len(plan) and plan[index + 1][0] is None:
            cycles += CONTROL_SETTLE
    return np.array(times)


def kick_pwl(times):
    current = KICK_CHARGE / (KICK_FLAT + KICK_EDGE)
    points = [(0.0, 0.0)]
    for t in times:
        half = KICK_FLAT / 2
        points += [(t - half - KICK_EDGE, 0.0), (t - half, current),
                   (t + half, current), (t + half + KICK_EDGE, 0.0)]
    return "PWL(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def isf_run(corner, ratio, band, vd):
    """Kicks at the lock point, then Vd steps of FINE_VD and bias steps in the same run."""
    period = 1 / (ratio * F_REF)
    plan = kick_plan()
    times = kick_times(plan, START_NS * 1e-9 + START_CYCLES * period, period)
    kicked = {node: [t for t, (n, _) in zip(times, plan) if n == node] for node in ("o0p", "o0n")}
    base = (times[-1] + SETTLE_CYCLES * period,
            times[-1] + (SETTLE_CYCLES + WINDOW_CYCLES) * period)

    # Vd steps after the base window, then bias steps back at the lock point
    levels = vd + FINE_VD * np.array([1.0, -1.0])
    tuning, back = vd_steps(levels, base[1], period, FINE_SETTLE * period)
    steps, windows = bias_steps(back, period)
    control = [(time, value) for (time, _), value in zip(tuning, levels)] + [(back, vd)]
    circuit = ring_circuit(corner, band, vd, control) + f"""
* charge kicks of {KICK_CHARGE * 1e15:g} fC
Ikick_p 0 o0p {kick_pwl(kicked['o0p'])}
Ikick_n 0 o0n {kick_pwl(kicked['o0n'])}

* bias steps
{chr(10).join(steps)}
"""
    step = period / STEPS_A_CYCLE
    probes = [f"v({node})" for node in RING_NODES + BIAS_NODES]
    name = f"isf_n{ratio}"

    # KLU gives the same kick responses and gains as the default solver within
    # 0.1 % at a third less CPU time; it stays out of the .noise decks.
    run_control(corner, name, circuit,
                ["save " + " ".join(probes),
                 f"tran {step:.4e} {windows[-1][1]:.6e} 0 {step:.4e}",
                 f"wrdata {name}.dat " + " ".join(probes)], "klu")
    data = table(corner, f"{name}.dat", probes)
    return data, plan, times, base, [window for _, window in tuning], windows


def oscillator_gain(data, base, tuning, vd, ratio):
    """Kv (Hz/V) at the lock point from the base window and the two Vd steps."""
    points = vd + FINE_VD * np.array([-1.0, 0.0, 1.0])
    freqs = np.array([window_frequency(data, tuning[1]), window_frequency(data, base),
                      window_frequency(data, tuning[0])])
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"N {ratio}: tuning curve does not rise about Vd = {vd:+.3f} V")
    kv = Band(points, freqs).gain(vd)
    log(f"N {ratio}: Kv {kv / 1e6:.1f} MHz/V at Vd {vd:+.4f} V")
    return kv


def isf(data, plan, times, period):
    """Sensitivity g = dphi/dq (rad/C) of O0P and O0N on an even phase grid."""
    t = data["time"]
    diff = data["v(o0p)"] - data["v(o0n)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[(edges > times[0] - START_CYCLES * period)
                  & (edges < times[-1] + (SETTLE_CYCLES + WINDOW_CYCLES) * period)]
    phases, steps = measure.kick_phase_steps(edges, times, SETTLE_CYCLES)

    # drift of the run from the control slots
    control = np.array([node is None for node, _ in plan])
    drift = np.polyfit(times[control], steps[control], 1)
    residue = steps[control] - np.polyval(drift, times[control])
    steps = steps - np.polyval(drift, times)
    log(f"control slots: drift {np.ptp(np.polyval(drift, times)) * 1e3:.2f} mrad over the run, "
        f"residue {np.std(residue) * 1e3:.3f} mrad rms")

    grid = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sensitivity = {}
    for node in ("o0p", "o0n"):
        mine = np.array([n == node for n, _ in plan])
        order = np.argsort(phases[mine])
        x, g = phases[mine][order], steps[mine][order] / KICK_CHARGE
        rms, dc = measure.isf_moments(x, g)
        log(f"{node}: dphi/dq rms {rms * 1e-15 * 1e3:.3f} mrad/fC, "
            f"dc {dc * 1e-15 * 1e3:+.3f} mrad/fC, peak {np.max(np.abs(g)) * 1e-15 * 1e3:.3f} mrad/fC")
        sensitivity[node] = periodic_spline(x, g, grid)
    return edges, sensitivity, residue


def periodic_spline(phase, values, grid):
    """Periodic cubic spline through samples of one cycle, read at `grid`.

    A line between ten samples a cycle cuts the corners of the ISF where it
    turns at the crossings.
    """
    closed_phase = np.concatenate((phase, [phase[0] + 2 * np.pi]))
    closed = np.concatenate((values, [values[0]]))
    return CubicSpline(closed_phase, closed, bc_type="periodic")(grid)


def bias_points(data, edges, start, period):
    """Ring node voltages at BIAS_POINTS phases of one undisturbed cycle."""
    before = edges[edges < start]
    if before.size < 2:
        raise SimulationError("no undisturbed cycle before the first kick")
    zero = before[-2]
    t = data["time"]
    sample = zero + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    return {node: np.interp(sample, t, data[f"v({node})"]) for node in RING_NODES}


def bias_gain(data, base, windows, ratio):
    """Sensitivities df/dV (Hz/V) of the ring to VBF, VBS and VBP."""
    t = data["time"]
    diff = data["v(o0p)"] - data["v(o0n)"]

    def state(window):
        inside = (t >= window[0]) & (t <= window[1])
        f = measure.frequency(t[inside], diff[inside], 0.0, skip=0)
        return f, np.array([np.mean(data[f"v({n})"][inside]) for n in BIAS_NODES])

    f0, v0 = state(base)
    rows, shifts = [], []
    for window in windows:
        f, v = state(window)
        rows.append(v - v0)
        shifts.append(f - f0)
    gain = np.linalg.solve(np.array(rows), np.array(shifts))
    log(f"N {ratio}: ring at {f0 / 1e6:.2f} MHz, df/dV " + ", ".join(
        f"{n} {k / 1e6:+.1f} MHz/V" for n, k in zip(BIAS_NODES, gain)))
    return f0, gain


# ------------------------------------------------------------------------------
# Ring noise at the cycle's bias points
# ------------------------------------------------------------------------------
def ring_noise(corner, ratio, band, vd, voltages):
    """Noise of every ring device into O0P and O0N at each bias point of the cycle.

    Every ring node is held at its voltage of that phase by a source, so .noise
    reads the short-circuit noise current that each device puts into the held
    nodes, and the tails settle to their DC point. Returns {device: (white,
    flicker)}: signed currents in A/sqrt(Hz) into (O0P, O0N), white at the
    carrier (2, points) and flicker at the offsets (2, points, offsets).
    """
    holds = "\n".join(f"Vhold_{node} {node} 0 {voltages[node][0]:.6f}" for node in RING_NODES)
    circuit = ring_circuit(corner, band, vd) + f"""
* ring nodes held at one phase of the cycle
{holds}

* stage 0 currents as voltages, 1 V per A
Hp     np 0 Vhold_o0p 1
Hn     nn 0 Vhold_o0n 1
Hd_a   nd_a 0 Vhold_o0p 1
Hd     nd nd_a Vhold_o0n -1
Vnoise nnoise 0 0 ac 1
"""
    control = []
    for k in range(BIAS_POINTS):
        control += [f"alter Vhold_{node} dc = {voltages[node][k]:.6f}" for node in RING_NODES]
        for output in OUTPUTS:
            control += [f"noise v(n{output}) vnoise dec {NOISE_PER_DEC} "
                        f"{NOISE_START:g} {NOISE_STOP:g} 1",
                        "setplot noise1", f"wrdata ring_n{ratio}_{output}{k}.dat all",
                        "destroy all"]
    run_control(corner, f"ring_noise_n{ratio}", circuit, control, NOISE_SOLVER)

    # squared densities, (points, frequencies) a device
    total = {output: {} for output in OUTPUTS}
    flicker = {output: {} for output in OUTPUTS}
    for k in range(BIAS_POINTS):
        for output in OUTPUTS:
            path = corner.workdir / f"ring_n{ratio}_{output}{k}.dat"
            freq, columns = device_table(path, RING_PREFIX)
            for device, (every, one_over_f) in columns.items():
                total[output].setdefault(device, []).append(every)
                flicker[output].setdefault(device, []).append(one_over_f)
            # each table holds every generator of the deck, about 1 MB, so only
            # the first bias point's tables are kept
            if k > 0:
                path.unlink()
    devices = sorted(total["p"])
    log(f"N {ratio}: {len(devices)} ring devices reach O0P and O0N")

    carrier = np.log10(ratio * F_REF)
    result = {}
    for device in devices:
        parts = {}
        for output in OUTPUTS:
            every = np.array(total[output][device])
            low = np.array(flicker[output][device])
            white = np.array([np.interp(carrier, np.log10(freq), np.maximum(row - row_f, 0.0))
                              for row, row_f in zip(every, low)])
            parts[output] = (white, np.array([at_offsets(freq, row) for row in low]))
        white = signed_pair(parts["p"][0], parts["n"][0], parts["d"][0])
        flicker_pair = signed_pair(parts["p"][1], parts["n"][1], parts["d"][1])
        result[device] = (white, flicker_pair)
    return result


def device_table(path, prefix=""):
    """Frequency and {device: (total, flicker)} squared densities from a noise table.

    The total is summed over the device's generators. The kit's models give a
    fully-on switch a NaN channel noise at some corners (the band switches at ff
    and -40 C), so a generator that is not finite is left out and named in the
    log. A device with no finite generator is an error.
    """
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: table holds no rows")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: table is garbled: {exc}") from exc
    if data.shape[1] != len(names) or "frequency" not in names:
        raise SimulationError(f"{path}: {len(names)} names over {data.shape[1]} columns")
    column = {name: data[:, index] for index, name in enumerate(names)}
    if not np.all(np.isfinite(column["frequency"])):
        raise SimulationError(f"{path}: frequency is not finite")

    # a device is a name with a flicker generator beside it
    devices = {}
    for name in names:
        for mark in (".1overf", "_1overf"):
            if name.startswith(prefix or "onoise") and name.endswith(mark):
                devices[name[:-len(mark)]] = mark[0]
    generators = {device: [] for device in devices}
    for name in names:
        for separator in (".", "_"):
            head = name.rpartition(separator)[0]
            if devices.get(head) == separator:
                generators[head].append(name)
                break

    result = {}
    for device, parts in generators.items():
        finite = [column[name] ** 2 for name in parts if np.all(np.isfinite(column[name]))]
        skipped = [name for name in parts if not np.all(np.isfinite(column[name]))]
        if not finite:
            raise SimulationError(f"{path}: no finite noise generator of {device}")
        for name in skipped:
            if name not in LEFT_OUT:
                LEFT_OUT.add(name)
                log(f"{path.name}: left out the non-finite generator {name}")
        flicker = column[device + devices[device] + "1overf"]
        if not np.all(np.isfinite(flicker)):
            flicker = np.zeros_like(flicker)
        result[device[len(prefix):]] = (np.sum(finite, axis=0), flicker ** 2)
    if not result:
        raise SimulationError(f"{path}: no device noise{' under ' + prefix if prefix else ''}")
    return column["frequency"], result


def signed_pair(p, n, d):
    """Currents into O0P and O0N, signed by their correlation, from |P|^2, |N|^2, |P - N|^2."""
    sign = np.where(p + n - d >= 0, 1.0, -1.0)
    return np.stack((np.sqrt(p), sign * np.sqrt(n)))


def ring_phase_noise(sensitivity, noise):
    """L(f) of the whole ring as a ratio per Hz, with its white part alone."""
    g = np.stack((sensitivity["o0p"], sensitivity["o0n"]))
    total = np.zeros(OFFSETS.size)
    white = np.zeros(OFFSETS.size)
    at_1m = np.argmin(np.abs(np.log10(OFFSETS) - 6.0))
    shares = {}
    for device, (white_current, flicker_current) in noise.items():
        own = measure.isf_phase_noise(OFFSETS, g, white_current, flicker_current)
        total += own
        white += measure.isf_phase_noise(OFFSETS, g, white_current)
        shares[device] = own[at_1m]
    ranked = sorted(shares.items(), key=lambda item: -item[1])[:4]
    log("ring noise at 1 MHz, largest: " + ", ".join(
        f"{device} {100 * value / total[at_1m]:.0f} %" for device, value in ranked))
    # four equal stages, each with its own devices
    return 4 * total, 4 * white


# ------------------------------------------------------------------------------
# Pump, detection bias and filter noise
# ------------------------------------------------------------------------------
def pump_noise(corner, ratio, vd):
    """Differential output current noise (A^2/Hz) of sulmo_cp off and with UP and DN on."""
    vdd = corner.vdd
    code = "\n".join(f"Vp{i} p{i} 0 {vdd * b:g}" for i, b in enumerate(bits(ratio, 5)))
    circuit = f"""
Vdd   vdd 0 {vdd}
Ven   en  0 {vdd}
Vpre  pre 0 0
Vup   up  0 0
Vupb  upb 0 {vdd}
Vdn   dn  0 0
Vdnb  dnb 0 {vdd}
{code}

* bias, with the detection bias's reference diode on IRDD
Xbias vdd 0 en irdd icp sulmo_bias
XPirdd irdd irdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcp vdd 0 up upb dn dnb icp p0 p1 p2 p3 p4 pre en vctp vctn sulmo_cp

* outputs held at the lock point
Vhold_p vctp 0 {vdd / 2 + vd / 2:.6f}
Vhold_n vctn 0 {vdd / 2 - vd / 2:.6f}
Hout_a nout_a 0 Vhold_p 0.5
Hout   nout nout_a Vhold_n -0.5
Vnoise nnoise 0 0 ac 1

* nets between blocks
Cw_irdd irdd 0 10f
Cw_icp  icp  0 10f
"""
    name = f"pump_n{ratio}"
    control = noise_control(f"{name}_off", "v(nout)")
    control += [f"alter Vup dc = {vdd}", "alter Vupb dc = 0", "dc Vnoise 0 0 1",
                f"wrdata {name}_up.dat v(nout)", "destroy all"]
    control += [f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0"]
    control += noise_control(f"{name}_on", "v(nout)")
    run_control(corner, name, circuit, control, NOISE_SOLVER)

    icp = abs(float(table(corner, f"{name}_up.dat", ["v(nout)"])["v(nout)"][0]))
    _, off = noise_density(corner, f"{name}_off")
    freq, on = noise_density(corner, f"{name}_on")
    return icp, freq, off, on


def detection_noise(corner, ratio, band, vd, gain):
    """Frequency noise (Hz^2/Hz) of the ring from the bias, detection and V-I converter."""
    circuit = ring_circuit(corner, band, vd) + f"""
* ring frequency as a voltage, 1 V per Hz
Ef_1 nf_1 0 vbf 0 {gain[0]:.6e}
Ef_2 nf_2 nf_1 vbs 0 {gain[1]:.6e}
Ef   nf nf_2 vbp 0 {gain[2]:.6e}
Vnoise nnoise 0 0 ac 1
"""
    name = f"rdd_n{ratio}"
    control = noise_control(name, "v(nf)")
    control[0] += " 1"
    control[2] = f"wrdata {name}.dat all"
    run_control(corner, name, circuit, control, NOISE_SOLVER)

    freq, devices = device_table(corner.workdir / f"{name}.dat")
    ranked = sorted(devices.items(), key=lambda item: -np.interp(6.0, np.log10(freq), item[1][0]))
    log(f"N {ratio}: detection noise at 1 MHz, largest: " + ", ".join(
        f"{device.split('.', 1)[1]} {np.sqrt(np.interp(6.0, np.log10(freq), every)):.3g} Hz/rtHz"
        for device, (every, _) in ranked[:4]))
    return freq, sum(every for every, _ in devices.values())


def filter_noise(corner, ratio, vd):
    """Open-circuit Vd noise (V^2/Hz) of sulmo_lf, biased by noiseless conductances."""
    vdd = corner.vdd
    circuit = f"""
Vcm_p cmp 0 {vdd / 2 + vd / 2:.6f}
Vcm_n cmn 0 {vdd / 2 - vd / 2:.6f}
Gbias_p vctp cmp vctp cmp 1e-12
Gbias_n vctn cmn vctn cmn 1e-12
Xlf vctp vctn 0 sulmo_lf
Cw_vctp vctp 0 10f
Cw_vctn vctn 0 10f
Vnoise nnoise 0 0 ac 1
"""
    name = f"filter_n{ratio}"
    run_control(corner, name, circuit, noise_control(name, "v(vctp,vctn)"), NOISE_SOLVER)
    return noise_density(corner, name)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def close_loop(ratio, kv, icp, ring, pump, detection, lf):
    """Output L(f) of each source as a ratio per Hz, through the linear loop.

    The filter and reset pulse are the nominal ones of the loop model; the
    oscillator gain and the pump current are this run's.
    """
    p = dataclasses.replace(LoopParameters.nominal(), icp_unit=icp / ratio)
    f = OFFSETS
    gain = open_loop(f, p, kv, ratio, ratio)
    error = np.abs(1 / (1 + gain)) ** 2
    # Vd at the oscillator's input to output phase, rad/V
    vco_input = (kv / f) ** 2 * error
    impedance = np.abs(filter_impedance(2j * np.pi * f, p)) ** 2

    duty = p.reset_pulse * p.f_ref
    freq, off, on = pump
    current = at_offsets(freq, off) + duty * np.maximum(at_offsets(freq, on) - at_offsets(freq, off), 0.0)

    return {
        "ring":      ring * error,
        "reference": 10 ** (REFERENCE_DBC / 10) * np.abs(closed_loop(f, p, kv, ratio, ratio)) ** 2,
        "pump":      current * impedance * vco_input / 2,
        "detection": at_offsets(*detection) / f ** 2 * error / 2,
        "filter":    at_offsets(*lf) * vco_input / 2,
    }


def rms_jitter(density, carrier):
    return measure.integrate_jitter(OFFSETS, 10 * np.log10(density), F_LOW, F_HIGH, carrier)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([OFFSETS] + [10 * np.log10(columns[n]) for n in names])
    np.savetxt(path, rows, delimiter=",", fmt="%.6g",
               header="offset_hz," + ",".join(f"{n}_dbc_hz" for n in names), comments="")


# ------------------------------------------------------------------------------
# One divide ratio
# ------------------------------------------------------------------------------
def estimate(corner, ratio):
    band, vd = lock_point(corner, ratio)
    period = 1 / (ratio * F_REF)

    data, plan, times, base, tuning, windows = isf_run(corner, ratio, band, vd)
    edges, sensitivity, _ = isf(data, plan, times, period)
    kv = oscillator_gain(data, base, tuning, vd, ratio)
    carrier, gain = bias_gain(data, base, windows, ratio)
    if abs(carrier / (ratio * F_REF) - 1) > 0.01:
        raise SimulationError(f"N {ratio}: ring runs at {carrier / 1e6:.2f} MHz, "
                              f"not within 1 % of {ratio * F_REF / 1e6:.0f} MHz")
    voltages = bias_points(data, edges, times[0], period)

    noise = ring_noise(corner, ratio, band, vd, voltages)
    ring, ring_white = ring_phase_noise(sensitivity, noise)
    icp, *pump = pump_noise(corner, ratio, vd)
    log(f"N {ratio}: pump current {icp * 1e6:.2f} uA at code {ratio}")
    detection = detection_noise(corner, ratio, band, vd, gain)
    lf = filter_noise(corner, ratio, vd)

    sources = close_loop(ratio, kv, icp, ring, pump, detection, lf)
    total = sum(sources.values())
    jitter = rms_jitter(total, carrier)
    shares = {name: rms_jitter(density, carrier) ** 2 / jitter ** 2 for name, density in sources.items()}
    at_1m = float(np.interp(6.0, np.log10(OFFSETS), 10 * np.log10(ring)))
    white_1m = float(np.interp(6.0, np.log10(OFFSETS), 10 * np.log10(ring_white)))
    log(f"N {ratio}: ring alone {at_1m:.1f} dBc/Hz at 1 MHz ({white_1m:.1f} from white noise), "
        f"jitter {jitter * 1e12:.2f} ps rms, of which " +
        ", ".join(f"{n} {jitter * np.sqrt(s) * 1e12:.2f} ps" for n, s in shares.items()))
    return {"jitter": jitter, "ring_1m": at_1m, "kv": kv, "shares": shares,
            "sources": sources, "ring": ring, "total": total}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    started = cpu_seconds()
    corner = Corner.from_env()
    netlist = corner.netlist.read_text().lower()
    for cell in ("sulmo_bias", "sulmo_cp", "sulmo_lf", "sulmo_rdd", "sulmo_ring", "sulmo_d2s"):
        if f".subckt {cell} " not in netlist:
            raise SimulationError(f"{cell} is not in {corner.netlist}")

    results = {ratio: estimate(corner, ratio) for ratio in RATIOS}

    last = results[RATIOS[-1]]
    columns = {"ring_free": last["ring"]}
    columns.update(last["sources"])
    columns["total"] = last["total"]
    write_table(corner.workdir / "phase_noise.csv", columns)

    # every figure below is an estimate from .noise and the ISF, not a noise transient
    print(f"rj_ps = {max(r['jitter'] for r in results.values()) * 1e12:.3f}")
    for ratio, result in results.items():
        print(f"rj_n{ratio}_ps = {result['jitter'] * 1e12:.3f}")
        print(f"ring_l1m_n{ratio}_dbc_hz = {result['ring_1m']:.2f}")
        print(f"kv_n{ratio}_mhz_per_v = {result['kv'] / 1e6:.2f}")
        for name, share in result["shares"].items():
            print(f"share_{name}_n{ratio}_pct = {100 * share:.2f}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
