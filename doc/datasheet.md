# picramp datasheet

picramp is one column of a single-slope ADC for a CMOS image sensor, with the ramp generator that a row of
columns shares, as a hard macro in SKY130 at 1.8 V. It converts the correlated double-sampled swing of a pixel,
up to 0.5 V, to a 10-bit code at 0.5 mV per LSB, in 18.09 us at a 100 MHz clock. At start-up it trims its own
ramp slope, so a 0.5 V swing gives code 1000 at any process corner, supply and temperature in range.

The comparator is auto-zeroed on the pixel's reset level through 250 fF coupling capacitors. The reset and
signal levels are both converted against the same falling ramp, and the control subtracts the two counts. The
ramp is a 10 pF MIM capacitor, precharged to vtop and discharged by a cascoded NMOS sink with a 7-bit trim,
which the control decodes into 127 equal units of about 0.31% of the slope.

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
| done | output | high while code (after calibration, also trim) is valid; falls 3 clock periods after start and rises when the conversion ends |
| trim[6:0] | output | calibration word; word w turns on w of the sink's 127 equal units, so the slope grows by about 0.31% of its nominal value a word |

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
done rises 1809 periods after start (18.09 us). A reset conversion that never flips gives code 1023, as does a
signal that is still above the ramp after 1200 periods, and a signal above the reset level gives code 0.

## Calibration

When reset is released, the control waits 1000 periods (10 us) for the bias and vtop to settle. It then
searches the trim word from the MSB down. Each step converts the exact 0.5 V swing between vcal and vssa,
reads the code in half counts, and clears the trial bit when the code is below 998.5 counts, half a step below
the target of 1000. A word reading 999 or more is always kept and one below 998 always cleared, so the search
lands between 0.20% fast and one step less 0.10% slow. The search ends
after seven steps, about 127 us after reset is released, and done rises. A step whose reset conversion does not
flip is tried up to four times, and if every try fails the search ends with the nominal word 64 and code 1023.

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
| code for a 50 mV swing (LSB) | 98 to 102 | 100 | 100 | 99 | extracted, trim from the model |
| code for 50 mV after calibration on transistors (LSB) | 98 to 102 | 99 | | | extracted, whole macro |
| code for a 250 mV swing (LSB) | 498 to 502 | 500 | 499 | 498 | extracted |
| code for a 500 mV swing (LSB) | 998 to 1002 | 1000 | 1000 | 998 | extracted |
| code for 50 mV from a 1.2 V reset level (LSB) | 98 to 102 | 100 | 100 | 100 | extracted |
| code for 50 mV down to 0 V (LSB) | 98 to 102 | 100 | 100 | 100 | extracted |
| model code minus transistor code, 50 mV (LSB) | within 2 | 0 | 0 | 1 | model and extracted |
| ramp slope error at the calibrated word (%) | within 0.5 | -0.224 | -0.176 | +0.193 | schematic, word from the model |
| trim word after calibration | | 57 | 104 | 18 | model, noise off |
| trim word range over 30 samples, mean less and plus 3 sigma | 0 to 127 | 47.8 to 66.6 | 93.7 to 114.2 | 9.1 to 24.0 | schematic |
| calibration time from reset release (us) | at most 150 | 129.1 | 129.1 | 126.1 | model |
| INL, endpoint line (LSB) | at most 1.5 | 0.46 | 0.20 | 0.55 | model, noise on |
| DNL (LSB) | at most 0.5 | 0.21 | 0.23 | 0.24 | model, noise on |
| INL against the ideal 0.5 mV per LSB (LSB) | | 1.17 | 0.33 | 0.55 | model, noise on |
| gain error (%) | | -0.191 | +0.030 | -0.030 | model, noise on |
| input-referred noise, comparator and kT/C (uV rms) | at most 350 | 192.8 | 167.5 | 224.6 | extracted, .noise estimate |
| total noise of the CDS result, 50 mV (uV rms) | at most 350 | 210.6 | 184.9 | 242.9 | extracted, .noise estimate |
| total noise of the CDS result, full scale (uV rms) | at most 350 | 270.3 | 248.0 | 299.4 | extracted, .noise estimate |
| residual offset after auto-zero, mean less and plus 3 sigma of 30 samples (mV) | within 4 | -1.16 to +0.06 | | | extracted |
| auto-zero loop phase margin (deg) | at least 55 | 87.1 | 86.8 | 87.1 | extracted |
| comparator delay at 50 mV/us, full scale (ns) | at most 300 | 116 | 117 | 143 | extracted |
| bias start-up after the supply ramp (us) | at most 10 | 4.43 | 4.83 | 4.02 | extracted |
| reset flip count after a full-scale conversion (periods) | at most 106 | 76 | 77 | 76 | extracted |
| ramp start-level difference of the two conversions (uV) | within 50 | -9.0 | -3.1 | -25.9 | extracted |
| attenuation ratio error (%) | within 0.15 | -0.142 | -0.163 * | -0.150 * | extracted |
| trim landing, largest over 30 samples (%) | at most 0.35 | 0.372 * | 0.364 * | 0.373 * | schematic |
| analog power, one conversion (uW) | at most 100 | 44.1 | | | extracted |
| move of a full-scale result for a 1 mV ripple on vdda (uV) | at most 350 | 152 | 166 | 149 | extracted, .ac estimate |
| the same for vccd (uV) | at most 350 | 2.3 | 1.7 | 2.6 | extracted, .ac estimate |

CI runs the samples of the residual offset and the trim landing at tt, and those of the trim word range at every corner (doc/corners.rst has the rest). The trim's sub-binary
steps are 0.35 to 0.37% of the slope, not the 0.31% specified, so the landing row misses at every corner
(doc/design_failures.rst). The model's gain error is that of its own noisy calibration, which lands one word high
at tt (58 against 57 with the noise off) and on the noise-off words at ss_cold and ff_hot. The attenuation ratio
misses at 50 mV at ss_cold and ff_hot, mostly through the comparator's delay, which differs between the reset
and signal conversions (README, doc/design_failures.rst). The codes at 250 mV and 500 mV at ff_hot sit at the
low edge of their rows, where the calibration left the ramp 0.19% fast.

![INL and DNL from the model](picramp_model_linearity.png)

The ramp's slope against the trim word is nearly straight, 0.35 to 0.37% a step, and the 128 words span about
37.5% of the slope at every corner, against the specified plus or minus 20%. Calibration finds the word where the
line crosses 50 mV/us, near 57 at tt, 104 at ss_cold and 18 at ff_hot, and three sigma of the sink's mismatch
keeps the word between 9 and 115 at every corner (trim word range above).

![ramp slope against trim word](picramp_trim_slope.png)

## Noise

Noise is an estimate from .noise, because ngspice's devices are silent in a transient run. The CDS result
carries three terms, which add in quadrature: the comparator and the kT/C of both coupling capacitors over
both conversions (the noise row), the difference of the ramp's start levels at precharges 1 and 2, and the
sink's current noise integrated over both conversions, with the sink at the word that the calibration reaches at
each corner (57, 104 and 17 in the noise bench) and over the ramp node's own capacitance. Only the sink term grows
with the swing.

| term (uV rms, referred to vpix) | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator and kT/C | 192.8 | 167.5 | 224.6 |
| ramp start level | 44.4 | 37.9 | 52.8 |
| sink, 50 mV swing | 72 | 68 | 76 |
| sink, full scale | 184 | 179 | 191 |
| total, 50 mV swing | 210.6 | 184.9 | 242.9 |
| total, full scale | 270.3 | 248.0 | 299.4 |

![noise by term and corner](picramp_noise_terms.png)

## Power and area

At tt the macro draws 19.5 uA from vdda over a whole conversion, plus the 5 uA reference, 44.1 uW in all
(power bench, each block on its own ammeter):

| block | power at tt (uW) |
|---|---|
| bias, with vtop's follower, which also charges the ramp at each precharge, and the sink's 2 uA chain | 20.0 |
| comparator | 15.0 |
| ramp (its vdda pin carries only well and bulk current) | 0.0 |
| 5 uA reference at vdda | 9.0 |
| switch drivers, from vccd | 0.035 |

The drawn comparator core (input mux, Cin, Cramp, both auto-zero switches, first and second stage) is 2462 um2
and passes DRC and LVS. The bias, the ramp and the control are not drawn yet. The control alone, through the
stock OpenROAD flow on sky130hd (flow bench of the same CI run), places 782 instances, tap cells included and
fill cells not, on an 18,400 um2 die and meets 100 MHz with a 5% derate at the slow and fast corners with no routing
violation.

![comparator core](picramp_comparator_layout.png)

## Integration

- Supplies: vdda and vccd from 1.62 to 1.98 V. The noise figures assume quiet supplies. A 1 mV ripple on vdda
  moves a full-scale result by up to about 150 uV (worst over 1 kHz to 10 MHz, 100 uV at 100 kHz and 15 uV at
  10 kHz, supply bench at tt), mostly because the ripple reaches the ramp's start level, which the two
  precharges copy at different times. Keep vdda's ripple well under 1 mV between the two precharges of a conversion. A 1 mV ripple on
  vccd moves the result by under 2.1 uV.
- Reference: a 5 uA current into iref. The benches drive it from an ideal source with 10 Mohm and 1 pF, and
  its own noise and drift are not in the figures above.
- Pixel: the benches drive vpix through 5 kohm and a 2 pF column line. vpix may run from 0 V to 1.2 V, with a
  swing of up to 0.5 V below the reset level. The reset level must be steady from start until the reset
  conversion ends.
- Calibration level: 0.5 V on vcal, also through 5 kohm and 2 pF. Its accuracy sets the gain of every column
  that shares the ramp.
- After reset is released, wait for done before the first start. Calibration runs only after reset, so a
  large change of supply or temperature needs a new reset to retrim the slope.

## How the plots were made

`make plots` runs doc/plot_datasheet.py on the output of the last `signoff run signoff/picramp.toml` (in
build/signoff/picramp) and writes the three PNG files. The ones here were made from the CI run of commit 93765f6
that the README names. The linearity plot reads the model bench's code record
at each corner, the trim plot the sink currents and ramp capacitance that the ramp bench extracted, and the
noise plot the noise bench's logs. The layout image comes from layout/plot_layout.py.
