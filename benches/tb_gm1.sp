* tb_gm1.sp  --  Gm1 operating point, transconductance, common mode and current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/gm1.spice
.include ../ip/vtoi.spice
.include ../ip/ladder.spice
.include ../ip/gm2.spice
.include ../ip/captrim.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.90

* ----------------------------------------------------------------------------
* supplies, bias blocks and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdda2 vdd2  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
* The bias blocks' other outputs are left open, and i_supply_ua holds the
* bias block of that supply.
xbias vdda  0     pd    ib1   nc1   nc2   nc3   nc4   nc5   bias
xbias2 vdd2 0     pd    nc6   ib2   nc7   nc8   nc9   nc10  bias

* ----------------------------------------------------------------------------
* ladder from the V-to-I, whose centre tap is Gm2's common-mode reference
* ----------------------------------------------------------------------------
vref  vref_s 0    0.6
rref  vref_s vref 1k
vdda5 vdd5  0     {vdd}
xbiasv vdd5 0     pd    nc11  nc12  nc13  ibv   nc14  nc15  bias
xvtoi vdd5  0     vref  pd    ibv   vgdac vcdac vgpc  vcpc  vgpc2 vcpc2 vgkeep vgkeep2
+     p1s   p1c   p2s   p2c   t6    vtoi
xlad  0     t0    t1    t2    t3    t4    t5    t6    ladder

* ----------------------------------------------------------------------------
* input through 100 Ohm per side, unit differential AC
* ----------------------------------------------------------------------------
vinp  sp    0     dc {vcm} ac 0.5
vinn  sn    0     dc {vcm} ac -0.5
rinp  sp    inp   100
rinn  sn    inn   100

* ----------------------------------------------------------------------------
* Gm1 into C1 and the Gm2 input; a 10 nF path shorts v1 for AC only
* ----------------------------------------------------------------------------
xgm1  vdda  0     inp   inn   v1p   v1n   vcm1  ib1   pd  gm1
xc1p  v1p   0     vddd  0     captrim cnom=9.9p
xc1n  v1n   0     vddd  0     captrim cnom=9.9p
xgm2  vdd2  0     v1p   v1n   v2p   v2n   vcm1  t3    ib2   pd  gm2
xc2p  v2p   0     vddd  0     captrim cnom=1.11p fixed=0.30
xc2n  v2n   0     vddd  0     captrim cnom=1.11p fixed=0.30
vsp   v1p   acp   0
vsn   v1n   acn   0
cacp  acp   0     10n
cacn  acn   0     10n

.control
set num_threads=1
option method=gear reltol=1e-4
save v(v1p) v(v1n) v(vcm1) v(v2p) v(t3) v(xgm1.fp) v(xgm1.sp) v(xgm1.xp) v(ib1) v(xgm1.vcp) v(xgm1.gkp) v(xgm1.vxr) v(xgm1.cmx) v(xgm1.ta2) i(vdda) i(vsp) i(vsn)
tran 1n 2u

* operating point at the end of a settled transient
meas tran v1_cm   find v(v1p)      at=2u
meas tran v1n_dc  find v(v1n)      at=2u
meas tran vcm1    find v(vcm1)     at=2u
meas tran v_fold  find v(xgm1.fp)  at=2u
meas tran v_src   find v(xgm1.sp)  at=2u
meas tran v_sink  find v(xgm1.xp)  at=2u
meas tran v_ib    find v(ib1)      at=2u
meas tran v_casp  find v(xgm1.vcp) at=2u
meas tran v_boost find v(xgm1.gkp) at=2u
meas tran v_xref  find v(xgm1.vxr) at=2u
meas tran v_cmx   find v(xgm1.cmx) at=2u
meas tran v_stail find v(xgm1.ta2) at=2u
meas tran i_vdda  avg i(vdda) from=1.5u to=2u
meas tran v2_cm   find v(v2p)      at=2u
meas tran vcm2    find v(t3)       at=2u
let cm_error_mv = (v1_cm - vcm1) * 1000
let i_supply_ua = -i_vdda * 1e6
let headroom_fold_v = v_fold - v1_cm
let v2_cm_error_mv = (v2_cm - vcm2) * 1000
print cm_error_mv i_supply_ua headroom_fold_v v2_cm_error_mv

* transconductance at 1 MHz, outputs shorted for AC
ac lin 1 1meg 1meg
let gm1_ms = abs(i(vsp) - i(vsn)) * 1000
print gm1_ms
.endc
.end
