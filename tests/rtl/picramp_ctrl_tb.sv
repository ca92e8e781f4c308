// Directed tests of picramp_ctrl against a behavioural ramp and comparator.
`timescale 1ns / 1ps

module picramp_ctrl_tb;

  // Expected timing in counts
  localparam int START_LATENCY   = 3;  // start pin to precharge 0
  localparam int RELEASE_LATENCY = 3;  // reset release to the calibration wait
  localparam int SETTLE          = 1000;
  localparam int PRECHARGE0      = 100;
  localparam int DROP            = 64;
  localparam int AUTOZERO        = 50;
  localparam int LEADIN          = 64;
  localparam int PRECHARGE1      = 100;
  localparam int RESET_CONV      = 128;
  localparam int PRECHARGE2      = 100;
  localparam int SIGNAL_CONV     = 1200;
  localparam int STEP_ATTEMPTS   = 4;
  localparam int CAL_STEP_GAP    = 3;  // end of a step to the next accept
  localparam int DONE_LATENCY    = 1;  // end of the signal conversion to done
  localparam int RESET_TRIM      = 64;
  localparam real THRESHOLD      = 998.5;  // counts

  // Segment codes: {pre, run, az} then {sel_pix, sel_cal, sel_gnd}
  localparam logic [2:0] P = 3'b100, R = 3'b010, A = 3'b001;
  localparam logic [2:0] PIX = 3'b100, CAL = 3'b010, GND = 3'b001;

  // DUT
  logic       clk = 1'b0, reset = 1'b0, start = 1'b0, comp = 1'b0;
  logic       az, pre, run, track, sel_pix, sel_cal, sel_gnd, done;
  logic [9:0] code;
  logic [6:0] trim;
  logic [126:0] unit_on;
  bit         clock_on = 1'b0;

  picramp_ctrl dut (.*);

  // Two-column top beside it: column A sees the same comparator, column B the same one unless a
  // capture case drives it on its own.
  logic         comp_b, pair_az, pair_pre, pair_run, pair_track, pair_sel_pix, pair_sel_cal;
  logic         pair_sel_gnd, pair_done;
  logic [9:0]   code_a, code_b;
  logic [6:0]   pair_trim;
  logic [126:0] pair_unit_on;

  picramp_ctrl_pair pair (
    .clk,
    .reset,
    .start,
    .comp_a(comp),
    .comp_b,
    .az(pair_az),
    .pre(pair_pre),
    .run(pair_run),
    .track(pair_track),
    .sel_pix(pair_sel_pix),
    .sel_cal(pair_sel_cal),
    .sel_gnd(pair_sel_gnd),
    .code_a,
    .code_b,
    .done(pair_done),
    .trim(pair_trim),
    .unit_on(pair_unit_on)
  );

  always #5 if (clock_on) clk = !clk;

  // Behavioural ramp and comparator
  localparam real STEP = 0.5;  // ns
  real  vtop = 1.2, vcal = 0.5, vpix = 1.0;
  real  slope_error = 0.0, precharge_tau = 100.0, comp_delay = 150.0;
  real  ramp = 0.0, held_ramp = 0.0, held_input = 0.0, input_level = 0.0, slope;
  logic decision = 1'b0;
  int   run_pulses = 100;
  int   suppress_reset_flips = 0;
  bit   suppressing = 1'b0;

  always #(STEP) begin
    slope       = 5.0e-5 * (1.0 + slope_error) * (0.8 + 0.4 * trim / 128.0);
    input_level = sel_pix ? vpix : sel_cal ? vcal : 0.0;
    if (pre)      ramp = ramp + (vtop - ramp) * (1.0 - $exp(-STEP / precharge_tau));
    else if (run) ramp = ramp - slope * STEP;
    if (az) begin
      held_ramp  = ramp;
      held_input = input_level;
    end
    decision = !az && !(suppressing && run && run_pulses == 2)
               && (ramp - held_ramp) < (input_level - held_input);
  end

  // The capture cases drive comp and comp_b straight from the stimulus.
  bit   direct = 1'b0;
  logic direct_comp_b = 1'b0;
  bit   b_follows = 1'b1;

  always @(decision) if (!direct) comp <= #(comp_delay) decision;

  assign comp_b = direct ? direct_comp_b : comp;

  always @(posedge az or posedge reset) run_pulses = reset ? 100 : 0;

  always @(posedge run) begin
    run_pulses = run_pulses + 1;
    if (run_pulses == 2) suppressing = suppress_reset_flips > 0 && sel_cal;
  end

  always @(negedge run)
    if (run_pulses == 2 && suppressing) begin
      suppress_reset_flips = suppress_reset_flips - 1;
      suppressing = 1'b0;
    end

  // Monitor, sampled 1 ns after each rising clock edge
  localparam int MAX_SEGMENTS = 200000;
  localparam int MAX_CONVERSIONS = 4096;
  logic [5:0] segment_value [MAX_SEGMENTS];
  int         segment_start [MAX_SEGMENTS];
  int         segments = 0, cycle = 0;
  int         unknown_errors = 0, phase_errors = 0, mux_errors = 0, track_errors = 0;
  int         done_rises = 0, reset_ends = 0, pair_errors = 0;
  int         conversions = 0;
  logic [6:0] conversion_trim [MAX_CONVERSIONS];
  logic [9:0] conversion_code [MAX_CONVERSIONS];
  logic [11:0] conversion_half [MAX_CONVERSIONS];
  bit         conversion_complete [MAX_CONVERSIONS];
  logic [5:0] vector;
  logic [150:0] outputs;
  logic       last_run = 1'b0, last_done = 1'b0, last_az = 1'b0, track_expected;
  bit         latch_pending = 1'b0;
  int         held_samples = 0, held_high = 0;

  // Decoder monitor
  // The lines load the word of every edge at which pre is high, so one sample after each edge they
  // show the trim and pre of the sample before. Reset loads word 64 at once.
  logic [126:0] last_unit_on, expected_unit_on;
  logic [6:0]   last_trim;
  logic         last_pre, reset_seen = 1'b0;
  int           decoder_errors = 0, line_changes = 0, lines_changed_in_run = 0;

  function automatic logic [126:0] thermometer(input int word);
    logic [126:0] lines;
    for (int unit = 1; unit <= 127; unit++) lines[unit-1] = unit <= word;
    return lines;
  endfunction

  always @(posedge reset) reset_seen = 1'b1;

  always @(posedge reset)
    if (held_samples > 0) begin
      track_errors += held_samples - held_high;
      held_samples = 0;
      held_high = 0;
    end

  always @(posedge clk) begin
    cycle = cycle + 1;
    #1;
    // Icarus miscounts concatenations of single bits inside $countones, so we copy them first.
    vector  = {pre, run, az, sel_pix, sel_cal, sel_gnd};
    outputs = {vector, code, done, trim, unit_on};
    if ($isunknown(outputs)) unknown_errors++;
    if ($countones(vector[5:3]) != 1) phase_errors++;
    if ($countones(vector[2:0]) != 1) mux_errors++;
    if ({pair_az, pair_pre, pair_run, pair_track, pair_sel_pix, pair_sel_cal, pair_sel_gnd, pair_done,
         pair_trim, pair_unit_on, code_a} !== {az, pre, run, track, sel_pix, sel_cal, sel_gnd, done, trim,
                                               unit_on, code}
        || (b_follows && code_b !== code)) pair_errors++;
    // Column B holds its own code from a capture case until the next conversion ends.
    if (done && !last_done && !direct) b_follows = 1'b1;

    if (cycle > 1) begin
      if (reset || reset_seen) expected_unit_on = thermometer(RESET_TRIM);
      else if (last_pre)       expected_unit_on = thermometer(last_trim);
      else                     expected_unit_on = last_unit_on;
      if (unit_on !== expected_unit_on) decoder_errors++;
      if (unit_on !== last_unit_on) begin
        line_changes++;
        if (!(pre && last_pre) && !(reset || reset_seen)) lines_changed_in_run++;
      end
    end
    reset_seen   = 1'b0;
    last_unit_on = unit_on;
    last_trim    = trim;
    last_pre     = pre;

    // track is high only while idle and in precharge 0. The precharge after the reset conversion is
    // precharge 2 if run rises again after exactly its length, and otherwise an aborted calibration
    // step gone back to idle, so those samples are judged when run rises or reset comes.
    if (run && !last_run && held_samples > 0) begin
      track_errors += held_samples == PRECHARGE2 ? held_high : held_samples - held_high;
      held_samples = 0;
      held_high = 0;
    end
    if (pre && run_pulses == 2) begin
      held_samples++;
      if (track) held_high++;
    end else begin
      track_expected = pre && run_pulses != 1;
      if (track !== track_expected) track_errors++;
    end

    if (segments == 0 || vector != segment_value[segments-1]) begin
      segment_value[segments] = vector;
      segment_start[segments] = cycle;
      segments++;
    end

    if (az && !last_az) begin
      conversion_trim[conversions]     = trim;
      conversion_complete[conversions] = 1'b0;
      conversions++;
    end
    if (last_run && !run && run_pulses == 2) reset_ends++;
    // The column latches its codes on the edge after the signal conversion ends.
    if (latch_pending) begin
      conversion_code[conversions-1] = code;
      conversion_half[conversions-1] = dut.half_code;
    end
    latch_pending = last_run && !run && run_pulses == 3 && conversions > 0;
    if (latch_pending) conversion_complete[conversions-1] = 1'b1;
    if (done && !last_done) done_rises++;

    last_run  = run;
    last_done = done;
    last_az   = az;
  end

  // Bookkeeping
  int passed = 0, failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic string either(input bit condition, input string yes, input string no);
    if (condition) return yes;
    return no;
  endfunction

  function automatic real ideal_code(input int word, input real error);
    return 1000.0 / ((1.0 + error) * (0.8 + 0.4 * word / 128.0));
  endfunction

  function automatic int first_segment_from(input int from_cycle);
    int i;
    i = segments - 1;
    while (i > 0 && segment_start[i-1] >= from_cycle) i--;
    return i;
  endfunction

  // Expected segments, a length of 0 is not checked
  logic [5:0] expect_value  [16];
  int         expect_length [16];
  int         expect_count;

  task automatic expect_segment(input logic [2:0] phase, input logic [2:0] mux, input int length);
    expect_value[expect_count]  = {phase, mux};
    expect_length[expect_count] = length;
    expect_count++;
  endtask

  function automatic string check_segments(input int first, input int first_cycle);
    int i, length;
    if (first >= segments || segment_start[first] != first_cycle)
      return $sformatf("first run at cycle %0d, expected %0d",
                       first < segments ? segment_start[first] : -1, first_cycle);
    for (i = 0; i < expect_count; i++) begin
      if (first + i + 1 >= segments) return $sformatf("segment %0d missing", i);
      length = segment_start[first+i+1] - segment_start[first+i];
      if (segment_value[first+i] != expect_value[i])
        return $sformatf("segment %0d is %b, expected %b", i, segment_value[first+i], expect_value[i]);
      if (expect_length[i] != 0 && length != expect_length[i])
        return $sformatf("segment %0d (%b) lasts %0d, expected %0d",
                         i, expect_value[i], length, expect_length[i]);
    end
    return "";
  endfunction

  task automatic expect_pixel_conversion();
    expect_count = 0;
    expect_segment(R, PIX, DROP);
    expect_segment(A, PIX, AUTOZERO);
    expect_segment(R, PIX, LEADIN);
    expect_segment(P, PIX, PRECHARGE1);
    expect_segment(R, PIX, RESET_CONV);
    expect_segment(P, PIX, PRECHARGE2);
    expect_segment(R, PIX, SIGNAL_CONV);
  endtask

  task automatic expect_calibration_step();
    expect_count = 0;
    expect_segment(R, CAL, DROP);
    expect_segment(A, CAL, AUTOZERO);
    expect_segment(R, CAL, LEADIN);
    expect_segment(P, CAL, PRECHARGE1);
    expect_segment(R, CAL, RESET_CONV);
    expect_segment(P, GND, PRECHARGE2);
    expect_segment(R, GND, 0);
    expect_segment(P, CAL, CAL_STEP_GAP + PRECHARGE0);
  endtask

  // Stimulus
  task automatic step_cycles(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  task automatic wait_done(input int old_rises, input int limit, output bit seen);
    int n;
    seen = 1'b0;
    for (n = 0; n < limit && !seen; n++) begin
      @(posedge clk);
      #1.5;
      seen = done_rises > old_rises;
    end
  endtask

  // Reset, release and calibrate; returns the release cycle and calibration time
  task automatic calibrate(input real error, output int release_cycle, output real cal_us,
                           output bit finished);
    int old_rises;
    real released;
    slope_error = error;
    step_cycles(1);
    reset = 1'b1;
    step_cycles(100);
    old_rises = done_rises;
    reset = 1'b0;
    release_cycle = cycle;
    released = $realtime;
    wait_done(old_rises, 40000, finished);
    cal_us = ($realtime - released) / 1000.0;
  endtask

  // One pixel conversion; the pixel moves to its signal level after the reset conversion
  task automatic convert(input real reset_level, input real signal_level, output int start_cycle,
                         output logic [9:0] result, output bit finished);
    int old_rises, old_reset_ends, n;
    vpix = reset_level;
    step_cycles(1);
    old_rises = done_rises;
    old_reset_ends = reset_ends;
    start = 1'b1;
    start_cycle = cycle;
    step_cycles(5);
    start = 1'b0;
    for (n = 0; n < 2000 && reset_ends == old_reset_ends; n++) step_cycles(1);
    vpix = signal_level;
    wait_done(old_rises, 2000, finished);
    result = code;
  endtask

  // Capture of a flip that comes tau counts after its window opens: the first edge that samples it
  // is ceil(tau) counts in, the synchroniser adds one count, and the flip is early when it came
  // before the middle of that count.
  function automatic int captured(input real tau);
    return $rtoi($ceil(tau)) + 1;
  endfunction

  function automatic int early(input real tau);
    return tau < $ceil(tau) - 0.5 ? 1 : 0;
  endfunction

  function automatic int expected_code(input real reset_tau, input real signal_tau);
    int difference;
    difference = captured(signal_tau) - captured(reset_tau);
    return difference < 0 ? 0 : difference > 1023 ? 1023 : difference;
  endfunction

  function automatic int expected_half(input real reset_tau, input real signal_tau);
    return 2 * (captured(signal_tau) - captured(reset_tau)) - early(signal_tau) + early(reset_tau);
  endfunction

  // One pixel conversion with comp (columns A and the control) and comp_b driven from here. Each
  // rises the given number of counts after its window opens and falls when the window closes.
  task automatic flip_at(input real delay, input bit column_b);
    #(delay * 10.0);
    if (column_b) direct_comp_b = 1'b1;
    else          comp = 1'b1;
  endtask

  task automatic direct_conversion(input real reset_a, input real signal_a, input real reset_b,
                                   input real signal_b, output bit finished);
    int old_rises;
    direct = 1'b1;
    b_follows = 1'b0;
    comp = 1'b0;
    direct_comp_b = 1'b0;
    step_cycles(1);
    old_rises = done_rises;
    start = 1'b1;
    step_cycles(5);
    start = 1'b0;
    wait (run && run_pulses == 2);
    fork
      flip_at(reset_a, 1'b0);
      flip_at(reset_b, 1'b1);
    join
    wait (!run);
    comp = 1'b0;
    direct_comp_b = 1'b0;
    wait (run && run_pulses == 3);
    fork
      flip_at(signal_a, 1'b0);
      flip_at(signal_b, 1'b1);
    join
    wait_done(old_rises, 2000, finished);
    step_cycles(2);
    direct = 1'b0;
    comp = decision;
  endtask

  // Checks of one calibration
  task automatic check_calibration(input string name, input real error, input int release_cycle,
                                   input int first_conversion, input real cal_us,
                                   input bit finished, input int expected_steps);
    string      problem, detail;
    int         i, j, complete, first;
    logic [6:0] word;
    bit         kept;
    real        landing;
    problem = "";

    first = first_segment_from(release_cycle + RELEASE_LATENCY);
    while (first < segments && segment_value[first][5:3] != R) first++;
    expect_calibration_step();
    if (!finished) problem = "done never rose";
    else if (cal_us > 150.0) problem = $sformatf("took %.1f us", cal_us);
    else if (conversions - first_conversion != expected_steps)
      problem = $sformatf("%0d conversions, expected %0d", conversions - first_conversion,
                          expected_steps);
    else problem = check_segments(first, release_cycle + RELEASE_LATENCY + SETTLE + PRECHARGE0);

    // SAR order, and each decision against the tried word's ideal code. The code is read in half
    // counts, which can put it half a count either side, so a word that converts 0.5 V between
    // half a count below the threshold and the threshold may go either way.
    if (problem == "") begin
      complete = 0;
      word = 7'd0;
      for (i = first_conversion; i < conversions && problem == ""; i++) begin
        if (!conversion_complete[i]) continue;
        j = 6 - complete;
        if (conversion_trim[i] != (word | (7'd1 << j)))
          problem = $sformatf("step %0d tried %0d, expected %0d", complete, conversion_trim[i],
                              word | (7'd1 << j));
        else begin
          landing = ideal_code(conversion_trim[i], error);
          // A code above about 1100 runs out of signal conversion, so only nearer words are read.
          if (landing < 1100.0 && (conversion_half[i] / 2.0 < landing - 0.55
                                   || conversion_half[i] / 2.0 > landing + 0.55))
            problem = $sformatf("word %0d read as %.1f counts, ideal %.2f", conversion_trim[i],
                                conversion_half[i] / 2.0, landing);
          kept = j == 0 ? trim[0] : (i + 1 < conversions && conversion_trim[i+1][j]);
          if (kept && landing < THRESHOLD - 0.55)
            problem = $sformatf("word %0d kept at %.2f", conversion_trim[i], landing);
          else if (!kept && landing >= THRESHOLD + 0.05)
            problem = $sformatf("word %0d cleared at %.2f", conversion_trim[i], landing);
          if (kept) word = conversion_trim[i];
        end
        complete++;
      end
      if (problem == "" && word != trim)
        problem = $sformatf("trim %0d, decisions give %0d", trim, word);
    end

    // Landing at most half a count below the threshold, and no larger word at or above it. Word 0
    // may land lower and word 127 anywhere higher, at the ends of the range.
    landing = ideal_code(trim, error);
    if (problem == "" && trim != 7'd0 && landing < THRESHOLD - 0.55)
      problem = $sformatf("lands at %.2f", landing);
    if (problem == "" && trim != 7'd127 && ideal_code(trim + 1, error) >= THRESHOLD + 0.05)
      problem = $sformatf("stopped low: word %0d lands at %.2f", trim + 1, ideal_code(trim + 1, error));

    detail = $sformatf("trim %0d, landing %.2f, %.1f us", trim, landing, cal_us);
    report(name, problem == "", either(problem == "", detail, {problem, " (", detail, ")"}));
  endtask

  // Tests
  localparam int NEAR_CASES = 4;
  int         release_cycle, start_cycle, first, i, n, base, old_rises, nominal_trim;
  int         conversions_before;
  real        cal_us, errors [3], near_codes [NEAR_CASES], near_threshold [NEAR_CASES];
  real        end_errors [2];
  real        capture_taus [4][2];
  string      capture_names [4];
  int         near_trims [NEAR_CASES], end_trims [2];
  bit         finished, ok;
  logic [9:0] result;
  string      problem;

  initial begin
    if ($value$plusargs("precharge_tau=%f", precharge_tau))
      $display("vtop time constant %.0f ns", precharge_tau);
    if ($value$plusargs("comp_delay=%f", comp_delay))
      $display("comparator delay %.0f ns", comp_delay);
    errors[0] = 0.0;
    errors[1] = -0.15;
    errors[2] = 0.15;
    // Word 64 converts 0.5 V just either side of the threshold's half-count band, and half a
    // count further out
    near_codes = '{997.4, 997.9, 998.6, 999.1};
    near_trims = '{63, 63, 64, 64};
    foreach (near_codes[k]) near_threshold[k] = 1000.0 / near_codes[k] - 1.0;
    // Slopes that no word can reach: word 127 converts 0.5 V in 1044 counts, word 0 in 962
    end_errors = '{-0.2, 0.3};
    end_trims  = '{127, 0};

    // Outputs known from reset alone, before any clock edge
    #1 reset = 1'b1;
    #5;
    outputs = {pre, run, az, sel_pix, sel_cal, sel_gnd, code, done, trim, unit_on};
    ok = !$isunknown(outputs)
         && {pre, run, az, sel_pix, sel_cal, sel_gnd} == {P, PIX} && code == 0 && !done
         && trim == 7'd64 && unit_on === thermometer(RESET_TRIM);
    report("reset without clock", ok,
           $sformatf("pre %b run %b az %b sel %b%b%b code %0d done %b trim %0d, %0d unit lines on",
                     pre, run, az, sel_pix, sel_cal, sel_gnd, code, done, trim, $countones(unit_on)));
    clock_on = 1'b1;
    step_cycles(50);
    ok = {pre, run, az, sel_pix, sel_cal, sel_gnd} == {P, PIX} && !done && trim == 7'd64
         && unit_on === thermometer(RESET_TRIM);
    report("reset with clock", ok, "pre held, outputs at reset values");

    // Calibration at three slopes
    for (i = 0; i < 3; i++) begin
      base = conversions;
      calibrate(errors[i], release_cycle, cal_us, finished);
      check_calibration($sformatf("calibration at slope %0d%%", $rtoi(100.0 * errors[i])), errors[i],
                        release_cycle, base, cal_us, finished, 7);
      convert(1.0, 0.5, start_cycle, result, finished);
      report($sformatf("0.5 V after calibration at slope %0d%%", $rtoi(100.0 * errors[i])),
             finished && result >= 997 && result <= 1002, $sformatf("code %0d", result));
      if (i == 0) nominal_trim = trim;
    end

    // Landing at the threshold
    for (i = 0; i < NEAR_CASES; i++) begin
      base = conversions;
      calibrate(near_threshold[i], release_cycle, cal_us, finished);
      check_calibration($sformatf("calibration at %.2f counts", near_codes[i]), near_threshold[i],
                        release_cycle, base, cal_us, finished, 7);
      report($sformatf("word 64 %s at %.2f counts", either(near_trims[i] == 64, "kept", "cleared"),
                       near_codes[i]),
             finished && trim == near_trims[i], $sformatf("trim %0d", trim));
    end

    // Ends of the range
    for (i = 0; i < 2; i++) begin
      base = conversions;
      calibrate(end_errors[i], release_cycle, cal_us, finished);
      check_calibration($sformatf("calibration at slope %0d%%", $rtoi(100.0 * end_errors[i])),
                        end_errors[i], release_cycle, base, cal_us, finished, 7);
      // The lines follow trim one edge later, while pre is still high.
      step_cycles(2);
      report($sformatf("search ends at word %0d", end_trims[i]),
             finished && trim == end_trims[i] && unit_on === thermometer(end_trims[i]),
             $sformatf("trim %0d, %0d unit lines on", trim, $countones(unit_on)));
    end

    // Start during calibration is ignored
    slope_error = 0.0;
    base = conversions;
    step_cycles(1);
    reset = 1'b1;
    step_cycles(100);
    old_rises = done_rises;
    reset = 1'b0;
    release_cycle = cycle;
    fork
      begin
        step_cycles(500);
        start = 1'b1;
        step_cycles(5);
        start = 1'b0;
        step_cycles(3000);
        start = 1'b1;
        step_cycles(5);
        start = 1'b0;
        step_cycles(4000);
        start = 1'b1;
        step_cycles(200);
        start = 1'b0;
      end
      wait_done(old_rises, 40000, finished);
    join
    ok = finished && trim == nominal_trim && conversions - base == 7 && done;
    report("start during calibration", ok,
           $sformatf("%0d conversions, trim %0d, done %b", conversions - base, trim, done));

    // Start held high from calibration through done
    base = conversions;
    step_cycles(1);
    reset = 1'b1;
    step_cycles(100);
    old_rises = done_rises;
    reset = 1'b0;
    release_cycle = cycle;
    step_cycles(2000);
    start = 1'b1;
    wait_done(old_rises, 40000, finished);
    conversions_before = conversions;
    step_cycles(3000);
    ok = finished && conversions == conversions_before && done;
    start = 1'b0;
    step_cycles(10);
    convert(1.0, 0.95, start_cycle, result, finished);
    ok = ok && finished && conversions == conversions_before + 1 && result >= 99 && result <= 101;
    report("start held through calibration", ok,
           $sformatf("no conversion until a new edge, then code %0d", result));

    // Phases of a pixel conversion
    convert(1.0, 0.95, start_cycle, result, finished);
    expect_pixel_conversion();
    first = first_segment_from(start_cycle + 1);
    problem = check_segments(first, start_cycle + START_LATENCY + PRECHARGE0);
    if (problem == "" && segment_value[first+7] != {P, PIX}) problem = "no precharge after the signal";
    report("pixel phases", finished && problem == "", either(problem == "", "order and lengths exact", problem));
    report("pixel 50 mV", finished && result >= 99 && result <= 101, $sformatf("code %0d", result));

    // Done low through a conversion
    step_cycles(1);
    old_rises = done_rises;
    start = 1'b1;
    step_cycles(START_LATENCY + 2);
    start = 1'b0;
    ok = !done;
    n = 0;
    while (!done && n < 2000) begin
      step_cycles(1);
      n++;
    end
    n = n + START_LATENCY + 2;
    ok = ok && done && n == START_LATENCY + PRECHARGE0 + DROP + AUTOZERO + LEADIN + PRECHARGE1
         + RESET_CONV + PRECHARGE2 + SIGNAL_CONV + DONE_LATENCY;
    report("done low while converting", ok, $sformatf("done rose %0d counts after start", n));

    // Capture of a flip in either half of a count, on both the control and column A of the pair
    capture_taus = '{'{20.25, 120.75}, '{20.75, 120.25}, '{20.3, 1022.4}, '{13.6, 1197.6}};
    capture_names = '{"reset flip early, signal flip late", "reset flip late, signal flip early",
                      "signal flip across count 1024", "signal flip in the last count captured"};
    for (i = 0; i < 4; i++) begin
      direct_conversion(capture_taus[i][0], capture_taus[i][1], capture_taus[i][0], capture_taus[i][1],
                        finished);
      n = expected_code(capture_taus[i][0], capture_taus[i][1]);
      ok = finished && code == n && code_a == n && code_b == n
           && dut.half_code == 12'(expected_half(capture_taus[i][0], capture_taus[i][1]));
      report($sformatf("capture, %s", capture_names[i]), ok,
             $sformatf("flips %.2f and %.2f counts in, code %0d (expected %0d), half code %0d (expected %0d)",
                       capture_taus[i][0], capture_taus[i][1], code, n, dut.half_code,
                       expected_half(capture_taus[i][0], capture_taus[i][1])));
    end

    // Two columns of the pair flipping at different counts
    direct_conversion(20.25, 520.75, 25.7, 313.2, finished);
    ok = finished && code_a == expected_code(20.25, 520.75) && code_b == expected_code(25.7, 313.2)
         && code == code_a;
    report("pair, columns flipping at different counts", ok,
           $sformatf("code_a %0d (expected %0d), code_b %0d (expected %0d)", code_a,
                     expected_code(20.25, 520.75), code_b, expected_code(25.7, 313.2)));
    direct_conversion(14.4, 1100.5, 30.5, 60.2, finished);
    ok = finished && code_a == 1023 && code_b == expected_code(30.5, 60.2);
    report("pair, one column over range", ok,
           $sformatf("code_a %0d (expected 1023), code_b %0d (expected %0d)", code_a, code_b,
                     expected_code(30.5, 60.2)));

    // Codes across the range
    convert(1.0, 1.0, start_cycle, result, finished);
    report("pixel 0 V", finished && result <= 1, $sformatf("code %0d", result));
    convert(1.0, 0.75, start_cycle, result, finished);
    report("pixel 250 mV", finished && result >= 499 && result <= 501, $sformatf("code %0d", result));
    convert(1.0, 1.05, start_cycle, result, finished);
    report("pixel -50 mV clamps to 0", finished && result == 0, $sformatf("code %0d", result));
    convert(1.2, 0.6, start_cycle, result, finished);
    report("pixel 600 mV clamps to 1023", finished && result == 1023, $sformatf("code %0d", result));

    // Back-to-back conversions
    ok = 1'b1;
    problem = "";
    for (i = 0; i < 3; i++) begin
      old_rises = done_rises;
      vpix = 1.0;
      start = 1'b1;
      start_cycle = cycle;
      step_cycles(2);
      start = 1'b0;
      n = reset_ends;
      while (reset_ends == n) step_cycles(1);
      vpix = 0.8;
      wait_done(old_rises, 2000, finished);
      expect_pixel_conversion();
      first = first_segment_from(start_cycle + 1);
      if (problem == "") problem = check_segments(first, start_cycle + START_LATENCY + PRECHARGE0);
      ok = ok && finished && code >= 399 && code <= 401;
    end
    report("back-to-back", ok && problem == "",
           either(problem == "", $sformatf("three conversions, last code %0d", code), problem));

    // Start held high gives one conversion
    conversions_before = conversions;
    old_rises = done_rises;
    vpix = 1.0;
    step_cycles(1);
    start = 1'b1;
    wait_done(old_rises, 2000, finished);
    step_cycles(3000);
    ok = finished && conversions == conversions_before + 1;
    start = 1'b0;
    step_cycles(5);
    start = 1'b1;
    step_cycles(5);
    start = 1'b0;
    step_cycles(200);
    ok = ok && conversions == conversions_before + 2;
    n = done_rises;
    wait_done(n, 2000, finished);
    report("start held high", ok && finished,
           $sformatf("%0d conversions for two rising edges", conversions - conversions_before));

    // Start during a conversion is ignored
    conversions_before = conversions;
    old_rises = done_rises;
    step_cycles(1);
    start = 1'b1;
    start_cycle = cycle;
    step_cycles(5);
    start = 1'b0;
    step_cycles(900);
    start = 1'b1;
    step_cycles(5);
    start = 1'b0;
    step_cycles(800);
    start = 1'b1;
    step_cycles(5);
    start = 1'b0;
    wait_done(old_rises, 2000, finished);
    step_cycles(200);
    expect_pixel_conversion();
    first = first_segment_from(start_cycle + 1);
    problem = check_segments(first, start_cycle + START_LATENCY + PRECHARGE0);
    ok = finished && problem == "" && conversions == conversions_before + 1;
    report("start during conversion", ok,
           either(problem == "", $sformatf("%0d conversion", conversions - conversions_before), problem));

    // Reset conversion without a flip in pixel mode
    conversions_before = conversions;
    old_rises = done_rises;
    vpix = 1.0;
    step_cycles(1);
    start = 1'b1;
    start_cycle = cycle;
    step_cycles(5);
    start = 1'b0;
    while (!az) step_cycles(1);
    while (az) step_cycles(1);
    vpix = 0.9;
    wait_done(old_rises, 2000, finished);
    expect_pixel_conversion();
    first = first_segment_from(start_cycle + 1);
    problem = check_segments(first, start_cycle + START_LATENCY + PRECHARGE0);
    report("pixel reset conversion without flip", finished && code == 1023 && problem == "",
           either(problem == "", $sformatf("code %0d, phases unchanged", code), problem));

    // Calibration step repeated after a reset conversion without flip
    base = conversions;
    fork
      calibrate(0.0, release_cycle, cal_us, finished);
      begin
        wait (conversions == base + 3);
        suppress_reset_flips = 1;
      end
    join
    check_calibration("calibration with one step repeated", 0.0, release_cycle, base, cal_us,
                      finished, 8);
    ok = !conversion_complete[base+2] && conversion_trim[base+2] == conversion_trim[base+3]
         && trim == nominal_trim;
    report("repeated step", ok, $sformatf("word %0d tried twice, trim %0d", conversion_trim[base+3], trim));

    // Calibration gives up after repeated failures
    base = conversions;
    suppress_reset_flips = 1000;
    calibrate(0.0, release_cycle, cal_us, finished);
    ok = finished && conversions - base == STEP_ATTEMPTS && trim == 7'd64 && code == 1023;
    for (i = base; i < conversions; i++) ok = ok && !conversion_complete[i];
    report("calibration gives up", ok,
           $sformatf("%0d attempts, trim %0d, code %0d, %.1f us", conversions - base, trim, code, cal_us));
    suppress_reset_flips = 0;

    // Reset during a conversion
    calibrate(0.0, release_cycle, cal_us, finished);
    step_cycles(1);
    start = 1'b1;
    step_cycles(5);
    start = 1'b0;
    step_cycles(700);
    #3 reset = 1'b1;
    #1;
    ok = {pre, run, az, sel_pix, sel_cal, sel_gnd} == {P, PIX} && !done && code == 0 && trim == 7'd64
         && unit_on === thermometer(RESET_TRIM);
    step_cycles(100);
    old_rises = done_rises;
    reset = 1'b0;
    wait_done(old_rises, 40000, finished);
    report("reset during a conversion", ok && finished && trim == nominal_trim,
           $sformatf("outputs reset at once, recalibrated to trim %0d", trim));

    // Whole-run monitors
    report("outputs known", unknown_errors == 0, $sformatf("%0d samples with unknowns", unknown_errors));
    report("pair follows the control", pair_errors == 0, $sformatf("%0d samples differ", pair_errors));
    report("one of pre, run, az", phase_errors == 0, $sformatf("%0d samples violate", phase_errors));
    report("one input selected", mux_errors == 0, $sformatf("%0d samples violate", mux_errors));
    report("track in idle and precharge 0 only", track_errors == 0,
           $sformatf("%0d samples violate", track_errors));
    report("unit lines follow the trim", decoder_errors == 0 && line_changes > 0,
           $sformatf("%0d samples differ, %0d changes", decoder_errors, line_changes));
    report("unit lines still while pre is low", lines_changed_in_run == 0,
           $sformatf("%0d changes outside precharge", lines_changed_in_run));

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_errors);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  // Watchdog
  initial begin
    #20ms;
    $display("FAIL watchdog: the run did not finish");
    $display("failures = %0d", failed + 1);
    $display("unknown_outputs = %0d", unknown_errors);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
