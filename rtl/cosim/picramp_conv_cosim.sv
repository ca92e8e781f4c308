// One column in pixel mode, the shared sequencer and one capture, with one input and one output
// vector for d_cosim. Bit order is MSB first, matching the bracketed node lists of the d_cosim instance.
module picramp_conv_cosim (
  input  logic [3:0]  in,
  output logic [17:0] out
);

  logic        az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic        flip, flipped, reset_window, signal_window, clear, latch;
  logic [9:0]  code;
  logic [10:0] count_gray;

  // finish and half_code only serve the calibration
  /* verilator lint_off PINCONNECTEMPTY */
  picramp_sequencer sequencer (
    .clk(in[3]),
    .reset(in[2]),
    .start(in[1]),
    .enable(1'b1),
    .request(1'b0),
    .calibrate(1'b0),
    .cal_flip(flip),
    .cal_flipped(flipped),
    .az,
    .pre,
    .run,
    .track,
    .sel_pix,
    .sel_cal,
    .sel_gnd,
    .count_gray,
    .reset_window,
    .signal_window,
    .clear,
    .latch,
    .done,
    .finish()
  );

  picramp_capture capture (
    .clk(in[3]),
    .reset(in[2]),
    .comp(in[0]),
    .count_gray,
    .reset_window,
    .signal_window,
    .clear,
    .latch,
    .code,
    .half_code(),
    .flip,
    .flipped
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign out = {az, pre, run, track, sel_pix, sel_cal, sel_gnd, code, done};

endmodule
