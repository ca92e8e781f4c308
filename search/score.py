"""Score of a sized candidate: hard constraints at their worst corner, soft figures at typical."""

import math

HARD = ("decision", "first_stage_headroom", "delay_match", "ramp_headroom", "trim_landing", "trim_range",
        "vbn_settle")
FAILED_CEILING = 0.45

DELAY_LIMIT_NS = 300.0
TAIL_LIMIT_V = 0.15
PAIR_LIMIT_V = 0.1
SINK_LIMIT_V = 0.0
# The attenuation row allows 0.30% from end to end. Cramp's ratio to Cin, set on the extracted core, takes out
# the common part of the delay terms, and 0.05% is left for the coupling ratio's own spread over corners.
DELAY_SPREAD_LIMIT_PCT = 0.25
SIGNAL_SWING_NS = 1000.0
FULL_SWING_NS = 10000.0
LANDING_LIMIT_PCT = 0.30
RANGE_LIMIT_WORDS = 0.0
SETTLE_LIMIT_US = 10.0

# Margin at which a failing score falls to 1/e of the ceiling, in each constraint's own unit
SCALES = {"decision": 100.0, "first_stage_headroom": 0.05, "delay_match": 0.05, "ramp_headroom": 0.05,
          "trim_landing": 0.1, "trim_range": 10.0, "vbn_settle": 2.0}

NOISE_REFERENCE_UV = 240.0
POWER_REFERENCE_UW = 45.0
SOFT_SLOPE = 2.0


def number(value):
    """A finite float, or None for anything a simulation should not have produced."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    value = float(value)
    return value if math.isfinite(value) else None


def _figures(figures, names):
    values = [number(figures.get(name)) if isinstance(figures, dict) else None for name in names]
    return None if None in values else values


def decision_margin(figures):
    """ns to spare: the flip lands within the delay limit after the crossing, and not before the input
    has crossed the overdrive of the other sign."""
    values = _figures(figures, ("delay_reset_ns", "lead_reset_ns", "delay_signal_ns", "lead_signal_ns",
                                "delay_full_ns", "lead_full_ns"))
    if values is None:
        return None
    delays, leads = values[0::2], values[1::2]
    if any(lead <= 0 for lead in leads):
        return None
    return min([DELAY_LIMIT_NS - delay for delay in delays] + [delay + lead for delay, lead in zip(delays, leads)])


def delay_terms(figures):
    """The flip's delay at the 50 mV and full-scale signal crossings less its delay at the reset crossing, each
    in percent of its conversion (1 ns at 50 mV is 0.1%), or None."""
    values = _figures(figures, ("delay_reset_ns", "delay_signal_ns", "delay_full_ns"))
    if values is None:
        return None
    reset, signal, full = values
    return 100 * (signal - reset) / SIGNAL_SWING_NS, 100 * (full - reset) / FULL_SWING_NS


def delay_spread(by_corner, corners):
    """(spread, highest corner, lowest corner) of every corner's delay terms, or None if a corner is missing or
    garbled. A common part moves the attenuation ratio at every corner alike, so only the spread counts."""
    terms = []
    for corner in corners:
        found = delay_terms(by_corner.get(corner)) if isinstance(by_corner, dict) else None
        if found is None:
            return None
        terms += [(term, corner) for term in found]
    if not terms:
        return None
    (low, low_corner), (high, high_corner) = min(terms), max(terms)
    return high - low, high_corner, low_corner


def first_stage_margin(figures):
    values = _figures(figures, ("tail_vsd_az_v", "pair_vsd_fs_v"))
    if values is None:
        return None
    tail, pair = values
    return min(tail - TAIL_LIMIT_V, pair - PAIR_LIMIT_V)


def ramp_headroom_margin(figures):
    values = _figures(figures, ("sink_margin_v",))
    return None if values is None else values[0] - SINK_LIMIT_V


def trim_landing_margin(figures):
    values = _figures(figures, ("landing_max_pct",))
    return None if values is None else LANDING_LIMIT_PCT - values[0]


def trim_range_margin(figures):
    values = _figures(figures, ("range_margin_words",))
    return None if values is None else values[0] - RANGE_LIMIT_WORDS


def vbn_settle_margin(figures):
    values = _figures(figures, ("settle_us",))
    return None if values is None else SETTLE_LIMIT_US - values[0]


MARGINS = {"decision": decision_margin, "first_stage_headroom": first_stage_margin,
           "ramp_headroom": ramp_headroom_margin,
           "trim_landing": trim_landing_margin, "trim_range": trim_range_margin, "vbn_settle": vbn_settle_margin}


def worst(constraint, by_corner, corners):
    """(corner, margin) of the worst corner. Margin None where a corner is missing or its figures are not
    numbers, which the score takes as a failure. The delay match is judged across corners, so its corner names
    the corners of its highest and lowest terms."""
    if constraint == "delay_match":
        spread = delay_spread(by_corner, corners)
        if spread is None:
            return None, None
        return f"{spread[1]}/{spread[2]}", DELAY_SPREAD_LIMIT_PCT - spread[0]
    found = []
    for corner in corners:
        margin = MARGINS[constraint](by_corner.get(corner)) if isinstance(by_corner, dict) else None
        if margin is None:
            return corner, None
        found.append((margin, corner))
    if not found:
        return None, None
    margin, corner = min(found)
    return corner, margin


def hard_score(constraint, margin):
    """1 when the margin holds; below FAILED_CEILING, falling with the shortfall, when it does not."""
    margin = number(margin)
    if margin is None:
        return 0.0
    if margin >= 0:
        return 1.0
    return FAILED_CEILING * math.exp(margin / SCALES[constraint])


def hard_scores(by_corner, corners, constraints=HARD):
    return {name: hard_score(name, worst(name, by_corner, corners)[1]) for name in constraints}


def _squash(value, reference):
    return 1.0 / (1.0 + (value / reference) ** SOFT_SLOPE)


def soft_score(noise_uv, power_uw):
    """Mean of two logistic scores on the log of noise and power, each 1/2 at its reference; in (0, 1)."""
    noise, power = number(noise_uv), number(power_uw)
    if noise is None or power is None or noise <= 0 or power <= 0:
        return None
    return 0.5 * (_squash(noise, NOISE_REFERENCE_UV) + _squash(power, POWER_REFERENCE_UW))


def total(hard, soft):
    """Sum of the hard scores plus their product times the soft score.

    A candidate without its typical figures (soft None) loses a whole point, as if it failed one more
    constraint at zero."""
    missing = [name for name in HARD if number(hard.get(name)) is None]
    if missing:
        raise ValueError(f"hard scores missing: {', '.join(missing)}")
    values = [float(hard[name]) for name in HARD]
    if any(not 0.0 <= value <= 1.0 for value in values):
        raise ValueError("a hard score lies outside 0 to 1")
    if soft is None:
        return sum(values) - 1.0
    if not 0.0 <= soft < 1.0:
        raise ValueError(f"soft score {soft} lies outside [0, 1)")
    return sum(values) + math.prod(values) * soft


def passes(hard):
    return all(number(hard.get(name)) == 1.0 for name in HARD)


def best(candidates):
    """Name of the highest total among (name, total) pairs; the first listed wins a tie."""
    ranked = [(number(value), -k, name) for k, (name, value) in enumerate(candidates) if number(value) is not None]
    if not ranked:
        raise ValueError("no candidate has a score")
    return max(ranked)[2]
