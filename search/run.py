"""Corner-aware sizing search of the comparator and the ramp sink."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from search import analysis, decks, score, sizing
from search.results import SimulationFailure
from search.runner import Runner

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR_HARD = ("decision", "first_stage_headroom", "delay_match")
SINK_HARD = ("ramp_headroom", "trim_landing", "trim_range", "vbn_settle")
CORNERS = [corner.name for corner in decks.EXTREMES]
COMPARATOR_COST = len(decks.EXTREMES) + 1
SINK_COST = 2 * len(decks.EXTREMES)
SAMPLED = {"comparator": 24, "sink": 12}
ROUND_SIZE = {"comparator": 6, "sink": 4}
# Rounds run on after the first pairing that holds every constraint, to raise its soft score
ROUNDS_AFTER_PASS = 2
PARENTS = 3
FIRST_STEP = 0.12
STEP_SHRINK = 0.75


def normalised_worst(candidate):
    margins = [candidate["margins"][name] for name in candidate["hard"]]
    if any(margin is None for margin in margins):
        return -math.inf
    return min(margin / score.SCALES[name] for name, margin in zip(candidate["hard"], margins))


class Half:
    """Candidates of one half of the design; the two halves share no node in any deck."""

    def __init__(self, part, variables, constraints, cost):
        self.part, self.variables, self.constraints, self.cost = part, variables, constraints, cost
        self.candidates = []

    def new(self, point, round_index, sizes=None, build=None):
        sizes = sizes or sizing.decode(self.variables, point)
        name = f"{self.part}{len(self.candidates):03d}"
        if self.part == "comparator":
            payload = sizes
        else:
            payload = build() if build else sizing.unit_sink(sizes)
        candidate = {"id": name, "round": round_index, "point": np.clip(point, 0, 1), "sizes": sizes,
                     "payload": payload}
        self.candidates.append(candidate)
        return candidate

    def tasks(self, candidate):
        tasks = [("corner" if self.part == "comparator" else "sink", f"{candidate['id']}_{corner.name}",
                  candidate["payload"], corner) for corner in decks.EXTREMES]
        if self.part == "comparator":
            tasks.append(("typical", f"{candidate['id']}_typical", candidate["payload"], decks.TYPICAL))
        return tasks

    def take(self, candidate, found):
        by_corner = {corner: figures for corner, figures in zip(CORNERS, found) if figures is not None}
        if self.part == "sink":
            by_corner = sink_figures(candidate, by_corner)

        candidate["figures"] = by_corner
        candidate["worst"], candidate["margins"], candidate["hard"] = {}, {}, {}
        for name in self.constraints:
            corner, margin = score.worst(name, by_corner, CORNERS)
            candidate["worst"][name], candidate["margins"][name] = corner, margin
            candidate["hard"][name] = score.hard_score(name, margin)
        candidate["typical"] = found[len(CORNERS)] if self.part == "comparator" else None
        typical = candidate["typical"] or {}
        candidate["soft"] = score.soft_score(typical.get("noise_uv"), typical.get("power_uw"))
        hard = list(candidate["hard"].values())
        if self.part == "comparator":
            candidate["value"] = sum(hard) + (math.prod(hard) * candidate["soft"] if candidate["soft"] is not None
                                              else -1.0)
        else:
            candidate["value"] = sum(hard)

    def ranked(self):
        return sorted((c for c in self.candidates if "value" in c),
                      key=lambda c: (c["value"], normalised_worst(c)), reverse=True)


def sink_figures(candidate, raw_by_corner):
    """Each corner's trim, headroom and start-up figures. A sink without a fixed part gets the one that centres
    its range over every corner, chosen only when every corner ran."""
    sink = candidate["payload"]
    fingers = sink.fixed_fingers
    if fingers is None:
        if len(raw_by_corner) < len(CORNERS):
            return {}
        fingers = analysis.choose_fixed(raw_by_corner, decks.FIXED_SIMULATED)
        candidate["sizes"] = dict(candidate["sizes"], fixed_fingers=fingers)
    figures = {}
    for corner, raw in raw_by_corner.items():
        try:
            fixed = analysis.scaled_fixed(raw["fixed"], fingers, sink.fixed_fingers or decks.FIXED_SIMULATED)
            scale = analysis.CAP_SCALE[corner.split("_")[0]]
            figures[corner] = analysis.trim_figures(fixed, raw["units"], raw["leaks"], scale)
        except SimulationFailure:
            continue
        figures[corner].update(sink_margin_v=raw["sink_margin_v"], settle_us=raw["settle_us"])
    return figures


def evaluate(runner, batch):
    tasks, spans = [], []
    for half, candidate in batch:
        start = len(tasks)
        tasks += half.tasks(candidate)
        spans.append((half, candidate, start, len(tasks)))
    found = runner.run(tasks)
    for half, candidate, start, end in spans:
        half.take(candidate, found[start:end])


def joint(comparator, sink):
    hard = {**comparator["hard"], **sink["hard"]}
    return score.total(hard, comparator["soft"])


def refine(half, rng, round_index, count):
    parents = half.ranked()[:PARENTS]
    step = FIRST_STEP * STEP_SHRINK ** (round_index - 1)
    return [half.new(parents[k % len(parents)]["point"] + rng.normal(0, step, len(half.variables)), round_index)
            for k in range(count)]


def search(jobs, budget, seed, folder):
    runner = Runner(folder, jobs)
    rng = np.random.default_rng(seed)
    comparators = Half("comparator", sizing.COMPARATOR, COMPARATOR_HARD, COMPARATOR_COST)
    sinks = Half("sink", sizing.SINK, SINK_HARD, SINK_COST)

    # Hand design
    hand_comparator = comparators.new(np.array(sizing.encode(sizing.COMPARATOR, sizing.HAND_COMPARATOR)), 0,
                                       sizes=dict(sizing.HAND_COMPARATOR))
    hand_sink = sinks.new(np.array(sizing.encode(sizing.SINK, sizing.HAND_SINK_SIZES)), 0,
                           sizes=dict(sizing.HAND_SINK_SIZES), build=lambda: sizing.HAND_SINK)
    evaluate(runner, [(comparators, hand_comparator), (sinks, hand_sink)])
    print(f"hand design: {joint(hand_comparator, hand_sink):.4f} after {runner.count} simulations", flush=True)
    for candidate in (hand_comparator, hand_sink):
        for name in candidate["hard"]:
            print(f"  {name}: margin {candidate['margins'][name]} at {candidate['worst'][name]}, "
                  f"score {candidate['hard'][name]:.4f}", flush=True)

    # Sampled start
    batch = []
    for half in (comparators, sinks):
        sampler = qmc.LatinHypercube(d=len(half.variables), seed=rng.integers(2 ** 31))
        batch += [(half, half.new(point, 0)) for point in sampler.random(SAMPLED[half.part])]
    if runner.count + sum(half.cost for half, _ in batch) > budget:
        raise SystemExit(f"a budget of {budget} simulations does not cover the sampled start")
    evaluate(runner, batch)
    passed = report(runner, comparators, sinks, 0)

    # Local refinement, until the budget or a few rounds after the first pass
    round_index = 1
    rounds_left = ROUNDS_AFTER_PASS if passed else None
    while rounds_left is None or rounds_left > 0:
        batch = []
        left = budget - runner.count
        for half in (comparators, sinks):
            count = min(ROUND_SIZE[half.part], int(left // half.cost))
            batch += [(half, candidate) for candidate in refine(half, rng, round_index, count)]
            left -= count * half.cost
        if not batch:
            break
        evaluate(runner, batch)
        passed = report(runner, comparators, sinks, round_index)
        if rounds_left is not None:
            rounds_left -= 1
        elif passed:
            rounds_left = ROUNDS_AFTER_PASS
        round_index += 1
    return runner, comparators, sinks, (hand_comparator, hand_sink)


HAND_IDS = ("comparator000", "sink000")


def best_pair(comparators, sinks):
    """Best pairing of searched candidates; the hand design is a parent of the refinement but never wins."""
    pairs = [(c, s) for c in comparators.ranked() for s in sinks.ranked()
             if c["id"] not in HAND_IDS and s["id"] not in HAND_IDS]
    totals = [(f"{c['id']}+{s['id']}", joint(c, s)) for c, s in pairs]
    winner = score.best(totals)
    return next((c, s, value) for (c, s), (name, value) in zip(pairs, totals) if name == winner)


def report(runner, comparators, sinks, round_index):
    comparator, sink, value = best_pair(comparators, sinks)
    passed = score.passes({**comparator["hard"], **sink["hard"]})
    print(f"round {round_index}: {runner.count} simulations, best {comparator['id']} + {sink['id']} "
          f"scores {value:.4f} (pass: {passed})", flush=True)
    return passed


def sizes_text(sizes):
    return " ".join(f"{name}={value}" for name, value in sizes.items())


def write_record(path, runner, comparators, sinks, first, winner, seconds, seed):
    columns = ["part", "id", "round", "sizes", *score.HARD, "worst_corners", "noise_uv", "power_uw", "soft",
               "score"]

    def row(part, name, round_index, sizes, hard, worst, typical, soft, value):
        typical = typical or {}
        return [part, name, round_index, sizes, *[f"{hard[h]:.4f}" if h in hard else "" for h in score.HARD],
                " ".join(f"{k}:{v}" for k, v in worst.items()),
                f"{typical['noise_uv']:.1f}" if "noise_uv" in typical else "",
                f"{typical['power_uw']:.2f}" if "power_uw" in typical else "",
                f"{soft:.4f}" if soft is not None else "", f"{value:.4f}"]

    def joined(label, comparator, sink):
        return row(label, f"{comparator['id']}+{sink['id']}", "",
                   f"{sizes_text(comparator['sizes'])} {sizes_text(sink['sizes'])}",
                   {**comparator["hard"], **sink["hard"]}, {**comparator["worst"], **sink["worst"]},
                   comparator["typical"], comparator["soft"], joint(comparator, sink))

    with open(path, "w", newline="") as handle:
        handle.write(f"# written by search/run.py: seed {seed}, {runner.count} simulations, "
                     f"{seconds / 60:.1f} minutes on {runner.jobs} workers\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerow(joined("hand", *first))
        writer.writerow(joined("winner", *winner[:2]))
        for half in (comparators, sinks):
            for c in half.candidates:
                writer.writerow(row(half.part, c["id"], c["round"], sizes_text(c["sizes"]), c["hard"], c["worst"],
                                    c["typical"], c["soft"], c["value"]))
        writer.writerow(["simulations", runner.count] + [""] * (len(columns) - 2))


SEED = 20240611


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=8, help="ngspice runs at once, one thread each")
    parser.add_argument("--budget", type=int, default=2000, help="simulations in all, the hand design's included")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--record", default=str(ROOT / "search/record.csv"))
    parser.add_argument("--folder", default=str(ROOT / "build/search"))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        parser.error("use 1 to 8 workers")

    start = time.time()
    runner, comparators, sinks, first = search(args.jobs, args.budget, args.seed, args.folder)
    winner = best_pair(comparators, sinks)
    seconds = time.time() - start
    write_record(args.record, runner, comparators, sinks, first, winner, seconds, args.seed)

    comparator, sink, value = winner
    print(f"hand design scores {joint(*first):.4f}")
    print(f"winner {comparator['id']} + {sink['id']} scores {value:.4f}, "
          f"passes every corner: {score.passes({**comparator['hard'], **sink['hard']})}")
    print(f"  comparator: {sizes_text(comparator['sizes'])}")
    print(f"  sink: {sizes_text(sink['sizes'])}")
    print(f"{runner.count} simulations in {seconds / 60:.1f} minutes; {len(runner.failures)} failed")
    for failure in runner.failures[:20]:
        print(f"  {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
