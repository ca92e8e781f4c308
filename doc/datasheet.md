# picramp datasheet

picramp is one column of a single-slope ADC for a CMOS image sensor, with the ramp generator that a row of
columns shares, as a hard macro in SKY130 at 1.8 V. It converts the correlated double-sampled swing of a pixel,
up to 0.5 V, to a 10-bit code at 0.5 mV per LSB, in 18.10 us at a 100 MHz clock. At start-up it trims its own
ramp slope, so a 0.5 V swing gives code 1000 at any process corner, supply and temperature in range.

The comparator is auto-zeroed on the pixel's reset level through 200 fF coupling capacitors. Its first stage is a
low-Vt PMOS pair on an NMOS mirror, and auto-zero leaves the gates 0.2 V above the pair's drains, so the pair
stays saturated when the gates fall by the full swing, hot and at 1.62 V included. The reset and signal levels are
both converted against the same falling ramp, and the control subtracts the two counts. The
ramp is a 10 pF MIM capacitor, precharged to vtop and discharged by a cascoded NMOS sink with a 7-bit trim,
which the control decodes into 127 equal units of about 0.25% of the slope.

## Pins

| pin | direction | description |
|---|---|---|
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vccd, vssd | supply | control logic and switch drivers, same range as vdda |
| clk | input | 100 MHz |
| reset | input | active high, asynchronous; the ramp is held at vtop during reset, and calibration starts when it is released |
| start | input | a rising edge starts one conversion; ignored until calibration is done and while a conversion runs |
| vpix | analog input | pixel column, from 0 V (lowest signal level) to 1.2 V (highest reset level) |
| vcal | analog input | 0.5 V calibration level |
| iref | analog input | 5 uA reference current, sunk by the macro |
| code[9:0] | output | signal count minus reset count, clamped to 0 and 1023 |
| done | output | high while code (after calibration, also trim) is valid; falls 4 clock periods after start and rises one period after the conversion ends |
| trim[6:0] | output | calibration word; word w turns on w of the sink's 127 equal units, so the slope grows by about 0.25% of its nominal value a word |

## Conversion sequence

A conversion starts on the third rising clock edge after start rises. All times are in clock periods.

| phase | periods | what happens |
|---|---|---|
| precharge 0 | 100 | the ramp returns to vtop, and vtop's follower tracks its reference |
| drop | 64 | the ramp runs, then holds 32 mV below vtop; vtop is now held on its capacitor |
| auto-zero | 50 | both comparator inputs are closed onto their drains; Cin stores the pixel's reset level |
| lead-in | 64 | the ramp runs on, then precharge 1 lifts it back to vtop |
| precharge 1 | 100 | |
| reset conversion | 128 | the ramp runs, and the flip count is kept (about 76 periods) |
| precharge 2 | 100 | the pixel transfers its signal level |
| signal conversion | 1200 | the ramp runs again, and code is the signal count minus the reset count |

The reset level must be steady on vpix from start until the reset conversion ends, 509 periods after the edge
that samples start, and the signal level must have settled when the signal conversion begins, 100 periods later.
done rises 1810 periods after start (18.10 us). A reset conversion that never flips gives code 1023, as does a
signal that is still above the ramp after 1200 periods, and a signal above the reset level gives code 0.

## Calibration

When reset is released, the control waits 1000 periods (10 us) for the bias and vtop to settle. It then
searches the trim word from the MSB down. Each step converts the exact 0.5 V swing between vcal and vssa,
reads the code in half counts, and clears the trial bit when the code is below 998.5 counts, half a step below
the target of 1000. A word reading 999 or more is always kept and one below 998 always cleared, so the search
lands between 0.20% fast and one step less 0.10% slow. The search ends
after seven steps, about 127 us after reset is released, and done rises. A step whose reset conversion does not
flip is tried up to four times, and if every try fails the search ends with the nominal word 64 and code 1023.

The control decodes the trim word into the 127 unit lines of the ramp's sink and loads them only while the ramp
is held in precharge, so the sink never changes during a run. Word w turns on units 1 to w.

The whole chain is calibrated, so the slope also takes up the ratio of the two coupling attenuations. The ramp
then runs slightly off 50 mV/us, by the ramp_slope figure below, while the codes are right.

## Electrical characteristics

The figures come from the CI run named in the README. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). "Extracted" means the comparator core is
simulated from its drawing (capacitance only) with the bias and ramp on their schematics. "Model" means the
control RTL against the real-number model, whose parameters the same bench extracts from the transistors at
that corner. A star marks a figure that misses its limit.

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| code for a 50 mV swing (LSB) | 98 to 102 | 100 | 100 | 100 | extracted, trim from the model |
| code for 50 mV after calibration on transistors (LSB) | 98 to 102 | 101 | | | extracted, whole macro |
| code for a 250 mV swing (LSB) | 498 to 502 | 500 | 500 | 501 | extracted |
| code for a 500 mV swing (LSB) | 998 to 1002 | 1000 | 999 | 1001 | extracted |
| code for 50 mV from a 1.2 V reset level (LSB) | 98 to 102 | 100 | 100 | 100 | extracted |
| code for 50 mV down to 0 V (LSB) | 98 to 102 | 100 | 100 | 100 | extracted |
| model code minus transistor code, 50 mV (LSB) | within 2 | 0 | 0 | 0 | model and extracted |
| ramp slope error at the calibrated word (%) | within 0.5 | +0.158 | +0.206 | +0.048 | schematic, word from the model |
| trim word after calibration | | 62 | 106 | 14 | model, noise off |
| trim word after calibration, 30 runs with the noise on | | 61 to 62 | 105 to 106 | 14 to 15 | model |
| trim word range over 30 samples, mean less and plus 3 sigma | 0 to 127 | 50.8 to 71.9 | 92.9 to 117.6 | 4.6 to 23.1 | schematic |
| trim landing, largest error either side over 30 samples (%) | at most 0.30 | 0.200 | 0.200 | 0.200 | schematic |
| trim step, largest over 30 samples (% of the calibrated slope) | | 0.270 | 0.261 | 0.277 | schematic |
| calibration time from reset release (us) | at most 150 | 129.5 | 129.4 | 126.8 | model |
| INL, endpoint line (LSB) | at most 1.5 | 0.23 | 0.18 | 0.31 | model, noise on |
| DNL (LSB) | at most 0.5 | 0.27 | 0.19 | 0.23 | model, noise on |
| INL against the ideal 0.5 mV per LSB (LSB) | | 0.56 | 0.83 | 0.21 | model, noise on |
| gain error (%) | | -0.081 | -0.146 | +0.001 | model, noise on |
| input-referred noise, comparator and kT/C (uV rms) | at most 350 | 227.4 | 196.3 | 267.2 | extracted, .noise estimate |
| total noise of the CDS result, 50 mV (uV rms) | at most 350 | 243.3 | 213.0 | 282.2 | extracted, .noise estimate |
| total noise of the CDS result, full scale (uV rms) | at most 350 | 288.9 | 260.1 | 325.4 | extracted, .noise estimate |
| auto-zero loop phase margin (deg) | at least 55 | 91.3 | 88.7 | 94.7 | extracted |
| comparator delay at 50 mV/us, full scale (ns) | at most 300 | 141 | 146 | 135 | extracted |
| bias start-up after the supply ramp, every trim unit on (us) | at most 10 | 3.80 | 4.20 | 3.23 | extracted |
| reset flip count of the second of two conversions (periods) | at most 106 | 78 | 79 | 78 | extracted |
| residual offset after auto-zero, mean less and plus 3 sigma of 30 samples (mV) | within 4 | -1.23 to +0.50 | | | extracted |
| ramp start-level difference of the two conversions (uV) | within 50 | -4.6 | -1.7 | -9.5 | extracted |
| attenuation ratio error (%) | within 0.15 | +0.064 | +0.046 | +0.088 | extracted |
| analog power, one conversion (uW) | at most 100 | 53.4 | | | extracted |
| move of a full-scale result for a 1 mV ripple on vdda (uV) | at most 50 | 25.0 | 30.4 | 26.7 | extracted, .ac estimate |
| the same for vccd (uV) | at most 350 | 50.0 | 72.0 | 14.0 | extracted, .ac estimate |

CI runs the samples of the residual offset at tt, and those of the trim landing and the trim word range at every
corner. The trim spans about 32% of the slope in steps of 0.25%, narrower than the specified plus or minus 20% in
steps of 0.31%, and stands open in the README. The model's gain error is that of its own noisy calibration.

Outside the three corners, doc/corners.rst gives each block's benches at six crossings of process, supply,
temperature and passives (make crossings). Hot at 1.62 V with the slow PMOS (fs, 85 C), where the first stage
has the least room at the full-scale crossing, the column, ramp and model benches read the ramp within 0.20% of
50 mV/us, the codes for 50, 250 and 500 mV within 2 LSB, and INL 0.35 LSB or less with high and with low R and C.

![INL and DNL from the model](picramp_model_linearity.png)

The ramp's slope against the trim word is a straight line of 127 equal steps, each about 0.25% of the slope at
its corner. The 128 words span about 32% of the slope. Calibration finds the word where the line crosses
50 mV/us, near 62 at tt, 106 at ss_cold and 14 at ff_hot, and three sigma of the sink's mismatch keeps the word
between 4 and 118 at tt, ss_cold and ff_hot (trim word range above). That does not hold over the whole supply
and temperature range. At ss, 1.62 V, 85 C with high R and C three sigma of the word reaches the top of the trim,
and at ff, 1.98 V, -20 C with low R and C it reaches the bottom, so calibration can run out of range there. The
cause is the trim's span, which is narrower than specified. The same span leaves little room for an error of the
reference current (below).

![ramp slope against trim word](picramp_trim_slope.png)

## Noise

Noise is an estimate from .noise, because ngspice's devices are silent in a transient run. The CDS result
carries three terms, which add in quadrature: the comparator and the kT/C of both coupling capacitors over
both conversions (the noise row), the difference of the ramp's start levels at precharges 1 and 2, and the
sink's current noise integrated over both conversions, with the sink at the word that the calibration reaches at
each corner (61, 104 and 13 in the noise bench) and over the ramp node's own capacitance. Only the sink term grows
with the swing.

| term (uV rms, referred to vpix) | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator and kT/C | 227.4 | 196.3 | 267.2 |
| ramp start level | 45.3 | 39.8 | 52.4 |
| sink, 50 mV swing | 74 | 72 | 74 |
| sink, full scale | 172 | 166 | 178 |
| total, 50 mV swing | 243.3 | 213.0 | 282.2 |
| total, full scale | 288.9 | 260.1 | 325.4 |

![noise by term and corner](picramp_noise_terms.png)

## Power and area

At tt the macro draws 24.7 uA from vdda over a whole conversion, plus the 5 uA reference, 53.4 uW in all
(power bench, each block on its own ammeter):

| block | power at tt (uW) |
|---|---|
| bias, with vtop's follower, which also charges the ramp at each precharge, and the sink's 2 uA chain | 22.0 |
| comparator, with the first stage's two 1 uA level shifts | 22.4 |
| ramp (its vdda pin carries only well and bulk current) | 0.0 |
| 5 uA reference at vdda | 9.0 |
| switch drivers, from vccd | 0.035 |

The drawn comparator core (input mux, Cin, Cramp, both auto-zero switches, first and second stage) is 2624 um2
and passes DRC and LVS. The bias, the ramp and the control are not drawn yet. The control alone, through the
stock OpenROAD flow on sky130hd (flow bench of the same CI run), places 1,753 instances, tap cells included and
fill cells not, 253 of them flip-flops (127 hold the unit lines), on a 36,470 um2 die and meets 100 MHz with a 5%
derate at the slow and fast corners with no routing violation.

![comparator core](picramp_comparator_layout.png)

## Integration

- Supplies: vdda and vccd from 1.62 to 1.98 V. The noise figures assume quiet supplies. A 1 mV ripple on vdda
  moves a full-scale result by up to 30 uV (worst over 1 kHz to 10 MHz at ss_cold; 16 to 20 uV at 100 kHz and
  1 MHz at every corner, supply bench), most of it through the comparator. vtop's follower takes its drain from a
  native cascode whose gate holds a sample of vdda taken with the follower's gate, so little of the ripple
  reaches the ramp's start level. A 1 mV ripple on vccd moves the result by up to 72 uV (41 uV at 1 MHz at
  ss_cold), because the 127 unit lines are the decoder's standard-cell outputs on vccd and the ripple reaches the
  sink's switch gates. Both are well under the 350 uV noise row, but a ramp is shared by a row of columns, so
  supply ripple shows as row noise, and a quiet vccd for the control matters as much as a quiet vdda.
- Reference: a 5 uA current into iref. The benches drive it from an ideal source with 10 Mohm and 1 pF, and
  its own noise and drift are not in the figures above. The sink and vtop scale with it, and the trim range takes
  up its error: three sigma of the sink's mismatch leaves about 9 words of 1.34 nA at the top of the range at
  ss_cold and about 5 words of 1.15 nA at the bottom at ff_hot (trimstep bench). Counted from the current that
  reaches the pin through the benches' 10 Mohm source, which at the pin's level takes roughly 1.3% of the 5 uA,
  iref may sit only about 2% below it at ss_cold before the calibration runs out of range. With exactly 5 uA
  into the pin, little or no room is left above 5 uA at ff_hot. This is the price of the searched unit's
  narrower span (README).
- Pixel: the benches drive vpix through 5 kohm and a 2 pF column line. vpix may run from 0 V to 1.2 V, with a
  swing of up to 0.5 V below the reset level. The reset level must be steady from start until the reset
  conversion ends.
- Calibration level: 0.5 V on vcal, also through 5 kohm and 2 pF. Its accuracy sets the gain of every column
  that shares the ramp.
- After reset is released, wait for done before the first start. Calibration runs only after reset, so a
  large change of supply or temperature needs a new reset to retrim the slope.

## Tiling

In a column array one sequencer and one counter serve the row, and each column keeps only its comparator, its
coupling capacitors and a capture of the shared count. The control RTL is built that way already:
picramp_sequencer runs the phases and the count, picramp_capture is one column's part, and picramp_ctrl_pair
puts two columns on one sequencer, with the calibration on column A. The sequencer drives these lines to every
column, each from a flip-flop.

| line | width | meaning |
|---|---|---|
| count_gray | 11 | the phase count in Gray code, so one bit changes a period and a column that captures it on a change is off by at most one count |
| reset_window, signal_window | 1 each | high through the reset and the signal conversion |
| clear | 1 | one period after a conversion is accepted, clears the column's flips |
| latch | 1 | one period after a conversion ends, loads code and the calibration's half code |
| az, pre, run, track, sel_pix, sel_cal, sel_gnd | 1 each | the switch controls, as for one column |

The column synchronises its comparator on the rising edge and samples it on the falling edge too. It captures
the count at the first rising edge that sees the flip, with one bit that says whether the flip came in the
earlier half of that count, so the calibration keeps its half-count resolution. A falling-edge capture would
hold the same count, because the count only moves on rising edges. In the flow bench of that run the capture
paths have 7.88 ns of setup slack at the slow corner and 0.24 ns of hold slack at the fast corner, so the count
may reach a far column up to about 7 ns late before a capture needs a retiming flip-flop.

The ramp is shared as well, and each column loads it. The crosstalk bench puts two columns (comparators
extracted, bias and ramp on schematic) on one bias, ramp and sequencer, converts full scale on one and 50 mV on the other and then the other way round, and compares each
column with the same deck in which the other column stays quiet (CI run named in the README).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| crosstalk, largest move of a column's CDS interval (LSB), project row at most 1 | 3.29 * | 3.09 * | 3.38 * |
| full-scale code with the other column flipping at 50 mV, and with it quiet | 1012, 1009 | 1010, 1007 | 1015, 1011 |
| move of the 50 mV column, whose reset flip comes second (LSB) | +0.12 | +0.16 | +0.08 |
| a second column's static load on the ramp (fF) | 99 | 105 | 101 |
| other column's load growth in the first 2 us after its flip (fF) | 18.7 | 20.2 | 16.0 |
| kick of the other column's decision on the ramp (fC) | 1.01 | 1.18 | 0.79 |
| held ramp's lift at auto-zero a column, first conversion after reset (mV) | 0.55 | -1.21 | 8.55 |
| the same in later conversions (mV) | 0.00 | -0.05 | 0.24 |
| full-scale column's reset flip in the first conversion after reset (counts) | 75 | 83 | 42 |

A second column adds about 100 fF to the 10 pF ramp node and slows the ramp by about 1%. About 8 fF of that is
the grounded shield between the level-shift resistors and the coupling capacitors' bottom plates. Calibration
takes the slow-down out, but only within the trim's range: at ss_cold three sigma of the word reaches 117.6 of
127, so this ramp has about 2.4% of slope left, enough for about two more columns. A row needs a ramp whose fixed
sink part is scaled with the row's capacitance (10 pF plus 100 fF a column).

A column whose comparator has flipped keeps loading the ramp more as the ramp runs on past its crossing, by 16
to 20 fF within 2 us and more after, and its decision kicks the ramp by about 1 fC. A full-scale conversion so
reads about 3 LSB high when another column flips well before it on this ramp, which misses the project's 1 LSB
row, and each further such column adds about as much. On a ramp whose capacitance is mostly the columns' own
100 fF each, a row in which a fraction m of the columns is dark moves a bright column by about m times the
growth over 100 fF of the last 0.45 V of its conversion, some 85 LSB for half a row from the first 2 us' growth
alone. The macro must therefore not be tiled on one ramp until the comparator keeps its load after it flips (see
the README's open items).

The ramp is held at high impedance during auto-zero, and each column's gate_b step lifts it. The largest lift
is in the first conversion after reset at ff_hot, 8.5 mV a column, which with both columns brings the reset
flip from about 78 to 42 counts. The reset conversion has about 37 mV of ramp above the auto-zero point, so
about four columns use it up in the first conversion, which is the calibration's first step and is repeated
when its reset conversion does not flip. At ss_cold the first lift goes the other way (-1.21 mV a column) and
moves the reset flip later, so about ten columns reach the 106-count budget of the reset window. In later
conversions the lift is 0.24 mV a column or less, and the same 37 mV would take more than a hundred columns. A
ramp that drives a real row should be driven from a low-impedance level during auto-zero.

Every bench drives iref from a quiet source. The noise bench refers the sink's own current noise to iref: a
white density of 7.5, 7.2 and 7.8 pA per root hertz on iref at tt, ss_cold and ff_hot adds as much as the
sink's own term at full scale, which would take the full-scale total from 288.9, 260.1 and 325.4 uV to about
336, 309 and 371 uV. The reference should therefore carry well under that, or be filtered before
the macro, since its noise is common to every column of the row.

## How the plots were made

`make plots` runs doc/plot_datasheet.py on the output of the last `signoff run signoff/picramp.toml` (in
build/signoff/picramp) and writes the three PNG files. The ones here were made from the CI run that the README
names. The linearity plot reads the model bench's code record
at each corner, the trim plot the sink currents and ramp capacitance that the ramp bench extracted, and the
noise plot the noise bench's logs. The layout image comes from layout/plot_layout.py.
