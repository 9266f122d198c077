* ------------------------------------------------------------------
* bias_ratio_tt.sp  PTAT share sweep at constant current, typical corner
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib  res_typ
.lib cornerCAP.lib  cap_typ
.lib cornerHBT.lib  hbt_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/delay_cell.spice
.option method=trap

* ---------------------------------------------------------------- supply and inputs
.param vsup=1.2
Vdd   vdd   0 {vsup}
Vss   vss   0 0
Vmode mode  0 {vsup}
Vb0   band0 0 0
Vb1   band1 0 0
Vb2   band2 0 0

Xbias band0 band1 band2 mode vn vp vdd vss bias

* ---------------------------------------------------------------- bench-only ratio shift
* Rptat in parallel with R1b adds PTAT current. Rctat on both core branches
* removes CTAT current (negative values), so the band current at 25 C holds.
* Both are ideal resistors.
Rptat  xbias.m2 vss 1e12
Rctata xbias.va vss 1e12
Rctatb xbias.vb vss 1e12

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
let share = vector(4)
let rp_list = vector(4)
let rc_list = vector(4)
let share[0] = 0.145
let rp_list[0] = 1e+12
let rc_list[0] = 1e+12
let share[1] = 0.107
let rp_list[1] = -5.905e+04
let rc_list[1] = 1.353e+06
let share[2] = 0.2
let rp_list[2] = 2.831e+04
let rc_list[2] = -1.6e+06
let share[3] = 0.3
let rp_list[3] = 3925
let rc_list[3] = -4.781e+05
let j = 0
while j < 4
  alter rptat = rp_list[j]
  alter rctata = rc_list[j]
  alter rctatb = rc_list[j]
  let pct = share[j]*100
  foreach band 3 4 5
    let b = $band
    alter vb0 dc=1.2*(b - 2*floor(b/2))
    alter vb1 dc=1.2*(floor(b/2) - 2*floor(b/4))
    alter vb2 dc=1.2*floor(b/4)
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
      let k = k + 1
    end
    let drift = (vecmax(taus) - vecmin(taus))/taus[2]*100
    if vecmin(taus) <= 0
      let drift = -1
    end
    let t25 = taus[2]
    echo ratio_ptat{$&pct}pct_b{$band}_drift_pct = $&drift  tau25_ps = $&t25
  end
  let j = j + 1
end
.endc

.end
