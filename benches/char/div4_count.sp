div4 count from power-up
* ------------------------------------------------------------------
* div4_count.sp    Divide-by-4 count from power-up
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/div4.spice
.include ../../build/netlist/pd.spice
.include ../../build/netlist/code_flop.spice
.include sg13g2_stdcell.spice

.param fclk  = 300e6
.param tramp = 20n

* ---------------------------------------------------------------- supply and received clock
* The supply ramps with the clock already running, so the divider starts from
* whatever state its dynamic nodes reach.
Vdd    vdd    0  pwl(0 0 {tramp} {vsupply})
Vss    vss    0  0
Vsrc   src    0  pulse(0 {vsupply} 0.2n 50p 50p {0.5/fclk-50p} {1/fclk})
Rsrc   src    src_r  200
Xrxbuf rx     src_r  vdd vss  sg13g2_buf_4
Xgate  gclk   rx     vdd vdd vss  sg13g2_lgcp_1
Cgate  rx     vss    6f

* ---------------------------------------------------------------- divider and its loads
Xdiv   rx     out    vdd vss  div4
Xpd    vss    vss    out early vdd vss  pd
Xflop1 out    gclk   q1  vdd vss  code_flop
Xflop2 out    gclk   q2  vdd vss  code_flop
Xtree  tree   out    vdd vss  sg13g2_buf_4
Cwire  out    vss    20f

.control
set noaskquit
let total = 0
foreach fval 300e6 533e6
  alterparam fclk = $fval
  reset
  let f = $fval
  let period = 1/f
  let tstop = 20n + 72*period
  tran 5p $&tstop 0 4.7p uic
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "error: transient stopped at $&tend"
    quit 1
  end

  * supply up
  let vend = v(vdd)[length(v(vdd)) - 1]
  let half = vend/2
  let v90 = 0.9*vend
  let tready = -1
  meas tran tready when v(vdd)=$&v90 rise=1
  if tready < 0
    echo "error: supply never reached 90%"
    quit 1
  end

  * output edges after the supply is up
  let k = 1
  let edges = 0
  let bad = 0
  let tlast = -1
  let tprev = -1
  let running = 1
  while running > 0
    let tedge = -1
    meas tran tedge when v(out)=$&half rise=$&k
    if tedge < 0
      let running = 0
    else
      if tedge > tready
        if tlast > 0
          let gap = (tedge - tlast)*f
          if abs(gap - 4) > 0.5
            let bad = bad + 1
          end
        end
        let tprev = tlast
        let tlast = tedge
        let edges = edges + 1
      end
      let k = k + 1
    end
  end
  if tlast < 0
    let bad = 1
    let tlast = 0
  end
  if (tstop - tlast)*f > 4.5
    let bad = bad + 1
  end

  * delay, duty and glitch in the last whole output period
  let tfrom = tprev - 0.6*period
  let trx = -1
  meas tran trx when v(rx)=$&half rise=1 td=$&tfrom
  let tfall = -1
  meas tran tfall when v(out)=$&half fall=1 td=$&tprev
  let tglitch = tlast - 1.5*period
  let tglend = tlast - 0.5*period
  meas tran bump max v(out) from=$&tglitch to=$&tglend
  meas tran dip min v(xdiv.na) from=$&tglitch to=$&tglend
  let mhz = f/1e6
  echo "fclk_mhz = $&mhz"
  echo "edges = $&edges"
  echo "miscounts_$fval = $&bad"
  let delay_ns = (tprev - trx)*1e9
  let duty_pct = 100*(tfall - tprev)*f/4
  let bump_mv = 1000*bump
  let dip_mv = 1000*(vend - dip)
  echo "delay_ns = $&delay_ns"
  echo "duty_pct = $&duty_pct"
  echo "low_bump_mv = $&bump_mv"
  echo "na_dip_mv = $&dip_mv"
  let total = total + bad
end
echo "miscounts = $&total"
.endc

.end
