code_flop retention with the clock held low
* ------------------------------------------------------------------
* code_flop_retention.sp    code_flop q droop while gclk stays low
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/code_flop.spice
.include sg13g2_stdcell.spice

* ---------------------------------------------------------------- stimulus
* Four received edges load q = 0 into xlow and q = 1 into xhigh, the gate then
* holds gclk low and both d inputs flip, the worst case for the floating q.
* The received clock stops after the gate closes, because a running clock
* behind a closed gate would only cost time steps.
.param period = 3.333n
.param edge   = 50p
.param tflip  = 20n
.param tstop  = 200u

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vclk src  0  pulse(0 {vsupply} {1n - edge/2} {edge} {edge} {period/2 - edge} {period} 5)
Rsrc src  src_r  200
Xrx  rx   src_r  vdd vss  sg13g2_buf_4
Ven  sen  0  pwl(0 {vsupply} {1n + 3.75*period} {vsupply} {1n + 3.75*period + edge} 0)
Xenbuf en sen vdd vss  sg13g2_buf_1
Xgate gclk rx en vdd vss  sg13g2_lgcp_1
Cflops gclk vss 26f

Vd0  sd0  0  pwl(0 0 {tflip} 0 {tflip + edge} {vsupply})
Vd1  sd1  0  pwl(0 {vsupply} {tflip} {vsupply} {tflip + edge} 0)
Xd0  d0  sd0  vdd vss  sg13g2_buf_2
Xd1  d1  sd1  vdd vss  sg13g2_buf_2

* ---------------------------------------------------------------- flops and loads
Xlow  d0 gclk q0 vdd vss  code_flop
Xhigh d1 gclk q1 vdd vss  code_flop
Xsel0 qb0 q0 vdd vss  sg13g2_inv_2
Xsel1 qb1 q1 vdd vss  sg13g2_inv_2
Cwire_q0 q0 vss 7f
Cwire_q1 q1 vss 7f

.control
set noaskquit
tran 1n 200u 0 1.9n
let tend = time[length(time) - 1]
if tend < 200u - 1n
  echo "error: transient stopped at $&tend"
  quit 1
end
let vend = v(vdd)[0]
let tenth = 0.1*vend
let ninth = 0.9*vend
let half = 0.5*vend
let tflip = 20n

* droop times, 200 us when q never gets there
let t10_low = 200u
let t50_low = 200u
let t10_high = 200u
let t50_high = 200u
meas tran t10_low when v(q0)=$&tenth rise=1 td=$&tflip
meas tran t50_low when v(q0)=$&half rise=1 td=$&tflip
meas tran t10_high when v(q1)=$&ninth fall=1 td=$&tflip
meas tran t50_high when v(q1)=$&half fall=1 td=$&tflip
meas tran q0_end find v(q0) at=200u
meas tran q1_end find v(q1) at=200u
let hold10_us = 1e6*(t10_low - tflip)
if t10_high < t10_low
  let hold10_us = 1e6*(t10_high - tflip)
end
let hold50_us = 1e6*(t50_low - tflip)
if t50_high < t50_low
  let hold50_us = 1e6*(t50_high - tflip)
end
let q0_end_mv = 1000*q0_end
let q1_end_mv = 1000*q1_end
echo "q0_end_mv = $&q0_end_mv"
echo "q1_end_mv = $&q1_end_mv"
echo "hold_10pct_us = $&hold10_us"
echo "hold_50pct_us = $&hold50_us"
.endc

.end
