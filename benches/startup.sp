* startup.sp  --  DAC unit current settling from pd and from a supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/dacunit.spice
.include ../ip/dacpcomp.spice

.param vdd=1.2 vddd=1.2
.param tpd=100n tramp=100n

* common loads: unit drains and compensation clock held in the pulse phase
vv1    v1  0 0.55
vv2    v2  0 0.55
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
xvtoip  vddp 0 vrefp pdp ibvtoip vgdacp vcdacp vgpcp vcpcp vgpc2p vcpc2p iladp vtoi
xladp   iladp 0 0 rppd w=1u l=47.4u b=0
xpc1p   vddp c1p c1p c1p vgpcp vcpcp ck ckb dacpcomp units=3
xpc2p   vddp c2p c2p c2p vgpc2p vcpc2p ck ckb dacpcomp units=4
vc1p    c1p 0 0.64
vc2p    c2p 0 0.66
vmp     v1 dp 0
xu1p    dp vgdacp vcdacp 0 dacunit
xu2p    v1 vgdacp vcdacp 0 dacunit
xu3p    v1 vgdacp vcdacp 0 dacunit
xu4p    v1 vgdacp vcdacp 0 dacunit
xu5p    v1 vgdacp vcdacp 0 dacunit
xu6p    v1 vgdacp vcdacp 0 dacunit
xu7p    v1 vgdacp vcdacp 0 dacunit
xu8p    v1 vgdacp vcdacp 0 dacunit
xu9p    v1 vgdacp vcdacp 0 dacunit
xu10p    v1 vgdacp vcdacp 0 dacunit
xu11p    v1 vgdacp vcdacp 0 dacunit
xu12p    v1 vgdacp vcdacp 0 dacunit
xu13p    v1 vgdacp vcdacp 0 dacunit
xu14p    v1 vgdacp vcdacp 0 dacunit
xu15p    v1 vgdacp vcdacp 0 dacunit
xu16p    v1 vgdacp vcdacp 0 dacunit
xu17p    v1 vgdacp vcdacp 0 dacunit
xu18p    v1 vgdacp vcdacp 0 dacunit
xu19p    v1 vgdacp vcdacp 0 dacunit
xu20p    v1 vgdacp vcdacp 0 dacunit
xu21p    v1 vgdacp vcdacp 0 dacunit
xu22p    v2 vgdacp vcdacp 0 dacunit
xu23p    v2 vgdacp vcdacp 0 dacunit
xu24p    v2 vgdacp vcdacp 0 dacunit
xu25p    v2 vgdacp vcdacp 0 dacunit
xu26p    v2 vgdacp vcdacp 0 dacunit
xu27p    v2 vgdacp vcdacp 0 dacunit
xu28p    v2 vgdacp vcdacp 0 dacunit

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
xvtoir  vddr 0 vrefr pdr ibvtoir vgdacr vcdacr vgpcr vcpcr vgpc2r vcpc2r iladr vtoi
xladr   iladr 0 0 rppd w=1u l=47.4u b=0
xpc1r   vddr c1r c1r c1r vgpcr vcpcr ck ckb dacpcomp units=3
xpc2r   vddr c2r c2r c2r vgpc2r vcpc2r ck ckb dacpcomp units=4
vc1r    c1r 0 0.64
vc2r    c2r 0 0.66
vmr     v1 dr 0
xu1r    dr vgdacr vcdacr 0 dacunit
xu2r    v1 vgdacr vcdacr 0 dacunit
xu3r    v1 vgdacr vcdacr 0 dacunit
xu4r    v1 vgdacr vcdacr 0 dacunit
xu5r    v1 vgdacr vcdacr 0 dacunit
xu6r    v1 vgdacr vcdacr 0 dacunit
xu7r    v1 vgdacr vcdacr 0 dacunit
xu8r    v1 vgdacr vcdacr 0 dacunit
xu9r    v1 vgdacr vcdacr 0 dacunit
xu10r    v1 vgdacr vcdacr 0 dacunit
xu11r    v1 vgdacr vcdacr 0 dacunit
xu12r    v1 vgdacr vcdacr 0 dacunit
xu13r    v1 vgdacr vcdacr 0 dacunit
xu14r    v1 vgdacr vcdacr 0 dacunit
xu15r    v1 vgdacr vcdacr 0 dacunit
xu16r    v1 vgdacr vcdacr 0 dacunit
xu17r    v1 vgdacr vcdacr 0 dacunit
xu18r    v1 vgdacr vcdacr 0 dacunit
xu19r    v1 vgdacr vcdacr 0 dacunit
xu20r    v1 vgdacr vcdacr 0 dacunit
xu21r    v1 vgdacr vcdacr 0 dacunit
xu22r    v2 vgdacr vcdacr 0 dacunit
xu23r    v2 vgdacr vcdacr 0 dacunit
xu24r    v2 vgdacr vcdacr 0 dacunit
xu25r    v2 vgdacr vcdacr 0 dacunit
xu26r    v2 vgdacr vcdacr 0 dacunit
xu27r    v2 vgdacr vcdacr 0 dacunit
xu28r    v2 vgdacr vcdacr 0 dacunit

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
let settle_pd_ns   = (lastp - tpd)*1e9
let settle_ramp_ns = (lastr - tramp)*1e9
let settle_ns      = max(settle_pd_ns, settle_ramp_ns)
let unit_final_ua  = finalp*1e6
print settle_pd_ns settle_ramp_ns settle_ns unit_final_ua
.endc
.end
