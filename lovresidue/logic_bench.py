# ------------------------------------------------------------------
# logic_bench.py     self-checking bench of the calibration logic
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .benchgen import ROOT
from .logic_reset import design_sources
from .measure import MeasureError

TOP = "bench_tb"
SOURCES = ["model/stage_model.sv", "tests/logic/bench_tb.sv", "tests/logic/bench_main.cpp"]
INCLUDES = ["tests/cases"]
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"

# Cases of each run, in the order the testbench runs them. The runs go
# one at a time, because the command already runs eight benches at once,
# and the bench stops after the first run with a failure that is not a
# listed miss, so a planted fault costs one run or two.
RUNS = {
    "levels_high":      ("level_0p86", "level_0p90", "level_0p99"),
    "levels_mid":       ("level_0p5731", "level_0p70", "level_0p71", "level_0p80"),
    "tracking":         ("convergence_up", "dc_hold", "dc_zero", "dc_level", "pn_force", "reset"),
    "convergence_down": ("convergence_down",),
    "special":          ("small_input", "idle_input", "dc_start", "overrange", "freeze"),
    "latency_0":        ("latency_0",),
    "latency_5":        ("latency_5",),
    "levels_low":       ("level_0p10", "level_0p20", "level_0p2867", "level_0p30", "level_0p50"),
    "signals":          ("low_frequency", "two_tones", "noise_like"),
}

CHECK_LINE = re.compile(r"CHECK (\w+)\.(\w+) (PASS|FAIL)(?: (.*))?")
SUMMARY_LINE = re.compile(r"SUMMARY failures=(\d+) checks=(\d+)")


# ------------------------------------------------------------------
# log
# ------------------------------------------------------------------

def parse_log(text, cases):
    """Failed checks of each case from one run's log, cross-checked with its summary line."""
    failed = {name: 0 for name in cases}
    counted = {name: 0 for name in cases}
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("CHECK"):
            found = CHECK_LINE.fullmatch(line)
            if not found:
                raise MeasureError(f"line {number} is not a check: {line!r}")
            if summary is not None:
                raise MeasureError(f"line {number} is a check after the summary")
            name = found.group(1)
            if name not in failed:
                raise MeasureError(f"line {number} names the case {name}, which this run does not hold")
            counted[name] += 1
            failed[name] += found.group(3) == "FAIL"
        elif line.startswith("SUMMARY"):
            found = SUMMARY_LINE.fullmatch(line)
            if not found or summary is not None:
                raise MeasureError(f"line {number} is not the one summary line: {line!r}")
            summary = int(found.group(1)), int(found.group(2))
        elif "FATAL" in line or line.startswith("%Error"):
            raise MeasureError(f"the run stopped: {line}")
    if summary is None:
        raise MeasureError("the log has no summary line")
    if summary != (sum(failed.values()), sum(counted.values())):
        raise MeasureError(f"the summary gives {summary[0]} failures in {summary[1]} checks, the log "
                           f"{sum(failed.values())} in {sum(counted.values())}")
    silent = [name for name, count in counted.items() if count == 0]
    if silent:
        raise MeasureError(f"no check of {', '.join(silent)} was printed")
    return failed


def failed_checks(text):
    """The failed checks of a log that parse_log has read, as case.check with their details."""
    found = [CHECK_LINE.fullmatch(line.strip()) for line in text.splitlines() if line.strip().startswith("CHECK")]
    return {f"{line.group(1)}.{line.group(2)}": line.group(4) or "" for line in found if line.group(3) == "FAIL"}


def read_misses(path=MISSES):
    """Listed misses: checks known to fail, each case.check with its reason."""
    if not Path(path).is_file():
        raise MeasureError(f"there is no list of misses {path}")
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split(None, 1)
        if len(words) != 2 or not re.fullmatch(r"\w+\.\w+", words[0]):
            raise MeasureError(f"line {number} of {path} is not a check name and its reason")
        if words[0] in misses:
            raise MeasureError(f"line {number} of {path} lists {words[0]} again")
        misses[words[0]] = words[1]
    return misses


def split_failures(failed, misses):
    """Failed checks that count as failures, and those that are listed misses."""
    counted = {name: detail for name, detail in failed.items() if name not in misses}
    listed = {name: detail for name, detail in failed.items() if name in misses}
    return counted, listed


# ------------------------------------------------------------------
# build and runs
# ------------------------------------------------------------------

def build(folder):
    """Verilate the model, the logic and the testbench into folder/obj/bench."""
    folder = Path(folder)
    command = ["verilator", "--cc", "--exe", "--build", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-MAKEFLAGS", "OPT_FAST=-O2", "--top-module", TOP,
               *[f"-I{ROOT / include}" for include in INCLUDES], "--Mdir", str(folder / "obj"), "-o", "bench",
               *[str(ROOT / source) for source in SOURCES], *[str(source) for source in design_sources()]]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("verilator is not installed") from None
    (folder / "verilator.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    binary = folder / "obj" / "bench"
    if done.returncode != 0 or not binary.is_file():
        raise SystemExit(f"the Verilator build failed; see {folder / 'verilator.log'}")
    return binary


def simulate(binary, folder, run):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(binary), f"+run={run}"], cwd=folder, capture_output=True, text=True)
    log = folder / "run.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"the {run} run failed (exit {done.returncode}); see {log}")
    try:
        parse_log(done.stdout + done.stderr, RUNS[run])
    except MeasureError as error:
        raise SystemExit(f"the {run} run gave no result ({error}); see {log}") from None
    return failed_checks(done.stdout + done.stderr)


def run_bench(folder, misses):
    """Failed checks that count, listed misses that failed, and the runs simulated."""
    folder = Path(folder)
    binary = build(folder)
    counted, listed, done = {}, {}, []
    for run in RUNS:
        failures, missed = split_failures(simulate(binary, folder / run, run), misses)
        counted.update(failures)
        listed.update(missed)
        done.append(run)
        if failures:
            break
    return counted, listed, done


def main():
    try:
        misses = read_misses()
    except MeasureError as error:
        raise SystemExit(str(error)) from None
    if os.environ.get("SIGNOFF_DIR"):
        counted, listed, done = run_bench(os.environ["SIGNOFF_DIR"], misses)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_bench_") as folder:
            counted, listed, done = run_bench(folder, misses)
    skipped = [run for run in RUNS if run not in done]
    if skipped:
        print(f"* stopped after a failure in {done[-1]}; runs not simulated: {', '.join(skipped)}")
    for name, detail in counted.items():
        print(f"* failed: {name} {detail}")
    for name, detail in listed.items():
        print(f"* listed miss: {name} {detail}")
    for name in misses:
        if name not in listed and name.split(".")[0] in {case for run in done for case in RUNS[run]}:
            print(f"* listed miss now passes: {name}")
    print(f"failures = {len(counted)}")
    print(f"misses = {len(listed)}")
    for run in done:
        for case in RUNS[run]:
            print(f"case_{case} = {sum(name.split('.')[0] == case for name in counted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
