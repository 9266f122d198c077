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

  // One corner of the band table (tests/cases/band_tables.txt, or the file
  // of +band_tables=) into the model, with each band's own K
  task automatic load_band_table(input string corner);
    string path, line, name;
    int    file, band, count, found;
    real   tau, delta, k;
    if (!$value$plusargs("band_tables=%s", path)) path = "tests/cases/band_tables.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read the band table %s", path);
    found = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %d %f %f %f", name, band, tau, delta, k);
      if (count != 5 || band < 0 || band > 7 || tau <= 0.0 || k <= 0.0)
        $fatal(1, "garbled line in %s: %s", path, line);
      if (name != corner) continue;
      model.tau_table[band] = tau;
      model.k_table[band]   = k;
      found++;
    end
    $fclose(file);
    if (found != 8) $fatal(1, "%s holds %0d bands of %s, not 8", path, found, corner);
    model.use_k_table = 1'b1;
  endtask

  // reset held, register port idle, the model at 400 MHz and 50% duty
  task automatic start_bench();
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    model.tau_table = '{default: 100.0};
    model.k_ratio   = 13.5;
    model.use_k_table = 1'b0;
    model.period    = 2500.0;
    model.duty      = 0.5;
    model.step_settle = (dut.BAND_STEP_PS + 7499) / 7500;
    model.jump_settle = model.step_settle + 1;
    model.mode_settle = (dut.MODE_CHANGE_PS + 7499) / 7500;
    model.power_up(1);
  endtask
