* ------------------------------------------------------------------
* bias_ffhot.sp     Bias currents, power and settling, fast hot low-supply crossing
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib  res_bcs
.lib cornerCAP.lib  cap_bcs
.lib cornerHBT.lib  hbt_bcs
.include ../../build/netlist/bias.spice
.include ../../build/netlist/delay_cell.spice
.option method=trap
.temp 125

* ---------------------------------------------------------------- supply and inputs
.param vsup=1.14
Vdd   vdd   0    dc {vsup} pwl(0 0 1u {vsup})
Vss   vss   0    0
Vmode mode  0    dc {vsup} pwl(0 0 1u {vsup})
Vb0   band0 0    dc 0 pwl(0 0 1600n 0 1600.1n 1.14 1900n 1.14 1900.1n 0 2200n 0 2200.1n 1.14 2500n 1.14 2500.1n 0 2800n 0 2800.1n 1.14 3100n 1.14 3100.1n 0 3400n 0 3400.1n 1.14)
Vb1   band1 0    dc 0 pwl(0 0 1900n 0 1900.1n 1.14 2500n 1.14 2500.1n 0 3100n 0 3100.1n 1.14)
Vb2   band2 0    dc 0 pwl(0 0 2500n 0 2500.1n 1.14)

Xbias band0 band1 band2 mode vn vp vdd vss bias

* ---------------------------------------------------------------- loop check: 0.2 uA step into the mirror gate
Ikick xbias.pg 0 pulse(0 0.2u 3750n 0.1n 0.1n 1u 2u)

* ---------------------------------------------------------------- load: 36 idle cells
Vload vdd vddl 0
Xload1  vss idle1  vn vp vddl vss delay_cell
Xload2  vss idle2  vn vp vddl vss delay_cell
Xload3  vss idle3  vn vp vddl vss delay_cell
Xload4  vss idle4  vn vp vddl vss delay_cell
Xload5  vss idle5  vn vp vddl vss delay_cell
Xload6  vss idle6  vn vp vddl vss delay_cell
Xload7  vss idle7  vn vp vddl vss delay_cell
Xload8  vss idle8  vn vp vddl vss delay_cell
Xload9  vss idle9  vn vp vddl vss delay_cell
Xload10 vss idle10 vn vp vddl vss delay_cell
Xload11 vss idle11 vn vp vddl vss delay_cell
Xload12 vss idle12 vn vp vddl vss delay_cell
Xload13 vss idle13 vn vp vddl vss delay_cell
Xload14 vss idle14 vn vp vddl vss delay_cell
Xload15 vss idle15 vn vp vddl vss delay_cell
Xload16 vss idle16 vn vp vddl vss delay_cell
Xload17 vss idle17 vn vp vddl vss delay_cell
Xload18 vss idle18 vn vp vddl vss delay_cell
Xload19 vss idle19 vn vp vddl vss delay_cell
Xload20 vss idle20 vn vp vddl vss delay_cell
Xload21 vss idle21 vn vp vddl vss delay_cell
Xload22 vss idle22 vn vp vddl vss delay_cell
Xload23 vss idle23 vn vp vddl vss delay_cell
Xload24 vss idle24 vn vp vddl vss delay_cell
Xload25 vss idle25 vn vp vddl vss delay_cell
Xload26 vss idle26 vn vp vddl vss delay_cell
Xload27 vss idle27 vn vp vddl vss delay_cell
Xload28 vss idle28 vn vp vddl vss delay_cell
Xload29 vss idle29 vn vp vddl vss delay_cell
Xload30 vss idle30 vn vp vddl vss delay_cell
Xload31 vss idle31 vn vp vddl vss delay_cell
Xload32 vss idle32 vn vp vddl vss delay_cell
Xload33 vss idle33 vn vp vddl vss delay_cell
Xload34 vss idle34 vn vp vddl vss delay_cell
Xload35 vss idle35 vn vp vddl vss delay_cell
Xload36 vss idle36 vn vp vddl vss delay_cell

* ---------------------------------------------------------------- analysis
.control
set wr_singlescale
set wr_vecnames
let vsup = 1.14
let bandv = vector(8)

* diode currents at the corner temperature (the vn diode carries 1.75 I_band)
foreach mode 1 0
  alter vmode dc=$mode
  if $mode = 1
    alter vmode dc=1.14
  end
  foreach band 0 1 2 3 4 5 6 7
    let b = $band
    alter vb0 dc=1.14*(b - 2*floor(b/2))
    alter vb1 dc=1.14*(floor(b/2) - 2*floor(b/4))
    alter vb2 dc=1.14*floor(b/4)
    op
    let ib = @n.xbias.xmo3.nsg13_lv_nmos[ids]*1e6
    let ip = @n.xbias.xmo1.nsg13_lv_pmos[ids]*1e6
    let pw = (i(vload) - i(vdd))*vsup*1e3
    let bandv[b] = ib
    echo ivn_diode_m{$mode}_b{$band}_ua = $&ib  ivp_diode_ua = $&ip  power_mw = $&pw
  end
  let step = bandv[0,6]/bandv[1,7]
  let smin = vecmin(step)
  let smax = vecmax(step)
  echo step_m{$mode}_min = $&smin  step_m{$mode}_max = $&smax
end
alter vmode dc=1.14
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0

* headroom of the core mirrors, band 0
foreach mode 1 0
  alter vmode dc=0
  if $mode = 1
    alter vmode dc=1.14
  end
  op
  foreach dev xmp1 xmp2 xmd1
    let margin = @n.xbias.{$dev}.nsg13_lv_pmos[vds] - @n.xbias.{$dev}.nsg13_lv_pmos[vdss]
    let vds = @n.xbias.{$dev}.nsg13_lv_pmos[vds]
    echo headroom_m{$mode}_{$dev}_v = $&margin  vds_v = $&vds
  end
  echo vbe_m{$mode}_q1_v = $&v(xbias.va)  startup_node_v = $&v(xbias.su)
  let iq1 = @q.xbias.xq1.qnpn13g2[ic]*1e6
  let ibr = @n.xbias.xmp1.nsg13_lv_pmos[ids]*1e6
  echo core_m{$mode}_q1_ua = $&iq1  branch_ua = $&ibr
end
alter vmode dc=1.14

* supply sensitivity, 60 mV around the corner supply
foreach band 0 3 7
  let b = $band
  alter vb0 dc=1.14*(b - 2*floor(b/2))
  alter vb1 dc=1.14*(floor(b/2) - 2*floor(b/4))
  alter vb2 dc=1.14*floor(b/4)
  save all @n.xbias.xmo3.nsg13_lv_nmos[ids]
  dc vdd 1.11 1.17 0.06
  let ib = @n.xbias.xmo3.nsg13_lv_nmos[ids]
  let sens = (ib[1] - ib[0])/(0.06*mean(ib))*100
  echo supply_b{$band}_pct_per_v = $&sens
end
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0

* band-0 current over temperature
foreach mode 1 0
  alter vmode dc=$mode
  if $mode = 1
    alter vmode dc=1.14
  end
  foreach t -40 0 25 75 125
    option temp=$t
    op
    let ib = @n.xbias.xmo3.nsg13_lv_nmos[ids]*1e6
    echo iband_m{$mode}_b0_t{$t}_ua = $&ib
  end
end
option temp=125
alter vmode dc=1.14

* power-up ramp, then bands 1 to 7
save all @n.xbias.xmo3.nsg13_lv_nmos[ids] @n.xbias.xmo1.nsg13_lv_pmos[ids]
tran 0.2n 4000n 0 1n
let ib = @n.xbias.xmo3.nsg13_lv_nmos[ids]
wrdata bias_ffhot_tran.txt ib v(vn) v(vp) v(xbias.pg) v(xbias.va) v(xbias.su)
let win = (time ge 1.585e-06) * (time le 1.595e-06)
let fin = mean(ib*win)/mean(win)
let bad = (abs(ib - fin) gt 0.01*fin) * (time le 1.595e-06)
let tlast = vecmax(bad*time)
let settled_at = tlast*1e9
let settle = (tlast - 1u)*1e9
let settle = settle*(settle gt 0)
let started = fin gt 1e-6
let fin_ua = fin*1e6
echo startup_ok = $&started  iband_final_ua = $&fin_ua  settle_powerup_ns = $&settle  settled_at_ns = $&settled_at
let k = 1
while k < 8
  let t0 = 1.6e-06 + (k - 1)*3e-07
  let win = (time ge t0 + 2.85e-07) * (time le t0 + 2.95e-07)
  let fin = mean(ib*win)/mean(win)
  let bad = (abs(ib - fin) gt 0.01*fin) * (time ge t0) * (time le t0 + 2.95e-07)
  let settle = (vecmax(bad*time) - t0)*1e9
  let settle = settle*(settle gt 0)
  let fin_ua = fin*1e6
  echo settle_band{$&k}_ns = $&settle  iband_ua = $&fin_ua
  let k = k + 1
end
let tk = 3.75e-06
let pg = v(xbias.pg)
let w0 = (time ge tk - 20n) * (time le tk - 1n)
let w1 = (time ge tk + 200n) * (time le tk + 240n)
let p0 = mean(pg*w0)/mean(w0)
let p1 = mean(pg*w1)/mean(w1)
let wk = (time ge tk) * (time le tk + 240n)
let over = (p1 - vecmin(pg*wk + (1 - wk)*p1))/(p0 - p1)*100
let kstep = (p1 - p0)*1e3
echo kick_step_mv = $&kstep  kick_overshoot_pct = $&over
.endc

.end
