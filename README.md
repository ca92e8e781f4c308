# picramp

picramp is one column of a single-slope ADC for a CMOS image sensor, together with the ramp that a row of
such columns shares, as a hard macro in SKY130 at 1.8 V. It converts the correlated-double-sampled swing of a
pixel, up to 0.5 V, to a 10-bit code at 0.5 mV per LSB. The comparator is auto-zeroed on the pixel's reset
level, the reset and signal levels are both converted against the same falling ramp, and the counter subtracts
the two counts. At start-up the control trims the ramp slope by a successive-approximation search until a
0.5 V calibration swing converts to code 1000. The 7-bit trim word is decoded into 127 equal units of the ramp's
sink, about 0.25% of the slope each.

The comparator core is drawn in Magic from the kit's device generators and every bench simulates its extracted
netlist. The bias and the ramp are SPICE subcircuits on the SKY130 devices, with junction areas and
estimated wire loads; the bias is hand-written, and the ramp's 127 trim units are typed by spice/picramp_ramp.py. The control is synthesisable SystemVerilog, run in ngspice through d_cosim with Verilator,
proven against a real-number model of the column (model/) whose parameters the benches extract from the
transistors at each corner, and taken through the stock OpenROAD flow. The datasheet for integrators is
[doc/datasheet.md](doc/datasheet.md).

```
            vcal  vpix (5 kohm, 2 pF line)
              |    |
          +---v----v---+  bottom   +--------+   +--------+   +--------+
  sel_* ->| input mux  |--plate--->| Cin    |-->| first  |-->| second |--> comp ---+
          +------------+           | 200 fF | A | stage  |   | stage  |           |
                                   +--------+   | PMOS   |   | CS, BW |           |
  iref --> bias --vbias------------------------>| pair   |-->| limited|           |
  5 uA      |                      +--------+ B |        |   +--------+           |
            +--vbias, vtop-> ramp->| Cramp  |-->|  az switches gate=drain, A and B  |
                 ^  ^   (10 pF    | 200 fF |   +--------+                        |
         unit_on[127:1] pre,run MIM) +--------+                                   |
                 |  |                                                             |
             +---+--+---------------------------------------------------------+  |
   clk  ---> | picramp_ctrl: sequencer with the shared Gray count, capture, SAR|<-+
   reset --> | trim register, thermometer decoder of the 127 unit lines       |
   start --> |                                   -> code[9:0], done, trim[6:0]|
             +----------------------------------------------------------------+
```

## Results

The figures come from the CI check (`.ci/run`) on a clean clone of commit 0a52105, which took 65 minutes on
this machine. It ended SIGNOFF PASS for the drawn comparator (signoff/picramp_comparator.toml) and SIGNOFF OPEN
for the column (signoff/picramp.toml), where crosstalk is the one open row and all four planted faults are
caught. The commits after 0a52105 change the docs and plots, and the form of the layout script and of the bench
code: the script writes a GDS that KLayout's LayoutDiff finds identical, the block deck differs in a comment, and
the model bench at tt gives the same parameters and figures.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C). Every transistor bench simulates the comparator core extracted from its drawing (capacitance only) with
the bias and ramp on their schematics. The model's rows come from the control RTL against the real-number model
whose parameters the same bench extracted from block benches at that corner. A figure that misses its limit
is marked with a star and stands in signoff/pending.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| selfcal_code_50mv (whole macro, calibrated from reset) | 98 to 102 | 101 | | |
| code_50mv | 98 to 102 | 100 | 100 | 100 |
| code_250mv | 498 to 502 | 500 | 500 | 501 |
| code_500mv | 998 to 1002 | 1000 | 999 | 1001 |
| code_50mv_top (reset level 1.2 V) | 98 to 102 | 100 | 100 | 100 |
| code_50mv_bottom (signal level 0 V) | 98 to 102 | 100 | 100 | 100 |
| reset_window, reset count of the second of two conversions | at most 106 | 78 | 79 | 78 |
| precharge_match (uV) | within 50 | -4.6 | -1.7 | -9.5 |
| attenuation_ratio (%), worse of 50 mV and full scale | within 0.15 | +0.064 | +0.046 | +0.088 |
| ramp_slope (%) | within 0.5 | +0.158 | +0.206 | +0.048 |
| trim word from the model's calibration | | 62 | 106 | 14 |
| calibration on transistors, whole macro: word and time (us) | | 62, 129.7 | | |
| trim_landing (%), largest landing error either side of the target over 30 mismatch samples, bias and ramp on schematic | at most 0.30 | 0.200 | 0.200 | 0.200 |
| largest trim step over 30 samples (% of the calibrated slope) | | 0.270 | 0.261 | 0.277 |
| trim_word_range, mean less and plus 3 sigma over 30 samples, bias and ramp on schematic (word) | 0 to 127 | 50.8 to 71.9 | 92.9 to 117.6 | 4.6 to 23.1 |
| off switches' leakage at word 0 (pA) | | 9.0 to 11.0 | 0.1 | 404 to 480 |
| noise row: comparator and kT/C, column (uV rms) | at most 350 | 227.4 | 196.3 | 267.2 |
| noise row on the comparator alone, its own configuration (uV rms) | at most 350 | 227.0 | 196.0 | 266.6 |
| ramp start-level term (uV rms) | | 45.3 | 39.8 | 52.4 |
| ramp sink term, 50 mV and full scale (uV rms) | | 74, 172 | 72, 166 | 74, 178 |
| sink's calibrated word in the noise bench | | 61 | 104 | 13 |
| noise_total, 50 mV (uV rms) | at most 350 | 243.3 | 213.0 | 282.2 |
| noise_total_fs, full scale (uV rms) | at most 350 | 288.9 | 260.1 | 325.4 |
| residual_offset, mean less and plus 3 sigma over 30 samples (mV) | within 4 | -1.23 to +0.50 | | |
| az_phase_margin (deg) | at least 55 | 91.3 | 88.7 | 94.7 |
| first_stage_tail_headroom (V) | at least 0.15 | 0.566 | 0.247 | 0.907 |
| first_stage_pair_headroom (V) | at least 0.1 | 0.569 | 0.677 | 0.445 |
| comparator_delay, full scale (ns), and at the reset crossing | at most 300 | 141, 146 | 146, 152 | 135, 141 |
| bias_startup, every unit on (us) | at most 10 | 3.80 | 4.20 | 3.23 |
| analog_power (uW) | at most 100 | 53.4 | | |
| supply_ripple_vdda, full-scale move for 1 mV on vdda (uV) | at most 50 | 25.0 | 30.4 | 26.7 |
| supply_ripple_vccd, the same for vccd (uV) | at most 350 | 50.0 | 72.0 | 14.0 |
| calibration_time, model from reset release (us) | at most 150 | 129.5 | 129.4 | 126.8 |
| words of 30 noisy calibrations (model), against the quiet word | | 61 to 62 (2 moved) | 105 to 106 (5 moved) | 14 to 15 (7 moved) |
| inl, model after calibration, noise on (LSB) | at most 1.5 | 0.23 | 0.18 | 0.31 |
| dnl, model after calibration, noise on (LSB) | at most 0.5 | 0.27 | 0.19 | 0.23 |
| model_agreement, model code minus transistor code at 50 mV (LSB) | within 2 | 0 | 0 | 0 |
| logic_bench, failures over 147 cases | 0 | 0 | | |
| logic_reset, unknown output bits in reset | 0 | 0 | | |
| flow_violations, routed picramp_ctrl | 0 | 0 | | |
| setup and hold slack, slow corner (ns) | at least 0 | 0.70, 0.53 | | |
| setup and hold slack, fast corner (ns) | at least 0 | 2.15, 0.13 | | |
| capture paths (Gray count to a column's capture), setup and hold slack, slow corner (ns) | at least 0 | 7.88, 0.89 | | |
| the same, fast corner (ns) | at least 0 | 9.25, 0.24 | | |
| crosstalk, largest move of a column's CDS interval with a second column on the ramp (LSB) | at most 1 | 3.29 * | 3.09 * | 3.38 * |
| full-scale code with the other column flipping at 50 mV, and alone with it quiet | | 1012, 1009 | 1010, 1007 | 1015, 1011 |
| 50 mV column's move, its reset flip second (LSB) | | +0.12 | +0.16 | +0.08 |
| other column's load growth after its flip, first 2 us (fF), and its decision's kick (fC) | | 18.7, 1.01 | 20.2, 1.18 | 16.0, 0.79 |
| a second column's static load on the ramp (fF) | | 99 | 105 | 101 |
| held ramp's lift at auto-zero a column, first conversion after reset and later (mV) | | 0.55, 0.00 | -1.21, -0.05 | 8.55, 0.24 |
| reset flip count in the first conversion after reset, two columns (counts) | | 75 | 83 | 42 |

At fs, 1.62 V, 85 C, outside the three corners, the column, ramp and model benches read the ramp 0.20% fast and
0.05% slow with high and low R and C, the codes 100, 500 and 1000 and 100, 501 and 1002, and INL 0.34 and
0.35 LSB (make crossings, doc/corners.rst).

The ramp's trim is 127 equal units of w=0.774 l=20, sized by the search, each on its own switch and line, so
each word turns one more unit on and none off and a step's error is one unit's own mismatch. A unit carries
1.25 nA at tt, 0.25% of the slope, so the 127 units span about 32% of it where the specification asks for plus
or minus 20% in steps of 0.31%. The search had no span constraint and traded span for landing, so the span stands
in signoff/pending (trim_span). The search keeps a bit while the calibration code reads at least 998.5 counts,
so it lands between 0.20% fast and one step less 0.10% slow, and with steps of 0.25% the fast side sets the
trim_landing row at every corner. The fixed part is 76 fingers, one fewer than the search's record, because
trimstep's 30 samples, which also carry the bias chain's spread, put ff_hot's word 0.3 below 0 at three sigma
with 77.

The comparator's first stage is the searched low-Vt PMOS pair (w=3.48 l=1.5, two fingers a side) on eight tail
units and an NMOS mirror. Each side's mirror path runs through a level shift, a vbp unit feeding 1 uA into a
200 kohm poly string, so auto-zero leaves the gates 0.2 V above the pair's drains. The pair then stays saturated
when the gates fall by 0.44 V at the full-scale crossing, hot at 1.62 V with the slow PMOS included, where without
the shift the flip came 86 ns late and calibration ran the ramp up to 0.95% fast (doc/design_failures.rst). A
130 fF MIM across side B's string keeps the string out of the auto-zero loop and out of a vdda ripple's path. The
shift and the bypass are sized by hand on the headroom, azloop and supply benches, not by the search, whose
template carries them at these sizes.

vtop's follower takes its drain from a native cascode whose gate holds a sample of vdda, so a vdda ripple reaches
the result mostly through the comparator, by at most 30.4 uV per mV at ss_cold (project row 50). The
127 unit lines are the decoder's outputs on vccd, so a vccd ripple reaches the sink's switch gates.

The attenuation ratio is met at every corner. The column bench reads it from the flip times and the ramp's slope,
with the slope window ending 300 ns before the flip, because the comparator kicks the ramp through Cramp as it
decides, after the crossing that it times (doc/design_failures.rst). The searched comparator's delay terms stay
within 0.18% of each other over the search's ten corners, so Cramp, drawn 2.6% smaller than Cin in area, centres
the row.

The noise rows add up in quadrature: the row's own figure (comparator over both conversions and kT/C of both
coupling capacitors), the difference of the ramp's start levels at precharges 1 and 2, and the sink's current
noise integrated over both conversions. The noise bench takes the sink at the word that the calibration reaches
at its corner, and integrates over the ramp node's own capacitance (10.08, 11.32 and 8.92 pF). Both ramp copies of
the noise bench share the unit lines, so the start-level copy also runs at that word. CI runs the samples of
residual_offset at tt and those of trim_landing and trim_word_range at every corner. The drawn core is 2624 um2
and passes DRC (KLayout and Magic) and LVS.

Two columns share one bias, ramp and sequencer in the crosstalk bench. The sequencer sends the count to every
column in Gray code from flip-flops, and each column captures it at its own synchronised flip, with one bit for
a flip in the earlier half of a count, so the calibration keeps its half counts (rtl/picramp_capture.sv). The
bench converts full scale on one column and 50 mV on the other, then the other way round, with the 50 mV
column's pixel 5 mV lower after auto-zero so that the full-scale column's reset flip comes first, and compares
each column with the same deck in which the other column stays quiet. A full-scale conversion reads about 3 LSB
high when the other column flips long before it, because the flipped column's pair device loads the ramp more
and more as the ramp runs on past its crossing, so the project's crosstalk row (1 LSB) is open in
signoff/pending. An experiment on a copy of the netlist, with the first stage turned off after its flip, read
0.87 LSB at tt (doc/design_failures.rst); the comparator does not carry that switch yet. The datasheet's tiling
section gives the per-column load, kick and auto-zero lift, and what they mean for a row.

The model's figures come from the model bench, which extracts the model's parameters from block benches at its
corner (benches/picramp_model_params.py): the ramp and bias alone for the sink and the ramp's capacitance, start
level and precharge, the comparator core and bias against a bench ramp (the ramp block's capacitor and precharge
gate, discharged by a bench current source of 50 mV/us times that capacitance, with the sequencer's lines as PWL
sources) for the offset, delays and conversion ratios, the hold bench for the held gates' drift, and the noise
bench. It then calibrates with the model's noise off, then 30 times with the noise on, and sweeps the whole code
range at 128 conversions a code with the noise on, in Verilator. The column, crosstalk and ramp benches run the
same block benches in their own folders and take their trim word from the same calibration at their corner
(words 62, 106 and 14), and at tt the macro's own start-up calibration on transistors (selfcal bench) lands on the same
word. The logic's rows stand at one corner, since the control is judged by its own simulators (logic bench, Icarus) and by the flow's own slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate (flow bench).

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
| trim[6:0] | output | calibration word; word w turns on w of the ramp sink's 127 equal units, and word 63 calibrates at tt |

The reset level must be steady on vpix from start until the reset conversion ends, 509 clock periods after
the rising clock edge that samples start, and the signal level must have settled when the signal conversion
begins, 100 periods later. A conversion takes 1806 periods (18.06 us). Its phases are precharge 0 (100
counts), drop (64), auto-zero (50), lead-in (64), precharge 1 (100), reset conversion (128), precharge 2 (100)
and signal conversion (1200).

## Use

Two commands set up everything on a fresh machine. The first builds the comparator's layout and the Verilator
models, calibrates the whole macro from reset at typical on transistors, converts one 50 mV swing and prints the
trim word, the calibration time and the code. In the CI run named above, which shared the machine with the
other benches, the same selfcal bench took 50 minutes. The second runs every test and the sign-off
of both configurations.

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

More targets run outside CI. `make crossings` runs the block benches at six corners beyond the three, and
the column, ramp and model benches at fs, 1.62 V, 85 C with high and low R and C (doc/corners.rst, 40 minutes), `make search` runs the sizing search (below), `make test-rtl-slow` runs the control test with
the slowest vtop and comparator allowed, `make flow` runs the control through the OpenROAD flow alone,
`make model-cases` writes the model's parameter files at the three corners that the logic bench reads from
tests/cases, `make netlists` types the ramp's 127 units and the benches' unit-line drivers again
(spice/picramp_ramp.py), and `make plots` draws the datasheet's plots from the last sign-off run.

## Sizing search

`make search` sizes the comparator (pair and its device, mirror, tail units, second-stage device and Cload) and
the ramp's unary sink (trim unit, cascode, and the fixed part) against seven hard constraints, each at the worst
of TT, FF, SS, FS and SF at 1.62 V and -20 C and at 1.98 V and 85 C, with soft scores for noise and power at
typical (search/README.md). A candidate that holds every hard constraint scores at least 7, one that fails any
less than 6.9. The committed record (search/record.csv, seed and count in its first line) comes from
`make search SEARCH_JOBS=6`: 1,119 of the 2,000 simulations it is allowed, in 48.7 minutes on 6 workers. It
found its first pairing that holds every constraint at all ten corners in its third round and stopped two
rounds later. Of 49 comparators 3 held their three constraints, and of 29 sinks 6 held their four. Eight
comparator runs of the sampled start gave no figures (their flips never came) and were scored as failed.

| candidate | decision | first-stage headroom | delay match | ramp headroom | trim landing | trim range | vbn settling | noise (uV) | power (uW) | score |
|---|---|---|---|---|---|---|---|---|---|---|
| hand design | 1 | 1 | 0.0008 (spread 0.57%) | 1 | 0.342 (0.33% at ff, 1.62 V, -20 C) | 1 | 1 | 216.9 | 48.0 | 5.343 |
| winner (comparator043, sink028) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 227.3 | 51.7 | 7.479 |

The hand comparator's flip came 43 ns later at the full-scale crossing than at the reset one at fs, 1.98 V,
85 C, because its pair had only 0.15 V of Vsd left with the gates 0.48 V down, so its delay terms spread over
0.57% of the conversion and no ratio of Cramp to Cin could centre the attenuation row. The winner's pair is
longer (w=3.48 l=1.5, two fingers a side) on eight tail units, with a wider mirror that leaves the tail its
room at ss_cold. The hand sink's largest landing error reached 0.33% at ff, 1.62 V, -20 C, where the units run
large against the fixed part; the winner's unit is narrower (w=0.774 l=20) on 77 fixed fingers. Both winners are
in spice/ and the drawn core, rounded to 10 nm.

On the rows, the hand design is the CI run of 738d98e (Cin and Cramp at 250 fF), the searched design the CI run
of 94ef276 (200 fF), and the searched design with the level shift the CI run named above. The hand design's
attenuation figures are read again from that run's waveforms with the slope window that the column bench now
uses (doc/design_failures.rst).

| row (worst of tt, ss_cold, ff_hot) | limit | hand design | searched design | with the level shift |
|---|---|---|---|---|
| attenuation_ratio (%) | within 0.15 | -0.185 (missed) | +0.056 | +0.088 |
| trim_landing (%) | at most 0.30 | 0.252 | 0.200 | 0.200 |
| largest trim step (% of the slope) | | 0.340 | 0.277 | 0.277 |
| trim_word_range, three sigma (word) | 0 to 127 | 19.4 to 106.2 | 4.6 to 117.6 | 4.6 to 117.6 |
| trim span (% of the slope) | plus or minus 20 | 39.7 | about 32 (open) | about 32 (open) |
| noise row (uV rms) | at most 350 | 224.6 | 258.2 | 267.2 |
| noise_total_fs (uV rms) | at most 350 | 291.2 | 318.0 | 325.4 |
| first_stage_pair_headroom (V) | at least 0.1 | 0.194 | 0.257 | 0.445 |
| comparator_delay (ns) | at most 300 | 143 | 133 | 146 |
| supply_ripple_vdda (uV per mV) | at most 50 | 42.6 | 58.4 (open) | 30.4 |
| analog_power (uW) | at most 100 | 45.9 | 49.7 | 53.4 |

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: bias, ramp (written by picramp_ramp.py, which also writes the benches' unit-line drivers), input, first stage (preamp), second stage, comparator core, column, the macro, and the estimated wire loads outside the core |
| layout/ | the Magic script that draws the comparator core, and the script that plots it |
| rtl/ | picramp_sequencer (phases and the shared Gray count), picramp_capture (one column's capture and subtraction), picramp_cal (SAR trim search), picramp_unit_decoder (the trim's 127 unit lines), picramp_ctrl (the macro's control), picramp_ctrl_pair (two columns on one sequencer), and the d_cosim wrappers |
| model/ | the real-number model of the column |
| flow/ | the OpenROAD flow's configuration, constraints and post-tree repair for picramp_ctrl |
| benches/ | ngspice decks and the command benches in Python, with their measurement code |
| search/ | the corner-aware sizing search, its templates and its record |
| tests/ | Python tests of the measurement code and the search's score, the directed control test, the logic bench and reset test, the model's testbench and parameter files, d_cosim smoke decks, planted faults |
| signoff/ | both configurations, the copied limits, the crossings' corners and the pending list |
| doc/ | the datasheet and its plots, the design review, the design failures met on the way, and the corner, mismatch and crossing runs |

## Bench run times

| bench | what it runs | wall time at each corner |
|---|---|---|
| selfcal | whole macro with picramp_ctrl in d_cosim: calibration, then one conversion (166 us) | 50.1 min (tt only) |
| column | the model's parameters from the block benches, its calibration, then five conversions with picramp_conv_cosim and the trim as pins | 29.4 to 34.4 min |
| crosstalk | the model's parameters and their calibration, then three two-column decks side by side with picramp_pair_cosim | 22.8 to 24.1 min |
| model | the model's parameters, then its calibration, 30 noisy calibrations and a sweep from -1 to 600 mV, 128 conversions an LSB, in Verilator | 5.2 to 7.0 min |
| ramp | the model's parameters and calibration, then the ramp measurements | 3.2 to 6.2 min |
| power | one whole conversion | 5.0 min (tt only) |
| flow | picramp_ctrl through the OpenROAD flow, then timing at the slow and fast corners | 3.6 min (once) |
| noise, supply | the sink's calibrated word, then .noise and .ac of the comparator and of the ramp's start level and sink | 0.7 to 2.5 min each |
| logic | the logic bench and the reset test in Icarus | 48 s (once) |
| offset | one mismatch sample, 30 at tt | 4 to 7 s each |
| trimstep | one mismatch sample of the unit currents, the landing and the target word, 30 at each corner | 2 to 5 s each |
| headroom, startup, azloop | one run each | under 10 s each |
| comparator noise (signoff/picramp_comparator.toml) | .noise of the drawn core alone | under 5 s |

Each is the wall time of one run in the CI run named above (from the first to the last file that the run wrote),
single-threaded except for the crosstalk bench's three decks, while the other runs shared the machine's 8 cores.
CPU time was not recorded. Each column, crosstalk, model and ramp run first extracts the model's parameters,
about 4.5 minutes at tt on an idle machine (a model bench run outside CI): the comparator's block deck 18 s, the
sink's dc sweep about 1.5 minutes and the noise bench about 2.5. The whole CI run took 65 minutes: about 4 for the set-up, the tests and the drawn core's configuration,
50.2 for the column's rows, bounded by selfcal (one sequential run that cannot be split), and 10.9 for the
planted faults, most of it the model fault's three model runs (INL 6.36 LSB at ff_hot, caught). The logic faults
raise the logic bench's failures from 0 to 45 (gray_capture_xor_dropped) and 23 (start_accepted_in_any_phase),
and the side B auto-zero fault moves the residual offset to 20.3 mV. CI misses its 30-minute aim by about twice,
and the project's target of one hour on a clean clone by 5 minutes, with selfcal setting the floor. A landing
fails past 120 minutes.
