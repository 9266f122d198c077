* ------------------------------------------------------------------
* code_register.spice    Nine-bit code register with a single load
* ------------------------------------------------------------------

* clk_logic is sampled by the register's own clock, and the bank loads
* once, on the second edge after the first that sees clk_logic high:
* 2T to 3T after the logic's clock edge, and at least T before the next.
.subckt code_register clk clk_logic d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* ---------------------------------------------------------------- load enable
xsample   clk_logic  clk  sampled   vdd vss  code_flop
xdelay1   sampled    clk  delayed1  vdd vss  code_flop
xdelay2   delayed1   clk  delayed2  vdd vss  code_flop
xedge     enable     delayed2  delayed1  vdd vss  sg13g2_nor2b_1
xgate     gclk       clk  enable    vdd vss  sg13g2_lgcp_1

* ---------------------------------------------------------------- bits
xb8   d8  gclk  q8  vdd vss  code_flop
xb7   d7  gclk  q7  vdd vss  code_flop
xb6   d6  gclk  q6  vdd vss  code_flop
xb5   d5  gclk  q5  vdd vss  code_flop
xb4   d4  gclk  q4  vdd vss  code_flop
xb3   d3  gclk  q3  vdd vss  code_flop
xb2   d2  gclk  q2  vdd vss  code_flop
xb1   d1  gclk  q1  vdd vss  code_flop
xb0   d0  gclk  q0  vdd vss  code_flop
.ends code_register
