// Control of the picramp macro: the conversion sequencer and the start-up slope calibration. The
// calibration runs from reset release and owns the sequencer until the trim is found. After that
// each rising edge of start that arrives while no conversion runs starts one pixel conversion, and
// start held high gives exactly one.
module picramp_ctrl (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       comp,
  output logic       az,
  output logic       pre,
  output logic       run,
  output logic       track,
  output logic       sel_pix,
  output logic       sel_cal,
  output logic       sel_gnd,
  output logic [9:0] code,
  output logic       done,
  output logic [6:0] trim
);

  logic        calibrate, calibrated, request, finish, flipped, conv_done;
  logic [11:0] half_code;

  picramp_conv conv (
    .clk,
    .reset,
    .start,
    .enable(calibrated),
    .request,
    .calibrate,
    .comp,
    .az,
    .pre,
    .run,
    .track,
    .sel_pix,
    .sel_cal,
    .sel_gnd,
    .code,
    .half_code,
    .done(conv_done),
    .flipped,
    .finish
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
  assign done = conv_done && calibrated;

endmodule
