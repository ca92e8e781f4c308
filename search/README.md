# Sizing search

`make search` sizes the comparator (input pair and its device, mirror, tail units, second-stage device and its
Cload) and the ramp's unary sink (trim unit, cascode, and the fixed part) against seven hard
constraints at ten corners: tt, ff, ss, fs and sf, each at 1.62 V and -20 C and at 1.98 V and 85 C.
`SEARCH_JOBS` (at most 8, default 8) sets how many ngspice runs go at once, each on one thread, and
`SEARCH_BUDGET` (default 2000) caps the simulations. The trim unit is held at one device (unit_series 1), because a series string would add 127 devices a
stage to the ramp and the column's transients set CI's time. The seed is fixed. The search writes search/record.csv: the
hand design, the winner, and every candidate with its hard scores, the corner where each was worst, its typical
noise and power, and its score.

A simulation is one ngspice run of one deck at one corner. The decks are written into build/search/workerN
from the templates here, with the kit's combined library as signoff loads it, so nothing in spice/ is read. The
bias is a frozen copy of spice/picramp_bias.spice whose sink cascode copy follows the candidate's cascode.

| deck | corners | what it gives |
|---|---|---|
| corner.sp | ten | auto-zero, then the reset, 50 mV and full-scale crossings at 50 mV/us: tail Vsd at auto-zero, pair Vsd at the full-scale crossing, and the flip's delay after each crossing and its lead on a 2 mV overdrive |
| typical.sp | tt, 1.8 V, 27 C | noise at the crossing point referred to vpix with kT/C, as benches/noise.sp, and the supply current |
| sink.sp | ten, with mismatch | six samples, each its own bias and sink, with every unit's current and every off switch's leakage from two operating points |
| headroom.sp | ten | one sample without mismatch: start-up of bias and sink from a supply ramp with every unit on, then the sink's compliance |

The comparator and the sink share no node in any deck, so each half is sampled and refined on its own, and
every pairing is scored from the two halves' results. Both halves start from a Latin hypercube sample (24
comparators, 12 sinks), then each round perturbs the three best candidates of each half (the hand design counts as a
candidate here), with a step that shrinks by a quarter a round. The search stops two rounds after the first pairing that
holds every constraint, or when the budget is spent. The hand design never wins.

## Score

| constraint | held when | worst of |
|---|---|---|
| decision | the flip comes within 300 ns of each crossing and not before the 2 mV overdrive of the other sign | each corner |
| first-stage headroom | tail Vsd at auto-zero at least 0.15 V, pair Vsd at the full-scale crossing at least 0.1 V | each corner |
| delay match | the delay terms (delay at the 50 mV and full-scale crossings less that at the reset crossing, in percent of the conversion) spread over no more than 0.25% across all ten corners | all corners at once |
| ramp headroom | the sink's 1% compliance point lies below vtop - 0.6 V | each corner |
| trim landing | trimstep's landing error (target word and 16 words either side, threshold 998.5 counts, half-count capture) at most 0.30% | each corner |
| trim range | the landing word's three-sigma spread stays inside 0 to 127 at both MIM corners | each corner |
| vbn settling | the sink current at word 127 settles within 1% in 10 us after the end of the supply ramp, with the whole vbn load | each corner |

The delay match is a spread, not a bound on each term, because Cramp's ratio to Cin is set on the extracted
core and takes out whatever part of the delay terms is common to every corner. The attenuation row allows 0.30%
from end to end, and 0.05% of that is left for the coupling ratio's own change over corners. The landing is
judged at each corner's own MIM corner as the sign-off corners pair them (ss with high, ff with low, the others
nominal). The six simulated samples are topped up to the bench's 30 with samples whose units are drawn from the
simulated ones, with a fixed seed, since a unit's mismatch does not depend on its place in the row. The fixed
part is not a search variable: the score picks the finger count (w=1 l=4, as the vbn diode) that gives the widest
range margin over the ten corners, scaling the fixed part's simulated current by its finger count.

A held constraint scores 1, a failed one 0.45 exp(margin / scale), and a missing or garbled result 0. The soft
score is the mean of 1 / (1 + (x / ref)^2) for noise (240 uV) and power (45 uW), so it lies in (0, 1). The total
is the sum of the hard scores plus their product times the soft score: a candidate that passes everywhere scores
at least 7, and one that fails a constraint less than 6.9. A candidate without its typical figures loses a point.

## Last run

See the README's sizing section for the committed record's run and its winner.
