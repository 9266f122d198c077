// ------------------------------------------------------------------
// segtap_logic.sv    Search, tracking and registers of segtap
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module segtap_logic #(
    // Band step of the bias to 1%, from the bias bench at the slowest corner
    parameter int BAND_STEP_PS   = 49100,
    // Mode change of the bias to 1%, worst of the bias bench's screen at ss with 1.5 us a mode
    parameter int MODE_CHANGE_PS = 261800
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    output logic [2:0]  band,
    output logic        mode,
    output logic        master_on,
    output logic [8:0]  m_code,
    output logic [8:0]  s_code,
    output logic        lock,
    output logic        out_of_range,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

  // ---------------------------------------------------------------- constants

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_INTERVAL = 3'd1;
  localparam logic [2:0] ADDR_OVERRIDE = 3'd2;
  localparam logic [2:0] ADDR_MCODE    = 3'd3;
  localparam logic [2:0] ADDR_SCODE    = 3'd4;
  localparam logic [2:0] ADDR_CODES    = 3'd5;
  localparam logic [2:0] ADDR_SLAVE    = 3'd6;
  localparam logic [2:0] ADDR_STATUS   = 3'd7;

  // K in quarter steps
  localparam logic [5:0] K_RESET = 6'd54;
  localparam logic [6:0] K_MIN   = 7'd32;
  localparam logic [6:0] K_MAX   = 7'd64;

  // Coarse codes hold C-1
  localparam logic [3:0] TAP16 = 4'd15;
  localparam logic [3:0] TAP13 = 4'd12;
  localparam logic [3:0] TAP10 = 4'd9;
  localparam logic [3:0] TAP6  = 4'd5;
  localparam logic [3:0] TAP5  = 4'd4;
  localparam logic [3:0] TAP4  = 4'd3;
  localparam logic [3:0] TAP3  = 4'd2;

  // Cycles before the first counted sample. A sample reflects the compare
  // of the cycle before last, so a wait of n leaves the bias n - 1 cycles.
  // The band step is counted in cycles of 533 MHz / 4, the shortest, and a
  // jump of more than one band gets one cycle more. FILL adds one of its own.
  localparam int LOGIC_CYCLE_PS = 7500;
  localparam int STEP_CYCLES    = (BAND_STEP_PS + LOGIC_CYCLE_PS - 1) / LOGIC_CYCLE_PS;

  localparam logic [5:0] PROBE_WAIT = 6'd1;
  localparam logic [5:0] STEP_WAIT  = 6'(STEP_CYCLES + 1);
  localparam logic [5:0] JUMP_WAIT  = 6'(STEP_CYCLES + 2);
  localparam logic [5:0] FILL_WAIT  = 6'(STEP_CYCLES + 1);

  // A mode change gets the band step's treatment from its own figure. Its
  // wait runs beside the sequencer, so that no sample counts until the bias
  // has settled, whatever path the sequencer takes after the write.
  localparam int MODE_CYCLES = (MODE_CHANGE_PS + LOGIC_CYCLE_PS - 1) / LOGIC_CYCLE_PS;
  localparam int MODE_BITS   = $clog2(MODE_CYCLES + 2);

  localparam logic [MODE_BITS-1:0] MODE_WAIT = MODE_BITS'(MODE_CYCLES + 1);

  localparam logic [2:0] LOCK_REVERSALS = 3'd4;
  localparam logic [1:0] CAL_RESTARTS   = 2'd2;

  // Cycles in lock between harmonic probes, and in a failed state before
  // the search is tried again
  localparam int HARMONIC_PERIOD = 1024;
  localparam int RETRY_WAIT      = 32;

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    FILL        = 4'd1,
    BAND_SEARCH = 4'd2,
    COARSE      = 4'd3,
    FINE        = 4'd4,
    CAL_FIRST   = 4'd5,
    CAL_SECOND  = 4'd6,
    LOCK_DETECT = 4'd7,
    LOCKED      = 4'd8,
    HOLD        = 4'd9,
    NO_RANGE    = 4'd10,
    CAL_FAIL    = 4'd11,
    FORCED      = 4'd12,
    CAL_PROBE   = 4'd13,
    HARMONIC    = 4'd14
  } state_t;

  typedef enum logic [2:0] {
    PROBE_TAP16 = 3'd0,
    PROBE_TAP10 = 3'd1,
    PROBE_TAP4  = 3'd2,
    PROBE_TAP3  = 3'd3,
    CHECK_TAP6  = 3'd4,
    CHECK_TAP5  = 3'd5,
    CHECK_TAP3  = 3'd6
  } probe_t;

  typedef enum logic [1:0] {
    ACQUIRE       = 2'd0,
    RELOCK_FINE   = 2'd1,
    RELOCK_COARSE = 2'd2,
    PRESET        = 2'd3
  } path_t;

  // ---------------------------------------------------------------- reset release

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------- register file

  logic        ctrl_enable;
  logic        ctrl_mode;
  logic        ctrl_relock;
  logic [3:0]  interval_k;
  logic [3:0]  interval_wake;
  logic        override_force;
  logic        override_k_on;
  logic [5:0]  override_k;
  logic [11:0] mcode;
  logic [8:0]  scode;
  logic        lock_lost_flag;

  logic write_ctrl, write_interval, write_override, write_mcode, write_scode, write_status;

  assign write_ctrl     = reg_we && reg_addr == ADDR_CTRL;
  assign write_interval = reg_we && reg_addr == ADDR_INTERVAL;
  assign write_override = reg_we && reg_addr == ADDR_OVERRIDE;
  assign write_mcode    = reg_we && reg_addr == ADDR_MCODE;
  assign write_scode    = reg_we && reg_addr == ADDR_SCODE;
  assign write_status   = reg_we && reg_addr == ADDR_STATUS;

  // The registers take writes from the first edge after rst_n rises, while
  // the sequencer still waits for its synchroniser. Their release needs no
  // synchroniser because each flop holds its reset value until written.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_enable    <= 1'b1;
      ctrl_mode      <= 1'b1;
      ctrl_relock    <= 1'b1;
      interval_k     <= 4'd0;
      interval_wake  <= 4'd3;
      override_force <= 1'b0;
      override_k_on  <= 1'b0;
      override_k     <= 6'd0;
      mcode          <= 12'd0;
      scode          <= 9'd0;
    end else begin
      if (write_ctrl)     {ctrl_relock, ctrl_mode, ctrl_enable} <= reg_wdata[2:0];
      if (write_interval) {interval_wake, interval_k} <= reg_wdata[7:0];
      if (write_override) {override_k, override_k_on, override_force} <= {reg_wdata[8:2], reg_wdata[0]};
      if (write_mcode)    mcode <= reg_wdata[11:0];
      if (write_scode)    scode <= reg_wdata[8:0];
    end

  // Restart and preset act on the write itself, so preset-and-track
  // starts counting at the write edge. A preset written before the
  // sequencer leaves reset is kept and taken at its first edge.
  logic start_restart, start_preset;
  logic preset_pending, preset_request;

  assign start_restart = write_ctrl && (reg_wdata[3] || reg_wdata[1] != ctrl_mode);
  assign start_preset  = write_override && reg_wdata[1] && !reg_wdata[0];

  // mode wait
  logic                 mode_change;
  logic [MODE_BITS-1:0] mode_timer;

  assign mode_change = write_ctrl && reg_wdata[1] != ctrl_mode;

  // Kept with the registers, so that a mode written while the sequencer
  // waits for its synchroniser, idles or is forced is waited for as well.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                mode_timer <= '0;
    else if (mode_change)      mode_timer <= MODE_WAIT;
    else if (mode_timer != '0) mode_timer <= mode_timer - 1'b1;

  // reset_n is read as data here, to clear the request at the sequencer's
  // first edge, which takes it.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) preset_pending <= 1'b0;
    else        preset_pending <= !reset_n && (start_preset || (preset_pending && !write_override));
  /* verilator lint_on SYNCASYNCNET */

  assign preset_request = (start_preset || preset_pending) && !(write_override && reg_wdata[0]);

  // K carried by the preset, held to the range that the carry and slave
  // arithmetic allow
  logic       preset_k_on;
  logic [5:0] preset_k_field, preset_k;

  assign preset_k_on    = start_preset ? reg_wdata[2] : override_k_on;
  assign preset_k_field = start_preset ? reg_wdata[8:3] : override_k;
  assign preset_k       = (preset_k_field < 6'(K_MIN)) ? 6'(K_MIN) : preset_k_field;

  // Write bits 15 to 12 are reserved in every register.
  logic unused_wdata;
  assign unused_wdata = ^reg_wdata[15:12];

  // ---------------------------------------------------------------- loop state

  state_t      state;
  path_t       path;
  probe_t      probe;
  logic [3:0]  coarse;
  logic [4:0]  fine;
  logic [5:0]  timer;
  logic [1:0]  samples;
  logic [1:0]  hits;
  logic [4:0]  sar_mask;
  logic [14:0] countdown;
  logic signed [5:0] tally;
  logic        dir_valid;
  logic        dir_up;
  logic [5:0]  run;
  logic [2:0]  reversals;
  logic [1:0]  alternations;
  logic        settled;
  logic [2:0]  count;
  logic [7:0]  code_sum;
  logic [7:0]  first_sum;
  logic        jumped_up;
  logic [1:0]  restarts;
  logic        gear;
  logic [5:0]  k_quarter;
  logic        k_update;
  logic        early_q;
  logic        code_moved;
  logic        on_d1, on_d2;

  logic [8:0]  harmonic_code;

  assign m_code = (state == HARMONIC) ? harmonic_code : {coarse, fine};
  assign mode   = ctrl_mode;

  // ---------------------------------------------------------------- sample validity

  // A sample reflects the cycle before last, so the master must have run
  // through both of the cycles behind it (refill, then compare).
  logic line_ready, sample_ready;

  assign line_ready   = on_d1 && on_d2;
  assign sample_ready = timer == 6'd0 && mode_timer == '0 && line_ready;

  // ---------------------------------------------------------------- probes

  logic probing, probe_done, probe_high;

  assign probing    = state == BAND_SEARCH || state == COARSE || state == FINE ||
                      state == CAL_PROBE || state == HARMONIC;
  assign probe_done = probing && sample_ready && samples == 2'd2;
  assign probe_high = ({1'b0, hits} + {2'b00, early}) >= 3'd2;

  // Band decisions. Tap 16 low, tap 10 high and taps 4 and 3 low accept a
  // band. On band 0 every other outcome is checked on taps 6, 5 and 3,
  // which all sample low while D16 < T, so a high one means that the clock
  // is faster than the line can follow.
  logic       band_accept, band_reject, range_fast, probe_failed;
  probe_t     probe_next;
  logic [3:0] tap_next;

  always_comb begin
    band_accept  = 1'b0;
    band_reject  = 1'b0;
    range_fast   = 1'b0;
    probe_failed = 1'b0;
    probe_next   = probe;
    tap_next     = coarse;
    case (probe)
      PROBE_TAP16: begin
        probe_failed = probe_high;
        probe_next   = PROBE_TAP10;
        tap_next     = TAP10;
      end
      PROBE_TAP10: begin
        probe_failed = !probe_high;
        probe_next   = PROBE_TAP4;
        tap_next     = TAP4;
      end
      PROBE_TAP4: begin
        probe_failed = probe_high;
        probe_next   = PROBE_TAP3;
        tap_next     = TAP3;
      end
      PROBE_TAP3: begin
        band_accept = !probe_high;
        band_reject = probe_high && band != 3'd0;
        range_fast  = probe_high && band == 3'd0;
      end
      CHECK_TAP6: begin
        range_fast = probe_high;
        probe_next = CHECK_TAP5;
        tap_next   = TAP5;
      end
      CHECK_TAP5: begin
        range_fast = probe_high;
        probe_next = CHECK_TAP3;
        tap_next   = TAP3;
      end
      default: begin
        range_fast  = probe_high;
        band_reject = !probe_high;
      end
    endcase

    if (probe_failed && band == 3'd0) begin
      probe_next = CHECK_TAP6;
      tap_next   = TAP6;
    end else if (probe_failed) begin
      band_reject = 1'b1;
    end
  end

  // successive approximation
  logic [2:0] coarse_kept;
  logic [4:0] fine_kept;
  logic       fine_at_end;

  assign coarse_kept = probe_high ? coarse[2:0] : coarse[2:0] & ~sar_mask[2:0];
  assign fine_kept   = probe_high ? fine : fine & ~sar_mask;
  assign fine_at_end = fine_kept == 5'd0 || fine_kept == 5'd31;

  // ---------------------------------------------------------------- tracking

  logic        tracking;
  logic [3:0]  k_effective;
  logic [14:0] interval_load;
  logic [3:0]  wake;
  logic        gated;
  logic        awake_next;
  logic        at_update;
  logic        vote_valid;
  logic signed [5:0] tally_total;
  logic        tally_positive, tally_negative;
  logic        step_up, step_down, moved;
  logic        reversal, same_direction;
  logic [5:0]  run_next;
  logic [2:0]  reversals_next;

  assign tracking = state == CAL_FIRST || state == CAL_SECOND || state == LOCK_DETECT ||
                    state == LOCKED || state == CAL_FAIL;

  // update interval
  assign k_effective = (state == LOCKED && ctrl_mode) ? interval_k : 4'd0;
  assign at_update   = countdown == 15'd0;

  always_comb
    for (int i = 0; i < 15; i++)
      interval_load[i] = k_effective > 4'(i);

  // The master wakes wake + 2 cycles before the update, one cycle to refill
  // and one for the detector, so that wake valid samples precede it. It is
  // gated only where the interval leaves it at least one cycle off.
  assign wake       = (interval_wake < 4'd3) ? 4'd3 : interval_wake;
  assign gated      = interval_load[4] || interval_load[4:0] >= {1'b0, wake} + 5'd3;
  assign awake_next = !gated || (!at_update && countdown[14:5] == 10'd0 &&
                                 countdown[4:0] <= {1'b0, wake} + 5'd2);

  // votes
  logic vote_window;

  // Only the last 31 cycles before an update vote, so the tally never
  // wraps however long the interval.
  assign vote_window = countdown[14:5] == 10'd0 && countdown[4:0] != 5'd31;
  assign vote_valid  = tracking && sample_ready && !code_moved && vote_window;
  assign tally_total = tally + (!vote_valid ? 6'sd0 : early ? 6'sd1 : -6'sd1);

  // Sign of the tally with this vote, taken from the register alone to keep
  // the adder off the path from early.
  assign tally_positive = !vote_valid ? tally > 6'sd0 : early ? tally >= 6'sd0 : tally > 6'sd1;
  assign tally_negative = !vote_valid ? tally < 6'sd0 : early ? tally < -6'sd1 : tally <= 6'sd0;

  assign step_up   = tracking && at_update && tally_positive;
  assign step_down = tracking && at_update && tally_negative;
  assign moved     = step_up || step_down;

  // runs and reversals
  assign same_direction = moved && dir_valid && dir_up == step_up;
  assign reversal       = moved && dir_valid && dir_up != step_up;
  assign run_next       = !same_direction ? 6'd1 : (run == 6'd63) ? run : run + 6'd1;
  assign reversals_next = (reversal && reversals != 3'd7) ? reversals + 3'd1 : reversals;

  // Reversals in a row. Three of them (codes a, a+1, a, a+1) cannot come
  // from one wrong decision in a walk, which gives two at most. A lock
  // point that sits on a code dithers over three codes (a-1, a, a+1, a),
  // whose reversals never come in a row, so after a preset the fourth
  // reversal declares lock as well.
  logic [1:0] alternations_next;
  logic       lock_seen;

  assign alternations_next = !reversal ? 2'd0 : (alternations == 2'd3) ? 2'd3 : alternations + 2'd1;
  assign lock_seen         = (path == PRESET) ? reversal && (alternations_next == 2'd3 ||
                                                             reversals_next >= LOCK_REVERSALS)
                                              : reversals_next >= LOCK_REVERSALS;

  // The acquisition gear after a preset doubles a step that follows one in
  // the same direction, until the first reversal, and never carries.
  logic       gear_double;
  logic [4:0] fine_step;

  assign gear_double = gear && same_direction && (step_up ? fine < 5'd30 : fine > 5'd1);
  assign fine_step   = gear_double ? 5'd2 : 5'd1;

  // carries and loss of lock
  logic [4:0] k_round;
  logic [4:0] fine_carry_up;
  logic [5:0] run_limit;
  logic       run_too_long;
  logic       leave_top, leave_bottom;
  logic       lock_lost;

  assign k_round       = 5'(({1'b0, k_quarter} + 7'd2) >> 2);
  assign fine_carry_up = 5'(6'd32 - {1'b0, k_round});
  assign leave_top     = step_up && fine == 5'd31;
  assign leave_bottom  = step_down && fine == 5'd0;

  // 2K + 8, with K in quarter steps
  assign run_limit    = {1'b0, k_quarter[5:1]} + 6'd8;
  assign run_too_long = same_direction && run >= run_limit;

  assign lock_lost = (state == LOCK_DETECT || state == LOCKED) && moved &&
                     ((leave_top && coarse == TAP16) ||
                      (leave_bottom && coarse <= 4'd8) ||
                      run_too_long);

  // ---------------------------------------------------------------- calibration arithmetic

  logic       calibrating;
  logic       window_done;
  logic [7:0] sum_final;
  logic [4:0] low_code;
  logic       up_blocked, down_blocked;
  logic       go_down, go_up;
  logic [6:0] jump_sum;
  logic [4:0] jump_fine;
  logic [7:0] sum_high, sum_low;
  logic [8:0] sum_difference;
  logic [7:0] k_measured;
  logic       k_valid;
  logic [5:0] k_next;

  assign calibrating = state == CAL_FIRST || state == CAL_SECOND;
  assign k_update    = window_done && state == CAL_SECOND && k_valid;

  // A window holds eight updates from a reversal. The code before a
  // reversal was held for the two updates behind it, so those count as the
  // first two. The dither holds the two codes around the lock point, or
  // three (a-1, a, a+1, a) where the lock point lies closer to a code than
  // the error of the first vote after a move, so two moves in one
  // direction belong to it and a third drops the window.
  // A step past 0 or 31 inside an open window is the far code of such a
  // dither where the lock point lies within a step of the end: the code is
  // held at the end and the window goes on.
  logic window_run, window_clamp;

  assign window_run   = same_direction && run >= 6'd2;
  assign window_clamp = settled && !window_run;
  assign window_done  = calibrating && at_update && settled && count == 3'd7 && !window_run;
  assign sum_final   = code_sum + {3'd0, fine};

  // The second window sits one tap away, at the same delay, and the lower
  // of the two window codes picks the side. The lock point moves by K, at
  // most 15.5 steps, so up to code 14 it fits one tap down and from 16 one
  // tap up. At 15 a probe of the next tap at fine 0 decides.
  assign low_code     = (state == CAL_PROBE) ? first_sum[7:3] : sum_final[7:3];
  assign up_blocked   = coarse == TAP16;
  assign down_blocked = coarse == 4'd0;
  assign go_down      = !down_blocked && (up_blocked || low_code < 5'd15);
  assign go_up        = !up_blocked && (down_blocked || low_code > 5'd15);

  // Start the second window K from the first, with the current K.
  assign jump_sum  = (state == CAL_PROBE ? !probe_high : go_down)
                     ? {2'b00, low_code} + {2'b00, k_round}
                     : {2'b00, low_code} - {2'b00, k_round};
  assign jump_fine = jump_sum[6] ? 5'd0 : jump_sum[5] ? 5'd31 : jump_sum[4:0];

  // K from the two window sums, each eight codes, so K in quarter steps is
  // half their difference.
  assign sum_high       = jumped_up ? first_sum : sum_final;
  assign sum_low        = jumped_up ? sum_final : first_sum;
  assign sum_difference = {1'b0, sum_high} - {1'b0, sum_low};
  assign k_measured     = 8'(({1'b0, sum_difference[7:0]} + 9'd1) >> 1);
  assign k_valid        = !sum_difference[8] && k_measured >= {1'b0, K_MIN} &&
                          k_measured <= {1'b0, K_MAX};

  // 16 steps is kept as 15.75, the most that SLAVE can hold.
  assign k_next = k_measured[6] ? 6'd63 : k_measured[5:0];

  // ---------------------------------------------------------------- harmonic probe

  // The probe delay is 11/16 of the master delay. It samples early at
  // D = T (0.69T), and late at 2T (0.38T after the edge) and at 3T (0.06T
  // after it), for duty cycles of 32% to 62%. With C = 16m + r taps in
  // sixteenths, the probe is m taps and r*K/16 + 11F/16 steps, and a fine
  // part beyond 31 moves to the next tap.
  logic [7:0]  tap_eleven;
  logic [5:0]  probe_fine;
  logic        probe_carry;
  logic [3:0]  probe_tap;
  logic [8:0]  probe_code;

  assign tap_eleven  = 8'd11 * ({4'd0, coarse} + 8'd1);
  assign probe_fine  = 6'((12'(tap_eleven[3:0]) * 12'(k_quarter) + 12'd44 * 12'(fine) + 12'd32) >> 6);
  assign probe_carry = probe_fine > 6'd31;
  assign probe_tap   = tap_eleven[7:4] + {3'd0, probe_carry};
  assign probe_code  = {probe_tap - 4'd1,
                        probe_carry ? 5'(probe_fine - {1'b0, k_round}) : probe_fine[4:0]};

  logic [9:0] harmonic_timer;
  logic       harmonic_due;
  logic       harmonic_failed;
  logic [5:0] retry_timer;
  logic       retry_due;

  assign harmonic_due    = state == LOCKED && harmonic_timer == 10'(HARMONIC_PERIOD - 1) &&
                           at_update && !lock_lost;
  assign harmonic_failed = state == HARMONIC && probe_done && !probe_high;
  assign retry_due       = ctrl_relock && retry_timer == 6'(RETRY_WAIT - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      harmonic_timer <= 10'd0;
      retry_timer    <= 6'd0;
    end else begin
      if (state != LOCKED)      harmonic_timer <= 10'd0;
      else if (!harmonic_due &&
               harmonic_timer != 10'(HARMONIC_PERIOD - 1)) harmonic_timer <= harmonic_timer + 10'd1;

      if (state != NO_RANGE && state != CAL_FAIL) retry_timer <= 6'd0;
      else if (!retry_due)                        retry_timer <= retry_timer + 6'd1;
    end

  // ---------------------------------------------------------------- sequencer

  // A preset waits for the bias by the size of its band change, and never
  // less than a wait that is still running.
  logic [3:0] band_distance;
  logic [5:0] preset_wait;

  assign band_distance = {1'b0, mcode[11:9]} - {1'b0, band};
  assign preset_wait   = (band_distance == 4'd0) ? 6'd0 :
                         (band_distance == 4'd1 || band_distance == 4'd15) ? STEP_WAIT : JUMP_WAIT;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= FILL;
      path         <= ACQUIRE;
      probe        <= PROBE_TAP16;
      band         <= 3'd0;
      coarse       <= TAP16;
      fine         <= 5'd0;
      timer        <= FILL_WAIT;
      samples      <= 2'd0;
      hits         <= 2'd0;
      sar_mask     <= 5'd0;
      countdown    <= 15'd0;
      tally        <= 6'sd0;
      dir_valid    <= 1'b0;
      dir_up       <= 1'b0;
      run          <= 6'd0;
      reversals    <= 3'd0;
      alternations <= 2'd0;
      settled      <= 1'b0;
      count        <= 3'd0;
      code_sum     <= 8'd0;
      first_sum    <= 8'd0;
      jumped_up    <= 1'b0;
      restarts     <= 2'd0;
      gear         <= 1'b0;
      k_quarter    <= K_RESET;
      lock         <= 1'b0;
      out_of_range <= 1'b0;
      master_on    <= 1'b1;
      harmonic_code <= 9'd0;
    end else begin
      if (timer != 6'd0) timer <= timer - 6'd1;
      if (state != LOCK_DETECT || reversal) gear <= 1'b0;

      // probe sample counting
      if (probing && sample_ready) begin
        samples <= probe_done ? 2'd0 : samples + 2'd1;
        hits    <= probe_done ? 2'd0 : hits + {1'b0, early};
      end

      // tracking bookkeeping, cleared outside tracking
      if (!tracking || preset_request) begin
        countdown    <= 15'd0;
        tally        <= 6'sd0;
        dir_valid    <= 1'b0;
        run          <= 6'd0;
        reversals    <= 3'd0;
        alternations <= 2'd0;
        settled      <= 1'b0;
        restarts     <= 2'd0;
      end else begin
        // A new interval applies at once: the update comes in the next cycle.
        countdown <= write_interval ? 15'd0 : at_update ? interval_load : countdown - 15'd1;
        tally     <= at_update ? 6'sd0 : tally_total;
        master_on <= awake_next;
        if (moved) begin
          dir_valid    <= 1'b1;
          dir_up       <= step_up;
          run          <= run_next;
          reversals    <= reversals_next;
          alternations <= alternations_next;
        end
      end

      if (!ctrl_enable) begin
        state     <= IDLE;
        lock      <= 1'b0;
        master_on <= 1'b0;

      end else if (preset_request) begin
        // A preset that carries K goes straight to lock detection.
        if (preset_k_on) begin
          state <= LOCK_DETECT;
          path  <= PRESET;
        end else begin
          state <= CAL_FIRST;
          path  <= ACQUIRE;
        end
        band         <= mcode[11:9];
        coarse       <= mcode[8:5];
        fine         <= mcode[4:0];
        timer        <= (preset_wait > timer) ? preset_wait : timer;
        gear         <= preset_k_on;
        lock         <= 1'b0;
        out_of_range <= 1'b0;
        master_on    <= 1'b1;
        if (preset_k_on) k_quarter <= preset_k;

      end else if (override_force) begin
        state        <= FORCED;
        gear         <= 1'b0;
        if (override_k_on) k_quarter <= preset_k;
        lock         <= 1'b0;
        out_of_range <= 1'b0;
        master_on    <= 1'b1;
        band         <= mcode[11:9];
        coarse       <= mcode[8:5];
        fine         <= mcode[4:0];

      end else if (start_restart || state == IDLE || state == FORCED) begin
        state        <= FILL;
        path         <= ACQUIRE;
        band         <= 3'd0;
        coarse       <= TAP16;
        fine         <= 5'd0;
        timer        <= FILL_WAIT;
        lock         <= 1'b0;
        out_of_range <= 1'b0;
        master_on    <= 1'b1;

      end else begin
        case (state)

          // ------------------------------------------------ start-up
          FILL: begin
            master_on <= 1'b1;
            samples   <= 2'd0;
            hits      <= 2'd0;
            probe     <= PROBE_TAP16;
            if (timer == 6'd0) state <= BAND_SEARCH;
          end

          // ------------------------------------------------ band search
          BAND_SEARCH:
            if (probe_done) begin
              timer <= PROBE_WAIT;
              if (range_fast || (band_reject && band == 3'd7)) begin
                state        <= NO_RANGE;
                out_of_range <= 1'b1;
                master_on    <= 1'b0;
              end else if (band_reject) begin
                band   <= band + 3'd1;
                coarse <= TAP16;
                probe  <= PROBE_TAP16;
                timer  <= STEP_WAIT;
              end else if (band_accept) begin
                state        <= COARSE;
                out_of_range <= 1'b0;
                coarse   <= TAP13;
                sar_mask <= 5'b00100;
              end else begin
                coarse <= tap_next;
                probe  <= probe_next;
              end
            end

          // ------------------------------------------------ coarse bracket, taps 9 to 16
          COARSE:
            if (probe_done) begin
              timer <= PROBE_WAIT;
              if (sar_mask[0]) begin
                state    <= FINE;
                coarse   <= {1'b1, coarse_kept};
                fine     <= 5'b10000;
                sar_mask <= 5'b10000;
              end else begin
                coarse   <= {1'b1, coarse_kept | sar_mask[3:1]};
                sar_mask <= sar_mask >> 1;
              end
            end

          // ------------------------------------------------ fine approximation
          FINE:
            if (probe_done) begin
              if (!sar_mask[0]) begin
                fine     <= fine_kept | (sar_mask >> 1);
                sar_mask <= sar_mask >> 1;
                timer    <= PROBE_WAIT;
              end else begin
                fine <= fine_kept;
                if (path == ACQUIRE) begin
                  state <= CAL_FIRST;
                end else if (!fine_at_end) begin
                  state <= LOCK_DETECT;
                end else if (path == RELOCK_FINE) begin
                  state    <= COARSE;
                  path     <= RELOCK_COARSE;
                  coarse   <= TAP13;
                  fine     <= 5'd0;
                  sar_mask <= 5'b00100;
                  timer    <= PROBE_WAIT;
                end else begin
                  // Back to band 0 from any band, so the bias gets the full wait.
                  state  <= BAND_SEARCH;
                  path   <= ACQUIRE;
                  probe  <= PROBE_TAP16;
                  band   <= 3'd0;
                  coarse <= TAP16;
                  fine   <= 5'd0;
                  timer  <= JUMP_WAIT;
                end
              end
            end

          // ------------------------------------------------ K calibration
          CAL_FIRST, CAL_SECOND: begin
            if (moved && !leave_top && !leave_bottom)
              fine <= step_up ? fine + 5'd1 : fine - 5'd1;

            // Open the window at a reversal and drop it on a run of three, so
            // that it never averages codes taken before the loop converged.
            if (at_update && (!settled || window_run)) begin
              settled  <= reversal;
              code_sum <= {2'b00, fine, 1'b0};
              count    <= 3'd2;
            end else if (at_update) begin
              code_sum <= sum_final;
              count    <= count + 3'd1;
            end

            if ((leave_top || leave_bottom) && !window_clamp) begin
              // Step over by K and start again, since the lock point sits at
              // the end of this tap's fine range.
              if (state == CAL_FIRST && restarts != CAL_RESTARTS &&
                  !(leave_top && up_blocked) && !(leave_bottom && down_blocked)) begin
                restarts  <= restarts + 2'd1;
                coarse    <= leave_top ? coarse + 4'd1 : coarse - 4'd1;
                fine      <= leave_top ? fine_carry_up : k_round - 5'd1;
                settled   <= 1'b0;
                dir_valid <= 1'b0;
                run       <= 6'd0;
              end else if (state == CAL_SECOND && restarts != CAL_RESTARTS) begin
                // The second window's lock point lies inside the fine range,
                // so a step past an end is a wrong decision. Hold the code
                // there and wait for the next reversal.
                restarts <= restarts + 2'd1;
                settled  <= 1'b0;
              end else begin
                state <= CAL_FAIL;
              end
            end else if (window_done && state == CAL_FIRST) begin
              first_sum <= sum_final;
              settled   <= 1'b0;
              dir_valid <= 1'b0;
              run       <= 6'd0;
              reversals <= 3'd0;
              if (go_down || go_up) begin
                state     <= CAL_SECOND;
                jumped_up <= go_up;
                coarse    <= go_down ? coarse - 4'd1 : coarse + 4'd1;
                fine      <= jump_fine;
              end else begin
                state   <= CAL_PROBE;
                coarse  <= coarse + 4'd1;
                fine    <= 5'd0;
                timer   <= PROBE_WAIT;
                samples <= 2'd0;
                hits    <= 2'd0;
              end
            end else if (window_done) begin
              if (!k_valid) begin
                state <= CAL_FAIL;
              end else begin
                k_quarter <= k_next;
                if (reversals_next >= LOCK_REVERSALS) begin
                  state     <= LOCKED;
                  lock      <= 1'b1;
                  countdown <= 15'd0;
                  tally     <= 6'sd0;
                end else begin
                  state <= LOCK_DETECT;
                end
              end
            end
          end

          // ------------------------------------------------ side of the second window
          // Early at fine 0 of the next tap puts the lock point there.
          CAL_PROBE:
            if (probe_done) begin
              state     <= CAL_SECOND;
              jumped_up <= probe_high;
              fine      <= jump_fine;
              if (!probe_high) coarse <= coarse - 4'd2;
            end

          // ------------------------------------------------ tracking with carries
          LOCK_DETECT, LOCKED: begin
            if (moved) begin
              if (leave_top && coarse != TAP16) begin
                coarse <= coarse + 4'd1;
                fine   <= fine_carry_up;
              end else if (leave_bottom && coarse > 4'd8) begin
                coarse <= coarse - 4'd1;
                fine   <= k_round - 5'd1;
              end else if (!leave_top && !leave_bottom) begin
                fine <= step_up ? fine + fine_step : fine - fine_step;
              end
            end

            if (lock_lost) begin
              lock <= 1'b0;
              if (state == LOCKED && !ctrl_relock) begin
                state     <= HOLD;
                master_on <= 1'b0;
              end else begin
                state     <= FINE;
                path      <= RELOCK_FINE;
                fine      <= 5'b10000;
                sar_mask  <= 5'b10000;
                timer     <= PROBE_WAIT;
                samples   <= 2'd0;
                hits      <= 2'd0;
                master_on <= 1'b1;
              end
            end else if (state == LOCK_DETECT && lock_seen) begin
              state     <= LOCKED;
              lock      <= 1'b1;
              countdown <= 15'd0;
              tally     <= 6'sd0;
            end else if (harmonic_due) begin
              state         <= HARMONIC;
              harmonic_code <= probe_code;
              timer         <= PROBE_WAIT;
              samples       <= 2'd0;
              hits          <= 2'd0;
              master_on     <= 1'b1;
            end
          end

          // ------------------------------------------------ harmonic check
          // Tracking resumes with a fresh interval. A late probe means that
          // the master follows a later edge, so the search starts again.
          HARMONIC: begin
            master_on <= 1'b1;
            if (probe_done && probe_high) begin
              state <= LOCKED;
            end else if (probe_done && !ctrl_relock) begin
              state     <= HOLD;
              lock      <= 1'b0;
              master_on <= 1'b0;
            end else if (probe_done) begin
              state  <= BAND_SEARCH;
              path   <= ACQUIRE;
              probe  <= PROBE_TAP16;
              band   <= 3'd0;
              coarse <= TAP16;
              fine   <= 5'd0;
              lock   <= 1'b0;
              timer  <= JUMP_WAIT;
            end
          end

          // ------------------------------------------------ no lock, keeps following
          CAL_FAIL:
            if (retry_due) begin
              state  <= FILL;
              path   <= ACQUIRE;
              band   <= 3'd0;
              coarse <= TAP16;
              fine   <= 5'd0;
              timer  <= FILL_WAIT;
            end else if (moved && !leave_top && !leave_bottom) begin
              fine <= step_up ? fine + 5'd1 : fine - 5'd1;
            end

          // ------------------------------------------------ no range, tried again with auto relock
          // The flag stays up until a band is accepted.
          NO_RANGE:
            if (retry_due) begin
              state     <= FILL;
              path      <= ACQUIRE;
              band      <= 3'd0;
              coarse    <= TAP16;
              fine      <= 5'd0;
              timer     <= FILL_WAIT;
              master_on <= 1'b1;
            end else begin
              master_on <= 1'b0;
            end

          HOLD:
            master_on <= 1'b0;

          default: ;
        endcase
      end
    end

  // ---------------------------------------------------------------- sample history

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_moved <= 1'b1;
      on_d1      <= 1'b0;
      on_d2      <= 1'b0;
      early_q    <= 1'b0;
    end else begin
      code_moved <= moved || window_done || !tracking || preset_request;
      on_d1      <= master_on;
      on_d2      <= on_d1;
      early_q    <= early;
    end

  // ---------------------------------------------------------------- loss of lock flag

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                          lock_lost_flag <= 1'b0;
    else if ((lock_lost && state == LOCKED) || harmonic_failed) lock_lost_flag <= 1'b1;
    else if (write_status && reg_wdata[1]) lock_lost_flag <= 1'b0;

  // ---------------------------------------------------------------- slave mapping

  // The slave takes a quarter of the master position C*K + F, with F
  // averaged over blocks of four updates so that master dither never
  // reaches it, and a new K maps the calibration window at once. With
  // C = 4q + r the quarter is q*K + (r*K + F)/4, and the second term lies
  // below 2K, so the division by K is a single compare.
  logic [6:0] fine_total;
  logic [1:0] block_count;
  logic [3:0] block_coarse;
  logic [3:0] slave_coarse;
  logic [4:0] slave_fine;

  logic       block_end;
  logic [6:0] block_sum;
  logic [5:0] k_map;
  logic [6:0] map_sum;
  logic [4:0] tap;
  logic [7:0] tap_part;
  logic [8:0] quarter;
  logic       wrap;
  logic [8:0] remainder;
  logic [2:0] slave_tap;

  assign block_end = tracking && at_update && block_count == 2'd3 && coarse == block_coarse;
  assign block_sum = fine_total + {2'b00, fine};

  // K and the sums of four fine codes are in quarter steps. A preset maps
  // its own code at the write edge.
  logic preset_map;
  logic slave_load;

  assign preset_map = preset_request && ctrl_enable;
  assign slave_load = preset_map || k_update || block_end;
  assign k_map      = (preset_map && preset_k_on) ? preset_k : k_update ? k_next : k_quarter;
  assign map_sum    = preset_map ? {mcode[4:0], 2'b00} : k_update ? sum_final[7:1] : block_sum;
  assign tap        = {1'b0, preset_map ? mcode[8:5] : coarse} + 5'd1;
  assign tap_part  = (tap[1] ? {1'b0, k_map, 1'b0} : 8'd0) + (tap[0] ? {2'b00, k_map} : 8'd0);
  assign quarter   = {1'b0, tap_part} + {2'b00, map_sum};
  assign wrap      = quarter >= {1'b0, k_map, 2'b00};
  assign remainder = wrap ? quarter - {1'b0, k_map, 2'b00} : quarter;
  assign slave_tap = tap[4:2] + {2'b00, wrap};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fine_total   <= 7'd0;
      block_count  <= 2'd0;
      block_coarse <= 4'd0;
      slave_coarse <= 4'd3;
      slave_fine   <= 5'd0;
    end else begin
      if (!tracking || k_update || preset_map) begin
        fine_total  <= 7'd0;
        block_count <= 2'd0;
      end else if (at_update) begin
        block_count <= block_count + 2'd1;
        fine_total  <= (block_count == 2'd3) ? 7'd0 : block_sum;
        if (block_count == 2'd0) block_coarse <= coarse;
      end

      if (slave_load) begin
        slave_coarse <= (slave_tap == 3'd0) ? 4'd0 : {1'b0, slave_tap - 3'd1};
        slave_fine   <= (slave_tap == 3'd0) ? 5'd0 : 5'((remainder + 9'd8) >> 4);
      end
    end

  assign s_code = override_force ? scode : {slave_coarse, slave_fine};

  // ---------------------------------------------------------------- read back

  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {13'd0, ctrl_relock, ctrl_mode, ctrl_enable};
      ADDR_INTERVAL: reg_rdata = {8'd0, interval_wake, interval_k};
      ADDR_OVERRIDE: reg_rdata = {7'd0, override_k, override_k_on, 1'b0, override_force};
      ADDR_MCODE:    reg_rdata = {4'd0, mcode};
      ADDR_SCODE:    reg_rdata = {7'd0, scode};
      ADDR_CODES:    reg_rdata = {4'd0, band, coarse, fine};
      ADDR_SLAVE:    reg_rdata = {k_quarter, 1'b0, s_code};
      default:       reg_rdata = {7'd0, master_on, state, early_q, out_of_range, lock_lost_flag, lock};
    endcase

endmodule
