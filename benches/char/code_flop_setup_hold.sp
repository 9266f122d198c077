code_flop clock-to-q, setup and hold
* ------------------------------------------------------------------
* code_flop_setup_hold.sp    code_flop clock-to-q, setup and hold
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/code_flop.spice
.include sg13g2_stdcell.spice

* ---------------------------------------------------------------- stimulus
* Clock edges at the flop are E(k) = tclk + k*period, with tclk taken from a
* first run. Edge 2 tests setup of a rising d, edge 4 setup of a falling d,
* edge 5 hold of a rising d and edge 8 hold of a falling d.
.param period = 2.5n
.param edge   = 50p
.param tclk   = 1.2n
.param setr   = 1.25n
.param setf   = 1.25n
.param holdr  = 1.25n
.param holdf  = 1.25n

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vclk src  0  pulse(0 {vsupply} {1n - edge/2} {edge} {edge} {period/2 - edge} {period})
Rsrc src  src_r  200
Xrx  rx   src_r  vdd vss  sg13g2_buf_4

Vd   sd   0  pwl(
+ 0                                     0
+ {tclk + 2*period - setr - edge/2}     0
+ {tclk + 2*period - setr + edge/2}     {vsupply}
+ {tclk + 4*period - setf - edge/2}     {vsupply}
+ {tclk + 4*period - setf + edge/2}     0
+ {tclk + 4.5*period - edge/2}          0
+ {tclk + 4.5*period + edge/2}          {vsupply}
+ {tclk + 5*period + holdr - edge/2}    {vsupply}
+ {tclk + 5*period + holdr + edge/2}    0
+ {tclk + 6.5*period - edge/2}          0
+ {tclk + 6.5*period + edge/2}          {vsupply}
+ {tclk + 7.5*period - edge/2}          {vsupply}
+ {tclk + 7.5*period + edge/2}          0
+ {tclk + 8*period + holdf - edge/2}    0
+ {tclk + 8*period + holdf + edge/2}    {vsupply} )
Xdbuf d   sd   vdd vss  sg13g2_buf_2

* ---------------------------------------------------------------- clock gate, flop and loads
* Eight more flops of the register share gclk. Their clock pins are lumped
* (3.3 fF each, from code_flop_clock_load.sp) to keep the bisection short.
Xgate gclk rx  vdd vdd vss  sg13g2_lgcp_1
Cflops gclk vss 26f
Cwire_gclk gclk vss 5f
Xdut  d gclk q vdd vss  code_flop
Xsel  qb  q  vdd vss  sg13g2_inv_2
Cwire_q q vss 7f

.control
set noaskquit
* Vectors made after a tran belong to its plot and vanish with the next
* reset, so every value kept across runs is made here first.
let period = 2.5n
let tstop = 2n + 9.5*period
let vend = 0
let half = 0
let lowmark = 0
let highmark = 0
let tclock = 0
let cq_rise = 0
let cq_fall = 0
let e2 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e8 = 0
let e9 = 0
let from = 0
let settle = 0
let until = 0
let tq = 0
let tsettle = 0
let qmin = 0
let qmax = 0
let step = 0
let setr = 0
let setf = 0
let holdr = 0
let holdf = 0
let setr_lo = -100p
let setr_hi = 400p
let setf_lo = -100p
let setf_hi = 400p
let holdr_lo = -300p
let holdr_hi = 300p
let holdf_lo = -300p
let holdf_hi = 300p

* ---------------------------------------------------------------- nominal run
tran 2p $&tstop 0 1.9p
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "error: transient stopped at $&tend"
  quit 1
end
let vend = v(vdd)[0]
let half = vend/2
let lowmark = 0.1*vend
let highmark = 0.9*vend
meas tran tclk when v(gclk)=$&half rise=1
let tclock = tclk
let e2 = tclock + 2*period
let e4 = tclock + 4*period
let e5 = tclock + 5*period
let e6 = tclock + 6*period
let e8 = tclock + 8*period
let e9 = tclock + 9*period
meas tran tqr when v(q)=$&half rise=1 td=$&e2
meas tran tqf when v(q)=$&half fall=1 td=$&e4
let cq_rise = tqr - e2
let cq_fall = tqf - e4
let cq_rise_ps = 1e12*cq_rise
let cq_fall_ps = 1e12*cq_fall
echo "clk_to_q_rise_ps = $&cq_rise_ps"
echo "clk_to_q_fall_ps = $&cq_fall_ps"
alterparam tclk = $&tclock

* ---------------------------------------------------------------- bisection
* lo always fails and hi always passes. Pass means q reaches its new value
* within 1.1 times the nominal clock-to-q, and (hold) stays within 10% of the
* rail from then until the next edge.
* A measure that finds no crossing keeps the 1 s set before it, which fails.
while step < 11
  let setr = (setr_lo + setr_hi)/2
  let setf = (setf_lo + setf_hi)/2
  let holdr = (holdr_lo + holdr_hi)/2
  let holdf = (holdf_lo + holdf_hi)/2
  alterparam setr = $&setr
  alterparam setf = $&setf
  alterparam holdr = $&holdr
  alterparam holdf = $&holdf
  reset
  tran 2p $&tstop 0 1.9p
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "error: transient stopped at $&tend"
    quit 1
  end

  let from = e2 - 0.25*period
  let tq = 1
  meas tran tq when v(q)=$&half rise=1 td=$&from
  if tq - e2 < 1.1*cq_rise
    let setr_hi = setr
  else
    let setr_lo = setr
  end

  let from = e4 - 0.25*period
  let tq = 1
  meas tran tq when v(q)=$&half fall=1 td=$&from
  if tq - e4 < 1.1*cq_fall
    let setf_hi = setf
  else
    let setf_lo = setf
  end

  let from = e5 - 0.25*period
  let tq = 1
  let tsettle = 1
  meas tran tq when v(q)=$&half rise=1 td=$&from
  meas tran tsettle when v(q)=$&highmark rise=1 td=$&from
  let settle = tsettle + 10p
  let until = e6 - 10p
  let qmin = 0
  if settle < until
    meas tran qmin min v(q) from=$&settle to=$&until
  end
  if tq - e5 < 1.1*cq_rise & qmin > highmark
    let holdr_hi = holdr
  else
    let holdr_lo = holdr
  end

  let from = e8 - 0.25*period
  let tq = 1
  let tsettle = 1
  meas tran tq when v(q)=$&half fall=1 td=$&from
  meas tran tsettle when v(q)=$&lowmark fall=1 td=$&from
  let settle = tsettle + 10p
  let until = e9 - 10p
  let qmax = 10
  if settle < until
    meas tran qmax max v(q) from=$&settle to=$&until
  end
  if tq - e8 < 1.1*cq_fall & qmax < lowmark
    let holdf_hi = holdf
  else
    let holdf_lo = holdf
  end
  let step = step + 1
end

if setr_hi > 399p | setf_hi > 399p | holdr_hi > 299p | holdf_hi > 299p
  echo "error: a limit lies outside the search range"
  quit 1
end

* ---------------------------------------------------------------- limits at the pins
* A last run at the passing ends measures d against gclk at the flop.
alterparam setr = $&setr_hi
alterparam setf = $&setf_hi
alterparam holdr = $&holdr_hi
alterparam holdf = $&holdf_hi
reset
tran 2p $&tstop 0 1.9p
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "error: transient stopped at $&tend"
  quit 1
end
let from = e2 - 0.5*period
meas tran td1 when v(d)=$&half rise=1 td=$&from
let from = e4 - 0.5*period
meas tran td2 when v(d)=$&half fall=1 td=$&from
let from = e5 - 0.25*period
meas tran td3 when v(d)=$&half fall=1 td=$&from
let from = e8 - 0.25*period
meas tran td4 when v(d)=$&half rise=1 td=$&from
let setup_rise_ps = 1e12*(e2 - td1)
let setup_fall_ps = 1e12*(e4 - td2)
let hold_rise_ps = 1e12*(td3 - e5)
let hold_fall_ps = 1e12*(td4 - e8)
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_fall_ps = $&hold_fall_ps"
.endc

.end
