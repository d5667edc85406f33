* tb_dac.sp  --  HRZ DAC cells, compensation and dump buffers into integrator loads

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
.param tclk=6.25n thalf={tclk/2} tedge=30p tover=20p
.param vcm1=0.64 vcm2=0.66
.csparam vddd={vddd}
.csparam tclk={tclk}

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vbias  vddb 0 {vdd}
vdac   vddc 0 {vdd}
vbuf   vddf 0 {vdd}
vpd    pd   0 0
vref   vrefs 0 0.6
rref   vrefs vref 1k

xbias  vddb 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xd1    ibgm1 ibgm1 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ibgm2 ibgm2 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ibgm3 ibgm3 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvtoi  vddb 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi
xlad   0 t0 t1 t2 t3 t4 t5 t6 ladder

* ----------------------------------------------------------------------------
* Clock and switch drives, make-before-break by tover on each side
* ----------------------------------------------------------------------------

* ck low is the pulse half
vck    cks  0 pulse({vddd} 0 {thalf} {tedge} {tedge} {thalf-tedge} {tclk})
vckb   ckbs 0 pulse(0 {vddd} {thalf} {tedge} {tedge} {thalf-tedge} {tclk})
rck    cks  ck  50
rckb   ckbs ckb 50

* steering: fixed p, fixed n, and a group that alternates between p and n
vsd    sds  0 pulse({vddd} 0 {thalf+tover} {tedge} {tedge} {thalf-2*tover-tedge} {tclk})
vspf   spfs 0 pulse(0 {vddd} {thalf-tover} {tedge} {tedge} {thalf+2*tover-tedge} {tclk})
vspa   spas 0 pulse(0 {vddd} {thalf-tover} {tedge} {tedge} {thalf+2*tover-tedge} {2*tclk})
vsna   snas 0 pulse(0 {vddd} {tclk+thalf-tover} {tedge} {tedge} {thalf+2*tover-tedge} {2*tclk})
vlow   low  0 0
rsd    sds  sd  100
rspf   spfs spf 100
rspa   spas spa 100
rsna   snas sna 100
vsp1   sp1s 0 pulse(0 {vddd} {thalf-tover} {tedge} {tedge} {thalf+2*tover-tedge} {tclk})
rsp1   sp1s sp1 100

* ----------------------------------------------------------------------------
* DAC1 and DAC2 with pulsed compensation into integrator loads
* ----------------------------------------------------------------------------

* integrator loads, C per side and a resistor standing for Rout and CMFB
xc1p   v1p 0 cap_cmim w=81.2u l=81.2u
xc1n   v1n 0 cap_cmim w=81.2u l=81.2u
r1p    v1p cm1 400k
r1n    v1n cm1 400k
xc2p   v2p 0 cap_cmim w=27.9u l=27.9u
xc2n   v2n 0 cap_cmim w=27.9u l=27.9u
r2p    v2p cm2 200k
r2n    v2n cm2 200k
vcm1   cm1s 0 {vcm1}
vcm2   cm2s 0 {vcm2}
rcm1   cm1s cm1 10k
rcm2   cm2s cm2 10k

* dump buffers on the integrators' common-mode references
xdb1   vddf 0 dump1 cm1 ibdmp1 pd dumpbuf
xdb2   vddf 0 dump2 cm2 ibdmp2 pd dumpbuf

xarr   vgdac 0
+      ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3 ns1_4 ns1_4 ns1_4
+      ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6 ns1_7 ns1_7 ns1_7
+      ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6 ns2_7
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray

* DAC1: cells 1-2 to p, 3-5 alternate, 6-7 to n
xc1_1  v1p v1n dump1 ns1_1 sp1 low sd vgdac vcdac 0 daccell units=3
xc1_2  v1p v1n dump1 ns1_2 spf low sd vgdac vcdac 0 daccell units=3
xc1_3  v1p v1n dump1 ns1_3 spa sna sd vgdac vcdac 0 daccell units=3
xc1_4  v1p v1n dump1 ns1_4 spa sna sd vgdac vcdac 0 daccell units=3
xc1_5  v1p v1n dump1 ns1_5 spa sna sd vgdac vcdac 0 daccell units=3
xc1_6  v1p v1n dump1 ns1_6 low spf sd vgdac vcdac 0 daccell units=3
xc1_7  v1p v1n dump1 ns1_7 low spf sd vgdac vcdac 0 daccell units=3
xpc1   vddc v1p v1n dump1 vgpc vcpc vgkeep ck ckb dacpcomp units=3

* DAC2: cells 1-2 to p, 3-5 alternate, 6-7 to n
xc2_1  v2p v2n dump2 ns2_1 spf low sd vgdac vcdac 0 daccell units=1
xc2_2  v2p v2n dump2 ns2_2 spf low sd vgdac vcdac 0 daccell units=1
xc2_3  v2p v2n dump2 ns2_3 spa sna sd vgdac vcdac 0 daccell units=1
xc2_4  v2p v2n dump2 ns2_4 spa sna sd vgdac vcdac 0 daccell units=1
xc2_5  v2p v2n dump2 ns2_5 spa sna sd vgdac vcdac 0 daccell units=1
xc2_6  v2p v2n dump2 ns2_6 low spf sd vgdac vcdac 0 daccell units=1
xc2_7  v2p v2n dump2 ns2_7 low spf sd vgdac vcdac 0 daccell units=1
xpc2   vddc v2p v2n dump2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4

* ----------------------------------------------------------------------------
* Static headroom and output resistance, one cell each, steered to p
* ----------------------------------------------------------------------------

* a second array, one DAC1 cell and one DAC2 cell in use, the rest held
vhi    hi 0 {vddd}
vhd    hd 0 0.5
vh1    h1 0 0.50
vh2    h2 0 0.45
vh1n   h1n 0 0.64
vh2n   h2n 0 0.66
xarrh  vgdac 0
+      nh1 nh1 nh1 hd hd hd hd hd hd hd hd hd
+      hd hd hd hd hd hd hd hd hd
+      nh2 hd hd hd hd hd hd
+      hd hd hd hd hd hd hd hd dacarray
xch1   h1  h1n h1n nh1 hi low low vgdac vcdac 0 daccell units=3
xch2   h2  h2n h2n nh2 hi low low vgdac vcdac 0 daccell units=1
vddh   vddh 0 {vdd}
vp1    p1 0 0.78
vp2    p2 0 0.90
vp1n   p1n 0 0.64
vp2n   p2n 0 0.66
xph1   vddh p1 p1n p1n vgpc vcpc vgkeep low hi dacpcomp units=3
xph2   vddh p2 p2n p2n vgpc2 vcpc2 vgkeep2 low hi dacpcomp units=4

* ----------------------------------------------------------------------------
* Keep-alive balance, every branch idle
* ----------------------------------------------------------------------------

* A third array under all fourteen cells in the return-to-zero state and both
* compensation sources on their dump switches. The integrator and dump nodes
* are held at the common modes through meters, which take what the CMFB and
* the dump buffers would.
vk1    k1 0 {vcm1}
vk2    k2 0 {vcm2}
vmk1p  k1 k1p 0
vmk1n  k1 k1n 0
vmk1d  k1 k1d 0
vmk2p  k2 k2p 0
vmk2n  k2 k2n 0
vmk2d  k2 k2d 0
xarrk  vgdac 0
+      nk1_1 nk1_1 nk1_1 nk1_2 nk1_2 nk1_2 nk1_3 nk1_3 nk1_3 nk1_4 nk1_4 nk1_4
+      nk1_5 nk1_5 nk1_5 nk1_6 nk1_6 nk1_6 nk1_7 nk1_7 nk1_7
+      nk2_1 nk2_2 nk2_3 nk2_4 nk2_5 nk2_6 nk2_7
+      hd hd hd hd hd hd hd hd dacarray
xk1_1  k1p k1n k1d nk1_1 low low hi vgdac vcdac 0 daccell units=3
xk1_2  k1p k1n k1d nk1_2 low low hi vgdac vcdac 0 daccell units=3
xk1_3  k1p k1n k1d nk1_3 low low hi vgdac vcdac 0 daccell units=3
xk1_4  k1p k1n k1d nk1_4 low low hi vgdac vcdac 0 daccell units=3
xk1_5  k1p k1n k1d nk1_5 low low hi vgdac vcdac 0 daccell units=3
xk1_6  k1p k1n k1d nk1_6 low low hi vgdac vcdac 0 daccell units=3
xk1_7  k1p k1n k1d nk1_7 low low hi vgdac vcdac 0 daccell units=3
xpk1   vddh k1p k1n k1d vgpc vcpc vgkeep hi low dacpcomp units=3
xk2_1  k2p k2n k2d nk2_1 low low hi vgdac vcdac 0 daccell units=1
xk2_2  k2p k2n k2d nk2_2 low low hi vgdac vcdac 0 daccell units=1
xk2_3  k2p k2n k2d nk2_3 low low hi vgdac vcdac 0 daccell units=1
xk2_4  k2p k2n k2d nk2_4 low low hi vgdac vcdac 0 daccell units=1
xk2_5  k2p k2n k2d nk2_5 low low hi vgdac vcdac 0 daccell units=1
xk2_6  k2p k2n k2d nk2_6 low low hi vgdac vcdac 0 daccell units=1
xk2_7  k2p k2n k2d nk2_7 low low hi vgdac vcdac 0 daccell units=1
xpk2   vddh k2p k2n k2d vgpc2 vcpc2 vgkeep2 hi low dacpcomp units=4

.option method=gear reltol=1e-4
.control
set num_threads=1

* headroom at the window edges and output resistance
op
let i1_low   = -i(vh1)
let i2_low   = -i(vh2)
let p1_high  = i(vp1)
let p2_high  = i(vp2)
let com1_v   = v(nh1)
let com2_v   = v(nh2)
let vds1_v   = v(xch1.xp)
let xp1_vsd  = v(vddh) - v(xph1.xp)
let xp2_vsd  = v(vddh) - v(xph2.xp)
let yp1_vsd  = v(xph1.xp) - v(xph1.yp)
let yp2_vsd  = v(xph2.xp) - v(xph2.yp)

* keep-alive sources less sinks on each output side, and the dump node's net
let keep1_diff_ua  = -(i(vmk1p) + i(vmk1n))/2*1e6
let keep2_diff_ua  = -(i(vmk2p) + i(vmk2n))/2*1e6
let dump1_net_ua   = -i(vmk1d)*1e6
let dump2_net_ua   = -i(vmk2d)*1e6
let keep1_sink_ua  = (@n.xk1_1.xmkeepp.nsg13_lv_nmos[ids] + @n.xk1_2.xmkeepp.nsg13_lv_nmos[ids] + @n.xk1_3.xmkeepp.nsg13_lv_nmos[ids] + @n.xk1_4.xmkeepp.nsg13_lv_nmos[ids] + @n.xk1_5.xmkeepp.nsg13_lv_nmos[ids] + @n.xk1_6.xmkeepp.nsg13_lv_nmos[ids] + @n.xk1_7.xmkeepp.nsg13_lv_nmos[ids])*1e6
let keep2_sink_ua  = (@n.xk2_1.xmkeepp.nsg13_lv_nmos[ids] + @n.xk2_2.xmkeepp.nsg13_lv_nmos[ids] + @n.xk2_3.xmkeepp.nsg13_lv_nmos[ids] + @n.xk2_4.xmkeepp.nsg13_lv_nmos[ids] + @n.xk2_5.xmkeepp.nsg13_lv_nmos[ids] + @n.xk2_6.xmkeepp.nsg13_lv_nmos[ids] + @n.xk2_7.xmkeepp.nsg13_lv_nmos[ids])*1e6
alter vh1 dc=0.64
alter vh2 dc=0.66
alter vp1 dc=0.64
alter vp2 dc=0.66
op
let dac1_cell_drop_pct = (1 - op1.i1_low/(-i(vh1)))*100
let dac2_cell_drop_pct = (1 - op1.i2_low/(-i(vh2)))*100
let pcomp1_drop_pct    = (1 - op1.p1_high/i(vp1))*100
let pcomp2_drop_pct    = (1 - op1.p2_high/i(vp2))*100
let i1_mid = -i(vh1)
let p1_mid = i(vp1)
alter vh1 dc=0.70
alter vp1 dc=0.70
op
let rout_cell1_mohm  = 0.06/(-i(vh1) - op2.i1_mid)/1e6
let rout_pcomp1_mohm     = 0.06/(op2.p1_mid - i(vp1))/1e6
let rout_pcomp1_avg_mohm = 2*rout_pcomp1_mohm
let rout_v1_mohm         = 2/(3.5/rout_cell1_mohm + 1/rout_pcomp1_mohm)
print op1.com1_v op1.vds1_v op1.com2_v op1.xp1_vsd op1.yp1_vsd op1.xp2_vsd op1.yp2_vsd
print op1.keep1_sink_ua op1.keep1_diff_ua op1.keep2_sink_ua op1.keep2_diff_ua op1.dump1_net_ua op1.dump2_net_ua
print op2.dac1_cell_drop_pct op2.dac2_cell_drop_pct op2.pcomp1_drop_pct op2.pcomp2_drop_pct
print rout_cell1_mohm rout_pcomp1_mohm rout_pcomp1_avg_mohm rout_v1_mohm

* HRZ operation from the settled operating point
alter vh1 dc=0.50
alter vp1 dc=0.78
tran 5p 100n
let t0 = 14*$&tclk
let t1 = 16*$&tclk
let t15 = 15.25*$&tclk
let t14 = 14.25*$&tclk
let tq0 = 14.4*$&tclk
let tq1 = 14.6*$&tclk
let vcm1w = (v(v1p) + v(v1n))/2
let vcm2w = (v(v2p) + v(v2n))/2
let vd1w  = v(v1p) - v(v1n)
meas tran cm1_pp pp vcm1w from=t0 to=t1
meas tran cm2_pp pp vcm2w from=t0 to=t1
meas tran d1_a   find vd1w at=t14
meas tran d1_b   find vd1w at=t1
meas tran d1_c   find vd1w at=t15
meas tran dmp_pp pp v(dump1) from=t0 to=t1
meas tran dmp2_pp pp v(dump2) from=t0 to=t1
meas tran dmp_av avg v(dump1) from=t0 to=t1
meas tran cm1_av avg v(cm1) from=t0 to=t1
meas tran isd    avg i(vsd)  from=t0 to=t1
meas tran qsp1   integ i(vsp1) from=tq0 to=tq1
meas tran idac   avg i(vdac) from=t0 to=t1
meas tran ibuf   avg i(vbuf) from=t0 to=t1
let cm1_ripple_mv       = cm1_pp*1e3
let cm2_ripple_mv       = cm2_pp*1e3
let dac1_step_mv        = (d1_c - d1_a)*1e3
let dac1_step_ideal_mv  = -2*63e-6*$&tclk/2/9.9e-12*1e3
let dump1_pp_mv         = dmp_pp*1e3
let dump2_pp_mv         = dmp2_pp*1e3
let dump1_offset_mv     = (dmp_av - cm1_av)*1e3
let pcomp_supply_ua     = -idac*1e6
let dumpbuf_supply_ua   = -ibuf*1e6/3
let sw_gate_dac1_ff     = -qsp1/$&vddd*1e15
print cm1_ripple_mv cm2_ripple_mv dac1_step_mv dac1_step_ideal_mv
print dump1_pp_mv dump2_pp_mv dump1_offset_mv pcomp_supply_ua dumpbuf_supply_ua sw_gate_dac1_ff
.endc
.end
