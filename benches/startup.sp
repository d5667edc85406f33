* startup.sp  --  DAC unit current settling from pd and from a supply ramp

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
.param tpd=100n tramp=100n

* common loads: cell outputs, steering held to p, compensation in its pulse phase
vv1    v1  0 0.55
vv2    v2  0 0.55
vhi    hi  0 {vddd}
vck    ck  0 0
vckb   ckb 0 {vddd}

* ----------------------------------------------------------------------------
* Copy p: supplies up, pd falls at tpd
* ----------------------------------------------------------------------------

vddp   vddp  0 {vdd}
vpdp   pdps  0 pwl(0 {vddd} {tpd} {vddd} {tpd+30p} 0)
rpdp   pdps  pdp 1k
vrefp  vrefps 0 0.6
rrefp  vrefps vrefp 1k
xbiasp  vddp 0 pdp ibgm1p ibgm2p ibgm3p ibvtoip ibdmp1p ibdmp2p bias
xd1p    ibgm1p  ibgm1p  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2p    ibgm2p  ibgm2p  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3p    ibgm3p  ibgm3p  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5p    ibdmp1p ibdmp1p 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6p    ibdmp2p ibdmp2p 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvtoip  vddp 0 vrefp pdp ibvtoip vgdacp vcdacp vgpcp vcpcp vgpc2p vcpc2p vgkeepp vgkeep2p
+       p1sp p1cp p2sp p2cp t6p vtoi
xladp   0 t0p t1p t2p t3p t4p t5p t6p ladder
xpc1p   vddp c1p c1p c1p vgpcp vcpcp vgkeepp ck ckb dacpcomp units=3
xpc2p   vddp c2p c2p c2p vgpc2p vcpc2p vgkeep2p ck ckb dacpcomp units=4
vc1p    c1p 0 0.64
vc2p    c2p 0 0.66

* every unit, keep-alive sink and cascode on the gate lines; unit 0 of DAC2 is measured
xarrp  vgdacp 0
+       ns1_0p ns1_0p ns1_0p ns1_1p ns1_1p ns1_1p ns1_2p ns1_2p ns1_2p ns1_3p ns1_3p ns1_3p
+       ns1_4p ns1_4p ns1_4p ns1_5p ns1_5p ns1_5p ns1_6p ns1_6p ns1_6p
+       dmp ns2_1p ns2_2p ns2_3p ns2_4p ns2_5p ns2_6p
+       p1sp p1sp p1cp p1cp p2sp p2sp p2cp p2cp dacarray
vmp    ns2_0p dmp 0
xs1_0p  v1 v1 v1 ns1_0p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs1_1p  v1 v1 v1 ns1_1p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs1_2p  v1 v1 v1 ns1_2p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs1_3p  v1 v1 v1 ns1_3p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs1_4p  v1 v1 v1 ns1_4p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs1_5p  v1 v1 v1 ns1_5p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs1_6p  v1 v1 v1 ns1_6p hi 0 0 vgdacp vcdacp 0 daccell units=3
xs2_0p  v2 v2 v2 ns2_0p hi 0 0 vgdacp vcdacp 0 daccell units=1
xs2_1p  v2 v2 v2 ns2_1p hi 0 0 vgdacp vcdacp 0 daccell units=1
xs2_2p  v2 v2 v2 ns2_2p hi 0 0 vgdacp vcdacp 0 daccell units=1
xs2_3p  v2 v2 v2 ns2_3p hi 0 0 vgdacp vcdacp 0 daccell units=1
xs2_4p  v2 v2 v2 ns2_4p hi 0 0 vgdacp vcdacp 0 daccell units=1
xs2_5p  v2 v2 v2 ns2_5p hi 0 0 vgdacp vcdacp 0 daccell units=1
xs2_6p  v2 v2 v2 ns2_6p hi 0 0 vgdacp vcdacp 0 daccell units=1

* ----------------------------------------------------------------------------
* Copy r: supplies and vref ramp from zero in 50 ns at tramp, pd low
* ----------------------------------------------------------------------------

vddr   vddr  0 pwl(0 0 {tramp} 0 {tramp+50n} {vdd})
vpdr   pdr   0 0
vrefr  vrefrs 0 pwl(0 0 {tramp} 0 {tramp+50n} 0.6)
rrefr  vrefrs vrefr 1k
xbiasr  vddr 0 pdr ibgm1r ibgm2r ibgm3r ibvtoir ibdmp1r ibdmp2r bias
xd1r    ibgm1r  ibgm1r  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2r    ibgm2r  ibgm2r  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3r    ibgm3r  ibgm3r  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5r    ibdmp1r ibdmp1r 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6r    ibdmp2r ibdmp2r 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvtoir  vddr 0 vrefr pdr ibvtoir vgdacr vcdacr vgpcr vcpcr vgpc2r vcpc2r vgkeepr vgkeep2r
+       p1sr p1cr p2sr p2cr t6r vtoi
xladr   0 t0r t1r t2r t3r t4r t5r t6r ladder
xpc1r   vddr c1r c1r c1r vgpcr vcpcr vgkeepr ck ckb dacpcomp units=3
xpc2r   vddr c2r c2r c2r vgpc2r vcpc2r vgkeep2r ck ckb dacpcomp units=4
vc1r    c1r 0 0.64
vc2r    c2r 0 0.66

* the same loads, switches driven from the ramping supply
xarrr  vgdacr 0
+       ns1_0r ns1_0r ns1_0r ns1_1r ns1_1r ns1_1r ns1_2r ns1_2r ns1_2r ns1_3r ns1_3r ns1_3r
+       ns1_4r ns1_4r ns1_4r ns1_5r ns1_5r ns1_5r ns1_6r ns1_6r ns1_6r
+       dmr ns2_1r ns2_2r ns2_3r ns2_4r ns2_5r ns2_6r
+       p1sr p1sr p1cr p1cr p2sr p2sr p2cr p2cr dacarray
vmr    ns2_0r dmr 0
xs1_0r  v1 v1 v1 ns1_0r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs1_1r  v1 v1 v1 ns1_1r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs1_2r  v1 v1 v1 ns1_2r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs1_3r  v1 v1 v1 ns1_3r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs1_4r  v1 v1 v1 ns1_4r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs1_5r  v1 v1 v1 ns1_5r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs1_6r  v1 v1 v1 ns1_6r vddr 0 0 vgdacr vcdacr 0 daccell units=3
xs2_0r  v2 v2 v2 ns2_0r vddr 0 0 vgdacr vcdacr 0 daccell units=1
xs2_1r  v2 v2 v2 ns2_1r vddr 0 0 vgdacr vcdacr 0 daccell units=1
xs2_2r  v2 v2 v2 ns2_2r vddr 0 0 vgdacr vcdacr 0 daccell units=1
xs2_3r  v2 v2 v2 ns2_3r vddr 0 0 vgdacr vcdacr 0 daccell units=1
xs2_4r  v2 v2 v2 ns2_4r vddr 0 0 vgdacr vcdacr 0 daccell units=1
xs2_5r  v2 v2 v2 ns2_5r vddr 0 0 vgdacr vcdacr 0 daccell units=1
xs2_6r  v2 v2 v2 ns2_6r vddr 0 0 vgdacr vcdacr 0 daccell units=1

.option method=gear reltol=1e-4
.csparam tpd={tpd}
.csparam tramp={tramp}
.control
set num_threads=1
tran 0.2n 1.6u
meas tran finalp avg i(vmp) from=1.4u to=1.6u
meas tran finalr avg i(vmr) from=1.4u to=1.6u
let errp = abs(i(vmp)/finalp - 1)
let errr = abs(i(vmr)/finalr - 1)
meas tran lastp when errp=0.01 cross=last
meas tran lastr when errr=0.01 cross=last
let settle_pd_ns   = (lastp - $&tpd)*1e9
let settle_ramp_ns = (lastr - $&tramp)*1e9
let settle_ns      = max(settle_pd_ns, settle_ramp_ns)
let unit_final_ua  = finalp*1e6
print settle_pd_ns settle_ramp_ns settle_ns unit_final_ua
.endc
.end
