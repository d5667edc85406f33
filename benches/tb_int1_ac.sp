* tb_int1_ac.sp  --  first-integrator output resistance and gain A1 = Gm2 Rout1

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/ladder.spice
.include ../ip/gm1.spice
.include ../ip/gm2.spice
.include ../ip/gm3.spice
.include ../ip/captrim.spice
.include ../ip/dacarray.spice
.include ../ip/daccell.spice
.include ../ip/dacpcomp.spice
.include ../ip/dumpbuf.spice
.include ../ip/comparator.spice
.include core.inc

.param vdd=1.2 vddd=1.2
.param vcm=0.90

* ----------------------------------------------------------------------------
* supplies, reference, input and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
vrefs vrefs 0     0.60
rref  vrefs vref  1k
vinp  sp    0     {vcm}
vinn  sn    0     {vcm}
rinp  sp    inp   100
rinn  sn    inn   100

* ----------------------------------------------------------------------------
* both integrators, DAC cells in their return-to-zero state, ck high
* ----------------------------------------------------------------------------
xcore vdda 0 vddd inp inn vref pd vddd 0 vddd 0 v1p v1n v2p v2n vcm1 vcm2
+     t0 t1 t2 t3 t4 t5 t6 0 0 vddd vddd 0 hodrin_core
xfl   vddd 0 v2p v2n t0 t1 t2 t3 t4 t5 t6 flash_idle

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
