receiver duty cycle, delay and supply sensitivity
* ------------------------------------------------------------------
* receiver_duty.sp    Receiver duty cycle, delay and supply sensitivity
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/receiver.spice
.include sg13g2_stdcell.spice

.param fclk  = 400e6
.param edge  = 150p
.param vcell = {vsupply}

* ---------------------------------------------------------------- source
* The source has its own supply, so a step of vcell moves only the receiver
* and its loads.
Vsrc  src  0    pulse(0 {vsupply} 0.5n {edge} {edge} {0.5/fclk - edge} {1/fclk})
Rsrc  src  in   200
Vdd   vdd  0    {vcell}
Vss   vss  0    0

Xrx   in   out  vdd vss  receiver

* ---------------------------------------------------------------- loads
* Three clock gates (one enabled by a master_on that is high here), the
* divider input and the clock wire. Each gate output drives a line or
* mux input.
Xgate_ref     gref     out  vdd  vdd vss  sg13g2_lgcp_1
Xgate_master  gmaster  out  vdd  vdd vss  sg13g2_lgcp_1
Xgate_slave   gslave   out  vdd  vdd vss  sg13g2_lgcp_1
Cref          gref     vss  5f
Cmaster       gmaster  vss  5f
Cslave        gslave   vss  5f
Cdiv          out      vss  3f
Cwire_out     out      vss  20f

.control
set noaskquit
* Vectors made here live in the constant plot, so every later tran sees them.
let vnom = 0
let worst = 50
let failed = 0
let period = 0
let tstop = 0
let half = 0
let t0 = 0
let vstep = 0
let delay_hi = 0
let delay_lo = 0

* ---------------------------------------------------------------- duty at three rates
foreach fval 300e6 400e6 533e6
  alterparam fclk = $fval
  reset
  let period = 1/$fval
  let tstop = 0.5n + 9*period
  tran 1p $&tstop 0 2p
  let vnom = v(vdd)[0]
  let half = vnom/2
  let t0 = 0.5n + 5*period

  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tin_r = -1
  let tin_f = -1
  meas tran tr1 when v(out)=$&half rise=1 td=$&t0
  meas tran tf1 when v(out)=$&half fall=1 td=$&tr1
  meas tran tr2 when v(out)=$&half rise=1 td=$&tf1
  meas tran tin_r when v(in)=$&half rise=1 td=$&t0
  meas tran tin_f when v(in)=$&half fall=1 td=$&tin_r
  if tr1 < 0 or tf1 < 0 or tr2 < 0 or tin_r < 0 or tin_f < 0
    echo "error: missing edge at $fval Hz"
    let failed = failed + 1
  end

  let duty = 100*(tf1 - tr1)/(tr2 - tr1)
  let fmhz = $fval/1e6
  echo "duty_$&fmhz = $&duty"
  if abs(duty - 50) > abs(worst - 50)
    let worst = duty
  end

  let rise_ps = (tr1 - tin_r)*1e12
  let fall_ps = (tf1 - tin_f)*1e12
  echo "delay_rise_ps_$&fmhz = $&rise_ps"
  echo "delay_fall_ps_$&fmhz = $&fall_ps"

  let lo = 0.2*vnom
  let hi = 0.8*vnom
  let t20 = -1
  let t80 = -1
  meas tran t20 when v(out)=$&lo rise=1 td=$&t0
  meas tran t80 when v(out)=$&hi rise=1 td=$&t20
  if t20 < 0 or t80 < 0
    echo "error: missing output edge at $fval Hz"
    let failed = failed + 1
  end
  let edge_ps = (t80 - t20)*1e12
  echo "out_rise_20_80_ps_$&fmhz = $&edge_ps"

  let tend = t0 + 3*period
  let iavg = 0
  meas tran iavg avg i(vdd) from=$&t0 to=$&tend
  let power = -1e6*iavg*vnom
  echo "power_uw_$&fmhz = $&power"
end

* ---------------------------------------------------------------- supply sensitivity
* 400 MHz, cell supply 20 mV above and below, source unchanged.
alterparam fclk = 400e6
let period = 2.5n
let tstop = 0.5n + 9*period
let t0 = 0.5n + 5*period
let half = vnom/2
foreach step 0.02 -0.02
  let vstep = vnom + $step
  alterparam vcell = $&vstep
  reset
  tran 1p $&tstop 0 2p
  let tin_r = -1
  let tr1 = -1
  let tin_f = -1
  let tf1 = -1
  meas tran tin_r when v(in)=$&half rise=1 td=$&t0
  meas tran tr1 when v(out)=$&half rise=1 td=$&t0
  meas tran tin_f when v(in)=$&half fall=1 td=$&tin_r
  meas tran tf1 when v(out)=$&half fall=1 td=$&tr1
  if tr1 < 0 or tf1 < 0 or tin_r < 0 or tin_f < 0
    echo "error: missing edge at step $step"
    let failed = failed + 1
  end
  let delay = 0.5e12*((tr1 - tin_r) + (tf1 - tin_f))
  if $step > 0
    let delay_hi = delay
  else
    let delay_lo = delay
  end
end
let sensitivity = (delay_hi - delay_lo)/40
echo "supply_ps_per_mv = $&sensitivity"

echo "failed_measures = $&failed"
echo "duty_pct = $&worst"
.endc

.end
