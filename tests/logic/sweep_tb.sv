// ------------------------------------------------------------------
// sweep_tb.sv    Corner, clock and K sweep of segtap_logic
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module sweep_tb;

  `include "harness.svh"

  `include "report.svh"

  // Band 0 at the slow corner and typical, band 7 at the fast corner
  string corner_name [3] = '{"slow", "typical", "fast"};
  real   ratio_list  [2] = '{1.2, 1.25};
  real   k_list      [8] = '{8.5, 10.0, 12.0, 12.7, 13.5, 14.3, 15.0, 15.5};
  real   duty_list   [3] = '{0.45, 0.5, 0.55};
  real   jump_list   [4] = '{1.6, 1.78, 2.0, 3.0};

  // ---------------------------------------------------------------- monitors

  // flag, band after lock, leaves of the fine range in calibration
  bit   flag_seen, band_moved, leave_seen;
  int   calibration_low, calibration_high;
  logic [2:0] lock_band;

  task automatic clear_monitors();
    flag_seen        = 1'b0;
    band_moved       = 1'b0;
    leave_seen       = 1'b0;
    calibration_low  = 31;
    calibration_high = 0;
    lock_band        = 3'd0;
  endtask

  logic lock_before = 1'b0;

  always @(negedge clk) if (rst_n === 1'b1) begin
    if (out_of_range) flag_seen = 1'b1;
    if (lock && !lock_before) lock_band = band;
    if (lock && band != lock_band) band_moved = 1'b1;
    lock_before = lock;
    if (dut.calibrating) begin
      if (int'(dut.fine) < calibration_low)  calibration_low  = int'(dut.fine);
      if (int'(dut.fine) > calibration_high) calibration_high = int'(dut.fine);
      if (dut.leave_top || dut.leave_bottom) leave_seen = 1'b1;
    end
  end

  // votes from a harmonic probe code, whose sample the next edge takes
  int   probe_votes = 0;
  logic harmonic_before = 1'b0;

  always @(negedge clk) if (rst_n === 1'b1) begin
    if (dut.vote_valid && harmonic_before) probe_votes++;
    harmonic_before = dut.state == 4'd14;
  end

  // samples counted while the model answers at random
  int samples_counted    = 0;
  int samples_unreliable = 0;

  always @(negedge clk) if (rst_n === 1'b1)
    if ((dut.probing && dut.sample_ready) || dut.vote_valid) begin
      samples_counted++;
      if (unreliable) samples_unreliable++;
    end

  // ---------------------------------------------------------------- helpers

  function automatic real absolute(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real delta_now();
    return model.tau_table[band] / model.k_of(band);
  endfunction

  function automatic real error_steps();
    return (model.master_delay(band, m_code) - model.period) / delta_now();
  endfunction

  function automatic real slave_error_steps();
    real slave;
    slave = real'(int'(s_code[8:5]) + 1) * model.tau_table[band] +
            real'(int'(s_code[4:0])) * delta_now();
    return (slave - model.period / 4.0) / delta_now();
  endfunction

  // slave code against a quarter of the master code, both in steps of the
  // logic's own K, so that only the mapping arithmetic counts
  function automatic real mapping_error();
    real k;
    k = real'(int'(dut.k_quarter)) / 4.0;
    return real'(int'(s_code[8:5]) + 1) * k + real'(int'(s_code[4:0])) -
           (real'(int'(m_code[8:5]) + 1) * k + real'(int'(m_code[4:0]))) / 4.0;
  endfunction

  function automatic real k_error();
    return real'(int'(dut.k_quarter)) / 4.0 - model.k_of(band);
  endfunction

  function automatic int expected_band();
    for (int b = 0; b < 8; b++)
      if (16.0 * model.tau_table[b] > model.period) return b;
    return 8;
  endfunction

  task automatic start(input int corner, input real ratio, input real period, input real duty,
                       input real k_ratio, input int seed);
    for (int b = 0; b < 8; b++)
      if (corner == 0)      model.tau_table[b] = 141.0 * (ratio ** b);
      else if (corner == 1) model.tau_table[b] = 95.0 * (ratio ** b);
      else                  model.tau_table[b] = 229.0 / (ratio ** (7 - b));
    model.use_k_table = 1'b0;
    model.period  = period;
    model.duty    = duty;
    model.k_ratio = k_ratio;
    @(negedge clk);
    rst_n = 1'b0;
    model.power_up(seed);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    clear_monitors();
  endtask


  // MCODE and preset, then cycles from the write edge to lock
  task automatic preset_and_track(input int preset_band, input int tap, input int fine,
                                  input int limit, output int cycles);
    @(negedge clk);
    reg_addr  = 3'd3;
    reg_wdata = 16'((preset_band << 9) | ((tap - 1) << 5) | fine);
    reg_we    = 1'b1;
    @(negedge clk);
    reg_addr  = 3'd2;
    reg_wdata = 16'h0002;
    clear_monitors();
    @(negedge clk);
    reg_we = 1'b0;
    cycles = 1;
    while (!lock && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // ---------------------------------------------------------------- acquisition from reset

  int  acquire_runs   = 0;
  int  acquire_misses = 0;
  int  worst_lock     = 0;
  real worst_lock_us  = 0.0;
  int  worst_lock_300 = 0;
  real worst_k        = 0.0;
  real worst_slave    = 0.0;
  real worst_mapping  = 0.0;

  // With kick, the first vote after each move reads kick steps short
  // against the move (the fine-code step's bias disturbance, logic
  // datasheet section 1.5), which makes the master dither over three codes
  // where the lock point lies within the kick of a code. Such a dither
  // reaches one code further, so a leave of the fine range in calibration
  // is counted but is no miss.
  int  kick_runs   = 0;
  int  kick_misses = 0;
  int  kick_leaves = 0;
  int  kick_worst  = 0;
  real kick_worst_k = 0.0;

  task automatic acquire(input int corner, input real ratio, input int mhz, input int duty,
                         input int k, input real kick = 0.0);
    int  cycles;
    real slave, mapping;
    start(corner, ratio, 1.0e6 / real'(mhz), duty_list[duty], k_list[k], acquire_runs + kick_runs + 5);
    model.kick_ps     = kick * model.tau_table[expected_band()] / k_list[k];
    model.kick_cycles = (kick > 0.0) ? 1 : 0;
    wait_lock(2000, cycles);
    repeat (60) @(negedge clk);
    model.kick_ps     = 0.0;
    model.kick_cycles = 0;
    slave   = slave_error_steps();
    mapping = mapping_error();
    if (kick > 0.0) begin
      kick_runs++;
      if (leave_seen) kick_leaves++;
      if (cycles > kick_worst) kick_worst = cycles;
      if (absolute(k_error()) > kick_worst_k) kick_worst_k = absolute(k_error());
      if (!lock || flag_seen || band_moved || int'(band) != expected_band() || absolute(error_steps()) > 2.0 ||
          absolute(k_error()) >= 1.0 || absolute(slave) > 1.0) begin
        kick_misses++;
        $display("  acquire with kick %0.2f %s ratio %0.2f %0d MHz K %0.1f: lock %0d after %0d cycles, flag %0d, band %0d of %0d (moved %0d), error %0.2f, K error %0.2f, slave %0.2f",
                 kick, corner_name[corner], ratio, mhz, k_list[k], lock, cycles, flag_seen, band,
                 expected_band(), band_moved, error_steps(), k_error(), slave);
      end
      return;
    end
    acquire_runs++;
    if (cycles > worst_lock) worst_lock = cycles;
    if (real'(cycles) * 4.0 / real'(mhz) > worst_lock_us) worst_lock_us = real'(cycles) * 4.0 / real'(mhz);
    if (mhz == 300 && cycles > worst_lock_300) worst_lock_300 = cycles;
    if (absolute(k_error()) > worst_k) worst_k = absolute(k_error());
    if (absolute(slave) > worst_slave) worst_slave = absolute(slave);
    if (absolute(mapping) > worst_mapping) worst_mapping = absolute(mapping);
    if (absolute(mapping) > 0.625 || !lock || flag_seen || band_moved || leave_seen || int'(band) != expected_band() ||
        absolute(error_steps()) > 2.0 || absolute(k_error()) >= 1.0 || absolute(slave) > 1.0) begin
      acquire_misses++;
      $display("  acquire %s ratio %0.2f %0d MHz duty %0.2f K %0.1f: lock %0d, flag %0d, band %0d of %0d (moved %0d), leave %0d, error %0.2f, K error %0.2f, slave %0.2f, mapping %0.2f",
               corner_name[corner], ratio, mhz, duty_list[duty], k_list[k], lock, flag_seen, band,
               expected_band(), band_moved, leave_seen, error_steps(), k_error(), slave, mapping);
    end
  endtask

  // ---------------------------------------------------------------- clocks above the range

  // Band 0 of the slow table with D16/T from 1.5 to 6. The flag must rise,
  // unless band 0 is accepted and the loop locks at D = T, which the
  // detector allows up to D16 = (2 - d)T.
  int fast_runs    = 0;
  int fast_misses  = 0;
  int fast_flags   = 0;
  int fast_locks   = 0;
  int fast_cycles  = 0;
  real fast_lock_top = 0.0;

  task automatic fast_clock(input real ratio, input real r, input int duty);
    int cycles;
    start(0, ratio, 16.0 * 141.0 / r, duty_list[duty], 13.5, fast_runs + 11);
    wait_lock(2000, cycles);
    repeat (40) @(negedge clk);
    fast_runs++;
    if (out_of_range && !lock && band == 3'd0) begin
      fast_flags++;
      if (cycles > fast_cycles) fast_cycles = cycles;
    end else if (lock && !flag_seen && band == 3'd0 && absolute(error_steps()) <= 2.0) begin
      fast_locks++;
      if (r > fast_lock_top) fast_lock_top = r;
    end else begin
      fast_misses++;
      $display("  fast clock ratio %0.2f D16/T %0.2f duty %0.2f: flag %0d, lock %0d, band %0d, error %0.2f",
               ratio, r, duty_list[duty], out_of_range, lock, band, error_steps());
    end
  endtask

  // ---------------------------------------------------------------- calibration near the ends

  // Lock points across the fine range of one tap, from reset (at tap 15 of
  // band 3) and from a preset at tap 14 with the lock point anywhere in 0
  // to 31. Calibration must never reach past either end.
  int  span_runs   = 0;
  int  span_misses = 0;
  int  span_margin = 31;
  real span_worst_k = 0.0;

  task automatic k_span(input real k_ratio, input real x, input bit from_preset);
    int  cycles;
    real tau;
    start(1, 1.2, 2500.0, 0.5, k_ratio, span_runs + 13);
    tau = model.tau_table[3];
    if (!from_preset) begin
      model.period = 15.0 * tau + x * tau / k_ratio;
      wait_lock(2000, cycles);
    end else begin
      model.period = 14.0 * tau + x * tau / k_ratio;
      repeat (4) @(negedge clk);
      preset_and_track(3, 14, int'($floor(x)), 400, cycles);
    end
    repeat (20) @(negedge clk);
    span_runs++;
    if (calibration_low < span_margin)       span_margin = calibration_low;
    if (31 - calibration_high < span_margin) span_margin = 31 - calibration_high;
    if (absolute(k_error()) > span_worst_k)   span_worst_k = absolute(k_error());
    if (!lock || leave_seen || absolute(k_error()) >= 1.0 || absolute(error_steps()) > 2.0) begin
      span_misses++;
      $display("  K span K %0.1f lock point %0.2f %s: lock %0d, leave %0d, fine %0d to %0d, K error %0.2f",
               k_ratio, x, from_preset ? "preset" : "reset", lock, leave_seen, calibration_low,
               calibration_high, k_error());
    end
  endtask

  // ---------------------------------------------------------------- preset and track

  int preset_runs   = 0;
  int preset_misses = 0;
  int preset_worst4 = 0;
  int preset_worst8 = 0;
  int preset_slack  = 1000;

  // Steps from a code to the nearer of the two codes around a lock point
  function automatic int walk(input int from, input real lock_point);
    int low;
    low = int'($floor(lock_point));
    return (from < low) ? low - from : (from > low + 1) ? from - low - 1 : 0;
  endfunction

  // Cycles that preset-and-track may take. The budget is 32, plus 2 for
  // every step walked to the first lock point and from the start of the
  // second window (K of 13.5 at reset) to its own, plus 4 for a side probe
  // at code 15.
  function automatic int preset_budget(input int fine_preset, input real x, input real k_ratio);
    int  low;
    bit  down, side_probe;
    real second;
    low        = int'($floor(x));
    side_probe = low == 15;
    down       = side_probe ? x < k_ratio : low < 15;
    second     = down ? x + k_ratio : x - k_ratio;
    return 32 + 2 * walk(fine_preset, x) + 2 * walk(down ? low + 14 : low - 14, second) +
           (side_probe ? 4 : 0);
  endfunction

  task automatic preset(input int corner, input int mhz, input int k, input int lower_tap,
                        input int offset);
    int  cycles, tap, fine_preset, target, limit;
    real x;
    start(corner, 1.2, 1.0e6 / real'(mhz), 0.5, k_list[k], preset_runs + 7);
    repeat (4) @(negedge clk);
    target = expected_band();
    tap    = int'($floor(model.period / model.tau_table[target])) - lower_tap;
    x      = (model.period - real'(tap) * model.tau_table[target]) /
             (model.tau_table[target] / model.k_ratio);
    fine_preset = int'($floor(x + 0.5)) + offset;
    if (fine_preset < 0)  fine_preset = 0;
    if (fine_preset > 31) fine_preset = 31;
    limit = preset_budget(fine_preset, x, model.k_ratio);
    preset_and_track(target, tap, fine_preset, 400, cycles);
    repeat (30) @(negedge clk);
    preset_runs++;
    if (lower_tap == 0 && offset >= -4 && offset <= 4 && cycles > preset_worst4)
      preset_worst4 = cycles;
    if (cycles > preset_worst8) preset_worst8 = cycles;
    if (limit - cycles < preset_slack) preset_slack = limit - cycles;
    if (!lock || cycles > limit || absolute(error_steps()) > 2.0 || absolute(k_error()) >= 1.0) begin
      preset_misses++;
      $display("  preset %s %0d MHz K %0.1f tap %0d fine %0d (lock point %0.2f): lock %0d after %0d cycles (limit %0d), error %0.2f, K error %0.2f",
               corner_name[corner], mhz, k_list[k], tap, fine_preset, x, lock, cycles, limit,
               error_steps(), k_error());
    end
  endtask

  // ---------------------------------------------------------------- period steps

  int step_runs    = 0;
  int step_misses  = 0;
  int step_losses  = 0;
  int step_longest = 0;

  task automatic period_step(input int corner, input int mhz, input int k, input real step_ps);
    int  cycles, run, direction, longest;
    real previous, now;
    bit  lost;
    start(corner, 1.2, 1.0e6 / real'(mhz), 0.5, k_list[k], step_runs + 9);
    wait_lock(2000, cycles);
    repeat (40) @(negedge clk);
    model.period = model.period + step_ps;
    previous  = model.master_delay(band, m_code);
    run       = 0;
    direction = 0;
    longest   = 0;
    lost      = 1'b0;
    repeat (2500) begin
      @(negedge clk);
      now = model.master_delay(band, m_code);
      if (now != previous) begin
        run       = ((now > previous ? 1 : -1) == direction) ? run + 1 : 1;
        direction = now > previous ? 1 : -1;
        if (run > longest) longest = run;
      end
      previous = now;
      if (dut.lock_lost_flag) lost = 1'b1;
    end
    step_runs++;
    if (absolute(step_ps) == 100.0) begin
      if (lost) step_losses++;
      if (longest > step_longest) step_longest = longest;
    end
    // Each miss is also its own case, so that a listed miss covers that run alone.
    if (!lock || absolute(error_steps()) > 2.0 || (absolute(step_ps) == 100.0 && lost)) begin
      step_misses++;
      report(1'b0, $sformatf("sweep_step_%s_%0d_K%0.1f_%0.0f", corner_name[corner], mhz, k_list[k], step_ps),
             $sformatf("lock %0d, error %0.2f steps, loss of lock %0d, range flag %0d",
                       lock, error_steps(), lost, out_of_range));
    end
  endtask

  // ---------------------------------------------------------------- harmonic check

  // Lock, at least one harmonic probe at D = T, which must pass, then a
  // clock jump of 2x or 3x, which must end in lock at D = T or the flag
  int harmonic_runs      = 0;
  int harmonic_misses    = 0;
  int harmonic_false     = 0;
  int harmonic_relocks   = 0;
  int harmonic_flags     = 0;

  int harmonic_slave_moves = 0;

  task automatic harmonic(input int corner, input int mhz, input int duty, input real factor);
    int  cycles, probes, slave_moves;
    bit  false_alarm;
    logic [8:0] slave_before;
    start(corner, 1.2, 1.0e6 / real'(mhz), duty_list[duty], 13.5, harmonic_runs + 19);
    wait_lock(2000, cycles);
    probes = 0;
    false_alarm = 1'b0;
    repeat (40) @(negedge clk);
    slave_before = s_code;
    slave_moves  = 0;
    repeat (1100) begin
      @(negedge clk);
      if (dut.harmonic_failed) false_alarm = 1'b1;
      if (dut.state == 4'd14 && dut.probe_done) probes++;
      if (s_code != slave_before) slave_moves++;
      slave_before = s_code;
    end
    harmonic_slave_moves += slave_moves;
    model.period = model.period / factor;
    repeat (1800) @(negedge clk);
    harmonic_runs++;
    if (false_alarm || probes == 0) harmonic_false++;
    if (lock && !out_of_range && absolute(error_steps()) <= 2.0) harmonic_relocks++;
    else if (out_of_range && !lock) harmonic_flags++;
    if (false_alarm || probes == 0 || !((lock && !out_of_range && absolute(error_steps()) <= 2.0) ||
                                        (out_of_range && !lock))) begin
      harmonic_misses++;
      $display("  harmonic %s %0d MHz duty %0.2f x%0.2f: %0d probes in lock, false alarm %0d, then lock %0d, D/T %0.3f, flag %0d",
               corner_name[corner], mhz, duty_list[duty], factor, probes, false_alarm, lock,
               model.master_delay(band, m_code) / model.period, out_of_range);
    end
  endtask

  // ---------------------------------------------------------------- slave error over crossing positions

  // Presets without K at taps 10 to 16 of band 3, lock points an eighth
  // of a step apart and K of 13.7 to 14.4, so that the first window sits
  // at tap C and the second at C - 1. The slave error in steps is the
  // worst over 40 cycles in lock. The mapping error compares the slave
  // with a quarter of the master's four-update mean in the logic's own K.
  real slave_k_list [8] = '{13.7, 13.8, 13.9, 14.0, 14.1, 14.2, 14.3, 14.4};

  int  slave_runs        = 0;
  int  slave_misses      = 0;
  int  slave_unbalanced  = 0;
  int  slave_windows     = 0;
  real slave_worst       = 0.0;
  real slave_worst_k     = 0.0;
  real slave_worst_map   = 0.0;
  real slave_worst_tap [17];
  real fine_history [4];

  always @(negedge clk) if (rst_n === 1'b1) begin
    if (dut.window_done) begin
      slave_windows++;
      if (dut.sum_final[2:0] != 3'd4) slave_unbalanced++;
    end
    fine_history = '{fine_history[1], fine_history[2], fine_history[3], real'(int'(dut.fine))};
  end

  function automatic real averaged_mapping_error();
    real k, mean;
    k    = real'(int'(dut.k_quarter)) / 4.0;
    mean = (fine_history[0] + fine_history[1] + fine_history[2] + fine_history[3]) / 4.0;
    return real'(int'(s_code[8:5]) + 1) * k + real'(int'(s_code[4:0])) -
           (real'(int'(dut.coarse) + 1) * k + mean) / 4.0;
  endfunction

  task automatic slave_crossing(input int k, input int tap, input real x);
    int  cycles, lock_tap;
    real tau, worst, mapping, error;
    bit  coarse_moved;
    start(1, 1.2, 2500.0, 0.5, slave_k_list[k], slave_runs + 23);
    tau = model.tau_table[3];
    model.period = real'(tap) * tau + x * tau / slave_k_list[k];
    repeat (4) @(negedge clk);
    preset_and_track(3, tap, int'($floor(x)), 400, cycles);
    repeat (30) @(negedge clk);
    lock_tap = int'(dut.coarse) + 1;
    worst    = 0.0;
    mapping  = 0.0;
    coarse_moved = 1'b0;
    repeat (40) begin
      @(negedge clk);
      error = slave_error_steps();
      if (absolute(error) > absolute(worst)) worst = error;
      if (absolute(averaged_mapping_error()) > absolute(mapping)) mapping = averaged_mapping_error();
      if (int'(dut.coarse) + 1 != lock_tap) coarse_moved = 1'b1;
    end
    slave_runs++;
    if (absolute(worst) > slave_worst) slave_worst = absolute(worst);
    if (absolute(k_error()) > slave_worst_k) slave_worst_k = absolute(k_error());
    if (!coarse_moved && absolute(mapping) > slave_worst_map) slave_worst_map = absolute(mapping);
    if (absolute(worst) > slave_worst_tap[lock_tap]) slave_worst_tap[lock_tap] = absolute(worst);
    if (!lock || absolute(worst) > 1.25 || absolute(k_error()) >= 1.0 || absolute(error_steps()) > 2.0) begin
      slave_misses++;
      $display("  slave K %0.1f preset tap %0d lock point %0.3f: lock %0d at tap %0d, K error %0.2f, slave error %0.2f steps, mapping %0.2f",
               slave_k_list[k], tap, x, lock, lock_tap, k_error(), worst, mapping);
    end
  endtask

  // The same after lock while the clock drifts by an eighth of a step
  // every 40 cycles over two coarse steps, up from a preset at tap 14 or
  // down from tap 16, so that the master tracks through every fine code
  // of taps 13 to 15 and carries. The K values sit near whole steps,
  // where the calibrated K can be most of a step off.
  real drift_k_list [12] = '{13.01, 13.02, 13.05, 13.95, 13.98, 13.99, 14.01, 14.02, 14.05, 14.95,
                             14.98, 14.99};

  int  drift_runs   = 0;
  int  drift_misses = 0;
  real drift_worst  = 0.0;
  real drift_worst_k = 0.0;
  real drift_worst_tap [17];

  task automatic slave_drift(input real k_ratio, input real x, input real direction);
    int  cycles, lock_tap, start_tap;
    real tau, delta, worst, error;
    start_tap = (direction > 0.0) ? 14 : 16;
    start(1, 1.2, 2500.0, 0.5, k_ratio, drift_runs + 29);
    tau   = model.tau_table[3];
    delta = tau / k_ratio;
    model.period = real'(start_tap) * tau + x * delta;
    repeat (4) @(negedge clk);
    preset_and_track(3, start_tap, int'($floor(x)), 400, cycles);
    repeat (30) @(negedge clk);
    worst = 0.0;
    for (int i = 0; i < int'(16.0 * k_ratio); i++) begin
      model.period = model.period + direction * delta / 8.0;
      repeat (32) @(negedge clk);
      lock_tap = int'(dut.coarse) + 1;
      repeat (8) begin
        @(negedge clk);
        error = slave_error_steps();
        if (absolute(error) > absolute(worst)) worst = error;
        if (absolute(error) > drift_worst_tap[lock_tap]) drift_worst_tap[lock_tap] = absolute(error);
      end
    end
    drift_runs++;
    if (absolute(worst) > drift_worst) drift_worst = absolute(worst);
    if (absolute(k_error()) > drift_worst_k) drift_worst_k = absolute(k_error());
    if (!lock || absolute(worst) > 1.25) begin
      drift_misses++;
      $display("  slave drift K %0.1f lock point %0.3f %s: lock %0d, K error %0.2f, worst slave error %0.2f steps",
               k_ratio, x, direction > 0.0 ? "up" : "down", lock, k_error(), worst);
    end
  endtask

  // ---------------------------------------------------------------- band table

  // Acquisition from reset and presets that carry K on each corner of the
  // band table, with each band's own K
  string table_corners [3] = '{"tt_1p20V_25C", "ss_1p14V_125C", "ff_1p26V_m40C"};

  int  table_runs     = 0;
  int  table_misses   = 0;
  real table_worst_us = 0.0;
  real table_worst_k  = 0.0;
  int  table_presets  = 0;
  int  table_preset_misses = 0;
  int  table_preset_worst  = 0;

  task automatic table_acquire(input int corner, input int mhz, input int duty);
    int  cycles;
    real slave;
    start(1, 1.2, 1.0e6 / real'(mhz), duty_list[duty], 13.5, table_runs + 15);
    load_band_table(table_corners[corner]);
    wait_lock(2000, cycles);
    repeat (60) @(negedge clk);
    slave = slave_error_steps();
    table_runs++;
    if (real'(cycles) * 4.0 / real'(mhz) > table_worst_us) table_worst_us = real'(cycles) * 4.0 / real'(mhz);
    if (absolute(k_error()) > table_worst_k) table_worst_k = absolute(k_error());
    if (!lock || flag_seen || band_moved || int'(band) != expected_band() || real'(cycles) * 4.0 / real'(mhz) > 3.0 ||
        absolute(error_steps()) > 2.0 || absolute(k_error()) >= 1.0 || absolute(slave) > 1.0) begin
      table_misses++;
      $display("  table %s %0d MHz duty %0.2f: lock %0d after %0d cycles, flag %0d, band %0d of %0d, error %0.2f, K error %0.2f, slave %0.2f",
               table_corners[corner], mhz, duty_list[duty], lock, cycles, flag_seen, band,
               expected_band(), error_steps(), k_error(), slave);
    end
  endtask

  task automatic table_preset(input int corner, input int mhz, input int offset);
    int  cycles, target, tap, fine_preset, k_written;
    real x;
    start(1, 1.2, 1.0e6 / real'(mhz), 0.5, 13.5, table_presets + 17);
    load_band_table(table_corners[corner]);
    repeat (4) @(negedge clk);
    target = expected_band();
    tap    = int'($floor(model.period / model.tau_table[target]));
    x      = (model.period - real'(tap - 1) * model.tau_table[target]) /
             (model.tau_table[target] / model.k_of(3'(target)));
    fine_preset = int'($floor(x)) + offset;
    if (fine_preset < 0)  fine_preset = 0;
    if (fine_preset > 31) fine_preset = 31;
    k_written = int'($floor(4.0 * model.k_of(3'(target)) + 0.5));
    @(negedge clk);
    reg_addr  = 3'd3;
    reg_wdata = 16'((target << 9) | ((tap - 2) << 5) | fine_preset);
    reg_we    = 1'b1;
    @(negedge clk);
    reg_addr  = 3'd2;
    reg_wdata = 16'(16'h0006 | (k_written << 3));
    clear_monitors();
    @(negedge clk);
    reg_we = 1'b0;
    cycles = 1;
    while (!lock && cycles < 400) begin
      @(negedge clk);
      cycles++;
    end
    repeat (30) @(negedge clk);
    table_presets++;
    if (cycles > table_preset_worst) table_preset_worst = cycles;
    if (!lock || cycles > 40 || absolute(error_steps()) > 2.0 || absolute(slave_error_steps()) > 1.0) begin
      table_preset_misses++;
      $display("  table preset %s %0d MHz tap %0d fine %0d (lock point %0.2f): lock %0d after %0d cycles, error %0.2f, slave %0.2f",
               table_corners[corner], mhz, tap - 1, fine_preset, x, lock, cycles, error_steps(),
               slave_error_steps());
    end
  endtask

  // ---------------------------------------------------------------- sequence

  initial begin
    start_bench();
    load_known_misses("sweep_", 1'b1);

    // acquisition, 300 to 533 MHz
    for (int corner = 0; corner < 3; corner++)
      foreach (ratio_list[ratio])
        for (int mhz = 300; mhz <= 533; mhz += 3)
          for (int duty = 0; duty < 3; duty++)
            for (int k = 0; k < $size(k_list); k += (duty == 1) ? 1 : 2)
              acquire(corner, ratio_list[ratio], mhz, duty, k);
    report(acquire_misses == 0, "sweep_acquire",
           $sformatf("%0d runs, %0d misses, worst lock %0d cycles (%0.2f us), %0d cycles at 300 MHz (%0.2f us), worst K error %0.2f, worst slave error %0.2f steps (mapping alone %0.2f)",
                     acquire_runs, acquire_misses, worst_lock, worst_lock_us, worst_lock_300,
                     real'(worst_lock_300) * 4.0 / 300.0, worst_k, worst_slave, worst_mapping));

    // acquisition with the first vote after a move 0.3 steps short, 50% duty
    for (int corner = 0; corner < 3; corner++)
      foreach (ratio_list[ratio])
        for (int mhz = 300; mhz <= 533; mhz += 3)
          for (int k = 0; k < $size(k_list); k++)
            acquire(corner, ratio_list[ratio], mhz, 1, k, 0.3);
    report(kick_misses == 0, "sweep_acquire_kick",
           $sformatf("%0d runs with the first vote after a move 0.3 steps short, %0d misses, %0d with a leave in calibration, worst lock %0d cycles, worst K error %0.2f",
                     kick_runs, kick_misses, kick_leaves, kick_worst, kick_worst_k));

    // clocks above the range
    foreach (ratio_list[ratio])
      for (int step = 0; step <= 450; step++) begin
        fast_clock(ratio_list[ratio], 1.5 + 0.01 * real'(step), 0);
        fast_clock(ratio_list[ratio], 1.5 + 0.01 * real'(step), 2);
      end
    report(fast_misses == 0, "sweep_fast_clock",
           $sformatf("%0d runs at D16/T of 1.5 to 6 on band 0, duty 45%% and 55%%: %0d flagged (within %0d cycles), %0d locked at D = T (D16/T up to %0.2f), %0d misses",
                     fast_runs, fast_flags, fast_cycles, fast_locks, fast_lock_top, fast_misses));

    // calibration near the ends of the fine range
    foreach (k_list[k])
      for (real x = 0.05; x < k_list[k]; x += 0.25)
        k_span(k_list[k], x, 1'b0);
    foreach (k_list[k])
      for (real x = 0.05; x < 31.0; x += 0.25)
        k_span(k_list[k], x, 1'b1);
    for (real x = 0.02; x < 15.3; x += 0.1)
      k_span(15.3, x, 1'b0);
    report(span_misses == 0, "sweep_k_span",
           $sformatf("%0d runs, lock points a quarter step apart for K 8.5 to 15.5 and a tenth apart for K 15.3: %0d misses, least distance from an end of the fine range %0d codes, worst K error %0.2f",
                     span_runs, span_misses, span_margin, span_worst_k));

    // preset and track, 8 steps either side of the lock point
    for (int corner = 0; corner < 3; corner++)
      for (int mhz = 300; mhz <= 533; mhz += 13)
        for (int k = 0; k < $size(k_list); k++)
          for (int lower_tap = 0; lower_tap < 2; lower_tap++)
            for (int offset = -8; offset <= 8; offset++)
              preset(corner, mhz, k, lower_tap, offset);
    report(preset_misses == 0, "sweep_preset",
           $sformatf("%0d runs, %0d misses, least slack to the cycle budget %0d, worst lock %0d cycles after the write from 4 steps at tap C, %0d in all",
                     preset_runs, preset_misses, preset_slack, preset_worst4, preset_worst8));

    // period steps in lock
    for (int corner = 0; corner < 3; corner++)
      for (int mhz = 300; mhz <= 533; mhz += 11)
        for (int k = 0; k < $size(k_list); k += 2) begin
          period_step(corner, mhz, k, 100.0);
          period_step(corner, mhz, k, -100.0);
          period_step(corner, mhz, k, 300.0);
          period_step(corner, mhz, k, -300.0);
          period_step(corner, mhz, k, 600.0);
          period_step(corner, mhz, k, -600.0);
        end
    report(step_misses == 0, "sweep_step",
           $sformatf("%0d runs, %0d misses, loss of lock on 100 ps steps %0d, longest run on 100 ps steps %0d",
                     step_runs, step_misses, step_losses, step_longest));

    // harmonic check
    for (int corner = 0; corner < 3; corner++)
      for (int mhz = 300; mhz <= 533; mhz += 13)
        for (int duty = 0; duty < 3; duty += 2)
          foreach (jump_list[factor])
            harmonic(corner, mhz, duty, jump_list[factor]);
    report(harmonic_misses == 0 && harmonic_slave_moves == 0 && probe_votes == 0, "sweep_harmonic",
           $sformatf("%0d runs, 300 to 533 MHz, duty 45 and 55%%, a probe at D = T then a jump of 1.6x, 1.78x, 2x or 3x: %0d misses, %0d false alarms, %0d locked again at D = T, %0d flagged, %0d slave code changes over the probes at a steady clock, %0d votes from probe codes",
                     harmonic_runs, harmonic_misses, harmonic_false, harmonic_relocks, harmonic_flags,
                     harmonic_slave_moves, probe_votes));

    // slave error over crossing positions, with the windows of these runs alone
    foreach (slave_worst_tap[t]) slave_worst_tap[t] = 0.0;
    slave_windows    = 0;
    slave_unbalanced = 0;
    foreach (slave_k_list[k])
      for (int tap = 10; tap <= 16; tap++)
        for (real x = 0.0625; x < slave_k_list[k]; x += 0.125)
          slave_crossing(k, tap, x);
    report(slave_misses == 0, "sweep_slave_error",
           $sformatf("%0d presets without K, K 13.7 to 14.4, taps 10 to 16, lock points an eighth of a step apart: %0d over 1.25 steps, worst slave error %0.2f steps (lock taps 9 to 15: %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f), worst K error %0.2f, worst mapping error %0.2f, %0d of %0d windows not two whole dither periods",
                     slave_runs, slave_misses, slave_worst, slave_worst_tap[9], slave_worst_tap[10],
                     slave_worst_tap[11], slave_worst_tap[12], slave_worst_tap[13], slave_worst_tap[14],
                     slave_worst_tap[15], slave_worst_k, slave_worst_map, slave_unbalanced, slave_windows));

    foreach (drift_worst_tap[t]) drift_worst_tap[t] = 0.0;
    foreach (drift_k_list[k])
      for (real x = 0.0625; x < drift_k_list[k]; x += 0.23) begin
        slave_drift(drift_k_list[k], x, 1.0);
        slave_drift(drift_k_list[k], x, -1.0);
      end
    report(drift_misses == 0, "sweep_slave_drift",
           $sformatf("%0d presets without K at tap 14 or 16, K 13.01 to 14.99 within 0.05 of whole steps, then the clock drifting over two coarse steps: %0d over 1.25 steps, worst slave error %0.2f steps (lock taps 13 to 15: %0.2f %0.2f %0.2f), worst K error %0.2f",
                     drift_runs, drift_misses, drift_worst, drift_worst_tap[13], drift_worst_tap[14],
                     drift_worst_tap[15], drift_worst_k));

    // band table
    for (int corner = 0; corner < 3; corner++)
      for (int mhz = 300; mhz <= 533; mhz += 3)
        for (int duty = 0; duty < 3; duty++)
          table_acquire(corner, mhz, duty);
    report(table_misses == 0, "sweep_table",
           $sformatf("%0d runs from reset on the band table, 300 to 533 MHz, duty 45, 50 and 55%%: %0d misses, worst lock %0.2f us, worst K error %0.2f",
                     table_runs, table_misses, table_worst_us, table_worst_k));
    for (int corner = 0; corner < 3; corner++)
      for (int mhz = 300; mhz <= 533; mhz += 7)
        for (int offset = -8; offset <= 8; offset++)
          table_preset(corner, mhz, offset);
    report(table_preset_misses == 0, "sweep_table_preset",
           $sformatf("%0d presets with K on the band table, up to 8 steps from lock, 300 to 533 MHz: %0d misses, worst lock %0d cycles after the write (limit 40)",
                     table_presets, table_preset_misses, table_preset_worst));

    report(samples_unreliable == 0, "sweep_sample_validity",
           $sformatf("%0d of %0d counted samples unreliable", samples_unreliable, samples_counted));

    summarize();
    $finish;
  end

endmodule
