line cells: capacitance on vn and vp
* ------------------------------------------------------------------
* line_bias_load.sp    Gate load of the line cells on vn and vp
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vsupply = 1.20
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/delay_cell.spice
.include ../../build/netlist/fine_stage.spice

.param iband0 = 33u
.param ratio  = 1.3
.param band   = 0
.param iband  = {iband0 * ratio**(-band)}

* ---------------------------------------------------------------- bias, only to find vn and vp
Vdd    vdd  0  {vsupply}
Vss    vss  0  0
Ibn    vdd  vn {iband}
Xbn    vn   vn   vss vss  sg13_lv_nmos w=4u l=0.5u ng=2 m=1
Ibp    vp   vss  {iband}
Xbp    vp   vp   vdd vdd  sg13_lv_pmos w=8u l=0.5u ng=2 m=1

* ---------------------------------------------------------------- cells under test
* Each cell gets its own vn and vp sources, set to the bias voltages
* before the AC run, so the source currents are the cell's alone.
Vin    din  0  0
Vcn    cn   0  dc 0 ac 0
Vcp    cp   0  dc 0 ac 0
Xcell  din  dout cn cp vdd vss  delay_cell
Vfn    fn   0  dc 0 ac 0
Vfp    fp   0  dc 0 ac 0
Xfine  din din din din vss vss vss vss vss vss vss fn fp fout vdd vss  fine_stage

.control
set noaskquit
* the two stages of a cell sit in opposite states, so the input level
* does not change the load
foreach b 0 7
  alterparam band = $b
  reset
  op
  let vnop = v(vn)
  let vpop = v(vp)
  * each analysis opens a new plot, so results are kept as strings
  set vn_s = "$&vnop"
  set vp_s = "$&vpop"
  alter Vcn dc = $vn_s
  alter Vcp dc = $vp_s
  alter Vfn dc = $vn_s
  alter Vfp dc = $vp_s

  * one source at a time carries the AC signal
  alter Vcn ac = 1
  ac lin 1 1e6 1e6
  let c = -imag(i(vcn)) / (2 * pi * 1e6) * 1e15
  set c_cell_vn = "$&c"
  alter Vcn ac = 0
  alter Vcp ac = 1
  ac lin 1 1e6 1e6
  let c = -imag(i(vcp)) / (2 * pi * 1e6) * 1e15
  set c_cell_vp = "$&c"
  alter Vcp ac = 0
  alter Vfn ac = 1
  ac lin 1 1e6 1e6
  let c = -imag(i(vfn)) / (2 * pi * 1e6) * 1e15
  set c_fine_vn = "$&c"
  alter Vfn ac = 0
  alter Vfp ac = 1
  ac lin 1 1e6 1e6
  let c = -imag(i(vfp)) / (2 * pi * 1e6) * 1e15
  set c_fine_vp = "$&c"
  alter Vfp ac = 0

  echo "band=$b: vn_v = $vn_s"
  echo "band=$b: vp_v = $vp_s"
  echo "band=$b: delay_cell_vn_ff = $c_cell_vn"
  echo "band=$b: delay_cell_vp_ff = $c_cell_vp"
  echo "band=$b: fine_stage_vn_ff = $c_fine_vn"
  echo "band=$b: fine_stage_vp_ff = $c_fine_vp"
end
quit
.endc
.end
