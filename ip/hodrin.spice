* ============================================================================
* hodrin.spice  --  modulator top level, analog blocks and DAC arrays
* ============================================================================
* The DWA logic sits outside this netlist: it reads therm[6:0] and ckl and
* returns sel[6:0].

.include bias.spice
.include vtoi.spice
.include gm1.spice
.include gm2.spice
.include gm3.spice
.include captrim.spice
.include ladder.spice
.include comparator.spice
.include dacarray.spice
.include daccell.spice
.include dacpcomp.spice
.include dumpbuf.spice
.include retime.spice
.include clkbuf.spice
.include flashclk.spice

.subckt hodrin vdda vssa vddd vssd inp inn vref clk pd trim1_0 trim1_1 trim2_0 trim2_1
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 ckl ckf

* bias and references
xbias  vdda vssa pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xvtoi  vdda vssa vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi

* first integrator
xgm1   vdda vssa inp inn v1p v1n vcm1 ib_gm1 pd gm1
xgm3   vdda vssa v2n v2p v1p v1n ib_gm3 pd gm3
xc1p   v1p vssa trim1_0 trim1_1 captrim cnom=9.9p
xc1n   v1n vssa trim1_0 trim1_1 captrim cnom=9.9p

* second integrator
xgm2   vdda vssa v1p v1n v2p v2n vcm1 t3 ib_gm2 pd gm2
xc2p   v2p vssa trim2_0 trim2_1 captrim cnom=1.11p fixed=0.30   $ 0.33 pF fixed under 0.16 and 0.32 pF steps, so code 0 reaches ss_hot over 0.54 pF of load
xc2n   v2n vssa trim2_0 trim2_1 captrim cnom=1.11p fixed=0.30

* flash quantizer
xlad   vssa t0 t1 t2 t3 t4 t5 t6 ladder
xcmp0  vddd vssd ckc v2p v2n t0 t6 therm0 thermb0 comparator
xcmp1  vddd vssd ckc v2p v2n t1 t5 therm1 thermb1 comparator
xcmp2  vddd vssd ckc v2p v2n t2 t4 therm2 thermb2 comparator
xcmp3  vddd vssd ckc v2p v2n t3 t3 therm3 thermb3 comparator
xcmp4  vddd vssd ckc v2p v2n t4 t2 therm4 thermb4 comparator
xcmp5  vddd vssd ckc v2p v2n t5 t1 therm5 thermb5 comparator
xcmp6  vddd vssd ckc v2p v2n t6 t0 therm6 thermb6 comparator

* clock
xclk   vddd vssd clk pd ckc ck ckb ckl clkbuf
xfck   vddd vssd ckc t6 t0 t3 ckf flashclk

* retiming, one latch and driver for cell k of both DACs, so both get the same edges
xrt0   vddd vssd ck ckb sel0 sp_0 sn_0 sd_0 retime
xrt1   vddd vssd ck ckb sel1 sp_1 sn_1 sd_1 retime
xrt2   vddd vssd ck ckb sel2 sp_2 sn_2 sd_2 retime
xrt3   vddd vssd ck ckb sel3 sp_3 sn_3 sd_3 retime
xrt4   vddd vssd ck ckb sel4 sp_4 sn_4 sd_4 retime
xrt5   vddd vssd ck ckb sel5 sp_5 sn_5 sd_5 retime
xrt6   vddd vssd ck ckb sel6 sp_6 sn_6 sd_6 retime

* DAC unit array, the three drains of a DAC1 cell joined on its own node
xarr   vgdac vssa
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      ns2_0 ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray

* DAC1, seven cells of three units
xs1_0  v1p v1n dump1 ns1_0 sp_0 sn_0 sd_0 vgdac vcdac vssa daccell units=3
xs1_1  v1p v1n dump1 ns1_1 sp_1 sn_1 sd_1 vgdac vcdac vssa daccell units=3
xs1_2  v1p v1n dump1 ns1_2 sp_2 sn_2 sd_2 vgdac vcdac vssa daccell units=3
xs1_3  v1p v1n dump1 ns1_3 sp_3 sn_3 sd_3 vgdac vcdac vssa daccell units=3
xs1_4  v1p v1n dump1 ns1_4 sp_4 sn_4 sd_4 vgdac vcdac vssa daccell units=3
xs1_5  v1p v1n dump1 ns1_5 sp_5 sn_5 sd_5 vgdac vcdac vssa daccell units=3
xs1_6  v1p v1n dump1 ns1_6 sp_6 sn_6 sd_6 vgdac vcdac vssa daccell units=3
xpc1   vdda v1p v1n dump1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xdb1   vdda vssa dump1 vcm1 ib_dmp1 pd dumpbuf

* DAC2, seven cells of one unit
xs2_0  v2p v2n dump2 ns2_0 sp_0 sn_0 sd_0 vgdac vcdac vssa daccell units=1
xs2_1  v2p v2n dump2 ns2_1 sp_1 sn_1 sd_1 vgdac vcdac vssa daccell units=1
xs2_2  v2p v2n dump2 ns2_2 sp_2 sn_2 sd_2 vgdac vcdac vssa daccell units=1
xs2_3  v2p v2n dump2 ns2_3 sp_3 sn_3 sd_3 vgdac vcdac vssa daccell units=1
xs2_4  v2p v2n dump2 ns2_4 sp_4 sn_4 sd_4 vgdac vcdac vssa daccell units=1
xs2_5  v2p v2n dump2 ns2_5 sp_5 sn_5 sd_5 vgdac vcdac vssa daccell units=1
xs2_6  v2p v2n dump2 ns2_6 sp_6 sn_6 sd_6 vgdac vcdac vssa daccell units=1
xpc2   vdda v2p v2n dump2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4
xdb2   vdda vssa dump2 t3 ib_dmp2 pd dumpbuf

.ends hodrin
