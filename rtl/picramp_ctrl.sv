// Control of the picramp macro: the shared sequencer and counter, one column's capture and the
// start-up slope calibration. The calibration runs from reset release and owns the sequencer until the
// trim is found. After that each rising edge of start that arrives while no conversion runs starts one
// pixel conversion, and start held high gives exactly one. The trim word also switches the ramp's 127
// unary sink units through a thermometer decoder, whose lines load only while the ramp is held in
// precharge.
module picramp_ctrl (
  input  logic         clk,
  input  logic         reset,
  input  logic         start,
  input  logic         comp,
  output logic         az,
  output logic         pre,
  output logic         run,
  output logic         track,
  output logic         sel_pix,
  output logic         sel_cal,
  output logic         sel_gnd,
  output logic [9:0]   code,
  output logic         done,
  output logic [6:0]   trim,
  output logic [126:0] unit_on
);

  localparam logic [6:0] RESET_TRIM = 7'd64;

  logic        calibrate, calibrated, request, finish, flip, flipped, seq_done;
  logic        reset_window, signal_window, clear, latch;
  logic [10:0] count_gray;
  logic [11:0] half_code;

  picramp_sequencer sequencer (
    .clk,
    .reset,
    .start,
    .enable(calibrated),
    .request,
    .calibrate,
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
    .done(seq_done),
    .finish
  );

  picramp_capture capture (
    .clk,
    .reset,
    .comp,
    .count_gray,
    .reset_window,
    .signal_window,
    .clear,
    .latch,
    .code,
    .half_code,
    .flip,
    .flipped
  );

  picramp_cal cal (
    .clk,
    .reset,
    .finish,
    .flipped,
    .half_code,
    .calibrate,
    .request,
    .calibrated,
    .trim
  );

  // Both inputs are flip-flops that never change in opposite directions on one edge, so done
  // cannot glitch.
  assign done = seq_done && calibrated;

  picramp_unit_decoder #(.RESET_TRIM(RESET_TRIM)) decoder (.clk, .reset, .pre, .trim, .unit_on);

endmodule
