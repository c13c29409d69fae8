"""Builds kaomul_logic for Icarus and runs the cocotb cases of tb/test_logic.py around the model."""

import contextlib
import io
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)

import warnings

with warnings.catch_warnings():
    warnings.simplefilter("ignore", UserWarning)
    from cocotb.runner import get_results, get_runner

from model.params import Params

TOP = "kaomul_logic"
CASES = ("lock_100mhz", "lock_150mhz", "lock_200mhz", "cal_fail_90mhz", "cal_fail_215mhz",
         "cal_fail_below_range", "cal_fail_above_range", "two_period_lock", "ref_lost_in_search", "ref_lost_locked", "slip_locked",
         "drift_near_edge", "reset_and_band_write", "duty_flags")

class SimulationError(RuntimeError):
    """The logic did not compile or a simulation did not finish."""


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(f.stem == TOP for f in files):
        raise SimulationError(f"rtl/{TOP}.sv not found")
    return files


@contextlib.contextmanager
def quiet(log):
    """The cocotb runner prints its commands; they go to the log, not the bench's figures."""
    text = io.StringIO()
    try:
        with contextlib.redirect_stdout(text):
            yield
    finally:
        with open(log, "a") as out:
            out.write(text.getvalue())


def build(workdir):
    workdir = Path(workdir)
    runner = get_runner("icarus")
    try:
        with quiet(workdir / "runner.log"):
            runner.build(verilog_sources=sources(), hdl_toplevel=TOP,
                         build_dir=workdir / "sim_build", always=True,
                         log_file=workdir / "build.log")
    except Exception as error:
        raise SimulationError(f"compile failed, see {workdir / 'build.log'}: {error}") from error
    return runner


def simulate(params, workdir, testcases, f_ref_mhz=None, tag="cases"):
    """Runs the named cocotb tests in one simulation; their saved results by name."""
    if not isinstance(params, Params):
        raise TypeError("simulate needs a Params")
    params.check()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = build(workdir)

    params_file = workdir / f"{tag}_params.json"
    results_file = workdir / f"{tag}_results.json"
    job_file = workdir / f"{tag}_job.json"
    params.save(params_file)
    results_file.unlink(missing_ok=True)
    job_file.write_text(json.dumps({"params": str(params_file), "results": str(results_file),
                                    "f_ref_mhz": f_ref_mhz}) + "\n")
    xml = workdir / f"{tag}_results.xml"
    try:
        with quiet(workdir / "runner.log"):
            runner.test(test_module="test_logic", hdl_toplevel=TOP, testcase=list(testcases),
                        build_dir=workdir / "sim_build", test_dir=workdir, seed=1,
                        extra_env={"KAOMUL_TB_JOB": str(job_file)}, results_xml=str(xml),
                        log_file=workdir / f"{tag}.log")
    except Exception as error:
        raise SimulationError(f"simulation failed, see {workdir / (tag + '.log')}: {error}") from error

    try:
        tests, failed = get_results(xml)
    except SystemExit as error:
        raise SimulationError(str(error)) from error
    results = json.loads(results_file.read_text()) if results_file.exists() else {}
    missing = [name for name in testcases if name not in results]
    if failed or tests != len(testcases) or missing:
        raise SimulationError(f"{failed} of {tests} cocotb tests raised, no result from "
                              f"{' '.join(missing) or 'none'}; see {workdir / (tag + '.log')}")
    return results


def cold_start(params, f_ref_mhz, workdir):
    """Cold start from reset with a valid reference, then the reference stopped after lock.
    Lock time from the first reference edge, flag time from the stop at the pin and, as
    ref_loss_flag_model_us, from the last rising edge the logic sees, in us, and the band at
    lock. Times and band are None without a lock."""
    tag = f"cold_{f_ref_mhz:g}mhz"
    results = simulate(params, workdir, ["cold_start"], f_ref_mhz=f_ref_mhz, tag=tag)
    figures = results["cold_start"]["figures"]
    keys = ("lock_time_us", "ref_loss_flag_us", "ref_loss_flag_model_us", "band")
    return {**{key: figures[key] for key in keys}, "locked": bool(figures["locked"])}


def logic_cases(params, workdir):
    """Every logic case, as {name: {"failed": [checks], "figures": {...}}}."""
    return simulate(params, workdir, CASES)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="cold start or logic cases around the model")
    parser.add_argument("params")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic_tb"))
    parser.add_argument("--cold", type=float, help="reference in MHz for a cold start")
    parser.add_argument("--cases", nargs="*", help="logic cases, all if none")
    args = parser.parse_args()
    loaded = Params.load(args.params)
    if args.cold:
        print(cold_start(loaded, args.cold, args.workdir))
    else:
        chosen = args.cases or CASES
        print(json.dumps(simulate(loaded, args.workdir, chosen), indent=1))
