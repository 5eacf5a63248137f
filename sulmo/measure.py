# ==============================================================================
# measure.py                   Edge, frequency, phase and power measurement
# ==============================================================================
"""Measurements on sampled waveforms. Every function fails loudly on bad input."""

import numpy as np


class MeasureError(ValueError):
    pass


PHASES              = 8
PHASE_STEP_DEG      = 360.0 / PHASES
JITTER_POINTS_DEC   = 1000
FOURIER_POINTS      = 1000


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    return t, v


def _vector(name, values, minimum=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not numeric: {exc}") from exc
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {values.shape}")
    if values.size < minimum:
        raise MeasureError(f"{name} holds {values.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} must be {'positive and ' if positive else ''}finite, "
                           f"not {value}")
    return value


def _skip(skip):
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"skip must be a whole number of edges, not {skip}")
    return int(skip)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def periods(t, v, level, skip=0):
    edges = crossings(t, v, level, "rise")[_skip(skip):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after skipping {skip}")
    return np.diff(edges)


def frequency(t, v, level, skip=2):
    """Mean frequency over whole periods, after the first `skip` rising edges."""
    edges = crossings(t, v, level, "rise")[_skip(skip):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after skipping {skip}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def duty_cycle(t, v, level, skip=2):
    """High time over period, averaged over whole periods."""
    rises = crossings(t, v, level, "rise")[_skip(skip):]
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"only {rises.size} rising edges after skipping {skip}")

    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period at {start:.4e} s")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges, period):
    """FB minus REF for each REF edge that has an FB edge within half a period."""
    ref_edges = np.sort(_vector("reference edges", ref_edges))
    fb_edges = np.sort(_vector("feedback edges", fb_edges))
    period = _number("period", period, positive=True)

    # nearest FB edge on either side
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(errors) < period / 2
    if not np.any(paired):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref_edges[paired], errors[paired]


def cycles_held(errors, limit):
    """Consecutive cycles at the end whose error lies within +/- limit."""
    errors = _vector("phase errors", errors, minimum=0)
    limit = _number("limit", limit, positive=True)
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return int(errors.size)
    return int(errors.size - 1 - outside[-1])


def phase_spacing_error_deg(edge_lists, period=None):
    """Worst deviation from 45 degrees between consecutive ring phases PH0..PH7.

    Without a period, each spacing is taken against its own cycle, from a PH0
    edge to the next, so a slow drift of the frequency does not count as error.
    """
    try:
        edge_lists = list(edge_lists)
    except TypeError as exc:
        raise MeasureError(f"edge lists must be {PHASES} arrays of edge times") from exc
    if len(edge_lists) != PHASES:
        raise MeasureError(f"expected {PHASES} phases of edges, got {len(edge_lists)}")
    if period is not None:
        period = _number("period", period, positive=True)

    # merge into one edge train
    times = []
    labels = []
    for phase, edges in enumerate(edge_lists):
        edges = _vector(f"PH{phase} edges", edges)
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"PH{phase} edges do not increase strictly")
        times.append(edges)
        labels.append(np.full(edges.size, phase))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]

    # the train must step PH0, PH1, ... PH7, PH0 from the first PH0 on
    first = int(np.argmax(labels == 0))
    times, labels = times[first:], labels[first:]
    expected = np.arange(labels.size) % PHASES
    wrong = np.nonzero(labels != expected)[0]
    if wrong.size:
        at = wrong[0]
        raise MeasureError(f"PH{labels[at]} edge at {times[at]:.4e} s arrives where "
                           f"PH{expected[at]} was due")
    if times.size < PHASES + 1:
        raise MeasureError(f"only {times.size} edges from the first PH0 edge, "
                           f"{PHASES + 1} needed for one cycle")

    # whole cycles only when each is its own reference
    if period is None:
        cycles = (times.size - 1) // PHASES
        times = times[:cycles * PHASES + 1]
        period = np.repeat(np.diff(times[::PHASES]), PHASES)
    spacing = np.diff(times) / period * 360.0
    return float(np.max(np.abs(spacing - PHASE_STEP_DEG)))


def phase_spacing_deg(t, waves, level, start=0.0, cycles=1):
    """Worst spacing error of the rising crossings of PH0..PH7 after `start`."""
    try:
        waves = list(waves)
    except TypeError as exc:
        raise MeasureError(f"waves must be {PHASES} sampled waveforms") from exc
    if len(waves) != PHASES:
        raise MeasureError(f"expected {PHASES} phase waveforms, got {len(waves)}")
    start = _number("start", start)

    edges = []
    for phase, wave in enumerate(waves):
        found = crossings(t, wave, level, "rise")
        found = found[found >= start]
        if found.size < cycles + 1:
            raise MeasureError(f"PH{phase} has {found.size} rising edges after {start:.4e} s, "
                               f"{cycles + 1} needed for {cycles} cycles")
        edges.append(found)
    return phase_spacing_error_deg(edges)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------
def integrate_jitter(offset_hz, l_dbc_hz, f_low, f_high, f_carrier):
    """RMS jitter in seconds from single-sideband phase noise L(f) in dBc/Hz."""
    offset_hz = _vector("offset frequencies", offset_hz, minimum=2)
    l_dbc_hz = _vector("phase noise", l_dbc_hz, minimum=2)
    if offset_hz.shape != l_dbc_hz.shape:
        raise MeasureError(f"offsets and phase noise differ in length: "
                           f"{offset_hz.size} and {l_dbc_hz.size}")
    if offset_hz[0] <= 0 or np.any(np.diff(offset_hz) <= 0):
        raise MeasureError("offset frequencies must be positive and increase strictly")
    f_low = _number("f_low", f_low, positive=True)
    f_high = _number("f_high", f_high, positive=True)
    f_carrier = _number("f_carrier", f_carrier, positive=True)
    if not (offset_hz[0] <= f_low < f_high <= offset_hz[-1]):
        raise MeasureError(f"band {f_low:.4g} to {f_high:.4g} Hz is not inside the data "
                           f"({offset_hz[0]:.4g} to {offset_hz[-1]:.4g} Hz)")

    # L in dB is interpolated linearly against log frequency
    decades = np.log10(f_high / f_low)
    count = max(int(np.ceil(decades * JITTER_POINTS_DEC)), 2) + 1
    grid = np.logspace(np.log10(f_low), np.log10(f_high), count)
    grid[0], grid[-1] = f_low, f_high
    level = np.interp(np.log10(grid), np.log10(offset_hz), l_dbc_hz)
    density = 10.0 ** (level / 10.0)

    power = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    return float(np.sqrt(2.0 * power) / (2.0 * np.pi * f_carrier))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is `current` (ngspice sign)."""
    t, current = _waveform(t, current)
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run "
                           f"({t[0]:.3e} to {t[-1]:.3e} s)")

    # exact integral of the sampled current between the window ends
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    drawn = -np.interp(grid, t, current)
    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
    return float(vdd * charge / (stop - start))


# ------------------------------------------------------------------------------
# Impulse sensitivity and ring phase noise
# ------------------------------------------------------------------------------
def kick_phase_steps(edges, kicks, settle_cycles=3):
    """Cycle phase of each kick and the phase step it leaves, both in radians.

    `edges` are the output's rising zero crossings and `kicks` the kick times. The
    edges of each stretch between kicks, less the first `settle_cycles` after a
    kick, are fitted with the common period; a later edge is a negative step.
    """
    edges = _vector("edges", edges, minimum=4)
    kicks = _vector("kick times", kicks)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not increase strictly")
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times do not increase strictly")
    if int(settle_cycles) != settle_cycles or settle_cycles < 0:
        raise MeasureError(f"settle_cycles must be a whole number, not {settle_cycles}")

    # stretches of undisturbed edges
    period = float(np.median(np.diff(edges)))
    starts = np.concatenate(([-np.inf], kicks + settle_cycles * period))
    stops = np.concatenate((kicks, [np.inf]))
    stretches = []
    for index, (start, stop) in enumerate(zip(starts, stops)):
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < 2:
            where = "before the first kick" if index == 0 else f"after the kick at {kicks[index - 1]:.4e} s"
            raise MeasureError(f"{inside.size} settled edges {where}, at least 2 needed")
        stretches.append(inside)

    # common period, then one intercept a stretch
    slopes = [np.polyfit(np.arange(s.size), s, 1)[0] for s in stretches]
    period = float(np.median(slopes))
    intercepts = [float(np.mean(s - period * np.arange(s.size))) for s in stretches]

    phases, steps = [], []
    for index, kick in enumerate(kicks):
        before, after = intercepts[index], intercepts[index + 1]
        cycles = np.round((after - before) / period)
        delay = after - (before + cycles * period)
        if abs(delay) > 0.25 * period:
            raise MeasureError(f"kick at {kick:.4e} s moves the edges by {delay / period:.2f} "
                               f"of a cycle, too far to be a small kick")
        phases.append(2 * np.pi * (((kick - before) / period) % 1.0))
        steps.append(-2 * np.pi * delay / period)
    return np.array(phases), np.array(steps)


def _cycle(phase, values, name):
    phase = _vector("phase", phase, minimum=4)
    values = _vector(name, values, minimum=4)
    if phase.shape != values.shape:
        raise MeasureError(f"phase and {name} differ in length: {phase.size} and {values.size}")
    if np.any(phase < 0) or np.any(phase >= 2 * np.pi):
        raise MeasureError("phase must lie in [0, 2 pi)")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("phase holds the same point twice")
    return phase, values


def _cycle_mean(phase, values):
    """Mean over one cycle, trapezoids that wrap from the last sample to the first."""
    closed_phase = np.concatenate((phase, [phase[0] + 2 * np.pi]))
    closed = np.concatenate((values, [values[0]]))
    return float(np.sum(0.5 * (closed[1:] + closed[:-1]) * np.diff(closed_phase)) / (2 * np.pi))


def isf_moments(phase, gamma):
    """(Gamma_rms, Gamma_dc) of an impulse sensitivity function sampled over one cycle."""
    phase, gamma = _cycle(phase, gamma, "ISF")
    return float(np.sqrt(_cycle_mean(phase, gamma ** 2))), _cycle_mean(phase, gamma)


def isf_phase_noise(offset_hz, sensitivity, white, flicker=None):
    """Single-sideband L(f), as a ratio per Hz, of one noise source in a ring.

    Arrays run over the ring nodes that the source reaches (first axis, may be
    left out for one node) and equally spaced points of one cycle: the node's
    sensitivity in rad/C (Gamma / q_max), the source's white current into the
    node in A/sqrt(Hz), signed, and optionally its flicker current in A/sqrt(Hz)
    at each offset (nodes, points, offsets). White noise gives
    Gamma_rms^2 i^2 / (2 q_max^2 w^2) and flicker Gamma_dc^2 i^2 / (2 q_max^2 w^2),
    each with the source's own modulation over the cycle.
    """
    offset_hz = _vector("offset frequencies", offset_hz)
    if np.any(offset_hz <= 0):
        raise MeasureError("offset frequencies must be positive")
    arrays = {}
    for name, values in (("sensitivity", sensitivity), ("white current", white)):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"{name} is not numeric: {exc}") from exc
        values = values[None, :] if values.ndim == 1 else values
        if values.ndim != 2 or values.shape[1] < 4:
            raise MeasureError(f"{name} must be nodes by at least 4 points, not {values.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        arrays[name] = values
    sensitivity, white = arrays["sensitivity"], arrays["white current"]
    if white.shape != sensitivity.shape:
        raise MeasureError(f"sensitivity and white current differ in shape: "
                           f"{sensitivity.shape} and {white.shape}")

    omega = 2 * np.pi * offset_hz
    effective = np.full(offset_hz.shape, np.mean(np.sum(sensitivity * white, axis=0) ** 2))
    if flicker is not None:
        try:
            flicker = np.asarray(flicker, dtype=float)
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"flicker current is not numeric: {exc}") from exc
        flicker = flicker[None] if flicker.ndim == 2 else flicker
        if flicker.shape != sensitivity.shape + offset_hz.shape:
            raise MeasureError(f"flicker current must be {sensitivity.shape} by "
                               f"{offset_hz.size} offsets, not {flicker.shape}")
        if not np.all(np.isfinite(flicker)):
            raise MeasureError("flicker current holds NaN or infinite values")
        coherent = np.mean(np.sum(sensitivity[:, :, None] * flicker, axis=0), axis=0)
        effective = effective + coherent ** 2
    return effective / (2 * omega ** 2)


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------
def window_charges(t, current, starts, length):
    """Charge of `current` over each window [start, start + length], trapezoidal."""
    t, current = _waveform(t, current)
    starts = _vector("window starts", starts)
    length = _number("window length", length, positive=True)
    if starts[0] < t[0] or starts[-1] + length > t[-1]:
        raise MeasureError(f"windows from {starts[0]:.4e} to {starts[-1] + length:.4e} s "
                           f"reach outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")

    charges = []
    for start in starts:
        stop = start + length
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        value = np.interp(grid, t, current)
        charges.append(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(grid)))
    return np.array(charges)


def _offset_table(offsets, charges):
    offsets = _vector("offsets", offsets, minimum=3)
    charges = _vector("charges", charges, minimum=3)
    if offsets.shape != charges.shape:
        raise MeasureError(f"offsets and charges differ in length: {offsets.size} and "
                           f"{charges.size}")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two charges were given for the same offset")
    return offsets, charges


def zero_charge_offset(offsets, charges, span):
    """Offset of zero net charge and the gain there, from a line through |offset| <= span."""
    offsets, charges = _offset_table(offsets, charges)
    span = _number("span", span, positive=True)
    near = np.abs(offsets) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"{np.count_nonzero(near)} offsets lie within {span:.3e}, "
                           f"at least 3 needed for the line")
    slope, intercept = np.polyfit(offsets[near], charges[near], 1)
    if not slope > 0:
        raise MeasureError(f"net charge does not rise with the offset (gain {slope:.4e})")
    return float(-intercept / slope), float(slope)


def dead_zone(offsets, charges, zero, span, fraction=0.1, resolution=0.0):
    """Widest distance from `zero` at which the charge is under `fraction` of its linear value.

    The linear value on each side is a line from (zero, 0) through the offsets that
    lie at least `span` from zero on that side, which a dead zone never reaches. The
    edge is interpolated between the outermost short offset and the next one out.
    Offsets closer to zero than `resolution` are not judged, since their linear
    charge is no larger than the error of the charge itself.
    """
    offsets, charges = _offset_table(offsets, charges)
    zero = _number("zero", zero)
    span = _number("span", span, positive=True)
    fraction = _number("fraction", fraction, positive=True)
    resolution = _number("resolution", resolution)
    if resolution < 0 or resolution >= span:
        raise MeasureError(f"resolution {resolution:.3e} must lie from 0 to below the span")

    distance = offsets - zero
    widest = 0.0
    for side in (-1.0, 1.0):
        here = side * distance > resolution
        outer = here & (side * distance >= span)
        if np.count_nonzero(outer) < 2:
            raise MeasureError(f"fewer than two offsets lie {span:.3e} or more "
                               f"{'below' if side < 0 else 'above'} zero charge")
        gain = np.sum(distance[outer] * charges[outer]) / np.sum(distance[outer] ** 2)
        if not gain > 0:
            raise MeasureError(f"net charge {'below' if side < 0 else 'above'} zero "
                               f"has the wrong sign")
        reach = side * distance[here]
        ratio = charges[here] / (gain * distance[here])
        order = np.argsort(reach)
        reach, ratio = reach[order], ratio[order]
        short = np.nonzero(ratio < fraction)[0]
        if short.size == 0:
            continue
        last = short[-1]
        edge = reach[last]
        if last + 1 < reach.size:
            step = (fraction - ratio[last]) / (ratio[last + 1] - ratio[last])
            edge += step * (reach[last + 1] - reach[last])
        widest = max(widest, float(edge))
    return widest


def fundamental(t, v, frequency, start, cycles):
    """Peak amplitude of the component of v at `frequency` over whole cycles from `start`."""
    t, v = _waveform(t, v)
    frequency = _number("frequency", frequency, positive=True)
    start = _number("start", start)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles}")
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{cycles} cycles from {start:.4e} s reach outside the run "
                           f"({t[0]:.4e} to {t[-1]:.4e} s)")

    # a fine even grid as well, since the phasor turns between sparse samples
    inside = (t > start) & (t < stop)
    even = np.linspace(start, stop, FOURIER_POINTS * int(cycles) + 1)
    grid = np.union1d(even, t[inside])
    value = np.interp(grid, t, v)
    phasor = value * np.exp(-2j * np.pi * frequency * grid)
    area = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid))
    return float(2 * np.abs(area) * frequency / cycles)


def spur_dbc(gain_hz_per_v, ripple_v, reference_hz):
    """Sideband of a ripple of peak ripple_v at the reference on an oscillator of that gain."""
    gain_hz_per_v = _number("oscillator gain", gain_hz_per_v, positive=True)
    ripple_v = _number("ripple", ripple_v, positive=True)
    reference_hz = _number("reference", reference_hz, positive=True)
    return float(20 * np.log10(gain_hz_per_v * ripple_v / (2 * reference_hz)))
