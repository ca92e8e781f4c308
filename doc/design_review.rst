Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the specification
and the locked limits. A second reading of the plan added four cases. Each finding below has a fix in the plan or
the design, and no limit was eased. Where part of a fix is still open, its row says so and the pending list
holds it. The last column names the bench or test whose figure shows the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Second calibration step at tt starts its drop from wherever the first step left the ramp, so the reset
       conversion never flips, every later trim bit is kept and the selfcal code reads about 83.
     - high
     - Every conversion opens with precharge 0, pre is held during reset, calibration waits 10 us after reset is
       released, and a calibration step whose reset conversion did not flip is repeated.
     - selfcal bench at tt (selfcal_code_50mv), control test cases for back-to-back conversions, start held high,
       start during calibration and a reset conversion that never flips.
   * - With vtop driven by about 2 uA, precharge 1 (50 counts from 32 mV below) and precharge 2 (100 counts from
       64 mV below) leave different residuals, and every code reads 3 LSB high.
     - high
     - A lead-in phase brings the ramp 64 mV below vtop before precharge 1, both precharges last 100 counts, and
       vtop comes from a generator fed by the reference with a time constant of at most 150 ns.
     - column bench, start_difference_uv (at most 50 uV).
   * - At ss_cold the pair's gates sit at the mirror diode's Vgs and a long pfet_01v8 leaves the tail no headroom.
       At the ff_hot full-scale crossing a low-Vt pair puts side A in triode.
     - high
     - The pair's flavour and length are chosen on an operating-point run that prints both margins (tail Vsd at
       auto-zero at least 0.15 V, pair Vsd at the full-scale crossing at least 0.1 V).
     - azloop bench (tail_vsd_az_v) and headroom bench (pair_vsd_fs_v) at every corner.
   * - At ff_hot one trim step is 0.36%, so a threshold of 999 plus the 0.3% attenuation allowance gives up to
       0.66% slope error against 0.5%.
     - medium
     - The SAR clears a bit below code 998, the attenuation ratio of Cin and Cramp is held within 0.15%, and the
       budget is 0.26 + 0.15 + 0.05 = 0.46%.
     - ramp bench (ramp_slope), column bench (attenuation_ratio_error_pct), control test of the SAR landing. The
       ratio still misses at ss_cold (0.195%) and is pending.
   * - A second stage limited near 300 kHz puts the reset flip at 144 counts, past the 128-count window, so every
       conversion reads 1023.
     - medium
     - The comparator delay is held under 300 ns at every corner, which leaves 106 of the 128 counts used.
     - column bench (reset_count_50mv), headroom bench (delay_ns) at every corner.
   * - At ff_hot with Cin at 175 fF and 30 to 55 fF of gate parasitic the noise comes to 306 to 330 uV, losing
       the stretch row.
     - medium
     - The noise bench drives .noise from vpix with the corner's capacitance, the comparator is budgeted at 70 uV
       per conversion and the gate parasitic at 30 fF.
     - noise bench (cds_uv) at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Only a 50 mV swing was converted on transistors, where the auto-zero switch is firmly off. At a 0.5 V
       swing gate A falls to about 0 V and holds there for about 10 us, so switch leakage can bend the transfer
       curve unseen, and the model carries no hold leakage.
     - high
     - The column bench also converts 250 mV and 500 mV at every corner, each held to 2 LSB (498 to 500 and 998
       to 1000 over the three corners). Held-gate leakage against level and time is still to be added to the
       model.
     - column bench (code_250mv, code_500mv); the model part is on the pending list.
   * - Precharge 0 of 50 counts leaves up to 12.8 mV of a full-scale conversion at ss_cold, which moves the
       next reset flip past the 128-count window, so a back-to-back pixel reads 1023.
     - high
     - Precharge 0 is 100 counts, and the reset window budget carries its residual. The column bench converts
       full scale first and judges the conversions that follow it.
     - column bench (reset_count_50mv, reset_window), control test of back-to-back conversions.
   * - The MSB trim current can mismatch against the sum of the lower bits by about 2%, which opens a step of
       0.71% at the 63/64 boundary, and the SAR then lands about 0.5% slow.
     - medium
     - The trim bits are sub-binary. Each bit stays below the sum of the lower bits plus the LSB by at least three
       sigma of its mismatch, so the search can close any gap, and the SAR landing excess is judged over mismatch.
     - trimstep bench over 30 mismatch samples (trim_landing): at most 0.390% at tt against 0.46%.
   * - The vpix range was not stated, so NMOS-only switches sized for 0 to 0.5 V would not pass a pixel that
       resets at 1.2 V at ss_cold.
     - medium
     - The pin table states vpix from 0 V (lowest signal) to 1.2 V (highest reset). The pixel switch is an LVT
       transmission gate, and the column bench converts 50 mV at both ends of that range at every corner.
     - column bench (code_50mv_top, code_50mv_bottom).
