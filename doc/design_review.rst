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
       to 1000 over the three corners). The model's leakage table is keyed on the swing and filled from the
       hold bench at each corner.
     - column bench (code_250mv, code_500mv); model bench (the leak rows of its parameter file).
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

Review of the first cut
-----------------------

The first cut and the plan's revision were read against the specification, and each finding was shown on a run.
The figures in the fix column come from `signoff sim signoff/picramp.toml BENCH --corner C` runs on the circuits
of commit d9a6ee7, as the last column says, with the comparator core extracted and the bias and ramp on their
schematics. The CI run named in the README repeats them. The 2416 uV and 498 uV of the failing cases come from
the noise bench on the first cut's bias and ramp (commit 98ae1c3).

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ramp's start level carries the vtop chain's noise. Precharges 1 and 2, 2.28 us apart, differ by
       2416 uV rms at tt, because every mirror's noise appears across the 1.13 Mohm resistor and the follower
       passes it to the ramp. The noise bench drove the ramp from a source, so no row saw it.
     - high
     - The follower's gate is held on 0.3 pF from the end of precharge 0 until the next conversion (sequencer
       output track), so both precharges copy one sample. The noise bench adds the ramp's start-level and sink
       terms from .noise on the real bias and ramp. The start term is now 46 uV at tt, 39 uV at ss_cold and
       55 uV at ff_hot.
     - noise bench (ramp_start_uv, total_uv, total_fs_uv) at every corner; rows noise_total and
       noise_total_fs.
   * - The slope budget has no room left. A code read in whole counts can be off by almost one count, so the
       landing spans 0.3% fast to a step plus 0.1% slow.
     - high
     - During calibration the flip is also sampled on the falling clock edge, the code is read in half counts
       against 999, and the landing lies within 0.15% fast and a step less 0.05% slow. The project row
       trim_landing is tightened from 0.46% to 0.35%, the share left for the landing in the 0.5% slope row.
     - control test (make test-rtl): landings at 998.10 to 998.40 and 999.60 to 999.90 counts, and each
       step's half-count code against the behavioural ramp; trimstep bench (trim_landing).
   * - Start-up was shown on a stand-in for the comparator and with the ramp's vtop ideal beyond the bias.
     - medium
     - The start-up bench runs the real bias, ramp (with the hold) and comparator from a supply ramp, each
       loaded by the next, with only pins driven. It settles in 3.5 us at tt, 4.1 us at ss_cold and 1.6 us at
       ff_hot.
     - startup bench (bias_startup) at every corner.
   * - The trim's steps (0.37 to 0.39%) are not the specification's 0.31%, and the range may run out at
       ss_cold over mismatch.
     - high
     - A trim of matched single-finger units (binary bits 0 to 3 and seven 16-unit segments) met the step, with
       a largest step of 0.35 to 0.38% over 30 samples, but its 100 to 140 pF of unit gates settle vbn in about
       60 us against the 10 us start-up row, and a driver on the diode's drain was unstable. The sink is back on
       the sub-binary bits, and the step stays open (see the design failures).
     - trimstep bench; pending rows trim_steps and trim_range_over_mismatch.
   * - A hold capacitor sized for the injection (about 4 pF) settles vtop in about 22 us.
     - medium
     - 0.3 pF, sized for droop, with a half-size dummy switch. vtop settles within 2.2 us at every corner, and
       the step at the hold is under 0.04 mV (scratch transient of the bias and ramp at each corner).
     - startup bench (settle_vtop_us), column bench (precharge_match, reset_window).
   * - The search could return a trim unit of 1 um2, since no figure it saw depends on matching.
     - high
     - The trim's largest step and range margin over a fixed-seed mismatch set are hard constraints of the search.
     - the search's record (search/record.csv).
   * - A candidate that misses one corner by 3% (Q) outscores one that passes every corner (P).
     - high
     - A failed hard constraint scores at most 0.45 and the soft term is squashed into [0, 1), so any candidate
       that passes every corner scores at least 5 and any that fails one less than 4.9.
     - tests/test_search_score.py, with P and Q in both orders, in CI.
   * - The sink's current noise puts 498 uV on the ramp at the full-scale crossing, mostly flicker noise of the
       small mirrors that set vbn.
     - high
     - The sink's chain has its own cascoded mirror of long devices (4/16 NMOS units, 4/8 low-Vt PMOS units),
       which brings the full-scale term to 250 uV, and Cin and Cramp grew by 25% for the kT/C term, so the total
       at full scale is 320 uV at tt and 340 uV at ff_hot.
     - noise bench (ramp_sink_fs_uv, total_fs_uv) at every corner.

Review of the model, the control's benches and the flow
-------------------------------------------------------

The model, its parameter extraction and the control's benches were read against the specification and run,
and each case below was shown on a run. Model figures come from `make model-cases` (the model bench at the
three corners), logic figures from the logic bench, and flow figures from the flow bench, all on the circuits
and RTL of commit 50bd61c. The sink and its chain changed after it (next section); the README has the figures of
the later CI run, where the noisy calibration lands one word high at tt only (58 against 57, gain error -0.191%).

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With 8 conversions a code and the model's noise on, an ideal converter (every table of the model flat)
       reads an INL of 0.99 LSB and a DNL of 1.00 LSB, so the sweep's own scatter hides the 0.5 LSB DNL row.
     - high
     - The sweep runs in Verilator with 128 conversions a code, which leaves a scatter of about 0.25 LSB. DNL
       then reads 0.20, 0.20 and 0.24 LSB at tt, ss_cold and ff_hot, and INL 0.44, 0.26 and 0.52 LSB.
     - model bench (inl, dnl) at every corner; tests of picramp_linearity.
   * - A drift fitted to the held gates in the last 400 ns of a precharge reads about -490 V/s at tt. Taken as
       leakage it would move a full-scale crossing by 6 mV, while the conversions' own crossings put the
       conversion ratio within 0.06% of one.
     - medium
     - The extraction takes the conversion ratio at each swing from the ramp's level where the gates cross.
       The hold bench holds the gates for 12 us with the ramp still and reads +18 V/s at ff_hot and +1.8 V/s
       at tt at full scale (216 and 22 uV), under half an LSB. The model's leakage table is keyed on the
       swing and filled from the hold bench's three levels, divided by gate B's gain from the ramp (0.936 at
       ff_hot). Because the crossings already hold that drift, the extraction takes it out of the offset and
       of each ratio at the table's own rates, which moves the full-scale ratio at ff_hot by +0.043%.
     - model bench (the ratios in its parameter file); column bench (model_agreement, 0 LSB at tt); hold
       bench (drift_v_per_s_500mv).
   * - Noise flips calibration decisions. The model's noisy calibration lands one word high at tt and ss_cold
       (74 and 117 against 73 and 116), and the sweep then reads a gain error of -0.165%, past the 0.15% fast
       side of the slope budget.
     - medium
     - No fix yet. Averaging the last steps would cost about 18 us a step against the 150 us row, where
       calibration now takes 126.3 to 129.9 us (pending calibration_noise).
     - model bench (gain_error_pct, sweep_trim_word).
   * - An early version of the model left its crossing level stale when a precharge settled inside the
       integration horizon. The ramp jumped back to an old level, and some conversions missed their reset
       flip and gave code 1023.
     - high
     - The crossing search now sets the crossing level when it stops on a settled precharge too
       (model/picramp_model.sv).
     - logic bench (back_to_back and the 64 random sequences).
   * - The control's directed test does not catch a start edge that is accepted in any phase once calibration
       is done, which clears the flips recorded so far.
     - medium
     - The logic bench sends start pulses in every phase and in random sequences, and the planted fault
       (start_accepted_in_any_phase) raises its failures from 0 to 23.
     - logic bench (logic_bench), its [[fault]].
   * - A sink whose cascode is bypassed still calibrates to the right slope, so every code row at 50 mV can
       pass while the transfer bows.
     - medium
     - The model takes the sink's current against the ramp level from a DC sweep, so the bow shows in its INL.
       The planted fault (ramp_steering_on_sum) moves the sink by 3.5% over the swing and the INL to 5.03 LSB
       at tt (model bench on a patched copy).
     - model bench (inl), its [[fault]].
   * - The slow-corner setup slack after routing was 0.49 ns with the flow's default repair margin, on the
       half-count code's adder.
     - low
     - The flow repairs setup with a 0.6 ns margin, which leaves 0.72 ns at the slow corner.
     - flow bench (setup_slack_slow_ns).
   * - No bench put a ripple on the supplies. A 1 mV ripple on vdda moves a full-scale CDS result by up to
       151 uV at tt, almost all through the ramp's start level. With the vtop follower's drain on a quiet
       supply that term falls from 94 to 3 uV at 100 kHz at tt, so the path is the follower's drain, through the
       held gate's coupling and the follower's output conductance.
     - medium
     - Project rows supply_ripple_vdda and supply_ripple_vccd hold the move for a 1 mV ripple to the noise
       row's 350 uV, and the datasheet asks for a vdda ripple well under 1 mV. A drain cascode for the
       follower would cut the coupling further, if it keeps its headroom at 1.62 V. It is not tried yet.
     - supply bench (rows supply_ripple_vdda and supply_ripple_vccd) at every corner.

Review of the sink, its range and the noise bench
-------------------------------------------------

The ramp sink, its trim range and the benches that judge its noise were read again against the specification,
and each case below was shown on a run. The figures come from `signoff sim signoff/picramp.toml BENCH --corner C`
runs on the working tree of the commit that fixed them (doc/design_failures.rst names each), and the CI run named
in the README repeats them.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise and supply benches took the sink at word 64 and integrated its current over a fixed 10.3 pF,
       while the calibration sets the sink to the ramp node's capacitance times 50 mV/us, which follows the MIM
       corner by about 12%. Taken at the calibrated word and the node's own capacitance, noise_total_fs read
       348.2 uV at ff_hot, and 350.2 uV when the search landed on another word of equal current.
     - high
     - Both benches measure the ramp node's capacitance with one column loaded as in the model's fall bench,
       find the calibrated word by the MSB-down search on op runs, and print it (sink_word).
     - noise bench (noise_total, noise_total_fs) and supply bench at every corner.
   * - The sink's noise at full scale came as much from the mirror chain as from the sink itself: at ff_hot the
       vbn diode and the 0.5 uA copy gave 20,400 and 17,300 uV^2 against the fixed part's 21,900, of 69,300, most
       of it white noise.
     - high
     - The chain runs at 2 uA, four times the sink's current, on four times the units at the same densities, so
       each step's white noise reaches the sink at a quarter. noise_total_fs is now 270.3, 248.0 and 299.4 uV; the
       analog power rose from 38.7 to 44.1 uW at tt.
     - noise bench (noise_total_fs); power bench (analog_power).
   * - Three sigma of the calibrated word over mismatch reached past word 127 at ss_cold, and no row showed it.
     - medium
     - The trimstep bench prints the word, as a fraction, at which the sink meets the node's capacitance times
       50 mV/us, and the project row trim_word_range holds its three-sigma spread inside 0 to 127 over 30 samples
       at every corner. The fixed part (33 units and a finger) centres the words (57, 104, 17), and the chain's
       four-fold units cut the word's sigma to about 3 words: three sigma spans 93.7 to 114.2 at ss_cold and 9.1 to
       24.0 at ff_hot.
     - trimstep bench (trim_word_range, 30 samples at each corner).
   * - With the four-fold chain the attenuation figure at 50 mV reads -0.1625% at ss_cold and -0.1500% at
       ff_hot, past the 0.15% row; the old chain read -0.1443%. The comparator's delay, 0.93 ns shorter in the
       signal conversion at ss_cold, is most of it, and the ramp's response to the comparator's flips moves the
       rest with the chain.
     - medium
     - Not fixed. Ten recorded variants of the chain's bias nodes read -0.150 to -0.236%, and centring the
       coupling ratio is blocked by ff_hot, where the figure spans -0.150% to +0.140% over the swing. The row
       stands open (pending attenuation_ratio); the fix lies in a comparator delay that depends less on the
       input level.
     - column bench (attenuation_ratio) at every corner.

Review of the corners and model work, and of the second revision
----------------------------------------------------------------

The corners-and-model work and the plan's second revision (a unary trim, and sizes from the search) were read
against the specification and the CI run of 5953360. Findings 15 to 21 are closed by the unary trim. Finding 22 is
closed with the search's sizes and finding 23 with the two-column bench, both later work, and the pending list
holds neither until that work starts. The threshold of the earlier rows (999 counts) is now 998.5 counts. The
figures in the fix column come from `signoff sim` runs on the circuits named in the README, with the comparator
extracted and the bias and ramp on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A binary or segmented trim swaps many units at a carry, so its largest step over 30 samples sits about
       3.6 sigma out. 3/16 units with 16-unit segments reached 0.35 to 0.38%, and 703 of them with the fixed
       part and the diode put 100 to 140 pF on vbn.
     - high
     - 127 unary units of w=1 l=20 (1.56 nA, 0.31% of the slope at tt), each on its own switch and line, so each
       step turns one unit on and none off. The largest step over 30 samples is 0.33% of the calibrated slope at
       tt and 0.34% at ff_hot.
     - trimstep bench (trim_landing, trim_word_range, step_max_pct) over 30 samples at every corner;
       tests/test_generated_netlists.py.
   * - With the threshold at 1001.5 counts the search ends on the word below the target: 0.44% slow at tt, 0.51%
       with the capture's half count.
     - high
     - The threshold sits half a nominal step below the target, 998.5 counts (1997 half counts). A word reading
       999 or more is always kept, one below 998 always cleared, so the landing lies from 0.20% fast to a step
       less 0.10% slow. The row trim_landing holds the larger side to 0.30% over the words that a corner's
       calibration reaches.
     - control test (make test-rtl): targets at 997.4, 997.9, 998.6 and 999.1 counts, searches that end at
       words 0 and 127; trimstep bench (trim_landing); model bench (noisy_landing_low_pct and high).
   * - A diode at the units' density would put 40 to 100 pF on vbn and miss the 10 us start-up row.
     - high
     - Only the units are long. The vbn diode (352 fingers) and the fixed part (72 fingers) are single fingers of
       w=1 l=4, so vbn carries about 4,200 um2 of gate. With every unit on, the bias and ramp start in 4.2 us at
       tt, 4.7 us at ss_cold and 3.6 us at ff_hot, so no start-up boost is needed.
     - startup bench (bias_startup) at every corner, at word 127.
   * - A shared counter captured on one edge loses the calibration's half count.
     - medium
     - One sequencer broadcasts an 11-bit Gray count from flip-flops. Each column samples its comparator on both
       edges and captures the count on the rising one, with one bit for a flip in the earlier half, because the
       count does not move between a falling edge and the next rising one. Pixel codes, and the half code in
       calibration mode, are bit-identical to the single-column control's.
     - control test (make test-rtl): flips in either half of a count, targets either side of the threshold on
       picramp_ctrl rebuilt on the shared counter; logic bench's landing run (word 64 at 998.65 and 997.85
       counts); planted fault gray_capture_xor_dropped.
   * - A two-column bench that judges the 50 mV column measures the column that cannot be disturbed.
     - medium
     - The crosstalk bench compares each column with the same deck in which the other column stays quiet, with
       the swings swapped and each column's reset flip first in one run.
     - crosstalk bench (crosstalk row) at every corner.
   * - 254 more devices roughly double the column bench and selfcal, and CI already passed its 30 minutes.
     - medium
     - The bias's repeated units are single instances with m and mult (43 instances for 111 devices), the ramp
       bench no longer runs a second search on the ramp alone, and the README gives each bench's time from the
       CI run. CI took 91.7 minutes on a clean clone of 738d98e: selfcal 47 minutes, the column bench 42 to 46,
       and the planted faults 41.3. The 30-minute aim is missed, and the README says so.
     - the README's bench table and the CI run's time.
   * - A 1 mV ripple on vdda moves a full-scale result by 149 to 166 uV through the vtop follower's drain, and on a
       shared ramp that is row noise.
     - medium
     - The follower's drain is fed by a native cascode whose gate holds a sample of vdda, taken while the
       follower's gate tracks. A 1 mV ripple on vdda now moves a full-scale result by 23.3, 42.6 and 24.4 uV,
       most of the rest through the comparator, and the project row supply_ripple_vdda holds 50 uV. The unit
       lines are the decoder's outputs on vccd, so a ripple on vccd now reaches the sink's switch gates and
       moves the result by 26 to 63 uV per mV (row supply_ripple_vccd, 350 uV).
     - supply bench (supply_ripple_vdda) at every corner.
   * - Cin and Cramp are 250 fF where the specification builds the noise row on 200 fF.
     - medium
     - Cin is back at 200 fF (9.85 um a side) and Cramp is drawn 2.6% smaller in area (9.72 um), which centres
       the attenuation ratio on the extracted core at the searched sizes: +0.042, +0.040 and +0.056% at tt,
       ss_cold and ff_hot, with the noise row at 222, 192 and 258 uV and the full-scale total at 284, 257 and
       318 uV (CI run of d85a63e).
     - noise, noise_total and noise_total_fs, attenuation_ratio at every corner.
   * - The held ramp takes a kick from gate_b at each column's auto-zero: 9.3 mV in the first conversion after
       reset at ff_hot.
     - medium
     - The crosstalk bench measures the held ramp's lift per column in the first conversion after reset and in
       steady state, and the datasheet states how many columns it allows. A low-impedance level for the held
       ramp belongs with a ramp that drives a real row.
     - crosstalk bench (az_kick figures) at every corner; the datasheet's tiling section.

Review of the unary sink's search and the redrawn core
------------------------------------------------------

The search of the unary sink and the comparator, the column bench's attenuation figure and the hold of the
comparator's gates were read against the CI run of 738d98e and its column waveforms. Each finding below was
found in this work and has a run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The column bench took the ramp's slope up to the flip, so the comparator's kick on the ramp through Cramp
       as it decides (about 180 uV in the last 120 ns at ss_cold) read as ramp: +0.33% at 50 mV.
     - high
     - The slope window ends 300 ns before the flip. The kick comes after the crossing that the flip times, so
       no conversion sees it.
     - column bench (attenuation_ratio) at every corner; the waveform reading in doc/design_failures.rst.
   * - The hand comparator's pair had 0.15 V of Vsd left at the full-scale crossing at fs, 1.98 V, 85 C, and
       its flip came 43 ns late there, so its delay terms spread over 0.57% of the conversion and no ratio of
       Cramp to Cin could bring the attenuation row within 0.15% at every corner.
     - high
     - The search bounds the spread of the delay terms over its ten corners to 0.25%. Its winner spreads over
       0.18%, with the pair at w=3.48 l=1.5 on eight tail units and a wider mirror.
     - search record (delay_match); column bench (attenuation_ratio); headroom and azloop benches.
   * - The hand sink's largest landing error reached 0.33% at ff, 1.62 V, -20 C in the search's decks, where
       the units run large against the fixed part.
     - medium
     - The search's winner has a narrower unit (w=0.774 l=20) on 77 fixed fingers.
     - search record (trim_landing); trimstep bench (trim_landing, trim_word_range) at every corner.
   * - The held gates drift by up to 18 V/s at ff_hot at full scale, about 0.4 LSB over a conversion, and the
       model's leakage table was zero.
     - medium
     - The hold bench measures the drift at three swings, the table is keyed on the swing, and the
       extraction takes the held drift out of the measured ratios so the model counts it once.
     - hold bench; model bench at every corner (inl, dnl, model_agreement through the column bench).

Review of the shared counter and the two-column bench
-----------------------------------------------------

The shared counter, its capture and the two-column bench were read against the plan's later work, findings 18,
19 and 23, and the runs named below. Each finding has a run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the flipped column's gate_b following the ramp 0.4 V past its crossing, its pair device (10.4 um2 a
       side at the searched sizes) loads the ramp by about 30 fF more by full scale, and a full-scale conversion
       reads 3.13, 2.95 and 3.16 LSB high at tt, ss_cold and ff_hot when the other column flips 800 counts
       earlier (CI run of 94ef276, extracted comparators, bias and ramp on schematic).
     - high
     - Open. A first stage turned off after its flip read 0.87 LSB at tt in an experiment on a copy of the
       netlist with an ideal latch, with a 3.4 fC kick of its own, and 1.80 LSB with one tail unit left on. The
       comparator and its layout need the switch with its kick cancelled, and the search a gate-load
       constraint.
     - crosstalk bench (crosstalk row, open in signoff/pending); doc/design_failures.rst.
   * - A reference deck with the other column removed reads a second column's static load, which slows the ramp
       by 0.9% and which calibration takes out on a chip, as 9 to 11 LSB of crosstalk.
     - medium
     - The other column stays on the ramp in the reference deck, with its pixel dropped 0.7 V after auto-zero
       so that it never flips.
     - crosstalk bench; tests/test_crosstalk.py.
   * - A Gray-to-binary conversion written as a chain put ten XORs in front of the subtractor and failed setup by
       0.43 ns at the slow corner.
     - medium
     - Each binary bit is its own reduction of the Gray bits above it.
     - flow bench (setup_slack_slow and the capture slack rows).
   * - Two d_cosim instances of one Verilator model in a deck stopped ngspice with a segmentation fault.
     - medium
     - Both columns' captures are one model, picramp_pair_cosim.
     - pair smoke deck (make test-cosim); crosstalk bench.
   * - The column, crosstalk, model and ramp benches each extracted the same model parameters at a corner from
       three conversions of the whole column, 16 to 18 minutes of CPU each.
     - medium
     - The comparator's parameters come from a block deck, the core and bias against a bench ramp, and each
       bench runs the block benches in its own folder.
     - model bench and model_agreement at every corner; tests/test_picramp_model_params.py; the README's bench
       times from the CI run.


Review of the unary trim, the search's sizes and the two-column bench, and of the third revision
--------------------------------------------------------------------------------------------------

The landed unary trim, the search's winner, the shared counter and the two-column bench were read with the
plan's third revision. The shared extraction has its row above, and the comparator hot at low supply has its row
below. Rows marked open are planned work, and the pending list holds the rows they miss.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI took 118.6 minutes at the landing of 8609a0f, 84 s short of the limit.
     - high
     - The model's parameters come from block benches, so the model fault's rerun takes 11 minutes. A clean-clone
       run of 0a52105 took 65 minutes, bounded by selfcal's 50, so the hour is still missed.
     - the README's bench times from that run.
   * - The search's winner spans 32% of the slope in 0.25% steps against plus or minus 20% in 0.31% steps.
     - high
     - Open. The next search takes the step and the span as hard constraints.
     - trimstep bench; signoff/pending (trim_span).
   * - `make convert` runs the whole start-up calibration, 50 minutes in the CI run.
     - low
     - Open. A one-swing conversion with the model's word is planned as the first command.
     - the README's two commands.
   * - Between conversions gate_a follows a 1.1 V fall of the pixel line to about 0.45 V below vssa.
     - low
     - Open. The datasheet does not yet state the pixel step that the comparator takes, and the gate has no
       clamp.
     - column bench waveforms.
   * - A shared ramp whose columns change their load after they flip cannot serve a row.
     - high for tiling
     - Open. The datasheet says the macro must not be tiled on one ramp. A comparator that keeps its load, then a
       ramp driven from a low impedance, are planned.
     - crosstalk bench (crosstalk row, open in signoff/pending).
   * - At the specified 0.31% step a threshold of 998.5 counts lands 0.33% slow at ff, 1.62 V, -20 C.
     - medium
     - Open with the trim's span. The threshold moves to 998.0 counts when the step does. Today's 0.25% steps land
       within 0.20%.
     - trimstep bench (trim_landing) at every corner.
   * - A fixed part at 80% of the calibrated sink leaves the reference about 2% at the hot, high-MIM corners.
     - medium
     - Open with the trim's span.
     - trimstep bench; make crossings (doc/corners.rst).
   * - A row ramp built as an integrator on today's NMOS sink rises, cannot precharge a row or take its
       auto-zero kicks, and puts its noise on the whole row.
     - medium to high for the row ramp
     - Open, for the row ramp's own design and review.
     - none yet, since the row ramp is not designed.

Review of the hot, low-supply corner and the trim's range
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At fs, 1.62 V, 85 C the pair lost its gain at full scale and the ramp ran up to 0.95% fast.
     - high
     - Auto-zero leaves the gates 0.2 V above the pair's drains.
     - column, ramp and model benches there (make crossings).
   * - The datasheet held the trim word's three-sigma range at every corner, and the reference's room above
       5 uA, counted after the benches' 10 Mohm shunt.
     - low
     - Both statements name where they hold.
     - trimstep bench; signoff/pending (trim_span).
