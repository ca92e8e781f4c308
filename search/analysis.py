"""Trim and compliance figures of a sink from the data its deck writes."""

import math

import numpy as np

from search.results import SimulationFailure

# Ramp capacitor (eight 24.85 um MIM units) and one column's load at nominal capacitance, from an AC
# run of the kit's cap_mim_m3_1; the MIM model has no temperature coefficient in ngspice.
RAMP_CAPACITANCE_F = 10.076e-12
# The kit's high and low MIM corners (hh, ll) against nominal, on the same AC run
CAP_HIGH = 1.1235
CAP_LOW = 0.8833
SLOPE_V_PER_S = 0.5 / 10e-6
WORDS = 128
SWING_V = 0.6
REFERENCE_DROP_V = 0.282
COMPLIANCE_DROP = 0.01


def read_table(path, columns):
    """wrdata file written with wr_singlescale and wr_vecnames: a header row, then rows of numbers."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailure(f"{path}: {error}") from None
    if len(header) != columns + 1 or data.shape[1] != columns + 1 or data.shape[0] < 1:
        raise SimulationFailure(f"{path} does not hold {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise SimulationFailure(f"{path} holds NaN or infinity")
    return data


def word_currents(sink, fixed, groups):
    """Sink current of every word and sample, from the fixed part's and each group's current."""
    table = np.repeat(fixed[:, None], WORDS, axis=1)
    for word in range(WORDS):
        for g in sink.groups_on(word):
            table[:, word] += groups[:, g]
    return table


def sar_word(currents, target):
    """MSB-down landing: a bit is kept while its word sinks no more than the target."""
    word = 0
    for bit in reversed(range(7)):
        if currents[word | 1 << bit] <= target:
            word |= 1 << bit
    return word


def landing(currents, target):
    """Landing word with the fraction of a step that the target leaves, extended past either end."""
    lsb = (currents[-1] - currents[0]) / (WORDS - 1)
    if target < currents[0]:
        return (target - currents[0]) / lsb
    word = sar_word(currents, target)
    if word == WORDS - 1:
        return word + (target - currents[-1]) / lsb
    step = currents[word + 1] - currents[word]
    fraction = (target - currents[word]) / step if step > 0 else 0.0
    return word + min(max(fraction, 0.0), 1.0)


def trim_figures(sink, fixed, groups):
    """Largest step in % of the word-64 current, and how far the landing's three-sigma spread stays inside
    the word range at the low and high capacitor corners."""
    if np.any(fixed <= 0) or np.any(groups <= 0):
        raise SimulationFailure("a sink group carries no current")
    table = word_currents(sink, fixed, groups)
    steps = 100 * np.diff(table, axis=1) / table[:, 64:65]
    # Fewer samples than a bench's 30 would hide the tail, so a step's mean plus three sigma counts too.
    step_max = max(float(steps.max()), float((steps.mean(axis=0) + 3 * steps.std(axis=0, ddof=1)).max()))
    target = RAMP_CAPACITANCE_F * SLOPE_V_PER_S
    low = np.array([landing(row, target * CAP_LOW) for row in table])
    high = np.array([landing(row, target * CAP_HIGH) for row in table])
    margin_low = low.mean() - 3 * low.std(ddof=1)
    margin_high = (WORDS - 1) - (high.mean() + 3 * high.std(ddof=1))
    typical = np.array([landing(row, target) for row in table])
    return {"trim_step_max_pct": step_max,
            "range_margin_words": float(min(margin_low, margin_high)),
            "landing_typical_word": float(typical.mean()),
            "landing_sigma_words": float(typical.std(ddof=1)),
            "lsb_pct": float((100 * groups[:, 0] / table[:, 64]).mean()),
            "sink_word64_na": float(1e9 * table[:, 64].mean())}


def compliance_level(levels, currents, reference_level, drop=COMPLIANCE_DROP):
    """Highest level below the reference at which the sink current is down by drop."""
    order = np.argsort(levels)[::-1]
    levels, currents = levels[order], currents[order]
    if not levels[-1] < reference_level < levels[0]:
        raise SimulationFailure("reference level lies outside the sweep")
    reference = float(np.interp(reference_level, levels[::-1], currents[::-1]))
    if reference <= 0:
        raise SimulationFailure("no sink current at the reference level")
    limit = (1 - drop) * reference
    for k in range(1, len(levels)):
        if levels[k] <= reference_level and currents[k] < limit:
            v0, v1, i0, i1 = levels[k - 1], levels[k], currents[k - 1], currents[k]
            return v0 + (i0 - limit) / (i0 - i1) * (v1 - v0) if i0 != i1 else v1
    raise SimulationFailure("the sink never leaves saturation in the sweep")


def headroom_figures(sweep, vtop):
    if not math.isfinite(vtop) or vtop <= 0:
        raise SimulationFailure(f"vtop {vtop} is not a level")
    knee = compliance_level(sweep[:, 1], sweep[:, 2], vtop - REFERENCE_DROP_V)
    return {"sink_margin_v": float(vtop - SWING_V - knee), "sink_knee_v": float(knee)}


def sink_figures(sink, reference_path, sweep_path, vtop, copies):
    groups = len(sink.groups)
    row = read_table(reference_path, copies * (groups + 1))[0, 1:]
    fixed = row[:copies]
    group_currents = row[copies:].reshape(copies, groups)
    figures = trim_figures(sink, fixed, group_currents)
    figures.update(headroom_figures(read_table(sweep_path, 2), vtop))
    return figures
