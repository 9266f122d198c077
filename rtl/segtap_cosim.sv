// ------------------------------------------------------------------
// segtap_cosim.sv    One-vector wrapper of segtap_logic for d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen orders separate ports by name, so every signal travels in one
// input and one output vector, most significant bit first.
module segtap_cosim (
    input  logic [22:0] din,
    output logic [40:0] dout
);

  segtap_logic core (
      .rst_n        (din[22]),
      .clk          (din[21]),
      .early        (din[20]),
      .reg_we       (din[19]),
      .reg_addr     (din[18:16]),
      .reg_wdata    (din[15:0]),
      .band         (dout[40:38]),
      .mode         (dout[37]),
      .master_on    (dout[36]),
      .m_code       (dout[35:27]),
      .s_code       (dout[26:18]),
      .lock         (dout[17]),
      .out_of_range (dout[16]),
      .reg_rdata    (dout[15:0])
  );

endmodule
