strobe buffer delay, edges and supply sensitivity
* ------------------------------------------------------------------
* strobe_buffer_delay.sp    Strobe buffer delays, edges and supply sensitivity
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/strobe_buffer.spice

.param fclk  = 400e6
.param vcell = {vsupply}

* ---------------------------------------------------------------- fine stage output
* Two inverters on their own supply stand in for the fine stage output, for
* about 60 ps edges into the buffer and detector inputs.
.subckt drive out in vdd vss
XMP1 mid in  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 mid in  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP2 out mid vdd vdd sg13_lv_pmos w=5u   l=0.13u ng=2 m=1
XMN2 out mid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1
.ends

.subckt stdinv out in vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2.4u l=0.8u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=1.2u l=0.8u ng=1 m=1
.ends

Vsrc   src   0    pulse(0 {vsupply} 0.5n 50p 50p {0.5/fclk - 50p} {1/fclk})
Vdrive vdrv  0    {vsupply}
Vdd    vdd   0    {vcell}
Vss    vss   0    0
Xdrive in    src  vdrv vss  drive

* ---------------------------------------------------------------- buffer and loads
Xbuf   in    out  vdd vss  strobe_buffer
Xpd    pdin  in   vdrv vss  stdinv
Cwire  in    vss  3f
Cload  out   vss  100f

.control
set noaskquit
* Vectors made here live in the constant plot, so every later tran sees them.
let failed = 0
let period = 2.5n
let tstop = 0.5n + 7*period
let t0 = 0.5n + 4*period
let vnom = 0
let half = 0
let lo = 0
let hi = 0
let lo20 = 0
let hi80 = 0
let vstep = 0
let delay_hi = 0
let delay_lo = 0

* ---------------------------------------------------------------- delays and edges
tran 1p $&tstop 0 2p
let vnom = v(vdd)[0]
let half = vnom/2
let lo = 0.1*vnom
let hi = 0.9*vnom
let lo20 = 0.2*vnom
let hi80 = 0.8*vnom

let tin_r = -1
let tin_f = -1
let tout_r = -1
let tout_f = -1
meas tran tin_r when v(in)=$&half rise=1 td=$&t0
meas tran tout_r when v(out)=$&half rise=1 td=$&tin_r
meas tran tin_f when v(in)=$&half fall=1 td=$&tin_r
meas tran tout_f when v(out)=$&half fall=1 td=$&tin_f
if tin_r < 0 or tin_f < 0 or tout_r < 0 or tout_f < 0
  echo "error: missing edge"
  let failed = failed + 1
end
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let delay_difference_ps = delay_rise_ps - delay_fall_ps
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_difference_ps = $&delay_difference_ps"

* Each edge is timed from a fresh pair of measures, so a miss cannot reuse
* an old value.
let a = -1
let b = -1
meas tran a when v(out)=$&lo rise=1 td=$&t0
meas tran b when v(out)=$&hi rise=1 td=$&a
if a < 0 or b < 0
  echo "error: missing out_rise_10_90_ps"
  let failed = failed + 1
end
let out_rise_10_90_ps = (b - a)*1e12

let a = -1
let b = -1
meas tran a when v(out)=$&lo20 rise=1 td=$&t0
meas tran b when v(out)=$&hi80 rise=1 td=$&a
if a < 0 or b < 0
  echo "error: missing out_rise_20_80_ps"
  let failed = failed + 1
end
let out_rise_20_80_ps = (b - a)*1e12

let a = -1
let b = -1
meas tran a when v(out)=$&hi fall=1 td=$&t0
meas tran b when v(out)=$&lo fall=1 td=$&a
if a < 0 or b < 0
  echo "error: missing out_fall_10_90_ps"
  let failed = failed + 1
end
let out_fall_10_90_ps = (b - a)*1e12

let a = -1
let b = -1
meas tran a when v(out)=$&hi80 fall=1 td=$&t0
meas tran b when v(out)=$&lo20 fall=1 td=$&a
if a < 0 or b < 0
  echo "error: missing out_fall_20_80_ps"
  let failed = failed + 1
end
let out_fall_20_80_ps = (b - a)*1e12

let a = -1
let b = -1
meas tran a when v(in)=$&lo20 rise=1 td=$&t0
meas tran b when v(in)=$&hi80 rise=1 td=$&a
if a < 0 or b < 0
  echo "error: missing in_rise_20_80_ps"
  let failed = failed + 1
end
let in_rise_20_80_ps = (b - a)*1e12

let a = -1
let b = -1
meas tran a when v(in)=$&hi80 fall=1 td=$&t0
meas tran b when v(in)=$&lo20 fall=1 td=$&a
if a < 0 or b < 0
  echo "error: missing in_fall_20_80_ps"
  let failed = failed + 1
end
let in_fall_20_80_ps = (b - a)*1e12

echo "out_rise_10_90_ps = $&out_rise_10_90_ps"
echo "out_fall_10_90_ps = $&out_fall_10_90_ps"
echo "out_rise_20_80_ps = $&out_rise_20_80_ps"
echo "out_fall_20_80_ps = $&out_fall_20_80_ps"
echo "in_rise_20_80_ps = $&in_rise_20_80_ps"
echo "in_fall_20_80_ps = $&in_fall_20_80_ps"

let tend = t0 + 2*period
let iavg = 0
meas tran iavg avg i(vdd) from=$&t0 to=$&tend
let power_uw = -1e6*iavg*vnom
echo "power_uw = $&power_uw"

* ---------------------------------------------------------------- supply sensitivity
* Buffer supply 20 mV above and below, driver unchanged.
foreach step 0.02 -0.02
  let vstep = vnom + $step
  alterparam vcell = $&vstep
  reset
  tran 1p $&tstop 0 2p
  let tin_r = -1
  let tin_f = -1
  let tout_r = -1
  let tout_f = -1
  meas tran tin_r when v(in)=$&half rise=1 td=$&t0
  meas tran tout_r when v(out)=$&half rise=1 td=$&tin_r
  meas tran tin_f when v(in)=$&half fall=1 td=$&tin_r
  meas tran tout_f when v(out)=$&half fall=1 td=$&tin_f
  if tin_r < 0 or tin_f < 0 or tout_r < 0 or tout_f < 0
    echo "error: missing edge at step $step"
    let failed = failed + 1
  end
  let delay = 0.5e12*((tout_r - tin_r) + (tout_f - tin_f))
  if $step > 0
    let delay_hi = delay
  else
    let delay_lo = delay
  end
end
let sensitivity = (delay_hi - delay_lo)/40
echo "supply_ps_per_mv = $&sensitivity"
echo "failed_measures = $&failed"
.endc

.end
