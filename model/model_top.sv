// ------------------------------------------------------------------
// model_top.sv    Logic and tabled paths in one d_cosim library
// ------------------------------------------------------------------

`timescale 1ns / 1fs

// Two Verilator libraries in one ngspice run share their symbols, so the
// logic and the line model are built into one. One input and one output
// vector, most significant bit first.
module model_top (
    input  logic [24:0] din,
    output logic [41:0] dout
);

  logic        clk, clk_logic, logic_clock, early, rst_n, reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;

  // The logic takes its own clock, which a set-up table may drive ahead of
  // clk_logic; the code registers always sample clk_logic.
  assign {clk, clk_logic, logic_clock, early, rst_n, reg_we, reg_addr, reg_wdata} = din;

  logic [40:0] logic_out;
  logic [2:0]  band;
  logic        mode, master_on;
  logic [8:0]  m_code, s_code;
  logic        decision;

  assign {band, mode, master_on, m_code, s_code} = logic_out[40:18];

  segtap_cosim logic_core (
      .din  ({rst_n, logic_clock, early, reg_we, reg_addr, reg_wdata}),
      .dout (logic_out)
  );

  line_model line (
      .din  ({clk, clk_logic, master_on, mode, band, m_code, s_code}),
      .decision (decision)
  );

  assign dout = {decision, logic_out};

endmodule
