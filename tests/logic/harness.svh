// ------------------------------------------------------------------
// harness.svh    Logic, loop model and shared tasks of the logic benches
// ------------------------------------------------------------------

// Included inside a bench module, ahead of report.svh.

  logic        clk = 1'b0;
  logic        rst_n;
  logic        early;
  logic        unreliable;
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

  always #5 clk = ~clk;

  segtap_logic dut (.*);

  loop_model model (
      .clk        (clk),
      .band       (band),
      .mode       (mode),
      .master_on  (master_on),
      .m_code     (m_code),
      .early      (early),
      .unreliable (unreliable)
  );

  // lock or range flag, at most limit cycles
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && !out_of_range && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // reset held, register port idle, the model at 400 MHz and 50% duty
  task automatic start_bench();
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    model.tau_table = '{default: 100.0};
    model.k_ratio   = 13.5;
    model.period    = 2500.0;
    model.duty      = 0.5;
    model.step_settle = (dut.BAND_STEP_PS + 7499) / 7500;
    model.jump_settle = model.step_settle + 1;
    model.power_up(1);
  endtask
