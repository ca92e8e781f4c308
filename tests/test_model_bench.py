import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import model  # noqa: E402


def test_landing_spread_known_answer():
    # 400 nA and 1.6 nA a unit: word 60 sinks 496 nA, and one word more is +0.3226%
    low, high, moved = model.landing_spread(60, [60, 61, 60, 59], 400e-9, 1.6e-9)
    assert high == pytest.approx(100 * 1.6 / 496, rel=1e-9)
    assert low == pytest.approx(-100 * 1.6 / 496, rel=1e-9)
    assert moved == 2


def test_landing_spread_takes_extremes_in_either_order():
    for words in ([58, 62, 60], [62, 58, 60]):
        low, high, moved = model.landing_spread(60, words, 400e-9, 1.6e-9)
        assert low < 0 < high
        assert high == pytest.approx(-low)
        assert moved == 2


@pytest.mark.parametrize("zero, unit", [(400e-9, 0.0), (0.0, 1.6e-9), (400e-9, -1e-9)])
def test_landing_spread_rejects_bad_currents(zero, unit):
    with pytest.raises(model.BenchError):
        model.landing_spread(60, [60], zero, unit)


def test_landing_spread_needs_runs():
    with pytest.raises(model.BenchError):
        model.landing_spread(60, [], 400e-9, 1.6e-9)


def test_read_parameter(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# header\nsink_zero_a = 4.05e-07  # model_sink\nsink_unit_a = 1.5e-09  # model_sink\n")
    assert model.read_parameter(path, "sink_zero_a") == pytest.approx(4.05e-7)
    assert model.read_parameter(path, "sink_unit_a") == pytest.approx(1.5e-9)
    with pytest.raises(model.BenchError):
        model.read_parameter(path, "ramp_cap_f")
    path.write_text("sink_unit_a = garbled  # model_sink\n")
    with pytest.raises(model.BenchError):
        model.read_parameter(path, "sink_unit_a")
