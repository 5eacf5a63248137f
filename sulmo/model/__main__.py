# ==============================================================================
# __main__.py                  Model bench: fit, loop gain and cold start
# ==============================================================================
import argparse
import json
import subprocess
import sys

from sulmo.model import linear
from sulmo.model.fit import fit
from sulmo.model.parameters import DIVIDES, ModelError
from sulmo.ngspice import Corner, SimulationError, cpu_seconds, project_root

LOCK_RESULTS = "lock_results.jsonl"


def log(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def loop_points(p, choices=None):
    """(N, band, pump code, Kv) at each lock point a kept band reaches.

    `choices` adds the band and pump code that the logic kept in its own runs.
    """
    points, missing = [], []
    for divide in DIVIDES:
        kept = {(p.keep_band(divide), divide)}
        if choices and divide in choices:
            kept.add(choices[divide])
        for band, code in sorted(kept):
            curve = p.bands[band]
            target = divide * p.f_ref
            if not curve.reaches(target):
                missing.append((divide, band))
                continue
            vd = curve.vd_for(target)
            points.append((divide, band, code, vd, curve.gain(vd)))
    return points, missing


def loop_figures(p, points):
    rows = []
    for divide, band, code, vd, kv in points:
        bw = linear.bandwidth(p, kv, divide, code)
        pm = linear.phase_margin(p, kv, divide, code)
        fc = linear.crossover(p, kv, divide, code)
        log(f"N {divide:2d} band {band} pump {code:2d}: Vd {vd:+.3f} V, Kv {kv / 1e6:6.1f} MHz/V, "
            f"fc {fc / 1e6:.3f} MHz, bandwidth {bw / 1e6:.3f} MHz, margin {pm:.1f} deg")
        rows.append((bw, pm))
    return rows


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------
def cold_starts(corner, parameters_path):
    """Lock runs of sulmo_ctrl around the fitted model, one a divide ratio."""
    results = corner.workdir / LOCK_RESULTS
    if results.exists():
        results.unlink()
    root = project_root()
    command = [sys.executable, "-c",
               "import sys; sys.path[:0] = [sys.argv[1], sys.argv[1] + '/tb']; import runner; "
               "runner.lock(sys.argv[2], sys.argv[3], range(8, 16), sys.argv[4])",
               str(root), str(corner.workdir / "sim_build"), str(parameters_path), str(results)]
    done = subprocess.run(command, cwd=corner.workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (corner.workdir / "lock_runs.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"lock runs failed: {done.stdout.strip().splitlines()[-1:]}")
    if not results.is_file():
        raise SimulationError("lock runs wrote no results")
    runs = {}
    for line in results.read_text().splitlines():
        values = json.loads(line)
        runs[values["divide"]] = values
    return runs


def print_loop_figures(p, points, missing):
    """Bandwidth, margin and gain over the lock points that the bands reach."""
    for divide, band in missing:
        log(f"N {divide}: band {band} does not reach {divide * p.f_ref / 1e6:.0f} MHz "
            f"within {p.bands[band].vd[0]:+.2f} to {p.bands[band].vd[-1]:+.2f} V")
    if not points:
        raise SimulationError("no band reaches any lock point")
    rows = loop_figures(p, points)
    print(f"bw_min_mhz = {min(bw for bw, _ in rows) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(bw for bw, _ in rows) / 1e6:.4f}")
    print(f"pm_min_deg = {min(pm for _, pm in rows):.2f}")
    print(f"lock_points_missing = {len(missing)}")
    print(f"kv_min_mhz_per_v = {min(point[4] for point in points) / 1e6:.2f}")
    print(f"kv_max_mhz_per_v = {max(point[4] for point in points) / 1e6:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: fit, loop gain and cold start")
    parser.add_argument("--loop-gain", action="store_true",
                        help="the linear loop alone, at the band the search keeps, "
                             "with no cold start")
    args = parser.parse_args(argv)

    corner = Corner.from_env()
    started = cpu_seconds()
    try:
        p = fit(corner, loop_gain_only=args.loop_gain)
    except ModelError as exc:
        raise SimulationError(f"fit: {exc}") from None
    parameters_path = corner.workdir / "loop_parameters.json"
    p.save(parameters_path)
    log(f"fit took {cpu_seconds() - started:.0f} s of CPU")

    if args.loop_gain:
        print_loop_figures(p, *loop_points(p))
        print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")
        return

    runs = cold_starts(corner, parameters_path)
    choices = {n: (r["band"], r["pump"]) for n, r in runs.items() if "band" in r}
    print_loop_figures(p, *loop_points(p, choices))

    failed = []
    for divide in DIVIDES:
        run = runs.get(divide)
        if run is None or "lock_time" not in run:
            failed.append(divide)
            log(f"N {divide}: no lock ({run.get('error') if run else 'no run'})")
        else:
            log(f"N {divide}: lock {run['lock_time'] * 1e6:.2f} us (flag at "
                f"{run['flag_time'] * 1e6:.2f} us), band {run['band']}, pump {run['pump']}, "
                f"final error {run['final_error'] * 1e12:+.1f} ps")

    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")
    if failed:
        raise SimulationError(f"no lock from reset at N = {', '.join(map(str, failed))}")
    print(f"lock_time_us = {max(r['lock_time'] for r in runs.values()) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError) as exc:
        log(f"model bench: {exc}")
        sys.exit(1)
