// Conversion sequencer of one column. Each conversion precharges, drops and auto-zeroes, runs the
// lead-in, then times the comparator flip in a reset conversion and in a signal conversion, and the
// code is the difference of the two counts. A conversion starts on a rising edge of start while
// enabled and idle, or on a request from the calibration, whose mode selects vcal and ground and
// ends the signal conversion at the flip. The flip is also sampled on the falling clock edge, which
// gives the calibration a code in half counts. Reset is active high and asynchronous, and its
// release is synchronised to clk.
module picramp_conv #(
  parameter int PRECHARGE0_COUNTS = 100,
  parameter int DROP_COUNTS       = 64,
  parameter int AUTOZERO_COUNTS   = 50,
  parameter int LEADIN_COUNTS     = 64,
  parameter int PRECHARGE1_COUNTS = 100,
  parameter int RESET_COUNTS      = 128,
  parameter int PRECHARGE2_COUNTS = 100,
  parameter int SIGNAL_COUNTS     = 1200
) (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       enable,
  input  logic       request,
  input  logic       calibrate,
  input  logic       comp,
  output logic       az,
  output logic       pre,
  output logic       run,
  output logic       track,
  output logic       sel_pix,
  output logic       sel_cal,
  output logic       sel_gnd,
  output logic [9:0] code,
  output logic [11:0] half_code,
  output logic       done,
  output logic       flipped,
  output logic       finish
);

  typedef enum logic [3:0] {
    IDLE,
    PRECHARGE0,
    DROP,
    AUTOZERO,
    LEADIN,
    PRECHARGE1,
    RESET_CONV,
    PRECHARGE2,
    SIGNAL_CONV
  } phase_t;

  phase_t             phase, next_phase;
  logic        [10:0] count, next_count, phase_length;
  logic        [10:0] reset_count, signal_count, signal_value;
  logic               reset_flipped, signal_flipped;
  logic               reset_early, signal_early;
  logic               local_reset, start_seen, start_last, comp_seen;
  logic               comp_fall_first, comp_fall_seen, comp_half;
  logic               accept, phase_end, conversion_end;
  logic               next_precharge, next_run, next_signal_side;
  logic signed [11:0] difference;
  logic signed [12:0] half_difference;
  logic        [9:0]  next_code;

  // Synchronisers
  picramp_sync #(.RESET_VALUE(1'b1)) reset_sync (.clk, .reset, .d(1'b0), .q(local_reset));
  picramp_sync #(.RESET_VALUE(1'b1)) start_sync (.clk, .reset, .d(start), .q(start_seen));
  picramp_sync #(.RESET_VALUE(1'b0)) comp_sync (.clk, .reset, .d(comp), .q(comp_seen));

  // Half-count capture
  // comp_half is comp as it was half a period before the sample that comp_seen holds, so at the
  // first edge where comp_seen is high, comp_half tells whether the flip came in the earlier half.
  always_ff @(negedge clk or posedge reset)
    if (reset) {comp_fall_seen, comp_fall_first} <= 2'b00;
    else       {comp_fall_seen, comp_fall_first} <= {comp_fall_first, comp};

  always_ff @(posedge clk or posedge reset)
    if (reset) comp_half <= 1'b0;
    else       comp_half <= comp_fall_seen;

  // Start edge
  // Precharge 0 begins on the third rising clk edge after start rises. The detector runs in every
  // state, so an edge seen during a conversion or before calibration ends is dropped, not queued.
  always_ff @(posedge clk or posedge local_reset)
    if (local_reset) start_last <= 1'b1;
    else             start_last <= start_seen;

  assign accept = phase == IDLE && (request || (enable && start_seen && !start_last));

  // Phase timing
  always_comb begin
    case (phase)
      PRECHARGE0:  phase_length = 11'(PRECHARGE0_COUNTS);
      DROP:        phase_length = 11'(DROP_COUNTS);
      AUTOZERO:    phase_length = 11'(AUTOZERO_COUNTS);
      LEADIN:      phase_length = 11'(LEADIN_COUNTS);
      PRECHARGE1:  phase_length = 11'(PRECHARGE1_COUNTS);
      RESET_CONV:  phase_length = 11'(RESET_COUNTS);
      PRECHARGE2:  phase_length = 11'(PRECHARGE2_COUNTS);
      SIGNAL_CONV: phase_length = 11'(SIGNAL_COUNTS);
      default:     phase_length = 11'd1;
    endcase
  end

  assign phase_end = count == phase_length - 11'd1;

  always_comb begin
    next_phase     = phase;
    next_count     = count + 11'd1;
    conversion_end = 1'b0;

    case (phase)
      IDLE: begin
        next_count = '0;
        if (accept) next_phase = PRECHARGE0;
      end
      PRECHARGE0: if (phase_end) next_phase = DROP;
      DROP:       if (phase_end) next_phase = AUTOZERO;
      AUTOZERO:   if (phase_end) next_phase = LEADIN;
      LEADIN:     if (phase_end) next_phase = PRECHARGE1;
      PRECHARGE1: if (phase_end) next_phase = RESET_CONV;
      // A calibration step whose reset conversion did not flip is dropped here, since the
      // calibration repeats it and the signal conversion would only cost time.
      RESET_CONV:
        if (phase_end) begin
          if (calibrate && !reset_flipped && !comp_seen) begin
            next_phase     = IDLE;
            conversion_end = 1'b1;
          end else begin
            next_phase = PRECHARGE2;
          end
        end
      PRECHARGE2: if (phase_end) next_phase = SIGNAL_CONV;
      SIGNAL_CONV:
        if (phase_end || (calibrate && comp_seen)) begin
          next_phase     = IDLE;
          conversion_end = 1'b1;
        end
      default: next_phase = IDLE;
    endcase

    if (next_phase != phase) next_count = '0;
  end

  // Flip counts
  always_ff @(posedge clk or posedge local_reset) begin
    if (local_reset) begin
      reset_flipped  <= 1'b0;
      reset_count    <= '0;
      reset_early    <= 1'b0;
      signal_flipped <= 1'b0;
      signal_count   <= '0;
    end else if (accept) begin
      reset_flipped  <= 1'b0;
      signal_flipped <= 1'b0;
    end else begin
      if (phase == RESET_CONV && comp_seen && !reset_flipped) begin
        reset_flipped <= 1'b1;
        reset_count   <= count;
        reset_early   <= comp_half;
      end
      if (phase == SIGNAL_CONV && comp_seen && !signal_flipped) begin
        signal_flipped <= 1'b1;
        signal_count   <= count;
      end
    end
  end

  assign flipped = reset_flipped;

  // Code
  // A signal conversion without a flip counts its full length, so the clamp gives 1023.
  always_comb begin
    if (signal_flipped) signal_value = signal_count;
    else if (comp_seen) signal_value = count;
    else                signal_value = 11'(SIGNAL_COUNTS);
  end

  assign difference = $signed({1'b0, signal_value}) - $signed({1'b0, reset_count});

  assign next_code = !reset_flipped    ? 10'd1023
                   : difference < 0     ? 10'd0
                   : difference > 1023  ? 10'd1023
                   : difference[9:0];

  // Calibration code in half counts
  // Each flip is taken half a count earlier when it came in the earlier half. Only the calibration
  // reads it, and its signal conversion ends on the edge that sees the flip.
  assign signal_early = comp_seen && !signal_flipped && comp_half;
  assign half_difference = $signed({difference, 1'b0}) - $signed({12'd0, signal_early})
                           + $signed({12'd0, reset_early});

  always_ff @(posedge clk or posedge local_reset)
    if (local_reset)         half_code <= '0;
    else if (conversion_end) half_code <= !reset_flipped      ? 12'd4095
                                        : half_difference < 0 ? 12'd0
                                        : half_difference[11:0];

  // Sequencer and outputs
  assign next_precharge = next_phase == IDLE || next_phase == PRECHARGE0
                          || next_phase == PRECHARGE1 || next_phase == PRECHARGE2;
  assign next_run = next_phase == DROP || next_phase == LEADIN
                    || next_phase == RESET_CONV || next_phase == SIGNAL_CONV;
  assign next_signal_side = next_phase == PRECHARGE2 || next_phase == SIGNAL_CONV;

  // The outputs are registered from the next phase, so the switch drivers never see a decode glitch.
  always_ff @(posedge clk or posedge local_reset) begin
    if (local_reset) begin
      phase   <= IDLE;
      count   <= '0;
      code    <= '0;
      done    <= 1'b0;
      finish  <= 1'b0;
      pre     <= 1'b1;
      run     <= 1'b0;
      track   <= 1'b1;
      az      <= 1'b0;
      sel_pix <= 1'b1;
      sel_cal <= 1'b0;
      sel_gnd <= 1'b0;
    end else begin
      phase  <= next_phase;
      count  <= next_count;
      finish <= conversion_end;

      if (accept) done <= 1'b0;
      if (conversion_end) begin
        done <= 1'b1;
        code <= next_code;
      end

      pre     <= next_precharge;
      run     <= next_run;
      track   <= next_phase == IDLE || next_phase == PRECHARGE0;
      az      <= next_phase == AUTOZERO;
      sel_pix <= !calibrate;
      sel_cal <= calibrate && !next_signal_side;
      sel_gnd <= calibrate && next_signal_side;
    end
  end

endmodule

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
