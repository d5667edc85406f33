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
.include ../ip/flashclk.spice

.param vdd=1.2 vddd=1.2
.param tclk=6.25n vcmin=0.90

* Points K = 0, 1 and 2 at -1, 0 and +1 of the swing, v1 and v2 with the
* same sign, each read over 40 mV differential about it. The single-ended
* ranges of the modulator bench over codes 65 to 128 span at most 0.136 V on
* v1 (ss_cold) and 0.241 V on v2 (tt), which bounds the differential swing.
* The swings add 12 mV to 15 mV a side for the offset between the middle of
* those ranges and the bench's own common mode (13 mV on v2 at tt), so that
* each side also reaches the ranges' ends. With v1 and v2 of the same sign,
* the NMOS cascode of Gm2 on the low side of v2 carries the larger share of
* the pair current.
.param swing1=0.16 swing2=0.27 delta=0.04
.csparam tclk={tclk}
.csparam swing1={swing1}
.csparam swing2={swing2}
.csparam delta={delta}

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
xvtoi  vdda 0 vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi
xclk   vddd 0 clk pd ckc ck ckb ckl clkbuf
xrt0   vddd 0 ck ckb sel0 sp_0 sn_0 sd_0 retime
xrt1   vddd 0 ck ckb sel1 sp_1 sn_1 sd_1 retime
xrt2   vddd 0 ck ckb sel2 sp_2 sn_2 sd_2 retime
xrt3   vddd 0 ck ckb sel3 sp_3 sn_3 sd_3 retime
xrt4   vddd 0 ck ckb sel4 sp_4 sn_4 sd_4 retime
xrt5   vddd 0 ck ckb sel5 sp_5 sn_5 sd_5 retime
xrt6   vddd 0 ck ckb sel6 sp_6 sn_6 sd_6 retime
cckl   ckl 0 2f

xlad   0 t0 t1 t2 t3 t4 t5 t6 ladder
xcmp0  vddd 0 ckc v2p v2n t0 t6 q0 qb0 comparator
xcmp1  vddd 0 ckc v2p v2n t1 t5 q1 qb1 comparator
xcmp2  vddd 0 ckc v2p v2n t2 t4 q2 qb2 comparator
xcmp3  vddd 0 ckc v2p v2n t3 t3 q3 qb3 comparator
xcmp4  vddd 0 ckc v2p v2n t4 t2 q4 qb4 comparator
xcmp5  vddd 0 ckc v2p v2n t5 t1 q5 qb5 comparator
xcmp6  vddd 0 ckc v2p v2n t6 t0 q6 qb6 comparator
xfck   vddd 0 ckc t6 t0 t3 ckf flashclk
cckf   ckf 0 2f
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
xc2p   v2p 0 trim2_0 trim2_1 captrim cnom=1.11p fixed=0.30
xc2n   v2n 0 trim2_0 trim2_1 captrim cnom=1.11p fixed=0.30

* The differential voltage of each integrator is held by a floating source,
* so the common mode stays with its own CMFB.
vf1    v1p v1n dc 0 ac 1
vf2    v2p v2n dc 0 ac 1 pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* DACs
* ----------------------------------------------------------------------------

xarr   vgdac 0
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      ns2_0 ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray

xs1_0  v1p v1n dump1 ns1_0 sp_0 sn_0 sd_0 vgdac vcdac 0 daccell units=3
xs1_1  v1p v1n dump1 ns1_1 sp_1 sn_1 sd_1 vgdac vcdac 0 daccell units=3
xs1_2  v1p v1n dump1 ns1_2 sp_2 sn_2 sd_2 vgdac vcdac 0 daccell units=3
xs1_3  v1p v1n dump1 ns1_3 sp_3 sn_3 sd_3 vgdac vcdac 0 daccell units=3
xs1_4  v1p v1n dump1 ns1_4 sp_4 sn_4 sd_4 vgdac vcdac 0 daccell units=3
xs1_5  v1p v1n dump1 ns1_5 sp_5 sn_5 sd_5 vgdac vcdac 0 daccell units=3
xs1_6  v1p v1n dump1 ns1_6 sp_6 sn_6 sd_6 vgdac vcdac 0 daccell units=3
xpc1   vdda v1p v1n dump1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xdb1   vdda 0 dump1 vcm1 ib_dmp1 pd dumpbuf

xs2_0  v2p v2n dump2 ns2_0 sp_0 sn_0 sd_0 vgdac vcdac 0 daccell units=1
xs2_1  v2p v2n dump2 ns2_1 sp_1 sn_1 sd_1 vgdac vcdac 0 daccell units=1
xs2_2  v2p v2n dump2 ns2_2 sp_2 sn_2 sd_2 vgdac vcdac 0 daccell units=1
xs2_3  v2p v2n dump2 ns2_3 sp_3 sn_3 sd_3 vgdac vcdac 0 daccell units=1
xs2_4  v2p v2n dump2 ns2_4 sp_4 sn_4 sd_4 vgdac vcdac 0 daccell units=1
xs2_5  v2p v2n dump2 ns2_5 sp_5 sn_5 sd_5 vgdac vcdac 0 daccell units=1
xs2_6  v2p v2n dump2 ns2_6 sp_6 sn_6 sd_6 vgdac vcdac 0 daccell units=1
xpc2   vdda v2p v2n dump2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4
xdb2   vdda 0 dump2 t3 ib_dmp2 pd dumpbuf

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vf1) i(vf2) v(v1p) v(v1n) v(v2p) v(v2n) v(dump1) v(dump2)

* Node capacitance per side from the admittance that each source sees,
* which is C/2 for the two sides in series, at the common mode.
alter vf2 acmag=0
ac lin 1 5meg 5meg
let c1 = 2*abs(imag(i(vf1)))/(2*pi*5e6)
set c1 = $&c1
alter vf1 acmag=0
alter vf2 acmag=1
ac lin 1 5meg 5meg
let c2 = 2*abs(imag(i(vf2)))/(2*pi*5e6)
set c2 = $&c2

* ----------------------------------------------------------------------------
* Local conductance at each point
* ----------------------------------------------------------------------------

* Two runs a point, each from its own operating point. v1 sits delta/2
* below the point in the first and above it in the second, because a step
* of v1 inside a run leaves a tail from Gm1's cascode boosters of more than
* ten cycles (about three times the settled conductance over the three
* cycles after a 20 mV step, tt). v2 settles within a cycle, so each run
* steps it at 4.25 T, up in the first run and down in the second. Means are
* taken over cycle pairs 2-3 and 5-6, since codes 3 and 4 alternate, and the
* mirrored order cancels the slow drift of v2's common mode with the ladder.
* reltol 1e-3 is enough for these means. At tt the conductances at 0.14 V
* and 0.25 V came within 0.6% of a run at 1e-4, which took 1.6 times as long.
option reltol=1e-3
setplot const
let period = $&tclk
let first_from = 2*period
let first_to = 4*period
let second_from = 5*period
let second_to = 7*period
let step_at = 4.25*period
let step_end = step_at + 100p
let tstop = 7*period
set tstop = $&tstop

let g1_list = vector(3)
let g2_list = vector(3)
let k = 0
while k < 3
  let point1 = $&swing1*(k - 1)
  let point2 = $&swing2*(k - 1)
  let low1 = point1 - $&delta/2
  let high1 = point1 + $&delta/2
  let low2 = point2 - $&delta/2
  let high2 = point2 + $&delta/2

  alter vf1 dc = $&low1
  alter @vf2[pwl] = [ 0 $&low2 $&step_at $&low2 $&step_end $&high2 ]
  tran 50p $tstop
  meas tran i1_a avg i(vf1) from=$&first_from to=$&first_to
  meas tran i1_b avg i(vf1) from=$&second_from to=$&second_to
  meas tran i2_a avg i(vf2) from=$&first_from to=$&first_to
  meas tran i2_b avg i(vf2) from=$&second_from to=$&second_to
  if k = 1
    let vcm1 = (v(v1p) + v(v1n))/2
    let vcm2 = (v(v2p) + v(v2n))/2
    meas tran cm1_pp pp vcm1 from=$&first_from to=$&first_to
    meas tran cm2_pp pp vcm2 from=$&first_from to=$&first_to
    meas tran cm1_av avg vcm1 from=$&first_from to=$&first_to
    meas tran cm2_av avg vcm2 from=$&first_from to=$&first_to
    meas tran dump1_av avg v(dump1) from=$&first_from to=$&first_to
    meas tran dump2_av avg v(dump2) from=$&first_from to=$&first_to
    set ripple1 = $&cm1_pp
    set ripple2 = $&cm2_pp
    set mean1 = $&cm1_av
    set mean2 = $&cm2_av
    set dmp1 = $&dump1_av
    set dmp2 = $&dump2_av
  end
  set low_i1_a = $&i1_a
  set low_i1_b = $&i1_b
  set low_i2_a = $&i2_a
  set low_i2_b = $&i2_b

  alter vf1 dc = $&high1
  alter @vf2[pwl] = [ 0 $&high2 $&step_at $&high2 $&step_end $&low2 ]
  tran 50p $tstop
  meas tran i1_a avg i(vf1) from=$&first_from to=$&first_to
  meas tran i1_b avg i(vf1) from=$&second_from to=$&second_to
  meas tran i2_a avg i(vf2) from=$&first_from to=$&first_to
  meas tran i2_b avg i(vf2) from=$&second_from to=$&second_to

  * The source carries g dv / 2 for a conductance g on each side.
  let g1 = (($low_i1_a - i1_b) + ($low_i1_b - i1_a))/$&delta
  let g2 = (($low_i2_a - $low_i2_b) + (i2_b - i2_a))/$&delta
  let g1_list[k] = g1
  let g2_list[k] = g2
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let leak1 = g1_list*$&tclk/$c1
let leak2 = g2_list*$&tclk/$c2
let int1_leak_0 = leak1[0]
let int1_leak_1 = leak1[1]
let int1_leak_2 = leak1[2]
let int2_leak_0 = leak2[0]
let int2_leak_1 = leak2[1]
let int2_leak_2 = leak2[2]
let dv1_0 = -$&swing1
let dv1_1 = 0
let dv1_2 = $&swing1
let dv2_0 = -$&swing2
let dv2_1 = 0
let dv2_2 = $&swing2
let int1_leak = maximum(leak1)
let int2_leak = maximum(leak2)
let int1_g_us = maximum(g1_list)*1e6
let int2_g_us = maximum(g2_list)*1e6
let int1_c_pf = $c1*1e12
let int2_c_pf = $c2*1e12
let v1_ripple_mv = $ripple1*1e3
let v2_ripple_mv = $ripple2*1e3
let v1_cm_v = $mean1
let v2_cm_v = $mean2
let dump1_v = $dmp1
let dump2_v = $dmp2
print int1_leak int2_leak int1_g_us int2_g_us int1_c_pf int2_c_pf
print int1_leak_0 int1_leak_1 int1_leak_2 dv1_0 dv1_1 dv1_2
print int2_leak_0 int2_leak_1 int2_leak_2 dv2_0 dv2_1 dv2_2
print v1_ripple_mv v2_ripple_mv v1_cm_v v2_cm_v dump1_v dump2_v
.endc
.end
