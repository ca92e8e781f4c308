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
# Each process corner's own MIM corner, as the sign-off corners pair them (ss with high, ff with low passives)
CAP_SCALE = {"tt": 1.0, "fs": 1.0, "sf": 1.0, "ss": CAP_HIGH, "ff": CAP_LOW}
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


UNITS = 127
FAST_LANDING = 1000 / 998 - 1
WINDOW_WORDS = 16
# The trimstep bench judges 30 samples, so the simulated samples are topped up with samples whose units are
# drawn from the simulated ones, with a fixed seed; a unit's mismatch does not depend on its place in the row.
BENCH_SAMPLES = 30
RESAMPLE_SEED = 5


def word_currents(fixed, units, leaks):
    """Sink current of every word and sample: word w turns on units 1 to w, and every off unit's switch leaks."""
    on = np.concatenate([np.zeros((units.shape[0], 1)), np.cumsum(units, axis=1)], axis=1)
    off = np.concatenate([np.cumsum(leaks[:, ::-1], axis=1)[:, ::-1], np.zeros((leaks.shape[0], 1))], axis=1)
    return fixed[:, None] + on + off


def target_word(currents, target):
    """The calibration's word for a target, as a fraction, extended by the mean unit past either end."""
    unit = (currents[-1] - currents[0]) / UNITS
    if target < currents[0]:
        return (target - currents[0]) / unit
    if target >= currents[-1]:
        return UNITS + (target - currents[-1]) / unit
    word = int(np.searchsorted(currents, target, side="right")) - 1
    return word + (target - currents[word]) / (currents[word + 1] - currents[word])


def slow_landing(currents, steps, first, last):
    """Largest slow landing over words first to last: word k kept while word k + 1 just misses 999 counts."""
    k = np.arange(first, last)
    return float(np.max(1 - currents[k] / (0.999 * (currents[k] + steps[k])))) if k.size else 0.0


def landing_error(currents, target):
    """trimstep's landing error at one target: the fast side is fixed at 1000/998, and the slow side is the worst
    over the target word and 16 words either side."""
    word = int(np.floor(target_word(currents, target)))
    first, last = max(word - WINDOW_WORDS, 0), min(word + WINDOW_WORDS + 1, UNITS)
    return max(FAST_LANDING, slow_landing(currents, np.diff(currents), first, last))


def topped_up(fixed, units, leaks, count=BENCH_SAMPLES, seed=RESAMPLE_SEED):
    """The simulated samples and enough drawn ones to make count."""
    rng = np.random.default_rng(seed)
    extra = max(count - units.shape[0], 0)
    rows = rng.integers(units.shape[0], size=extra)
    drawn = rng.integers(units.size, size=(extra, UNITS))
    return (np.concatenate([fixed, fixed[rows]]), np.concatenate([units, units.ravel()[drawn]]),
            np.concatenate([leaks, leaks.ravel()[drawn]]))


def scaled_fixed(fixed, fingers, simulated=72):
    """The fixed part's current at another finger count; its relative mismatch is kept at the simulated count's."""
    return fixed * fingers / simulated


def trim_figures(fixed, units, leaks, cap_scale=1.0):
    """Landing error at the corner's own MIM capacitance (cap_scale of nominal), as trimstep judges it, and the
    range margin at both MIM corners."""
    if np.any(fixed <= 0) or np.any(units <= 0):
        raise SimulationFailure("a sink branch carries no current")
    table = word_currents(fixed, units, leaks)
    target = RAMP_CAPACITANCE_F * SLOPE_V_PER_S
    landing = max(landing_error(row, target * cap_scale) for row in word_currents(*topped_up(fixed, units, leaks)))
    low = np.array([target_word(row, target * CAP_LOW) for row in table])
    high = np.array([target_word(row, target * CAP_HIGH) for row in table])
    typical = np.array([target_word(row, target) for row in table])
    return {"landing_max_pct": 100 * landing,
            "range_margin_words": float(min(low.mean() - 3 * low.std(ddof=1),
                                            UNITS - (high.mean() + 3 * high.std(ddof=1)))),
            "landing_typical_word": float(typical.mean()),
            "landing_sigma_words": float(typical.std(ddof=1)),
            "unit_sigma_pct": float(100 * (units.std(axis=1, ddof=1) / units.mean(axis=1)).mean()),
            "unit_na": float(1e9 * units.mean()),
            "leak_pa": float(1e12 * leaks.mean()),
            "sink_word64_na": float(1e9 * table[:, 64].mean())}


def choose_fixed(raw_by_corner, simulated=72):
    """Fixed fingers that give the widest range margin over every corner, from each corner's raw currents."""
    best = None
    for fingers in range(simulated // 2, 2 * simulated + 1):
        margins = []
        for raw in raw_by_corner.values():
            figures = trim_figures(scaled_fixed(raw["fixed"], fingers, simulated), raw["units"], raw["leaks"])
            margins.append(figures["range_margin_words"])
        worst = min(margins)
        if best is None or worst > best[0]:
            best = (worst, fingers)
    return best[1]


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


def sink_raw(on_path, off_path, sweep_path, vtop, settle_us, drift_pct, copies):
    """Currents of one corner's samples, with the switches on and off, and the nominal sample's compliance and
    start-up. Branch currents read negative into the sink's zero-volt sources are turned round here."""
    columns = copies * (UNITS + 1)
    on = read_table(on_path, columns)[0, 1:].reshape(copies, UNITS + 1)
    off = read_table(off_path, columns)[0, 1:].reshape(copies, UNITS + 1)
    raw = {"fixed": np.abs(on[:, 0]), "units": np.abs(on[:, 1:]), "leaks": np.abs(off[:, 1:])}
    if drift_pct >= 0.1:
        raise SimulationFailure(f"the sink still moves by {drift_pct:.3f}% at the end of the start-up run")
    raw.update(headroom_figures(read_table(sweep_path, 2), vtop))
    raw["settle_us"] = float(settle_us)
    return raw
