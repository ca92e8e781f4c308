"""Corner-aware sizing search of the comparator and the ramp sink."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from search import decks, score, sizing
from search.runner import Runner

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR_HARD = ("decision", "first_stage_headroom")
SINK_HARD = ("ramp_headroom", "trim_step", "trim_range")
CORNERS = [corner.name for corner in decks.EXTREMES]
COMPARATOR_COST = len(decks.EXTREMES) + 1
SINK_COST = len(decks.EXTREMES)
COMPARATOR_SHARE = 0.45
SAMPLED_SHARE = 0.5
ROUND_SIZE = 6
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
        if self.part == "sink" and build is None:
            sizes = dict(sizes, fixed_w=sizing.fixed_width(sizes))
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

    # First cut
    first_comparator = comparators.new(np.array(sizing.encode(sizing.COMPARATOR, sizing.FIRST_CUT_COMPARATOR)), 0,
                                       sizes=dict(sizing.FIRST_CUT_COMPARATOR))
    first_sink = sinks.new(np.full(len(sizing.SINK), np.nan), 0, sizes={"first_cut": "sub-binary bits"},
                           build=sizing.first_cut_sink)
    evaluate(runner, [(comparators, first_comparator), (sinks, first_sink)])
    print(f"first cut: {joint(first_comparator, first_sink):.4f} after {runner.count} simulations", flush=True)
    sinks.candidates.remove(first_sink)

    # Sampled start
    left = budget - runner.count
    shares = {comparators: COMPARATOR_SHARE * left, sinks: (1 - COMPARATOR_SHARE) * left}
    batch = []
    for half in (comparators, sinks):
        count = int(SAMPLED_SHARE * shares[half] // half.cost)
        sampler = qmc.LatinHypercube(d=len(half.variables), seed=rng.integers(2 ** 31))
        batch += [(half, half.new(point, 0)) for point in sampler.random(count)]
        shares[half] -= count * half.cost
    evaluate(runner, batch)
    report(runner, comparators, sinks, 0)

    # Local refinement
    round_index = 1
    while True:
        batch = []
        for half in (comparators, sinks):
            count = min(ROUND_SIZE, int(shares[half] // half.cost))
            batch += [(half, candidate) for candidate in refine(half, rng, round_index, count)]
            shares[half] -= count * half.cost
        if not batch:
            break
        evaluate(runner, batch)
        report(runner, comparators, sinks, round_index)
        round_index += 1
    return runner, comparators, sinks, (first_comparator, first_sink)


def best_pair(comparators, sinks):
    pairs = [(c, s) for c in comparators.ranked() for s in sinks.ranked()]
    totals = [(f"{c['id']}+{s['id']}", joint(c, s)) for c, s in pairs]
    winner = score.best(totals)
    return next((c, s, value) for (c, s), (name, value) in zip(pairs, totals) if name == winner)


def report(runner, comparators, sinks, round_index):
    comparator, sink, value = best_pair(comparators, sinks)
    print(f"round {round_index}: {runner.count} simulations, best {comparator['id']} + {sink['id']} "
          f"scores {value:.4f} (pass: {score.passes({**comparator['hard'], **sink['hard']})})", flush=True)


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
        writer.writerow(joined("first_cut", *first))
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
    parser.add_argument("--budget", type=int, default=2000, help="simulations in all, the first cut's included")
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
    print(f"first cut scores {joint(*first):.4f}")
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
