* ============================================================================
* core.inc  --  integrators with their real bias and loads
* ============================================================================
* Both integrators as in the modulator, less the clock path and the flash.
* The DAC switches and the compensation pulse switches are pins, so a bench
* can hold them in one state: an AC run or a 1 MHz sine sees the cells'
* cascodes, keep-alive sinks and switch junctions, but no clocked charge.
* The comparators load v2 from the bench, because the offset bench drives
* them on their own.

.subckt hodrin_core vdda vssa vddd inp inn vref pd trim1_0 trim1_1 trim2_0 trim2_1
+ v1p v1n v2p v2n vcm1 vcm2 t0 t1 t2 t3 t4 t5 t6 sp sn sd ck ckb

* bias and references
xbias  vdda vssa pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xvtoi  vdda vssa vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi
xlad   vssa t0 t1 t2 t3 t4 t5 t6 ladder

* first integrator
xgm1   vdda vssa inp inn v1p v1n vcm1 ib_gm1 pd gm1
xgm3   vdda vssa v2n v2p v1p v1n ib_gm3 pd gm3
xc1p   v1p vssa trim1_0 trim1_1 captrim cnom=9.9p
xc1n   v1n vssa trim1_0 trim1_1 captrim cnom=9.9p

* second integrator
xgm2   vdda vssa v1p v1n v2p v2n vcm1 t3 ib_gm2 pd gm2
xc2p   v2p vssa trim2_0 trim2_1 captrim cnom=1.11p fixed=0.30   $ as the top level
xc2n   v2n vssa trim2_0 trim2_1 captrim cnom=1.11p fixed=0.30

* unit array of both DACs
xarr   vgdac vssa
+      d1_0 d1_0 d1_0 d1_1 d1_1 d1_1 d1_2 d1_2 d1_2 d1_3 d1_3 d1_3
+      d1_4 d1_4 d1_4 d1_5 d1_5 d1_5 d1_6 d1_6 d1_6
+      d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray

* DAC1 cells, compensation and dump buffer
xs1_0  v1p v1n dump1 d1_0 sp sn sd vgdac vcdac vssa daccell units=3
xs1_1  v1p v1n dump1 d1_1 sp sn sd vgdac vcdac vssa daccell units=3
xs1_2  v1p v1n dump1 d1_2 sp sn sd vgdac vcdac vssa daccell units=3
xs1_3  v1p v1n dump1 d1_3 sp sn sd vgdac vcdac vssa daccell units=3
xs1_4  v1p v1n dump1 d1_4 sp sn sd vgdac vcdac vssa daccell units=3
xs1_5  v1p v1n dump1 d1_5 sp sn sd vgdac vcdac vssa daccell units=3
xs1_6  v1p v1n dump1 d1_6 sp sn sd vgdac vcdac vssa daccell units=3
xpc1   vdda v1p v1n dump1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xdb1   vdda vssa dump1 vcm1 ib_dmp1 pd dumpbuf

* DAC2 cells, compensation and dump buffer
xs2_0  v2p v2n dump2 d2_0 sp sn sd vgdac vcdac vssa daccell units=1
xs2_1  v2p v2n dump2 d2_1 sp sn sd vgdac vcdac vssa daccell units=1
xs2_2  v2p v2n dump2 d2_2 sp sn sd vgdac vcdac vssa daccell units=1
xs2_3  v2p v2n dump2 d2_3 sp sn sd vgdac vcdac vssa daccell units=1
xs2_4  v2p v2n dump2 d2_4 sp sn sd vgdac vcdac vssa daccell units=1
xs2_5  v2p v2n dump2 d2_5 sp sn sd vgdac vcdac vssa daccell units=1
xs2_6  v2p v2n dump2 d2_6 sp sn sd vgdac vcdac vssa daccell units=1
xpc2   vdda v2p v2n dump2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4
xdb2   vdda vssa dump2 t3 ib_dmp2 pd dumpbuf

.ends hodrin_core

* ----------------------------------------------------------------------------
* Flash on v2, clock held low so every comparator sits in reset
* ----------------------------------------------------------------------------
.subckt flash_idle vddd vssd inp inn t0 t1 t2 t3 t4 t5 t6
xcmp0  vddd vssd vssd inp inn t0 t6 q0 qb0 comparator
xcmp1  vddd vssd vssd inp inn t1 t5 q1 qb1 comparator
xcmp2  vddd vssd vssd inp inn t2 t4 q2 qb2 comparator
xcmp3  vddd vssd vssd inp inn t3 t3 q3 qb3 comparator
xcmp4  vddd vssd vssd inp inn t4 t2 q4 qb4 comparator
xcmp5  vddd vssd vssd inp inn t5 t1 q5 qb5 comparator
xcmp6  vddd vssd vssd inp inn t6 t0 q6 qb6 comparator
.ends flash_idle
