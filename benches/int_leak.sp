* int_leak.sp  --  leak per clock cycle of both integrators, clocked HRZ DACs

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/gm1.spice
.include ../ip/gm2.spice
.include ../ip/gm3.spice
.include ../ip/captrim.spice
.include ../ip/ladder.spice
.include ../ip/comparator.spice
.include ../ip/dacarray.spice
.include ../ip/daccell.spice
.include ../ip/dacpcomp.spice
.include ../ip/dumpbuf.spice
.include ../ip/retime.spice
.include ../ip/clkbuf.spice

.param vdd=1.2 vddd=1.2
.param tclk=6.25n vcmin=0.90 dv1=0.1 dv2=0.1
.csparam tclk={tclk}
.csparam dv1={dv1}
.csparam dv2={dv2}

* ----------------------------------------------------------------------------
* Supplies, reference, clock and input
* ----------------------------------------------------------------------------

vdda   vdda_s 0 {vdd}
rdda   vdda_s vdda 0.5
vddd   vddd_s 0 {vddd}
rddd   vddd_s vddd 0.5
vpd    pd 0 0
vref   vref_s 0 0.6
rref   vref_s vref 1k

* 160 MHz, 50 ps edges, rising edge n at n T
vclk   clk_s 0 pulse(0 {vddd} {tclk-25p} 50p 50p {tclk/2-50p} {tclk})
rclk   clk_s clk 50

* input held at its common mode through the driver's impedance
vinp   inp_s 0 {vcmin}
vinn   inn_s 0 {vcmin}
rinp   inp_s inp 50
rinn   inn_s inn 50

* trim code 1 on both integrators
vt1    t1_s 0 {vddd}
rt10   t1_s trim1_0 1k
rt20   t1_s trim2_0 1k
rt11   0 trim1_1 1k
rt21   0 trim2_1 1k

* Codes 3 and 4 in turn, so the mean differential DAC current is zero over
* two cycles. sel moves 1 ns after the rising edge, as from the logic.
vsel1  sel_hi 0 {vddd}
vsel0  sel_lo 0 0
vsel3  sel3_s 0 pulse(0 {vddd} {tclk+1n} 50p 50p {tclk-50p} {2*tclk})
rsel0  sel_hi sel0 1k
rsel1  sel_hi sel1 1k
rsel2  sel_hi sel2 1k
rsel3  sel3_s sel3 1k
rsel4  sel_lo sel4 1k
rsel5  sel_lo sel5 1k
rsel6  sel_lo sel6 1k

* ----------------------------------------------------------------------------
* Bias, references, clock path and flash
* ----------------------------------------------------------------------------

xbias  vdda 0 pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xvtoi  vdda 0 vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 t6 vtoi
xclk   vddd 0 clk pd ckc ck ckb ckl ckf clkbuf
xrt0   vddd 0 ck ckb sel0 sp_0 sn_0 sd_0 retime
xrt1   vddd 0 ck ckb sel1 sp_1 sn_1 sd_1 retime
xrt2   vddd 0 ck ckb sel2 sp_2 sn_2 sd_2 retime
xrt3   vddd 0 ck ckb sel3 sp_3 sn_3 sd_3 retime
xrt4   vddd 0 ck ckb sel4 sp_4 sn_4 sd_4 retime
xrt5   vddd 0 ck ckb sel5 sp_5 sn_5 sd_5 retime
xrt6   vddd 0 ck ckb sel6 sp_6 sn_6 sd_6 retime
cckl   ckl 0 2f
cckf   ckf 0 2f

xlad   0 t0 t1 t2 t3 t4 t5 t6 ladder
xcmp0  vddd 0 ckc v2p v2n t0 t6 q0 qb0 comparator
xcmp1  vddd 0 ckc v2p v2n t1 t5 q1 qb1 comparator
xcmp2  vddd 0 ckc v2p v2n t2 t4 q2 qb2 comparator
xcmp3  vddd 0 ckc v2p v2n t3 t3 q3 qb3 comparator
xcmp4  vddd 0 ckc v2p v2n t4 t2 q4 qb4 comparator
xcmp5  vddd 0 ckc v2p v2n t5 t1 q5 qb5 comparator
xcmp6  vddd 0 ckc v2p v2n t6 t0 q6 qb6 comparator
cq0    q0 0 2f
cq1    q1 0 2f
cq2    q2 0 2f
cq3    q3 0 2f
cq4    q4 0 2f
cq5    q5 0 2f
cq6    q6 0 2f

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

xgm1   vdda 0 inp inn v1p v1n vcm1 ib_gm1 pd gm1
xgm3   vdda 0 v2n v2p v1p v1n ib_gm3 pd gm3
xc1p   v1p 0 trim1_0 trim1_1 captrim cnom=9.9p
xc1n   v1n 0 trim1_0 trim1_1 captrim cnom=9.9p
xgm2   vdda 0 v1p v1n v2p v2n vcm1 t3 ib_gm2 pd gm2
xc2p   v2p 0 trim2_0 trim2_1 captrim cnom=0.80p
xc2n   v2n 0 trim2_0 trim2_1 captrim cnom=0.80p

* The differential voltage of each integrator is held by a floating source,
* so the common mode stays with its own CMFB.
vf1    v1p v1n dc {dv1/2} ac 1
vf2    v2p v2n dc {-dv2/2} ac 1

* ----------------------------------------------------------------------------
* DACs
* ----------------------------------------------------------------------------

xarr   vgdac 0
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      ns2_0 ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6 dacarray

xs1_0  v1p v1n dump1 ns1_0 sp_0 sn_0 sd_0 vgdac vcdac 0 daccell units=3
xs1_1  v1p v1n dump1 ns1_1 sp_1 sn_1 sd_1 vgdac vcdac 0 daccell units=3
xs1_2  v1p v1n dump1 ns1_2 sp_2 sn_2 sd_2 vgdac vcdac 0 daccell units=3
xs1_3  v1p v1n dump1 ns1_3 sp_3 sn_3 sd_3 vgdac vcdac 0 daccell units=3
xs1_4  v1p v1n dump1 ns1_4 sp_4 sn_4 sd_4 vgdac vcdac 0 daccell units=3
xs1_5  v1p v1n dump1 ns1_5 sp_5 sn_5 sd_5 vgdac vcdac 0 daccell units=3
xs1_6  v1p v1n dump1 ns1_6 sp_6 sn_6 sd_6 vgdac vcdac 0 daccell units=3
xpc1   vdda v1p v1n dump1 vgpc vcpc ck ckb dacpcomp units=3
xdb1   vdda 0 dump1 vcm1 ib_dmp1 pd dumpbuf

xs2_0  v2p v2n dump2 ns2_0 sp_0 sn_0 sd_0 vgdac vcdac 0 daccell units=1
xs2_1  v2p v2n dump2 ns2_1 sp_1 sn_1 sd_1 vgdac vcdac 0 daccell units=1
xs2_2  v2p v2n dump2 ns2_2 sp_2 sn_2 sd_2 vgdac vcdac 0 daccell units=1
xs2_3  v2p v2n dump2 ns2_3 sp_3 sn_3 sd_3 vgdac vcdac 0 daccell units=1
xs2_4  v2p v2n dump2 ns2_4 sp_4 sn_4 sd_4 vgdac vcdac 0 daccell units=1
xs2_5  v2p v2n dump2 ns2_5 sp_5 sn_5 sd_5 vgdac vcdac 0 daccell units=1
xs2_6  v2p v2n dump2 ns2_6 sp_6 sn_6 sd_6 vgdac vcdac 0 daccell units=1
xpc2   vdda v2p v2n dump2 vgpc2 vcpc2 ck ckb dacpcomp units=4
xdb2   vdda 0 dump2 t3 ib_dmp2 pd dumpbuf

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vf1) i(vf2) v(v1p) v(v1n) v(v2p) v(v2n) v(dump1) v(dump2)

* Node capacitance per side from the admittance that each source sees,
* which is C/2 for the two sides in series.
op
alter vf2 acmag=0
ac lin 1 5meg 5meg
let c1 = 2*abs(imag(i(vf1)))/(2*pi*5e6)
set c1 = $&c1
alter vf1 acmag=0
alter vf2 acmag=1
ac lin 1 5meg 5meg
let c2 = 2*abs(imag(i(vf2)))/(2*pi*5e6)
set c2 = $&c2

* Three runs from the operating point, each in its clocked steady state
* after four cycles: v1 at +dv1/2 and -dv1/2, then v2 from -dv2/2 to
* +dv2/2 with v1 held. A step inside one run left a slow tail from Gm1's
* cascode boosters for more than ten cycles. The mean of whole cycles needs
* only reltol 1e-3 (within 1% of a run at 1e-4, tt), which halves the time.
option reltol=1e-3
let tstop = 10*$&tclk
let tmeas = 4*$&tclk
set tstop = $&tstop
set tmeas = $&tmeas
tran 50p $tstop
meas tran i1 avg i(vf1) from=$tmeas to=$tstop
let vcm1 = (v(v1p) + v(v1n))/2
meas tran cm1_pp pp vcm1 from=$tmeas to=$tstop
meas tran dump1_av avg v(dump1) from=$tmeas to=$tstop
set ia1 = $&i1
set cm1 = $&cm1_pp
set dmp1 = $&dump1_av

let vneg = -$&dv1/2
alter vf1 dc = $&vneg
tran 50p $tstop
meas tran i1 avg i(vf1) from=$tmeas to=$tstop
meas tran i2 avg i(vf2) from=$tmeas to=$tstop
set ib1 = $&i1
set ib2 = $&i2

let vpos = $&dv2/2
alter vf2 dc = $&vpos
tran 50p $tstop
meas tran i2 avg i(vf2) from=$tmeas to=$tstop
let vcm2 = (v(v2p) + v(v2n))/2
meas tran cm2_pp pp vcm2 from=$tmeas to=$tstop
meas tran dump2_av avg v(dump2) from=$tmeas to=$tstop

* The source carries g dv / 2 for a conductance g on each side.
let g1 = 2*($ib1 - $ia1)/$&dv1
let g2 = 2*($ib2 - i2)/$&dv2
let int1_leak = g1*$&tclk/$c1
let int2_leak = g2*$&tclk/$c2
let int1_g_us = g1*1e6
let int2_g_us = g2*1e6
let int1_c_pf = $c1*1e12
let int2_c_pf = $c2*1e12
let v1_ripple_mv = $cm1*1e3
let v2_ripple_mv = cm2_pp*1e3
let dump1_v = $dmp1
let dump2_v = dump2_av
print int1_leak int2_leak int1_g_us int2_g_us int1_c_pf int2_c_pf
print v1_ripple_mv v2_ripple_mv dump1_v dump2_v
.endc
.end
