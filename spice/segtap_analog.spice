* ------------------------------------------------------------------
* segtap_analog.spice    Analog top of the segtap DLL
* ------------------------------------------------------------------

* m_code and s_code are {C-1, F}: bits 8 to 5 select the tap, bits 4 to 0
* the fine load.
.subckt segtap_analog clk_in dqs_out clk_out clk_logic por_n pd_early
+ band2 band1 band0 mode master_on
+ m_code8 m_code7 m_code6 m_code5 m_code4 m_code3 m_code2 m_code1 m_code0
+ s_code8 s_code7 s_code6 s_code5 s_code4 s_code3 s_code2 s_code1 s_code0
+ vdd vss

* ---------------------------------------------------------------- clock, bias, reset
xreceiver  clk_in  rclk  vdd vss  receiver
xdivider   rclk  clk_logic  vdd vss  div4
xbias      band0 band1 band2 mode vn vp vdd vss  bias
xpor       por_n  vdd vss  por

* ---------------------------------------------------------------- clock gates
* Replica and slave gates are tied enabled so the three paths start with
* the same delay.
xgate_ref     ref_in     rclk  vdd        vdd vss  sg13g2_lgcp_1
xgate_master  master_in  rclk  master_on  vdd vss  sg13g2_lgcp_1
xgate_slave   slave_in   rclk  vdd        vdd vss  sg13g2_lgcp_1

* ---------------------------------------------------------------- reference path
* The lead cell and one copied mux input path, then the fine stage at code 0.
xref_line  ref_in  ref_o0  vn vp  vdd vss  replica_line
xref_fine  ref_o0 vss vss vss  vss vss  vss vss vss vss vss
+          vn vp ref  vdd vss  fine_stage

* ---------------------------------------------------------------- master path
xmaster_line  master_in
+             mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8
+             mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16
+             vn vp vdd vss  delay_line
xmaster_mux   mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8
+             mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16
+             msel2 msel3  m_o0 m_o1 m_o2 m_o3  vdd vss  tap_mux
xmaster_fine  m_o0 m_o1 m_o2 m_o3  msel0 msel1  mfine0 mfine1 mfine2 mfine3 mfine4
+             vn vp fb  vdd vss  fine_stage

* ---------------------------------------------------------------- slave path
xslave_line   slave_in
+             stap1 stap2 stap3 stap4 stap5 stap6 stap7 stap8
+             stap9 stap10 stap11 stap12 stap13 stap14 stap15 stap16
+             vn vp vdd vss  delay_line
xslave_mux    stap1 stap2 stap3 stap4 stap5 stap6 stap7 stap8
+             stap9 stap10 stap11 stap12 stap13 stap14 stap15 stap16
+             ssel2 ssel3  s_o0 s_o1 s_o2 s_o3  vdd vss  tap_mux
xslave_fine   s_o0 s_o1 s_o2 s_o3  ssel0 ssel1  sfine0 sfine1 sfine2 sfine3 sfine4
+             vn vp strobe  vdd vss  fine_stage

* ---------------------------------------------------------------- detector and buffers
* Every fine stage output drives two standard input stages.
xpd             ref fb clk_logic pd_early  vdd vss  pd
xclk_buffer     ref     clk_out    vdd vss  strobe_buffer
xdqs_buffer     strobe  dqs_out    vdd vss  strobe_buffer
xmaster_dummy   fb      fb_copy  vdd vss  strobe_buffer
xslave_dummy    strobe  strobe_copy  vdd vss  strobe_buffer

* ---------------------------------------------------------------- code registers
* Each register is clocked from its own path's dummy buffer. The master
* loads on fb's rising edge, about 1.1 ns later at ss, so the new code is
* in place before the next fb edge enters the mux. Clocked from the strobe
* it loaded a quarter period later, while the sampled fb edge was in the
* fine stage. The slave loads on the strobe's falling edge, after both taps
* of a carry have fallen.
xmclk_buffer   master_clk  fb_copy  vdd vss  sg13g2_buf_1
xsclk_invert   slave_clk   strobe_copy  vdd vss  sg13g2_inv_1

xmaster_register  master_clk clk_logic
+                 m_code8 m_code7 m_code6 m_code5 m_code4 m_code3 m_code2 m_code1 m_code0
+                 msel3 msel2 msel1 msel0 mfine4 mfine3 mfine2 mfine1 mfine0
+                 vdd vss  code_register
xslave_register   slave_clk clk_logic
+                 s_code8 s_code7 s_code6 s_code5 s_code4 s_code3 s_code2 s_code1 s_code0
+                 ssel3 ssel2 ssel1 ssel0 sfine4 sfine3 sfine2 sfine1 sfine0
+                 vdd vss  code_register
.ends segtap_analog
