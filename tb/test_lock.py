# ==============================================================================
# test_lock.py                 Cold start of sulmo_ctrl around the fitted loop
# ==============================================================================
import json
import os

import cocotb

from analog import level
from bench import DIV, Bench

DIVIDES = [int(text) for text in os.environ.get("SULMO_DIVIDES", "8,9,10,11,12,13,14,15").split(",")]
RESULTS = os.environ.get("SULMO_LOCK_RESULTS", "lock_results.jsonl")

# Vd at the pump's limit, the slowest start for the preset
START_VD = 0.55
LOCK_LIMIT_US = 80.0
HOLD_US = 5.0


def record(values):
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps(values) + "\n")


@cocotb.test(timeout_time=120, timeout_unit="us")
@cocotb.parametrize(divide=DIVIDES)
async def cold_start(dut, divide):
    bench = Bench(dut, vd=START_VD)
    await bench.reset()
    await bench.write(DIV, divide)
    try:
        rise = await bench.wait_lock(LOCK_LIMIT_US, hold_us=HOLD_US)
        settled = bench.settled_from(rise)
    except AssertionError as exc:
        record({"divide": divide, "error": str(exc)})
        raise
    errors = [error for _, error in bench.phase_errors(rise)]
    record({"divide": divide,
            "lock_time": max(rise, settled) - bench.reset_time,
            "flag_time": rise - bench.reset_time,
            "band": level(dut.band), "pump": level(dut.pump),
            "vd": bench.model.vd, "final_error": errors[-1]})
