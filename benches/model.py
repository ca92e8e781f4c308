#!/usr/bin/env python3
"""Model bench: start-up calibration and a linearity sweep of picramp_ctrl around the real-number model."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import picramp_linearity as linearity  # noqa: E402

SOURCES = ["rtl/picramp_sync.sv", "rtl/picramp_unit_decoder.sv", "rtl/picramp_sequencer.sv", "rtl/picramp_capture.sv",
           "rtl/picramp_cal.sv", "rtl/picramp_ctrl.sv", "model/picramp_model_params.sv", "model/picramp_model.sv",
           "tests/model/picramp_model_tb.sv"]
TOP = "picramp_model_tb"

# Sweep at a fixed reset level from 2 LSB below zero to 20% past code 1023, SWEEP_HITS conversions an LSB. The
# margin keeps the top code in reach when the trim runs out of range and the slope stays fast.
SWEEP_SEED = 1
SWEEP_HITS = 128
SWEEP_RESET_V = 1.0
SWEEP_FIRST_V = -1.0e-3
SWEEP_LAST_V = 0.6
NOISY_CALIBRATIONS = 30

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)$")
FAILURE = re.compile(r"FATAL|%Fatal|%Error|ERROR|error:", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


_built = {}


def build(root, workdir, simulator="icarus"):
    """Compiles the testbench into workdir, once a run, and returns the command that runs it."""
    root, workdir = pathlib.Path(root), pathlib.Path(workdir)
    key = (root.resolve(), workdir.resolve(), simulator)
    if key in _built:
        return _built[key]
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [str(root / source) for source in SOURCES]
    if simulator == "icarus":
        image = workdir / f"{TOP}.vvp"
        compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image)]
        run_command = ["vvp", "-n", "-N", str(image)]
    elif simulator == "verilator":
        objects = workdir / "verilator"
        compile_command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-O3", "--build-jobs",
                           "1", "-Wno-fatal", "--top-module", TOP, "-Mdir", str(objects)]
        run_command = [str(objects / f"V{TOP}")]
    else:
        raise BenchError(f"unknown simulator {simulator}")

    log = workdir / f"build_{simulator}.log"
    pathlib.Path(run_command[-1]).unlink(missing_ok=True)
    try:
        result = subprocess.run(compile_command + sources, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise BenchError(f"{missing.filename} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not pathlib.Path(run_command[-1]).is_file():
        raise BenchError(f"{simulator} build failed, see {log}")
    _built[key] = run_command
    return run_command


def simulate(command, plusargs, log):
    """Runs one simulation and returns its name = number lines."""
    try:
        result = subprocess.run(command + plusargs, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise BenchError(f"{missing.filename} is not installed") from None
    output = result.stdout + result.stderr
    pathlib.Path(log).write_text(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise BenchError(f"simulation failed, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, log):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing from {log}")


def run_calibration(root, workdir, params_path, noise=False, simulator="icarus", seed=None):
    """Calibration from reset release; returns the trim word and the time until done rises (s)."""
    workdir = pathlib.Path(workdir)
    command = build(root, workdir, simulator)
    log = workdir / (f"calibration_{simulator}.log" if seed is None else f"calibration_{simulator}_seed{seed}.log")
    plusargs = ["+mode=calibration", f"+model_params={params_path}", f"+model_noise={int(noise)}"]
    if seed is not None:
        plusargs.append(f"+model_seed={seed}")
    figures = simulate(command, plusargs, log)
    require(figures, ["trim_word", "cal_time_us"], log)
    return int(figures["trim_word"]), figures["cal_time_us"] * 1e-6


def run_conversion(root, workdir, params_path, reset_level, swing, simulator="icarus"):
    """Calibration, then one conversion of the given swing, both with the model's noise off; returns the code."""
    workdir = pathlib.Path(workdir)
    command = build(root, workdir, simulator)
    log = workdir / f"conversion_{simulator}.log"
    figures = simulate(command, ["+mode=conversion", f"+model_params={params_path}", "+model_noise=0",
                                 f"+reset_level={reset_level}", f"+swing={swing}"], log)
    require(figures, ["code"], log)
    return int(figures["code"])


def run_linearity(root, workdir, params_path, seed=SWEEP_SEED, simulator="icarus", hits=SWEEP_HITS,
                  noise=True):
    """Calibration, then the sweep, both with the model's noise unless told otherwise; returns the
    figures of picramp_linearity and the trim word of this calibration."""
    workdir = pathlib.Path(workdir)
    command = build(root, workdir, simulator)
    name = f"linearity_{simulator}_{hits}hits_" + (f"seed{seed}" if noise else "quiet")
    record, log = workdir / f"{name}.txt", workdir / f"{name}.log"
    record.unlink(missing_ok=True)
    figures = simulate(command, ["+mode=linearity", f"+model_params={params_path}", f"+model_seed={seed}",
                                 f"+model_noise={int(noise)}", f"+record={record}", f"+hits={hits}",
                                 f"+reset_level={SWEEP_RESET_V}", f"+first={SWEEP_FIRST_V}",
                                 f"+last={SWEEP_LAST_V}"], log)
    require(figures, ["trim_word", "conversions"], log)
    swings, codes = linearity.read_record(record)
    if len(codes) != figures["conversions"]:
        raise BenchError(f"{record} holds {len(codes)} conversions, the run made {figures['conversions']:.0f}")
    result = linearity.linearity(swings, codes)
    result["sweep_trim_word"] = int(figures["trim_word"])
    return result


def read_parameter(params_path, name):
    """One value of a model parameter file, whose lines read name = value  # source."""
    pattern = re.compile(rf"^{name} = (\S+)")
    for line in pathlib.Path(params_path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise BenchError(f"{name} in {params_path} is not a number") from None
    raise BenchError(f"{name} is missing from {params_path}")


def landing_spread(quiet_word, noisy_words, sink_zero, sink_unit):
    """Words of noisy calibrations against the quiet one, as the sink's change in percent; returns the lowest and
    highest change and how many calibrations left the quiet word."""
    if not noisy_words:
        raise BenchError("no noisy calibration ran")
    if sink_unit <= 0 or sink_zero <= 0:
        raise BenchError("sink currents must be positive")
    quiet = sink_zero + quiet_word * sink_unit
    changes = [100 * (word - quiet_word) * sink_unit / quiet for word in noisy_words]
    moved = sum(word != quiet_word for word in noisy_words)
    return min(changes), max(changes), moved


def extracted_parameters(root, workdir):
    """Parameter file from the block benches at the corner that signoff gives."""
    import picramp_model_params

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vccd = float(os.environ["SIGNOFF_VCCD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    return picramp_model_params.extract(root, workdir, header, netlist, vccd, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file; without it the block benches write one")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=SWEEP_SEED)
    parser.add_argument("--hits", type=int, default=SWEEP_HITS)
    parser.add_argument("--simulator", choices=["icarus", "verilator"], default="verilator")
    parser.add_argument("--quiet", action="store_true", help="sweep with the model's noise off")
    args = parser.parse_args()
    if not args.workdir:
        print("model.py: SIGNOFF_DIR is not set and no --workdir is given", file=sys.stderr)
        return 2

    root = pathlib.Path(__file__).resolve().parents[1]
    try:
        params = pathlib.Path(args.params).resolve() if args.params else extracted_parameters(root, args.workdir)
        if not params.is_file():
            raise BenchError(f"{params}: no parameter file")
        trim, cal_time = run_calibration(root, args.workdir, params, simulator=args.simulator)
        # Calibration noise: the same calibration with the model's noise on, once a seed
        noisy = [run_calibration(root, args.workdir, params, noise=True, simulator=args.simulator, seed=seed)[0]
                 for seed in range(1, NOISY_CALIBRATIONS + 1)]
        low, high, moved = landing_spread(trim, noisy, read_parameter(params, "sink_zero_a"),
                                          read_parameter(params, "sink_unit_a"))
        figures = run_linearity(root, args.workdir, params, args.seed, args.simulator, args.hits,
                                noise=not args.quiet)
    except Exception as failure:  # the extraction raises its own errors, all of which fail the bench
        print(f"model.py: {failure}", file=sys.stderr)
        return 1

    print(f"cal_time_us = {cal_time * 1e6:.3f}")
    print(f"trim_word = {trim}")
    print(f"noisy_word_low = {min(noisy)}")
    print(f"noisy_word_high = {max(noisy)}")
    print(f"noisy_words_moved = {moved}")
    print(f"noisy_landing_low_pct = {low:.4f}")
    print(f"noisy_landing_high_pct = {high:.4f}")
    for name in ["inl_lsb", "dnl_lsb", "inl_fs_lsb", "gain_error_pct", "inl_bestfit_lsb"]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"sweep_trim_word = {figures['sweep_trim_word']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
