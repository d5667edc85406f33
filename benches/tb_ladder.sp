* tb_ladder.sp  --  threshold ladder: tap step, centre tap and settling

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/ladder.spice
.include ../ip/comparator.spice
.include ../ip/flashclk.spice
.include ../ip/dacarray.spice
.include ../ip/daccell.spice

.param vdd=1.2 vddd=1.2
.param tpd=200n

* ----------------------------------------------------------------------------
* Supplies, reference and power-down
* ----------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vpds   pds  0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
rpd    pds  pd 1k
vref   vrefs 0 0.6
rref   vrefs vref 1k

* ----------------------------------------------------------------------------
* Source: the V-to-I with its bias and the DAC gate line it drives
* ----------------------------------------------------------------------------
xbias  vdda 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xd1    ibgm1  ibgm1  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ibgm2  ibgm2  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ibgm3  ibgm3  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5    ibdmp1 ibdmp1 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6    ibdmp2 ibdmp2 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvtoi  vdda 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi

vv1    v1 0 0.62
vv2    v2 0 0.66
vlo    lo 0 0
xarr   vgdac 0
+      n1_0 n1_0 n1_0 n1_1 n1_1 n1_1 n1_2 n1_2 n1_2 n1_3 n1_3 n1_3
+      n1_4 n1_4 n1_4 n1_5 n1_5 n1_5 n1_6 n1_6 n1_6
+      n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray
xs1_0  v1 v1 v1 n1_0 lo lo vddd vgdac vcdac 0 daccell units=3
xs1_1  v1 v1 v1 n1_1 lo lo vddd vgdac vcdac 0 daccell units=3
xs1_2  v1 v1 v1 n1_2 lo lo vddd vgdac vcdac 0 daccell units=3
xs1_3  v1 v1 v1 n1_3 lo lo vddd vgdac vcdac 0 daccell units=3
xs1_4  v1 v1 v1 n1_4 lo lo vddd vgdac vcdac 0 daccell units=3
xs1_5  v1 v1 v1 n1_5 lo lo vddd vgdac vcdac 0 daccell units=3
xs1_6  v1 v1 v1 n1_6 lo lo vddd vgdac vcdac 0 daccell units=3
xs2_0  v2 v2 v2 n2_0 lo lo vddd vgdac vcdac 0 daccell units=1
xs2_1  v2 v2 v2 n2_1 lo lo vddd vgdac vcdac 0 daccell units=1
xs2_2  v2 v2 v2 n2_2 lo lo vddd vgdac vcdac 0 daccell units=1
xs2_3  v2 v2 v2 n2_3 lo lo vddd vgdac vcdac 0 daccell units=1
xs2_4  v2 v2 v2 n2_4 lo lo vddd vgdac vcdac 0 daccell units=1
xs2_5  v2 v2 v2 n2_5 lo lo vddd vgdac vcdac 0 daccell units=1
xs2_6  v2 v2 v2 n2_6 lo lo vddd vgdac vcdac 0 daccell units=1

* ----------------------------------------------------------------------------
* Ladder and its loads: the flash and the flash clock, clock held low
* ----------------------------------------------------------------------------
xdut   0 t0 t1 t2 t3 t4 t5 t6 ladder
xcmp0  vddd 0 lo v2 v2 t0 t6 q0 qb0 comparator
xcmp1  vddd 0 lo v2 v2 t1 t5 q1 qb1 comparator
xcmp2  vddd 0 lo v2 v2 t2 t4 q2 qb2 comparator
xcmp3  vddd 0 lo v2 v2 t3 t3 q3 qb3 comparator
xcmp4  vddd 0 lo v2 v2 t4 t2 q4 qb4 comparator
xcmp5  vddd 0 lo v2 v2 t5 t1 q5 qb5 comparator
xcmp6  vddd 0 lo v2 v2 t6 t0 q6 qb6 comparator
xfck   vddd 0 lo t6 t0 t3 ckf flashclk

* Gm2's two sense gates and dump buffer 2's input on t3, estimated
Ccm2   t3 0 30f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
save v(t0) v(t3) v(t6)
tran 1n 3u

* settled taps at the end of the run
meas tran t0_end find v(t0) at=3u
meas tran t3_end find v(t3) at=3u
meas tran t6_end find v(t6) at=3u
let tap_step_mv = (t6_end - t0_end)/3*1e3
let centre_v = t3_end
let top_v = t6_end
print tap_step_mv centre_v top_v

* Settling of the centre tap from pd falling. The time constant is taken
* from the error's fall from 20 mV to 2 mV, the modulator's code 65 and
* code 128 are 406 ns and 800 ns after pd.
let error = t3_end - v(t3)
meas tran t_20mv when error=20m fall=last
meas tran t_2mv when error=2m fall=last
meas tran t_1mv when error=1m fall=last
let tau_ns = (t_2mv - t_20mv)/ln(10)*1e9
let settle_1mv_ns = t_1mv*1e9 - 200
meas tran t3_code65 find v(t3) at=606n
meas tran t3_code128 find v(t3) at=1000n
let drift_mv = (t3_code128 - t3_code65)*1e3
print tau_ns settle_1mv_ns t3_code65 t3_code128 drift_mv
.endc
.end
