* bias_loop.sp  --  loop gain and phase margin of the V-to-I amplifier

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/ladder.spice
.include ../ip/dacarray.spice
.include ../ip/daccell.spice
.include ../ip/dacpcomp.spice

.param vdd=1.2 vddd=1.2

* supplies
vdda   vdda 0 {vdd}
vpd    pd   0 0

* AC drive of the reference through its source impedance
vref   vrefs 0 dc 0.6 ac 1
rref   vrefs vref 1k

* bias with the other blocks' ib diodes
xbias  vdda 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xd1    ibgm1  ibgm1  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ibgm2  ibgm2  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ibgm3  ibgm3  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5    ibdmp1 ibdmp1 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6    ibdmp2 ibdmp2 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* unit under test
xvtoi  vdda 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c ilad vtoi

* ladder
xlad   0 t0 t1 t2 t3 t4 t5 ilad ladder

* every unit, keep-alive sink and cascode on the gate lines, steered to p
vv1    v1 0 0.55
vv2    v2 0 0.55
vhi    hi 0 {vddd}
xarr   vgdac 0
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      ns2_0 ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray
xs1_0  v1 v1 v1 ns1_0 hi 0 0 vgdac vcdac 0 daccell units=3
xs1_1  v1 v1 v1 ns1_1 hi 0 0 vgdac vcdac 0 daccell units=3
xs1_2  v1 v1 v1 ns1_2 hi 0 0 vgdac vcdac 0 daccell units=3
xs1_3  v1 v1 v1 ns1_3 hi 0 0 vgdac vcdac 0 daccell units=3
xs1_4  v1 v1 v1 ns1_4 hi 0 0 vgdac vcdac 0 daccell units=3
xs1_5  v1 v1 v1 ns1_5 hi 0 0 vgdac vcdac 0 daccell units=3
xs1_6  v1 v1 v1 ns1_6 hi 0 0 vgdac vcdac 0 daccell units=3
xs2_0  v2 v2 v2 ns2_0 hi 0 0 vgdac vcdac 0 daccell units=1
xs2_1  v2 v2 v2 ns2_1 hi 0 0 vgdac vcdac 0 daccell units=1
xs2_2  v2 v2 v2 ns2_2 hi 0 0 vgdac vcdac 0 daccell units=1
xs2_3  v2 v2 v2 ns2_3 hi 0 0 vgdac vcdac 0 daccell units=1
xs2_4  v2 v2 v2 ns2_4 hi 0 0 vgdac vcdac 0 daccell units=1
xs2_5  v2 v2 v2 ns2_5 hi 0 0 vgdac vcdac 0 daccell units=1
xs2_6  v2 v2 v2 ns2_6 hi 0 0 vgdac vcdac 0 daccell units=1

* both compensation arrays on vgpc
vck    ck  0 0
vckb   ckb 0 {vddd}
vc1    c1  0 0.64
vc2    c2  0 0.66
xpc1   vdda c1 c1 c1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xpc2   vdda c2 c2 c2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4

* The loop is closed inside the block at unity feedback from vref to the
* top of Rv, so its gain follows from the closed-loop response as H/(1-H).
.control
set num_threads=1
op
ac dec 40 1k 10g
let h       = v(xvtoi.fb)/v(vref)
let loop    = h/(1-h)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf  when loop_db=0 fall=1
meas ac phu  find loop_ph at=ugf
meas ac a0   find loop_db at=1e3
let pm_deg       = 180 + phu
let ugf_mhz      = ugf/1e6
let dc_gain_db   = a0
print pm_deg ugf_mhz dc_gain_db
.endc
.end
