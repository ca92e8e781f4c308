import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from search import analysis  # noqa: E402
from search.results import SimulationFailure  # noqa: E402


def ideal(unit_na=1.575, fixed_na=403.2, samples=4):
    fixed = np.full(samples, fixed_na * 1e-9)
    units = np.full((samples, analysis.UNITS), unit_na * 1e-9)
    return fixed, units, np.zeros_like(units)


def test_word_currents_add_units_and_off_leakage():
    fixed, units, leaks = ideal(samples=1)
    leaks[:] = 2e-12
    table = analysis.word_currents(fixed, units, leaks)
    assert table.shape == (1, 128)
    assert table[0, 0] == pytest.approx(403.2e-9 + 127 * 2e-12)
    assert table[0, 127] == pytest.approx(403.2e-9 + 127 * 1.575e-9)
    assert table[0, 10] == pytest.approx(403.2e-9 + 10 * 1.575e-9 + 117 * 2e-12)


def test_landing_known_answer():
    # Equal steps of 1.575 nA: word 64 carries 504 nA, so the slow side there is
    # 1 - 504 / (0.999 * 505.575) = 0.2117%, and the window's worst is its lowest word, 48: 0.2123%.
    fixed, units, leaks = ideal(samples=1)
    currents = analysis.word_currents(fixed, units, leaks)[0]
    error = analysis.landing_error(currents, 504e-9)
    low = currents[48]
    assert error == pytest.approx(1 - low / (0.999 * (low + 1.575e-9)), rel=1e-9)
    assert analysis.target_word(currents, 504e-9) == pytest.approx(64.0)
    assert analysis.target_word(currents, 403.2e-9 - 3.15e-9) == pytest.approx(-2.0)


def test_landing_fast_side_is_the_floor():
    fixed, units, leaks = ideal(unit_na=0.1, samples=1)
    currents = analysis.word_currents(fixed, units, leaks)[0]
    assert analysis.landing_error(currents, 410e-9) == pytest.approx(1000 / 998 - 1)


def test_one_large_unit_sets_the_landing_in_either_order():
    # A unit 30% large at word 60 in one of 30 samples (so none is drawn): its landing there is
    # 1 - I60 / (0.999 * (I60 + 1.3 unit)).
    fixed, units, leaks = ideal(samples=analysis.BENCH_SAMPLES)
    units[1, 60] *= 1.3
    currents = analysis.word_currents(fixed, units, leaks)[1]
    expected = 1 - currents[60] / (0.999 * currents[61])
    first = analysis.trim_figures(fixed, units, leaks)["landing_max_pct"]
    second = analysis.trim_figures(fixed[::-1], units[::-1], leaks[::-1])["landing_max_pct"]
    assert first == pytest.approx(100 * expected)
    assert second == pytest.approx(100 * expected)


def test_top_up_keeps_the_simulated_samples():
    fixed, units, leaks = ideal()
    more_fixed, more_units, more_leaks = analysis.topped_up(fixed, units, leaks)
    assert more_units.shape == (analysis.BENCH_SAMPLES, analysis.UNITS)
    assert np.array_equal(more_units[:4], units) and np.array_equal(more_fixed[:4], fixed)
    again = analysis.topped_up(fixed, units, leaks)
    assert np.array_equal(again[1], more_units)


def test_fixed_part_centres_the_range():
    fixed, units, leaks = ideal()
    rng = np.random.default_rng(3)
    units = units * (1 + 0.02 * rng.standard_normal(units.shape))
    raw = {"a": {"fixed": fixed, "units": units, "leaks": leaks},
           "b": {"fixed": fixed * 1.05, "units": units * 1.05, "leaks": leaks}}
    fingers = analysis.choose_fixed(raw, simulated=72)
    margins = [analysis.trim_figures(analysis.scaled_fixed(r["fixed"], fingers), r["units"], r["leaks"])
               ["range_margin_words"] for r in raw.values()]
    for other in (fingers - 1, fingers + 1):
        others = [analysis.trim_figures(analysis.scaled_fixed(r["fixed"], other), r["units"], r["leaks"])
                  ["range_margin_words"] for r in raw.values()]
        assert min(others) <= min(margins)


def test_dead_branch_fails():
    fixed, units, leaks = ideal()
    units[2, 5] = 0.0
    with pytest.raises(SimulationFailure):
        analysis.trim_figures(fixed, units, leaks)


@pytest.mark.parametrize("text", ["", "vdda i(a)\n1.8 nan\n", "vdda i(a) i(b)\n1.8 1e-9\n", "garbled\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(SimulationFailure):
        analysis.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationFailure):
        analysis.read_table(tmp_path / "absent.txt", 2)
