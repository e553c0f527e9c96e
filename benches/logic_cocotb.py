"""cocotb test of the logic bench: every case with RtlLogic as the logic under test."""

import json
import os

import cocotb

import logic


@cocotb.test()
async def logic_cases(dut):
    from rtl_logic import RtlLogic

    sets, _ = logic.load_sets()
    only = [name for name in os.environ.get("LOGIC_BENCH_ONLY", "").split(",") if name]
    results = await logic.run_all(lambda: RtlLogic(dut), sets, only)
    with open(os.environ["LOGIC_BENCH_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
    assert all(result["passed"] for result in results), "failing cases, listed by benches/logic.py"
