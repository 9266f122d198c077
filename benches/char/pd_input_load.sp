pd input load
* ------------------------------------------------------------------
* pd_input_load.sp    Charge drawn by the pd ref and fb pins
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/pd.spice

Vdd  vdd  0  {vsupply}
Vss  vss  0  0
Vref ref  0  pulse(0 {vsupply} 1n 60p 60p 1.44n 3n)
Vfb  fb   0  pulse(0 {vsupply} 1n 60p 60p 1.44n 3n)
Xpd  ref fb vss early vdd vss  pd

.control
set noaskquit
tran 1p 7n 0 0.9p
let vend = v(vdd)[0]
* charge over a rising and a falling edge, Miller charge included
meas tran qref_rise integ i(Vref) from=3.95n to=4.5n
meas tran qref_fall integ i(Vref) from=5.45n to=6n
meas tran qfb_rise integ i(Vfb) from=3.95n to=4.5n
let ref_cap_rise_ff = -1e15*qref_rise/vend
let ref_cap_fall_ff = 1e15*qref_fall/vend
let fb_cap_rise_ff = -1e15*qfb_rise/vend
echo "ref_cap_rise_ff = $&ref_cap_rise_ff"
echo "ref_cap_fall_ff = $&ref_cap_fall_ff"
echo "fb_cap_rise_ff = $&fb_cap_rise_ff"
.endc

.end
