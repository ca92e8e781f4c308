// Real-number model of one picramp column: the ramp with its unary trimmed sink, the input mux and
// the auto-zeroed comparator. The ramp is kept as a level at a time and brought forward at every
// input change, and each comparator crossing is found by integrating ahead and scheduled as one
// event.
`timescale 1ns / 1ps

module picramp_model
  import picramp_model_params::*;
(
  input  logic         az, pre, run, track, sel_pix, sel_cal, sel_gnd,
  input  logic [126:0] unit_on,
  output logic         comp
);

  real vpix = 0.0;

  // Integration steps and the longest stretch planned at once. The ramp bends so little that the
  // coarse midpoint step is exact to well under a microvolt, and each crossing is found again with
  // the fine step.
  localparam real COARSE_STEP_S = 50.0e-9;
  localparam real FINE_STEP_S   = 2.0e-9;
  localparam real HORIZON_S     = 2.0e-6;

  // Parameters
  real vcal_v, ramp_start_v, precharge_tau_s, ramp_cap_f, sink_zero_a, sink_unit_a, sink_reference_v;
  real sink_level_v [SINK_POINTS], sink_scale_table [SINK_POINTS];
  real ratio_swing_v [SWING_POINTS], ratio_table [SWING_POINTS];
  real delay_swing_v [SWING_POINTS], delay_table_s [SWING_POINTS];
  real offset_v;
  real leak_level_v [SWING_POINTS], leak_table [SWING_POINTS];
  real noise_comparator_v, noise_start_v, noise_sink_50mv_v, noise_sink_fs_v, sink_noise_power;

  bit  noise_on = 1'b1;
  /* verilator lint_off UNUSEDSIGNAL */
  int  seed = 1;  // read and written by $dist_normal
  /* verilator lint_on UNUSEDSIGNAL */
  bit  loaded;
  real reference_scale, slowest_scale;

  task automatic check_ascending(input string name, input real first, input real second);
    if (!(second > first)) $fatal(1, "picramp_model: %s table is not in order", name);
  endtask

  initial begin
    string path;

    list_names();
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "picramp_model: +model_params is missing");
    read_parameters(path);
    void'($value$plusargs("model_noise=%d", noise_on));
    void'($value$plusargs("model_seed=%d", seed));

    vcal_v             = value_of("vcal_v");
    ramp_start_v       = value_of("ramp_start_v");
    precharge_tau_s    = value_of("precharge_tau_s");
    ramp_cap_f         = value_of("ramp_cap_f");
    sink_zero_a        = value_of("sink_zero_a");
    sink_unit_a        = value_of("sink_unit_a");
    sink_reference_v   = value_of("sink_reference_v");
    offset_v           = value_of("offset_v");
    noise_comparator_v = value_of("noise_comparator_v");
    noise_start_v      = value_of("noise_start_v");
    noise_sink_50mv_v  = value_of("noise_sink_50mv_v");
    noise_sink_fs_v    = value_of("noise_sink_fs_v");
    foreach (sink_level_v[i]) begin
      sink_level_v[i]     = value_of($sformatf("sink_level%0d_v", i));
      sink_scale_table[i] = value_of($sformatf("sink_scale%0d", i));
      if (i > 0) check_ascending("sink level", sink_level_v[i], sink_level_v[i-1]);
    end
    foreach (ratio_swing_v[i]) begin
      ratio_swing_v[i] = value_of($sformatf("ratio_swing%0d_v", i));
      ratio_table[i]   = value_of($sformatf("ratio%0d", i));
      delay_swing_v[i] = value_of($sformatf("delay_swing%0d_v", i));
      delay_table_s[i] = value_of($sformatf("delay%0d_s", i));
      leak_level_v[i]  = value_of($sformatf("leak_level%0d_v", i));
      leak_table[i]    = value_of($sformatf("leak%0d_v_per_s", i));
      if (i > 0) begin
        check_ascending("ratio", ratio_swing_v[i-1], ratio_swing_v[i]);
        check_ascending("delay", delay_swing_v[i-1], delay_swing_v[i]);
        check_ascending("leak", leak_level_v[i-1], leak_level_v[i]);
      end
    end
    if (!(precharge_tau_s > 0.0 && ramp_cap_f > 0.0 && noise_sink_50mv_v > 0.0 && noise_sink_fs_v > 0.0))
      $fatal(1, "picramp_model: precharge_tau_s, ramp_cap_f and the sink noise must be positive");
    sink_noise_power = $ln(noise_sink_fs_v / noise_sink_50mv_v) / $ln(0.5 / 0.05);
    reference_scale = level_scale(sink_reference_v);
    slowest_scale = sink_scale_table[0];
    foreach (sink_scale_table[i]) if (sink_scale_table[i] < slowest_scale) slowest_scale = sink_scale_table[i];
    slowest_scale /= reference_scale;
    loaded = 1'b1;
  end

  // Tables
  function automatic real between(input real x, input real x0, input real x1, input real y0,
                                  input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Sink levels descend from the ramp start. The table is divided by its own value at the
  // reference level, so that the given currents hold there exactly even when the reference falls
  // between two levels.
  function automatic real level_scale(input real level);
    if (level >= sink_level_v[0]) return sink_scale_table[0];
    for (int i = 1; i < 5; i++)
      if (level >= sink_level_v[i])
        return between(level, sink_level_v[i-1], sink_level_v[i], sink_scale_table[i-1],
                       sink_scale_table[i]);
    return sink_scale_table[4];
  endfunction

  function automatic real sink_scale(input real level);
    return level_scale(level) / reference_scale;
  endfunction

  function automatic real ratio(input real swing);
    if (swing <= ratio_swing_v[0]) return ratio_table[0];
    if (swing <= ratio_swing_v[1])
      return between(swing, ratio_swing_v[0], ratio_swing_v[1], ratio_table[0], ratio_table[1]);
    if (swing <= ratio_swing_v[2])
      return between(swing, ratio_swing_v[1], ratio_swing_v[2], ratio_table[1], ratio_table[2]);
    return ratio_table[2];
  endfunction

  function automatic real delay(input real swing);
    if (swing <= delay_swing_v[0]) return delay_table_s[0];
    if (swing <= delay_swing_v[1])
      return between(swing, delay_swing_v[0], delay_swing_v[1], delay_table_s[0], delay_table_s[1]);
    if (swing <= delay_swing_v[2])
      return between(swing, delay_swing_v[1], delay_swing_v[2], delay_table_s[1], delay_table_s[2]);
    return delay_table_s[2];
  endfunction

  // The held gates drift with gate A's distance from its auto-zero level, so the table is keyed on
  // the swing like the ratio, and its leak_level points hold swings.
  function automatic real leak_rate(input real swing);
    if (swing <= leak_level_v[0]) return leak_table[0];
    if (swing <= leak_level_v[1])
      return between(swing, leak_level_v[0], leak_level_v[1], leak_table[0], leak_table[1]);
    if (swing <= leak_level_v[2])
      return between(swing, leak_level_v[1], leak_level_v[2], leak_table[1], leak_table[2]);
    return leak_table[2];
  endfunction

  // Sink noise over both conversions follows a power law of the swing through its two given points.
  function automatic real sink_noise(input real swing);
    if (swing <= 0.0) return 0.0;
    return noise_sink_50mv_v * (swing / 0.05) ** sink_noise_power;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Ramp
  // Every unit that is on adds the same mean current to the sink's fixed part.
  function automatic real sink_current(input logic [126:0] lines);
    return sink_zero_a + $countones(lines) * sink_unit_a;
  endfunction

  function automatic real precharged(input real level, input real duration);
    return ramp_start_v + (level - ramp_start_v) * $exp(-duration / precharge_tau_s);
  endfunction

  // One midpoint step of dv/dt = -I(v) / C
  function automatic real discharged_step(input real level, input real current, input real step);
    real half;
    half = level - 0.5 * step * current * sink_scale(level) / ramp_cap_f;
    return level - step * current * sink_scale(half) / ramp_cap_f;
  endfunction

  function automatic real discharged(input real level, input real current, input real duration);
    int  steps;
    real step;
    if (duration <= 0.0) return level;
    steps = $rtoi($ceil(duration / COARSE_STEP_S));
    step = duration / steps;
    for (int i = 0; i < steps; i++) level = discharged_step(level, current, step);
    return level;
  endfunction

  // State
  real ramp, ramp_time;
  bit  precharging, running, zeroing, zeroed;
  real current;
  real input_level, input_at_az, ramp_at_az;
  real drift, drift_time;
  real noise;
  int  runs_since_az;
  /* verilator lint_off SYNCASYNCNET */
  bit  decision;  // the comparison, delayed into comp; no clock
  /* verilator lint_on SYNCASYNCNET */
  bit  plan_flips;
  real plan_time, plan_ramp;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // $realtime goes through a variable, because Verilator truncates it to whole units in a product.
  function automatic real now();
    real time_ns;
    time_ns = $realtime;
    return time_ns * 1.0e-9;
  endfunction

  function automatic real swing();
    return input_at_az - input_level;
  endfunction

  function automatic real threshold(input real time_s);
    return ramp_at_az - ratio(swing()) * swing() + offset_v
           + drift + leak_rate(swing()) * (time_s - drift_time) + noise;
  endfunction

  function automatic logic below(input real level, input real time_s);
    return zeroed && !zeroing && level < threshold(time_s);
  endfunction

  // Ramp level after a stretch in the present mode; precharge wins if both are asserted
  function automatic real ramp_after(input real level, input real duration);
    if (precharging) return precharged(level, duration);
    if (running) return discharged(level, current, duration);
    return level;
  endfunction

  task automatic advance(input real time_s);
    ramp = ramp_after(ramp, time_s - ramp_time);
    ramp_time = time_s;
    drift += leak_rate(swing()) * (time_s - drift_time);
    drift_time = time_s;
  endtask

  // Crossing search
  // Steps from the present state until the comparison differs from the decision and returns the
  // crossing time, or the horizon. A coarse step that crosses is taken again in fine steps, and the
  // crossing is interpolated within the fine step. The level there goes to crossing_level. The
  // start point itself is never taken, so a crossing just scheduled cannot fire again at once. A
  // settled precharge is a held level, whose crossing by the drifting threshold is solved directly.
  bit  crossing_found;
  real crossing_level;

  function automatic real next_crossing(input real level, input real time_s, input real horizon);
    real limit, drift_rate, step, step_level, gap, step_gap, fraction;
    limit = threshold(time_s);
    drift_rate = leak_rate(swing());
    step = COARSE_STEP_S;
    gap = level - limit;
    crossing_found = 1'b0;
    crossing_level = level;

    while (time_s < horizon) begin
      if (!running && (!precharging || magnitude(level - ramp_start_v) < 1.0e-12)) begin
        crossing_level = level;
        if (drift_rate != 0.0 && (gap < 0.0) == decision && (gap > 0.0) == (drift_rate > 0.0)
            && time_s + gap / drift_rate < horizon) begin
          crossing_found = 1'b1;
          return time_s + gap / drift_rate;
        end
        return horizon;
      end

      step_level = precharging ? precharged(level, step) : discharged_step(level, current, step);
      step_gap = step_level - limit - drift_rate * step;
      if ((step_gap < 0.0) != decision) begin
        if (step == FINE_STEP_S) begin
          fraction = gap / (gap - step_gap);
          crossing_found = 1'b1;
          crossing_level = level + (step_level - level) * fraction;
          return time_s + step * fraction;
        end
        step = FINE_STEP_S;
        continue;
      end
      time_s += step;
      limit += drift_rate * step;
      level = step_level;
      gap = step_gap;
    end
    crossing_level = level;
    return time_s;
  endfunction

  // Events
  // A wake handles whatever is due by then, the planned crossing or horizon and the pending comp
  // changes, so a stale wake does no harm. Nothing is passed to the woken thread, because Icarus
  // shares the locals of a forked block between the calls of an automatic task.
  bit   plan_pending;
  real  comp_times [$];
  logic comp_values [$];

  // The delay is rounded up to the next picosecond, because Verilator truncates a real delay.
  task automatic wake_after(input real delay_s);
    fork
      begin
        /* verilator lint_off ZERODLY */
        #($ceil(delay_s * 1.0e12) * 1.0e-3);
        /* verilator lint_on ZERODLY */
        service();
      end
    join_none
  endtask

  function automatic bit due(input real time_s);
    return now() >= time_s - 0.5e-12;
  endfunction

  task automatic service();
    if (plan_pending && due(plan_time)) begin
      plan_pending = 1'b0;
      ramp = plan_ramp;
      ramp_time = plan_time;
      advance(plan_time);
      if (plan_flips) decision = !decision;
      replan();
    end
    while (comp_times.size() > 0 && due(comp_times[0])) begin
      comp = comp_values.pop_front();
      void'(comp_times.pop_front());
    end
  endtask

  // Plans the next crossing, or a fresh plan at the horizon
  task automatic replan();
    plan_pending = 1'b0;
    if (!zeroed || zeroing) return;

    // Below the threshold in a run the ramp can only move away from it while it falls faster than
    // the held gate drifts, so nothing needs planning.
    if (running && !precharging && decision
        && current * slowest_scale / ramp_cap_f > magnitude(leak_rate(swing())))
      return;

    plan_time = next_crossing(ramp, ramp_time, ramp_time + HORIZON_S);
    plan_flips = crossing_found;
    plan_ramp = crossing_level;
    plan_pending = 1'b1;
    wake_after(plan_time - now());
  endtask

  // Inputs
  always @(az, pre, run, sel_pix, sel_cal, sel_gnd, unit_on, vpix, loaded) if (loaded) begin
    advance(now());

    if (zeroing && !az) begin
      zeroed = 1'b1;
      ramp_at_az = ramp;
      input_at_az = input_level;
      drift = 0.0;
      runs_since_az = 0;
    end
    zeroing = az;

    // The mux holds its last level if nothing is selected.
    if (sel_pix) input_level = vpix;
    else if (sel_cal) input_level = vcal_v;
    else if (sel_gnd) input_level = 0.0;

    // Noise of each flip, and the start level and sink noise of the signal conversion, which is
    // the third run after auto-zero.
    if (run && !running) begin
      runs_since_az++;
      noise = 0.0;
      if (noise_on) begin
        noise = noise_comparator_v * normal();
        if (runs_since_az == 3) noise += noise_start_v * normal() + sink_noise(swing()) * normal();
      end
    end

    precharging = pre;
    running = run;
    current = sink_current(unit_on);
    decision = below(ramp, ramp_time);
    replan();
  end

  // Comparator output
  initial comp = 1'b0;

  always @(decision) begin
    comp_times.push_back(now() + delay(swing()));
    comp_values.push_back(decision);
    wake_after(delay(swing()));
  end

  // track only switches the hold of vtop, whose effect the start-level noise stands for.
  wire unused = track;

endmodule
