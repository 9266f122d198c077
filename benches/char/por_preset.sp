power-on reset preset released
* ------------------------------------------------------------------
* por_preset.sp    POR started released by an .ic on rc
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/por.spice

* ---------------------------------------------------------------- supply and reset load
Vdd   vdd    0    {vsupply}
Vss   vss    0    0
Xpor  por_n  vdd vss  por
Cwire por_n  vss  5f

* Closed-loop runs start here, with the supply up and the capacitor charged.
.ic v(xpor.rc)={vsupply}

.control
set noaskquit
tran 1n 2u 0 5n
let failed = 0
let vnom = v(vdd)[0]
let por_n_min = -1
meas tran por_n_min min v(por_n) from=0 to=2u
if por_n_min < 0
  echo "error: no por_n waveform"
  let failed = failed + 1
end
let released_fraction = por_n_min/vnom
echo "released_fraction = $&released_fraction"
if por_n_min < 0.9*vnom
  echo "error: por_n not held high from the preset"
end
echo "failed_measures = $&failed"
.endc

.end
