segtap_cosim through d_cosim, search from reset with early held high

* ------------------------------------------------------------------
* cosim.sp    Co-simulation check of the segtap logic wrapper
* ------------------------------------------------------------------

* Run from build/cosim, where make cosim leaves segtap_cosim.so.

* ---------------------------------------------------------------- bridges

.model to_digital adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+                            t_rise=10p t_fall=10p
.model segtap     d_cosim    simulation="./segtap_cosim.so"

* ---------------------------------------------------------------- stimulus

* clk_logic at 100 MHz, reset released at 50 ns, reg_addr 7 (STATUS)
vclk   clk   0  pulse(0 1.2 5n 50p 50p 4.95n 10n)
vreset rst_n 0  pwl(0 0 50n 0 50.1n 1.2)
vearly early 0  1.2
vlow   low   0  0
vhigh  high  0  1.2

* ---------------------------------------------------------------- logic

* din = {rst_n, clk, early, reg_we, reg_addr[2:0], reg_wdata[15:0]}
ain  [rst_n clk early low high high high
+     low low low low low low low low low low low low low low low low]
+    [d_rst d_clk d_early d_we d_a2 d_a1 d_a0
+     d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+    to_digital

* dout = {band[2:0], mode, master_on, m_code[8:0], s_code[8:0], lock,
*         out_of_range, reg_rdata[15:0]}
acore [d_rst d_clk d_early d_we d_a2 d_a1 d_a0
+      d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+     [q_b2 q_b1 q_b0 q_mode q_on q_m8 q_m7 q_m6 q_m5 q_m4 q_m3 q_m2 q_m1 q_m0
+      q_s8 q_s7 q_s6 q_s5 q_s4 q_s3 q_s2 q_s1 q_s0 q_lock q_range
+      q_r15 q_r14 q_r13 q_r12 q_r11 q_r10 q_r9 q_r8 q_r7 q_r6 q_r5 q_r4 q_r3 q_r2 q_r1 q_r0]
+     segtap

aout [q_b2 q_b1 q_b0 q_mode q_on q_m8 q_m7 q_m6 q_m5 q_m4 q_m3 q_m2 q_m1 q_m0
+     q_lock q_range q_r8 q_r7 q_r6 q_r5 q_r4 q_r3 q_r2 q_r1 q_r0]
+    [b2 b1 b0 mode on m8 m7 m6 m5 m4 m3 m2 m1 m0
+     lock range r8 r7 r6 r5 r4 r3 r2 r1 r0]
+    to_analog

* ---------------------------------------------------------------- run

.control
tran 0.1n 1u 0 0.1n

* Codes during the line fill (100 ns) and after the range flag (900 ns).
* A tap 16 and a tap 6 that both sample high on band 0 raise the flag.
foreach when 100n 900n
  meas tran band_2 find v(b2) at=$when
  meas tran band_1 find v(b1) at=$when
  meas tran band_0 find v(b0) at=$when
  meas tran mode_bit find v(mode) at=$when
  meas tran on_bit find v(on) at=$when
  meas tran lock_bit find v(lock) at=$when
  meas tran range_bit find v(range) at=$when
  let code = 0
  let status = 0
  let weight = 1
  foreach bit m0 m1 m2 m3 m4 m5 m6 m7 m8
    meas tran level find v($bit) at=$when
    let code = code + weight * (level gt 0.6)
    let weight = 2 * weight
  end
  let weight = 1
  foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8
    meas tran level find v($bit) at=$when
    let status = status + weight * (level gt 0.6)
    let weight = 2 * weight
  end
  let band = 4 * (band_2 gt 0.6) + 2 * (band_1 gt 0.6) + (band_0 gt 0.6)
  let mode = mode_bit gt 0.6
  let master_on = on_bit gt 0.6
  let lock = lock_bit gt 0.6
  let out_of_range = range_bit gt 0.6
  echo "at $when"
  print band mode master_on code lock out_of_range status
  if $when = 100n
    let errors = (band ne 0) + (mode ne 1) + (master_on ne 1) + (code ne 480)
    let errors = errors + (lock ne 0) + (out_of_range ne 0) + (status ne 280)
  else
    let errors = errors + (band ne 0) + (mode ne 1) + (master_on ne 0) + (code ne 160)
    let errors = errors + (lock ne 0) + (out_of_range ne 1) + (status ne 172)
  end
end
let cosim_errors = errors
print cosim_errors
.endc

.end
