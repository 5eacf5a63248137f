# ==============================================================================
# plots.py                     Datasheet plots from a sign-off run
# ==============================================================================
"""Draw the tuning curves, the lock transient and the phase noise by source from
the run folders of `signoff run signoff/sulmo.toml` into doc/plots/, or with
--lock only the lock transient from a loop bench's run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sulmo import osc
from sulmo.ngspice import project_root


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
    """FB - REF after the 1 ns step, whole transistor loop against the edge model, each corner."""
    corners = [corner for corner in ("tt", "ss", "ff")
               if (run / "loop" / corner / "phase_error.txt").is_file()]
    if not corners:
        raise SystemExit(f"no loop bench data under {run / 'loop'}")
    figure, axes = plt.subplots(len(corners), 1, figsize=(6, 1.9 * len(corners) + 0.6),
                                sharex=True, squeeze=False)
    for axis, corner in zip(axes[:, 0], corners):
        folder = run / "loop" / corner
        errors = np.loadtxt(folder / "phase_error.txt", ndmin=2)
        model = np.loadtxt(folder / "model_phase_error.txt", ndmin=2)
        if errors.shape[1] != 3 or model.shape[1] != 2:
            raise SystemExit(f"{folder} holds phase-error tables of the wrong shape")
        start = errors[0, 0]
        axis.plot((errors[:, 0] - start) * 1e6, errors[:, 1] * 1e12, ".-", markersize=3,
                  label="transistors, at the detector")
        axis.plot((errors[:, 0] - start) * 1e6, errors[:, 2] * 1e12, ":", linewidth=1,
                  label="transistors, at the pins")
        axis.plot((model[:, 0] - start) * 1e6, model[:, 1] * 1e12, "-", label="edge model")
        axis.axhspan(-100, 100, color="0.9", zorder=0)
        axis.set_ylabel(f"FB - REF, {corner} (ps)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0, 0].set_title("Lock from a 1 ns step at N = 15, loop bench: whole transistor loop "
                         "(schematic) and edge model", fontsize=7)
    axes[0, 0].legend(fontsize=7)
    axes[-1, 0].set_xlabel("time from the step (us)")
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=90)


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
    parser.add_argument("--lock", action="store_true",
                        help="draw only the lock transient, from the corners that ran")
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = project_root() / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    if args.lock:
        lock(run, out)
        print(f"plot written to {out / 'lock_transient.png'}", file=sys.stderr)
        return
    tuning(run, out)
    lock(run, out)
    phase_noise(run, out)
    print(f"plots written to {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
