* tb_dumpbuf.sp  --  dump buffer loops with their DAC cells and compensation

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/ladder.spice
.include ../ip/dacarray.spice
.include ../ip/daccell.spice
.include ../ip/dacpcomp.spice
.include ../ip/dumpbuf.spice

.param vdd=1.2 vddd=1.2

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vdda   vdda 0 {vdd}
vhi    hi   0 {vddd}
vpd    pd   0 0
vref   vrefs 0 0.6
rref   vrefs vref 1k

xbias  vdda 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xd1    ibgm1  ibgm1  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ibgm2  ibgm2  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ibgm3  ibgm3  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvtoi  vdda 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi
xlad   0 t0 t1 t2 t3 t4 t5 t6 ladder

* integrator nodes at their common mode, and the common-mode references
* through the Thevenin resistance of the Gm blocks' dividers
vv1    v1 0 0.62
vv2    v2 0 0.66
vcm1s  vcm1s 0 dc 0.60 ac 1
vcm2s  vcm2s 0 dc 0.66 ac 1
rcm1   vcm1s vcm1 30k
rcm2   vcm2s vcm2 36k

* ----------------------------------------------------------------------------
* Both DACs in the return-to-zero half, every cell on its dump branch
* ----------------------------------------------------------------------------

vck    ck  0 {vddd}
vckb   ckb 0 0
xarr   vgdac 0
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      ns2_0 ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray
xs1_0  v1 v1 dump1 ns1_0 0 0 hi vgdac vcdac 0 daccell units=3
xs1_1  v1 v1 dump1 ns1_1 0 0 hi vgdac vcdac 0 daccell units=3
xs1_2  v1 v1 dump1 ns1_2 0 0 hi vgdac vcdac 0 daccell units=3
xs1_3  v1 v1 dump1 ns1_3 0 0 hi vgdac vcdac 0 daccell units=3
xs1_4  v1 v1 dump1 ns1_4 0 0 hi vgdac vcdac 0 daccell units=3
xs1_5  v1 v1 dump1 ns1_5 0 0 hi vgdac vcdac 0 daccell units=3
xs1_6  v1 v1 dump1 ns1_6 0 0 hi vgdac vcdac 0 daccell units=3
xpc1   vdda v1 v1 dump1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xdb1   vdda 0 dump1 vcm1 ibdmp1 pd dumpbuf

xs2_0  v2 v2 dump2 ns2_0 0 0 hi vgdac vcdac 0 daccell units=1
xs2_1  v2 v2 dump2 ns2_1 0 0 hi vgdac vcdac 0 daccell units=1
xs2_2  v2 v2 dump2 ns2_2 0 0 hi vgdac vcdac 0 daccell units=1
xs2_3  v2 v2 dump2 ns2_3 0 0 hi vgdac vcdac 0 daccell units=1
xs2_4  v2 v2 dump2 ns2_4 0 0 hi vgdac vcdac 0 daccell units=1
xs2_5  v2 v2 dump2 ns2_5 0 0 hi vgdac vcdac 0 daccell units=1
xs2_6  v2 v2 dump2 ns2_6 0 0 hi vgdac vcdac 0 daccell units=1
xpc2   vdda v2 v2 dump2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4
xdb2   vdda 0 dump2 vcm2 ibdmp2 pd dumpbuf

* The buffer follows its reference at unity feedback, so the loop gain
* follows from the closed-loop response as H/(1-H).
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let offset1 = v(dump1) - v(vcm1)
let offset2 = v(dump2) - v(vcm2)
set off1 = $&offset1
set off2 = $&offset2
ac dec 40 1k 10g
let h1      = v(dump1)/v(vcm1)
let h2      = v(dump2)/v(vcm2)
let loop1db = db(h1/(1-h1))
let loop2db = db(h2/(1-h2))
let loop1ph = 180/pi*cph(h1/(1-h1))
let loop2ph = 180/pi*cph(h2/(1-h2))
meas ac ugf1 when loop1db=0 fall=1
meas ac ugf2 when loop2db=0 fall=1
meas ac ph1 find loop1ph at=ugf1
meas ac ph2 find loop2ph at=ugf2
let dump1_pm_deg    = 180 + ph1
let dump2_pm_deg    = 180 + ph2
let dump1_ugf_mhz   = ugf1/1e6
let dump2_ugf_mhz   = ugf2/1e6
let dump1_offset_mv = $off1*1e3
let dump2_offset_mv = $off2*1e3
print dump1_pm_deg dump2_pm_deg dump1_ugf_mhz dump2_ugf_mhz dump1_offset_mv dump2_offset_mv
.endc
.end
