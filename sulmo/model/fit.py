# ==============================================================================
# fit.py                       Loop parameters from block benches
# ==============================================================================
import os
import sys

import numpy as np

from sulmo import measure, osc, startup
from sulmo.model.parameters import BANDS, Band, LoopParameters, ModelError
from sulmo.ngspice import SimulationError, read_wrdata, run, run_deck, write_deck

CURVE_POINTS     = np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
PUMP_CODES       = (8, 15)
DIVIDER_RATIO    = 15
DIVIDER_IN_HZ    = 250e6
DIVIDER_PERIODS  = 3
SETTLE_BAND      = 3
SETTLE_STOP      = 3.5e-6
SETTLE_EN        = 5e-9
SETTLE_TOLERANCE = 0.01
SETTLE_DRIFT     = 0.002
SETTLE_WINDOW    = 80e-9
SETTLE_CHECK     = 20e-9
SETTLE_STEADY    = 0.001
DIVIDER_DECK     = "spice/top/sulmo_div.spice"

# The divider's delay reads about 15 ps long at this step, which moves the phase
# margin by under 0.01 deg.
DIVIDER_STEP     = 50e-12

# Band fit: a shorter start and shorter windows than the oscillator bench, with
# 50 steps a cycle of the fastest band rather than of 900 MHz. Together they
# move Kv by under 0.5 % at tt and ss and by up to 1.6 % at ff.
FIT_SCHEDULE     = osc.Schedule(start_ns=50.0, step_ns=19.5, settle_ns=7.0, first_ns=25.0)
FIT_TOP_HZ       = 750e6

# The loop gain at the crossings reads curves that bend hard at one end, so it
# takes the oscillator bench's nine points, each in a shorter slot. A window
# holds one and a half periods of band 0 at its slowest crossing (209 MHz), so
# PH0 always shows a whole period on one of its edges. Band 3 reaches about
# 900 MHz at ss, 125 C with res and cap low.
GAIN_POINTS      = osc.VD_POINTS
GAIN_SCHEDULE    = osc.Schedule(start_ns=50.0, step_ns=14.0, settle_ns=5.0, first_ns=25.0)
GAIN_TOP_HZ      = 950e6

SETTLE_TOP_HZ    = 700e6
# The settle run's maximum step: 40 steps a cycle of SETTLE_TOP_HZ (36 ps). At
# ff and -40 C that step costs more Newton iterations than a shorter one, as in
# the loop bench: 350 CPU seconds against 162 at 25 ps on one core, with the
# settling time 1034 against 1032 ns and the final frequency 613.3 against
# 615.0 MHz.
SETTLE_STEPS     = {"ff": 25e-12}
SETTLE_STEP      = 1.0 / (40 * SETTLE_TOP_HZ)

# Band 3 at Vd = 0 runs at 581 to 626 MHz over the corners, and a detection bias
# latched in its high-current state at 320 to 327 MHz, so a start below this
# floor is a failed start and no settling time.
SETTLE_FLOOR_HZ  = 500e6

# The settle run reads the ring across O0P and O0N at the start-up bench's
# level, since the phase buffers oscillate on their own until the ring starts.
SETTLE_RING_V    = startup.RING_LEVEL

# KLU gives the same waveforms as the default solver here, at less CPU time.
FIT_OPTIONS      = "klu " + osc.TRUNCATION


def log(text):
    print(text, file=sys.stderr, flush=True)


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    return f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------
def band_curves(corner, points=CURVE_POINTS, schedule=FIT_SCHEDULE, top_hz=FIT_TOP_HZ):
    """Tuning curves of every band on the oscillator bench's circuit, detection on.

    The bands follow one another in one run, so the start is paid once.
    """
    bands = []
    curves, _ = osc.simulate(corner, range(BANDS), True, True, points, name="fit_bands",
                             schedule=schedule, top_hz=top_hz, options=FIT_OPTIONS)
    for band, freqs in enumerate(curves):
        log(f"band {band}: " + ", ".join(f"{v:+.2f} V {f:.1f} MHz" for v, f in zip(points, freqs)))
        try:
            bands.append(Band(points, np.asarray(freqs) * 1e6))
        except ModelError as exc:
            raise SimulationError(f"band {band}: {exc}") from None
    return bands


def settle_time(corner):
    """EN to the ring frequency within 1 % of its final value, band 3 at Vd = 0."""
    vdd = corner.vdd
    circuit = osc.circuit(corner, SETTLE_BAND, True, True, np.array([0.0]))
    enable = f"Ven   en   0 {vdd}"
    if enable not in circuit:
        raise SimulationError("the oscillator bench's circuit no longer holds its EN source")
    circuit = circuit.replace(
        enable, f"Ven   en   0 PWL(0 0 {SETTLE_EN:.3e} 0 {SETTLE_EN + 0.5e-9:.3e} {vdd})")
    circuit += f"Ikick2 0 o0p PULSE(0 100u {SETTLE_EN + 1e-9:.3e} 50p 50p 0.2n 1)\n"
    step = SETTLE_STEPS.get(corner.name, SETTLE_STEP)
    data = steady_run(corner, "fit_settle", circuit, step, SETTLE_RING_V,
                      ("v(o0p)", "v(o0n)"))
    ring = data["v(o0p)"] - data["v(o0n)"]
    settle, final = settle_from(data["time"], ring, data["v(en)"], vdd / 2, SETTLE_RING_V)
    judge_start(final)
    log(f"start-up: final {final / 1e6:.1f} MHz, settled {settle * 1e9:.0f} ns after EN, "
        f"run stopped at {data['time'][-1] * 1e9:.0f} ns")
    return settle


def judge_start(final):
    """Fail a start whose final band-3 frequency lies outside the intended state."""
    if not SETTLE_FLOOR_HZ <= final <= SETTLE_TOP_HZ:
        raise SimulationError(f"start-up: final {final / 1e6:.1f} MHz in band 3 at Vd = 0 lies "
                              f"outside {SETTLE_FLOOR_HZ / 1e6:.0f} to {SETTLE_TOP_HZ / 1e6:.0f} MHz, "
                              f"the intended state and the range the time step was set for")


def steady_run(corner, name, circuit, step, level, clock=("v(out0)",)):
    """Clock and EN of a run that ends once the clock's frequency is steady.

    The clock is one node, or the difference of two. A run that reaches
    SETTLE_STOP found no steady frequency, and fails.
    """
    data = run_paused(corner, name, circuit, settle_control(step, level, clock),
                      [*clock, "v(en)"], options=FIT_OPTIONS)
    if data["time"][-1] > SETTLE_STOP - SETTLE_CHECK / 2:
        raise SimulationError(f"start-up: the ring frequency is not steady within "
                              f"{SETTLE_STOP * 1e6:.1f} us")
    return data


def settle_control(step, level, clock=("v(out0)",)):
    """Transient that stops once the ring frequency is steady, or at SETTLE_STOP.

    Steady means that the rising edges of the last two windows give frequencies
    within SETTLE_STEADY of each other at two checks in a row. One check alone
    can pass where the frequency still swings through its final value.
    """
    window = SETTLE_WINDOW * 1e9
    check = f"""
* rising clock edges in the last two windows, zero elsewhere
let high = ({" - ".join(clock)}) gt {level:g}
let edge = time[1,last] * ((high[1,last] - high[0,last - 1]) gt 0.5)
let late = edge * (edge gt (reached - {window:g}n))
let early = edge * (edge gt (reached - {2 * window:g}n)) * (edge lt (reached - {window:g}n))
let late_count = mean(late gt 0) * last
let early_count = mean(early gt 0) * last
let agrees = 0
if late_count > 10
  if early_count > 10
    let late_f = (late_count - 1) / (vecmax(late) - vecmin(late + (late lt 1p)))
    let early_f = (early_count - 1) / (vecmax(early) - vecmin(early + (early lt 1p)))
    if abs(late_f / early_f - 1) < {SETTLE_STEADY:g}
      let agrees = 1
    end
  end
end
if agrees > 0.5
  let agreed = agreed + 1
else
  let agreed = 0
end
if agreed > 1.5
  let met = 1
end
"""
    return paused_transient(step, SETTLE_EN + 2 * SETTLE_WINDOW + SETTLE_CHECK, SETTLE_CHECK,
                            SETTLE_STOP, "let agreed = 0", check, "settle")


def paused_transient(step, first, every, limit, setup, check, label):
    """Control lines of a transient that runs `check` at each pause and ends once it sets met.

    The pauses come at `first` and then every `every` seconds, and the run ends at
    `limit` or where it stalls. `check` sees the vectors up to time[last], which
    is `reached`. The log gets a line with met and the time reached.
    """
    indented = "\n".join("  " + line if line else line for line in check.strip("\n").splitlines())
    return f"""
let limit = {limit * 1e9:.3f}n
let check = {first * 1e9:.3f}n
delete all
stop when time > $&check
tran {step * 1e12:.0f}p $&limit 0 {step * 1e12:.0f}p

{setup}
let met = 0
let done = 0
let previous = 0
while done < 0.5
  let last = length(time) - 1
  let reached = time[last]
{indented}

  * on to the next check, unless met or the run has ended or stalled
  let done = 1
  if met < 0.5
    if reached < limit - {every * 0.5e9:.3f}n
      if reached > previous
        let done = 0
      end
    end
  end
  if done < 0.5
    let previous = reached
    delete all
    let check = reached + {every * 1e9:.3f}n
    stop when time > $&check
    resume
  end
end
echo "{label} check: met $&met at $&reached s"
"""


def settle_from(t, clock, enable, level, clock_level=None):
    """(EN to the last period outside 1 % of the final frequency, final frequency)."""
    enable = measure.crossings(t, enable, level)
    if enable.size != 1:
        raise SimulationError(f"start-up: EN rises {enable.size} times, once expected")
    edges = measure.crossings(t, clock, level if clock_level is None else clock_level)
    edges = edges[edges > enable[0]]
    if edges.size < 40:
        raise SimulationError(f"start-up: {edges.size} ring edges after EN")
    frequency = 1 / np.diff(edges)

    # The tail is judged on whole-window means, since single periods carry about
    # 0.2 % of ripple from the time step.
    tail = len(frequency) // 8
    drift = (abs(np.mean(frequency[-tail:]) - np.mean(frequency[-2 * tail:-tail]))
             / np.mean(frequency[-2 * tail:]))
    if drift > SETTLE_DRIFT:
        raise SimulationError(f"start-up: the ring still drifts by {100 * drift:.2f} % at the end "
                              "of the run")

    # The run's stop test again, on interpolated edges. The deck reads its edges
    # on time points, so twice its tolerance is allowed here.
    late = window_frequency(edges, t[-1] - SETTLE_WINDOW, t[-1])
    early = window_frequency(edges, t[-1] - 2 * SETTLE_WINDOW, t[-1] - SETTLE_WINDOW)
    if abs(late / early - 1) > 2 * SETTLE_STEADY:
        raise SimulationError(f"start-up: the last two {SETTLE_WINDOW * 1e9:.0f} ns windows differ "
                              f"by {100 * abs(late / early - 1):.2f} %, so the run stopped early")

    # The run ends soon after the ring settles, so the final frequency is taken
    # from the last window alone. A mean over a longer tail still holds some of
    # a slow approach, about 0.1 % at ss.
    final = float(late)
    outside = np.nonzero(np.abs(frequency / final - 1) > SETTLE_TOLERANCE)[0]
    if outside.size and outside[-1] >= len(frequency) - 2 * tail:
        raise SimulationError("start-up: the ring leaves the 1 % window near the end of the run")
    settle = (edges[outside[-1] + 1] if outside.size else edges[0]) - enable[0]
    return float(settle), final


def run_paused(corner, name, circuit, control, probes, includes=(), options="", timeout=3600):
    """Run a transient that pauses for checks, and return its saved vectors."""
    deck = write_deck(corner, name, circuit, control, probes, includes, options)
    data = corner.workdir / f"{name}.dat"
    data.unlink(missing_ok=True)
    run_deck(corner, name, deck, timeout, paused=True)
    return read_wrdata(data, len(probes), probes)


def window_frequency(edges, start, stop):
    """Mean frequency of the rising edges inside start to stop."""
    inside = edges[(edges > start) & (edges <= stop)]
    if inside.size < 10:
        raise SimulationError(f"start-up: {inside.size} ring edges from {start * 1e9:.0f} to "
                              f"{stop * 1e9:.0f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def divider_delay(corner, ratio=DIVIDER_RATIO):
    """Input edge to FB edge of sulmo_div, driven by a clkbuf_4 and loaded by the PFD."""
    vdd = corner.vdd
    code = ratio - 8
    bits = [vdd if code >> index & 1 else 0.0 for index in range(3)]
    period = 1 / DIVIDER_IN_HZ
    stop = (DIVIDER_PERIODS + 1.5) * ratio * period
    circuit = f"""
{standard_cells()}
Vdd   vdd  0 {vdd}
Vp0   p0   0 {bits[0]}
Vp1   p1   0 {bits[1]}
Vp2   p2   0 {bits[2]}
Vsrc  src  0 PULSE(0 {vdd} 2n 0.1n 0.1n {period / 2 - 0.1e-9:.4e} {period:.4e})
Xdrv  src  0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
Xdiv  vdd  0 ck p0 p1 p2 fb sulmo_div
* FB drives the detector, held off
Vref  ref  0 0
Xpfd  vdd  0 ref fb 0 up upb dn dnb sulmo_pfd
Cw_ck ck   0 10f
Cw_fb fb   0 10f
"""
    step = DIVIDER_STEP

    # The run ends at the FB edge that completes the count, if it comes before the stop.
    check = f"""
let high = v(fb) gt {vdd / 2:g}
let rises = mean((high[1,last] - high[0,last - 1]) gt 0.5) * last
if rises > {DIVIDER_PERIODS - 0.5}
  let met = 1
end
"""
    control = paused_transient(step, (DIVIDER_PERIODS - 1) * ratio * period, period, stop, "",
                               check, "divider")
    data = run_paused(corner, "fit_divider", circuit, control, ["v(ck)", "v(fb)"],
                      includes=[DIVIDER_DECK], options="klu")
    t = data["time"]
    clock = np.sort(np.concatenate([measure.crossings(t, data["v(ck)"], vdd / 2, "rise"),
                                    measure.crossings(t, data["v(ck)"], vdd / 2, "fall")]))
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if fb.size < DIVIDER_PERIODS:
        raise SimulationError(f"divider gave {fb.size} FB edges, {DIVIDER_PERIODS} needed")
    fb = fb[1:]
    counts = np.round(np.diff(fb) / period)
    if np.any(counts != ratio):
        raise SimulationError(f"divider counted {counts} input cycles, not {ratio}")
    delays = []
    for edge in fb:
        before = clock[clock < edge]
        if before.size == 0:
            raise SimulationError("an FB edge comes before any input edge")
        delays.append(edge - before[-1])
    delay = float(np.mean(delays))
    if not 0 < delay < period / 2:
        raise SimulationError(f"divider delay {delay * 1e9:.3f} ns is out of range")
    log(f"divider: {delay * 1e9:.3f} ns from input edge to FB edge at N = {ratio}")
    return delay


# ------------------------------------------------------------------------------
# Pump, detector and filter
# ------------------------------------------------------------------------------
def pump_bench():
    try:
        from sulmo import characterise_pump
    except ImportError as exc:
        raise SimulationError(f"the pump characterisation cannot be loaded: {exc}") from None
    return characterise_pump


def pump_values(corner):
    """Icp unit from two codes, and the UP-minus-DN offset at the higher."""
    characterise_pump = pump_bench()

    units, offset = [], None
    for code in PUMP_CODES:
        up, down = characterise_pump.pump_current(corner, code)
        for name, value in (("UP", up), ("DN", down)):
            if not np.isfinite(value) or value <= 0:
                raise SimulationError(f"pump code {code}: {name} current {value} is not positive")
        units.append((up + down) / 2 / code)
        log(f"pump code {code}: UP {up * 1e6:.2f} uA, DN {down * 1e6:.2f} uA")
        if code == max(PUMP_CODES):
            offset = up - down
    return float(np.mean(units)), float(offset)


def filter_components(corner):
    """Series resistance per side, floating and shunt capacitance of the filter."""
    values = pump_bench().filter_values(corner)
    try:
        r, cs, cp = (float(values[key]) for key in ("r_ohm", "c_series_f", "c_shunt_f"))
    except (KeyError, TypeError, ValueError) as exc:
        raise SimulationError(f"filter values are garbled: {values!r} ({exc!r})") from None
    log(f"filter R {r / 1e3:.2f} kOhm, C series {cs * 1e12:.2f} pF, C shunt {cp * 1e12:.3f} pF")
    return r, cs, cp


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def fit(corner, loop_gain_only=False):
    """LoopParameters from this corner's block benches.

    With loop_gain_only the curves take nine points, and the detector's reset
    pulse, the divider's delay and the start-up time keep their nominal values,
    since only the edge model reads them.
    """
    if loop_gain_only:
        bands = band_curves(corner, GAIN_POINTS, GAIN_SCHEDULE, GAIN_TOP_HZ)
    else:
        bands = band_curves(corner)
    unit, offset = pump_values(corner)
    r, cs, cp = filter_components(corner)
    values = dict(bands=bands, icp_unit=unit, icp_offset=offset,
                  r_filter=r, c_series=cs, c_shunt=cp)
    if not loop_gain_only:
        values["reset_pulse"] = pump_bench().reset_pulse(corner)
        log(f"reset pulse {values['reset_pulse'] * 1e12:.0f} ps")
        values["divider_delay"] = divider_delay(corner)
        values["settle_time"] = settle_time(corner)
    try:
        return LoopParameters(**values)
    except ModelError as exc:
        raise SimulationError(f"fitted loop parameters are out of range: {exc}") from None
