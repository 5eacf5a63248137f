# ==============================================================================
# characterise_pump.py         Pump, detector and filter values for the model
# ==============================================================================
"""Short decks on sulmo_bias, sulmo_pfd, sulmo_cp and sulmo_lf at one corner."""

import sys

import numpy as np
from scipy.optimize import brentq

from sulmo import measure
from sulmo.ngspice import Corner, SimulationError, run

F_REF        = 40e6
T_REF        = 1 / F_REF
CODE_BITS    = 5
UNITS_IN_ICP = 4
VD_SPAN      = 0.55
VD_STEPS     = 11
LOW_HZ       = 1e3
MID_HZ       = 10e6

# the V-I converter's control pair input, as in sulmo_rdd
GATE_LOAD = "sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58"


def log(text):
    print(text, file=sys.stderr)


def code_lines(corner, code):
    if int(code) != code or not 0 <= code < 2 ** CODE_BITS:
        raise SimulationError(f"pump code {code} is not a {CODE_BITS}-bit code")
    return "\n".join(f"Vp{bit} p{bit} 0 {corner.vdd if int(code) >> bit & 1 else 0.0:g}"
                     for bit in range(CODE_BITS))


# ------------------------------------------------------------------------------
# Pump current
# ------------------------------------------------------------------------------
def current_circuit(corner, code, up, down):
    vdd = corner.vdd
    high, low = f"{vdd:g}", "0"
    return f"""
Vdd   vdd  0 {vdd:g}
Ven   en   0 {vdd:g}
Vpre  pre  0 0
{code_lines(corner, code)}
Vup   up   0 {high if up else low}
Vupb  upb  0 {low if up else high}
Vdn   dn   0 {high if down else low}
Vdnb  dnb  0 {low if down else high}

* bias, with a probe of the reference current into the pump
Xbias vdd 0 en irdd icpb sulmo_bias
XPirdd irdd irdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vicp  icp  icpb 0
Xcp   vdd 0 up upb dn dnb icp p0 p1 p2 p3 p4 pre en vctp vctn sulmo_cp

* outputs held about VDD/2 at Vd = v(vd)
Vvd   vd   0 0
Bp    hp   0 V = {vdd / 2:g} + v(vd) / 2
Bn    hn   0 V = {vdd / 2:g} - v(vd) / 2
Vmp   hp   vctp 0
Vmn   hn   vctn 0
"""


def current_sweep(corner, code, up, down, name):
    """Vd, differential current into the filter, and the pump's reference current."""
    step = 2 * VD_SPAN / (VD_STEPS - 1)
    data = run(corner, name, current_circuit(corner, code, up, down),
               f"dc vvd {-VD_SPAN:g} {VD_SPAN + step / 2:g} {step:g}",
               ["i(vmp)", "i(vmn)", "i(vicp)"])
    vd = data[next(iter(data))]
    if vd.size != VD_STEPS:
        raise SimulationError(f"{name}: {vd.size} points in the Vd sweep, not {VD_STEPS}")
    # the probes read current into the pump's outputs
    differential = (data["i(vmn)"] - data["i(vmp)"]) / 2
    return vd, differential, data["i(vicp)"]


def pump_current(corner, code, vd=0.0):
    """Differential current into the filter with UP alone on, and drawn with DN alone on.

    Both are positive for a working pump, in amperes, at Vd = vd (the nearest
    point of an 11-point sweep over +/-0.55 V).
    """
    vd_up, up, _ = current_sweep(corner, code, True, False, f"pump_up_code{code}")
    vd_down, down, _ = current_sweep(corner, code, False, True, f"pump_down_code{code}")
    index = int(np.argmin(np.abs(vd_up - vd)))
    if abs(vd_up[index] - vd) > 1e-3:
        raise SimulationError(f"Vd = {vd} V is not a point of the sweep")
    return float(up[index]), float(-down[index])


def idle_current(corner, code):
    """Differential current into the filter with neither UP nor DN on, at Vd = 0."""
    vd, idle, _ = current_sweep(corner, code, False, False, f"pump_idle_code{code}")
    return float(idle[int(np.argmin(np.abs(vd)))])


def current_error(corner, code):
    """Worst deviation of UP and DN from code x unit over Vd = +/-0.55 V, as a fraction."""
    worst = 0.0
    for up, down in ((True, False), (False, True)):
        vd, current, reference = current_sweep(corner, code, up, down,
                                               f"pump_{'up' if up else 'down'}_code{code}")
        ideal = code * reference / UNITS_IN_ICP
        if not np.all(ideal > 0):
            raise SimulationError(f"the pump's reference current is not positive: {reference}")
        sign = 1.0 if up else -1.0
        error = np.max(np.abs(sign * current / ideal - 1))
        log(f"code {code} {'UP' if up else 'DN'}: "
            + " ".join(f"{v:+.2f} V {sign * i * 1e6:.2f} uA" for v, i in zip(vd, current))
            + f" (unit {np.mean(reference) / UNITS_IN_ICP * 1e6:.3f} uA)")
        worst = max(worst, float(error))
    return worst


# ------------------------------------------------------------------------------
# Detector reset pulse
# ------------------------------------------------------------------------------
def detector_circuit(corner, code=15):
    vdd = corner.vdd
    clock = f"pulse(0 {vdd:g} 10n 0.5n 0.5n 12n {T_REF:.6e})"
    return f"""
Vdd   vdd  0 {vdd:g}
Ven   en   0 {vdd:g}
Vpre  pre  0 0
{code_lines(corner, code)}
* The detector is enabled after the operating point, which could leave one of
* its flip-flops set.
Vpen  pfden 0 pwl(0 0 2n 0 2.5n {vdd:g})

* REF and FB from equal sources, zero offset
Vrefs refsrc 0 {clock}
Rref  refsrc ref 50
Cref  ref 0 0.5p
Vfbs  fbsrc 0 {clock}
Rfb   fbsrc fb 50
Cfb   fb 0 0.5p

Xbias vdd 0 en irdd icp sulmo_bias
XPirdd irdd irdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpfd  vdd 0 ref fb pfden up upb dn dnb sulmo_pfd
Xcp   vdd 0 up upb dn dnb icp p0 p1 p2 p3 p4 pre en vctp vctn sulmo_cp
Xlf   vctp vctn 0 sulmo_lf
.ic v(vctp)={vdd / 2:g} v(vctn)={vdd / 2:g}
XNlp  vdd vctp slp 0 {GATE_LOAD}
XNln  vdd vctn sln 0 {GATE_LOAD}
XRlp  slp 0 0 sky130_fd_pr__res_high_po w=1 l=98
XRln  sln 0 0 sky130_fd_pr__res_high_po w=1 l=98

Cw_up   up   0 10f
Cw_upb  upb  0 10f
Cw_dn   dn   0 10f
Cw_dnb  dnb  0 10f
Cw_icp  icp  0 10f
Cw_irdd irdd 0 10f
Cw_vctp vctp 0 10f
Cw_vctn vctn 0 10f
Cw_ref  ref  0 10f
Cw_fb   fb   0 10f
"""


def reset_pulse(corner, cycles=3):
    """Time UP and DN are both high at zero offset, in the last of `cycles` cycles."""
    stop = 10e-9 + (cycles - 0.5) * T_REF
    data = run(corner, "detector_reset", detector_circuit(corner),
               f"tran 5p {stop:.4e} 0 0.1n", ["v(up)", "v(dn)"],
               options="method=gear reltol=1e-4")
    t = data["time"]
    level = corner.vdd / 2
    try:
        edges = {name: (measure.crossings(t, data[f"v({name})"], level, "rise"),
                        measure.crossings(t, data[f"v({name})"], level, "fall"))
                 for name in ("up", "dn")}
    except measure.MeasureError as exc:
        raise SimulationError(f"detector_reset: {exc}") from exc
    for name, (rises, falls) in edges.items():
        if rises.size != cycles or falls.size != cycles:
            raise SimulationError(f"detector_reset: {name.upper()} rose {rises.size} and fell "
                                  f"{falls.size} times in {cycles} cycles")
    overlap = (min(edges["up"][1][-1], edges["dn"][1][-1])
               - max(edges["up"][0][-1], edges["dn"][0][-1]))
    if not 0 < overlap < T_REF / 4:
        raise SimulationError(f"detector_reset: UP and DN overlap for {overlap * 1e12:.1f} ps")
    return float(overlap)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
FILTER_CIRCUIT = """
* differential drive of 1 V, so each side moves by 0.5 V
Vcm   cm   0 0.9
Vp    xp   cm dc 0 ac 0.5
Vn    xn   cm dc 0 ac 0.5 180
Vmp   xp   vctp 0
Vmn   xn   vctn 0
Xlf   vctp vctn 0 sulmo_lf
"""


def half_admittances(corner, low, high):
    """Differential-mode admittance of one side of the filter at `low` and at `high`.

    Both ends come from one linear sweep. It takes three points, since ngspice
    drops the end point of a two-point linear sweep.
    """
    data = run(corner, "filter_ac", FILTER_CIRCUIT, f"ac lin 3 {low:g} {high:g}",
               ["i(vmp)", "i(vmn)"])
    frequency = np.real(data[next(iter(data))])
    if frequency.size != 3 or not np.allclose(frequency[[0, -1]], [low, high], rtol=1e-9):
        raise SimulationError(f"filter_ac: swept {frequency} Hz, not {low:g} to {high:g} Hz")
    current = (data["i(vmp)"] - data["i(vmn)"]) / 2
    return complex(current[0]) / 0.5, complex(current[-1]) / 0.5


def filter_values(corner):
    """Series resistance per side, floating and shunt capacitance, from two AC points.

    Each differential half is C_shunt to ground in parallel with R in series with
    2 C_series, the floating capacitor's midpoint being a virtual ground.
    """
    low, mid = half_admittances(corner, LOW_HZ, MID_HZ)
    total = low.imag / (2 * np.pi * LOW_HZ)
    omega = 2 * np.pi * MID_HZ
    if not (total > 0 and mid.real > 0 and mid.imag > 0):
        raise SimulationError(f"filter admittance is not that of an RC network: "
                              f"{low} S at {LOW_HZ:g} Hz, {mid} S at {MID_HZ:g} Hz")

    def series(shunt):
        branch = 1 / (mid - 1j * omega * shunt)
        return branch.real, -1 / (omega * branch.imag)

    def mismatch(shunt):
        return shunt + series(shunt)[1] - total

    # The series branch turns inductive above this shunt value, so the root lies below.
    ceiling = mid.imag / omega * (1 - 1e-9)
    try:
        shunt = brentq(mismatch, 0.0, ceiling, xtol=1e-20)
    except ValueError as exc:
        raise SimulationError(f"filter values can't be solved from {low} and {mid} S") from exc
    resistance, double = series(shunt)
    if not (resistance > 0 and double > 0 and shunt > 0):
        raise SimulationError(f"filter values out of range: R {resistance}, C {double / 2}, "
                              f"shunt {shunt}")
    return {"r_ohm": float(resistance), "c_series_f": float(double / 2),
            "c_shunt_f": float(shunt)}


# ------------------------------------------------------------------------------
# Figures at one corner
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_env()
    for code in (8, 15):
        up, down = pump_current(corner, code)
        print(f"up_code{code}_ua = {up * 1e6:.3f}")
        print(f"down_code{code}_ua = {down * 1e6:.3f}")
    print(f"idle_code15_na = {idle_current(corner, 15) * 1e9:.3f}")
    for code in (1, 8, 15, 31):
        print(f"current_error_code{code}_pct = {100 * current_error(corner, code):.2f}")
    print(f"reset_pulse_ps = {reset_pulse(corner) * 1e12:.2f}")
    for key, value in filter_values(corner).items():
        print(f"filter_{key} = {value:.5g}")


if __name__ == "__main__":
    main()
