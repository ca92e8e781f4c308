// picramp_ctrl with one input vector and its outputs in ports of 32 bits or fewer for d_cosim.
// Bit order is MSB first, matching the bracketed node lists of the d_cosim instance.
// vlnggen's shim copies a port wider than 32 bits wrongly, so the 127 unit lines leave in four
// 32-bit ports. The shim lists outputs in declaration order, which the Makefile checks.
module picramp_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [24:0] out,
  output logic [31:0] units3,
  output logic [31:0] units2,
  output logic [31:0] units1,
  output logic [31:0] units0
);

  logic         az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic [9:0]   code;
  logic [6:0]   trim;
  logic [126:0] unit_on;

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
    .trim,
    .unit_on
  );

  assign out = {az, pre, run, track, sel_pix, sel_cal, sel_gnd, code, done, trim};

  // Unit k on bit k-1 of the 128, the top bit unused
  assign {units3, units2, units1, units0} = {1'b0, unit_on};

endmodule
