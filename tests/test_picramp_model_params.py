import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import picramp_fixture as fixture  # noqa: E402
import picramp_measure as measure  # noqa: E402
import picramp_model_params as params  # noqa: E402
import picramp_sequence as sequence  # noqa: E402


# ramp capacitance

def test_capacitance_of_a_constant_sink():
    levels = np.linspace(0.3, 1.4, 12)
    currents = np.full(levels.size, 0.5e-6)
    # 0.5 uA takes 10 us over 0.5 V on 10 pF
    assert params.ramp_capacitance(10e-6, levels, currents, 1.2, 0.7) == pytest.approx(10e-12, rel=1e-6)


def test_capacitance_follows_the_current_over_the_fall():
    levels = np.array([0.3, 1.4])
    currents = np.array([0.4e-6, 0.6e-6])
    expected = 10e-6 / (np.log(0.6e-6 / 0.4e-6) / (0.2e-6 / 1.1))
    assert params.ramp_capacitance(10e-6, levels, currents, 1.4, 0.3) == pytest.approx(expected, rel=1e-4)


def test_capacitance_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        params.ramp_capacitance(10e-6, [0.5, 1.0], [0.5e-6, 0.5e-6], 1.2, 0.7)


def test_capacitance_with_no_current_fails():
    with pytest.raises(measure.MeasureError):
        params.ramp_capacitance(10e-6, [0.3, 1.4], [0.0, 0.5e-6], 1.2, 0.7)


# conversion ratio

def test_ratio_known_answer():
    assert params.conversion_ratio(1.1445, 0.6445, 0.5) == pytest.approx(1.0)
    assert params.conversion_ratio(1.1445, 0.6455, 0.5) == pytest.approx(0.998)


def test_ratio_with_crossings_swapped_fails():
    with pytest.raises(measure.MeasureError):
        params.conversion_ratio(0.6445, 1.1445, 0.5)


def test_ratio_without_swing_fails():
    with pytest.raises(measure.MeasureError):
        params.conversion_ratio(1.1445, 0.6445, 0.0)


# comparator parameters

def conversion(az_level, reset_ramp, signal_ramp, swing, delays=(120e-9, 118e-9)):
    return {"az_end": 5e-6, "ramp_at_az": az_level, "swing": swing, "transfer": 9e-6, "gate_gain": 0.9,
            "crossing": {"reset": {"time": 7e-6, "ramp": reset_ramp, "delay": delays[0]},
                         "signal": {"time": 19e-6, "ramp": signal_ramp, "delay": delays[1]}}}


HOLD_SWINGS = (0.05, 0.25, 0.5)


def test_comparator_parameters_known_answer():
    results = {"500mv": conversion(1.1442, 1.1445, 0.6440, 0.5, (123e-9, 116e-9)),
               "50mv": conversion(1.1391, 1.1394, 1.0894, 0.05, (123e-9, 122e-9)),
               "250mv": conversion(1.1391, 1.1394, 0.8894, 0.25)}
    values = params.comparator_parameters(results, HOLD_SWINGS, (0.0, 0.0, 0.0))
    assert values["offset_v"] == pytest.approx(0.3e-3)
    assert values["ratio0"] == pytest.approx(1.0)
    assert values["ratio2"] == pytest.approx(1.001)
    assert values["delay0_s"] == pytest.approx(123e-9)
    assert values["delay2_s"] == pytest.approx(116e-9)
    assert values["ratio_swing0_v"] < values["ratio_swing1_v"] < values["ratio_swing2_v"]


def test_comparator_parameters_take_the_held_drift_out():
    results = {"500mv": conversion(1.1442, 1.1445, 0.6440, 0.5),
               "50mv": conversion(1.1391, 1.1394, 1.0894, 0.05),
               "250mv": conversion(1.1391, 1.1394, 0.8894, 0.25)}
    values = params.comparator_parameters(results, HOLD_SWINGS, (0.9, 4.5, 9.0))

    # Gate rates over the gain of 0.9, in ramp volts: 1, 5 and 10 V/s
    assert [values[f"leak_level{index}_v"] for index in range(3)] == list(HOLD_SWINGS)
    assert values["leak2_v_per_s"] == pytest.approx(10.0)

    # 1 V/s for 2 us before the reset crossing
    assert values["offset_v"] == pytest.approx(0.3e-3 - 2e-6)

    # 1 V/s for 2 us, then 10 V/s for 10 us, over 0.5 V
    assert values["ratio2"] == pytest.approx(1.001 + 102e-6 / 0.5)


def test_corrected_ratio_known_answer():
    # 2 V/s for 1.5 us and 18 V/s for 10.5 us: 192 uV over a 0.5 V swing
    ratio = params.drift_corrected_ratio(0.999, 0.5, 2.0, 18.0, 7.0e-6, 8.5e-6, 19.0e-6)
    assert ratio == pytest.approx(0.999 + 192e-6 / 0.5)


def test_corrected_ratio_without_drift_is_unchanged():
    assert params.drift_corrected_ratio(1.002, 0.25, 0.0, 0.0, 7e-6, 9e-6, 14e-6) == 1.002


@pytest.mark.parametrize("arguments", [
    (1.0, 0.5, 2.0, float("nan"), 7e-6, 9e-6, 19e-6),
    (1.0, 0.0, 2.0, 18.0, 7e-6, 9e-6, 19e-6),
    (1.0, 0.5, 2.0, 18.0, 7e-6, 20e-6, 19e-6),
])
def test_corrected_ratio_rejects_bad_figures(arguments):
    with pytest.raises(params.ParameterError):
        params.drift_corrected_ratio(*arguments)


# held gates

HOLD_LOG = """vpix_v_950mv = 0.95
drift_v_per_s_950mv = 2.52333
vpix_v_750mv = 0.75
drift_v_per_s_750mv = 10.2917
vpix_v_500mv = 0.5
drift_v_per_s_500mv = 18.025
"""


def test_hold_figures_read_the_swings_and_rates():
    swings, rates = params.hold_figures(HOLD_LOG)
    assert swings == pytest.approx([0.05, 0.25, 0.5])
    assert rates == pytest.approx([2.52333, 10.2917, 18.025])


@pytest.mark.parametrize("text", [
    "",
    HOLD_LOG.replace("drift_v_per_s_500mv = 18.025", ""),
    HOLD_LOG.replace("18.025", "18.0.25"),
    HOLD_LOG.replace("18.025", "nan"),
    HOLD_LOG + "drift_v_per_s_500mv = 18.025\n",
    HOLD_LOG.replace("vpix_v_750mv = 0.75", "vpix_v_750mv = 0.97"),
])
def test_hold_figures_that_are_missing_or_garbled_fail(text):
    with pytest.raises(params.ParameterError):
        params.hold_figures(text)


def test_gate_gain_out_of_range_fails():
    results = {suffix: conversion(1.1391, 1.1394, 1.1394 - swing, swing)
               for suffix, swing in (("500mv", 0.5), ("50mv", 0.05), ("250mv", 0.25))}
    results["500mv"]["gate_gain"] = float("nan")
    with pytest.raises(params.ParameterError):
        params.comparator_parameters(results, HOLD_SWINGS, (1.0, 2.0, 3.0))


# parameter file

def complete_values():
    return {name: 1.0 for name in params.PARAMETERS}, {name: "run" for name in params.PARAMETERS}


def test_every_parameter_is_written_once():
    values, sources = complete_values()
    text = params.format_parameters(values, sources, "tt")
    names = [line.split("=")[0].strip() for line in text.splitlines() if not line.startswith("#")]
    assert names == params.PARAMETERS


def test_missing_parameter_fails():
    values, sources = complete_values()
    del values["ramp_cap_f"]
    with pytest.raises(params.ParameterError):
        params.format_parameters(values, sources, "tt")


def test_unknown_parameter_fails():
    values, sources = complete_values()
    values["ramp_cap"] = 1.0
    with pytest.raises(params.ParameterError):
        params.format_parameters(values, sources, "tt")


def test_parameter_that_is_not_a_number_fails():
    values, sources = complete_values()
    values["offset_v"] = float("nan")
    with pytest.raises(params.ParameterError):
        params.format_parameters(values, sources, "tt")


# nominal word


# bench ramp sequence


def rising_edges(wave, vccd=1.8):
    tokens = wave.replace("{vccd}", str(vccd)).split()
    times = np.array([float(value) for value in tokens[0::2]])
    levels = np.array([float(value) for value in tokens[1::2]])
    return measure.crossings(times, levels, vccd / 2, 1), measure.crossings(times, levels, vccd / 2, -1)


def test_first_edge_is_the_third_clock_edge():
    assert fixture.first_edge(3e-6) == pytest.approx(3.0251e-6, abs=1e-13)
    assert fixture.first_edge(3.0052e-6) == pytest.approx(3.0351e-6, abs=1e-13)


def test_run_rises_where_the_column_deck_puts_it():
    up, down = rising_edges(params.control_wave(("DROP", "LEADIN", "RESET_CONV", "SIGNAL_CONV"), False))
    assert up.size == 4 * len(params.CONVERSIONS) and down.size == up.size
    begin = fixture.first_edge(fixture.FIRST_START) + fixture.OUTPUT_DELAY + fixture.EDGE / 2
    # The column deck's d_cosim model raised run at 4.02560 us and ended auto-zero at 5.16558 us at tt
    assert up[0] == pytest.approx(begin + sequence.PRECHARGE_0 * sequence.PERIOD, abs=1e-12)
    assert up[0] == pytest.approx(4.0256e-6, abs=0.1e-9)
    assert down[0] - up[0] == pytest.approx(sequence.DROP * sequence.PERIOD, abs=1e-12)
    assert up[2] - down[1] == pytest.approx(sequence.PRECHARGE_1 * sequence.PERIOD, abs=1e-12)
    assert down[3] - up[3] == pytest.approx(sequence.SIGNAL_WINDOW * sequence.PERIOD, abs=1e-12)
    assert up[4] - up[0] == pytest.approx(fixture.SPACING, abs=1e-12)


def test_auto_zero_ends_as_the_lead_in_starts():
    az_up, az_down = rising_edges(params.control_wave(("AUTOZERO",), False))
    run_up, _ = rising_edges(params.control_wave(("DROP", "LEADIN", "RESET_CONV", "SIGNAL_CONV"), False))
    assert az_up.size == len(params.CONVERSIONS)
    assert az_down[0] == pytest.approx(run_up[1], abs=1e-12)
    assert az_down[0] == pytest.approx(5.1656e-6, abs=0.1e-9)


def sampled(wave, grid, vccd=1.8):
    tokens = wave.replace("{vccd}", str(vccd)).split()
    return np.interp(grid, [float(value) for value in tokens[0::2]], [float(value) for value in tokens[1::2]])


def test_precharge_and_run_never_overlap():
    grid = np.arange(0.0, fixture.FIRST_START + len(params.CONVERSIONS) * fixture.SPACING, 1e-9)
    pre = sampled(params.control_wave(("IDLE", "PRECHARGE0", "PRECHARGE1", "PRECHARGE2"), True), grid)
    run = sampled(params.control_wave(("DROP", "LEADIN", "RESET_CONV", "SIGNAL_CONV"), False), grid)
    assert not np.any((pre > 0.9) & (run > 0.9))
    assert np.any(pre > 0.9) and np.any(run > 0.9)


@pytest.mark.parametrize("current", [0.0, -5e-7, float("nan")])
def test_bench_ramp_needs_a_sink_current(tmp_path, current):
    with pytest.raises(params.ParameterError):
        params.comparator_deck(tmp_path, tmp_path, "header.spice", "cells.spice", current, "model_comparator")
