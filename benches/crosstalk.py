#!/usr/bin/env python3
"""Crosstalk bench: two columns on one bias, ramp and shared counter, each against itself with the other quiet."""

import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import picramp_measure as measure  # noqa: E402
import model  # noqa: E402
import picramp_model_params  # noqa: E402
import picramp_trim  # noqa: E402
from picramp_fixture import FIRST_START, RESET_RELEASE_S, SPACING, pwl, sources, start_wave, transient  # noqa: E402
from picramp_sequence import (AUTO_ZERO, DROP, PERIOD, PIXEL_TRANSFER, PRECHARGE_0, RESET_WINDOW,  # noqa: E402
                              SIGNAL_WINDOW, START_LATENCY)

# The highest reset level the vpix pin takes, so that a quiet column has room to drop below the ramp's reach
RESET_LEVEL = 1.2
FULL_SCALE = 0.5
SMALL_SWING = 0.05

# A column whose pixel drops 5 mV after auto-zero flips about 10 counts later in its reset conversion, inside
# the other column's decision, and carries the drop into its signal level, so its code does not move.
LATE_DROP = 5e-3
LATE_DROP_AT = START_LATENCY + PRECHARGE_0 + DROP + AUTO_ZERO + 10

# A quiet column's pixel drops 0.7 V after auto-zero, further than the ramp falls in either window, so it never
# flips and loads the ramp as every column does during calibration.
QUIET_DROP = 0.7

# Each conversion gives every column (swing, drop after auto-zero). The full-scale column flips first in the
# reset conversion and last in the signal conversion, so the other column's flip disturbs only its signal
# conversion, and the other way round for the 50 mV column. The first conversion is the first after reset.
CONVERSIONS = [
    ("first", {"a": (FULL_SCALE, 0.0), "b": (SMALL_SWING, LATE_DROP)}),
    ("steady", {"a": (SMALL_SWING, LATE_DROP), "b": (FULL_SCALE, 0.0)}),
]

# Both columns convert in the pair deck. In each alone deck the other column stays on the ramp but quiet, because
# a second column's static load slows the ramp by about 0.9%, which calibration takes out on a chip.
DECKS = {"pair": ("a", "b"), "alone_a": ("a",), "alone_b": ("b",)}
COLUMNS = ("a", "b")

# Slope windows either side of the first column's signal flip, clear of its decision and of the run's start
KICK_GUARD = 300e-9
SLOPE_LEAD = 40 * PERIOD
SLOPE_SPAN = 2e-6


class CrosstalkError(RuntimeError):
    pass


# Deck

def pixel_wave(column, quiet=False):
    points = [(0.0, RESET_LEVEL)]
    for index, (_, levels) in enumerate(CONVERSIONS):
        swing, drop = (0.0, QUIET_DROP) if quiet else levels[column]
        start = FIRST_START + index * SPACING
        step = start + LATE_DROP_AT * PERIOD
        transfer = start + PIXEL_TRANSFER * PERIOD
        points += [(start - 0.5e-6, RESET_LEVEL), (step, RESET_LEVEL), (step + 100e-9, RESET_LEVEL - drop),
                   (transfer, RESET_LEVEL - drop), (transfer + 100e-9, RESET_LEVEL - drop - swing),
                   (start + SPACING - 0.7e-6, RESET_LEVEL - drop - swing)]
    return pwl(points)


def code_nodes(column):
    return [f"code{column}{bit}" for bit in range(10)]


def vectors():
    names = ["v(start)", "v(run)", "v(az)", "v(ramp)"]
    for column in COLUMNS:
        names += [f"v(comp_{column})", f"v(xcomparator_{column}.gate_b)"]
        names += [f"v({node})" for node in code_nodes(column)]
    return names


def write_deck(root, workdir, header, netlist, trim, name, converting):
    """Bias, ramp and two columns, with picramp_pair_cosim in d_cosim and the unit lines at a fixed word; the
    columns not named in converting stay quiet."""
    if not (isinstance(trim, int) and 0 <= trim <= 127):
        raise ValueError(f"trim word {trim!r} is out of range")
    stop = FIRST_START + len(CONVERSIONS) * SPACING
    start_lines = f"Vstart start_drive 0 pwl({start_wave(200e-12, len(CONVERSIONS))})\nRstart start_drive start 1k"
    lines = []
    for column in COLUMNS:
        lines += [
            f"Vpixel_{column} pixel_{column} 0 pwl({pixel_wave(column, quiet=column not in converting)})",
            f"Rpixel_{column} pixel_{column} vpix_{column} 5k",
            f"Cpixel_{column} vpix_{column} 0 2p",
            f"Xcomparator_{column} vpix_{column} vcal ramp sel_pix sel_cal sel_gnd az vbp comp_{column} "
            "vdda vssa vccd vssd picramp_comparator",
            f"Xwires_{column} ramp vtop vbn vbnc vbp vbpc comp_{column} pre run az track sel_pix sel_cal sel_gnd "
            "vssa picramp_column_wires",
        ]
    codes = " ".join(code_nodes("a") + code_nodes("b"))
    column_lines = "\n".join(lines)
    deck = f"""picramp two columns on one ramp
.include {header}
.include {netlist}
.include {root}/benches/lib/picramp_pair_dig.spice
.include {root}/benches/lib/picramp_unit_lines.spice
.model picramp_pair_cosim d_cosim simulation="{root}/build/cosim/picramp_pair_cosim.so" delay=300p

{sources(None, RESET_RELEASE_S, start_lines)}
* unit lines from the trim word
Vword word 0 {trim}
Xlines word vccd picramp_unit_lines

* shared bias and ramp
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias
Xramp vbn vbnc vtop pre run ramp vdda vssa vccd vssd picramp_ramp

* columns, each with its own pixel line and wire loads
{column_lines}

Xcontrol clk reset start comp_a comp_b az pre run track sel_pix sel_cal sel_gnd
+ {codes} done vccd vssd picramp_pair_dig

{transient(stop, f'{workdir}/{name}.dat', vectors())}"""
    path = pathlib.Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    return path


# Measurements

def line_fit(time, value, begin, end):
    """Slope and value at time zero of a least-squares line through the samples inside (begin, end)."""
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError(f"fewer than 5 samples between {begin:.4g} s and {end:.4g} s")
    slope, intercept = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(intercept)


def step_at(time, value, when, guard=KICK_GUARD, span=SLOPE_SPAN, lead=None):
    """Step and slope ratio of a falling line at when: lines fitted before (from lead) and after, clear of guard.
    Returns (after less before at when, slope after over slope before)."""
    begin = when - span if lead is None else lead
    before = line_fit(time, value, begin, when - guard)
    after = line_fit(time, value, when + guard, when + guard + span)
    if before[0] == 0:
        raise measure.MeasureError("the line before the step is flat")
    step = (after[0] * when + after[1]) - (before[0] * when + before[1])
    return step, after[0] / before[0]


def largest_move(moves):
    """The move of largest magnitude, with its sign, from a mapping of name to move."""
    if not moves:
        raise CrosstalkError("no moves to compare")
    name = max(moves, key=lambda key: abs(moves[key]))
    return name, moves[name]


def conversion_times(wave, index, vccd):
    time = wave["time"]
    start = measure.first_crossing(time, wave["v(start)"], vccd / 2, 1, FIRST_START + index * SPACING - 1e-6)
    end = start + SPACING - 1e-6
    runs = measure.crossings(time, wave["v(run)"], vccd / 2, 1)
    runs = runs[(runs > start) & (runs < end)]
    if runs.size != 4:
        raise measure.MeasureError(f"conversion {index}: {runs.size} run pulses, not 4")
    az_rise = measure.first_crossing(time, wave["v(az)"], vccd / 2, 1, start, runs[2])
    az_fall = measure.first_crossing(time, wave["v(az)"], vccd / 2, -1, az_rise, runs[2])
    return {"start": start, "reset_start": runs[2], "signal_start": runs[3], "az_rise": az_rise, "az_fall": az_fall}


def column_times(wave, column, times, vccd):
    time = wave["time"]
    comp = wave[f"v(comp_{column})"]
    reset_flip = measure.first_crossing(time, comp, vccd / 2, 1, times["reset_start"],
                                        times["reset_start"] + RESET_WINDOW * PERIOD)
    signal_flip = measure.first_crossing(time, comp, vccd / 2, 1, times["signal_start"],
                                         times["signal_start"] + SIGNAL_WINDOW * PERIOD)
    sample = times["start"] + SPACING - 0.4e-6
    levels = [measure.value_at(time, wave[f"v({node})"], sample) for node in code_nodes(column)]
    return {
        "reset_flip": reset_flip,
        "signal_flip": signal_flip,
        "reset_counts": (reset_flip - times["reset_start"]) / PERIOD,
        "interval_counts": ((signal_flip - times["signal_start"]) - (reset_flip - times["reset_start"])) / PERIOD,
        "code": measure.code_from_levels(levels, vccd),
    }


def held_move(wave, times):
    """The held ramp's rise while auto-zero is on (V)."""
    time, ramp = wave["time"], wave["v(ramp)"]
    return measure.value_at(time, ramp, times["az_fall"] - 2e-9) - measure.value_at(time, ramp, times["az_rise"] - 2e-9)


def analyse(waves, vccd, sink_current, ramp_cap):
    """waves maps each deck name to its waveforms. sink_current (A) is the sink at the trim word and ramp_cap (F)
    the ramp node's capacitance with one column, both from the model's parameters."""
    figures = {}
    moves, code_moves = {}, {}
    for index, (label, levels) in enumerate(CONVERSIONS):
        times = {deck: conversion_times(waves[deck], index, vccd) for deck in DECKS}
        columns = {deck: {column: column_times(waves[deck], column, times[deck], vccd) for column in DECKS[deck]}
                   for deck in DECKS}
        for column in COLUMNS:
            pair, alone = columns["pair"][column], columns[f"alone_{column}"][column]
            moves[f"{label}_{column}"] = pair["interval_counts"] - alone["interval_counts"]
            code_moves[f"{label}_{column}"] = pair["code"] - alone["code"]
            figures[f"move_lsb_{label}_{column}"] = moves[f"{label}_{column}"]
            figures[f"code_move_{label}_{column}"] = code_moves[f"{label}_{column}"]
            figures[f"code_{label}_{column}"] = pair["code"]
            figures[f"code_alone_{label}_{column}"] = alone["code"]
            figures[f"reset_count_{label}_{column}"] = pair["reset_counts"]
            figures[f"reset_count_alone_{label}_{column}"] = alone["reset_counts"]

        # Both columns auto-zero alike, so each takes half of the held ramp's move
        figures[f"az_kick_mv_{label}"] = 1e3 * held_move(waves["pair"], times["pair"])
        figures[f"az_kick_mv_{label}_column"] = figures[f"az_kick_mv_{label}"] / len(COLUMNS)

        # The small swing flips first in the signal conversion. The full-scale column's own deck, with the
        # small-swing column quiet, shows the ramp over the same stretch with nothing flipping.
        small = min(levels, key=lambda column: levels[column][0])
        full = max(levels, key=lambda column: levels[column][0])
        flip = columns["pair"][small]["signal_flip"]
        lead = times["pair"]["signal_start"] + SLOPE_LEAD
        step_pair, ratio_pair = step_at(waves["pair"]["time"], waves["pair"]["v(ramp)"], flip, lead=lead)
        alone_wave, alone_times = waves[f"alone_{full}"], times[f"alone_{full}"]
        alone_flip = flip - times["pair"]["signal_start"] + alone_times["signal_start"]
        step_alone, ratio_alone = step_at(alone_wave["time"], alone_wave["v(ramp)"], alone_flip,
                                          lead=alone_times["signal_start"] + SLOPE_LEAD)
        kick = step_pair - step_alone

        # Ramp capacitance with both columns, from the sink current and the slope before any flip
        slope = line_fit(waves["pair"]["time"], waves["pair"]["v(ramp)"], lead, flip - KICK_GUARD)[0]
        if slope >= 0:
            raise measure.MeasureError(f"conversion {label}: the ramp does not fall before the first flip")
        two_columns = sink_current / -slope
        figures[f"kick_uv_{label}"] = 1e6 * kick
        figures[f"kick_fc_{label}"] = 1e15 * kick * two_columns
        figures[f"load_change_pct_{label}"] = 100 * (ratio_pair / ratio_alone - 1)
        figures[f"load_change_ff_{label}"] = 1e15 * two_columns * (1 / (1 + figures[f"load_change_pct_{label}"] / 100)
                                                                   - 1)
        figures[f"column_load_ff_{label}"] = 1e15 * (two_columns - ramp_cap)

    worst, move = largest_move(moves)
    figures["crosstalk_lsb"] = abs(move)
    figures["crosstalk_worst"] = ["first_a", "first_b", "steady_a", "steady_b"].index(worst)
    figures["code_move_worst"] = abs(largest_move(code_moves)[1])
    return figures


def sink_current(params, trim):
    """The sink at the trim word at its reference level, from the model's parameters."""
    zero = model.read_parameter(params, "sink_zero_a")
    unit = model.read_parameter(params, "sink_unit_a")
    return zero + trim * unit


def run_decks(decks, workdir):
    """Runs the decks side by side, one thread each."""
    running = []
    for name, deck in decks.items():
        log = pathlib.Path(workdir) / f"{name}.log"
        running.append((name, log, subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                                                    stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)))
    failed = []
    for name, log, process in running:
        if process.wait() != 0:
            failed.append(f"{name} (exit {process.returncode}, see {log})")
    if failed:
        raise CrosstalkError("ngspice failed: " + ", ".join(failed))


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
        trim, _ = model.run_calibration(root, workdir, params, noise=False)
        ramp_cap = model.read_parameter(params, "ramp_cap_f")
        decks = {name: write_deck(root, workdir, header, netlist, trim, name, converting)
                 for name, converting in DECKS.items()}
        run_decks(decks, workdir)
        waves = {name: measure.read_wrdata(workdir / f"{name}.dat") for name in DECKS}
        figures = analyse(waves, vccd, sink_current(params, trim), ramp_cap)
    except (picramp_model_params.ParameterError, picramp_trim.SimulationError, measure.MeasureError,
            model.BenchError, CrosstalkError, ValueError) as failure:
        sys.exit(f"crosstalk.py: {failure}")

    print(f"trim_word = {trim}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
