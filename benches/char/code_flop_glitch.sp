code_flop glitch and burst test
* ------------------------------------------------------------------
* code_flop_glitch.sp    code_flop q runts, continuous clock and bursts
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/code_flop.spice
.include sg13g2_stdcell.spice

* ---------------------------------------------------------------- stimulus
* Received edges at 1 ns + k*period. d changes 0.3 periods after an edge,
* while gclk is high. The gate drops out edges 9 to 11, 15 to 17 and 20 to
* 22, so gclk stays low for 3.5 periods each time. The third gap opens with
* d already different from q.
.param fclk = 300e6
.param period = {1/fclk}
.param edge   = 50p

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vclk src  0  pulse(0 {vsupply} {1n - edge/2} {edge} {edge} {period/2 - edge} {period})
Rsrc src  src_r  200
Xrx  rx   src_r  vdd vss  sg13g2_buf_4

Vd   sd   0  pwl(
+ 0                            0
+ {1n + 3.3*period}            0
+ {1n + 3.3*period + edge}     {vsupply}
+ {1n + 7.3*period}            {vsupply}
+ {1n + 7.3*period + edge}     0
+ {1n + 13.3*period}           0
+ {1n + 13.3*period + edge}    {vsupply}
+ {1n + 19.3*period}           {vsupply}
+ {1n + 19.3*period + edge}    0 )
Xdbuf d   sd   vdd vss  sg13g2_buf_2

Ven  sen  0  pwl(
+ 0                            {vsupply}
+ {1n + 8.75*period}           {vsupply}
+ {1n + 8.75*period + edge}    0
+ {1n + 11.75*period}          0
+ {1n + 11.75*period + edge}   {vsupply}
+ {1n + 14.75*period}          {vsupply}
+ {1n + 14.75*period + edge}   0
+ {1n + 17.75*period}          0
+ {1n + 17.75*period + edge}   {vsupply}
+ {1n + 19.75*period}          {vsupply}
+ {1n + 19.75*period + edge}   0
+ {1n + 22.75*period}          0
+ {1n + 22.75*period + edge}   {vsupply} )
Xenbuf en sen  vdd vss  sg13g2_buf_1

* ---------------------------------------------------------------- clock gate, register and loads
Xgate gclk rx  en vdd vss  sg13g2_lgcp_1
Cwire_gclk gclk vss 5f
Xdut  d   gclk q  vdd vss  code_flop
Xreg1 vss gclk q1 vdd vss  code_flop
Xreg2 vss gclk q2 vdd vss  code_flop
Xreg3 vss gclk q3 vdd vss  code_flop
Xreg4 vss gclk q4 vdd vss  code_flop
Xreg5 vdd gclk q5 vdd vss  code_flop
Xreg6 vdd gclk q6 vdd vss  code_flop
Xreg7 vdd gclk q7 vdd vss  code_flop
Xreg8 vdd gclk q8 vdd vss  code_flop
Xsel  qb  q  vdd vss  sg13g2_inv_2
Cwire_q q vss 7f

.control
set noaskquit
let total = 0
let wrong = 0
foreach fval 300e6 533e6
  alterparam fclk = $fval
  reset
  let period = 1/$fval
  let tstop = 1n + 25*period
  tran 2p $&tstop 0 1.9p
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "error: transient stopped at $&tend"
    quit 1
  end
  let vend = v(vdd)[0]
  let half = vend/2
  meas tran e0 when v(gclk)=$&half rise=1
  let e4 = e0 + 4*period
  let e8 = e0 + 8*period
  let e14 = e0 + 14*period
  let e23 = e0 + 23*period

  * clock-to-q at the captures
  meas tran t4 when v(q)=$&half rise=1 td=$&e4
  meas tran t8 when v(q)=$&half fall=1 td=$&e8
  meas tran t14 when v(q)=$&half rise=1 td=$&e14
  meas tran t23 when v(q)=$&half fall=1 td=$&e23
  let cq4 = 1e12*(t4 - e4)
  let cq8 = 1e12*(t8 - e8)
  let cq14 = 1e12*(t14 - e14)
  let cq23 = 1e12*(t23 - e23)

  * largest excursion of q between captures
  let w0 = e0 + 0.5*period
  meas tran b1 max v(q) from=$&w0 to=$&e4
  let w1 = e4 + 0.5*period
  meas tran b2 min v(q) from=$&w1 to=$&e8
  let w2 = e8 + 0.5*period
  meas tran b3 max v(q) from=$&w2 to=$&e14
  let w3 = e14 + 0.5*period
  meas tran b4 min v(q) from=$&w3 to=$&e23
  let w4 = e23 + 0.5*period
  meas tran b5 max v(q) from=$&w4 to=$&tstop
  let runt = b1
  if b3 > runt
    let runt = b3
  end
  if b5 > runt
    let runt = b5
  end
  if vend - b2 > runt
    let runt = vend - b2
  end
  if vend - b4 > runt
    let runt = vend - b4
  end
  let runt = 1000*runt

  * four crossings of q once it has left its power-up value
  let textra = -1
  meas tran textra when v(q)=$&half cross=5 td=$&w0
  let crossings = 4
  if textra > 0
    let crossings = 5
  end
  let mhz = $fval/1e6
  echo "fclk_mhz = $&mhz"
  echo "clk_to_q_ps = $&cq4 $&cq8 $&cq14 $&cq23"
  echo "q_runt_mv = $&runt"
  echo "q_crossings = $&crossings"
  if runt > total
    let total = runt
  end
  if crossings > 4
    let wrong = wrong + 1
  end
end
echo "q_runt_max_mv = $&total"
echo "extra_crossings = $&wrong"
.endc

.end
