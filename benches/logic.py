#!/usr/bin/env python3
"""Logic bench: picramp_ctrl around the real-number model, and the reset test, in Icarus Verilog."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

TESTBENCH = "tests/logic/picramp_logic_tb.sv"
RESET_TEST = "tests/logic/picramp_reset_tb.sv"
MODEL = ["model/picramp_model_params.sv", "model/picramp_model.sv"]
SEED = 1

# Runs of the testbench: label, parameter file, plusargs. The transfer and the calibration's landing
# are judged with the model's noise off, the sequencing with it on.
RUNS = [
    ("ss_cold", "tests/cases/model_ss_cold.params", ["+group=corner", "+model_noise=0"]),
    ("ff_hot", "tests/cases/model_ff_hot.params", ["+group=corner", "+model_noise=0"]),
    ("tt", "tests/cases/model_tt.params", ["+group=corner", "+model_noise=0"]),
    ("landing", "tests/cases/model_tt.params", ["+group=landing", "+model_noise=0"]),
    ("sequence", "tests/cases/model_tt.params",
     ["+group=sequence", "+model_noise=1", f"+model_seed={SEED}", f"+seed={SEED}"]),
]

CASE = re.compile(r"case (\S+): (pass|FAIL)(?: \((.*)\))?")
PLANNED = re.compile(r"cases planned (\d+)")
FAILURES = re.compile(r"failures = (\d+)")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")


class BenchError(Exception):
    pass


def only_match(pattern, lines, what):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {what}, expected one")
    return int(found[0].group(1))


def parse_cases(text):
    """Case lines and the failure count of one testbench run; both must agree."""
    lines = [line.strip() for line in text.splitlines()]
    cases = []
    for line in lines:
        if line.startswith("case "):
            match = CASE.fullmatch(line)
            if not match:
                raise BenchError(f"unparsed case line: {line!r}")
            cases.append((match.group(1), match.group(2) == "pass", match.group(3) or ""))
    planned = only_match(PLANNED, lines, "cases planned")
    failures = only_match(FAILURES, lines, "failures")
    names = [name for name, _, _ in cases]
    if not cases:
        raise BenchError("no case listed")
    if len(set(names)) != len(names):
        raise BenchError("a case is listed twice")
    if len(cases) != planned:
        raise BenchError(f"{len(cases)} cases listed, {planned} planned")
    missed = sum(not passed for _, passed, _ in cases)
    if missed != failures:
        raise BenchError(f"{missed} cases failed but the run counts {failures}")
    return cases, failures


def parse_unknown(text):
    return only_match(UNKNOWN, [line.strip() for line in text.splitlines()], "unknown_outputs")


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}; see {log}")
    return result.stdout


def compile_bench(source, top, workdir):
    rtl = sorted(str(path) for path in pathlib.Path("rtl").glob("*.sv"))
    for path in [source] + MODEL + rtl:
        if not pathlib.Path(path).is_file():
            raise BenchError(f"{path} is missing")
    if not rtl:
        raise BenchError("no RTL in rtl/")
    image = workdir / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", str(image), source] + MODEL + rtl,
        workdir / f"{top}.compile.log")
    return image


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not workdir.is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    for _, params, _ in RUNS:
        if not pathlib.Path(params).is_file():
            raise BenchError(f"{params} is missing")
    testbench = compile_bench(TESTBENCH, "picramp_logic_tb", workdir)
    reset_test = compile_bench(RESET_TEST, "picramp_reset_tb", workdir)

    total = 0
    for label, params, plusargs in RUNS:
        text = run(["vvp", "-n", str(testbench), f"+model_params={params}", f"+label={label}"] + plusargs,
                   workdir / f"logic_{label}.log")
        cases, failures = parse_cases(text)
        for name, passed, detail in cases:
            print(f"case {name}: {'pass' if passed else 'FAIL'} ({detail.replace('=', 'is')})")
        total += failures

    unknown = parse_unknown(run(["vvp", "-n", str(reset_test)], workdir / "reset.log"))

    print(f"failures = {total}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic.py: {error}")
