// ------------------------------------------------------------------
// loop_model.sv    Behavioural line and detector for the logic bench
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_model (
    input  logic       clk,
    input  logic [2:0] band,
    input  logic       mode,
    input  logic       master_on,
    input  logic [8:0] m_code,
    output logic       early,
    output logic       unreliable
);

  // ---------------------------------------------------------------- settings

  // set by the testbench, delays in ps. K is k_ratio on every band, or
  // each band's own from k_table where use_k_table is set.
  real tau_table [8];
  real k_table   [8];
  bit  use_k_table = 1'b0;
  real k_ratio;
  real period;
  real duty;

  // set by the testbench for a wrong detector decision or a dead line
  logic flip       = 1'b0;
  logic stuck_high = 1'b0;
  logic stuck_low  = 1'b0;

  // Cycles that the bias takes to settle after a one-band step, its band
  // step in cycles of 533 MHz / 4, one more after a larger jump, and its
  // own mode change in those cycles after a change of mode. Set by the
  // testbench.
  int step_settle = 7;
  int jump_settle = 8;
  int mode_settle = 35;

  // A code move pulls the bias for a while, so the step reads short at
  // first: for kick_cycles cycles after a move the delay falls kick_ps
  // short of its final value, against the move. Set by the testbench.
  real kick_ps     = 0.0;
  int  kick_cycles = 0;

  // Each decision sees the master delay moved by a Gaussian error of
  // jitter_ps rms, the master path's edge-to-edge jitter on transistors.
  // Set by the testbench; the seed follows power_up's.
  real jitter_ps = 0.0;
  int  jitter_seed;

  // ---------------------------------------------------------------- line

  function automatic real k_of(input logic [2:0] band_index);
    return use_k_table ? k_table[band_index] : k_ratio;
  endfunction

  function automatic real master_delay(input logic [2:0] band_index, input logic [8:0] code);
    real tau;
    tau = tau_table[band_index];
    return real'(int'(code[8:5]) + 1) * tau + real'(int'(code[4:0])) * tau / k_of(band_index);
  endfunction

  // The detector samples the master output level at the reference edge, so
  // it sees high where the delay modulo T falls in ((1-d)T, T].
  function automatic logic sampled_level(input real delay);
    real remainder;
    remainder = delay - period * $floor(delay / period);
    return remainder == 0.0 || remainder > (1.0 - duty) * period;
  endfunction

  // ---------------------------------------------------------------- detector pipeline

  logic        decision;
  logic        decision_stale;
  logic        running;
  logic [8:0]  code_before;
  logic [2:0]  band_before;
  logic        mode_before;
  int          band_age;
  int          band_age_now;
  int          settle;
  int          fresh;
  int          step;
  int          kick_age;
  real         kick_sign;
  real         kick_now;
  real         jitter_now;
  logic [15:0] noise;

  // Each edge retimes the decision of the cycle that just ended. A stopped
  // master leaves fb low, and a settling bias gives a random answer. A
  // change that comes before the last one has settled keeps what is left
  // of that one's settling.
  always @(posedge clk) begin
    if (band != band_before || mode != mode_before) begin
      step  = int'(band) - int'(band_before);
      fresh = (mode != mode_before) ? mode_settle :
              (step != 1 && step != -1) ? jump_settle : step_settle;
      settle       = (fresh > settle - band_age) ? fresh : settle - band_age;
      band_age_now = 1;
    end else begin
      band_age_now = (band_age < 1000) ? band_age + 1 : band_age;
    end

    if (m_code != code_before) begin
      kick_sign = (m_code > code_before) ? 1.0 : -1.0;
      kick_age  = 0;
    end else if (kick_age < 1000) begin
      kick_age = kick_age + 1;
    end
    kick_now   = (kick_age < kick_cycles) ? kick_sign * kick_ps : 0.0;
    jitter_now = (jitter_ps > 0.0) ? jitter_ps * real'($dist_normal(jitter_seed, 0, 1000)) / 1000.0 : 0.0;

    if (!master_on || !running) begin
      decision       <= 1'b0;
      decision_stale <= 1'b1;
    end else if (band_age_now <= settle) begin
      decision       <= noise[0];
      decision_stale <= 1'b1;
    end else begin
      decision       <= sampled_level(master_delay(band, m_code) - kick_now + jitter_now) ^ flip;
      decision_stale <= 1'b0;
    end

    running     <= master_on;
    code_before <= m_code;
    band_before <= band;
    mode_before <= mode;
    band_age    <= band_age_now;
    noise       <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
  end

  // The sample right after a code change is unreliable.
  logic code_changed;

  assign code_changed = m_code != code_before || band != band_before;
  assign early        = stuck_high ? 1'b1 : stuck_low ? 1'b0 : code_changed ? noise[1] : decision;
  assign unreliable   = code_changed || decision_stale;

  // ---------------------------------------------------------------- helpers

  task automatic power_up(input int seed);
    decision       = 1'b0;
    decision_stale = 1'b1;
    running        = 1'b0;
    code_before    = 9'd0;
    band_before    = 3'd0;
    mode_before    = 1'b1;
    band_age       = 0;
    settle         = jump_settle;
    kick_age       = 1000;
    kick_sign      = 0.0;
    noise          = 16'(seed) | 16'h0001;
    jitter_seed    = seed;
  endtask

endmodule
