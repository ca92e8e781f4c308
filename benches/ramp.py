#!/usr/bin/env python3
"""Ramp bench: the model's calibration gives the trim, then slope, sink headroom, precharge residual and vtop."""

import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
import picramp_measure as measure  # noqa: E402
import picramp_model_params  # noqa: E402
import picramp_trim as trim_search  # noqa: E402

SWING_V = 0.6


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"ramp.py: {missing} is not set", file=sys.stderr)
        return 2

    vccd = float(os.environ["SIGNOFF_VCCD"])
    corner = os.environ["SIGNOFF_CORNER"]
    root = pathlib.Path.cwd()

    try:
        params = picramp_model_params.extract(root, workdir, header, netlist, vccd, corner)
        trim, _ = model.run_calibration(root, workdir, params, noise=False)
        t_fall, _ = trim_search.simulate_fall(header, netlist, workdir, trim)
        slope = (trim_search.LOWER_DROP_V - trim_search.UPPER_DROP_V) / t_fall
        residual, vtop, tau = trim_search.precharge_residual(header, netlist, workdir, trim, slope)
        margin, knee = trim_search.sink_headroom(header, netlist, workdir, trim,
                                                 bottom_level=vtop - SWING_V,
                                                 reference_level=vtop - 0.282)
    except (picramp_model_params.ParameterError, model.BenchError, measure.MeasureError, trim_search.SimulationError,
            ValueError) as failure:
        print(f"ramp.py: {failure}", file=sys.stderr)
        return 1

    print(f"slope_error_pct = {trim_search.slope_error_pct(t_fall):.4f}")
    print(f"trim_word = {trim}")
    print(f"fall_time_us = {t_fall * 1e6:.5f}")
    print(f"sink_margin_v = {margin:.4f}")
    print(f"sink_knee_v = {knee:.4f}")
    print(f"precharge_residual_uv = {residual * 1e6:.2f}")
    print(f"precharge_tau_ns = {tau * 1e9:.1f}")
    print(f"vtop_v = {vtop:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
