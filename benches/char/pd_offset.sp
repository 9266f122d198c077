pd decision offset
* ------------------------------------------------------------------
* pd_offset.sp    Phase detector decision offset by bisection
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/pd.spice

* ---------------------------------------------------------------- stimulus
* ref edges (50% points) at t0 + k*period. The fb edge of cycle k is moved by
* skew_k: +200 ps forces early = 0, -200 ps forces early = 1, and the cycles
* after each forced decision carry the two skews under test (after0, after1).
.param period = 2.5n
.param t0     = 1n
.param edge   = 50p
.param after0 = 0
.param after1 = 0
.param big    = 200p

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vref sref 0  pulse(0 {vsupply} {t0 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vfb  sfb  0  pwl(
+ 0                                0
+ {t0 - big - edge/2}              0
+ {t0 - big + edge/2}              {vsupply}
+ {t0 - big + period/2 - edge/2}   {vsupply}
+ {t0 - big + period/2 + edge/2}   0
+ {t0 + 1*period + big - edge/2}   0
+ {t0 + 1*period + big + edge/2}   {vsupply}
+ {t0 + 1.5*period + big - edge/2} {vsupply}
+ {t0 + 1.5*period + big + edge/2} 0
+ {t0 + 2*period + after0 - edge/2}   0
+ {t0 + 2*period + after0 + edge/2}   {vsupply}
+ {t0 + 2.5*period + after0 - edge/2} {vsupply}
+ {t0 + 2.5*period + after0 + edge/2} 0
+ {t0 + 3*period - big - edge/2}   0
+ {t0 + 3*period - big + edge/2}   {vsupply}
+ {t0 + 3.5*period - big - edge/2} {vsupply}
+ {t0 + 3.5*period - big + edge/2} 0
+ {t0 + 4*period + after1 - edge/2}   0
+ {t0 + 4*period + after1 + edge/2}   {vsupply}
+ {t0 + 4.5*period + after1 - edge/2} {vsupply}
+ {t0 + 4.5*period + after1 + edge/2} 0 )

* Each source is shaped by two inverters standing in for a fine stage output,
* sized for 50 to 80 ps edges into the detector and strobe buffer inputs.
.param drive_wn = 4u
.param drive_wp = 8u
.param drive_l  = 0.13u
.param drive_ratio = 4

.subckt drive out in vdd vss
XMP1 mid in  vdd vdd sg13_lv_pmos w={drive_wp/drive_ratio} l={drive_l} ng=1 m=1
XMN1 mid in  vss vss sg13_lv_nmos w={drive_wn/drive_ratio} l={drive_l} ng=1 m=1
XMP2 out mid vdd vdd sg13_lv_pmos w={drive_wp} l={drive_l} ng=2 m=1
XMN2 out mid vss vss sg13_lv_nmos w={drive_wn} l={drive_l} ng=2 m=1
.ends

.subckt stdinv out in vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2.4u l=0.8u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=1.2u l=0.8u ng=1 m=1
.ends

Xref ref sref vdd vss drive
Xfb  fb  sfb  vdd vss drive

* ---------------------------------------------------------------- detector and loads
* Each fine stage output also feeds a strobe buffer input, real or dummy.
Xpd    ref fb vss early vdd vss  pd
Xsbref sbr ref vdd vss stdinv
Xsbfb  sbf fb  vdd vss stdinv
Cwref  ref vss 3f
Cwfb   fb  vss 3f

.control
set noaskquit
let lo0 = -60p
let hi0 = 60p
let lo1 = -60p
let hi1 = 60p
let t0 = 1n
let period = 2.5n
let tread1 = t0 + 1.9*period
let tread2 = t0 + 2.9*period
let tread3 = t0 + 3.9*period
let tread4 = t0 + 4.9*period
let tstop = t0 + 5*period
let step = 0
let faults = 0

* bisection, both searches in every run
* A 1 ps maximum step stopped some runs at a corner of the fb source with
* "timestep too small", so the step is 0.9 ps and every run is checked.
while step < 14
  let mid0 = (lo0 + hi0)/2
  let mid1 = (lo1 + hi1)/2
  alterparam after0 = $&mid0
  alterparam after1 = $&mid1
  reset
  tran 1p $&tstop 0 0.9p
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "error: transient stopped at $&tend"
    quit 1
  end
  let half = v(vdd)[0]/2
  meas tran forced0 find v(xpd.q) at=$&tread1
  meas tran decide0 find v(xpd.q) at=$&tread2
  meas tran forced1 find v(xpd.q) at=$&tread3
  meas tran decide1 find v(xpd.q) at=$&tread4
  if forced0 > half
    let faults = faults + 1
  end
  if forced1 < half
    let faults = faults + 1
  end
  if decide0 > half
    let lo0 = mid0
  else
    let hi0 = mid0
  end
  if decide1 > half
    let lo1 = mid1
  else
    let hi1 = mid1
  end
  let step = step + 1
end

* decision delay in a forced cycle
let tedge = t0 + period
meas tran tq when v(xpd.q)=$&half fall=1 td=$&tedge
meas tran tr when v(ref)=$&half rise=1 td=$&tedge
let latch_ps = (tq - tr)*1e12
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran t10 when v(ref)=$&lo rise=1 td=$&tedge
meas tran t90 when v(ref)=$&hi rise=1 td=$&tedge
let ref_rise_ps = (t90 - t10)*1e12
let after0_ps = 1e12*(lo0 + hi0)/2
let after1_ps = 1e12*(lo1 + hi1)/2
if faults > 0
  echo "error: a forced cycle gave the wrong decision"
  quit 1
end
if abs(after0_ps) > 59 | abs(after1_ps) > 59
  echo "error: threshold outside the search range"
  quit 1
end
let offset_ps = (after0_ps + after1_ps)/2
let hysteresis_ps = (after1_ps - after0_ps)/2
echo "forced_faults = $&faults"
echo "offset_after0_ps = $&after0_ps"
echo "offset_after1_ps = $&after1_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "latch_delay_ps = $&latch_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "offset_ps = $&offset_ps"
.endc

.end
