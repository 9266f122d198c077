// ------------------------------------------------------------------
// line_model.sv    Tabled delays of the segtap paths for d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1fs

// vlnggen orders separate ports by name, so every signal travels in one
// input and one output vector, most significant bit first.
module line_model (
    input  logic [24:0] din,
    output logic        decision
);

  // ---------------------------------------------------------------- ports

  logic       clk, clk_logic, master_on, mode;
  logic [2:0] band;
  logic [8:0] m_code, s_code;

  assign {clk, clk_logic, master_on, mode, band, m_code, s_code} = din;

  logic ref_out;
  logic fb;
  logic strobe;

  // ---------------------------------------------------------------- table

  // One state per mode and band (mode * 8 + band), each with the path
  // delays at every tap against the replica and the fine step, on both
  // edges, and the time constant of a step into that state.
  localparam int STATES = 16;
  localparam int TAPS   = 16;

  real rise_delay [STATES][TAPS];
  real fall_delay [STATES][TAPS];
  real rise_step  [STATES];
  real fall_step  [STATES];
  real t_bias     [STATES];
  real pd_offset;
  real latency;
  int  start_state;
  int  master_start;
  int  slave_start;

  task automatic read_table;
    int  file, count;
    real extra;
    file = $fopen("model_table.txt", "r");
    if (file == 0) $fatal(1, "model_table.txt is missing");
    count = $fscanf(file, "%f %f %d %d %d", pd_offset, latency, start_state, master_start, slave_start);
    if (count != 5) $fatal(1, "model_table.txt: bad header");
    for (int state = 0; state < STATES; state++) begin
      for (int tap = 0; tap < TAPS; tap++) count += $fscanf(file, "%f", rise_delay[state][tap]);
      for (int tap = 0; tap < TAPS; tap++) count += $fscanf(file, "%f", fall_delay[state][tap]);
      count += $fscanf(file, "%f %f %f", rise_step[state], fall_step[state], t_bias[state]);
    end
    if (count != 5 + STATES * (2 * TAPS + 3)) $fatal(1, "model_table.txt: %0d values read", count);
    count = $fscanf(file, "%f", extra);
    if (count == 1) $fatal(1, "model_table.txt: values beyond the table");
    $fclose(file);
  endtask

  // ---------------------------------------------------------------- bias

  // The bias moves to a new band or mode as a first-order step: each
  // state's share decays towards the target by exp(-t/t_bias), so a step
  // that comes before the last one has settled starts from where that one
  // stood.
  real weight [STATES];
  real updated;
  int  target;

  task automatic advance_bias;
    real decay;
    decay = $exp(-($realtime - updated) / t_bias[target]);
    for (int state = 0; state < STATES; state++)
      weight[state] = (state == target ? 1.0 : 0.0)
                      + (weight[state] - (state == target ? 1.0 : 0.0)) * decay;
    updated = $realtime;
  endtask

  function automatic real tap_delay(input int tap, input logic rising);
    real sum;
    sum = 0.0;
    for (int state = 0; state < STATES; state++)
      if (weight[state] != 0.0)
        sum += weight[state] * (rising ? rise_delay[state][tap] : fall_delay[state][tap]);
    return sum;
  endfunction

  function automatic real fine_step(input logic rising);
    real sum;
    sum = 0.0;
    for (int state = 0; state < STATES; state++)
      if (weight[state] != 0.0)
        sum += weight[state] * (rising ? rise_step[state] : fall_step[state]);
    return sum;
  endfunction

  initial begin
    ref_out  = 1'b0;
    fb       = 1'b0;
    strobe   = 1'b0;
    decision = 1'b0;
    read_table();
    for (int state = 0; state < STATES; state++) weight[state] = 0.0;
    target         = start_state;
    weight[target] = 1.0;
    updated        = 0.0;
    master_code    = 9'(master_start);
    slave_code     = 9'(slave_start);
    master_pipe    = '0;
    slave_pipe     = '0;
  end

  always @(band or mode) begin
    advance_bias();
    target = {28'd0, mode, band};
  end

  // ---------------------------------------------------------------- clock gate

  // The master gate latches master_on while the clock is low.
  logic enable;
  logic master_clk;

  always_latch
    if (!clk) enable = master_on;

  initial enable = 1'b1;

  assign master_clk = clk & enable;

  // ---------------------------------------------------------------- replica path

  always @(posedge clk) ref_out <= #(latency) 1'b1;
  always @(negedge clk) ref_out <= #(latency) 1'b0;

  // ---------------------------------------------------------------- lines

  // The master taps carry the detector's offset, so the detector itself
  // samples fb at the ref edge.
  logic [TAPS-1:0] master_tap = '0;

  // One delayed assignment for each tap and edge, since Verilator keeps
  // no index of a delayed assignment made in a loop.
  for (genvar tap = 0; tap < TAPS; tap++) begin : taps
    always @(posedge master_clk) begin
      advance_bias();
      master_tap[tap] <= #(latency - pd_offset + tap_delay(tap, 1'b1)) 1'b1;
    end

    always @(negedge master_clk) begin
      advance_bias();
      master_tap[tap] <= #(latency - pd_offset + tap_delay(tap, 1'b0)) 1'b0;
    end
  end

  // The slave line carries only its selected tap. Its code loads on a
  // falling strobe, after both taps of a carry have fallen, so no edge in
  // flight sees the change.
  logic slave_mux = 1'b0;

  always @(posedge clk) begin
    advance_bias();
    slave_mux <= #(latency + tap_delay(int'(slave_code[8:5]), 1'b1)) 1'b1;
  end

  always @(negedge clk) begin
    advance_bias();
    slave_mux <= #(latency + tap_delay(int'(slave_code[8:5]), 1'b0)) 1'b0;
  end

  // ---------------------------------------------------------------- code registers

  // Each register samples clk_logic with its own path's output and loads
  // on the second edge after the first that sees it high: the master on
  // fb's rising edge, the slave on the strobe's falling edge.
  logic [8:0] master_code;
  logic [8:0] slave_code;
  logic [2:0] master_pipe;
  logic [2:0] slave_pipe;

  always @(posedge fb) begin
    if (master_pipe[1] && !master_pipe[2]) master_code <= m_code;
    master_pipe <= {master_pipe[1:0], clk_logic};
  end

  always @(negedge strobe) begin
    if (slave_pipe[1] && !slave_pipe[2]) slave_code <= s_code;
    slave_pipe <= {slave_pipe[1:0], clk_logic};
  end

  // ---------------------------------------------------------------- mux and fine stage

  logic master_mux;

  assign master_mux = master_tap[master_code[8:5]];

  always @(posedge master_mux) begin
    advance_bias();
    fb <= #(real'(master_code[4:0]) * fine_step(1'b1)) 1'b1;
  end

  always @(negedge master_mux) begin
    advance_bias();
    fb <= #(real'(master_code[4:0]) * fine_step(1'b0)) 1'b0;
  end

  always @(posedge slave_mux) begin
    advance_bias();
    strobe <= #(real'(slave_code[4:0]) * fine_step(1'b1)) 1'b1;
  end

  always @(negedge slave_mux) begin
    advance_bias();
    strobe <= #(real'(slave_code[4:0]) * fine_step(1'b0)) 1'b0;
  end

  // ---------------------------------------------------------------- detector and edge log

  // The detector's sense amplifier samples fb at the ref edge, here, and
  // only its decision goes back to ngspice. d_cosim hands on one output
  // change a step, so the paths' own edges, several a period, would fall
  // behind ngspice; ref and fb are written to a file instead.
  int edges;

  initial begin
    edges = $fopen("model_edges.txt", "w");
    if (edges == 0) $fatal(1, "model_edges.txt can't be written");
  end

  always @(posedge ref_out) begin
    decision = fb;
    $fwrite(edges, "r %.6f\n", $realtime);
  end

  always @(posedge fb) $fwrite(edges, "f %.6f\n", $realtime);

endmodule
