* ------------------------------------------------------------------
* bias_load.sp      Gate load of 36 line cells on vn and vp
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib  res_typ
.lib cornerCAP.lib  cap_typ
.lib cornerHBT.lib  hbt_typ
.include ../../build/netlist/delay_cell.spice

* ---------------------------------------------------------------- bias voltages of band 0 at tt
Vdd   vdd 0 1.2
Vss   vss 0 0
Vvp   vp  0 dc 0.634 ac 0
Vvn   vn  0 dc 0.427 ac 0

* ---------------------------------------------------------------- 36 idle cells
Xload1  vss idle1  vn vp vdd vss delay_cell
Xload2  vss idle2  vn vp vdd vss delay_cell
Xload3  vss idle3  vn vp vdd vss delay_cell
Xload4  vss idle4  vn vp vdd vss delay_cell
Xload5  vss idle5  vn vp vdd vss delay_cell
Xload6  vss idle6  vn vp vdd vss delay_cell
Xload7  vss idle7  vn vp vdd vss delay_cell
Xload8  vss idle8  vn vp vdd vss delay_cell
Xload9  vss idle9  vn vp vdd vss delay_cell
Xload10 vss idle10 vn vp vdd vss delay_cell
Xload11 vss idle11 vn vp vdd vss delay_cell
Xload12 vss idle12 vn vp vdd vss delay_cell
Xload13 vss idle13 vn vp vdd vss delay_cell
Xload14 vss idle14 vn vp vdd vss delay_cell
Xload15 vss idle15 vn vp vdd vss delay_cell
Xload16 vss idle16 vn vp vdd vss delay_cell
Xload17 vss idle17 vn vp vdd vss delay_cell
Xload18 vss idle18 vn vp vdd vss delay_cell
Xload19 vss idle19 vn vp vdd vss delay_cell
Xload20 vss idle20 vn vp vdd vss delay_cell
Xload21 vss idle21 vn vp vdd vss delay_cell
Xload22 vss idle22 vn vp vdd vss delay_cell
Xload23 vss idle23 vn vp vdd vss delay_cell
Xload24 vss idle24 vn vp vdd vss delay_cell
Xload25 vss idle25 vn vp vdd vss delay_cell
Xload26 vss idle26 vn vp vdd vss delay_cell
Xload27 vss idle27 vn vp vdd vss delay_cell
Xload28 vss idle28 vn vp vdd vss delay_cell
Xload29 vss idle29 vn vp vdd vss delay_cell
Xload30 vss idle30 vn vp vdd vss delay_cell
Xload31 vss idle31 vn vp vdd vss delay_cell
Xload32 vss idle32 vn vp vdd vss delay_cell
Xload33 vss idle33 vn vp vdd vss delay_cell
Xload34 vss idle34 vn vp vdd vss delay_cell
Xload35 vss idle35 vn vp vdd vss delay_cell
Xload36 vss idle36 vn vp vdd vss delay_cell

* ---------------------------------------------------------------- analysis
.control
alter vvp ac=1
ac lin 1 1meg 1meg
let cvp = abs(imag(i(vvp)))/(2*pi*1e6)*1e12
echo load_vp_pf = $&cvp
alter vvp ac=0
alter vvn ac=1
ac lin 1 1meg 1meg
let cvn = abs(imag(i(vvn)))/(2*pi*1e6)*1e12
echo load_vn_pf = $&cvn
.endc

.end
