// ------------------------------------------------------------------
// logic_tb.sv    Self-checking bench of segtap_logic on the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  `include "harness.svh"

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] INTERVAL = 3'd1;
  localparam logic [2:0] OVERRIDE = 3'd2;
  localparam logic [2:0] MCODE    = 3'd3;
  localparam logic [2:0] SCODE    = 3'd4;
  localparam logic [2:0] CODES    = 3'd5;
  localparam logic [2:0] SLAVE    = 3'd6;
  localparam logic [2:0] STATUS   = 3'd7;

  localparam logic [3:0] STATE_HOLD     = 4'd9;
  localparam logic [3:0] STATE_CAL_FAIL = 4'd11;

  // A noiseless detector resolves K to the step next to tau/delta, so half
  // a step is the least error where tau/delta sits midway.
  localparam real K_TOLERANCE = 0.5;

  // Lock from a cold start within the specification's 3 us, in logic cycles
  // at 400 MHz
  localparam int COLD_START_LIMIT = 300;

  real duty_list      [2] = '{0.45, 0.55};
  real frequency_list [3] = '{300.0, 400.0, 533.0};
  int  stuck_lengths  [5] = '{8, 40, 140, 300, 600};

  string table_corners [3] = '{"tt_1p20V_25C", "ss_1p14V_125C", "ff_1p26V_m40C"};

  int cycle = 0;

  always @(posedge clk) cycle <= cycle + 1;

  `include "report.svh"

  // ---------------------------------------------------------------- monitors

  // runs, lock drops and master duty
  real  master_previous;
  int   run_length, run_direction, longest_run;
  int   lock_drops, awake_cycles, watched_cycles;
  int   loss_run;
  bit   loss_carry;
  logic lock_before;
  bit   k_update_seen;

  // calibration windows and ends of the fine range
  int   calibration_low, calibration_high, calibration_leaves, calibration_probes;
  real  window_error, window_open_error;
  int   reversals_seen, reversals_at_lock;

  task automatic clear_monitors();
    master_previous    = master_delay();
    run_length         = 0;
    run_direction      = 0;
    longest_run        = 0;
    lock_drops         = 0;
    awake_cycles       = 0;
    watched_cycles     = 0;
    lock_before        = lock;
    k_update_seen      = 1'b0;
    loss_run           = 0;
    loss_carry         = 1'b0;
    calibration_low    = 31;
    calibration_high   = 0;
    calibration_leaves = 0;
    calibration_probes = 0;
    window_error       = 0.0;
    window_open_error  = 0.0;
    reversals_seen     = 0;
  endtask

  always @(negedge clk) if (rst_n === 1'b1) begin
    real now;
    int  direction;
    now = master_delay();
    if (now != master_previous) begin
      direction     = (now > master_previous) ? 1 : -1;
      if (run_direction != 0 && direction != run_direction) reversals_seen++;
      run_length    = (direction == run_direction) ? run_length + 1 : 1;
      run_direction = direction;
      if (run_length > longest_run) longest_run = run_length;
    end
    master_previous = now;
    if (lock_before && !lock) lock_drops++;
    lock_before     = lock;
    awake_cycles   += int'(master_on);
    watched_cycles += 1;
    if (dut.k_update) k_update_seen = 1'b1;
    if (dut.lock_lost && loss_run == 0) begin
      loss_run   = int'(dut.run_next);
      loss_carry = !dut.run_too_long;
    end
    if (dut.calibrating) begin
      if (int'(dut.fine) < calibration_low)  calibration_low  = int'(dut.fine);
      if (int'(dut.fine) > calibration_high) calibration_high = int'(dut.fine);
      if (dut.leave_top || dut.leave_bottom) calibration_leaves++;
      // distance from T of every code in a window that completes
      if (!dut.settled) window_open_error = 0.0;
      else if (absolute(now - model.period) / delta_now() > window_open_error)
        window_open_error = absolute(now - model.period) / delta_now();
      if (dut.window_done && window_open_error > window_error) window_error = window_open_error;
    end
    if (dut.state == 4'd13 && dut.probe_done) calibration_probes++;
  end

  // Samples that the logic counts while the model gives a random answer
  // (a code just changed, a settling bias or a stopped master), and the
  // bias settling time behind each counted sample after a band change.
  int samples_counted = 0;
  int samples_unreliable = 0;
  int band_change_cycle = -100;
  bit band_jumped;
  int least_settle_step = 1000;
  int least_settle_jump = 1000;
  logic [2:0] band_watched = 3'd0;

  always @(negedge clk) if (rst_n === 1'b1) begin
    int distance, settle;
    if (band !== band_watched) begin
      distance          = int'(band) - int'(band_watched);
      band_jumped       = distance != 1 && distance != -1;
      band_change_cycle = cycle;
      band_watched      = band;
    end
    if (((dut.probing && dut.sample_ready) || dut.vote_valid) &&
        !model.stuck_high && !model.stuck_low) begin
      samples_counted++;
      if (unreliable) samples_unreliable++;
      // the compare behind the sample taken at the next edge starts one
      // cycle after this one
      settle = cycle - 1 - band_change_cycle;
      if (band_jumped && settle < least_settle_jump) least_settle_jump = settle;
      if (!band_jumped && settle < least_settle_step) least_settle_step = settle;
    end
  end

  // The first sample counted after a marked write edge, the bias settling
  // behind it and whether the model answered at random
  int mark_cycle = -1;
  int first_settle;
  bit first_seen;
  bit first_unreliable;

  always @(negedge clk) if (rst_n === 1'b1 && mark_cycle >= 0 && !first_seen)
    if ((dut.probing && dut.sample_ready) || dut.vote_valid) begin
      first_seen       = 1'b1;
      first_settle     = cycle - 1 - mark_cycle;
      first_unreliable = unreliable;
    end

  // Votes and slave updates taken from a harmonic probe code. A vote at
  // the next edge reflects the code of the cycle before this one.
  int   probe_votes = 0;
  logic harmonic_before = 1'b0;

  always @(negedge clk) if (rst_n === 1'b1) begin
    if (dut.vote_valid && harmonic_before) probe_votes++;
    harmonic_before = dut.state == 4'd14;
  end

  // ---------------------------------------------------------------- model access

  function automatic real tau_now();
    return model.tau_table[band];
  endfunction

  function automatic real delta_now();
    return model.tau_table[band] / model.k_of(band);
  endfunction

  function automatic real master_delay();
    return model.master_delay(band, m_code);
  endfunction

  // the tracked code, which a harmonic probe leaves alone
  function automatic real tracked_delay();
    return model.master_delay(band, {dut.coarse, dut.fine});
  endfunction

  function automatic real slave_delay();
    return real'(int'(s_code[8:5]) + 1) * tau_now() + real'(int'(s_code[4:0])) * delta_now();
  endfunction

  // slave error against T/4 in fine steps
  function automatic real slave_error_steps();
    return (slave_delay() - model.period / 4.0) / delta_now();
  endfunction

  // first band with tap 16 beyond T
  function automatic int expected_band();
    for (int b = 0; b < 8; b++)
      if (16.0 * model.tau_table[b] > model.period) return b;
    return 8;
  endfunction

  function automatic real k_register();
    return real'(int'(dut.k_quarter)) / 4.0;
  endfunction

  // Words picked by a condition. A conditional operator between string
  // literals of unequal length pads the shorter one.
  function automatic string pick(input bit condition, input string yes, input string no);
    if (condition) return yes;
    return no;
  endfunction

  // case names carry no sign characters (plus4, minus8)
  function automatic string signed_name(input int value);
    string sign;
    sign = (value < 0) ? "minus" : "plus";
    return $sformatf("%s%0d", sign, (value < 0) ? -value : value);
  endfunction

  function automatic real absolute(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ---------------------------------------------------------------- stimulus

  task automatic set_corner(input string corner, input real ratio);
    for (int b = 0; b < 8; b++)
      if (corner == "slow")      model.tau_table[b] = 141.0 * (ratio ** b);
      else if (corner == "fast") model.tau_table[b] = 229.0 / (ratio ** (7 - b));
      else                       model.tau_table[b] = 95.0 * (ratio ** b);
  endtask

  task automatic start_with(input string corner, input real ratio, input real period,
                            input real duty, input real k_ratio, input int seed);
    set_corner(corner, ratio);
    model.use_k_table = 1'b0;
    model.period  = period;
    model.duty    = duty;
    model.k_ratio = k_ratio;
    @(negedge clk);
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    model.power_up(seed);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    clear_monitors();
  endtask

  task automatic start(input string corner, input real mhz, input real duty, input real k_ratio,
                       input int seed);
    start_with(corner, 1.2, 1.0e6 / mhz, duty, k_ratio, seed);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask


  // OVERRIDE written for one cycle; the monitors count from its edge
  task automatic override_write(input logic [15:0] data, output int write_cycle);
    @(negedge clk);
    reg_addr  = OVERRIDE;
    reg_wdata = data;
    reg_we    = 1'b1;
    write_cycle = cycle;
    clear_monitors();
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  // OVERRIDE preset-and-track without K
  task automatic start_preset(output int write_cycle);
    override_write(16'h0002, write_cycle);
  endtask

  // MCODE, then preset and track, with cycles counted from the write edge
  task automatic preset_and_track(input int preset_band, input int tap, input int fine,
                                  input int limit, output int cycles);
    int write_cycle;
    write_register(MCODE, 16'((preset_band << 9) | ((tap - 1) << 5) | fine));
    start_preset(write_cycle);
    while (!lock && cycle - write_cycle < limit) @(negedge clk);
    cycles = cycle - write_cycle;
    reversals_at_lock = reversals_seen;
  endtask

  // ---------------------------------------------------------------- cases

  task automatic case_registers();
    logic [15:0] value [8];
    bit pass;
    start("typical", 400.0, 0.5, 13.5, 11);
    for (int a = 0; a < 8; a++) read_register(3'(a), value[a]);
    pass = value[CTRL] == 16'h0007 && value[INTERVAL] == 16'h0030 && value[OVERRIDE] == 16'h0000 &&
           value[MCODE] == 16'h0000 && value[SCODE] == 16'h0000 && value[CODES] == 16'h01e0 &&
           value[SLAVE] == 16'hd860 && value[STATUS][2:0] == 3'b000;
    report(pass, "reset_values",
           $sformatf("CTRL %h INTERVAL %h OVERRIDE %h MCODE %h SCODE %h CODES %h SLAVE %h STATUS %h",
                     value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7]));

    write_register(INTERVAL, 16'h00a7);
    write_register(OVERRIDE, 16'h01b4);
    write_register(MCODE, 16'h0abc);
    write_register(SCODE, 16'h0155);
    read_register(INTERVAL, value[1]);
    read_register(OVERRIDE, value[2]);
    read_register(MCODE, value[3]);
    read_register(SCODE, value[4]);
    pass = value[1] == 16'h00a7 && value[2] == 16'h01b4 && value[3] == 16'h0abc &&
           value[4] == 16'h0155;
    report(pass, "register_fields",
           $sformatf("INTERVAL %h OVERRIDE %h MCODE %h SCODE %h after writes of 00a7 01b4 0abc 0155",
                     value[1], value[2], value[3], value[4]));
  endtask

  task automatic case_band_search(input string corner, input real mhz, input real duty);
    int  cycles, expected;
    real error_ps;
    bit  pass;
    start(corner, mhz, duty, 13.5, 3);
    expected = expected_band();
    wait_lock(1500, cycles);
    run_cycles(40);
    error_ps = master_delay() - model.period;
    pass = !out_of_range && lock && int'(band) == expected &&
           absolute(error_ps) <= 2.0 * delta_now();
    report(pass, $sformatf("band_search_%s_%0.0f_%0.0f", corner, mhz, duty * 100.0),
           $sformatf("band %0d (expected %0d), lock in %0d cycles (%0.2f us), D-T %0.1f ps, K %0.2f, out_of_range %0d",
                     band, expected, cycles, real'(cycles) * 4.0 / mhz, error_ps, k_register(),
                     out_of_range));
  endtask

  task automatic case_out_of_range(input string corner, input real ratio, input real mhz,
                                   input real duty);
    int cycles;
    bit pass;
    start_with(corner, ratio, 1.0e6 / mhz, duty, 13.5, 5);
    wait_lock(1500, cycles);
    run_cycles(100);
    pass = out_of_range && !lock;
    report(pass, $sformatf("out_of_range_%s_%0.0f_%0.0f", corner, mhz, duty * 100.0),
           $sformatf("band ratio %0.2f, D16/T on band 0 %0.3f: out_of_range %0d after %0d cycles, lock %0d, band %0d",
                     ratio, 16.0 * model.tau_table[0] / model.period, out_of_range, cycles, lock,
                     band));
  endtask

  // R3 period steps in lock
  task automatic case_period_step(input real step_ps, input int least_run);
    int  cycles;
    logic [15:0] status;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 7);
    wait_lock(1500, cycles);
    run_cycles(50);
    clear_monitors();
    model.period = model.period + step_ps;
    run_cycles(300);
    read_register(STATUS, status);
    pass = lock && !status[1] && lock_drops == 0 && longest_run >= least_run &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, {"R3_step_", signed_name(int'(step_ps))},
           $sformatf("%0.1f steps: longest run %0d (limit %0d), loss of lock %0d, lock drops %0d, lock %0d",
                     step_ps / delta_now(), longest_run, int'(dut.run_limit), status[1],
                     lock_drops, lock));
  endtask

  // large step, loss of lock and relock
  task automatic case_relock(input real step_ps);
    int  cycles;
    int  band_before;
    logic [15:0] status;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 9);
    wait_lock(1500, cycles);
    run_cycles(50);
    band_before = int'(band);
    clear_monitors();
    model.period = model.period + step_ps;
    cycles = 0;
    while (lock_drops == 0 && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    wait_lock(1500, cycles);
    run_cycles(40);
    read_register(STATUS, status);
    pass = lock && status[1] && absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, $sformatf("relock_%0.0f", step_ps),
           $sformatf("loss of lock on %s (run %0d, limit %0d), sticky bit %0d, lock again after %0d cycles, band %0d to %0d",
                     pick(loss_carry, "a carry", "the run"), loss_run, int'(dut.run_limit),
                     status[1], cycles, band_before, band));
    write_register(STATUS, 16'h0002);
    read_register(STATUS, status);
    report(!status[1], $sformatf("loss_clear_%0.0f", step_ps),
           $sformatf("STATUS bit 1 after writing 1: %0d", status[1]));
  endtask

  // auto relock off
  task automatic case_hold();
    int cycles;
    logic [15:0] status;
    bit pass;
    start("typical", 400.0, 0.5, 13.5, 13);
    write_register(CTRL, 16'h0003);
    wait_lock(1500, cycles);
    run_cycles(50);
    model.period = model.period + 450.0;
    run_cycles(400);
    read_register(STATUS, status);
    pass = !lock && status[1] && status[7:4] == STATE_HOLD && !master_on;
    report(pass, "hold", $sformatf("auto relock off, +450 ps: state %0d, lock %0d, loss of lock %0d, master_on %0d",
                                   status[7:4], lock, status[1], master_on));
  endtask

  // R5 preset within four steps of the lock point at tap C - 1
  task automatic case_preset(input int offset);
    int  tap, cycles;
    real x;
    int  fine_preset;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 17);
    run_cycles(2);
    tap = int'($floor(model.period / model.tau_table[expected_band()]));
    x   = (model.period - real'(tap - 1) * model.tau_table[expected_band()]) /
          (model.tau_table[expected_band()] / model.k_ratio);
    fine_preset = int'($floor(x)) + offset;
    preset_and_track(expected_band(), tap - 1, fine_preset, 500, cycles);
    run_cycles(20);
    pass = lock && k_update_seen && cycles <= 40 && absolute(k_register() - model.k_ratio) <= 0.25;
    report(pass, {"R5_preset_", signed_name(offset)},
           $sformatf("tap %0d fine %0d (lock point %0.2f): lock %0d cycles after the write, K ready first %0d, K %0.2f against %0.2f, slave error %0.2f steps",
                     tap - 1, fine_preset, x, cycles, k_update_seen, k_register(),
                     model.k_ratio, slave_error_steps()));
  endtask

  // OVERRIDE word of a preset that carries K, in quarter steps
  function automatic logic [15:0] preset_with_k(input int k_quarter);
    return 16'(16'h0006 | (k_quarter << 3));
  endfunction

  // MCODE, then OVERRIDE preset with K for one cycle; the monitors count
  // from the OVERRIDE edge
  task automatic preset_k_write(input int preset_band, input int tap, input int fine,
                                input int k_quarter, output int write_cycle);
    write_register(MCODE, 16'((preset_band << 9) | ((tap - 1) << 5) | fine));
    override_write(preset_with_k(k_quarter), write_cycle);
  endtask

  // Preset with K at tap C - 1, offset steps from the lock point, written
  // after the search has begun. Tracking starts at the write, with no
  // calibration, and lock must follow within a few tens of cycles.
  task automatic case_preset_k(input string corner, input real mhz, input int offset,
                               input real k_ratio, input int k_written, input int limit);
    int  target, tap, fine_preset, write_cycle, cycles;
    real x;
    bit  codes_at_once, pass;
    start(corner, mhz, 0.5, k_ratio, 79);
    run_cycles(2);
    target = expected_band();
    tap = int'($floor(model.period / model.tau_table[target]));
    x   = (model.period - real'(tap - 1) * model.tau_table[target]) /
          (model.tau_table[target] / model.k_ratio);
    fine_preset = int'($floor(x)) + offset;
    preset_k_write(target, tap - 1, fine_preset, k_written, write_cycle);
    codes_at_once = int'(band) == target && int'(m_code[8:5]) == tap - 2 &&
                    int'(m_code[4:0]) == fine_preset && int'(dut.k_quarter) == k_written &&
                    dut.state == 4'd7;
    while (!lock && cycle - write_cycle < 200) @(negedge clk);
    cycles = cycle - write_cycle;
    run_cycles(20);
    pass = codes_at_once && lock && cycles <= limit && !k_update_seen &&
           int'(dut.k_quarter) == k_written && absolute(slave_error_steps()) <= 1.0 &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, $sformatf("preset_k_%s_%0.0f_%s", corner, mhz, signed_name(offset)),
           $sformatf("band %0d tap %0d fine %0d (lock point %0.2f), K %0.2f written for %0.2f: codes and K at the write edge %0d, lock %0d cycles after the write (limit %0d), no calibration %0d, slave error %0.2f steps",
                     target, tap - 1, fine_preset, x, real'(k_written) / 4.0, model.k_ratio,
                     codes_at_once, cycles, limit, !k_update_seen, slave_error_steps()));
  endtask

  // One wrong detector decision in the walk after a preset with K, at each
  // of several cycles. Lock may only be declared with the code in the two
  // codes around the lock point.
  task automatic case_preset_k_glitch(input int offset);
    int  target, tap, fine_preset, write_cycle, cycles, worst_cycles;
    real x, error_at_lock, worst_error;
    bit  pass;
    pass = 1'b1;
    worst_error  = 0.0;
    worst_cycles = 0;
    for (int glitch = 10; glitch <= 20; glitch++) begin
      start("typical", 400.0, 0.5, 13.5, 127 + glitch);
      run_cycles(2);
      target = expected_band();
      tap = int'($floor(model.period / model.tau_table[target]));
      x   = (model.period - real'(tap - 1) * model.tau_table[target]) /
            (model.tau_table[target] / model.k_ratio);
      fine_preset = int'($floor(x)) + offset;
      preset_k_write(target, tap - 1, fine_preset, 54, write_cycle);
      while (!lock && cycle - write_cycle < 200) begin
        if (cycle - write_cycle == glitch) model.flip = 1'b1;
        @(negedge clk);
        model.flip = 1'b0;
      end
      cycles = cycle - write_cycle;
      error_at_lock = absolute(master_delay() - model.period) / delta_now();
      if (error_at_lock > worst_error) worst_error = error_at_lock;
      if (cycles > worst_cycles) worst_cycles = cycles;
      if (!lock || error_at_lock >= 1.0) pass = 1'b0;
    end
    report(pass, {"preset_k_glitch_", signed_name(offset)},
           $sformatf("preset with K %0d steps off, one wrong decision at each of cycles 10 to 20 after the write: worst distance from T at lock %0.2f steps (limit 1), worst lock %0d cycles after the write",
                     offset, worst_error, worst_cycles));
  endtask

  // A lock point exactly on a code, with a bias that makes the first
  // reliable vote after a move read 0.6 steps short against the move: the
  // master dithers over three codes, whose reversals never come in a row,
  // as the transistor loop did at the fast corner.
  task automatic case_preset_k_on_code(input int offset);
    int  target, tap, lock_fine, fine_preset, write_cycle, cycles;
    real tau, error_at_lock;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 211);
    run_cycles(2);
    target    = expected_band();
    tau       = model.tau_table[target];
    tap       = int'($floor(model.period / tau));
    lock_fine = int'($floor((model.period - real'(tap - 1) * tau) / (tau / model.k_ratio)));
    model.period      = real'(tap - 1) * tau + real'(lock_fine) * tau / model.k_ratio;
    model.kick_ps     = 0.6 * tau / model.k_ratio;
    model.kick_cycles = 2;
    fine_preset = lock_fine + offset;
    preset_k_write(target, tap - 1, fine_preset, 54, write_cycle);
    while (!lock && cycle - write_cycle < 200) @(negedge clk);
    cycles = cycle - write_cycle;
    error_at_lock = absolute(master_delay() - model.period) / delta_now();
    model.kick_ps     = 0.0;
    model.kick_cycles = 0;
    pass = lock && cycles <= 60 && error_at_lock <= 1.0;
    report(pass, {"preset_k_on_code_", signed_name(offset)},
           $sformatf("lock point on fine %0d of tap %0d, first vote after a move 0.6 steps short: lock %0d (%0d cycles after the write, limit 60), distance from T at lock %0.2f steps (limit 1)",
                     lock_fine, tap - 1, lock, cycles, error_at_lock));
  endtask

  // The preset of the transistor loop: MCODE at the first edge after the
  // reset is released and OVERRIDE at the second, while the sequencer
  // still waits for its synchroniser. Band, codes, slave code and K must
  // be on the outputs after the third edge, and never band 0 before lock.
  task automatic case_preset_k_at_reset(input int offset);
    int  target, tap, fine_preset, cycles, release_cycle;
    real x;
    bit  at_third, band_held, pass;
    logic [8:0] slave_expected;
    set_corner("typical", 1.2);
    model.period  = 2500.0;
    model.duty    = 0.5;
    model.k_ratio = 13.5;
    @(negedge clk);
    rst_n  = 1'b0;
    reg_we = 1'b0;
    model.power_up(83);
    repeat (3) @(negedge clk);
    target = expected_band();
    tap = int'($floor(model.period / model.tau_table[target]));
    x   = (model.period - real'(tap - 1) * model.tau_table[target]) /
          (model.tau_table[target] / model.k_ratio);
    fine_preset = int'($floor(x)) + offset;
    rst_n = 1'b1;
    release_cycle = cycle;
    reg_addr  = MCODE;
    reg_wdata = 16'((target << 9) | ((tap - 2) << 5) | fine_preset);
    reg_we    = 1'b1;
    @(negedge clk);
    reg_addr  = OVERRIDE;
    reg_wdata = preset_with_k(54);
    @(negedge clk);
    reg_we = 1'b0;
    clear_monitors();
    @(negedge clk);
    at_third = int'(band) == target && int'(m_code[8:5]) == tap - 2 &&
               int'(m_code[4:0]) == fine_preset && int'(dut.k_quarter) == 54 &&
               s_code != 9'h060;
    band_held = 1'b1;
    while (!lock && cycle - release_cycle < 200) begin
      @(negedge clk);
      if (int'(band) != target) band_held = 1'b0;
    end
    cycles = cycle - release_cycle;
    run_cycles(20);
    pass = at_third && band_held && lock && cycles <= 40 &&
           absolute(slave_error_steps()) <= 1.0 &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, {"preset_k_at_reset_", signed_name(offset)},
           $sformatf("band %0d tap %0d fine %0d (lock point %0.2f): codes, slave code and K out after the third edge %0d, band held %0d, lock %0d cycles after the reset (limit 40), slave error %0.2f steps",
                     target, tap - 1, fine_preset, x, at_third, band_held, cycles,
                     slave_error_steps()));
  endtask

  // Preset at tap C, as the loop bench does, offset steps from the lock
  // point. Windows may only hold the two codes around the lock point.
  task automatic case_preset_error(input int offset);
    int  cycles, limit;
    real tau, x;
    bit  pass;
    x = 10.3;
    start("typical", 400.0, 0.5, 13.5, 61);
    tau = model.tau_table[3];
    model.period = 15.0 * tau + x * tau / model.k_ratio;
    run_cycles(2);
    limit = (offset >= -4 && offset <= 4) ? 40 : 48;
    preset_and_track(3, 15, int'($floor(x)) + offset, 500, cycles);
    run_cycles(20);
    pass = lock && cycles <= limit && window_error < 1.0 &&
           absolute(k_register() - model.k_ratio) <= K_TOLERANCE;
    report(pass, {"preset_error_", signed_name(offset)},
           $sformatf("tap 15 fine %0d (lock point %0.1f): %0d reversals before lock, lock %0d cycles after the write (limit %0d), window codes within %0.2f steps of T, K %0.2f against %0.2f",
                     int'($floor(x)) + offset, x, reversals_at_lock, cycles, limit, window_error,
                     k_register(), model.k_ratio));
  endtask

  // Two wrong detector decisions in the walk after a preset, so that one
  // reversal comes from a wrong vote. The window must wait for the loop.
  task automatic case_preset_glitch();
    int  cycles, write_cycle;
    real tau, x;
    bit  pass;
    x = 10.3;
    start("typical", 400.0, 0.5, 13.5, 73);
    tau = model.tau_table[3];
    model.period = 15.0 * tau + x * tau / model.k_ratio;
    write_register(MCODE, 16'((3 << 9) | (14 << 5) | (int'($floor(x)) + 8)));
    start_preset(write_cycle);
    run_cycles(13);
    model.flip = 1'b1;
    run_cycles(2);
    model.flip = 1'b0;
    while (!lock && cycle - write_cycle < 200) @(negedge clk);
    cycles = cycle - write_cycle;
    reversals_at_lock = reversals_seen;
    pass = lock && window_error < 1.0 && absolute(k_register() - model.k_ratio) <= K_TOLERANCE;
    report(pass, "preset_glitch",
           $sformatf("8 steps, two wrong decisions in the walk: %0d reversals before lock, lock %0d cycles after the write, window codes within %0.2f steps of T, K %0.2f against %0.2f",
                     reversals_at_lock, cycles, window_error, k_register(), model.k_ratio));
  endtask

  // Preset to the band that the search has just stepped to, so that the
  // bias is still settling from that step.
  task automatic case_preset_after_step();
    int  cycles, unreliable_before, write_cycle;
    real tau, x;
    bit  pass;
    start("slow", 400.0, 0.5, 13.5, 71);
    tau = model.tau_table[1];
    x   = (model.period - 14.0 * tau) / (tau / model.k_ratio);
    write_register(MCODE, 16'((1 << 9) | (13 << 5) | int'($floor(x))));
    unreliable_before = samples_unreliable;
    while (band != 3'd1) @(negedge clk);
    reg_addr  = OVERRIDE;
    reg_wdata = 16'h0002;
    reg_we    = 1'b1;
    write_cycle = cycle;
    @(negedge clk);
    reg_we = 1'b0;
    while (!lock && cycle - write_cycle < 200) @(negedge clk);
    cycles = cycle - write_cycle;
    pass = lock && samples_unreliable == unreliable_before;
    report(pass, "preset_after_step",
           $sformatf("preset to band 1 one cycle after the search stepped there: %0d unreliable samples counted, lock %0d cycles after the write",
                     samples_unreliable - unreliable_before, cycles));
  endtask

  // K of 15.5, a fine span of exactly two coarse steps, with the lock point
  // at either end of what the coarse bracket leaves, from reset or preset.
  task automatic case_k_span(input real x, input int preset_tap);
    int  cycles;
    real tau;
    bit  pass;
    string name;
    start("typical", 400.0, 0.5, 15.5, 67);
    tau = model.tau_table[3];
    if (preset_tap == 0) begin
      model.period = 15.0 * tau + x * tau / model.k_ratio;
      clear_monitors();
      wait_lock(1500, cycles);
      name = $sformatf("K_span_F%0d", int'($floor(x)));
    end else begin
      model.period = real'(preset_tap) * tau + x * tau / model.k_ratio;
      run_cycles(2);
      preset_and_track(3, preset_tap, int'($floor(x)), 500, cycles);
      name = $sformatf("K_span_preset_%0.2f", x);
    end
    run_cycles(20);
    pass = lock && calibration_leaves == 0 && absolute(k_register() - model.k_ratio) <= K_TOLERANCE;
    report(pass, name,
           $sformatf("lock point %0.2f at tap %0d: fine %0d to %0d in calibration (margins %0d and %0d), %0d leaves, %0d side probes, lock after %0d cycles, K %0.2f against %0.2f",
                     x, preset_tap == 0 ? 15 : preset_tap, calibration_low, calibration_high,
                     calibration_low, 31 - calibration_high, calibration_leaves, calibration_probes,
                     cycles, k_register(), model.k_ratio));
  endtask

  // S4 calibration with the lock point in the first step of tap 15 or
  // near the top for K 15.3, from reset. The dither must stay within 0 to
  // 31 in both windows. With glitch set, one wrong decision steps the code
  // past an end: at fine 0 in the first window, which carries and restarts
  // that window one tap down, or at fine 31 in the second window where the
  // lock point x + K lies above 30.
  task automatic case_crossing(input real k_ratio, input real x, input bit glitch);
    logic [3:0] glitch_state;
    logic [4:0] glitch_code;
    int  cycles, restarts;
    real tau;
    bit  flipped, failed, pass;
    start("typical", 400.0, 0.5, k_ratio, 137);
    tau = model.tau_table[3];
    model.period = 15.0 * tau + x * tau / k_ratio;
    clear_monitors();
    glitch_state = (x + k_ratio >= 30.0) ? 4'd6 : 4'd5;
    glitch_code  = (x + k_ratio >= 30.0) ? 5'd31 : 5'd0;
    flipped  = 1'b0;
    failed   = 1'b0;
    restarts = 0;
    cycles   = 0;
    while (!lock && !out_of_range && cycles < 1500) begin
      if (glitch && !flipped && dut.state == glitch_state && dut.fine == glitch_code &&
          dut.code_moved) begin
        model.flip = 1'b1;
        flipped    = 1'b1;
      end
      @(negedge clk);
      model.flip = 1'b0;
      if (dut.calibrating && (dut.leave_top || dut.leave_bottom)) restarts++;
      if (dut.state == STATE_CAL_FAIL) failed = 1'b1;
      cycles++;
    end
    run_cycles(20);
    pass = lock && absolute(k_register() - k_ratio) < 1.0 && calibration_low >= 0 &&
           calibration_high <= 31 && calibration_leaves == (glitch ? 1 : 0) && !failed;
    report(pass, $sformatf("S4_cross_K%0.1f_x%0.2f%s", k_ratio, x, pick(glitch, "_glitch", "")),
           $sformatf("lock point %0.2f at tap 15, K %0.2f: fine %0d to %0d in calibration, %0d leaves%s, calibration failed %0d, %0d side probes, lock after %0d cycles, K %0.2f, slave error %0.2f steps",
                     x, k_ratio, calibration_low, calibration_high, calibration_leaves,
                     pick(glitch, $sformatf(" (wrong decision given %0d)", flipped), ""),
                     failed, calibration_probes, cycles, k_register(), slave_error_steps()));
  endtask

  // K calibration from a preset without K, two steps below a lock point x
  // at tap 15, with a bias that makes the first vote after each move read
  // kick steps short against the move, as the transistor loop's did at
  // 300 MHz with ss transistors and bcs passives at -40 C (0.2 steps, with
  // the lock point 0.1 steps above code 13). A lock point within the kick
  // above a code makes that code read late after each step down into it,
  // so the master dithers over three codes. The calibration must complete,
  // with K within a step, and lock.
  task automatic calibration_kick_run(input real k_ratio, input real x, input real kick, input int seed,
                                      output bit locked, output bit failed, output real k_error,
                                      output int cycles, output int low, output int high,
                                      input real jitter = 0.0);
    real tau;
    start("typical", 400.0, 0.5, k_ratio, seed);
    tau = model.tau_table[3];
    model.period      = 15.0 * tau + x * tau / k_ratio;
    model.kick_ps     = kick * tau / k_ratio;
    model.kick_cycles = 1;
    model.jitter_ps   = jitter * tau / k_ratio;
    run_cycles(2);
    write_register(MCODE, 16'((3 << 9) | (14 << 5) | (int'($floor(x)) - 2)));
    start_preset(cycles);
    failed = 1'b0;
    cycles = 0;
    while (!lock && cycles < 400) begin
      @(negedge clk);
      if (dut.state == STATE_CAL_FAIL) failed = 1'b1;
      cycles++;
    end
    locked  = lock;
    k_error = k_register() - k_ratio;
    low     = calibration_low;
    high    = calibration_high;
    model.kick_ps     = 0.0;
    model.kick_cycles = 0;
    model.jitter_ps   = 0.0;
  endtask

  task automatic case_calibration_kick(input real k_ratio, input real x, input real kick);
    bit  locked, failed;
    real k_error;
    int  cycles, low, high;
    calibration_kick_run(k_ratio, x, kick, 233, locked, failed, k_error, cycles, low, high);
    report(locked && !failed && absolute(k_error) < 1.0,
           $sformatf("calibration_kick_K%0.1f_x%0.2f", k_ratio, x),
           $sformatf("lock point %0.2f at tap 15, first vote after a move %0.2f steps short: calibration fine %0d to %0d, CAL_FAIL %0d, lock %0d after %0d cycles, K %0.2f against %0.2f",
                     x, kick, low, high, failed, locked, cycles, k_register(), k_ratio));
  endtask

  // The same over twelve lock points a twelfth of a step apart
  task automatic case_calibration_kick_points(input real k_ratio, input real base, input real kick);
    bit  locked, failed;
    real k_error, worst;
    int  cycles, slowest, missed;
    int  low, high;
    worst   = 0.0;
    slowest = 0;
    missed  = 0;
    for (int point = 0; point < 12; point++) begin
      calibration_kick_run(k_ratio, base + (real'(point) + 0.5) / 12.0, kick, 301 + point,
                           locked, failed, k_error, cycles, low, high);
      if (!locked || failed || absolute(k_error) >= 1.0) missed++;
      if (absolute(k_error) > worst) worst = absolute(k_error);
      if (cycles > slowest) slowest = cycles;
    end
    report(missed == 0, $sformatf("calibration_kick_K%0.1f_points", k_ratio),
           $sformatf("12 lock points from %0.2f to %0.2f at tap 15, first vote after a move %0.2f steps short: %0d without lock, CAL_FAIL or with K a step off, worst K error %0.2f, slowest lock %0d cycles",
                     base + 0.5 / 12.0, base + 11.5 / 12.0, kick, missed, worst, slowest));
  endtask

  // The same with each decision moved by a Gaussian error of jitter steps
  // rms, as the master path's edge-to-edge jitter (3.2 ps rms, 0.22 steps)
  // moved it on transistors at that crossing, and the first vote after a
  // move 0.05 steps short. Lock points on a code and a tenth of a step to
  // either side, five seeds each.
  task automatic case_calibration_jitter(input real k_ratio, input real a, input real jitter);
    bit  locked, failed;
    real k_error, worst;
    int  cycles, slowest, missed, runs;
    int  low, high;
    worst   = 0.0;
    slowest = 0;
    missed  = 0;
    runs    = 0;
    for (int point = -1; point <= 1; point++)
      for (int seed = 0; seed < 5; seed++) begin
        calibration_kick_run(k_ratio, a + 0.1 * real'(point), 0.05, 401 + 7 * seed + point,
                             locked, failed, k_error, cycles, low, high, jitter);
        runs++;
        if (!locked || failed || absolute(k_error) >= 1.0) missed++;
        if (absolute(k_error) > worst) worst = absolute(k_error);
        if (cycles > slowest) slowest = cycles;
      end
    report(missed == 0, $sformatf("calibration_jitter_K%0.1f", k_ratio),
           $sformatf("%0d runs, lock points %0.2f, %0.2f and %0.2f at tap 15, each decision moved by %0.2f steps rms, the first vote after a move 0.05 steps short: %0d without lock, CAL_FAIL or with K a step off, worst K error %0.2f, slowest lock %0d cycles",
                     runs, a - 0.1, a, a + 0.1, jitter, missed, worst, slowest));
  endtask

  // R9 model K a step away from the reset value
  task automatic case_k_error(input real k_ratio);
    int  cycles;
    real error;
    bit  pass;
    start("typical", 400.0, 0.5, k_ratio, 19);
    wait_lock(1500, cycles);
    run_cycles(60);
    error = slave_error_steps();
    pass = lock && absolute(k_register() - k_ratio) <= K_TOLERANCE && absolute(error) <= 1.0;
    report(pass, $sformatf("R9_k_error_%0.1f", k_ratio),
           $sformatf("reset K 13.50, measured K %0.2f, slave error %0.2f steps (%0.1f ps), s_code C_s %0d F_s %0d",
                     k_register(), error, error * delta_now(), s_code[8:5] + 1, s_code[4:0]));
  endtask

  // Resolution of the K measurement over lock points a twelfth of a step apart
  task automatic case_k_resolution(input real k_ratio);
    int  cycles, close_count, far_count;
    real error, worst, base;
    close_count = 0;
    far_count   = 0;
    worst   = 0.0;
    for (int point = 0; point < 12; point++) begin
      start("typical", 400.0, 0.5, k_ratio, 41 + point);
      base = model.period;
      model.period = base + real'(point) * model.tau_table[expected_band()] / k_ratio / 12.0;
      wait_lock(1500, cycles);
      error = k_register() - k_ratio;
      if (absolute(error) <= 0.25) close_count++;
      if (absolute(error) >= 1.0 || !lock) far_count++;
      if (absolute(error) > worst) worst = absolute(error);
    end
    report(far_count == 0, $sformatf("K_resolution_%0.1f", k_ratio),
           $sformatf("12 lock points: worst K error %0.2f, within a quarter step %0d of 12, a step or more off %0d",
                     worst, close_count, far_count));
  endtask

  // R4 compensated tracking at a long interval, started in lock
  task automatic case_sleeping_master(input int k);
    int  cycles, interval;
    real start_delay, change_steps;
    logic [15:0] status;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 23);
    write_register(INTERVAL, 16'(16'h0030 | k));
    wait_lock(1500, cycles);
    clear_monitors();
    start_delay = master_delay();
    interval = 1 << k;
    run_cycles(32 * interval + 8);
    change_steps = (master_delay() - start_delay) / delta_now();
    read_register(STATUS, status);
    pass = lock && lock_drops == 0 && !status[1] && absolute(change_steps) <= 1.0;
    report(pass, $sformatf("R4_sleep_k%0d", k),
           $sformatf("32 intervals: net change %0.2f steps, loss of lock %0d, lock drops %0d, master awake %0.2f%% of cycles",
                     change_steps, status[1], lock_drops,
                     100.0 * real'(awake_cycles) / real'(watched_cycles)));
  endtask

  // Calibration that cannot succeed, tried again after each failure
  task automatic case_calibration_fails(input real k_ratio);
    int  cycles, failed_count, retry_count;
    bit  locked_once;
    logic [3:0] state_before;
    bit  pass;
    start("typical", 400.0, 0.5, k_ratio, 29);
    locked_once  = 1'b0;
    failed_count = 0;
    retry_count  = 0;
    state_before = dut.state;
    for (cycles = 0; cycles < 2000; cycles++) begin
      @(negedge clk);
      if (lock) locked_once = 1'b1;
      if (dut.state == STATE_CAL_FAIL && state_before != STATE_CAL_FAIL) failed_count++;
      if (dut.state == 4'd1 && state_before == STATE_CAL_FAIL) retry_count++;
      state_before = dut.state;
    end
    pass = !locked_once && failed_count >= 2 && retry_count >= 1 && dut.k_quarter == 6'd54 &&
           !out_of_range;
    report(pass, $sformatf("calibration_fail_%0.0f", k_ratio),
           $sformatf("fine span %0.2f coarse steps: lock seen %0d in 2000 cycles, calibration failed %0d times and tried again %0d times, K register %0.2f, out_of_range %0d",
                     31.0 / k_ratio, locked_once, failed_count, retry_count, k_register(),
                     out_of_range));
  endtask

  // Force with codes from MCODE and SCODE and the loop frozen
  task automatic case_force();
    int cycles;
    bit frozen;
    bit pass;
    start("typical", 400.0, 0.5, 13.5, 31);
    wait_lock(1500, cycles);
    write_register(MCODE, 16'h0b47);
    write_register(SCODE, 16'h0069);
    write_register(OVERRIDE, 16'h0001);
    run_cycles(2);
    frozen = 1'b1;
    for (int i = 0; i < 100; i++) begin
      @(negedge clk);
      if (band != 3'd5 || m_code != 9'h147 || s_code != 9'h069 || lock) frozen = 1'b0;
    end
    write_register(OVERRIDE, 16'h0000);
    wait_lock(1500, cycles);
    pass = frozen && lock;
    report(pass, "force", $sformatf("codes held for 100 cycles %0d, lock again %0d cycles after release",
                                    frozen, cycles));
  endtask

  // Restart bit and mode change
  task automatic case_restart();
    int  restart_cycles, mode_cycles, fallback_awake, enable_cycles;
    logic [15:0] status;
    bit  pass, dropped;
    logic idle_lock, idle_on;
    start("typical", 400.0, 0.5, 13.5, 37);
    write_register(INTERVAL, 16'h0034);
    wait_lock(1500, restart_cycles);
    write_register(CTRL, 16'h000f);
    dropped = !lock;
    wait_lock(1500, restart_cycles);
    write_register(CTRL, 16'h0005);
    dropped = dropped && !lock;
    wait_lock(1500, mode_cycles);
    clear_monitors();
    run_cycles(200);
    fallback_awake = awake_cycles;
    pass = dropped && lock && !mode && fallback_awake == watched_cycles && lock_drops == 0;
    report(pass, "restart_mode",
           $sformatf("restart bit: lock in %0d cycles; fallback mode: lock in %0d cycles, master awake %0d of %0d cycles at k = 4",
                     restart_cycles, mode_cycles, fallback_awake, watched_cycles));

    write_register(CTRL, 16'h0004);
    run_cycles(3);
    read_register(STATUS, status);
    idle_lock = lock;
    idle_on   = master_on;
    write_register(CTRL, 16'h0005);
    wait_lock(1500, enable_cycles);
    pass = !idle_lock && !idle_on && status[7:4] == 4'd0 && lock;
    report(pass, "enable",
           $sformatf("enable 0: state %0d, lock %0d, master_on %0d; enable 1: lock in %0d cycles",
                     status[7:4], idle_lock, idle_on, enable_cycles));
  endtask

  // A register write whose edge the first-sample monitor counts from
  task automatic marked_write(input logic [2:0] address, input logic [15:0] data);
    mark_cycle = -1;
    first_seen = 1'b0;
    write_register(address, data);
    mark_cycle = cycle;
  endtask

  task automatic wait_first_sample(input int limit);
    for (int i = 0; i < limit && !first_seen; i++) @(negedge clk);
  endtask

  // Mode change in lock, each way. The first probe after it must read a
  // bias that has had its whole mode change.
  task automatic case_mode_wait(input bit to_fallback);
    int cycles, unreliable_before;
    bit pass;
    start("typical", 400.0, 0.5, 13.5, 139);
    if (!to_fallback) write_register(CTRL, 16'h0005);
    wait_lock(1500, cycles);
    run_cycles(50);
    unreliable_before = samples_unreliable;
    marked_write(CTRL, to_fallback ? 16'h0005 : 16'h0007);
    wait_first_sample(200);
    wait_lock(1500, cycles);
    cycles = cycle - mark_cycle;
    run_cycles(40);
    pass = first_seen && !first_unreliable && first_settle >= model.mode_settle &&
           samples_unreliable == unreliable_before && lock && mode == !to_fallback &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, pick(to_fallback, "mode_wait_to_fallback", "mode_wait_to_compensated"),
           $sformatf("first probe %0d cycles of bias after the write (mode change %0d), model answer %s, %0d unreliable samples to lock, lock %0d cycles after the write",
                     first_settle, model.mode_settle, pick(first_unreliable, "random", "settled"),
                     samples_unreliable - unreliable_before, cycles));
  endtask

  // Mode changes that the sequencer does not restart on at once: with
  // enable cleared in the same write (idle), under force, and followed by
  // a preset with K within the mode wait
  task automatic case_mode_wait_path(input int path);
    int  cycles, unreliable_before, target, tap, fine_preset;
    real x;
    string name;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 149 + path);
    wait_lock(1500, cycles);
    run_cycles(50);
    unreliable_before = samples_unreliable;
    case (path)
      0: begin
        name = "mode_wait_idle";
        marked_write(CTRL, 16'h0004);
        run_cycles(2);
        write_register(CTRL, 16'h0005);
      end
      1: begin
        name = "mode_wait_forced";
        write_register(OVERRIDE, 16'h0001);
        marked_write(CTRL, 16'h0005);
        run_cycles(2);
        write_register(OVERRIDE, 16'h0000);
      end
      default: begin
        name   = "mode_wait_preset";
        target = expected_band();
        tap    = int'($floor(model.period / model.tau_table[target]));
        x      = (model.period - real'(tap - 1) * model.tau_table[target]) /
                 (model.tau_table[target] / model.k_ratio);
        fine_preset = int'($floor(x)) + 4;
        marked_write(CTRL, 16'h0005);
        write_register(MCODE, 16'((target << 9) | ((tap - 2) << 5) | fine_preset));
        write_register(OVERRIDE, preset_with_k(54));
      end
    endcase
    wait_first_sample(200);
    wait_lock(1500, cycles);
    cycles = cycle - mark_cycle;
    run_cycles(40);
    pass = first_seen && !first_unreliable && first_settle >= model.mode_settle &&
           samples_unreliable == unreliable_before && lock && !mode &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, name,
           $sformatf("first sample %0d cycles of bias after the mode write (mode change %0d), model answer %s, %0d unreliable samples to lock, lock %0d cycles after the mode write",
                     first_settle, model.mode_settle, pick(first_unreliable, "random", "settled"),
                     samples_unreliable - unreliable_before, cycles));
  endtask

  // The same mode change with the mode wait held at 0, so that only the
  // fill wait of a restart remains. Its first probe must read a bias still
  // on its way. Run after sample_validity, whose count it would spoil.
  task automatic case_mode_wait_fill_alone();
    int cycles;
    bit pass;
    start("typical", 400.0, 0.5, 13.5, 139);
    wait_lock(1500, cycles);
    run_cycles(50);
    force dut.mode_timer = '0;
    marked_write(CTRL, 16'h0005);
    wait_first_sample(200);
    release dut.mode_timer;
    pass = first_seen && first_unreliable && first_settle < model.mode_settle;
    report(pass, "mode_wait_fill_alone",
           $sformatf("mode wait held at 0: first probe %0d cycles of bias after the write (mode change %0d), model answer %s",
                     first_settle, model.mode_settle, pick(first_unreliable, "random", "settled")));
  endtask

  // F10 detector output stuck while locked, then recovered
  task automatic case_stuck(input bit high, input int length);
    int  cycles, flag_cycles, retries;
    bit  dropped, flagged;
    logic [3:0] state_before;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 89);
    wait_lock(1500, cycles);
    run_cycles(50);
    clear_monitors();
    if (high) model.stuck_high = 1'b1;
    else      model.stuck_low  = 1'b1;
    flagged = 1'b0;
    retries = 0;
    state_before = dut.state;
    repeat (length) begin
      @(negedge clk);
      if (out_of_range) flagged = 1'b1;
      if (state_before == 4'd10 && dut.state == 4'd1) retries++;
      state_before = dut.state;
    end
    model.stuck_high = 1'b0;
    model.stuck_low  = 1'b0;
    dropped = lock_drops != 0;
    cycles = 0;
    while ((!lock || out_of_range) && cycles < 2000) begin
      @(negedge clk);
      cycles++;
      if (out_of_range) flagged = 1'b1;
      if (state_before == 4'd10 && dut.state == 4'd1) retries++;
      state_before = dut.state;
    end
    run_cycles(100);
    pass = lock && !out_of_range && cycles <= COLD_START_LIMIT && int'(band) == expected_band() &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, $sformatf("F10_stuck_%s_%0d", pick(high, "high", "low"), length),
           $sformatf("lock dropped %0d, range flag raised %0d, %0d retries, locked %0d cycles after recovery (limit %0d), band %0d, D-T %0.1f ps",
                     dropped, flagged, retries, cycles, COLD_START_LIMIT, band,
                     master_delay() - model.period));
  endtask

  // F10 a clock outside the range raises the flag, the search is tried
  // again, and the flag clears once a band is accepted. With auto relock
  // off the loop stays in NO_RANGE.
  task automatic case_range_retry(input bit relock);
    int  cycles, flag_cycles;
    logic [15:0] status;
    bit  pass;
    start("slow", 800.0, 0.5, 13.5, 97);
    if (!relock) write_register(CTRL, 16'h0003);
    wait_lock(1500, flag_cycles);
    run_cycles(100);
    model.period = 2500.0;
    cycles = 0;
    while ((!lock || out_of_range) && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    read_register(STATUS, status);
    if (relock)
      pass = lock && !out_of_range && cycles <= COLD_START_LIMIT;
    else
      pass = !lock && out_of_range && status[7:4] == 4'd10 && !master_on;
    report(pass, pick(relock, "F10_range_retry", "F10_range_hold"),
           $sformatf("800 MHz on the slow table, flag after %0d cycles, then 400 MHz: lock %0d and flag %0d %0d cycles later, state %0d",
                     flag_cycles, lock, out_of_range, cycles, status[7:4]));
  endtask

  // F9 clock jump to 2 or 3 times the rate while locked
  task automatic case_clock_jump(input string corner, input real mhz, input int factor);
    int  cycles, probes;
    real error_steps;
    bit  at_t, flagged, pass;
    start(corner, mhz, 0.5, 13.5, 101);
    wait_lock(1500, cycles);
    run_cycles(50);
    clear_monitors();
    model.period = model.period / real'(factor);
    probes = 0;
    for (int i = 0; i < 1800; i++) begin
      @(negedge clk);
      if (dut.state == 4'd14 && dut.probe_done) probes++;
    end
    error_steps = (master_delay() - model.period) / delta_now();
    at_t    = lock && !out_of_range && absolute(error_steps) <= 2.0;
    flagged = out_of_range && !lock;
    pass = at_t || flagged;
    report(pass, $sformatf("F9_jump_%s_%0.0f_x%0d", corner, mhz, factor),
           $sformatf("%0.0f to %0.0f MHz: %0d harmonic probes, lock drops %0d, then lock %0d with D/T %0.3f, out_of_range %0d, band %0d",
                     mhz, mhz * factor, probes, lock_drops, lock, master_delay() / model.period,
                     out_of_range, band));
  endtask

  // S2 clock jump of a ratio below 2 in lock, on the fast corner of the
  // band table with band 7 at 240 ps and K 13 (lock at 300 MHz on tap 13,
  // F near 12). The detector reads D and D + T alike, so the loop walks
  // to 2T unless the harmonic probe catches it.
  task automatic case_clock_ratio(input real mhz, input real ratio);
    int  cycles, probes, failed, lock_band, lock_tap, longest_before, votes_before, run_limit;
    int  losses_before;
    real lock_fine, top_ratio, now_ratio, error_steps;
    bit  at_t, flagged, pass;
    start("typical", mhz, 0.5, 13.5, 131);
    load_band_table("ff_1p26V_m40C");
    model.tau_table[7] = 240.0;
    model.k_table[7]   = 13.0;
    wait_lock(1500, cycles);
    run_cycles(50);
    lock_band = int'(band);
    lock_tap  = int'(dut.coarse) + 1;
    lock_fine = (model.period - real'(lock_tap) * tau_now()) / delta_now();
    run_limit = int'(dut.run_limit);
    clear_monitors();
    votes_before = probe_votes;
    model.period = model.period / ratio;
    probes    = 0;
    failed    = 0;
    top_ratio = 0.0;
    longest_before = -1;
    losses_before  = -1;
    for (int i = 0; i < 2400; i++) begin
      @(negedge clk);
      if (dut.state == 4'd14 && dut.probe_done) probes++;
      if (dut.harmonic_failed) begin
        failed++;
        if (longest_before < 0) begin
          longest_before = longest_run;
          losses_before  = lock_drops;
        end
      end
      now_ratio = tracked_delay() / model.period;
      if (failed == 0 && dut.tracking && now_ratio > top_ratio) top_ratio = now_ratio;
    end
    error_steps = (master_delay() - model.period) / delta_now();
    at_t    = lock && !out_of_range && absolute(error_steps) <= 2.0;
    flagged = out_of_range && !lock;
    pass = (at_t || flagged) && probe_votes == votes_before;
    report(pass, $sformatf("S2_jump_ff_%0.0f_r%0.0f", mhz, 100.0 * ratio),
           $sformatf("band %0d tap %0d lock point %0.1f, %0.0f to %0.0f MHz (D/T %0.3f after the jump): tracked up to D/T %0.3f with runs up to %0d (limit %0d) and %0d lock drops before the first late probe, %0d probes, %0d late, probe votes counted %0d, then lock %0d with D/T %0.3f, out_of_range %0d, band %0d",
                     lock_band, lock_tap, lock_fine, mhz, mhz * ratio, ratio, top_ratio,
                     longest_before, run_limit, losses_before, probes, failed,
                     probe_votes - votes_before,
                     lock, master_delay() / model.period, out_of_range, band));
  endtask

  // F11 interval back from k = 15 to 0 after a step in the long interval.
  // The new interval must act at once and the first move go toward T.
  task automatic case_interval_return();
    int  cycles, first_move, direction;
    real start_delay;
    bit  pass;
    start("typical", 400.0, 0.5, 13.5, 103);
    wait_lock(1500, cycles);
    write_register(INTERVAL, 16'h003f);
    run_cycles(5000);
    model.period = model.period + 3.0 * delta_now();
    run_cycles(40);
    write_register(INTERVAL, 16'h0030);
    start_delay = tracked_delay();
    first_move = -1;
    direction  = 0;
    for (int i = 0; i < 200 && first_move < 0; i++) begin
      @(negedge clk);
      if (tracked_delay() != start_delay) begin
        first_move = i + 1;
        direction  = (tracked_delay() > start_delay) ? 1 : -1;
      end
    end
    run_cycles(60);
    pass = lock && first_move >= 0 && first_move <= 12 && direction == 1 &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, "F11_k15_to_k0",
           $sformatf("compensated, k = 15 for 5000 cycles, +3 steps, k = 0: first move %0d cycles after the write (limit 12, a harmonic probe may come first), %s T, then D-T %0.1f ps, lock %0d",
                     first_move, pick(direction == 1, "toward", "away from"),
                     master_delay() - model.period, lock));
  endtask

  // F11 a step at k = 15, with the master running (fallback mode, which
  // updates every cycle) or asleep between updates (compensated). The
  // first move must go toward T, one step at a time, at the next update.
  task automatic case_long_interval_step(input bit fallback);
    int  cycles, first_move, direction, largest_tally, limit;
    real start_delay;
    bit  awake_all, pass;
    start("typical", 400.0, 0.5, 13.5, 107);
    if (fallback) write_register(CTRL, 16'h0005);
    write_register(INTERVAL, 16'h003f);
    wait_lock(1500, cycles);
    clear_monitors();
    run_cycles(40000);
    awake_all = awake_cycles == watched_cycles;
    model.period = model.period + 3.0 * delta_now();
    start_delay = tracked_delay();
    first_move = -1;
    direction  = 0;
    largest_tally = 0;
    limit = fallback ? 8 : 32768 + 8;
    for (int i = 0; i < 40000 && first_move < 0; i++) begin
      @(negedge clk);
      if (int'(dut.tally) > largest_tally)  largest_tally = int'(dut.tally);
      if (-int'(dut.tally) > largest_tally) largest_tally = -int'(dut.tally);
      if (tracked_delay() != start_delay) begin
        first_move = i + 1;
        direction  = (tracked_delay() > start_delay) ? 1 : -1;
      end
    end
    pass = lock && first_move > 0 && first_move <= limit && direction == 1 &&
           (tracked_delay() - start_delay) / delta_now() <= 1.01 && (!fallback || awake_all);
    report(pass, pick(fallback, "F11_k15_running", "F11_k15_asleep"),
           $sformatf("%s, k = 15, master awake throughout %0d, +3 steps: first move %0d cycles later (limit %0d), %s T, %0.2f steps, largest tally %0d",
                     pick(fallback, "fallback", "compensated"), awake_all, first_move, limit,
                     pick(direction == 1, "toward", "away from"),
                     (tracked_delay() - start_delay) / delta_now(), largest_tally));
  endtask

  // Acquisition from reset on one corner of the band table, with each
  // band's own K, within the specification's 3 us
  task automatic case_table(input string corner, input real mhz);
    int  cycles, limit;
    real k_error, error_ps;
    bit  pass;
    start("typical", mhz, 0.5, 13.5, 109);
    load_band_table(corner);
    wait_lock(1500, cycles);
    run_cycles(60);
    limit    = int'($floor(3.0 * mhz / 4.0));
    k_error  = k_register() - model.k_of(band);
    error_ps = master_delay() - model.period;
    pass = lock && !out_of_range && int'(band) == expected_band() && cycles <= limit &&
           absolute(error_ps) <= 2.0 * delta_now() && absolute(k_error) < 1.0 &&
           absolute(slave_error_steps()) <= 1.0;
    report(pass, $sformatf("table_%s_%0.0f", corner, mhz),
           $sformatf("band %0d (expected %0d), lock in %0d cycles (%0.2f us, limit %0d), D-T %0.1f ps, K %0.2f against %0.2f, slave error %0.2f steps",
                     band, expected_band(), cycles, real'(cycles) * 4.0 / mhz, limit, error_ps,
                     k_register(), model.k_of(band), slave_error_steps()));
  endtask

  // The transistor loop's start on one corner of the band table: preset
  // with the band's K 8 steps from lock, as the loop bench writes it
  task automatic case_table_preset(input string corner, input real mhz, input int offset);
    int  target, tap, fine_preset, write_cycle, cycles, k_written;
    real x;
    bit  pass;
    start("typical", mhz, 0.5, 13.5, 113);
    load_band_table(corner);
    run_cycles(2);
    target = expected_band();
    tap = int'($floor(model.period / model.tau_table[target]));
    x   = (model.period - real'(tap - 1) * model.tau_table[target]) /
          (model.tau_table[target] / model.k_of(3'(target)));
    fine_preset = int'($floor(x)) + offset;
    k_written   = int'($floor(4.0 * model.k_of(3'(target)) + 0.5));
    preset_k_write(target, tap - 1, fine_preset, k_written, write_cycle);
    while (!lock && cycle - write_cycle < 200) @(negedge clk);
    cycles = cycle - write_cycle;
    run_cycles(20);
    pass = lock && cycles <= 40 && absolute(slave_error_steps()) <= 1.0 &&
           absolute(master_delay() - model.period) <= 2.0 * delta_now();
    report(pass, $sformatf("table_preset_%s_%0.0f_%s", corner, mhz, signed_name(offset)),
           $sformatf("band %0d tap %0d fine %0d (lock point %0.2f), K %0.2f: lock %0d cycles after the write (limit 40), slave error %0.2f steps",
                     target, tap - 1, fine_preset, x, real'(k_written) / 4.0, cycles,
                     slave_error_steps()));
  endtask

  // Every sample that the logic counted over the whole bench
  task automatic case_sample_validity();
    report(samples_unreliable == 0 && least_settle_step >= model.step_settle &&
           least_settle_jump >= model.jump_settle && probe_votes == 0,
           "sample_validity",
           $sformatf("%0d of %0d counted samples unreliable, least bias settling %0d cycles after a one-band step and %0d after a jump, %0d votes from harmonic probe codes",
                     samples_unreliable, samples_counted, least_settle_step, least_settle_jump,
                     probe_votes));
  endtask

  // ---------------------------------------------------------------- sequence

  initial begin
    start_bench();
    load_known_misses("sweep_", 1'b0);

    case_registers();

    foreach (duty_list[d])
      foreach (frequency_list[f]) begin
        case_band_search("slow", frequency_list[f], duty_list[d]);
        case_band_search("fast", frequency_list[f], duty_list[d]);
      end
    case_band_search("typical", 400.0, 0.5);

    case_out_of_range("fast", 1.2, 250.0, 0.45);
    case_out_of_range("fast", 1.2, 250.0, 0.55);
    case_out_of_range("slow", 1.2, 800.0, 0.45);
    case_out_of_range("slow", 1.2, 800.0, 0.55);
    case_out_of_range("slow", 1.25, 975.0, 0.5);

    case_period_step(100.0, 1);
    case_period_step(-100.0, 1);
    case_period_step(165.0, 13);
    case_relock(450.0);
    case_relock(700.0);
    case_hold();

    case_preset(4);
    case_preset(-4);
    case_preset_after_step();
    case_preset_k("typical", 400.0, 8, 13.5, 54, 40);
    case_preset_k("typical", 400.0, -8, 13.5, 54, 40);
    case_preset_k("typical", 400.0, 4, 13.5, 54, 40);
    case_preset_k("slow", 533.0, 8, 12.2, 49, 40);
    case_preset_k("fast", 300.0, -8, 14.8, 59, 40);
    case_preset_k_at_reset(8);
    case_preset_k_at_reset(-8);
    case_preset_k_glitch(8);
    case_preset_k_glitch(-8);
    case_preset_k_on_code(8);
    case_preset_k_on_code(-8);
    case_preset_glitch();
    case_preset_error(-8);
    case_preset_error(-4);
    case_preset_error(4);
    case_preset_error(8);

    case_k_span(15.25, 0);
    case_k_span(0.25, 0);
    case_k_span(1.25, 0);
    case_k_span(15.25, 14);
    case_k_span(15.75, 14);

    case_crossing(13.5, 0.0, 1'b0);
    case_crossing(13.5, 0.3, 1'b0);
    case_crossing(13.5, 0.6, 1'b0);
    case_crossing(13.5, 0.95, 1'b0);
    case_crossing(15.3, 0.3, 1'b0);
    case_crossing(15.3, 0.95, 1'b0);
    case_crossing(15.3, 14.5, 1'b0);
    case_crossing(15.3, 14.95, 1'b0);
    case_crossing(15.3, 15.2, 1'b0);
    case_crossing(13.5, 0.3, 1'b1);
    case_crossing(15.3, 0.6, 1'b1);
    case_crossing(15.3, 15.2, 1'b1);

    case_calibration_kick(14.4, 13.1, 0.2);
    case_calibration_kick_points(14.4, 13.0, 0.2);
    case_calibration_kick_points(8.5, 6.0, 0.3);
    case_calibration_jitter(14.4, 13.0, 0.22);
    case_calibration_jitter(8.5, 6.0, 0.3);

    case_k_error(12.5);
    case_k_error(14.5);
    case_k_resolution(13.5);
    case_k_resolution(13.2);

    case_sleeping_master(4);
    case_sleeping_master(15);

    case_calibration_fails(35.0);
    case_calibration_fails(7.0);

    foreach (stuck_lengths[i]) begin
      case_stuck(1'b1, stuck_lengths[i]);
      case_stuck(1'b0, stuck_lengths[i]);
    end
    case_range_retry(1'b1);
    case_range_retry(1'b0);

    case_clock_jump("typical", 300.0, 2);
    case_clock_jump("typical", 300.0, 3);
    case_clock_jump("typical", 400.0, 2);
    case_clock_jump("typical", 400.0, 3);
    case_clock_jump("slow", 533.0, 2);
    case_clock_jump("slow", 533.0, 3);
    case_clock_ratio(300.0, 533.0 / 300.0);
    case_clock_ratio(300.0, 1.6);
    case_clock_ratio(333.0, 1.6);

    foreach (table_corners[c]) begin
      foreach (frequency_list[f]) case_table(table_corners[c], frequency_list[f]);
      case_table_preset(table_corners[c], 400.0, 8);
      case_table_preset(table_corners[c], 400.0, -8);
    end

    case_interval_return();
    case_long_interval_step(1'b1);
    case_long_interval_step(1'b0);

    case_force();
    case_restart();

    case_mode_wait(1'b1);
    case_mode_wait(1'b0);
    case_mode_wait_path(0);
    case_mode_wait_path(1);
    case_mode_wait_path(2);

    case_sample_validity();
    case_mode_wait_fill_alone();

    summarize();
    $finish;
  end

endmodule
