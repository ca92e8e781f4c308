import itertools
import math
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from search import results, score  # noqa: E402
from search.results import SimulationFailure  # noqa: E402

CORNERS = [f"{process}_{end}" for process in ("tt", "ff", "ss", "fs", "sf") for end in ("cold", "hot")]


def comparator_figures(tail=0.4, pair=0.3, delay=120.0, lead=44.0, signal=None, full=None):
    return {"tail_vsd_az_v": tail, "pair_vsd_fs_v": pair, "delay_reset_ns": delay, "lead_reset_ns": lead,
            "delay_signal_ns": delay if signal is None else signal, "lead_signal_ns": lead,
            "delay_full_ns": delay if full is None else full, "lead_full_ns": lead}


def sink_figures(margin=0.3, landing=0.25, words=6.0, settle=5.0):
    return {"sink_margin_v": margin, "landing_max_pct": landing, "range_margin_words": words, "settle_us": settle}


def every_corner(**changes):
    """Figures of every constraint at every corner; changes maps a corner to its figures' updates."""
    table = {corner: {**comparator_figures(), **sink_figures()} for corner in CORNERS}
    for corner, update in changes.items():
        table[corner] = {**table[corner], **update}
    return table


def candidate_total(table, noise_uv, power_uw):
    hard = score.hard_scores(table, CORNERS)
    return score.total(hard, score.soft_score(noise_uv, power_uw)), hard


# known answers

def test_margins_by_hand():
    assert score.decision_margin(comparator_figures(delay=250.0, lead=40.0)) == pytest.approx(50.0)
    assert score.decision_margin(comparator_figures(delay=-30.0, lead=40.0)) == pytest.approx(10.0)
    assert score.first_stage_margin(comparator_figures(tail=0.20, pair=0.12)) == pytest.approx(0.02)
    assert score.decision_margin(comparator_figures(delay=120.0, signal=290.0, lead=40.0)) == pytest.approx(10.0)
    assert score.trim_landing_margin(sink_figures(landing=0.34)) == pytest.approx(-0.04)
    assert score.trim_range_margin(sink_figures(words=-4.0)) == pytest.approx(-4.0)
    assert score.vbn_settle_margin(sink_figures(settle=12.5)) == pytest.approx(-2.5)
    # 0.6 ns less at 50 mV is -0.06%, 13 ns more at full scale +0.13%
    assert score.delay_terms(comparator_figures(delay=120.0, signal=119.4, full=133.0)) == (
        pytest.approx(-0.06), pytest.approx(0.13))


def test_known_answer_one_failure():
    # Tail headroom 0.13 V at ss_cold: margin -0.02 V, hard 0.45 exp(-0.4) = 0.301644.
    # Soft: noise at its 240 uV reference gives 0.5, 90 uW against 45 uW gives 1 / (1 + 4) = 0.2; mean 0.35.
    # Total 6 + 0.301644 + 0.301644 * 0.35 = 6.407219.
    table = every_corner(ss_cold={"tail_vsd_az_v": 0.13})
    total, hard = candidate_total(table, 240.0, 90.0)
    assert hard["first_stage_headroom"] == pytest.approx(0.301644, abs=1e-6)
    assert score.worst("first_stage_headroom", table, CORNERS) == ("ss_cold", pytest.approx(-0.02))
    assert total == pytest.approx(6.407219, abs=1e-6)


def test_known_answer_all_pass():
    # 120 uV gives 1 / (1 + 0.25) = 0.8 and 45 uW gives 0.5, so the total is 7 + 0.65.
    total, hard = candidate_total(every_corner(), 120.0, 45.0)
    assert score.passes(hard)
    assert total == pytest.approx(7.65, abs=1e-9)


def test_known_answer_delay_match():
    # Full scale 12 ns late at ff_hot (+0.12%) and 50 mV 1.5 ns early at ss_cold (-0.15%): the terms spread over
    # 0.27%, margin -0.02%, hard 0.45 exp(-0.4).
    table = every_corner(ff_hot={"delay_full_ns": 132.0}, ss_cold={"delay_signal_ns": 118.5})
    hard = score.hard_scores(table, CORNERS)
    assert score.worst("delay_match", table, CORNERS) == ("ff_hot/ss_cold", pytest.approx(-0.02))
    assert hard["delay_match"] == pytest.approx(0.301644, abs=1e-6)
    assert sum(1 for value in hard.values() if value < 1) == 1


def test_soft_score_falls_with_noise_and_power():
    assert score.soft_score(200, 40) > score.soft_score(400, 40) > score.soft_score(400, 80)
    assert 0 < score.soft_score(1e6, 1e6) < score.soft_score(1e-3, 1e-3) < 1


# finding 13

def candidate_p():
    return every_corner(), 340.0, 95.0


def candidate_q():
    return every_corner(ss_cold={"tail_vsd_az_v": 0.15 * 0.97}), 250.0, 50.0


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_passing_candidate_beats_one_that_fails_a_corner(order):
    made = {"P": candidate_p(), "Q": candidate_q()}
    totals = [(name, candidate_total(*made[name])[0]) for name in order]
    assert score.best(totals) == "P"
    assert dict(totals)["P"] >= len(score.HARD) > dict(totals)["Q"]


def test_worst_pass_outscores_best_failure():
    passing = score.total(dict.fromkeys(score.HARD, 1.0), 0.0)
    for failed in score.HARD:
        hard = dict.fromkeys(score.HARD, 1.0)
        hard[failed] = score.hard_score(failed, -1e-12)
        assert hard[failed] <= score.FAILED_CEILING
        assert score.total(hard, 1 - 1e-12) < passing - 0.05


# worst corner

def test_worst_corner_whatever_the_order():
    table = every_corner(fs_hot={"pair_vsd_fs_v": 0.11}, sf_cold={"tail_vsd_az_v": 0.17},
                         ff_cold={"landing_max_pct": 0.295}, tt_hot={"landing_max_pct": 0.33},
                         ss_cold={"settle_us": 9.5}, ss_hot={"settle_us": 8.0},
                         fs_cold={"delay_signal_ns": 120.9}, sf_hot={"delay_signal_ns": 119.5})
    shuffle = random.Random(7)
    for _ in range(20):
        corners = CORNERS[:]
        shuffle.shuffle(corners)
        reordered = {corner: table[corner] for corner in reversed(corners)}
        assert score.worst("first_stage_headroom", reordered, corners) == ("fs_hot", pytest.approx(0.01))
        assert score.worst("trim_landing", reordered, corners) == ("tt_hot", pytest.approx(-0.03))
        assert score.worst("vbn_settle", reordered, corners) == ("ss_cold", pytest.approx(0.5))
        assert score.worst("delay_match", reordered, corners) == ("fs_cold/sf_hot", pytest.approx(0.11))
        assert score.hard_scores(reordered, corners) == score.hard_scores(table, CORNERS)


def test_failing_corner_found_in_any_position():
    for corner in CORNERS:
        table = every_corner(**{corner: {"delay_full_ns": 310.0}})
        assert score.worst("decision", table, CORNERS) == (corner, pytest.approx(-10.0))
        assert score.hard_scores(table, CORNERS)["decision"] < score.FAILED_CEILING


# missing or garbled results

@pytest.mark.parametrize("garbled", [None, math.nan, math.inf, "garbled", "0.2", True])
def test_garbled_figure_fails(garbled):
    for name in ("tail_vsd_az_v", "delay_signal_ns", "delay_full_ns", "sink_margin_v", "landing_max_pct",
                 "range_margin_words", "settle_us"):
        table = every_corner(ff_hot={name: garbled})
        hard = score.hard_scores(table, CORNERS)
        assert not score.passes(hard)
        assert min(hard.values()) == 0.0


def test_missing_figure_or_corner_fails():
    table = every_corner()
    del table["sf_hot"]["pair_vsd_fs_v"]
    assert score.hard_scores(table, CORNERS)["first_stage_headroom"] == 0.0
    table = every_corner()
    del table["ss_cold"]
    hard = score.hard_scores(table, CORNERS)
    assert all(value == 0.0 for value in hard.values())
    assert score.hard_scores({}, CORNERS) == dict.fromkeys(score.HARD, 0.0)


def test_missing_typical_figures_fail():
    hard = dict.fromkeys(score.HARD, 1.0)
    assert score.soft_score(None, 40) is None
    assert score.soft_score(250, math.nan) is None
    assert score.soft_score(-3, 40) is None
    failed_one = dict(hard, decision=score.FAILED_CEILING)
    assert score.total(hard, None) < score.total(failed_one, 0.99) < len(score.HARD)


def test_total_rejects_incomplete_hard_scores():
    with pytest.raises(ValueError):
        score.total({"decision": 1.0}, 0.5)
    with pytest.raises(ValueError):
        score.total(dict.fromkeys(score.HARD, math.nan), 0.5)
    with pytest.raises(ValueError):
        score.total(dict.fromkeys(score.HARD, 1.0), 1.0)


CLEAN_LOG = """Circuit: picramp search
tail_vsd_az_v = 0.226609
pair_vsd_fs_v = 0.407195
deck_done = 1
"""


def test_log_figures_read():
    assert results.figures(CLEAN_LOG, ("tail_vsd_az_v", "pair_vsd_fs_v")) == {
        "tail_vsd_az_v": 0.226609, "pair_vsd_fs_v": 0.407195}


@pytest.mark.parametrize("log", [
    "",
    CLEAN_LOG.replace("deck_done = 1\n", ""),
    CLEAN_LOG.replace("0.407195", "nan"),
    CLEAN_LOG.replace("0.407195", "0.40.7"),
    CLEAN_LOG.replace("pair_vsd_fs_v = 0.407195\n", ""),
    CLEAN_LOG + "pair_vsd_fs_v = 0.5\n",
    CLEAN_LOG + "Error: no such vector flip_full\n",
    CLEAN_LOG + "meas tran flip_full when v(comp) = half rise = 1 td = 5u failed!\n",
    CLEAN_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
])
def test_garbled_log_raises(log):
    with pytest.raises(SimulationFailure):
        results.figures(log, ("tail_vsd_az_v", "pair_vsd_fs_v"))


def test_corner_permutations_small():
    table = every_corner(ss_hot={"sink_margin_v": -0.01}, fs_cold={"sink_margin_v": -0.02})
    for corners in itertools.islice(itertools.permutations(CORNERS), 50):
        assert score.worst("ramp_headroom", table, list(corners)) == ("fs_cold", pytest.approx(-0.02))
