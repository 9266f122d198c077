code_flop clock pin load
* ------------------------------------------------------------------
* code_flop_clock_load.sp    Charge drawn by the code_flop clock pin
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/code_flop.spice

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vclk clk  0  pulse(0 {vsupply} 1n 50p 50p 1.5n 3n)
Xlow  vss clk q0 vdd vss  code_flop
Xhigh vdd clk q1 vdd vss  code_flop
Cq0  q0  vss 10f
Cq1  q1  vss 10f

.control
set noaskquit
tran 1p 7n 0 0.9p
let vend = v(vdd)[0]
* both flops: charge into clk over a rising and a falling edge, per flop
meas tran qrise integ i(Vclk) from=3.9n to=4.3n
meas tran qfall integ i(Vclk) from=5.4n to=5.8n
let clk_cap_rise_ff = -1e15*qrise/vend/2
let clk_cap_fall_ff = 1e15*qfall/vend/2
echo "clk_cap_rise_ff = $&clk_cap_rise_ff"
echo "clk_cap_fall_ff = $&clk_cap_fall_ff"
.endc

.end
