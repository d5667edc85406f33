* tb_vtoi.sp  --  V-to-I operating point, line voltages and currents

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
.csparam vdda={vdd}

* supplies, one source per block
vbias  vddb 0 {vdd}
vvtoi  vddv 0 {vdd}
vdac   vddc 0 {vdd}

* power-down, low until 3 us
vpd    pds  0 pwl(0 0 3u 0 3.00003u {vddd})
rpd    pds  pd 1k

* reference through its source impedance
vref   vrefs 0 0.6
rref   vrefs vref 1k

* bias with the other blocks' ib diodes
xbias  vddb 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xd1    ibgm1  ibgm1  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ibgm2  ibgm2  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ibgm3  ibgm3  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5    ibdmp1 ibdmp1 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6    ibdmp2 ibdmp2 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* unit under test
xvtoi  vddv 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c ilad vtoi

* ladder
vmlad  ilad t6 0
xlad   0 t0 t1 t2 t3 t4 t5 t6 ladder

* every unit and cell, outputs on v1 and v2 at their lowest, unit 0 of DAC2 measured
vv1    v1 0 0.50
vv2    v2 0 0.45
vhi    hi 0 {vddd}
xarr   vgdac 0
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      d2m ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray
vmeas  ns2_0 d2m 0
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

* compensation in its pulse phase, outputs at the top of their windows
vck    ck  0 0
vckb   ckb 0 {vddd}
vc1    c1  0 0.78
vc2    c2  0 0.90
vmeasp c1  c1p 0
xpc1   vddc c1p c1 c1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xpc2   vddc c2  c2 c2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 4u
meas tran unit      avg i(vmeas)       from=2u to=2.9u
meas tran pcomp     avg i(vmeasp)      from=2u to=2.9u
meas tran lad       avg i(vmlad)       from=2u to=2.9u
meas tran ibias     avg i(vbias)       from=2u to=2.9u
meas tran ivtoi     avg i(vvtoi)       from=2u to=2.9u
meas tran ibias_pd  avg i(vbias)       from=3.5u to=4u
meas tran ivtoi_pd  avg i(vvtoi)       from=3.5u to=4u
meas tran idac_pd   avg i(vdac)        from=3.5u to=4u
meas tran vfb       avg v(xvtoi.fb)    from=2u to=2.9u
meas tran vin       avg v(vref)        from=2u to=2.9u
meas tran vgd       avg v(vgdac)       from=2u to=2.9u
meas tran vcd       avg v(vcdac)       from=2u to=2.9u
meas tran vgp       avg v(vgpc)        from=2u to=2.9u
meas tran vns       avg v(ns2_0)       from=2u to=2.9u
meas tran vxp       avg v(xpc1.xp)     from=2u to=2.9u
meas tran vgd_pd    avg v(vgdac)       from=3.5u to=4u
meas tran vgp_pd    avg v(vgpc)        from=3.5u to=4u
let unit_ua        = unit*1e6
let pcomp_dac1_ua  = -pcomp*1e6
let ilad_ua        = lad*1e6
let offset_mv      = (vfb - vin)*1e3
let i_bias_ua      = -ibias*1e6
let i_vtoi_ua      = -ivtoi*1e6
let i_bias_pd_ua   = -ibias_pd*1e6
let i_vtoi_pd_ua   = -ivtoi_pd*1e6
let i_dac_pd_ua    = -idac_pd*1e6
let vgdac_v        = vgd
let vcdac_v        = vcd
let vgpc_v         = vgp
let unit_vds_v     = vns
let pcomp_vsd_v    = vdda - vxp
let vgdac_pd_v     = vgd_pd
let vgpc_pd_v      = vgp_pd
print unit_ua pcomp_dac1_ua ilad_ua offset_mv
print i_bias_ua i_vtoi_ua i_bias_pd_ua i_vtoi_pd_ua i_dac_pd_ua
print vgdac_v vcdac_v vgpc_v unit_vds_v pcomp_vsd_v vgdac_pd_v vgpc_pd_v
.endc
.end
