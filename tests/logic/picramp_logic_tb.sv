// Self-checking testbench of picramp_ctrl around the real-number model.
`timescale 1ns / 1ps

module picramp_logic_tb;

  // Sequence timing in counts
  localparam int START_LATENCY     = 3;
  localparam int DONE_LATENCY      = 1;  // the codes are latched on the edge after the conversion
  localparam int RELEASE_LATENCY   = 3;
  localparam int SETTLE            = 1000;
  localparam int PRECHARGE0        = 100;
  localparam int DROP              = 64;
  localparam int AUTOZERO          = 50;
  localparam int LEADIN            = 64;
  localparam int PRECHARGE1        = 100;
  localparam int RESET_CONV        = 128;
  localparam int PRECHARGE2        = 100;
  localparam int SIGNAL_CONV       = 1200;
  localparam int CONVERSION        = PRECHARGE0 + DROP + AUTOZERO + LEADIN + PRECHARGE1 + RESET_CONV
                                     + PRECHARGE2 + SIGNAL_CONV;
  localparam int CALIBRATION_STEPS = 7;
  localparam real CALIBRATION_US   = 150.0;
  localparam real THRESHOLD_COUNTS = 998.5;
  localparam real LSB_V            = 0.5e-3;
  localparam logic [6:0] RESET_TRIM = 7'd64;

  // Code tolerance
  // With model noise off a code can miss the ideal swing / 0.5 mV by: 1 count from counting both
  // flips on whole clock periods, 0.5 count from the calibration's half-count read, and a gain
  // error. The SAR keeps the fastest slope whose vcal code reads at least 998.5, so the calibrated
  // gain lies between -0.2 % (998.0 read as 998.5) and +0.2 % (one unit step above 998.5, at most
  // 0.35 % at ff_hot). The model's ratio table may move the gain by 0.3 % between swings, and the
  // part of its delay table that the calibration does not take out by about 0.5 count. Hence
  // -0.5 % to +0.5 % of the ideal, plus 2 counts.
  localparam real GAIN_LOW   = 0.005;
  localparam real GAIN_HIGH  = 0.005;
  localparam real COUNTS_TOL = 2.0;
  // With noise on, a conversion carries about 0.33 mV rms at full scale (comparator, start level and
  // sink terms), 0.66 count, and the calibration's last decision moves by as much. We allow five
  // sigma of each, 7 counts more.
  localparam real NOISE_TOL  = 7.0;
  // A calibration decision is read from two flips on a half-count grid, which reads a code up to half
  // a count either side. A code from half a count below the threshold up to it may so go either
  // way, and 0.1 count more either side covers the timing of the flips on the comp pin.
  localparam real DECISION_BELOW = 0.6;
  localparam real DECISION_ABOVE = 0.1;

  localparam int RANDOM_SEQUENCES = 64;

  // Cases in each group
  localparam int MONITOR_CASES  = 8;
  localparam int CORNER_CASES   = 1 + 8 + MONITOR_CASES;
  localparam int SEQUENCE_CASES = 14 + RANDOM_SEQUENCES + MONITOR_CASES;
  localparam int LANDING_CASES  = 2 + MONITOR_CASES;

  // Segment codes: {pre, run, az} then {sel_pix, sel_cal, sel_gnd}
  localparam logic [2:0] P = 3'b100, R = 3'b010, A = 3'b001;
  localparam logic [2:0] PIX = 3'b100, CAL = 3'b010, GND = 3'b001;

  // DUT and model
  logic       clk = 1'b0, reset = 1'b0, start = 1'b0;
  logic       comp, az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic [9:0] code;
  logic [6:0] trim;
  logic [126:0] unit_on;

  picramp_ctrl dut (.*);

  picramp_model model (.az, .pre, .run, .track, .sel_pix, .sel_cal, .sel_gnd, .unit_on, .comp);

  always #5 clk = !clk;

  // Pixel source
  // The pixel holds its reset level through the reset conversion, then steps to its signal level
  // at the start of precharge 2. A level after auto-zero other than the reset level makes the
  // reset conversion miss its flip. It moves 20 ns after az falls, to stay clear of the model's
  // sample of the input.
  real level_reset = 1.0, level_after_az = 1.0, level_signal = 1.0;

  always @(posedge az) begin : pixel_source
    @(negedge az);
    #20 model.vpix = level_after_az;
    @(negedge run);
    @(negedge run);
    model.vpix = level_signal;
  end

  always @(posedge reset) disable pixel_source;

  // Flip timing of each conversion
  localparam int MAX_CONVERSIONS = 4096;
  int   conversions = 0, pulses_after_az = 3;
  bit   conversion_pixel [MAX_CONVERSIONS];
  logic [6:0] conversion_trim [MAX_CONVERSIONS];
  int   conversion_az_cycle [MAX_CONVERSIONS];
  real  reset_run_time [MAX_CONVERSIONS], reset_flip_time [MAX_CONVERSIONS];
  real  signal_run_time [MAX_CONVERSIONS], signal_flip_time [MAX_CONVERSIONS];
  int   cycle = 0;

  always @(posedge az) begin
    if (conversions < MAX_CONVERSIONS) begin
      conversion_pixel[conversions]    = sel_pix;
      conversion_trim[conversions]     = trim;
      conversion_az_cycle[conversions] = cycle;
      reset_run_time[conversions]      = -1.0;
      reset_flip_time[conversions]     = -1.0;
      signal_run_time[conversions]     = -1.0;
      signal_flip_time[conversions]    = -1.0;
    end
    conversions++;
    pulses_after_az = 0;
  end

  always @(negedge run) if (pulses_after_az < 3) pulses_after_az++;

  always @(posedge reset) pulses_after_az = 3;

  always @(posedge run)
    if (conversions > 0 && conversions <= MAX_CONVERSIONS) begin
      if (pulses_after_az == 1) reset_run_time[conversions-1] = $realtime;
      if (pulses_after_az == 2) signal_run_time[conversions-1] = $realtime;
    end

  always @(posedge comp)
    if (conversions > 0 && conversions <= MAX_CONVERSIONS) begin
      if (pulses_after_az == 1 && reset_flip_time[conversions-1] < 0.0)
        reset_flip_time[conversions-1] = $realtime;
      if (pulses_after_az == 2 && signal_flip_time[conversions-1] < 0.0)
        signal_flip_time[conversions-1] = $realtime;
    end

  // Monitor, sampled 1 ns after each rising clock edge
  localparam int MAX_SEGMENTS = 100000;
  logic [5:0]  segment_value [MAX_SEGMENTS];
  int          segment_start [MAX_SEGMENTS];
  int          segments = 0;
  int          unknown_errors = 0, phase_errors = 0, mux_errors = 0, track_errors = 0;
  int          select_errors = 0, hold_errors = 0;
  int          done_rises = 0, done_rise_cycle = 0, done_fall_cycle = 0;
  logic [5:0]  vector, last_vector = '0;
  logic [151:0] outputs;
  logic        last_done = 1'b0, track_expected, calibrated = 1'b0;
  logic        calibrating = 1'b0;
  logic [9:0]  last_code = '0;
  logic [6:0]  last_trim = '0;
  logic [126:0] last_unit_on = '0;
  logic        last_pre = 1'b1, reset_seen = 1'b0;
  int          line_errors = 0, line_changes_in_run = 0;

  function automatic logic [126:0] thermometer(input int word);
    logic [126:0] lines;
    for (int unit = 1; unit <= 127; unit++) lines[unit-1] = unit <= word;
    return lines;
  endfunction

  always @(posedge reset) calibrated = 1'b0;

  always @(posedge reset) reset_seen = 1'b1;

  always @(posedge clk) begin
    cycle++;
    #1;
    // Icarus miscounts concatenations of single bits inside $countones, so they are copied first.
    vector  = {pre, run, az, sel_pix, sel_cal, sel_gnd};
    outputs = {vector, track, code, done, trim, unit_on};
    if ($isunknown(outputs)) unknown_errors++;
    if ($countones(vector[5:3]) != 1) phase_errors++;
    if ($countones(vector[2:0]) != 1) mux_errors++;

    // A calibration step whose reset conversion did not flip goes back to idle, where track is high,
    // while its precharge 2 selects ground.
    if (run && pulses_after_az == 1) calibrating = sel_cal;
    track_expected = pre && (pulses_after_az == 3 || (pulses_after_az == 2 && calibrating && !sel_gnd));
    if (!reset && track !== track_expected) track_errors++;

    // The input select moves only while the ramp holds and az is open.
    if (vector[2:0] != last_vector[2:0] && (run || az) && !reset) select_errors++;

    if (done && last_done && (code != last_code || trim != last_trim)) hold_errors++;
    if (calibrated && trim != last_trim && !reset) hold_errors++;

    // The unit lines are the trim's thermometer code whenever the ramp runs or zeroes, and they
    // change only between two samples with pre high, or in reset.
    if ((run || az) && unit_on !== thermometer(trim)) line_errors++;
    if (unit_on !== last_unit_on && !(pre && last_pre) && !reset && !reset_seen) line_changes_in_run++;
    reset_seen = 1'b0;

    if (segments == 0 || vector != segment_value[segments-1]) begin
      if (segments < MAX_SEGMENTS) begin
        segment_value[segments] = vector;
        segment_start[segments] = cycle;
      end
      segments++;
    end

    if (done && !last_done) begin
      done_rises++;
      done_rise_cycle = cycle;
      calibrated = 1'b1;
    end
    if (!done && last_done) done_fall_cycle = cycle;

    last_vector = vector;
    last_done   = done;
    last_code   = code;
    last_trim   = trim;
    last_unit_on = unit_on;
    last_pre    = pre;
  end

  // Case bookkeeping
  int    failed = 0;
  string label = "tt", group = "sequence";

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) $display("case %s/%s: pass (%s)", label, name, detail);
    else begin
      failed++;
      $display("case %s/%s: FAIL (%s)", label, name, detail);
    end
  endtask

  // Segment checks
  logic [5:0] expect_value  [16];
  int         expect_length [16];
  int         expect_count;

  function automatic void expect_segment(input logic [2:0] phase, input logic [2:0] select, input int length);
    expect_value[expect_count]  = {phase, select};
    expect_length[expect_count] = length;
    expect_count++;
  endfunction

  function automatic void expect_pixel_conversion();
    expect_count = 0;
    expect_segment(R, PIX, DROP);
    expect_segment(A, PIX, AUTOZERO);
    expect_segment(R, PIX, LEADIN);
    expect_segment(P, PIX, PRECHARGE1);
    expect_segment(R, PIX, RESET_CONV);
    expect_segment(P, PIX, PRECHARGE2);
    expect_segment(R, PIX, SIGNAL_CONV);
    expect_segment(P, PIX, 0);
  endfunction

  function automatic void expect_calibration_step();
    expect_count = 0;
    expect_segment(R, CAL, DROP);
    expect_segment(A, CAL, AUTOZERO);
    expect_segment(R, CAL, LEADIN);
    expect_segment(P, CAL, PRECHARGE1);
    expect_segment(R, CAL, RESET_CONV);
    expect_segment(P, GND, PRECHARGE2);
    expect_segment(R, GND, 0);
    expect_segment(P, CAL, 0);
  endfunction

  // The segments from the one that starts at first_cycle, against the expected list; a length of 0
  // is not checked.
  function automatic string check_segments(input int first_cycle);
    int first, i, length;
    first = segments - 1;
    while (first > 0 && segment_start[first] > first_cycle) first--;
    if (first >= MAX_SEGMENTS || segment_start[first] != first_cycle)
      return $sformatf("no phase change at cycle %0d", first_cycle);
    for (i = 0; i < expect_count; i++) begin
      if (first + i >= segments) return $sformatf("phase %0d missing", i);
      if (segment_value[first+i] != expect_value[i])
        return $sformatf("phase %0d is %b, expected %b", i, segment_value[first+i], expect_value[i]);
      if (expect_length[i] != 0) begin
        if (first + i + 1 >= segments) return $sformatf("phase %0d did not end", i);
        length = segment_start[first+i+1] - segment_start[first+i];
        if (length != expect_length[i])
          return $sformatf("phase %0d (%b) lasts %0d counts, expected %0d", i, expect_value[i],
                           length, expect_length[i]);
      end
    end
    return "";
  endfunction

  function automatic string either(input bit condition, input string yes, input string no);
    if (condition) return yes;
    return no;
  endfunction

  // Code checks
  function automatic real ideal_code(input real swing);
    return swing / LSB_V;
  endfunction

  function automatic int clamp_code(input real value);
    if (value < 0.0) return 0;
    if (value > 1023.0) return 1023;
    return $rtoi(value);
  endfunction

  function automatic string check_code(input real swing, input logic [9:0] result, input real extra);
    real ideal, low, high;
    ideal = ideal_code(swing);
    low   = ideal - GAIN_LOW * (ideal > 0.0 ? ideal : -ideal) - COUNTS_TOL - extra;
    high  = ideal + GAIN_HIGH * (ideal > 0.0 ? ideal : -ideal) + COUNTS_TOL + extra;
    if ($isunknown(result) || result < clamp_code($ceil(low)) || result > clamp_code($floor(high)))
      return $sformatf("expected code %0d to %0d for %.2f mV, got %0d", clamp_code($ceil(low)),
                       clamp_code($floor(high)), 1e3 * swing, result);
    return "";
  endfunction

  function automatic string outputs_at_reset();
    if ({pre, run, az, track, sel_pix, sel_cal, sel_gnd} !== 7'b1001100 || code !== 10'd0
        || done !== 1'b0 || trim !== RESET_TRIM || unit_on !== thermometer(RESET_TRIM))
      return $sformatf({"expected pre run az track sel 1001100 code 0 done 0 trim 64 units 1 to 64, ",
                        "got %b%b%b%b %b%b%b code %0d done %b trim %0d, %0d units on"},
                       pre, run, az, track, sel_pix, sel_cal, sel_gnd, code, done, trim,
                       $countones(unit_on));
    return "";
  endfunction

  // Stimulus
  task automatic step(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  task automatic wait_done(input int old_rises, input int limit, output bit seen);
    int n;
    seen = 1'b0;
    for (n = 0; n < limit && done_rises == old_rises; n++) step(1);
    seen = done_rises > old_rises;
  endtask

  // Done stays high and no precharge 0 follows for the given number of counts
  task automatic expect_quiet(input int counts, inout string problem);
    int n, old_conversions;
    old_conversions = conversions;
    for (n = 0; n < counts; n++) begin
      step(1);
      if (!done && problem == "") problem = $sformatf("done fell %0d counts after the conversion", n);
    end
    if (conversions != old_conversions && problem == "")
      problem = $sformatf("%0d more conversions", conversions - old_conversions);
  endtask

  // Reset, release and calibrate
  int  release_cycle, first_step;
  real cal_us;

  task automatic calibrate(input int hold, output bit finished);
    int old_rises;
    real released;
    step(1);
    #1 reset = 1'b1;
    step(hold);
    first_step = conversions;
    old_rises = done_rises;
    reset = 1'b0;
    release_cycle = cycle;
    released = $realtime;
    wait_done(old_rises, 20000, finished);
    cal_us = ($realtime - released) / 1000.0;
  endtask

  // One calibration from first_step on: time, step count, phases and each SAR decision against the
  // code that the flips on the comp pin give.
  function automatic string check_calibration(input bit finished);
    int         i, j, steps;
    logic [6:0] word;
    bit         kept;
    real        measured;
    string      problem;
    if (!finished) return "done never rose";
    if (cal_us > CALIBRATION_US)
      return $sformatf("expected done within %.0f us, took %.1f us", CALIBRATION_US, cal_us);
    steps = conversions - first_step;
    if (steps != CALIBRATION_STEPS)
      return $sformatf("expected %0d calibration steps, got %0d", CALIBRATION_STEPS, steps);
    if (trim == 7'd0 || trim == 7'd127) return $sformatf("trim %0d is at the end of its range", trim);
    if (conversion_az_cycle[first_step] != release_cycle + RELEASE_LATENCY + SETTLE + PRECHARGE0 + DROP)
      return $sformatf("first auto-zero at %0d counts after release, expected %0d",
                       conversion_az_cycle[first_step] - release_cycle,
                       RELEASE_LATENCY + SETTLE + PRECHARGE0 + DROP);
    word = 7'd0;
    for (i = 0; i < steps; i++) begin
      j = 6 - i;
      expect_calibration_step();
      problem = check_segments(conversion_az_cycle[first_step+i] - DROP);
      if (problem != "") return $sformatf("step %0d: %s", i, problem);
      if (conversion_pixel[first_step+i]) return $sformatf("step %0d selected the pixel", i);
      if (conversion_trim[first_step+i] != (word | (7'd1 << j)))
        return $sformatf("step %0d: expected trim %0d, got %0d", i, word | (7'd1 << j),
                         conversion_trim[first_step+i]);
      if (reset_flip_time[first_step+i] < 0.0)
        return $sformatf("step %0d: the reset conversion did not flip", i);
      // A slope far too slow runs out of signal conversion, which reads as a code above 999.
      if (signal_flip_time[first_step+i] < 0.0) measured = SIGNAL_CONV;
      else measured = ((signal_flip_time[first_step+i] - signal_run_time[first_step+i])
                       - (reset_flip_time[first_step+i] - reset_run_time[first_step+i])) / 10.0;
      kept = i + 1 < steps ? conversion_trim[first_step+i+1][j] : trim[0];
      if (kept && measured < THRESHOLD_COUNTS - DECISION_BELOW)
        return $sformatf("step %0d: expected bit %0d cleared, kept at %.2f counts", i, j, measured);
      if (!kept && measured >= THRESHOLD_COUNTS + DECISION_ABOVE)
        return $sformatf("step %0d: expected bit %0d kept, cleared at %.2f counts", i, j, measured);
      if (kept) word = word | (7'd1 << j);
    end
    if (word != trim) return $sformatf("expected trim %0d from the decisions, got %0d", word, trim);
    return "";
  endfunction

  // Reset held for 20 counts with the outputs checked again, then released for a new calibration
  task automatic hold_reset_and_recalibrate(inout string problem);
    int old_rises;
    bit finished;
    step(20);
    if (problem == "") problem = outputs_at_reset();
    if (problem == "") begin
      first_step = conversions;
      old_rises = done_rises;
      reset = 1'b0;
      release_cycle = cycle;
      wait_done(old_rises, 20000, finished);
      cal_us = (cycle - release_cycle) / 100.0;
      problem = check_calibration(finished);
    end
    reset = 1'b0;
  endtask

  // One pixel conversion: start rises after gap counts and stays high for width counts.
  int start_cycle;

  task automatic convert(input real reset_level, input real signal_level, input int gap,
                         input int width, output logic [9:0] result, output string problem);
    int old_rises, old_conversions;
    bit finished;
    level_reset    = reset_level;
    level_after_az = reset_level;
    level_signal   = signal_level;
    model.vpix     = reset_level;
    step(gap);
    old_rises = done_rises;
    old_conversions = conversions;
    start_cycle = cycle;
    start = 1'b1;
    fork
      begin
        step(width);
        start = 1'b0;
      end
      wait_done(old_rises, CONVERSION + 100, finished);
    join
    result = code;
    problem = "";
    if (!finished) problem = "done never rose";
    else if (conversions != old_conversions + 1)
      problem = $sformatf("expected one conversion, got %0d", conversions - old_conversions);
    else if (done_fall_cycle != start_cycle + START_LATENCY + DONE_LATENCY)
      problem = $sformatf("done fell %0d counts after start, expected %0d", done_fall_cycle - start_cycle,
                          START_LATENCY + DONE_LATENCY);
    else if (done_rise_cycle != start_cycle + START_LATENCY + CONVERSION + DONE_LATENCY)
      problem = $sformatf("done rose %0d counts after start, expected %0d", done_rise_cycle - start_cycle,
                          START_LATENCY + CONVERSION + DONE_LATENCY);
    else begin
      expect_pixel_conversion();
      problem = check_segments(start_cycle + START_LATENCY + PRECHARGE0);
    end
  endtask

  // Conversion with a code check, listed as one case
  task automatic convert_case(input string name, input real reset_level, input real signal_level,
                              input real extra);
    logic [9:0] result;
    string      problem;
    convert(reset_level, signal_level, 2, 2, result, problem);
    if (problem == "") problem = check_code(reset_level - signal_level, result, extra);
    report(name, problem == "", either(problem == "", $sformatf("code %0d", result), problem));
  endtask

  // Monitors over the whole run
  task automatic report_monitors();
    report("outputs_known", unknown_errors == 0, $sformatf("%0d samples with x or z", unknown_errors));
    report("one_of_pre_run_az", phase_errors == 0, $sformatf("%0d samples violate", phase_errors));
    report("one_input_selected", mux_errors == 0, $sformatf("%0d samples violate", mux_errors));
    report("track_in_idle_and_precharge0", track_errors == 0, $sformatf("%0d samples violate", track_errors));
    report("select_steady_while_running", select_errors == 0, $sformatf("%0d changes", select_errors));
    report("done_code_trim_held", hold_errors == 0, $sformatf("%0d changes", hold_errors));
    report("unit_lines_match_trim", line_errors == 0, $sformatf("%0d samples differ", line_errors));
    report("unit_lines_still_outside_precharge", line_changes_in_run == 0,
           $sformatf("%0d changes", line_changes_in_run));
  endtask

  // Corner group: calibration and the transfer, model noise off
  task automatic corner_cases();
    bit finished;
    string problem;
    calibrate(20, finished);
    problem = check_calibration(finished);
    report("calibration", problem == "",
           either(problem == "", $sformatf("trim %0d in %.1f us", trim, cal_us), problem));

    convert_case("code_0", 1.0, 1.0, 0.0);
    convert_case("code_1", 1.0, 1.0 - LSB_V, 0.0);
    convert_case("code_100", 1.0, 0.95, 0.0);
    convert_case("code_500", 1.0, 0.75, 0.0);
    convert_case("code_1000", 1.0, 0.5, 0.0);
    convert_case("code_1022", 1.0, 1.0 - 1022 * LSB_V, 0.0);
    convert_case("code_1000_top", 1.2, 0.7, 0.0);
    convert_case("code_1000_bottom", 0.5, 0.0, 0.0);
  endtask

  // Landing group: the first step always tries word 64, and the ramp capacitor is scaled until that
  // step converts vcal just past either edge of the band in which the decision may go either way.
  // Model noise is off.
  localparam real LANDING_MARGIN    = 0.05;  // counts past the band's edge
  localparam real LANDING_TOLERANCE = 0.02;  // counts, of the scaled step
  localparam int  LANDING_TRIES     = 6;

  function automatic real step_code(input int index);
    if (reset_flip_time[index] < 0.0 || signal_flip_time[index] < 0.0) return -1.0;
    return ((signal_flip_time[index] - signal_run_time[index])
            - (reset_flip_time[index] - reset_run_time[index])) / 10.0;
  endfunction

  task automatic landing_case(input string name, input real target);
    bit    finished, kept;
    int    tries;
    real   measured;
    string problem;
    measured = -1.0;
    for (tries = 0; tries < LANDING_TRIES; tries++) begin
      calibrate(20, finished);
      measured = finished ? step_code(first_step) : -1.0;
      if (measured <= 0.0 || (measured - target < LANDING_TOLERANCE && target - measured < LANDING_TOLERANCE))
        break;
      model.ramp_cap_f = model.ramp_cap_f * target / measured;
    end
    problem = check_calibration(finished);
    if (problem == "" && !(measured - target < LANDING_TOLERANCE && target - measured < LANDING_TOLERANCE))
      problem = $sformatf("word 64 converts vcal at %.3f counts after %0d tries, not %.3f", measured, tries,
                          target);
    kept = conversion_trim[first_step+1][6];
    if (problem == "" && kept != (target >= THRESHOLD_COUNTS))
      problem = $sformatf("word 64 %s at %.3f counts", either(kept, "kept", "cleared"), measured);
    report(name, problem == "",
           either(problem == "", $sformatf("word 64 %s at %.3f counts, trim %0d",
                                           either(kept, "kept", "cleared"), measured, trim), problem));
  endtask

  task automatic landing_cases();
    landing_case("word64_kept_above_band", THRESHOLD_COUNTS + DECISION_ABOVE + LANDING_MARGIN);
    landing_case("word64_cleared_below_band", THRESHOLD_COUNTS - DECISION_BELOW - LANDING_MARGIN);
  endtask

  // Sequence group: the control's sequencing with model noise on
  int seed = 1;

  task automatic sequence_cases();
    bit         finished;
    string      problem;
    logic [9:0] result;
    int         n, i, old_rises, old_conversions, offset, width, gap, pulses;
    real        reset_level, swing;
    int         pulse_at [4];
    // Start pulses in precharge 0, drop, auto-zero, lead-in, precharge 1, reset conversion,
    // precharge 2 and twice in the signal conversion
    int         stray [9] = '{50, 130, 200, 280, 350, 450, 560, 1000, 1700};

    // Reset values with the clock running; the reset test covers the time before the first edge
    step(1);
    #1 reset = 1'b1;
    #1 problem = outputs_at_reset();
    step(30);
    if (problem == "") problem = outputs_at_reset();
    report("reset_values", problem == "",
           either(problem == "", "pre, track, sel_pix and trim 64 held", problem));

    // Calibration with noise
    calibrate(20, finished);
    problem = check_calibration(finished);
    report("calibration", problem == "",
           either(problem == "", $sformatf("trim %0d in %.1f us", trim, cal_us), problem));

    // One conversion, phases exact
    convert(1.0, 0.95, 10, 2, result, problem);
    if (problem == "") problem = check_code(0.05, result, NOISE_TOL);
    report("pixel_phases", problem == "", either(problem == "", $sformatf("code %0d", result), problem));

    // Back to back: each start on the edge after done
    problem = "";
    for (i = 0; i < 4 && problem == ""; i++) begin
      convert(1.1, 1.1 - 0.1 * (i + 1), 0, 1, result, problem);
      if (problem == "") problem = check_code(0.1 * (i + 1), result, NOISE_TOL);
      if (problem != "") problem = $sformatf("conversion %0d: %s", i, problem);
    end
    report("back_to_back", problem == "", either(problem == "", "four conversions", problem));

    // Start held high through three conversion times
    convert(1.0, 0.9, 10, 3 * CONVERSION, result, problem);
    if (problem == "") problem = check_code(0.1, result, NOISE_TOL);
    if (problem == "") begin
      step(2);
      expect_quiet(200, problem);
    end
    report("start_held_high", problem == "", either(problem == "", "one conversion", problem));

    // Start during calibration, and held high across its end
    step(5);
    #1 reset = 1'b1;
    step(20);
    first_step = conversions;
    old_rises = done_rises;
    reset = 1'b0;
    release_cycle = cycle;
    fork
      begin
        step(200);
        start = 1'b1;
        step(3);
        start = 1'b0;
        step(SETTLE + 400);
        start = 1'b1;
        step(3);
        start = 1'b0;
        step(3 * CONVERSION);
        start = 1'b1;
      end
      begin
        wait_done(old_rises, 20000, finished);
        cal_us = (cycle - release_cycle) / 100.0;
      end
    join
    problem = check_calibration(finished);
    if (problem == "") expect_quiet(2 * CONVERSION, problem);
    start = 1'b0;
    if (problem == "") begin
      convert(1.0, 0.8, 5, 2, result, problem);
      if (problem == "") problem = check_code(0.2, result, NOISE_TOL);
    end
    report("start_during_calibration", problem == "",
           either(problem == "", "ignored, the first edge after done converts", problem));

    // Start during a conversion, in every phase and across its end
    level_reset = 1.0;
    level_after_az = 1.0;
    level_signal = 0.7;
    model.vpix = 1.0;
    step(5);
    old_rises = done_rises;
    old_conversions = conversions;
    start = 1'b1;
    start_cycle = cycle;
    step(2);
    start = 1'b0;
    fork
      begin
        foreach (stray[k]) begin
          step(start_cycle + stray[k] - cycle);
          start = 1'b1;
          step(2);
          start = 1'b0;
        end
        step(start_cycle + START_LATENCY + CONVERSION - 20 - cycle);
        start = 1'b1;
      end
      wait_done(old_rises, CONVERSION + 100, finished);
    join
    problem = "";
    if (!finished) problem = "done never rose";
    else if (done_rise_cycle != start_cycle + START_LATENCY + CONVERSION + DONE_LATENCY)
      problem = $sformatf("done rose %0d counts after start, expected %0d", done_rise_cycle - start_cycle,
                          START_LATENCY + CONVERSION + DONE_LATENCY);
    else begin
      expect_pixel_conversion();
      problem = check_segments(start_cycle + START_LATENCY + PRECHARGE0);
    end
    if (problem == "") problem = check_code(0.3, code, NOISE_TOL);
    if (problem == "") expect_quiet(2 * CONVERSION, problem);
    start = 1'b0;
    if (problem == "" && conversions != old_conversions + 1)
      problem = $sformatf("expected one conversion, got %0d", conversions - old_conversions);
    report("start_during_conversion", problem == "", either(problem == "", "ignored, not queued", problem));

    // Reset conversion without a flip
    level_reset = 1.0;
    level_after_az = 0.9;
    level_signal = 0.9;
    model.vpix = 1.0;
    step(5);
    old_rises = done_rises;
    start = 1'b1;
    start_cycle = cycle;
    step(2);
    start = 1'b0;
    wait_done(old_rises, CONVERSION + 100, finished);
    problem = "";
    if (!finished) problem = "done never rose";
    else if (reset_flip_time[conversions-1] >= 0.0) problem = "the model flipped in the reset conversion";
    else if (code != 10'd1023) problem = $sformatf("expected code 1023, got %0d", code);
    report("reset_conversion_no_flip", problem == "", either(problem == "", "code 1023", problem));

    // Out of range
    convert_case("over_range_600mv", 1.1, 0.5, NOISE_TOL);
    convert_case("over_range_1100mv", 1.2, 0.1, NOISE_TOL);
    convert_case("below_reset_10mv", 0.9, 0.91, NOISE_TOL);
    convert_case("below_reset_200mv", 0.8, 1.0, NOISE_TOL);

    // Reset in mid-conversion: outputs at once, then calibration again
    level_reset = 1.0;
    level_after_az = 1.0;
    level_signal = 0.6;
    model.vpix = 1.0;
    step(5);
    start = 1'b1;
    start_cycle = cycle;
    step(2);
    start = 1'b0;
    step(START_LATENCY + CONVERSION - 500);
    #1 reset = 1'b1;
    #1 problem = outputs_at_reset();
    hold_reset_and_recalibrate(problem);
    if (problem == "") begin
      convert(1.0, 0.6, 5, 2, result, problem);
      if (problem == "") problem = check_code(0.4, result, NOISE_TOL);
    end
    report("reset_in_conversion", problem == "",
           either(problem == "", $sformatf("outputs reset at once, calibrated again to trim %0d", trim),
                  problem));

    // Reset in mid-calibration, in the third step's reset conversion
    step(5);
    #1 reset = 1'b1;
    step(20);
    first_step = conversions;
    reset = 1'b0;
    n = 0;
    while (!(conversions == first_step + 3 && pulses_after_az == 1 && run) && n < 40000) begin
      step(1);
      n++;
    end
    step(20);
    #1 reset = 1'b1;
    #1 problem = outputs_at_reset();
    if (problem == "" && n >= 40000) problem = "the third step never came";
    hold_reset_and_recalibrate(problem);
    if (problem == "") begin
      convert(1.0, 0.75, 5, 2, result, problem);
      if (problem == "") problem = check_code(0.25, result, NOISE_TOL);
    end
    report("reset_in_calibration", problem == "",
           either(problem == "", $sformatf("outputs reset at once, calibrated again to trim %0d", trim),
                  problem));

    // Seeded random sequences: levels, idle gap, start width and stray start pulses
    for (i = 0; i < RANDOM_SEQUENCES; i++) begin
      swing       = $dist_uniform(seed, -40, 540) * 1e-3;
      reset_level = swing > 0.0 ? swing : 0.0;
      reset_level = reset_level + $dist_uniform(seed, 0, 1000) * 1e-3 * (1.2 - reset_level
                                                                         + (swing < 0.0 ? swing : 0.0));
      gap         = $dist_uniform(seed, 2, 600);
      width       = $dist_uniform(seed, 0, 3) == 0 ? $dist_uniform(seed, CONVERSION, 2 * CONVERSION)
                                                   : $dist_uniform(seed, 1, 40);
      pulses      = width < CONVERSION ? $dist_uniform(seed, 0, 3) : 0;
      offset      = width + 5;
      for (n = 0; n < pulses; n++) begin
        offset      = offset + $dist_uniform(seed, 1, 500);
        pulse_at[n] = offset;
      end
      while (pulses > 0 && pulse_at[pulses-1] >= CONVERSION - 20) pulses--;
      fork
        convert(reset_level, reset_level - swing, gap, width, result, problem);
        begin
          #1 wait (start);
          for (n = 0; n < pulses; n++) begin
            step(start_cycle + pulse_at[n] - cycle);
            start = 1'b1;
            step(2);
            start = 1'b0;
          end
        end
      join
      if (problem == "") problem = check_code(swing, result, NOISE_TOL);
      if (problem == "" && width < CONVERSION) expect_quiet(20, problem);
      report($sformatf("random_%02d", i), problem == "",
             $sformatf("%s%.1f mV from %.3f V, gap %0d, width %0d, %0d stray starts, code %0d",
                       either(problem == "", "", {problem, ", "}), 1e3 * swing, reset_level, gap, width,
                       pulses, result));
    end
  endtask

  // Run
  int noise;

  initial begin
    void'($value$plusargs("label=%s", label));
    void'($value$plusargs("group=%s", group));
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("model_noise=%d", noise)) noise = 1;
    if (group != "corner" && group != "sequence" && group != "landing") $fatal(1, "unknown group %s", group);
    if (group != "sequence" && noise != 0) $fatal(1, "the %s group runs with +model_noise=0", group);
    $display("cases planned %0d", group == "corner" ? CORNER_CASES : group == "landing" ? LANDING_CASES
                                                                                         : SEQUENCE_CASES);

    #1 reset = 1'b1;
    #1;
    if (group == "corner") corner_cases();
    else if (group == "landing") landing_cases();
    else sequence_cases();
    report_monitors();
    $display("failures = %0d", failed);
    $finish(0);
  end

  // Watchdog, in clock counts
  initial begin
    wait (cycle == 1000000);
    report("watchdog", 1'b0, "the run did not finish within 1000000 counts");
    $display("failures = %0d", failed);
    $finish(0);
  end

endmodule
