# ==============================================================================
# plots.py                     Datasheet plots from a sign-off run
# ==============================================================================
"""Draw the tuning curves, the lock transient and the phase noise by source from
the run folders of `signoff run signoff/sulmo.toml` into doc/plots/, or with
--whole the lock of the whole transistor loop from a loop_whole run."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sulmo import loop, osc
from sulmo.ngspice import project_root, read_wrdata


def tuning(run, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    drawn = 0
    for corner, style in (("tt", "-"), ("ss", "--"), ("ff", ":")):
        path = run / "osc" / corner / "osc_corner.dat"
        if not path.is_file():
            continue
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
        bands, _, _ = osc.read_deck_run(path, vdd)
        for band, freqs in enumerate(bands):
            axis.plot(osc.VD_POINTS, freqs, style, color=f"C{band}",
                      label=f"band {band}, {corner}")
            drawn += 1
    if not drawn:
        raise SystemExit(f"no oscillator bench data under {run}")
    axis.axhspan(320, 600, color="0.9", zorder=0)
    axis.set_xlabel("Vd = VCTP - VCTN (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Tuning curves, schematic, osc bench (tt solid, ss dashed, ff dotted)", fontsize=9)
    axis.legend(fontsize=6, ncol=3, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png", dpi=90)


def lock(run, out):
    lock_plot(run / "loop" / "tt", out / "lock_transient.png", "loop bench")


def lock_plot(folder, path, bench):
    """FB - REF after the 1 ns step with the edge model, and Vd, from one loop run at tt."""
    if not (folder / "phase_error.txt").is_file():
        raise SystemExit(f"no loop bench data in {folder}")
    errors = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    model = np.loadtxt(folder / "model_phase_error.txt", ndmin=2)

    # the two-run form records the settling run, whose nets sit at the top level
    if (folder / "loop_settling.dat").is_file():
        probes = ["v(ref)", "v(fb)"] + loop.vd_probes("")
        data = read_wrdata(folder / "loop_settling.dat", len(probes), probes)
        record = "settling run (behavioural oscillator and divider)"
        vctp, vctn = data[probes[2]], data[probes[3]]
    else:
        probes = ["v(ref)", "v(fb)", "i(vdd)"] + loop.vd_probes()
        data = read_wrdata(folder / "loop.dat", len(probes), probes)
        record = "transistors"
        vctp, vctn = data[probes[3]], data[probes[4]]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-", label=record)
    top.plot(model[:, 0] * 1e6, model[:, 1] * 1e12, "-", label="edge model")
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("FB - REF (ps)")
    top.set_title(f"Lock from a 1 ns step, N = 15, tt, schematic {record.split(' (')[0]} "
                  f"and fitted model, {bench}", fontsize=8)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    step = max(1, len(data["time"]) // 4000)
    bottom.plot(data["time"][::step] * 1e6, (vctp - vctn)[::step], label="Vd")
    bottom.plot(data["time"][::step] * 1e6, ((vctp + vctn) / 2 - 0.9)[::step],
                label="common mode - 0.9 V")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def phase_noise(run, out, corner="tt"):
    path = run / "jitter" / corner / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"no jitter bench data at {path}")
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path} is garbled")
    column = dict(zip(names, data.T))

    figure, axis = plt.subplots(figsize=(6, 4))
    offset = column["offset_hz"]
    # the total is drawn wide and underneath, since one source often lies on it
    styles = {"total_dbc_hz": {"color": "0.7", "linewidth": 4, "zorder": 1},
              "ring_free_dbc_hz": {"color": "k", "linestyle": ":"}}
    for name in names[1:]:
        label = name.removesuffix("_dbc_hz").replace("_", " ")
        axis.semilogx(offset, column[name], label=label, **styles.get(name, {"zorder": 2}))
    axis.axvline(1e6, color="0.7", linewidth=0.8)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source, N = 15, {corner}, estimate from .noise and ISF, "
                   "jitter bench", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/sulmo/spec",
                        help="spec folder of a signoff run")
    parser.add_argument("--whole", metavar="FOLDER",
                        help="draw only the lock of a loop_whole run from its tt folder")
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = project_root() / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    if args.whole:
        lock_plot(Path(args.whole), out / "lock_whole.png", "loop_whole bench")
        print(f"plot written to {out / 'lock_whole.png'}", file=sys.stderr)
        return
    tuning(run, out)
    lock(run, out)
    phase_noise(run, out)
    print(f"plots written to {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
