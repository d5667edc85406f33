* cmfb.sp  --  common-mode loop gain and phase margin of both integrators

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

* Each loop is closed inside its block, so the loop gain L is taken from the
* response T of the output common mode to the reference pin, L = T / (1 - T).
* The pin feeds only the sense pairs and the dump buffer, whose node does not
* reach the outputs while the switches are held, so T is exactly L / (1 + L).
* The pin keeps its own DC through a 1 F coupling. The DAC cells sit in their
* return-to-zero state and the compensation with ck high.

* ----------------------------------------------------------------------------
* supplies, reference, input and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
vrefs vrefs 0     0.60
rrefa vrefs vrefa 1k
rrefb vrefs vrefb 1k
vins  ins   0     {vcm}
rina  ins   ina   100
rinb  ins   inb   100

* ----------------------------------------------------------------------------
* first integrator loop, injected at vcm1
* ----------------------------------------------------------------------------
xcorea vdda 0 vddd ina ina vrefa pd vddd 0 vddd 0 a1p a1n a2p a2n avcm1 avcm2
+      at0 at1 at2 at3 at4 at5 at6 0 0 vddd vddd 0 hodrin_core
xfla   vddd 0 a2p a2n at0 at1 at2 at3 at4 at5 at6 flash_idle
vac1  aac1  0     dc 0 ac 1
cac1  aac1  avcm1 1

* ----------------------------------------------------------------------------
* second integrator loop, injected at the ladder centre t3
* ----------------------------------------------------------------------------
xcoreb vdda 0 vddd inb inb vrefb pd vddd 0 vddd 0 b1p b1n b2p b2n bvcm1 bvcm2
+      bt0 bt1 bt2 bt3 bt4 bt5 bt6 0 0 vddd vddd 0 hodrin_core
xflb   vddd 0 b2p b2n bt0 bt1 bt2 bt3 bt4 bt5 bt6 flash_idle
vac2  aac2  0     dc 0 ac 1
cac2  aac2  bt3   1

.control
set num_threads=1
ac dec 20 1k 1g

let t1 = (v(a1p) + v(a1n)) / 2 / v(avcm1)
let l1 = t1 / (1 - t1)
let l1_mag = abs(l1)
let l1_deg = 180 / pi * cph(l1)
meas ac int1_ugf_hz when l1_mag=1 fall=1
meas ac int1_ph find l1_deg at=int1_ugf_hz
let int1_pm_deg = 180 + int1_ph
meas ac int1_dc_gain find l1_mag at=1k

let t2 = (v(b2p) + v(b2n)) / 2 / v(bt3)
let l2 = t2 / (1 - t2)
let l2_mag = abs(l2)
let l2_deg = 180 / pi * cph(l2)
meas ac int2_ugf_hz when l2_mag=1 fall=1
meas ac int2_ph find l2_deg at=int2_ugf_hz
let int2_pm_deg = 180 + int2_ph
meas ac int2_dc_gain find l2_mag at=1k

print int1_pm_deg int2_pm_deg
.endc
.end
