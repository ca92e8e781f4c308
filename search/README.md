# Sizing search

`make search` sizes the comparator (input pair, mirror, tail units, second-stage device and its Cload) and
the ramp sink (fixed-part unit, cascode, trim unit) against the hard constraints at ten corners: tt, ff, ss,
fs and sf, each at 1.62 V and -20 C and at 1.98 V and 85 C. `SEARCH_JOBS` (at most 8, default 8) sets how many
ngspice runs go at once, each on one thread, and `SEARCH_BUDGET` (default 2000) caps the simulations. The
seed is fixed. The search writes search/record.csv: the first cut, the winner, and every candidate with its
hard scores, the corner where each was worst, its typical noise and power, and its score.

A simulation is one ngspice run of one deck at one corner. The decks are written into build/search/workerN
from the templates here, with the kit's combined library as signoff loads it, so nothing in spice/ is read:

| deck | corners | what it gives |
|---|---|---|
| corner.sp | ten | auto-zero, then the reset and full-scale crossings at 50 mV/us, as benches/headroom.sp: tail Vsd at auto-zero, pair Vsd at the full-scale crossing, and the flip's delay after each crossing and its lead on a 2 mV overdrive |
| typical.sp | tt, 1.8 V, 27 C | noise at the crossing point referred to vpix with kT/C, as benches/noise.sp, and the supply current |
| sink.sp | ten, with mismatch | 16 samples of the sink at word 127 and the diode that copies its units, with a seed; each trim group's current at mid-swing; then one sample without mismatch swept for its compliance |

The comparator and the sink share no node in any deck, so each half is sampled and refined on its own, and
every pairing is scored from the two halves' results. Both halves start from a Latin hypercube sample and
then perturb their three best candidates with a shrinking step.

## Score

Five hard scores, each at its worst corner: correct decision (flip within 300 ns of each crossing and not
before the 2 mV overdrive of the other sign), first-stage headroom (tail at least 0.15 V, pair at least
0.1 V), ramp headroom (the sink's 1% compliance point below vtop - 0.6 V), the trim's largest step (at most
0.41% of the word-64 current) and its range margin (the landing word's three-sigma spread inside 0 to 127 at
the low and high MIM corners). A held constraint scores 1, a failed one 0.45 exp(margin / scale), and a
missing or garbled result 0. The soft score is the mean of 1 / (1 + (x / ref)^2) for noise (240 uV) and
power (45 uW), so it lies in (0, 1). The total is the sum of the hard scores plus their product times the
soft score: a candidate that passes everywhere scores at least 5, and one that fails a constraint less than
4.9. A candidate without its typical figures loses a point.

The sink's samples carry the kit's mismatch on its own devices only. The bias that feeds it is the first
cut's, frozen in templates/bias.spice, at each corner but without mismatch, so the bias's own spread still
has to fit in the range margin.

## Last run

The committed record comes from `make search SEARCH_JOBS=3 SEARCH_BUDGET=450`: 438 simulations in 61
minutes. No candidate held every constraint. The best pairing scores 4.276. Its comparator (comparator012:
pair 1.9/1.2 um per finger, mirror 4.23/2.81, six tail units, gain device L 2.4 at 1.04 times the mirror
copy, Cload 8.75 um a side) passes decision and first-stage headroom at every corner, with 213.5 uV and 40 uW
at typical. Its sink (sink020: trim unit 3.37/4.85, fixed unit 15.99/2.02, cascode 2.82/0.24) holds the
compliance and the range, and fails the largest step at sf, 1.62 V, -20 C by about 0.09% of the slope. The
first cut scores 3.186: its comparator passes everywhere, and its sub-binary trim fails the step by about
0.44% at fs, 1.62 V, -20 C and the range by about 9 words there. Six comparator candidates never flipped at
the full-scale crossing at a hot corner, and were scored as failed there.
