// Start-up calibration of the ramp slope. After reset is released we wait for the bias and vtop to
// settle, then search trim[6:0] from the MSB down: each trial sets one bit, runs a conversion of the
// 0.5 V calibration swing, and clears the bit again when the code, read in half counts, is below the
// threshold of 998.5 counts. The search so ends on the largest word that reads at least the
// threshold, and because the unary trim has equal steps, the threshold sits half a nominal step
// below the target of 1000 to centre the landing on it. A step whose reset conversion did not flip
// is repeated, and when all STEP_ATTEMPTS tries of one step fail the search gives up with the
// nominal trim, so done always rises (with code 1023 in that case).
module picramp_cal #(
  parameter int SETTLE_COUNTS  = 1000,
  parameter int HALF_THRESHOLD = 1997,
  parameter int STEP_ATTEMPTS  = 4
) (
  input  logic       clk,
  input  logic       reset,
  input  logic       finish,
  input  logic       flipped,
  input  logic [11:0] half_code,
  output logic       calibrate,
  output logic       request,
  output logic       calibrated,
  output logic [6:0] trim
);

  localparam logic [6:0] NOMINAL_TRIM = 7'd64;
  localparam logic [6:0] FIRST_TRIAL  = 7'b1000000;

  typedef enum logic [1:0] {
    SETTLE,
    CONVERT,
    COMPLETE
  } state_t;

  state_t                             state;
  logic                               local_reset;
  logic [$clog2(SETTLE_COUNTS)-1:0]   settle_count;
  logic [$clog2(STEP_ATTEMPTS+1)-1:0] attempts;
  logic [6:0]                         trial, decided;

  picramp_sync #(.RESET_VALUE(1'b1)) reset_sync (.clk, .reset, .d(1'b0), .q(local_reset));

  assign calibrate  = state != COMPLETE;
  assign calibrated = state == COMPLETE;
  assign decided    = half_code < 12'(HALF_THRESHOLD) ? trim & ~trial : trim;

  // Search
  // Trim resets to the first trial word (MSB set), the nominal slope.
  always_ff @(posedge clk or posedge local_reset) begin
    if (local_reset) begin
      state        <= SETTLE;
      settle_count <= '0;
      attempts     <= '0;
      trial        <= FIRST_TRIAL;
      trim         <= FIRST_TRIAL;
      request      <= 1'b0;
    end else begin
      request <= 1'b0;

      case (state)
        SETTLE:
          if (settle_count == $bits(settle_count)'(SETTLE_COUNTS - 1)) begin
            state   <= CONVERT;
            request <= 1'b1;
          end else begin
            settle_count <= settle_count + 1'b1;
          end

        CONVERT:
          if (finish && !flipped) begin
            if (attempts == $bits(attempts)'(STEP_ATTEMPTS - 1)) begin
              trim  <= NOMINAL_TRIM;
              state <= COMPLETE;
            end else begin
              attempts <= attempts + 1'b1;
              request  <= 1'b1;
            end
          end else if (finish) begin
            attempts <= '0;
            if (trial[0]) begin
              trim  <= decided;
              state <= COMPLETE;
            end else begin
              trim    <= decided | (trial >> 1);
              trial   <= trial >> 1;
              request <= 1'b1;
            end
          end

        default: ;
      endcase
    end
  end

endmodule
