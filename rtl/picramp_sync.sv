// Two-flop synchroniser with an asynchronous reset.
module picramp_sync #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic reset,
  input  logic d,
  output logic q
);

  logic first;

  always_ff @(posedge clk or posedge reset)
    if (reset) {q, first} <= {2{RESET_VALUE}};
    else       {q, first} <= {first, d};

endmodule
