* tb_gm3.sp  --  Gm3 operating point, transconductance and third harmonic

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/gm3.spice

.param vdd=1.2 vddd=1.2
.param vcm2=0.66 vcm1=0.60 vpeak=0.0855 fin=1meg

* ----------------------------------------------------------------------------
* supplies and bias blocks
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdda2 vdd2  0     {vdd}
vpd   pd    0     0
* The bias blocks' other outputs are left open, and i_supply_ua holds the
* bias block of that supply.
xbias vdda  0     pd    nc1   nc2   ib3   nc3   nc4   nc5   bias
xbiash vdd2 0     pd    nc6   nc7   ib3h  nc8   nc9   nc10  bias

* ----------------------------------------------------------------------------
* v2 through 1 kOhm per side: unit AC, and 171 mV peak differential at 1 MHz
* ----------------------------------------------------------------------------
vinp  sp    0     dc {vcm2} ac 0.5
vinn  sn    0     dc {vcm2} ac -0.5
rinp  sp    inp   1k
rinn  sn    inn   1k
vsinp tp    0     sin({vcm2} {vpeak} {fin})
vsinn tn    0     sin({vcm2} {-vpeak} {fin})
rtp   tp    itp   1k
rtn   tn    itn   1k

* ----------------------------------------------------------------------------
* outputs held at the v1 common mode, as gm1 holds them
* ----------------------------------------------------------------------------
xgm3  vdda  0     inp   inn   o3p   o3n   ib3   pd  gm3
vop   o3p   0     {vcm1}
von   o3n   0     {vcm1}
xgm3h vdd2  0     itp   itn   h3p   h3n   ib3h  pd  gm3
vhp   h3p   0     {vcm1}
vhn   h3n   0     {vcm1}
Cwp   o3p   0     0.1p
Cwn   o3n   0     0.1p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xgm3.sp) v(xgm3.d1) v(ib3) i(vdda) i(vop) i(von) i(vhp) i(vhn)
tran 2n 4u 0 2n

* operating point and current into v1
meas tran v_src   find v(xgm3.sp) at=0
meas tran v_mir   find v(xgm3.d1) at=0
meas tran v_ib    find v(ib3)     at=0
meas tran i_vdda  find i(vdda)    at=0
meas tran i_out   find i(vop)     at=0
let i_supply_ua = -i_vdda * 1e6
let i_out_ua = i_out * 1e6
print i_supply_ua i_out_ua

* third harmonic of the differential output current, last two periods
let id = i(vhp) - i(vhn)
let c1 = id * cos(2*pi*1e6*time)
let s1 = id * sin(2*pi*1e6*time)
let c3 = id * cos(6*pi*1e6*time)
let s3 = id * sin(6*pi*1e6*time)
meas tran a1 integ c1 from=2u to=4u
meas tran b1 integ s1 from=2u to=4u
meas tran a3 integ c3 from=2u to=4u
meas tran b3 integ s3 from=2u to=4u
let i1_ua = sqrt(a1^2 + b1^2) / 1u * 1e6
let gm3_hd3_dbc = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
let gm3_hd3_dbfs = 20 * log10(sqrt(a3^2 + b3^2) / 1u / 150u)
print i1_ua gm3_hd3_dbc gm3_hd3_dbfs

* transconductance at 1 MHz
ac lin 1 1meg 1meg
let gm3_us = abs(i(vop) - i(von)) * 1e6
print gm3_us
.endc
.end
