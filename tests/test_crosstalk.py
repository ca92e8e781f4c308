import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import crosstalk  # noqa: E402
import picramp_measure as measure  # noqa: E402
from picramp_fixture import FIRST_START, SPACING  # noqa: E402
from picramp_sequence import PERIOD  # noqa: E402

VCCD = 1.8
SLOPE = -5e4
RAMP_CAP = 10e-12
SINK = 5e4 * 10.2e-12
STEP = 2e-9


def pulse(time, begin, end):
    return np.where((time >= begin) & (time < end), VCCD, 0.0)


def synthetic(columns, moves, kick=0.0, slope_after=1.0, held=(0.0, 0.0), codes=None):
    """Waveforms of one deck: each conversion runs reset at 4 us and signal at 7 us after start. moves maps
    (conversion, column) to a delay of that column's signal flip in counts; kick and slope_after shape the ramp
    after the first signal flip of the pair."""
    time = np.arange(0.0, FIRST_START + 2 * SPACING, STEP)
    wave = {"time": time, "v(start)": np.zeros_like(time), "v(run)": np.zeros_like(time),
            "v(az)": np.zeros_like(time), "v(ramp)": np.full_like(time, 1.2)}
    for column in crosstalk.COLUMNS:
        wave[f"v(comp_{column})"] = np.zeros_like(time)
    for index, (label, levels) in enumerate(crosstalk.CONVERSIONS):
        start = FIRST_START + index * SPACING
        wave["v(start)"] += pulse(time, start, start + 200e-9)
        reset_start, signal_start = start + 4e-6, start + 7e-6
        for begin in (start + 1e-6, start + 2.5e-6, reset_start, signal_start):
            wave["v(run)"] += pulse(time, begin, begin + 0.5e-6)
        wave["v(az)"] += pulse(time, start + 1.7e-6, start + 2.2e-6)
        inside = (time >= start + 1.7e-6) & (time < start + 2.2e-6)
        wave["v(ramp)"][inside] += held[index] * np.minimum((time[inside] - start - 1.7e-6) / 0.3e-6, 1.0)
        wave["v(ramp)"][time >= start + 2.2e-6] += held[index]
        small = min(levels, key=lambda column: levels[column][0])
        first = signal_start + (75 + levels[small][0] / 0.5e-3 + (10 if levels[small][1] else 0)) * PERIOD
        running = time >= signal_start
        ramp = 1.2 + held[index] + SLOPE * (time - signal_start)
        if len(columns) == 2:
            late = time >= first
            ramp = np.where(late, 1.2 + held[index] + SLOPE * (first - signal_start) + kick
                            + slope_after * SLOPE * (time - first), ramp)
        window = running & (time < start + SPACING - 1e-6)
        wave["v(ramp)"][window] = ramp[window]
        for column in columns:
            reset_flip = reset_start + 75 * PERIOD + (100e-9 if levels[column][1] else 0.0)
            swing_counts = levels[column][0] / 0.5e-3
            signal_flip = signal_start + 75 * PERIOD + swing_counts * PERIOD + (100e-9 if levels[column][1] else 0.0)
            signal_flip += moves.get((label, column), 0.0) * PERIOD
            wave[f"v(comp_{column})"] += pulse(time, reset_flip, reset_start + 2e-6)
            wave[f"v(comp_{column})"] += pulse(time, signal_flip, start + SPACING - 0.9e-6)
            code = (codes or {}).get((label, column), 100)
            for bit in range(10):
                name = f"v(code{column}{bit})"
                wave.setdefault(name, np.zeros_like(time))
                wave[name] += pulse(time, start + 15e-6, start + SPACING - 0.1e-6) * ((code >> bit) & 1)
    return wave


def decks(moves=None, **pair):
    return {"pair": synthetic(("a", "b"), moves or {}, **pair),
            "alone_a": synthetic(("a",), {}), "alone_b": synthetic(("b",), {})}


def test_no_move_when_the_pair_converts_alike():
    figures = crosstalk.analyse(decks(), VCCD, SINK, RAMP_CAP)
    assert figures["crosstalk_lsb"] == pytest.approx(0.0, abs=0.02)
    assert figures["reset_count_first_a"] == pytest.approx(75.0, abs=0.05)
    assert figures["reset_count_first_b"] == pytest.approx(85.0, abs=0.05)


def test_largest_move_with_its_column_in_either_order():
    figures = crosstalk.analyse(decks({("steady", "b"): 0.6, ("first", "a"): -0.4}), VCCD, SINK, RAMP_CAP)
    assert figures["crosstalk_lsb"] == pytest.approx(0.6, abs=0.02)
    assert figures["move_lsb_steady_b"] == pytest.approx(0.6, abs=0.02)
    assert figures["move_lsb_first_a"] == pytest.approx(-0.4, abs=0.02)
    assert figures["crosstalk_worst"] == 3
    figures = crosstalk.analyse(decks({("steady", "b"): 0.4, ("first", "a"): -0.6}), VCCD, SINK, RAMP_CAP)
    assert figures["crosstalk_lsb"] == pytest.approx(0.6, abs=0.02)
    assert figures["crosstalk_worst"] == 0


def test_kick_and_load_change_of_a_known_ramp():
    figures = crosstalk.analyse(decks(kick=-200e-6, slope_after=0.98), VCCD, SINK, RAMP_CAP)
    assert figures["kick_uv_first"] == pytest.approx(-200.0, abs=2.0)
    assert figures["kick_uv_steady"] == pytest.approx(-200.0, abs=2.0)
    assert figures["load_change_pct_first"] == pytest.approx(-2.0, abs=0.02)
    assert figures["kick_fc_first"] == pytest.approx(-2.04, abs=0.05)
    assert figures["column_load_ff_first"] == pytest.approx(200.0, abs=1.0)
    assert figures["load_change_ff_first"] == pytest.approx(10.2e3 * (1 / 0.98 - 1), abs=1.0)


def test_held_move_and_code_move():
    figures = crosstalk.analyse(decks(held=(9e-3, 1.5e-3), codes={("first", "a"): 999}), VCCD, SINK, RAMP_CAP)
    assert figures["az_kick_mv_first"] == pytest.approx(9.0, abs=0.05)
    assert figures["az_kick_mv_first_column"] == pytest.approx(4.5, abs=0.03)
    assert figures["az_kick_mv_steady"] == pytest.approx(1.5, abs=0.05)
    assert figures["code_move_first_a"] == 999 - 100
    assert figures["code_move_worst"] == 899


def test_missing_flip_or_vector_fails():
    waves = decks()
    waves["pair"]["v(comp_b)"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        crosstalk.analyse(waves, VCCD, SINK, RAMP_CAP)
    waves = decks()
    del waves["alone_a"]["v(ramp)"]
    with pytest.raises(KeyError):
        crosstalk.analyse(waves, VCCD, SINK, RAMP_CAP)


def test_a_flat_or_short_window_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        crosstalk.line_fit(time, np.zeros(11), 0.0, 0.2e-6)
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.largest_move({})
