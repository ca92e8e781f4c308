Corners, mismatch and crossings
===============================

The figures here come from `signoff sim signoff/picramp.toml BENCH --corner C` runs, with the comparator core
extracted from its drawing and the bias and ramp on their schematics. The crossing tables were run on the design
that CI now runs (README). The mismatch and tracking tables were run on the circuits of commit 93765f6,
with the earlier sub-binary trim and the hand-sized comparator, and the section on the conversion ratio against
the swing comes from the model bench on the circuits of commit 50bd61c. Those were not run again on the unary
trim or the searched comparator. CI runs the three corners, the 30 samples of residual_offset at tt and those of
trim_landing and trim_word_range at every corner.

Mismatch at every corner
------------------------

The specification's mismatch rows run at tt in CI. We ran the same 30 samples (`--samples 30`) at the other two
corners.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - residual_offset, mean less and plus 3 sigma (mV)
     - within 4
     - -1.16 to +0.06
     - -1.27 to -0.09
     - -1.15 to +0.27
   * - trim_landing, largest over the samples (%)
     - at most 0.35
     - 0.372
     - 0.364
     - 0.373
   * - trim_word_range, mean less and plus 3 sigma (word)
     - 0 to 127
     - 47.8 to 66.6
     - 93.7 to 114.2
     - 9.1 to 24.0
   * - sink at word 64, least to greatest (nA)
     -
     - 500 to 520
     - 496 to 518
     - 503 to 519

The trim landing and trim_word_range rows come from the trimstep bench with `--samples 30` at each corner, and
the residual offset's at ss_cold and ff_hot from the offset bench, on the circuits of commit 93765f6. The trim
landing misses at every corner, because the sub-binary trim's steps are 0.35 to 0.37% of the slope (pending rows
trim_landing and trim_steps). The sink's spread, about 0.8 to 0.9% at one sigma, comes from the mirror chain
between the iref pin and vbn and from the fixed part. With the chain at 0.5 uA it was 1.3 to 1.8%, and three
sigma of the calibrated word reached past word 127 at ss_cold; the chain at four times the sink's current and a
fixed part that centres the words closed it (doc/design_failures.rst, "Trim range at ss_cold closed").

Mirror tracking
---------------

Every mirror in the bias is built from whole single-finger units of one size (4/16 NMOS units from the iref pin,
4/1 PMOS vbp units), and the drawn comparator copies vbp with the same 4/1 single-finger unit and its mirror and
gain device with equal fingers. The start-up bench reads the settled currents after a supply ramp:

.. list-table::
   :header-rows: 1

   * - current
     - nominal
     - tt
     - ss_cold
     - ff_hot
   * - comparator supply, six tail units with the second stage off (uA)
     - 6
     - 6.159
     - 6.096
     - 6.196
   * - ramp sink at word 64 (uA)
     - 0.51
     - 0.5091
     - 0.5059
     - 0.5103
   * - bias supply (uA)
     -
     - 11.47
     - 11.41
     - 11.51

Over the corners the tail moves by 1.6% and the sink by 0.9%. The fixed part of 33 units and a finger puts
word 64 at about 0.51 uA (509 nA at tt in the trimstep bench, on the same reference fixture). The bias supply grew by 3 uA, the two 2 uA branches of the sink's chain in place
of 0.5 uA ones. These figures come from the start-up bench at the three corners on the working tree of the same
commit.

Crossings
---------

`make crossings` runs each block's shorter benches at six more corners of signoff/picramp_crossings.toml:
ss at 1.62 V and -20 C with typical resistors and capacitors, ff at 1.62 V and 85 C, ss at 1.62 V and -20 C with
low resistors and capacitors, ff at 1.98 V and 85 C with high ones, and fs at 1.62 V and 85 C with high and with
low ones. At the two fs crossings it also runs the column, ramp and model benches, since the slow PMOS hot at low
supply is where the first stage's pair has the least room at the full-scale crossing. This table comes from one
`make crossings` run (40 minutes) on the extracted core with the level shift, commit ec4191c. Every row that the
crossings' configuration judges was met.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss, typical RC
     - ff, 1.62 V
     - ss, low RC
     - ff, high RC
     - fs, 1.62 V, high RC
     - fs, 1.62 V, low RC
   * - start-up settle (us)
     - at most 10
     - 4.19
     - 3.15
     - 4.17
     - 4.20
     - 3.36
     - 3.32
   * - az loop phase margin (deg)
     - at least 55
     - 88.0
     - 94.2
     - 87.0
     - 104.9
     - 95.6
     - 90.7
   * - tail Vsd at auto-zero (V)
     - at least 0.15
     - 0.247
     - 0.600
     - 0.247
     - 0.906
     - 0.603
     - 0.603
   * - pair Vsd at the full-scale crossing (V)
     - at least 0.1
     - 0.654
     - 0.397
     - 0.629
     - 0.502
     - 0.389
     - 0.337
   * - comparator delay, reset and full-scale crossings (ns)
     - at most 300
     - 151, 145
     - 143, 135
     - 149, 143
     - 136, 132
     - 149, 141
     - 152, 135
   * - noise, total at 50 mV (uV rms)
     - at most 350
     - 224
     - 285
     - 238
     - 257
     - 256
     - 285
   * - noise, total at full scale (uV rms)
     - at most 350
     - 273
     - 328
     - 289
     - 298
     - 297
     - 328
   * - calibrated word (trimstep, nominal)
     - 0 to 127
     - 58.8
     - 13.7
     - 15.2
     - 118.1
     - 123.8
     - 15.8
   * - residual offset, nominal (mV)
     - within 4
     - -0.57
     - -0.27
     - -0.55
     - +0.02
     - -0.28
     - -0.30
   * - trim landing, nominal (%)
     - at most 0.30
     - 0.200
     - 0.200
     - 0.214
     - 0.200
     - 0.200
     - 0.200
   * - analog power (uW)
     - at most 100
     - 47.6
     - 48.7
     - 47.7
     - 60.0
     - 48.4
     - 48.5

At the two fs crossings the column, ramp and model benches read:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - fs, 1.62 V, 85 C, high RC
     - fs, 1.62 V, 85 C, low RC
   * - trim word from the model's calibration
     - 0 to 127
     - 125
     - 16
   * - ramp slope error at that word (%)
     - within 0.5
     - +0.201
     - -0.048
   * - codes for 50, 250 and 500 mV
     - 98 to 102, 498 to 502, 998 to 1002
     - 100, 500, 1000
     - 100, 501, 1002
   * - attenuation ratio error, worse of 50 mV and full scale (%)
     - within 0.15
     - +0.045
     - +0.029
   * - model code minus transistor code at 50 mV (LSB)
     - within 2
     - 0
     - 0
   * - INL, endpoint line, and against the ideal 0.5 mV per LSB (LSB)
     - at most 1.5
     - 0.34, 0.93
     - 0.35, 1.11
   * - DNL (LSB)
     - at most 0.5
     - 0.22
     - 0.21

The calibrated word moves to 15 to 16 with low passives and to 118 to 125 with high ones. The trimstep bench
gives a three-sigma spread of 9 to 12 words at the three corners, so at ff, 1.98 V, 85 C and at fs, 1.62 V, 85 C
with high RC three sigma of the word reaches past 127, and at ss and fs with low RC it comes within about 5 words
of 0. The narrower span of the searched unit (32% of the slope, signoff/pending trim_span) is the cause. The
selfcal bench was not run at the crossings, the column, ramp and model benches only at the fs ones, and the
crossings ran without mismatch samples.

Conversion ratio against the swing
----------------------------------

The column bench takes the attenuation ratio from the flip times and one average slope of the ramp, and at
ff_hot that figure is 0.28% higher at full scale than at 50 mV. We applied both measures to the same
conversions, the model bench's comparator run at each corner (`make model-cases`, file model_comparator.dat of
each corner): the column bench's measure on the flip times, and the ramp's level where the two gates cross,
which the model's parameters use.

.. list-table::
   :header-rows: 1

   * - ratio error (%)
     - tt
     - ss_cold
     - ff_hot
   * - flip times and slope, 50 mV and full scale
     - -0.124, -0.108
     - -0.138, -0.131
     - -0.147, +0.136
   * - gates' crossing, 50 mV and full scale
     - -0.055, -0.026
     - -0.057, -0.047
     - -0.048, -0.043

The coupling ratio itself is flat over the swing. What moves at ff_hot is the comparator's delay, 124 ns at
50 mV and 143 ns at full scale (model parameters delay1_s and delay2_s). The full-scale crossing at ff_hot is also
where the first stage's pair has the least Vsd, 0.194 V (headroom bench). At 50 mV/us the extra 19 ns is 0.19% of a 500 mV swing. The sink's current, which
falls by about 0.08% over the same swing (model parameters sink_scale0 to sink_scale4), adds most of the rest. The model carries both, in its delay and sink tables, so its codes follow the
transistors' (model_agreement), and the bow shows in its INL of 0.52 LSB at ff_hot.
