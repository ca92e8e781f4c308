// One column's capture of the shared Gray count. The comparator is synchronised on the rising clock
// edge, and its first flip in the reset window and in the signal window each takes the count into a
// register of its own, with a bit that tells whether the flip came in the earlier half of that count.
// On the sequencer's latch the code is the difference of the two counts, clamped to 0 and 1023, and
// the calibration's half code is the same difference in half counts.
module picramp_capture #(
  parameter int SIGNAL_COUNTS = 1200
) (
  input  logic        clk,
  input  logic        reset,
  input  logic        comp,
  input  logic [10:0] count_gray,
  input  logic        reset_window,
  input  logic        signal_window,
  input  logic        clear,
  input  logic        latch,
  output logic [9:0]  code,
  output logic [11:0] half_code,
  output logic        flip,
  output logic        flipped
);

  logic               local_reset, comp_seen;
  logic               comp_fall_first, comp_fall_seen, comp_half;
  logic               reset_flipped, signal_flipped, reset_early, signal_early;
  logic        [10:0] reset_gray, signal_gray, reset_count, signal_count, signal_value;
  logic signed [11:0] difference;
  logic signed [12:0] half_difference;
  logic        [9:0]  next_code;

  // Synchronisers
  picramp_sync #(.RESET_VALUE(1'b1)) reset_sync (.clk, .reset, .d(1'b0), .q(local_reset));
  picramp_sync #(.RESET_VALUE(1'b0)) comp_sync (.clk, .reset, .d(comp), .q(comp_seen));

  assign flip    = comp_seen;
  assign flipped = reset_flipped;

  // Half-count sample
  // comp_half is comp as it was half a period before the sample that comp_seen holds, so at the
  // first edge where comp_seen is high, comp_half tells whether the flip came in the earlier half.
  // This is the falling-edge half of the capture. The count does not change between a falling edge
  // and the next rising edge, so a falling-edge capture would hold the same count as the rising-edge
  // one and reduces to this one early bit, which the rising-edge capture carries beside its count.
  always_ff @(negedge clk or posedge reset)
    if (reset) {comp_fall_seen, comp_fall_first} <= 2'b00;
    else       {comp_fall_seen, comp_fall_first} <= {comp_fall_first, comp};

  always_ff @(posedge clk or posedge reset)
    if (reset) comp_half <= 1'b0;
    else       comp_half <= comp_fall_seen;

  // Flip captures
  always_ff @(posedge clk or posedge local_reset) begin
    if (local_reset) begin
      reset_flipped  <= 1'b0;
      reset_gray     <= '0;
      reset_early    <= 1'b0;
      signal_flipped <= 1'b0;
      signal_gray    <= '0;
      signal_early   <= 1'b0;
    end else if (clear) begin
      reset_flipped  <= 1'b0;
      signal_flipped <= 1'b0;
    end else begin
      if (reset_window && comp_seen && !reset_flipped) begin
        reset_flipped <= 1'b1;
        reset_gray    <= count_gray;
        reset_early   <= comp_half;
      end
      if (signal_window && comp_seen && !signal_flipped) begin
        signal_flipped <= 1'b1;
        signal_gray    <= count_gray;
        signal_early   <= comp_half;
      end
    end
  end

  // Gray to binary
  // Each bit is the XOR of its Gray bit and every bit above, written as its own reduction so that
  // synthesis builds shallow trees. A chain through the bits above put ten XORs in front of the
  // subtractor and failed setup at the slow corner.
  function automatic logic [10:0] gray_to_binary(input logic [10:0] gray);
    logic [10:0] binary;
    for (int i = 0; i < 11; i++) binary[i] = ^(gray >> i);
    return binary;
  endfunction

  assign reset_count  = gray_to_binary(reset_gray);
  assign signal_count = gray_to_binary(signal_gray);

  // Code
  // A signal conversion without a flip counts its full length, so the clamp gives 1023.
  assign signal_value = signal_flipped ? signal_count : 11'(SIGNAL_COUNTS);
  assign difference   = $signed({1'b0, signal_value}) - $signed({1'b0, reset_count});

  assign next_code = !reset_flipped    ? 10'd1023
                   : difference < 0    ? 10'd0
                   : difference > 1023 ? 10'd1023
                   : difference[9:0];

  // Half code
  // Each flip is taken half a count earlier when it came in the earlier half. The early bits go in
  // inverted as the LSBs, which gives 2 * difference - signal early + reset early in one subtractor
  // beside the one of the code, not two adders behind it.
  assign half_difference = $signed({1'b0, signal_value, !(signal_flipped && signal_early)})
                           - $signed({1'b0, reset_count, !reset_early});

  always_ff @(posedge clk or posedge local_reset)
    if (local_reset) begin
      code      <= '0;
      half_code <= '0;
    end else if (latch) begin
      code      <= next_code;
      half_code <= !reset_flipped      ? 12'd4095
                 : half_difference < 0 ? 12'd0
                 : half_difference[11:0];
    end

endmodule
