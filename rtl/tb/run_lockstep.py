"""Build pll_logic_harness in Icarus and run the cocotb lockstep against the model's Logic."""

import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
RTL = HERE.parent
ROOT = RTL.parent
SOURCES = ["reset_sync.sv", "accumulator.sv", "freq_counter.sv", "lock_detect.sv", "band_search.sv",
           "offset_trim.sv", "dtc_lms.sv", "regs.sv", "word_glide.sv", "sequencer.sv", "pll_logic.sv"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=30000, help="cycles of each random stream")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl" / "lockstep")
    options = parser.parse_args(argv)

    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in SOURCES] + [HERE / "pll_logic_harness.sv"], includes=[RTL],
                 hdl_toplevel="pll_logic_harness", build_dir=options.build, build_args=["-Wall"], always=True)
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    results = runner.test(test_module="lockstep", hdl_toplevel="pll_logic_harness", build_dir=options.build,
                          test_dir=options.build, extra_env={"PYTHONPATH": path, "LOCKSTEP_CYCLES": str(options.cycles)})
    text = Path(results).read_text()
    return 0 if "<failure" not in text and "<error" not in text and "testcase" in text else 1


if __name__ == "__main__":
    sys.exit(main())
