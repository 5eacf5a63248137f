# ==============================================================================
# runner.py                    Icarus runs of sulmo_ctrl benches
# ==============================================================================
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

TB = Path(__file__).resolve().parent
ROOT = TB.parent
TOP = "sulmo_ctrl"


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog sources under rtl/")
    return files


def build(build_dir):
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                  timescale=("1ns", "1ps"), log_file=Path(build_dir) / "build.log")
    return runner


def run_module(runner, build_dir, module, environment=None):
    """Run one cocotb module; [(case, passed)] from its results file."""
    results = Path(build_dir) / f"{module}.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(TB)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {"COCOTB_RANDOM_SEED": "1"}
    env.update(environment or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=TB,
                    results_xml=str(results), extra_env=env,
                    log_file=Path(build_dir) / f"{module}.log")
    except SystemExit as exc:
        raise BenchError(f"{module}: simulator exited with {exc.code}") from None
    if not results.is_file():
        raise BenchError(f"{module}: no results file, so the simulation ended abnormally")
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    if not cases:
        raise BenchError(f"{module}: results file lists no cases")
    return cases


def reset_test(build_dir):
    """unknown_outputs printed by the Icarus reset test."""
    image = Path(build_dir) / "reset_test.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                                  str(TB / "reset_test.sv")] + [str(f) for f in sources()],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"reset test does not compile: {compile_run.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (Path(build_dir) / "reset_test.log").write_text(sim.stdout + sim.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", sim.stdout, re.M)
    if sim.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test printed no single unknown_outputs line "
                         f"(exit code {sim.returncode})")
    return int(found[0])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def logic(build_dir):
    runner = build(build_dir)
    cases = run_module(runner, build_dir, "test_ctrl")
    unknown = reset_test(build_dir)
    cases.append(("reset_test", unknown == 0))
    for name, passed in cases:
        print(f"{'pass' if passed else 'FAIL'}  {name}", file=sys.stderr)
    passed = sum(1 for _, ok in cases if ok)
    print(f"passed = {passed}")
    print(f"failures = {len(cases) - passed}")
    print(f"unknown_outputs = {unknown}")


def lock(build_dir, parameters, divides, results):
    results = Path(results).resolve()
    if results.exists():
        results.unlink()
    runner = build(build_dir)
    run_module(runner, build_dir, "test_lock",
               {"SULMO_LOOP_PARAMETERS": str(Path(parameters).resolve()),
                "SULMO_DIVIDES": ",".join(str(n) for n in divides),
                "SULMO_LOCK_RESULTS": str(results)})
    if not results.is_file():
        raise BenchError("the lock runs wrote no results")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of sulmo_ctrl")
    parser.add_argument("bench", choices=("logic",))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "tb")))
    args = parser.parse_args(argv)
    build_dir = Path(args.out).resolve() / "sim_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        logic(build_dir)
    except BenchError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
