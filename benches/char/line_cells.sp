line cells: 16-cell line, tap mux and fine stage
* ------------------------------------------------------------------
* line_cells.sp    Delay line cells over bands, codes and taps
* ------------------------------------------------------------------

* ---------------------------------------------------------------- corner
* ss: mos_ss, cap_wcs, vsupply 1.14, temp 125, iscale 0.8
* ff: mos_ff, cap_bcs, vsupply 1.26, temp -40, iscale 1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vsupply = 1.20
.param iscale  = 1.0
.temp 25

* ---------------------------------------------------------------- cells
.include ../../build/netlist/delay_cell.spice
.include ../../build/netlist/fine_stage.spice
.include sg13g2_stdcell.spice

* xschem wraps the long port line of tap_mux into a commented continuation,
* so its own output is wrapped here in a .subckt of the same port order.
.subckt tap_mux tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 sel2 sel3 out0 out1 out2 out3 vdd vss
.include ../../build/xschem/tap_mux.spice
.ends

* standard input stage of the detector and the strobe buffer
.subckt input_stage in vdd vss
Xn     y  in  vss  vss  sg13_lv_nmos w=1.2u l=0.8u ng=1 m=1
Xp     y  in  vdd  vdd  sg13_lv_pmos w=2.4u l=0.8u ng=1 m=1
Cwire  in vss  5f
.ends

* ---------------------------------------------------------------- settings
.param iband0  = 33u
.param ratio   = 1.3
.param band    = 0
.param iband   = {iscale * iband0 * ratio**(-band)}
.param fclk    = 400e6
.param code    = 0
.param tap     = 12
.param vdelta  = 0

* tap C is selected by C-1 on sel3..sel0, the fine code by fine4..fine0
.param sel     = {tap - 1}
.param s0 = {floor(sel/1)  - 2*floor(sel/2)}
.param s1 = {floor(sel/2)  - 2*floor(sel/4)}
.param s2 = {floor(sel/4)  - 2*floor(sel/8)}
.param s3 = {floor(sel/8)  - 2*floor(sel/16)}
.param f0 = {floor(code/1)  - 2*floor(code/2)}
.param f1 = {floor(code/2)  - 2*floor(code/4)}
.param f2 = {floor(code/4)  - 2*floor(code/8)}
.param f3 = {floor(code/8)  - 2*floor(code/16)}
.param f4 = {floor(code/16) - 2*floor(code/32)}

* ---------------------------------------------------------------- supply and bias
Vdd    vdd  0  {vsupply + vdelta}
Vss    vss  0  0
Ibn    vdd  vn {iband}
Xbn    vn   vn   vss vss  sg13_lv_nmos w=4u l=0.5u ng=2 m=1
Ibp    vp   vss  {iband}
Xbp    vp   vp   vdd vdd  sg13_lv_pmos w=8u l=0.5u ng=2 m=1
Cdn    vn   vss  10p
Cdp    vp   vdd  10p

* ---------------------------------------------------------------- received clock and gate
Vsrc   src  0    pulse(0 {vsupply} 0.5n 150p 150p {0.5/fclk-150p} {1/fclk})
Rsrc   src  src_r  200
Xrx    rx   src_r  vdd vss  sg13g2_buf_4
Xgate  tap0 rx     vdd vdd vss  sg13g2_lgcp_1

* ---------------------------------------------------------------- line
Xc1    tap0  tap1  vn vp vdd vss  delay_cell
Xc2    tap1  tap2  vn vp vdd vss  delay_cell
Xc3    tap2  tap3  vn vp vdd vss  delay_cell
Xc4    tap3  tap4  vn vp vdd vss  delay_cell
Xc5    tap4  tap5  vn vp vdd vss  delay_cell
Xc6    tap5  tap6  vn vp vdd vss  delay_cell
Xc7    tap6  tap7  vn vp vdd vss  delay_cell
Xc8    tap7  tap8  vn vp vdd vss  delay_cell
Xc9    tap8  tap9  vn vp vdd vss  delay_cell
Xc10   tap9  tap10 vn vp vdd vss  delay_cell
Xc11   tap10 tap11 vn vp vdd vss  delay_cell
Xc12   tap11 tap12 vn vp vdd vss  delay_cell
Xc13   tap12 tap13 vn vp vdd vss  delay_cell
Xc14   tap13 tap14 vn vp vdd vss  delay_cell
Xc15   tap14 tap15 vn vp vdd vss  delay_cell
Xc16   tap15 tap16 vn vp vdd vss  delay_cell
* dummy, so tap 16 carries the same load as every other tap
Xc17   tap16 tap17 vn vp vdd vss  delay_cell

* ---------------------------------------------------------------- mux, fine stage and load
* selects and fine code come from register outputs, modelled by kit buffers
Vs0    rs0   0  {vsupply * s0}
Vs1    rs1   0  {vsupply * s1}
Vs2    rs2   0  {vsupply * s2}
Vs3    rs3   0  {vsupply * s3}
Vf0    rf0   0  {vsupply * f0}
Vf1    rf1   0  {vsupply * f1}
Vf2    rf2   0  {vsupply * f2}
Vf3    rf3   0  {vsupply * f3}
Vf4    rf4   0  {vsupply * f4}
Xbs0   sel0  rs0  vdd vss  sg13g2_buf_1
Xbs1   sel1  rs1  vdd vss  sg13g2_buf_1
Xbs2   sel2  rs2  vdd vss  sg13g2_buf_1
Xbs3   sel3  rs3  vdd vss  sg13g2_buf_1
Xbf0   fine0 rf0  vdd vss  sg13g2_buf_1
Xbf1   fine1 rf1  vdd vss  sg13g2_buf_1
Xbf2   fine2 rf2  vdd vss  sg13g2_buf_1
Xbf3   fine3 rf3  vdd vss  sg13g2_buf_1
Xbf4   fine4 rf4  vdd vss  sg13g2_buf_1

Xmux   tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+      sel2 sel3 m0 m1 m2 m3 vdd vss  tap_mux
Xfine  m0 m1 m2 m3 sel0 sel1 fine0 fine1 fine2 fine3 fine4 vn vp out vdd vss  fine_stage
Xpd    out vdd vss  input_stage
Xbuf   out vdd vss  input_stage

* ---------------------------------------------------------------- runs
* mode bands   (default) every band at codes 0 and 31, tap 12, at 400 MHz
*              for bands 0 to 4 and 300 MHz for bands 5 to 7
* mode one     one run at code 0, tap 12 (band from -D band=N, default 3)
* mode taps    every tap at code 0 (band from -D band=N, default 3)
* mode codes   every fine code at tap 12 (band as above)
* mode temp    bands 0, 3, 7 at -40, 25 and 125 C, code 0, fixed I_band
* mode supply  bands 0, 3, 7 at vsupply and +-20 mV, fixed I_band
* Each run measures the second clock edge, after the line has settled.
.control
set noaskquit
if $?mode
else
  set mode = bands
end
if $?band
  set oneband = $band
else
  set oneband = 3
end
* defaults, mode bands
set bandlist = ( 0 1 2 3 4 5 6 7 )
set codelist = ( 0 31 )
set taplist  = ( 12 )
set templist = ( 999 )
set dvlist   = ( 0 )
strcmp differs $mode one
if $differs = 0
  set bandlist = ( $oneband )
  set codelist = ( 0 )
end
strcmp differs $mode taps
if $differs = 0
  set bandlist = ( $oneband )
  set codelist = ( 0 )
  set taplist  = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
end
strcmp differs $mode codes
if $differs = 0
  set bandlist = ( $oneband )
  set codelist = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
end
strcmp differs $mode temp
if $differs = 0
  set bandlist = ( 0 3 7 )
  set codelist = ( 0 )
  set templist = ( -40 25 125 )
end
strcmp differs $mode supply
if $differs = 0
  set bandlist = ( 0 3 7 )
  set codelist = ( 12 )
  set dvlist   = ( -0.02 0 0.02 )
end

foreach b $bandlist
  foreach t $templist
    foreach dv $dvlist
      foreach c $codelist
        foreach k $taplist
          alterparam band = $b
          alterparam code = $c
          alterparam tap = $k
          alterparam vdelta = $dv
          * bands 5 to 7 serve the low end of the range, so they run at 300 MHz,
          * closer to where they lock, which gives the fine node time to settle
          alterparam fclk = 400e6
          if $b > 4
            alterparam fclk = 300e6
          end
          reset
          * set the temperature after reset, which restores the .temp card
          if $t < 999
            option temp = $t
          end
          tran 2p 16n 0 10p
          let vh = 0.5 * v(vdd)[0]

          * second edge at the line input, taps 4 and 16, the selected tap and the output
          let tin_r = -1
          let tin_f = -1
          let t4_r = -1
          let t4_f = -1
          let t16_r = -1
          let t16_f = -1
          let tc_r = -1
          let tc_f = -1
          let to_r = -1
          let to_f = -1
          meas tran tin_r when v(tap0)=vh rise=2
          meas tran tin_f when v(tap0)=vh fall=2
          meas tran t4_r  when v(tap4)=vh rise=2
          meas tran t4_f  when v(tap4)=vh fall=2
          meas tran t16_r when v(tap16)=vh rise=2
          meas tran t16_f when v(tap16)=vh fall=2
          meas tran tc_r  when v(tap$k)=vh rise=2
          meas tran tc_f  when v(tap$k)=vh fall=2
          meas tran to_r  when v(out)=vh rise=2
          meas tran to_f  when v(out)=vh fall=2
          let ok = (tin_r gt 0) & (tin_f gt 0) & (t4_r gt 0) & (t4_f gt 0) & (t16_r gt 0) & (t16_f gt 0)
          let ok = ok & (tc_r gt 0) & (tc_f gt 0) & (to_r gt 0) & (to_f gt 0)

          let tau_r = 1e12 * (t16_r - t4_r) / 12
          let tau_f = 1e12 * (t16_f - t4_f) / 12
          let dcd16 = 1e12 * ((t16_f - t16_r) - (tin_f - tin_r))
          let path_r = 1e12 * (to_r - tin_r)
          let path_f = 1e12 * (to_f - tin_f)
          let mf_r = 1e12 * (to_r - tc_r)
          let mf_f = 1e12 * (to_f - tc_f)
          * tags end in ':' because ngspice reads dots and letters as part of a variable name
          set tag = "band=$b,code=$c,tap=$k,dv=$dv:"
          if $t < 999
            set tag = "band=$b,code=$c,tap=$k,temp=$t:"
          end
          if ok
            echo "$tag tau_rise_ps = $&tau_r"
            echo "$tag tau_fall_ps = $&tau_f"
            echo "$tag dcd16_ps = $&dcd16"
            echo "$tag path_rise_ps = $&path_r"
            echo "$tag path_fall_ps = $&path_f"
            echo "$tag mux_fine_rise_ps = $&mf_r"
            echo "$tag mux_fine_fall_ps = $&mf_f"
          else
            echo "$tag failed = 1"
          end
          destroy all
        end
      end
    end
  end
end
quit
.endc
.end
