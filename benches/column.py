#!/usr/bin/env python3
"""Column bench: the model's calibration gives the trim, then CDS conversions on transistors with picramp_conv."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import picramp_measure as measure  # noqa: E402
import model  # noqa: E402
import picramp_model_params  # noqa: E402
import picramp_trim  # noqa: E402
from picramp_fixture import CODE_BITS, FIRST_START, SPACING, write_deck  # noqa: E402
from picramp_sequence import CONVERSION, PERIOD, RESET_WINDOW, SIGNAL_WINDOW, START_LATENCY  # noqa: E402

# Conversions in order: (reset level, swing, figure suffix). The first leaves the ramp at its lowest, so every
# later conversion starts from a full precharge 0 recovery, as it does back to back in the array.
CONVERSIONS = [
    (0.5, 0.5, "500mv"),
    (0.5, 0.05, "50mv"),
    (0.5, 0.25, "250mv"),
    (1.2, 0.05, "50mv_top"),
    (0.05, 0.05, "50mv_bottom"),
]

# The comparator's kick on the ramp as it decides is kept out of the slope window
KICK_GUARD = 300e-9

VECTORS = ["v(start)", "v(run)", "v(comp)", "v(xcolumn.ramp)", "v(xcolumn.xcomparator.gate_a)",
           "v(xcolumn.xcomparator.gate_b)", "v(xcolumn.xcomparator.bottom)", "v(done)"]


def analyse(wave, vccd):
    time = wave["time"]
    figures = {}
    for index, (reset, swing, suffix) in enumerate(CONVERSIONS):
        start = measure.first_crossing(time, wave["v(start)"], vccd / 2, 1, FIRST_START + index * SPACING - 1e-6)
        end = start + (START_LATENCY + CONVERSION + 20) * PERIOD
        runs = measure.crossings(time, wave["v(run)"], vccd / 2, 1)
        runs = runs[(runs > start) & (runs < end)]
        if runs.size != 4:
            raise measure.MeasureError(f"conversion {suffix}: {runs.size} run pulses, not 4")
        reset_start, signal_start = runs[2], runs[3]
        ramp = wave["v(xcolumn.ramp)"]
        flip_reset = measure.first_crossing(time, wave["v(comp)"], vccd / 2, 1, reset_start,
                                            reset_start + RESET_WINDOW * PERIOD)
        flip_signal = measure.first_crossing(time, wave["v(comp)"], vccd / 2, 1, signal_start,
                                             signal_start + SIGNAL_WINDOW * PERIOD)
        sample = start + SPACING - 0.4e-6
        levels = [measure.value_at(time, wave[name], sample) for name in CODE_BITS]
        figures[f"code_{suffix}"] = measure.code_from_levels(levels, vccd)
        figures[f"reset_count_{suffix}"] = measure.counts(flip_reset - reset_start, PERIOD)
        figures[f"start_difference_uv_{suffix}"] = 1e6 * (measure.value_at(time, ramp, reset_start - 2e-9)
                                                         - measure.value_at(time, ramp, signal_start - 2e-9))
        if suffix == "500mv":
            gate_a = wave["v(xcolumn.xcomparator.gate_a)"]
            figures["gate_droop_mv_500mv"] = 1e3 * (measure.value_at(time, gate_a, signal_start + 10 * PERIOD)
                                                   - measure.value_at(time, gate_a, flip_signal - 20 * PERIOD))
        if suffix in ("50mv", "500mv"):
            reset_interval = flip_reset - reset_start
            signal_interval = flip_signal - signal_start
            # The slope window stops short of the flip, because the comparator kicks the ramp down through
            # Cramp as it decides (about 180 uV in the last 120 ns at ss_cold), after the crossing that it
            # times, so that dip belongs to no conversion.
            extra_start = signal_start + reset_interval
            slope_end = flip_signal - KICK_GUARD
            slope = (measure.value_at(time, ramp, extra_start) - measure.value_at(time, ramp, slope_end)) \
                / (slope_end - extra_start)
            bottom = wave["v(xcolumn.xcomparator.bottom)"]
            pixel_swing = (measure.value_at(time, bottom, reset_start - 20 * PERIOD)
                           - measure.value_at(time, bottom, signal_start - 5 * PERIOD))
            ratio = measure.conversion_ratio(reset_interval, signal_interval, slope, pixel_swing)
            figures[f"ramp_per_pixel_volt_{suffix}"] = ratio
        if suffix == "50mv":
            figures["signal_count_50mv"] = measure.counts(flip_signal - signal_start, PERIOD)
    ratios = [figures["ramp_per_pixel_volt_50mv"], figures["ramp_per_pixel_volt_500mv"]]
    figures["attenuation_ratio_error_pct"] = max((100 * (ratio - 1) for ratio in ratios), key=abs)
    return figures


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    corner = os.environ["SIGNOFF_CORNER"]
    root = pathlib.Path.cwd()

    # Trim word from the model's calibration at this corner, noise off
    try:
        params = picramp_model_params.extract(root, workdir, header, netlist, vccd, corner)
        trim, calibration_time = model.run_calibration(root, workdir, params, noise=False)
        model_code = model.run_conversion(root, workdir, params, reset_level=0.5, swing=0.05)
    except (picramp_model_params.ParameterError, picramp_trim.SimulationError, measure.MeasureError,
            model.BenchError, ValueError) as failure:
        sys.exit(f"column.py: {failure}")

    deck = write_deck(root, workdir, header, netlist, trim, CONVERSIONS, "column", VECTORS)
    result = subprocess.run(["ngspice", "-b", "-o", str(workdir / "column.log"), str(deck)],
                            cwd=workdir, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ngspice exited {result.returncode}; see {workdir / 'column.log'}")
    figures = analyse(measure.read_wrdata(workdir / "column.dat"), vccd)

    print(f"trim_word = {trim}")
    print(f"model_calibration_time_us = {calibration_time * 1e6:.2f}")
    print(f"model_code_50mv = {model_code}")
    print(f"model_difference_lsb = {model_code - figures['code_50mv']:.0f}")
    print(f"model_error_lsb = {abs(model_code - figures['code_50mv']):.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
