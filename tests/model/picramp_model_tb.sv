// picramp_ctrl around the real-number column model: start-up calibration, then an optional sweep.
`timescale 1ns / 1ps

module picramp_model_tb;

  localparam real LSB_V = 0.5e-3;
  localparam longint CAL_LIMIT_CYCLES = 40000;
  localparam longint CONVERSION_LIMIT_CYCLES = 4000;

  bit         clk;
  logic       reset = 1'b1, start = 1'b0;
  logic       az, pre, run, track, sel_pix, sel_cal, sel_gnd, comp, done;
  logic [9:0] code;
  logic [6:0] trim;
  logic [126:0] unit_on;

  picramp_ctrl dut (.*);
  picramp_model model (.*);

  always #5 clk = !clk;

  // Clock counting
  longint cycle;

  always @(posedge clk) cycle <= cycle + 1;

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  // Watchdog by clock count
  longint deadline = CAL_LIMIT_CYCLES;
  string  waiting = "calibration";

  always @(posedge clk)
    if (cycle > deadline) $fatal(1, "%s did not finish within its cycle limit", waiting);

  // Calibration from reset release
  task automatic calibrate(output real cal_us);
    real released;
    model.vpix = 1.0;
    reset = 1'b1;
    cycles(100);
    reset = 1'b0;
    released = $realtime;
    waiting = "calibration";
    deadline = cycle + CAL_LIMIT_CYCLES;
    @(posedge done);
    cal_us = $realtime;
    cal_us = (cal_us - released) * 1.0e-3;
  endtask

  // One pixel conversion. The signal level is applied in precharge 2, after the reset conversion.
  task automatic convert(input real reset_level, input real signal_level, output logic [9:0] result);
    model.vpix = reset_level;
    waiting = "conversion";
    deadline = cycle + CONVERSION_LIMIT_CYCLES;
    start = 1'b1;
    cycles(2);
    start = 1'b0;
    @(negedge az);
    @(negedge run);
    @(negedge run);
    #200;
    model.vpix = signal_level;
    @(posedge done);
    #1;
    result = code;
    cycles(1);
  endtask

  // Sweep of the swing at a fixed reset level, hits conversions per LSB
  task automatic sweep(input string path, input real reset_level, input real first_v, input real last_v,
                       input int hits);
    int         file, points;
    real        step, swing;
    logic [9:0] result;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    step = LSB_V / hits;
    points = $rtoi((last_v - first_v) / step + 0.5) + 1;
    $fdisplay(file, "# swing_v code, reset level %.4f V, trim %0d", reset_level, trim);
    for (int i = 0; i < points; i++) begin
      swing = first_v + i * step;
      convert(reset_level, reset_level - swing, result);
      $fdisplay(file, "%.9f %0d", swing, result);
    end
    $fclose(file);
    $display("conversions = %0d", points);
  endtask

  initial begin
    string      mode, record;
    real        cal_us, first_v, last_v, reset_level, swing;
    int         hits;
    logic [9:0] result;

    if (!$value$plusargs("mode=%s", mode)) mode = "calibration";
    if (mode != "calibration" && mode != "linearity" && mode != "conversion")
      $fatal(1, "unknown +mode=%s", mode);

    calibrate(cal_us);
    $display("trim_word = %0d", trim);
    $display("cal_time_us = %.3f", cal_us);
    $display("cal_code = %0d", code);

    if (mode == "linearity") begin
      if (!$value$plusargs("record=%s", record)) $fatal(1, "+record is missing");
      if (!$value$plusargs("hits=%d", hits)) hits = 8;
      if (!$value$plusargs("reset_level=%f", reset_level)) reset_level = 1.0;
      if (!$value$plusargs("first=%f", first_v)) first_v = -1.0e-3;
      if (!$value$plusargs("last=%f", last_v)) last_v = 0.514;
      sweep(record, reset_level, first_v, last_v, hits);
    end

    if (mode == "conversion") begin
      if (!$value$plusargs("reset_level=%f", reset_level)) $fatal(1, "+reset_level is missing");
      if (!$value$plusargs("swing=%f", swing)) $fatal(1, "+swing is missing");
      convert(reset_level, reset_level - swing, result);
      $display("code = %0d", result);
    end
    $finish(0);
  end

endmodule
