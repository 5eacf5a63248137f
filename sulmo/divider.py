# ==============================================================================
# divider.py                   Divider count at the top of band 3
# ==============================================================================
"""Count input cycles between FB edges with the ring at its fastest, N = 8 and 15."""

import sys

import numpy as np

from sulmo import measure
from sulmo.ngspice import Corner, SimulationError, run

RATIOS = (8, 15)
PERIODS_REQUIRED = 10
PERIODS_SIMULATED = 12
FB_HIGH_MIN_NS = 1.0

# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------
# FB periods that begin before SETTLE_NS are start-up and are not judged. The
# first run is sized for a ring anywhere from RING_SLOW_MHZ to RING_FAST_MHZ, and
# the later runs from the frequency it measured, to keep the CPU time down.
SETTLE_NS = 20.0
RING_SLOW_MHZ = 550.0
RING_FAST_MHZ = 1000.0
PUMP_HEADROOM = 0.15
KICK = "PULSE(0 100u 1n 50p 50p 0.2n 1)"


def log(text):
    print(text, file=sys.stderr)


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------
def circuit(corner, ratio):
    vdd = corner.vdd
    code = ratio - 8
    bits = [vdd if code >> index & 1 else 0.0 for index in range(3)]
    return f"""
* supplies, the divider on its own
Vring vddr 0 {vdd}
Vbias vdda 0 {vdd}
Vbuf  vddb 0 {vdd}
Vdiv  vddd 0 {vdd}
Ven   en   0 {vdd}
Vrdd  rdden 0 {vdd}
Vb0   b0   0 {vdd}
Vb1   b1   0 {vdd}
Vp0   p0   0 {bits[0]}
Vp1   p1   0 {bits[1]}
Vp2   p2   0 {bits[2]}

* bias, with the pump's reference input as a pfet diode on ICP
Xbias vdda 0 en irdd icp sulmo_bias
XPicp icp icp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control at the pump's output limits, band 3 fully steered
Vctp vctp 0 {vdd - PUMP_HEADROOM:.3f}
Vctn vctn 0 {PUMP_HEADROOM:.3f}

* detection bias, ring and four buffers
Xrdd  vdda 0 irdd vctp vctn rdden vbf vbs vbp sulmo_rdd
Xring vddr 0 vbf vbs vbp b0 b1 o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring
Xd2s0 vddb 0 o0p o0n ck0 outb0 sulmo_d2s
Xd2s1 vddb 0 o1p o1n out1 outb1 sulmo_d2s
Xd2s2 vddb 0 o2p o2n out2 outb2 sulmo_d2s
Xd2s3 vddb 0 o3p o3n out3 outb3 sulmo_d2s

* divider on stage 0, the DCC input beside it, and the PFD on FB
Xdiv  vddd 0 ck0 p0 p1 p2 fb sulmo_div
Cdcc  ck0  0 20f
Cpfd  fb   0 10f
Cl1   out1 0 35f
Cl2   out2 0 35f
Cl3   out3 0 35f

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
Cw_ck0  ck0  0 10f
Cw_p0   p0   0 10f
Cw_p1   p1   0 10f
Cw_p2   p2   0 10f
Cw_fb   fb   0 10f

* The symmetric DC point of the ring is an equilibrium that a noiseless
* transient keeps, so a 20 fC kick on O0P starts it.
Ikick 0 o0p {KICK}
"""


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------
def simulate(corner, ratio, ring_mhz=None):
    slow, fast = (RING_SLOW_MHZ, RING_FAST_MHZ) if ring_mhz is None else (0.95 * ring_mhz,
                                                                           1.05 * ring_mhz)
    step_ps = round(1e6 / (50 * fast))
    steps = round((SETTLE_NS + (PERIODS_SIMULATED + 0.5) * ratio * 1e3 / slow) * 1e3 / step_ps)

    # A stop time on an exact multiple of the step leaves a last step of about
    # 1e-23 s from rounding, and ngspice aborts on it. Stop half a step off the grid.
    analysis = f"tran {step_ps}p {(steps + 0.5) * step_ps}p 0 {step_ps}p"
    data = run(corner, f"divider_n{ratio}", circuit(corner, ratio), analysis,
               ["v(ck0)", "v(fb)", "i(vdiv)"], includes=["spice/top/sulmo_div.spice"])
    return data


def judge(corner, ratio, data):
    """Return (errors, periods judged, input MHz, divider mW) of one run."""
    t, clock, fb = data["time"], data["v(ck0)"], data["v(fb)"]
    level = corner.vdd / 2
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
    power_mw = measure.average_power(t, data["i(vdiv)"], corner.vdd,
                                     window[0], window[-1]) * 1e3
    return errors + missing, judged, ring_mhz, power_mw


def main():
    corner = Corner.from_env()
    netlist = corner.netlist.read_text().lower()
    for cell in ("sulmo_bias", "sulmo_rdd", "sulmo_ring", "sulmo_d2s", "sulmo_div23"):
        if f".subckt {cell} " not in netlist:
            raise SimulationError(f"{cell} is not in {corner.netlist}")

    errors = 0
    periods = 0
    ring = []
    for ratio in RATIOS:
        data = simulate(corner, ratio, ring[0] if ring else None)
        count_errors, judged, ring_mhz, power_mw = judge(corner, ratio, data)
        log(f"N {ratio}: {judged} periods, {count_errors} errors, input {ring_mhz:.1f} MHz, "
            f"divider {power_mw:.3f} mW")
        errors += count_errors
        periods += judged
        ring.append(ring_mhz)

    print(f"count_errors = {errors}")
    print(f"ring_mhz = {min(ring):.1f}")
    print(f"fb_periods = {periods}")


if __name__ == "__main__":
    main()
