DWA logic through d_cosim with bridge delays
* ============================================================================
* tb_dwa.sp  --  DWA rotation and delay through d_cosim
* ============================================================================
* Needs build/cosim/dwa_cosim.so (make cosim). signoff puts the project root
* in for $ROOT. By hand, from the project root:
*   sed "s|\$ROOT|$PWD|" benches/tb_dwa.sp > build/run/tb_dwa.sp
*   cd build/run && ngspice -b tb_dwa.sp
* No kit device is placed, so no model library is loaded.

.param vdd=1.2 vddd=1.2
.csparam vhalf={vddd/2}

* ----------------------------------------------------------------------------
* Bench sources, 30 ps edges, 1 kOhm each
* ----------------------------------------------------------------------------
* clock rises at 5 ns + k 6.25 ns, therm moves 0.8 ns after each rising edge
* with the flash words of cycles 0 to 23 of the rotation table, and the flash
* clock takes the word 1.2 ns after the rising edge
vclk  clk_src 0 pulse(0 {vddd} 5n 30p 30p 3.095n 6.25n)
vckf  ckf_src 0 pulse(0 {vddd} 6.2n 30p 30p 3.095n 6.25n)
vpd   pd_src  0 pwl(0 0 0.5n 0 0.53n {vddd} 3n {vddd} 3.03n 0
+                   136.05n 0 136.08n {vddd} 142.3n {vddd} 142.33n 0)
vth0  th_src0 0 pwl(0 0 5.8n 0 5.83n {vddd} 18.3n {vddd} 18.33n 0 24.55n 0 24.58n {vddd}
+                   87.05n {vddd} 87.08n 0 93.3n 0 93.33n {vddd})
vth1  th_src1 0 pwl(0 0 5.8n 0 5.83n {vddd} 18.3n {vddd} 18.33n 0 24.55n 0 24.58n {vddd}
+                   49.55n {vddd} 49.58n 0 55.8n 0 55.83n {vddd} 87.05n {vddd} 87.08n 0
+                   93.3n 0 93.33n {vddd} 112.05n {vddd} 112.08n 0 118.3n 0 118.33n {vddd})
vth2  th_src2 0 pwl(0 0 5.8n 0 5.83n {vddd} 18.3n {vddd} 18.33n 0 24.55n 0 24.58n {vddd}
+                   43.3n {vddd} 43.33n 0 55.8n 0 55.83n {vddd} 74.55n {vddd} 74.58n 0
+                   80.8n 0 80.83n {vddd} 87.05n {vddd} 87.08n 0 99.55n 0 99.58n {vddd}
+                   112.05n {vddd} 112.08n 0 118.3n 0 118.33n {vddd} 143.3n {vddd} 143.33n 0
+                   149.55n 0 149.58n {vddd})
vth3  th_src3 0 pwl(0 0 12.05n 0 12.08n {vddd} 18.3n {vddd} 18.33n 0 24.55n 0 24.58n {vddd}
+                   43.3n {vddd} 43.33n 0 55.8n 0 55.83n {vddd} 87.05n {vddd} 87.08n 0
+                   99.55n 0 99.58n {vddd} 105.8n {vddd} 105.83n 0 118.3n 0 118.33n {vddd}
+                   137.05n {vddd} 137.08n 0 149.55n 0 149.58n {vddd})
vth4  th_src4 0 pwl(0 0 12.05n 0 12.08n {vddd} 18.3n {vddd} 18.33n 0 24.55n 0 24.58n {vddd}
+                   37.05n {vddd} 37.08n 0 55.8n 0 55.83n {vddd} 68.3n {vddd} 68.33n 0
+                   80.8n 0 80.83n {vddd} 87.05n {vddd} 87.08n 0 99.55n 0 99.58n {vddd}
+                   105.8n {vddd} 105.83n 0 124.55n 0 124.58n {vddd} 137.05n {vddd} 137.08n 0
+                   149.55n 0 149.58n {vddd})
vth5  th_src5 0 pwl(0 0 24.55n 0 24.58n {vddd} 37.05n {vddd} 37.08n 0 55.8n 0 55.83n {vddd}
+                   62.05n {vddd} 62.08n 0 80.8n 0 80.83n {vddd} 87.05n {vddd} 87.08n 0
+                   99.55n 0 99.58n {vddd} 105.8n {vddd} 105.83n 0 124.55n 0 124.58n {vddd}
+                   130.8n {vddd} 130.83n 0)
vth6  th_src6 0 pwl(0 0 24.55n 0 24.58n {vddd} 30.8n {vddd} 30.83n 0 55.8n 0 55.83n {vddd}
+                   62.05n {vddd} 62.08n 0 99.55n 0 99.58n {vddd} 105.8n {vddd} 105.83n 0
+                   149.55n 0 149.58n {vddd})

rclk  clk_src clk 1k
rckf  ckf_src ckf 1k
rpd   pd_src  pd  1k
rth0  th_src0 th0 1k
rth1  th_src1 th1 1k
rth2  th_src2 th2 1k
rth3  th_src3 th3 1k
rth4  th_src4 th4 1k
rth5  th_src5 th5 1k
rth6  th_src6 th6 1k

* logic input load
cclk  clk 0 2f
cckf  ckf 0 2f
cpd   pd  0 2f
cth0  th0 0 2f
cth1  th1 0 2f
cth2  th2 0 2f
cth3  th3 0 2f
cth4  th4 0 2f
cth5  th5 0 2f
cth6  th6 0 2f

* ----------------------------------------------------------------------------
* Logic, delays summing to the 1.0 ns path
* ----------------------------------------------------------------------------
* adc_bridge 0.2 ns + d_cosim 0.7 ns + half of the 0.2 ns dac_bridge edge
abridge_in [pd clk ckf th6 th5 th4 th3 th2 th1 th0]
+          [d_pd d_clk d_ckf d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0] logic_in
adwa       [d_pd d_clk d_ckf d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0]
+          [d_dout2 d_dout1 d_dout0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] dwa_logic
abridge_out [d_dout2 d_dout1 d_dout0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+           [dout2 dout1 dout0 sel6 sel5 sel4 sel3 sel2 sel1 sel0] logic_out

.model logic_in  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.2n fall_delay=0.2n)
.model dwa_logic d_cosim(simulation="$ROOT/build/cosim/dwa_cosim.so" delay=0.7n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+                           input_load=1f t_rise=0.2n t_fall=0.2n)

* retiming latch inputs and output register load
csel0  sel0  0 5f
csel1  sel1  0 5f
csel2  sel2  0 5f
csel3  sel3  0 5f
csel4  sel4  0 5f
csel5  sel5  0 5f
csel6  sel6  0 5f
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------
.control
set num_threads=1
save clk ckf th0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 dout0 dout1 dout2
tran 5p 157n
linearize clk ckf th0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 dout0 dout1 dout2

* flash clock to sel, cycle 0 (cell 0 turns on)
meas tran sel_delay trig v(ckf) val=$&vhalf rise=1 targ v(sel0) val=$&vhalf rise=1
let sel_delay_ns = sel_delay * 1e9

* sel before each falling edge and again late in the low half, where it must
* not have moved, and dout before the next flash word, read from a 5 ps grid;
* a cycle counts only when all three words were read and match
compose sel_expected  values 7 121 0 127 126 15 48 64 127 31 99 44 111 0 48 127 67 4 120 63 79 0 3 126
compose dout_expected values 3 5 0 7 6 4 2 1 7 5 4 3 6 0 2 7 3 1 4 6 5 0 2 6
let cycles = length(sel_expected)
let passes = 0
let k = 0
while k < cycles
  let at_sel = floor((5e-9 + k * 6.25e-9 + 2.8e-9) / 5e-12 + 0.5)
  let at_dout = floor((5e-9 + k * 6.25e-9 + 6.0e-9) / 5e-12 + 0.5)
  let word = (sel0[at_sel] gt vhalf) + 2 * (sel1[at_sel] gt vhalf) + 4 * (sel2[at_sel] gt vhalf)
  let word = word + 8 * (sel3[at_sel] gt vhalf) + 16 * (sel4[at_sel] gt vhalf)
  let word = word + 32 * (sel5[at_sel] gt vhalf) + 64 * (sel6[at_sel] gt vhalf)
  let late = (sel0[at_dout] gt vhalf) + 2 * (sel1[at_dout] gt vhalf) + 4 * (sel2[at_dout] gt vhalf)
  let late = late + 8 * (sel3[at_dout] gt vhalf) + 16 * (sel4[at_dout] gt vhalf)
  let late = late + 32 * (sel5[at_dout] gt vhalf) + 64 * (sel6[at_dout] gt vhalf)
  let code = (dout0[at_dout] gt vhalf) + 2 * (dout1[at_dout] gt vhalf) + 4 * (dout2[at_dout] gt vhalf)
  let want_sel = sel_expected[k]
  let want_dout = dout_expected[k]
  if word eq want_sel
    if late eq want_sel
      if code eq want_dout
        let passes = passes + 1
      end
    end
  end
  if word ne want_sel
    echo "sel mismatch in cycle $&k: got $&word, expected $&want_sel"
  end
  if late ne want_sel
    echo "sel moved in the low half of cycle $&k: got $&late, expected $&want_sel"
  end
  if code ne want_dout
    echo "dout mismatch in cycle $&k: got $&code, expected $&want_dout"
  end
  let k = k + 1
end
let failures = cycles - passes

echo "sel_delay_ns = $&sel_delay_ns"
echo "rotation_cycles = $&cycles"
echo "rotation_failures = $&failures"
.endc
.end
