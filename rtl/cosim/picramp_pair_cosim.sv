// Two columns in pixel mode on one sequencer and counter, with one input and one output vector for
// d_cosim. Bit order is MSB first, matching the bracketed node lists of the d_cosim instance.
module picramp_pair_cosim (
  input  logic [4:0]  in,
  output logic [27:0] out
);

  logic        az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic        flip_a, flipped_a, reset_window, signal_window, clear, latch;
  logic [9:0]  code_a, code_b;
  logic [10:0] count_gray;

  // finish and half_code only serve the calibration
  /* verilator lint_off PINCONNECTEMPTY */
  picramp_sequencer sequencer (
    .clk(in[4]),
    .reset(in[3]),
    .start(in[2]),
    .enable(1'b1),
    .request(1'b0),
    .calibrate(1'b0),
    .cal_flip(flip_a),
    .cal_flipped(flipped_a),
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

  // Columns
  picramp_capture capture_a (
    .clk(in[4]),
    .reset(in[3]),
    .comp(in[1]),
    .count_gray,
    .reset_window,
    .signal_window,
    .clear,
    .latch,
    .code(code_a),
    .half_code(),
    .flip(flip_a),
    .flipped(flipped_a)
  );

  picramp_capture capture_b (
    .clk(in[4]),
    .reset(in[3]),
    .comp(in[0]),
    .count_gray,
    .reset_window,
    .signal_window,
    .clear,
    .latch,
    .code(code_b),
    .half_code(),
    .flip(),
    .flipped()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign out = {az, pre, run, track, sel_pix, sel_cal, sel_gnd, code_a, code_b, done};

endmodule
