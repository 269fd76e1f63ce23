#!/usr/bin/env python3
# ======================================================================
# logic.py  Controller logic bench and reset test
# ======================================================================
import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
PENDING = ROOT / "signoff" / "pending"

CASES = (
    "reset_values",
    "cold_start",
    "cold_start_preset",
    "tail_fast_start",
    "cal_fail_above_band0",
    "cal_fail_below_band15",
    "fail_standby_pin",
    "fail_standby_register",
    "fail_en_cycle",
    "ref_late_start",
    "ref_loss_search_w0",
    "ref_loss_search_w1",
    "ref_loss_search_w2",
    "ref_loss_search_w3",
    "ref_loss_search_w4",
    "ref_loss_mid_lock",
    "ref_loss_after_step",
    "ref_loss_realign_check",
    "ref_loss_realign_recheck",
    "ref_loss_realign_return",
    "ref_loss_realign_exit",
    "ref_loss_before_commit",
    "standby_pin",
    "standby_pin_pulses",
    "standby_register",
    "standby_pin_and_register",
    "standby_during_exit_wait",
    "standby_late_reference",
    "standby_step_phases",
    "standby_before_lock",
    "en_low_search",
    "en_low_locked",
    "target_3tenths_step",
    "target_4tenths_step",
    "target_5tenths_step",
    "temperature_ramp_up",
    "temperature_ramp_down",
    "acquisition_timeout",
    "icp_step_ramp",
    "icp_step_off",
    "relock_worst_tap",
    "wide_errors",
    "recalibrate",
    "recalibrate_bus_reset",
    "manual_band",
)


class BenchError(Exception):
    pass


class Result(NamedTuple):
    passed: bool
    reason: str
    misses: tuple = ()
    figures: tuple = ()
    acquire_cycles: float = 0.0


# ======================================================================
# Readers
# ======================================================================

def parse_reset(text):
    """unknown_outputs of the reset test's log; raises if it is missing."""
    found = re.findall(r"^unknown_outputs = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test printed unknown_outputs {len(found)} times")
    if not found[0].isdigit():
        raise BenchError(f"reset test printed unknown_outputs = {found[0]}")
    if "samples = " not in text:
        raise BenchError("reset test printed no sample count")
    return int(found[0])


def read_results(path, cases, crashed=()):
    """Result of every case, by name.

    A case with no verdict line, or that ended in an exception (a time-out
    included), fails."""
    verdicts = {}
    text = Path(path).read_text() if Path(path).exists() else ""
    for number, line in enumerate(text.splitlines(), 1):
        try:
            entry = json.loads(line)
            name, passed, reason = entry["case"], entry["pass"], entry["reason"]
            misses = tuple((str(miss["key"]), str(miss["text"])) for miss in entry.get("misses", ()))
            figures = tuple((str(key), float(value)) for key, value in entry.get("figures", {}).items())
            acquire = float(entry.get("acquire_cycles", 0.0))
        except (ValueError, KeyError, TypeError, AttributeError) as exc:
            raise BenchError(f"{path}:{number}: unreadable verdict ({exc})") from exc
        if not isinstance(passed, bool) or name not in cases:
            raise BenchError(f"{path}:{number}: unexpected verdict {line!r}")
        if name in verdicts:
            raise BenchError(f"{path}:{number}: second verdict for {name}")
        verdicts[name] = Result(passed, reason, misses, figures, acquire)
    for name in cases:
        if name in crashed:
            verdicts[name] = Result(False, "ended in an exception: " + crashed[name])
        elif name not in verdicts:
            verdicts[name] = Result(False, "no verdict (the case did not finish)")
    return verdicts


def pending_keys(path=PENDING):
    """Keys of the pending list; a missing list raises."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} missing: listed misses cannot be checked")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def judge(verdicts, listed):
    """Failures, after every miss not on the pending list is made a failure."""
    judged = {}
    for name, result in verdicts.items():
        unlisted = [key for key, _ in result.misses if key not in listed]
        if unlisted:
            reason = f"miss not on the pending list ({', '.join(unlisted)})"
            result = result._replace(passed=False,
                                     reason="; ".join(filter(None, (result.reason, reason))))
        judged[name] = result
    return judged


def crashed_tests(results_xml):
    """{name: message} of the tests that cocotb reports as failed."""
    path = Path(results_xml)
    if not path.exists():
        raise BenchError(f"{path} missing: the simulation did not run")
    crashed = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is not None:
            crashed[case.get("name")] = (failure.get("message") or "failure").splitlines()[0][:120]
    return crashed


# ======================================================================
# Runs
# ======================================================================

def reset_test(workdir, sources=SOURCES):
    image = Path(workdir) / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                            str(ROOT / "tb" / "reset_test.sv"), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed on the reset test:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (Path(workdir) / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed on the reset test:\n" + run.stderr)
    return parse_reset(run.stdout)


def cocotb_cases(workdir, cases):
    from cocotb_tools.runner import get_runner

    results = workdir / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    results_xml = workdir / "results.xml"
    results_xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="whirl_ctrl", build_dir=workdir / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=workdir / "build.log")
    runner.test(hdl_toplevel="whirl_ctrl", test_module="logic_cases", test_dir=ROOT / "tb",
                build_dir=workdir / "sim", results_xml=str(results_xml), seed=1,
                testcase=list(cases), extra_env={"WHIRL_LOGIC_RESULTS": str(results)},
                log_file=workdir / "cocotb.log")
    return read_results(results, cases, crashed_tests(results_xml))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/runs/logic"))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case fails")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases = tuple(args.case) if args.case else CASES
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        raise SystemExit(f"unknown cases: {', '.join(unknown)}")

    try:
        unknown_outputs = reset_test(workdir)
        verdicts = judge(cocotb_cases(workdir, cases), pending_keys())
    except BenchError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1

    for name in cases:
        result = verdicts[name]
        print(f"case {name} {'pass' if result.passed else 'FAIL'}"
              + (f" {result.reason}" if result.reason else ""))
        for key, text in result.misses:
            print(f"case {name} MISS {key}: {text}")
    failures = sum(not result.passed for result in verdicts.values())
    misses = sum(len(result.misses) for result in verdicts.values())
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"unknown_outputs = {unknown_outputs}")
    for result in verdicts.values():
        for key, value in result.figures:
            print(f"{key} = {value:.6g}")
    longest = max(result.acquire_cycles for result in verdicts.values())
    if longest > 0:
        print(f"acquisition_longest_cycles = {longest:.0f}")
    return 1 if args.strict and (failures or unknown_outputs) else 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        report_cpu("logic")
    sys.exit(status)
