// picramp_conv in pixel mode with one input and one output vector for d_cosim.
// Bit order is MSB first, matching the bracketed node lists of the d_cosim instance.
module picramp_conv_cosim (
  input  logic [3:0]  in,
  output logic [17:0] out
);

  logic       az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic [9:0] code;

  // flipped, finish and half_code only serve the calibration
  /* verilator lint_off PINCONNECTEMPTY */
  picramp_conv conv (
    .clk(in[3]),
    .reset(in[2]),
    .start(in[1]),
    .enable(1'b1),
    .request(1'b0),
    .calibrate(1'b0),
    .comp(in[0]),
    .az,
    .pre,
    .run,
    .track,
    .sel_pix,
    .sel_cal,
    .sel_gnd,
    .code,
    .half_code(),
    .done,
    .flipped(),
    .finish()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign out = {az, pre, run, track, sel_pix, sel_cal, sel_gnd, code, done};

endmodule
