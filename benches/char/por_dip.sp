power-on reset after a supply dip
* ------------------------------------------------------------------
* por_dip.sp    POR release after the supply drops to 0 V
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/por.spice

.param toff = 1u

* ---------------------------------------------------------------- supply and reset load
* The run starts released. The supply falls to 0 V in 100 ns, stays off for
* toff and comes back in 1 us.
Vdd   vdd    0    pwl(0 {vsupply} 1u {vsupply} 1.1u 0 {1.1u + toff} 0 {2.1u + toff} {vsupply})
Vss   vss    0    0
Xpor  por_n  vdd vss  por
Cwire por_n  vss  5f

.ic v(xpor.rc)={vsupply}

.control
set noaskquit
* Vectors made here live in the constant plot, so every later tran sees them.
let failed = 0
let shortest = 1e6
let tstop = 0
let tback = 0
let v90 = 0
let half = 0
let tlive = 0
let tcheck = 0

foreach off 1e-6 10e-6
  alterparam toff = $off
  reset
  let tstop = $off + 25u
  tran 2n $&tstop 0 10n
  let vnom = v(vdd)[0]
  let v90 = 0.9*vnom
  let half = vnom/2
  let tback = 1.1u + $off
  let toff_us = $off*1e6

  let rc_low = -1
  meas tran rc_low find v(xpor.rc) at=$&tback
  let t90 = -1
  let trelease = -1
  meas tran t90 when v(vdd)=$&v90 rise=1 td=$&tback
  meas tran trelease when v(por_n)=$&half rise=1 td=$&tback
  if t90 < 0 or trelease < 0
    echo "error: no release after the $&toff_us us dip"
    let failed = failed + 1
  end
  let delay_ns = (trelease - t90)*1e9
  echo "rc_at_return_v_off_$&toff_us = $&rc_low"

  * por_n must stay under 0.3 V until the release, and under vdd/2 once vdd
  * passes 0.6 V. Some charge is left on por_n from the dip at cold corners.
  let tlive = -1
  meas tran tlive when v(vdd)=0.6 rise=1 td=$&tback
  let tcheck = trelease - 20n
  let excess = v(por_n) - 0.5*v(vdd)
  let worst_excess = 1
  let por_low_max = 1
  meas tran worst_excess max excess from=$&tlive to=$&tcheck
  meas tran por_low_max max v(por_n) from=$&tback to=$&tcheck
  echo "early_high_margin_v_off_$&toff_us = $&worst_excess"
  echo "por_n_max_before_release_v_off_$&toff_us = $&por_low_max"
  if tlive < 0 or worst_excess > 0 or por_low_max > 0.3
    echo "error: por_n high before the release"
    let failed = failed + 1
  end
  echo "delay_ns_off_$&toff_us = $&delay_ns"
  if delay_ns < shortest
    let shortest = delay_ns
  end
end

echo "failed_measures = $&failed"
echo "delay_ns = $&shortest"
.endc

.end
