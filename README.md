# picramp

picramp is one column of a single-slope ADC for a CMOS image sensor, together with the ramp that a row of
such columns shares, as a hard macro in SKY130 at 1.8 V. It converts the correlated-double-sampled swing of a
pixel, up to 0.5 V, to a 10-bit code at 0.5 mV per LSB. The comparator is auto-zeroed on the pixel's reset
level, the reset and signal levels are both converted against the same falling ramp, and the counter subtracts
the two counts. At start-up the control trims the ramp slope by a successive-approximation search until a
0.5 V calibration swing converts to code 1000.

Every analog block is still a schematic: hand-written SPICE subcircuits on the SKY130 devices, with junction
areas and estimated wire loads. The control is synthesisable SystemVerilog, run in ngspice through d_cosim
with Verilator.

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
                 ^  ^   (10 pF    | 210 fF |   +--------+                        |
           trim[6:0] pre,run MIM)  +--------+                                     |
                 |  |                                                             |
             +---+--+---------------------------------------------------------+  |
   clk  ---> | picramp_ctrl: sequencer, 11-bit counter, CDS subtraction, SAR  |<-+
   reset --> | trim register                                                  |
   start --> |                                   -> code[9:0], done, trim[6:0]|
             +----------------------------------------------------------------+
```

## Results

Figures come from `signoff sim` runs of each bench on the schematic, one corner at a time, before the CI run
that ends this work. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot
(ff, 1.98 V, 85 C, low R and C). A figure that misses its limit is marked with a star and stands in
signoff/pending.

RESULTS_TABLE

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
| trim[6:0] | output | calibration word; word 64 is the nominal slope |

The reset level must be steady on vpix from start until the reset conversion ends, 509 clock periods after
the rising clock edge that samples start, and the signal level must have settled when the signal conversion
begins, 100 periods later. A conversion takes 1806 periods (18.06 us). Its phases are precharge 0 (100 counts), drop (64), auto-zero (50), lead-in (64), precharge 1
(100), reset conversion (128), precharge 2 (100) and signal conversion (1200).

## Use

Two commands set up everything on a fresh machine. The first runs one CDS conversion at typical and prints its
codes; the second runs every test and the sign-off.

    make convert
    make test

`make test` is what CI runs (`.ci/run`). It installs the pinned Python packages, builds the Verilator models
for d_cosim, runs the Python tests of the project's measurements, the directed test of the control in Icarus,
the d_cosim smoke decks, prints signoff/pending and then runs `signoff run signoff/picramp.toml`.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45, Verilator,
Icarus Verilog, Yosys, Python 3 and the SKY130 kit under PDK_ROOT. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the
state of this first cut.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: bias, ramp, input, first stage (preamp), second stage, comparator, column, the macro, and the estimated wire loads |
| rtl/ | picramp_conv (sequencer and counter), picramp_cal (SAR trim search), picramp_ctrl (their top), and the d_cosim wrappers |
| benches/ | ngspice decks and the command benches in Python, with their measurement code |
| tests/ | Python tests of the measurement code, the directed control test, d_cosim smoke decks, planted faults |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | the design review and the design failures met on the way |

## Bench run times

CPU time of one run at tt on one thread, from the runs named in the results.

BENCH_TIMES
