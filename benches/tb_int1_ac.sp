* tb_int1_ac.sp  --  first-integrator output resistance and gain A1 = Gm2 Rout1

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/gm1.spice
.include ../ip/gm2.spice
.include ../ip/gm3.spice
.include ../ip/captrim.spice
.include ../ip/daccell.spice
.include ../ip/dacpcomp.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.90

* ----------------------------------------------------------------------------
* supplies, bias and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
ib1   vdda  ib1   10u
ib2   vdda  ib2   10u
ib3   vdda  ib3   10u
vinp  sp    0     {vcm}
vinn  sn    0     {vcm}
rinp  sp    inp   100
rinn  sn    inn   100

* ----------------------------------------------------------------------------
* v1 with Gm1, Gm3 outputs, Gm2 inputs, C1 and DAC1
* ----------------------------------------------------------------------------
xgm1  vdda  0     inp   inn   v1p   v1n   vcm1  ib1   pd  gm1
xc1p  v1p   0     vddd  0     captrim cnom=9.9p
xc1n  v1n   0     vddd  0     captrim cnom=9.9p
xgm3  vdda  0     v2n   v2p   v1p   v1n   ib3   pd  gm3
xgm2  vdda  0     v1p   v1n   v2p   v2n   vcm2  ib2   pd  gm2
xc2p  v2p   0     vddd  0     captrim cnom=1.17p
xc2n  v2n   0     vddd  0     captrim cnom=1.17p

* DAC1 in its return-to-zero state (no clock here): 7 cells of 3 units
* steered to the dump node, unit currents as ideal sinks, compensation
* sources switched to the dump node
vdmp  dmp1  0     0.60
vgpc  vgpc  0     {vdd-0.43}
vcpc  vcpc  0     {vdd-0.64}
xdc1  v1p   v1n   dmp1  com1  0     0     vddd  0     daccell units=3
idc1  com1  0     42u
xdc2  v1p   v1n   dmp1  com2  0     0     vddd  0     daccell units=3
idc2  com2  0     42u
xdc3  v1p   v1n   dmp1  com3  0     0     vddd  0     daccell units=3
idc3  com3  0     42u
xdc4  v1p   v1n   dmp1  com4  0     0     vddd  0     daccell units=3
idc4  com4  0     42u
xdc5  v1p   v1n   dmp1  com5  0     0     vddd  0     daccell units=3
idc5  com5  0     42u
xdc6  v1p   v1n   dmp1  com6  0     0     vddd  0     daccell units=3
idc6  com6  0     42u
xdc7  v1p   v1n   dmp1  com7  0     0     vddd  0     daccell units=3
idc7  com7  0     42u
xdcp  vdda  v1p   v1n   dmp1  vgpc  vcpc  vddd  0     dacpcomp units=3

* differential test current into v1, and v2 shorted for AC through 1 F
iacp  0     v1p   dc 0 ac 1u
iacn  0     v1n   dc 0 ac -1u
vsp   v2p   acp   0
vsn   v2n   acn   0
cacp  acp   0     1
cacn  acn   0     1

.control
set num_threads=1
ac lin 1 100 100
let rout1_kohm = real((v(v1p) - v(v1n)) / 2u) / 1000
let gm2_us = abs((i(vsp) - i(vsn)) / (v(v1p) - v(v1n))) * 1e6
let a1 = rout1_kohm * 1000 * gm2_us * 1e-6
print rout1_kohm gm2_us a1
.endc
.end
