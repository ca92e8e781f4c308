# picramp

picramp is one column of a single-slope ADC for a CMOS image sensor, together with the ramp that a row of
such columns shares, as a hard macro in SKY130 at 1.8 V. It converts the correlated-double-sampled swing of a
pixel, up to 0.5 V, to a 10-bit code at 0.5 mV per LSB. The comparator is auto-zeroed on the pixel's reset
level, the reset and signal levels are both converted against the same falling ramp, and the counter subtracts
the two counts. At start-up the control trims the ramp slope by a successive-approximation search until a
0.5 V calibration swing converts to code 1000.

The comparator core is drawn in Magic from the kit's device generators and every bench simulates its extracted
netlist. The bias and the ramp are hand-written SPICE subcircuits on the SKY130 devices, with junction areas and
estimated wire loads. The control is synthesisable SystemVerilog, run in ngspice through d_cosim with Verilator,
proven against a real-number model of the column (model/) whose parameters the benches extract from the
transistors at each corner, and taken through the stock OpenROAD flow. The datasheet for integrators is
[doc/datasheet.md](doc/datasheet.md).

```
            vcal  vpix (5 kohm, 2 pF line)
              |    |
          +---v----v---+  bottom   +--------+   +--------+   +--------+
  sel_* ->| input mux  |--plate--->| Cin    |-->| first  |-->| second |--> comp ---+
          +------------+           | 250 fF | A | stage  |   | stage  |           |
                                   +--------+   | PMOS   |   | CS, BW |           |
  iref --> bias --vbias------------------------>| pair   |-->| limited|           |
  5 uA      |                      +--------+ B |        |   +--------+           |
            +--vbias, vtop-> ramp->| Cramp  |-->|  az switches gate=drain, A and B  |
                 ^  ^   (10 pF    | 250 fF |   +--------+                        |
           trim[6:0] pre,run MIM)  +--------+                                     |
                 |  |                                                             |
             +---+--+---------------------------------------------------------+  |
   clk  ---> | picramp_ctrl: sequencer, 11-bit counter, CDS subtraction, SAR  |<-+
   reset --> | trim register                                                  |
   start --> |                                   -> code[9:0], done, trim[6:0]|
             +----------------------------------------------------------------+
```

## Results

The figures come from the CI check (`.ci/run`) on a clean clone of commit 93765f6, which took 36.4 minutes on
this machine. It ended SIGNOFF PASS for the drawn comparator (signoff/picramp_comparator.toml) and SIGNOFF OPEN
for the column (signoff/picramp.toml), where trim_landing and attenuation_ratio are open and all three planted faults are caught.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C). Every transistor bench simulates the comparator core extracted from its drawing (capacitance only) with
the bias and ramp on their schematics. The model's rows come from the control RTL against the real-number model
whose parameters the same bench extracted from those transistors at that corner. A figure that misses its limit
is marked with a star and stands in signoff/pending.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| selfcal_code_50mv (whole macro, calibrated from reset) | 98 to 102 | 99 | | |
| code_50mv | 98 to 102 | 100 | 100 | 99 |
| code_250mv | 498 to 502 | 500 | 499 | 498 |
| code_500mv | 998 to 1002 | 1000 | 1000 | 998 |
| code_50mv_top (reset level 1.2 V) | 98 to 102 | 100 | 100 | 100 |
| code_50mv_bottom (signal level 0 V) | 98 to 102 | 100 | 100 | 100 |
| reset_window, reset count after a full-scale conversion | at most 106 | 76 | 77 | 76 |
| precharge_match (uV) | within 50 | -9.0 | -3.1 | -25.9 |
| attenuation_ratio (%), worse of 50 mV and full scale | within 0.15 | -0.142 | -0.163 * | -0.150 * |
| ramp_slope (%) | within 0.5 | -0.224 | -0.176 | +0.193 |
| trim word from the model's calibration (search on the ramp alone) | | 57 (58) | 104 (105) | 18 (18) |
| calibration on transistors, whole macro: word and time (us) | | 57, 129.0 | | |
| trim_landing (%), 30 mismatch samples, bias and ramp on schematic | at most 0.35 | 0.372 * | 0.364 * | 0.373 * |
| trim_word_range, mean less and plus 3 sigma over 30 samples, bias and ramp on schematic (word) | 0 to 127 | 47.8 to 66.6 | 93.7 to 114.2 | 9.1 to 24.0 |
| noise row: comparator and kT/C, column (uV rms) | at most 350 | 192.8 | 167.5 | 224.6 |
| noise row on the comparator alone, its own configuration (uV rms) | at most 350 | 192.8 | 167.5 | 224.5 |
| ramp start-level term (uV rms) | | 44.4 | 37.9 | 52.8 |
| ramp sink term, 50 mV and full scale (uV rms) | | 72, 184 | 68, 179 | 76, 191 |
| sink's calibrated word in the noise bench | | 57 | 104 | 17 |
| noise_total, 50 mV (uV rms) | at most 350 | 210.6 | 184.9 | 242.9 |
| noise_total_fs, full scale (uV rms) | at most 350 | 270.3 | 248.0 | 299.4 |
| residual_offset, mean less and plus 3 sigma over 30 samples (mV) | within 4 | -1.16 to +0.06 | | |
| az_phase_margin (deg) | at least 55 | 87.1 | 86.8 | 87.1 |
| first_stage_tail_headroom (V) | at least 0.15 | 0.542 | 0.219 | 0.888 |
| first_stage_pair_headroom (V) | at least 0.1 | 0.303 | 0.405 | 0.194 |
| comparator_delay (ns) | at most 300 | 116 | 117 | 143 |
| bias_startup (us) | at most 10 | 4.43 | 4.83 | 4.02 |
| analog_power (uW) | at most 100 | 44.1 | | |
| supply_ripple_vdda, full-scale move for 1 mV on vdda (uV) | at most 350 | 152 | 166 | 149 |
| supply_ripple_vccd, the same for vccd (uV) | at most 350 | 2.3 | 1.7 | 2.6 |
| calibration_time, model from reset release (us) | at most 150 | 129.1 | 129.1 | 126.1 |
| inl, model after calibration, noise on (LSB) | at most 1.5 | 0.46 | 0.20 | 0.55 |
| dnl, model after calibration, noise on (LSB) | at most 0.5 | 0.21 | 0.23 | 0.24 |
| model_agreement, model code minus transistor code at 50 mV (LSB) | within 2 | 0 | 0 | 1 |
| logic_bench, failures over 129 cases | 0 | 0 | | |
| logic_reset, unknown output bits in reset | 0 | 0 | | |
| flow_violations, routed picramp_ctrl | 0 | 0 | | |
| setup and hold slack, slow corner (ns) | at least 0 | 0.72, 0.26 | | |
| setup and hold slack, fast corner (ns) | at least 0 | 2.16, 0.10 | | |

The noise rows add up in quadrature: the row's own figure (comparator over both conversions and kT/C of both
coupling capacitors), the difference of the ramp's start levels at precharges 1 and 2, and the sink's current
noise integrated over both conversions. The noise bench takes the sink at the word that the calibration reaches
at its corner, and integrates over the ramp node's own capacitance (10.08, 11.32 and 8.92 pF). The ramp sink term
grows with the swing, so the total is larger at full scale. CI runs the samples of residual_offset and
trim_landing at tt and those of trim_word_range at every corner; doc/corners.rst has the other two corners from
`--samples 30` runs on the same circuits. The drawn
core is 2462 um2 and passes DRC (KLayout and Magic) and LVS.

The attenuation ratio misses at 50 mV at ss_cold (-0.163%) and at ff_hot (-0.150%, by 0.00004%). Most of the
figure is the comparator's delay, which is 0.9 to 1.1 ns shorter in the signal conversion than in the reset one
at 50 mV, and at ff_hot 18 ns longer at full scale, so there the figure spans -0.150% to +0.140% of the 0.30%
window. It moved by -0.018% at ss_cold when the sink's mirror chain went to four times its current for the
noise; ten recorded variants of the chain's bias nodes did not bring it back (doc/design_failures.rst), and the
old chain leaves noise_total_fs at 348 to 350 uV at ff_hot, so the row stands open. Calibration takes the
full-scale value. The trim's sub-binary steps (0.35 to 0.37%) miss the landing row and the specification's 0.31%
step, and the attempts to meet them are in doc/design_failures.rst.

The model's figures come from the model bench, which extracts the model's parameters from the block benches at
its corner (benches/picramp_model_params.py), calibrates with the model's noise off and sweeps the whole code
range at 128 conversions a code with the noise on, in Verilator. The column and ramp benches take their trim word
from the same calibration at their corner (words 57, 104 and 18), and at tt the macro's own start-up calibration
on transistors (selfcal bench) lands on the same word. The logic's rows stand at one corner, since the control is
judged by its own simulators (logic bench, Icarus) and by the flow's own slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) corners with a 5% derate (flow bench).

![comparator core layout](doc/picramp_comparator_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vccd, vssd | supply | control logic and switch drivers, same range as vdda |
| clk | input | 100 MHz |
| reset | input | active high; the ramp is held at vtop during reset, and calibration starts when it is released |
| start | input | starts one CDS conversion; ignored until calibration is done and while a conversion runs |
| vpix | analog input | pixel column, from 0 V (lowest signal level) to 1.2 V (highest reset level), swing up to 0.5 V |
| vcal | analog input | 0.5 V calibration level |
| iref | analog input | 5 uA reference current, sunk by the macro |
| code[9:0] | output | signal count minus reset count, clamped to 0 and 1023 |
| done | output | high when code (or, after calibration, trim) is valid |
| trim[6:0] | output | calibration word; the bit weights are sub-binary, so the SAR can close any mismatch gap, and word 57 calibrates at tt |

The reset level must be steady on vpix from start until the reset conversion ends, 509 clock periods after
the rising clock edge that samples start, and the signal level must have settled when the signal conversion
begins, 100 periods later. A conversion takes 1806 periods (18.06 us). Its phases are precharge 0 (100
counts), drop (64), auto-zero (50), lead-in (64), precharge 1 (100), reset conversion (128), precharge 2 (100)
and signal conversion (1200).

## Use

Two commands set up everything on a fresh machine. The first builds the comparator's layout and the Verilator
models, calibrates the whole macro from reset at typical on transistors, converts one 50 mV swing and prints the
trim word, the calibration time and the code. It took 11 minutes 22 seconds here on an idle machine at commit
0f97d1f; in the CI run named below, which shared the machine with the other benches, the same selfcal bench took
about 16 minutes. The second runs every test and the sign-off of both configurations.

    make convert
    make test

`make test` is what CI runs (`.ci/run`). It installs the pinned Python packages, builds the Verilator models
for d_cosim, draws the comparator core, runs the Python tests of the project's measurements and of the search's
score, the directed test of the control in Icarus and the d_cosim smoke decks, prints signoff/pending, and then
runs `signoff run signoff/picramp_comparator.toml` (the drawn core alone) and `signoff run signoff/picramp.toml`
(the column and ramp with the extracted core).

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45, Verilator,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, Python 3 and the SKY130 kit under PDK_ROOT. Its last line is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

More targets run outside CI. `make crossings` runs the block benches at four corners beyond the three
(doc/corners.rst), `make search` runs the sizing search (below), `make test-rtl-slow` runs the control test with
the slowest vtop and comparator allowed, `make flow` runs the control through the OpenROAD flow alone,
`make model-cases` writes the model's parameter files at the three corners that the logic bench reads from
tests/cases, and `make plots` draws the datasheet's plots from the last sign-off run.

## Sizing search

`make search` sizes the comparator (pair, mirror, tail units, second-stage device and Cload) and the ramp sink
(fixed unit, cascode, trim unit) against five hard constraints, each at the worst of TT, FF, SS, FS and SF at
1.62 V and -20 C and at 1.98 V and 85 C, with soft scores for noise and power at typical (search/README.md).
A candidate that holds every hard constraint scores at least 5, one that fails any less than 4.9. Its one run so
far (search/record.csv, seed and count in its first line) used 438 of the 2,000 simulations it is allowed, in
60.6 minutes on 3 workers, and found no candidate that holds every constraint.

| candidate | decision | first-stage headroom | ramp headroom | trim step | trim range | noise (uV) | power (uW) | score |
|---|---|---|---|---|---|---|---|---|
| hand-sized first cut | 1 | 1 | 1 | 0.005 (0.85% at fs, 1.62 V, -20 C) | 0.180 | 216.9 | 40.0 | 3.186 |
| best found | 1 | 1 | 1 | 0.177 (0.50% at sf, 1.62 V, -20 C) | 1 | 213.5 | 40.0 | 4.276 |

Both comparators hold their constraints at all ten corners, so the drawn comparator keeps its hand sizes. The
search's sink, built from matched units in the search's own deck, misses the step, and the macro's sink is still
the first cut's sub-binary trim (signoff/pending, corner_search and trim_steps).

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: bias, ramp, input, first stage (preamp), second stage, comparator core, column, the macro, and the estimated wire loads outside the core |
| layout/ | the Magic script that draws the comparator core, and the script that plots it |
| rtl/ | picramp_conv (sequencer and counter), picramp_cal (SAR trim search), picramp_ctrl (their top), and the d_cosim wrappers |
| model/ | the real-number model of the column |
| flow/ | the OpenROAD flow's configuration, constraints and post-tree repair for picramp_ctrl |
| benches/ | ngspice decks and the command benches in Python, with their measurement code |
| search/ | the corner-aware sizing search, its templates and its record |
| tests/ | Python tests of the measurement code and the search's score, the directed control test, the logic bench and reset test, the model's testbench and parameter files, d_cosim smoke decks, planted faults |
| signoff/ | both configurations, the copied limits, the crossings' corners and the pending list |
| doc/ | the datasheet and its plots, the design review, the design failures met on the way, and the corner, mismatch and crossing runs |

## Bench run times

| bench | what it runs | time at each corner |
|---|---|---|
| selfcal | whole macro with picramp_ctrl in d_cosim: calibration, then one conversion (166 us) | 16 min (tt only) |
| column | the model's parameters from the block benches, its calibration, then five conversions with picramp_conv and the trim as pins | 15 to 17 min |
| model | the model's parameters, then its calibration and a sweep from -1 to 600 mV, 128 conversions an LSB, in Verilator | 9 to 10 min |
| ramp | the model's parameters and calibration, the search on the ramp alone, then the ramp measurements | 6 to 11 min |
| flow | picramp_ctrl through the OpenROAD flow, then timing at the slow and fast corners | 2.5 min (once) |
| power | one whole conversion | 2 min (tt only) |
| offset | one mismatch sample, 30 at tt | 4 s each |
| trimstep | one mismatch sample of the trim currents and the target word, 30 at each corner | 4 s each |
| noise, supply | the sink's calibrated word, then .noise and .ac of the comparator and of the ramp's start level and sink | under 50 s each |
| logic | the logic bench and the reset test in Icarus | 5 s (once) |
| headroom, startup, azloop | one run each | under 5 s each |
| comparator noise (signoff/picramp_comparator.toml) | .noise of the drawn core alone | under 5 s |

Each is the wall time of one single-threaded run in the CI run named above (from the first to the last file that
the run wrote), while the other runs shared the machine's 8 cores. Each planted fault reruns its row at every
corner, and the model fault's three model runs take about 8 minutes more. The whole CI run took 36.4 minutes,
past the 30 minutes that it aims at: the column's rows took 19 minutes and the planted faults 16.6 minutes, and
the column bench grew from 11 to 12 minutes to 15 to 17 minutes with the sink's larger mirror chain.
