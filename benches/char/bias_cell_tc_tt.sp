* ------------------------------------------------------------------
* bias_cell_tc_tt.spCell delay over temperature at fixed current, tt
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib  res_typ
.lib cornerCAP.lib  cap_typ
.lib cornerHBT.lib  hbt_typ
.include ../../build/netlist/delay_cell.spice
.option method=trap

* ---------------------------------------------------------------- supply and ideal band current into the interface diodes
.param vsup=1.2
Vdd   vdd 0  {vsup}
Vss   vss 0  0
Ip    vp  0  29u
In    vdd vn 29u
XDp   vp  vp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XDn   vn  vn vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* ---------------------------------------------------------------- clock through 200 ohm and an inverter, 200 MHz
Vck   ck  0   pulse(0 {vsup} 0.2n 150p 150p 2.35n 5n)
Rsrc  ck  ckr 200
XIp   c0  ckr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIn   c0  ckr vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ---------------------------------------------------------------- chain of 8 cells, each with a tap load
Xcell1 c0 c1 vn vp vdd vss delay_cell
XTn1   x1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp1   x1 c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c1 c1 vss 1.5f
Xcell2 c1 c2 vn vp vdd vss delay_cell
XTn2   x2 c2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp2   x2 c2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c2 c2 vss 1.5f
Xcell3 c2 c3 vn vp vdd vss delay_cell
XTn3   x3 c3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp3   x3 c3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c3 c3 vss 1.5f
Xcell4 c3 c4 vn vp vdd vss delay_cell
XTn4   x4 c4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp4   x4 c4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c4 c4 vss 1.5f
Xcell5 c4 c5 vn vp vdd vss delay_cell
XTn5   x5 c5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp5   x5 c5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c5 c5 vss 1.5f
Xcell6 c5 c6 vn vp vdd vss delay_cell
XTn6   x6 c6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp6   x6 c6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c6 c6 vss 1.5f
Xcell7 c6 c7 vn vp vdd vss delay_cell
XTn7   x7 c7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp7   x7 c7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c7 c7 vss 1.5f
Xcell8 c7 c8 vn vp vdd vss delay_cell
XTn8   x8 c8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XTp8   x8 c8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
Cwire_c8 c8 vss 1.5f

* ---------------------------------------------------------------- rest of the bias load: 28 idle cells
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

* ---------------------------------------------------------------- analysis
.control
let taus = vector(5)
foreach band 0 3 5 7
  let ib = 29e-6/1.2^$band
  alter ip dc=$&ib
  alter in dc=$&ib
  let k = 0
  foreach t -40 0 25 75 125
    option temp=$t
    tran 2p 14n 0 10p
    let tr = -1
    let tf = -1
    meas tran tr trig v(c2) val=0.6 rise=2 targ v(c6) val=0.6 rise=2
    meas tran tf trig v(c2) val=0.6 fall=2 targ v(c6) val=0.6 fall=2
    let tau = (tr + tf)/8*1e12
    if tr <= 0 or tf <= 0
      echo measure failed
      let tau = -1
    end
    let taus[k] = tau
    echo tau_fixed_b{$band}_t{$t}_ps = $&tau
    let k = k + 1
  end
  let slope = (taus[4] - taus[0])/taus[2]*100
  echo change_fixed_b{$band}_m40_to_125_pct = $&slope
end
.endc

.end
