// Thermometer decoder of the trim word onto the ramp sink's 127 unit lines.
module picramp_unit_decoder #(
  parameter logic [6:0] RESET_TRIM = 7'd64
) (
  input  logic         clk,
  input  logic         reset,
  input  logic         pre,
  input  logic [6:0]   trim,
  output logic [126:0] unit_on
);

  logic local_reset;

  // Unit k (bit k-1) is on for every word of k or more. The lines load only while pre is high, so
  // the sink never changes during a run. Trim moves only in idle, long before precharge 0 ends.
  function automatic logic [126:0] thermometer(input logic [6:0] word);
    logic [126:0] lines;
    for (int unit = 0; unit < 127; unit++) lines[unit] = 7'(unit) < word;
    return lines;
  endfunction

  picramp_sync #(.RESET_VALUE(1'b1)) reset_sync (.clk, .reset, .d(1'b0), .q(local_reset));

  always_ff @(posedge clk or posedge local_reset)
    if (local_reset) unit_on <= thermometer(RESET_TRIM);
    else if (pre)    unit_on <= thermometer(trim);

endmodule
