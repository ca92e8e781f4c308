// Control of two columns that share one sequencer, counter, ramp trim and unit decoder. Column A's
// capture also serves the start-up calibration, as in picramp_ctrl, and column B only captures the
// broadcast count at its own flips. Both codes are latched on the same edge, so one done serves both.
module picramp_ctrl_pair (
  input  logic         clk,
  input  logic         reset,
  input  logic         start,
  input  logic         comp_a,
  input  logic         comp_b,
  output logic         az,
  output logic         pre,
  output logic         run,
  output logic         track,
  output logic         sel_pix,
  output logic         sel_cal,
  output logic         sel_gnd,
  output logic [9:0]   code_a,
  output logic [9:0]   code_b,
  output logic         done,
  output logic [6:0]   trim,
  output logic [126:0] unit_on
);

  localparam logic [6:0] RESET_TRIM = 7'd64;

  logic        calibrate, calibrated, request, finish, flip_a, flipped_a, seq_done;
  logic        reset_window, signal_window, clear, latch;
  logic [10:0] count_gray;
  logic [11:0] half_code_a;

  picramp_sequencer sequencer (
    .clk,
    .reset,
    .start,
    .enable(calibrated),
    .request,
    .calibrate,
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
    .done(seq_done),
    .finish
  );

  // Columns
  picramp_capture capture_a (
    .clk,
    .reset,
    .comp(comp_a),
    .count_gray,
    .reset_window,
    .signal_window,
    .clear,
    .latch,
    .code(code_a),
    .half_code(half_code_a),
    .flip(flip_a),
    .flipped(flipped_a)
  );

  /* verilator lint_off PINCONNECTEMPTY */
  picramp_capture capture_b (
    .clk,
    .reset,
    .comp(comp_b),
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

  picramp_cal cal (
    .clk,
    .reset,
    .finish,
    .flipped(flipped_a),
    .half_code(half_code_a),
    .calibrate,
    .request,
    .calibrated,
    .trim
  );

  assign done = seq_done && calibrated;

  picramp_unit_decoder #(.RESET_TRIM(RESET_TRIM)) decoder (.clk, .reset, .pre, .trim, .unit_on);

endmodule
