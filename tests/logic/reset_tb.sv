// ------------------------------------------------------------------
// reset_tb.sv    Known outputs of segtap_logic after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  logic        clk;
  logic        rst_n;
  logic        early;
  logic [2:0]  band;
  logic        mode;
  logic        master_on;
  logic [8:0]  m_code;
  logic [8:0]  s_code;
  logic        lock;
  logic        out_of_range;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;

  segtap_logic dut (.*);

  int unknown_outputs = 0;

  function automatic int unknown_pins();
    int count;
    count = 0;
    for (int i = 0; i < 3; i++) if (band[i] !== 1'b0 && band[i] !== 1'b1) count++;
    for (int i = 0; i < 9; i++) begin
      if (m_code[i] !== 1'b0 && m_code[i] !== 1'b1) count++;
      if (s_code[i] !== 1'b0 && s_code[i] !== 1'b1) count++;
    end
    if (mode !== 1'b0 && mode !== 1'b1) count++;
    if (master_on !== 1'b0 && master_on !== 1'b1) count++;
    if (lock !== 1'b0 && lock !== 1'b1) count++;
    if (out_of_range !== 1'b0 && out_of_range !== 1'b1) count++;
    return count;
  endfunction

  // Counts every output bit that is X or Z, once for each register address.
  task automatic check(input string when);
    int count;
    count = 0;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < 16; i++) if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) count++;
    end
    count += unknown_pins();
    $display("%-24s unknown bits %0d", when, count);
    unknown_outputs += count;
  endtask

  // Output pins at every clock edge from reset on, so an X between the
  // checks is counted too
  logic watching = 1'b0;
  int   unknown_edges = 0;

  always @(clk) if (watching) #1 unknown_edges += unknown_pins();

  initial begin
    // Inputs are left unknown until reset is asserted, as at power-up.
    clk       = 1'bx;
    rst_n     = 1'bx;
    early     = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 3'bx;
    reg_wdata = 16'bx;
    #3;

    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_wdata = 16'd0;
    early     = 1'b0;
    clk       = 1'b0;
    #4;
    check("reset asserted");
    watching = 1'b1;

    repeat (3) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    check("reset held, clock running");

    rst_n = 1'b1;
    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    check("reset released");

    // The detector output may still be unknown for a while after power-up.
    early = 1'bx;
    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    early = 1'b1;
    repeat (40) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    check("running");

    $display("%-24s unknown bits %0d", "at every clock edge", unknown_edges);
    unknown_outputs += unknown_edges;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
