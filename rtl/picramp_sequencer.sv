// Conversion sequencer and counter shared by a row of columns. Each conversion precharges, drops and
// auto-zeroes, runs the lead-in, then opens a reset window and a signal window, in which every column
// captures the count at its own comparator flip. The count goes out in Gray code from flip-flops,
// together with the two windows, a clear at the start of a conversion and a latch one clock after its
// end. A conversion starts on a rising edge of start while enabled and idle, or on a request from the
// calibration, whose mode selects vcal and ground and follows the calibrating column's flips.
module picramp_sequencer #(
  parameter int PRECHARGE0_COUNTS = 100,
  parameter int DROP_COUNTS       = 64,
  parameter int AUTOZERO_COUNTS   = 50,
  parameter int LEADIN_COUNTS     = 64,
  parameter int PRECHARGE1_COUNTS = 100,
  parameter int RESET_COUNTS      = 128,
  parameter int PRECHARGE2_COUNTS = 100,
  parameter int SIGNAL_COUNTS     = 1200
) (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        enable,
  input  logic        request,
  input  logic        calibrate,
  input  logic        cal_flip,
  input  logic        cal_flipped,
  output logic        az,
  output logic        pre,
  output logic        run,
  output logic        track,
  output logic        sel_pix,
  output logic        sel_cal,
  output logic        sel_gnd,
  output logic [10:0] count_gray,
  output logic        reset_window,
  output logic        signal_window,
  output logic        clear,
  output logic        latch,
  output logic        done,
  output logic        finish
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

  phase_t      phase, next_phase;
  logic [10:0] count, next_count, phase_length;
  logic        local_reset, start_seen, start_last;
  logic        accept, phase_end, conversion_end;
  logic        next_precharge, next_run, next_signal_side;

  // Synchronisers
  picramp_sync #(.RESET_VALUE(1'b1)) reset_sync (.clk, .reset, .d(1'b0), .q(local_reset));
  picramp_sync #(.RESET_VALUE(1'b1)) start_sync (.clk, .reset, .d(start), .q(start_seen));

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
          if (calibrate && !cal_flipped && !cal_flip) begin
            next_phase     = IDLE;
            conversion_end = 1'b1;
          end else begin
            next_phase = PRECHARGE2;
          end
        end
      PRECHARGE2: if (phase_end) next_phase = SIGNAL_CONV;
      SIGNAL_CONV:
        if (phase_end || (calibrate && cal_flip)) begin
          next_phase     = IDLE;
          conversion_end = 1'b1;
        end
      default: next_phase = IDLE;
    endcase

    if (next_phase != phase) next_count = '0;
  end

  // Switch controls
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
      pre     <= 1'b1;
      run     <= 1'b0;
      track   <= 1'b1;
      az      <= 1'b0;
      sel_pix <= 1'b1;
      sel_cal <= 1'b0;
      sel_gnd <= 1'b0;
    end else begin
      phase   <= next_phase;
      count   <= next_count;
      pre     <= next_precharge;
      run     <= next_run;
      track   <= next_phase == IDLE || next_phase == PRECHARGE0;
      az      <= next_phase == AUTOZERO;
      sel_pix <= !calibrate;
      sel_cal <= calibrate && !next_signal_side;
      sel_gnd <= calibrate && next_signal_side;
    end
  end

  // Column broadcast
  // The Gray code of the next count is registered beside the binary count, so exactly one bus bit
  // changes per count and a column that samples it on a count edge reads one of the two neighbours.
  // The columns latch their codes one edge after the conversion ends. done rises with that latch and
  // falls with the clear, so both of its edges come one clock after the phase change they mark.
  always_ff @(posedge clk or posedge local_reset) begin
    if (local_reset) begin
      count_gray    <= '0;
      reset_window  <= 1'b0;
      signal_window <= 1'b0;
      clear         <= 1'b0;
      latch         <= 1'b0;
      finish        <= 1'b0;
      done          <= 1'b0;
    end else begin
      count_gray    <= next_count ^ (next_count >> 1);
      reset_window  <= next_phase == RESET_CONV;
      signal_window <= next_phase == SIGNAL_CONV;
      clear         <= accept;
      latch         <= conversion_end;
      finish        <= latch;

      // A clear and a latch never come on one edge, since accept needs idle and the end does not.
      if (clear) done <= 1'b0;
      if (latch) done <= 1'b1;
    end
  end

endmodule
