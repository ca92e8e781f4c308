import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import picramp_measure as measure  # noqa: E402


def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.2 - 5e4 * time
    assert measure.first_crossing(time, value, 0.7, -1, 0) == pytest.approx(10e-6, rel=1e-9)
    assert measure.first_crossing(time, value, 1.0, -1, 0) == pytest.approx(4e-6, rel=1e-9)


def test_crossing_direction_is_kept():
    time = np.linspace(0, 2, 2001)
    value = np.sin(np.pi * time)
    assert measure.first_crossing(time, value, 0.5, 1, 0) == pytest.approx(1 / 6, abs=1e-4)
    assert measure.first_crossing(time, value, 0.5, -1, 0) == pytest.approx(5 / 6, abs=1e-4)


def test_no_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros(11), 0.5, 1, 0)
    with pytest.raises(ValueError):
        measure.crossings(time, np.zeros(11), 0.5, 0)


def test_code_from_levels_lsb_first():
    supply = 1.8
    levels = [supply if bit in (2, 5, 6) else 0.0 for bit in range(10)]
    assert measure.code_from_levels(levels, supply) == 100
    assert measure.code_from_levels(levels[::-1], supply) == 2 ** 7 + 2 ** 4 + 2 ** 3


def test_code_with_a_middle_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([0.0, 0.9, 1.8], 1.8)


def test_attenuation_sign_and_size():
    assert measure.attenuation(0.5, 0.45, 0.6, 0.5575) == pytest.approx(0.85)
    assert measure.attenuation(1.0, 0.5, 0.6, 0.175) == pytest.approx(0.85)
    with pytest.raises(measure.MeasureError):
        measure.attenuation(0.5, 0.5, 0.6, 0.6)


def test_counts_round_up():
    assert measure.counts(640e-9, 10e-9) == 64
    assert measure.counts(641e-9, 10e-9) == 65
    assert measure.counts(1280e-9, 10e-9) == 128


def test_read_figures_needs_every_name_once():
    text = "x = 1.5\nnoise\ny=-2e-3\n"
    assert measure.read_figures(text, ["x", "y"]) == {"x": 1.5, "y": -2e-3}
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["x", "z"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text + "x = 2\n", ["x"])


def test_wrdata_garbled_fails(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert measure.read_wrdata(good)["v(a)"].tolist() == [1, 2]
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(bad)
    short = tmp_path / "short.dat"
    short.write_text("time v(a) v(b)\n0 1\n1e-9 2\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.read_wrdata(short)


def test_conversion_ratio_known_answer():
    # 0.5 V swing, the signal conversion 10.1 us longer at 49.5 mV/us: 0.9999 ramp volts per pixel volt
    assert measure.conversion_ratio(0.76e-6, 10.86e-6, 49.5e3, 0.5) == pytest.approx(0.9999, rel=1e-9)
    # the reset interval is taken off, not added
    assert measure.conversion_ratio(2e-6, 3e-6, 50e3, 0.05) == pytest.approx(1.0, rel=1e-9)


def test_conversion_ratio_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.conversion_ratio(3e-6, 2e-6, 50e3, 0.05)
    with pytest.raises(measure.MeasureError):
        measure.conversion_ratio(1e-6, 2e-6, 50e3, -0.05)
    with pytest.raises(measure.MeasureError):
        measure.conversion_ratio(1e-6, 2e-6, 0.0, 0.05)
