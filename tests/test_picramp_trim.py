import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import picramp_trim as trim  # noqa: E402


def ramp_waveform(slope=50e3, start=1.1, delay=1e-6, stop=20e-6, step=10e-9):
    time = np.arange(0.0, stop, step)
    values = np.where(time < delay, start, start - slope * (time - delay))
    return time, values


# crossing of a falling waveform

def test_falling_crossing_of_straight_ramp():
    time, values = ramp_waveform()
    assert trim.falling_crossing(time, values, 0.6) == pytest.approx(11e-6, abs=1e-12)


def test_falling_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([1.0, 0.8, 0.4])
    assert trim.falling_crossing(time, values, 0.5) == pytest.approx(1.75)


def test_rising_edge_is_not_a_falling_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert trim.falling_crossing(time, values, 0.5) == pytest.approx(2.5)


def test_falling_crossing_after_a_given_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 0.0, 1.0, 1.0, 0.0])
    assert trim.falling_crossing(time, values, 0.5, after=2.0) == pytest.approx(3.5)


def test_fall_time_at_nominal_slope_is_ten_microseconds():
    time, values = ramp_waveform(slope=50e3)
    assert trim.fall_time(time, values, 1.1) == pytest.approx(10e-6, rel=1e-6)


def test_fall_time_at_double_slope_is_halved():
    time, values = ramp_waveform(slope=100e3)
    assert trim.fall_time(time, values, 1.1) == pytest.approx(5e-6, rel=1e-6)


def test_fall_time_follows_the_start_level():
    time, values = ramp_waveform(slope=50e3, start=1.1)
    upper = trim.falling_crossing(time, values, 1.0 - trim.UPPER_DROP_V)
    lower = trim.falling_crossing(time, values, 1.0 - trim.LOWER_DROP_V)
    assert trim.fall_time(time, values, 1.0) == pytest.approx(lower - upper)


def test_waveform_that_never_crosses_fails():
    time, values = ramp_waveform(stop=5e-6)
    with pytest.raises(ValueError):
        trim.fall_time(time, values, 1.1)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [1.0, 0.5]),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 0.0]),
    ([0.0, 2.0, 1.0], [1.0, 0.5, 0.0]),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(ValueError):
        trim.falling_crossing(time, values, 0.25)


# SAR decision and slope error

def test_slope_error_sign_and_size():
    assert trim.slope_error_pct(10e-6) == pytest.approx(0.0)
    assert trim.slope_error_pct(9.9e-6) == pytest.approx(1.0101, abs=1e-4)
    assert trim.slope_error_pct(5e-6) == pytest.approx(100.0)
    assert trim.slope_error_pct(10.1e-6) < 0


def test_trim_word_sets_the_unit_lines():
    deck = trim.bias_and_ramp(57, [(0, 0)], [(0, 1)])
    assert "vword word 0 57\n" in deck
    assert "xlines word vccd picramp_unit_lines" in deck
    assert "vword word 0 0\n" in trim.bias_and_ramp(None, [(0, 0)], [(0, 1)])
    for bad in (-1, 128, 3.0):
        with pytest.raises(ValueError):
            trim.bias_and_ramp(bad, [(0, 0)], [(0, 1)])


# sink headroom

def sink_curve(knee):
    levels = np.linspace(0.0, 1.4, 701)
    currents = 0.5e-6 * (1.0 - np.exp(-(levels / knee) ** 3 * 4.6))
    return levels, currents


def test_compliance_level_is_where_current_drops_one_percent():
    levels, currents = sink_curve(0.15)
    knee = trim.compliance_level(levels, currents, 0.8)
    expected = 0.15 * (math.log(100.0) / 4.6) ** (1.0 / 3.0)
    assert knee == pytest.approx(expected, abs=2e-3)


def test_compliance_level_ignores_sweep_order():
    levels, currents = sink_curve(0.3)
    ascending = trim.compliance_level(levels, currents, 0.8)
    descending = trim.compliance_level(levels[::-1], currents[::-1], 0.8)
    assert ascending == pytest.approx(descending)
    assert trim.compliance_level(*sink_curve(0.15), 0.8) < ascending


def test_compliance_level_without_a_drop_fails():
    levels = np.linspace(0.3, 1.4, 100)
    with pytest.raises(ValueError):
        trim.compliance_level(levels, np.full(100, 0.5e-6), 0.8)


def test_compliance_level_with_garbled_sweep_fails():
    with pytest.raises(ValueError):
        trim.compliance_level([0.0, 1.0], [1e-6], 0.5)
    with pytest.raises(ValueError):
        trim.compliance_level([0.0, 1.0], [1e-6, 1e-6], 2.0)


# precharge settling

def test_settling_constant_of_an_exponential():
    time = np.arange(0.0, 2e-6, 1e-9)
    values = 1.1 - 0.064 * np.exp(-time / 100e-9)
    assert trim.settling_constant(time, values, 1.1, 0.0) == pytest.approx(100e-9, rel=0.01)


def test_settling_constant_without_settling_fails():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        trim.settling_constant(time, np.full(time.size, 1.0), 1.1, 0.0)


# simulator output

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(trim.SimulationError):
        trim.read_columns(str(tmp_path / "absent.txt"), 2)


def test_data_file_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(trim.SimulationError):
        trim.read_columns(str(path), 2)


def test_data_file_is_read_as_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("0 1.0 0 5.0\n1e-9 0.9 1e-9 5.0\n")
    time, (first, second) = trim.read_columns(str(path), 2)
    assert list(time) == [0.0, 1e-9]
    assert list(first) == [1.0, 0.9]
    assert list(second) == [5.0, 5.0]
