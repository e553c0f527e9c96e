"""Logic bench: the closed-loop cases on the RTL beside the model's Logic, and the whole logic's reset test."""

import argparse
import asyncio
import json
import os
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import logic_cases as cases  # noqa: E402
import logic_checks as checks  # noqa: E402

RESULT_FIELDS = ("name", "passed", "summary", "error", "cycles", "mismatches", "first_mismatch", "code_wraps",
                 "cal_fail")
CALIBRATION_CASE = "impossible_calibration"


class BenchError(Exception):
    pass


# cases

def load_sets():
    sets, commits = {}, {}
    for corner in cases.CORNERS:
        sets[corner], commits[corner] = cases.load_set(corner)
    return sets, commits


def serialise(result):
    return {"name": result.name, "passed": result.passed, "summary": result.summary(), "error": result.error, "cycles": result.cycles, "mismatches": result.mismatches,
            "first_mismatch": result.first_mismatch, "code_wraps": result.code_wraps, "cal_fail": result.cal_fail}


async def run_all(make_logic, sets, only=None):
    results = []
    for name, case in cases.plan(sets):
        if only and name not in only:
            continue
        results.append(serialise(await cases.run_case(name, case, make_logic)))
    return results


def read_results(text, names):
    """Case results as the cocotb run wrote them, refused unless every planned case is there once, well formed."""
    try:
        results = json.loads(text)
    except ValueError as error:
        raise BenchError(f"the case results are not JSON: {error}") from None
    if not isinstance(results, list):
        raise BenchError("the case results are not a list")
    for result in results:
        if not isinstance(result, dict) or set(result) != set(RESULT_FIELDS):
            raise BenchError(f"a case result has the wrong fields: {result!r}")
        if not isinstance(result["name"], str) or not isinstance(result["passed"], bool):
            raise BenchError(f"a case result has no name or verdict: {result!r}")
        for key in ("cycles", "mismatches", "code_wraps"):
            if isinstance(result[key], bool) or not isinstance(result[key], int) or result[key] < 0:
                raise BenchError(f"case {result['name']}: {key} is not a count")
    found = [result["name"] for result in results]
    missing = [name for name in names if name not in found]
    extra = sorted(set(found) - set(names)) + sorted({name for name in found if found.count(name) > 1})
    if missing or extra:
        raise BenchError(f"the case results do not match the plan: missing {missing}, unexpected or repeated {extra}")
    return results


def run_model(sets, only):
    return asyncio.run(run_all(cases.ModelLogic, sets, only))


def run_rtl(only, folder, rtl=ROOT / "rtl"):
    """Case results from the cocotb run of pll_logic_harness on Icarus, as its JSON text."""
    sys.path.insert(0, str(rtl / "tb"))
    try:
        from cocotb_tools.runner import get_runner
        from run_lockstep import SOURCES
    except ImportError as error:
        raise BenchError(f"the cocotb runner or rtl/tb/run_lockstep.py can't be imported: {error}") from None

    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "results.json"
    path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[rtl / name for name in SOURCES] + [rtl / "tb" / "pll_logic_harness.sv"], includes=[rtl],
                 hdl_toplevel="pll_logic_harness", build_dir=folder / "sim", build_args=["-Wall"], always=True)
    paths = os.pathsep.join([str(ROOT), str(BENCHES), str(rtl / "tb"), os.environ.get("PYTHONPATH", "")])
    environment = {"LOGIC_BENCH_RESULTS": str(path), "LOGIC_BENCH_ONLY": ",".join(only or ()), "PYTHONPATH": paths}
    runner.test(hdl_toplevel="pll_logic_harness", test_module="logic_cocotb", build_dir=folder / "sim",
                test_dir=str(BENCHES), extra_env=environment, results_xml=str(folder / "results.xml"))
    if not path.exists():
        raise BenchError("the cocotb run wrote no case results")
    return path.read_text()


# reset test

def reset_unknowns(python):
    bench = ROOT / "rtl" / "tb" / "tb_reset.sv"
    if "pll_logic" not in bench.read_text():
        raise BenchError("rtl/tb/tb_reset.sv does not test pll_logic, so it is no reset test of the whole logic")
    run = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset", f"PYTHON={python}"],
                         capture_output=True, text=True)
    try:
        return checks.count_figure(run.stdout, "reset_unknowns")
    except checks.CheckError as error:
        tail = (run.stdout + run.stderr).strip().splitlines()[-5:]
        raise BenchError(f"the reset test gave no reading ({error}, exit {run.returncode}): {' | '.join(tail)}") from None


# figures

def figures(results):
    """failures, code_wraps, model_mismatches and calfail_flagged over the case results. The sums are refused when
    any case did not run to its end, and calfail_flagged when its own case did not."""
    failures = sum(not result["passed"] for result in results)
    unfinished = [result["name"] for result in results if result["error"]]
    calibration = next((result for result in results if result["name"] == CALIBRATION_CASE), None)
    values = {"failures": failures}
    if not unfinished:
        values["code_wraps"] = sum(result["code_wraps"] for result in results)
        values["model_mismatches"] = sum(result["mismatches"] for result in results)
    if calibration is not None and not calibration["error"]:
        values["calfail_flagged"] = int(bool(calibration["cal_fail"]))
    return values, unfinished


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logic", choices=("rtl", "model"), default="rtl",
                        help="the logic under test: the RTL in Icarus, or the model's Logic standing in for it")
    parser.add_argument("--only", nargs="*", help="run these cases only, and print no figures")
    options = parser.parse_args(argv)
    folder = ROOT / "build" / "logic"

    try:
        sets, commits = load_sets()
        print("parameter sets: " + ", ".join(f"{corner} from the model bench at {commit}"
                                             for corner, commit in commits.items()), flush=True)
        names = [name for name, _ in cases.plan(sets) if not options.only or name in options.only]
        if options.logic == "model":
            results = read_results(json.dumps(run_model(sets, options.only)), names)
        else:
            results = read_results(run_rtl(options.only, folder), names)
    except (BenchError, checks.CheckError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        verdict = "pass" if result["passed"] else ("stopped" if result["error"] else "FAIL")
        print(f"case {result['name']}: {verdict}, {result['cycles']} cycles: {result['summary']}")
    print(f"cycles: {sum(result['cycles'] for result in results)}")
    if options.only:
        return 0 if all(result["passed"] for result in results) else 1

    values, unfinished = figures(results)
    missed = [result["name"] for result in results if not result["passed"]]
    if missed:
        print("failing cases: " + ", ".join(missed))

    status = 0
    if options.logic == "rtl":
        try:
            values["reset_unknowns"] = reset_unknowns(sys.executable)
        except BenchError as error:
            print(f"bench failed: {error}", file=sys.stderr)
            status = 1
    else:
        print("reset test: not run, since the model's Logic stands in for the RTL")
    for name in ("failures", "reset_unknowns", "calfail_flagged", "code_wraps", "model_mismatches"):
        if name in values:
            print(f"{name} = {values[name]}")
    if unfinished:
        print(f"bench failed: cases not run to their end: {', '.join(unfinished)}", file=sys.stderr)
        status = 1
    if "calfail_flagged" not in values:
        print(f"bench failed: the {CALIBRATION_CASE} case did not run", file=sys.stderr)
        status = 1
    children = os.times().children_user + os.times().children_system
    print(f"cpu: {(clock.process_time() + children) / 60:.2f} min, {children / 60:.2f} of it in Icarus and the reset test")
    return status


if __name__ == "__main__":
    sys.exit(main())
