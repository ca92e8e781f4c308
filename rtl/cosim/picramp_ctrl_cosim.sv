// picramp_ctrl with one input and one output vector for d_cosim.
// Bit order is MSB first, matching the bracketed node lists of the d_cosim instance.
module picramp_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [24:0] out
);

  logic       az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic [9:0] code;
  logic [6:0] trim;

  picramp_ctrl ctrl (
    .clk(in[3]),
    .reset(in[2]),
    .start(in[1]),
    .comp(in[0]),
    .az,
    .pre,
    .run,
    .track,
    .sel_pix,
    .sel_cal,
    .sel_gnd,
    .code,
    .done,
    .trim
  );

  assign out = {az, pre, run, track, sel_pix, sel_cal, sel_gnd, code, done, trim};

endmodule
