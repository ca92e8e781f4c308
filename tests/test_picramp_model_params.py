import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import picramp_measure as measure  # noqa: E402
import picramp_model_params as params  # noqa: E402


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
    return {"az_end": 5e-6, "ramp_at_az": az_level, "swing": swing,
            "crossing": {"reset": {"time": 7e-6, "ramp": reset_ramp, "delay": delays[0]},
                         "signal": {"time": 19e-6, "ramp": signal_ramp, "delay": delays[1]}}}


def test_comparator_parameters_known_answer():
    results = {"500mv": conversion(1.1442, 1.1445, 0.6440, 0.5, (123e-9, 116e-9)),
               "50mv": conversion(1.1391, 1.1394, 1.0894, 0.05, (123e-9, 122e-9)),
               "250mv": conversion(1.1391, 1.1394, 0.8894, 0.25)}
    values = params.comparator_parameters(results)
    assert values["offset_v"] == pytest.approx(0.3e-3)
    assert values["ratio0"] == pytest.approx(1.0)
    assert values["ratio2"] == pytest.approx(1.001)
    assert values["delay0_s"] == pytest.approx(123e-9)
    assert values["delay2_s"] == pytest.approx(116e-9)
    assert values["ratio_swing0_v"] < values["ratio_swing1_v"] < values["ratio_swing2_v"]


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

def test_nominal_word_is_the_nearest_current():
    assert params.nominal_word(400e-9, 2e-9, 400e-9 + 2e-9 * 70) == 70
    assert params.nominal_word(400e-9, 2e-9, 400e-9 + 2e-9 * 70.4) == 70
    assert params.nominal_word(400e-9, 2e-9, 400e-9 + 2e-9 * 70.6) == 71
    assert params.nominal_word(400e-9, 2e-9, 300e-9) == 0
    assert params.nominal_word(400e-9, 2e-9, 1e-6) == 127