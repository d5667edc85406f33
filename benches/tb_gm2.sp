* tb_gm2.sp  --  Gm2 operating point, transconductance and large-signal transfer

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/dacarray.spice
.include ../ip/ladder.spice
.include ../ip/gm2.spice
.include ../ip/gm3.spice
.include ../ip/captrim.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.63

* ----------------------------------------------------------------------------
* supplies, bias blocks and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdda4 vdd4  0     {vdd}
vdda3 vdd3  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
* The bias blocks' other outputs are left open, and i_supply_ua holds the
* bias block of that supply.
xbias vdda  0     pd    nc1   ib2   nc3   nc4   nc5   nc6   bias
xbias3 vdd3 0     pd    nc7   nc8   ib3   nc9   nc10  nc11  bias

* ----------------------------------------------------------------------------
* ladder from the V-to-I, whose centre tap is Gm2's common-mode reference
* ----------------------------------------------------------------------------
vref  vref_s 0    0.6
rref  vref_s vref 1k
xbiasv vdd5 0     pd    nc17  nc18  nc19  ibv   nc20  nc21  bias
vdda5 vdd5  0     {vdd}
xvtoi vdd5  0     vref  pd    ibv   vgdac vcdac vgpc  vcpc  vgpc2 vcpc2 vgkeep vgkeep2
+     p1s   p1c   p2s   p2c   t6    vtoi
* the unit array feeds the V-to-I's compensation lines; the DAC units sink
* from the V-to-I's own supply
xarr  vgdac 0
+     vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5
+     vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5 vdd5
+     p1s   p1s   p1c   p1c   p2s   p2s   p2c   p2c   dacarray
xlad  0     t0    t1    t2    t3    t4    t5    t6    ladder

* ----------------------------------------------------------------------------
* v1 and its common-mode reference at the common mode of gm1 at tt, from 5 kOhm
* per side like the first integrator
* ----------------------------------------------------------------------------
vinp  sp    0     dc {vcm} ac 0.5
vinn  sn    0     dc {vcm} ac -0.5
rinp  sp    inp   5k
rinn  sn    inn   5k
vcm1  cm1   0     {vcm}

* ----------------------------------------------------------------------------
* Gm2 into C2 and the Gm3 input; a 10 nF path shorts v2 for AC only
* ----------------------------------------------------------------------------
xgm2  vdda  0     inp   inn   v2p   v2n   cm1   t3    ib2   pd  gm2
xc2p  v2p   0     vddd  0     captrim cnom=1.11p fixed=0.30
xc2n  v2n   0     vddd  0     captrim cnom=1.11p fixed=0.30
xgm3  vdd3  0     v2n   v2p   o3p   o3n   ib3   pd  gm3
vo3p  o3p   0     {vcm}
vo3n  o3n   0     {vcm}
vsp   v2p   acp   0
vsn   v2n   acn   0
cacp  acp   0     10n
cacn  acn   0     10n

* copy with v2 held at the ladder's centre tap, for the DC transfer
vhcm  hc    0     {vcm}
vdif  hd    0     0
ehp   hp    hc    hd    0     0.5
ehn   hn    hc    hd    0     -0.5
rhp   hp    inhp  5k
rhn   hn    inhn  5k
xgm2h vdd4  0     inhp  inhn  v2hp  v2hn  cm1   t3    ib2h  pd  gm2
xbiash vdd4 0     pd    nc12  ib2h  nc13  nc14  nc15  nc16  bias
vhp   v2hp  0     0.64
vhn   v2hn  0     0.64

.control
set num_threads=1
option method=gear reltol=1e-4
save v(v2p) v(t3) v(xgm2.sp) v(xgm2.rd) v(xgm2.cmx) v(xgm2.nd) v(xgm2.ta2) i(vdda) i(vsp) i(vsn) i(vhp) i(vhn)
tran 1n 2u

* operating point at the end of a settled transient
meas tran v2_cm   find v(v2p)      at=2u
meas tran v_t3    find v(t3)       at=2u
meas tran v_src   find v(xgm2.sp)  at=2u
meas tran v_rep   find v(xgm2.rd)  at=2u
meas tran v_cmx   find v(xgm2.cmx) at=2u
meas tran v_ntail find v(xgm2.nd)  at=2u
meas tran v_stail find v(xgm2.ta2) at=2u
meas tran i_vdda  avg i(vdda) from=1.5u to=2u
let cm_error_mv = (v2_cm - v_t3) * 1000
let i_supply_ua = -i_vdda * 1e6
print cm_error_mv i_supply_ua

* transconductance at 1 MHz, outputs shorted for AC
ac lin 1 1meg 1meg
let gm2_us = abs(i(vsp) - i(vsn)) * 1e6
print gm2_us

* large-signal transfer over the v1 window, 0.2 V peak differential and beyond
dc vdif -0.3 0.3 0.01
let iout = i(vhp) - i(vhn)
let gain = deriv(iout) * 1e6
meas dc gm2_zero_us  find gain at=0
meas dc gm2_full_us  find gain at=0.2
meas dc gm2_neg_us   find gain at=-0.2
meas dc iout_full    find iout at=0.2
let iout_full_ua = iout_full * 1e6
let gm2_droop_pct = (1 - (gm2_full_us + gm2_neg_us) / (2 * gm2_zero_us)) * 100
print iout_full_ua gm2_droop_pct
.endc
.end
