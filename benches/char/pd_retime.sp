pd retiming window
* ------------------------------------------------------------------
* pd_retime.sp    Latch change against clk_logic at the retiming flop
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/pd.spice
.include ../../build/netlist/div4.spice
.include ../../build/netlist/code_flop.spice
.include sg13g2_stdcell.spice

* ---------------------------------------------------------------- stimulus
* The received clock feeds the real divider. ref trails it by dref (set by
* the control block so that ref lags rx by 0.3 or 0.7 ns at the pins). fb runs
* 100 ps early, late, late, so the latch flips next to every phase of
* clk_logic and early changes at some of its edges.
.param fclk   = 300e6
.param period = {1/fclk}
.param edge   = 50p
.param toff   = 2n
.param tbase  = {0.3*period}
.param dref   = 0.3n
.param skew   = 100p

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vrx  srx  0  pulse(0 {vsupply} {toff + tbase - edge/2} {edge} {edge} {period/2 - edge} {period})
Rrx  srx  srx_r  200
Xrx  rx   srx_r  vdd vss  sg13g2_buf_4
Cgates rx vss 9f

Vref sref 0  pulse(0 {vsupply} {toff + dref + tbase - edge/2} {edge} {edge} {period/2 - edge} {period})
Vfb  sfb  0  pwl(
+ 0                                          0
+ {tbase - skew - edge/2}                    0
+ {tbase - skew + edge/2}                    {vsupply}
+ {tbase - skew + period/2 - edge/2}         {vsupply}
+ {tbase - skew + period/2 + edge/2}         0
+ {tbase + skew + period - edge/2}           0
+ {tbase + skew + period + edge/2}           {vsupply}
+ {tbase + skew + 1.5*period - edge/2}       {vsupply}
+ {tbase + skew + 1.5*period + edge/2}       0
+ {tbase + skew + 2*period - edge/2}         0
+ {tbase + skew + 2*period + edge/2}         {vsupply}
+ {tbase + skew + 2.5*period - edge/2}       {vsupply}
+ {tbase + skew + 2.5*period + edge/2}       0
+ {3*period}                                 0 ) r=0 td={toff + dref}

.subckt stdinv out in vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2.4u l=0.8u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=1.2u l=0.8u ng=1 m=1
.ends

Xref1 ref_a  sref   vdd vss stdinv
Xref2 ref    ref_a  vdd vss stdinv
Xfb1  fb_a   sfb    vdd vss stdinv
Xfb2  fb     fb_a   vdd vss stdinv
Xsbref sbr ref vdd vss stdinv
Xsbfb  sbf fb  vdd vss stdinv
Cwref  ref vss 3f
Cwfb   fb  vss 3f

* ---------------------------------------------------------------- divider, detector and loads
Xdiv   rx  clk_logic  vdd vss  div4
Xpd    ref fb clk_logic early vdd vss  pd
Xflop1 clk_logic vss q1 vdd vss  code_flop
Xflop2 clk_logic vss q2 vdd vss  code_flop
Xtree  tree clk_logic vdd vss  sg13g2_buf_4
Cwire_clk_logic clk_logic vss 20f
Xread  early_b early vdd vss  sg13g2_inv_1
Cwire_early early vss 5f

.control
set noaskquit
* Vectors made after a tran belong to its plot and vanish with the next
* reset, so every value kept across runs is made here first.
let period = 0
let tstop = 0
let tcal = 0
let dref = 0
let half = 0
let tfrom = 0
let lag = 0
let k = 0
let setup = 0
let hold = 0
let cq = 0
let running = 0
let ts = 0
let tlook = 0
let tlate = 0
let tearly = 0
let tbefore = 0
let tafter = 0
let worst_setup = 1
let worst_hold = 1
let errors = 0
foreach fval 300e6 533e6
  foreach target 0.3e-9 0.7e-9
    alterparam fclk = $fval
    let period = 1/$fval
    let tstop = 2n + 26*period
    let tcal = 2n + 6*period
    let dref = $target

    * a short run finds the chain delays, so that ref lags rx by the target
    alterparam dref = $&dref
    reset
    tran 5p $&tcal 0 4.7p
    let tend = time[length(time) - 1]
    if tend < tcal - 1p
      echo "error: transient stopped at $&tend"
      quit 1
    end
    let half = v(vdd)[0]/2
    let tfrom = 2n + 4*period
    meas tran trx when v(rx)=$&half rise=1 td=$&tfrom
    meas tran tref when v(ref)=$&half rise=1 td=$&trx
    let dref = dref + $target - (tref - trx)
    alterparam dref = $&dref
    reset
    tran 5p $&tstop 0 4.7p
    let tend = time[length(time) - 1]
    if tend < tstop - 1p
      echo "error: transient stopped at $&tend"
      quit 1
    end
    meas tran trx when v(rx)=$&half rise=1 td=$&tfrom
    meas tran tref when v(ref)=$&half rise=1 td=$&trx
    let lag = tref - trx

    * every clk_logic edge after the first two
    * A measure that finds no crossing keeps the 1 s set before it.
    let k = 3
    let setup = 1
    let hold = 1
    let cq = 0
    let running = 1
    while running > 0
      let ts = 1
      meas tran ts when v(clk_logic)=$&half rise=$&k
      if ts + period > tstop
        let running = 0
      else
        let tlook = ts - period
        let tbefore = 1
        let tafter = 1
        meas tran tbefore when v(xpd.q)=$&half cross=1 td=$&tlook
        meas tran tafter when v(xpd.q)=$&half cross=1 td=$&ts
        meas tran qold find v(xpd.q) at=$&ts
        let tlate = ts + 0.5*period
        meas tran eout find v(early) at=$&tlate
        let tearly = 1
        meas tran tearly when v(early)=$&half cross=1 td=$&ts
        if abs((qold > half) - (eout > half)) > 0.5
          let errors = errors + 1
        end

        * only changes within one period of the edge count
        if tbefore < ts & ts - tbefore < setup
          let setup = ts - tbefore
        end
        if tafter - ts < period & tafter - ts < hold
          let hold = tafter - ts
        end
        if tearly - ts < 0.5*period & tearly - ts > cq
          let cq = tearly - ts
        end
        let k = k + 1
      end
    end
    let mhz = $fval/1e6
    let lag_ns = 1e9*lag
    let setup_ps = 1e12*setup
    let hold_ps = 1e12*hold
    let cq_ps = 1e12*cq
    echo "case = $&mhz MHz, ref lag $&lag_ns ns"
    echo "window_before_ps = $&setup_ps"
    echo "window_after_ps = $&hold_ps"
    echo "early_clk_to_q_ps = $&cq_ps"
    if setup < worst_setup
      let worst_setup = setup
    end
    if hold < worst_hold
      let worst_hold = hold
    end
  end
end
let worst_setup_ps = 1e12*worst_setup
let worst_hold_ps = 1e12*worst_hold
echo "retime_errors = $&errors"
echo "window_before_min_ps = $&worst_setup_ps"
echo "window_after_min_ps = $&worst_hold_ps"
.endc

.end
