power-on reset release after a supply ramp
* ------------------------------------------------------------------
* por_ramp.sp    POR release delay after 1 us and 10 us supply ramps
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/por.spice

.param tramp = 1u

* ---------------------------------------------------------------- supply and reset load
* The reset goes to the logic through a bridge, so a few fF stand in for it.
Vdd   vdd    0    pwl(0 0 {tramp} {vsupply})
Vss   vss    0    0
Xpor  por_n  vdd vss  por
Cwire por_n  vss  5f

.control
set noaskquit
* Vectors made here live in the constant plot, so every later tran sees them.
let failed = 0
let shortest = 1e6
let tstop = 0
let v90 = 0
let half = 0
let tcheck = 0
let tlive = 0
let lo = 0
let hi = 0
let tend = 0

foreach ramp 1e-6 10e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 30u
  tran 2n $&tstop 0 2n uic
  let vend = v(vdd)[length(v(vdd)) - 1]
  let v90 = 0.9*vend
  let half = vend/2
  let tramp_us = $ramp*1e6

  let t90 = -1
  let trelease = -1
  meas tran t90 when v(vdd)=$&v90 rise=1
  meas tran trelease when v(por_n)=$&half rise=1
  if t90 < 0 or trelease < 0
    echo "error: no release after the $&tramp_us us ramp"
    let failed = failed + 1
  end
  let delay_ns = (trelease - t90)*1e9
  echo "delay_ns_ramp_$&tramp_us = $&delay_ns"
  if delay_ns < shortest
    let shortest = delay_ns
  end

  * por_n must stay under 0.3 V until the release, and under vdd/2 once vdd
  * passes 0.6 V
  let tlive = -1
  meas tran tlive when v(vdd)=0.6 rise=1
  let tcheck = trelease - 20n
  let excess = v(por_n) - 0.5*v(vdd)
  let worst_excess = 1
  let por_low_max = 1
  meas tran worst_excess max excess from=$&tlive to=$&tcheck
  meas tran por_low_max max v(por_n) from=0 to=$&tcheck
  echo "early_high_margin_v_ramp_$&tramp_us = $&worst_excess"
  echo "por_n_max_before_release_v_ramp_$&tramp_us = $&por_low_max"
  if tlive < 0 or worst_excess > 0 or por_low_max > 0.3
    echo "error: por_n high before the release"
    let failed = failed + 1
  end

  let lo = 0.1*vend
  let hi = 0.9*vend
  let t10 = -1
  let t90r = -1
  meas tran t10 when v(por_n)=$&lo rise=1 td=$&tcheck
  meas tran t90r when v(por_n)=$&hi rise=1 td=$&tcheck
  let release_edge_ns = (t90r - t10)*1e9
  echo "release_edge_10_90_ns_ramp_$&tramp_us = $&release_edge_ns"

  let tend = tstop - 2u
  let istatic = 0
  meas tran istatic avg i(vdd) from=$&tend to=$&tstop
  let static_ua = -1e6*istatic
  echo "static_ua_ramp_$&tramp_us = $&static_ua"
end

echo "failed_measures = $&failed"
echo "delay_ns = $&shortest"
.endc

.end
