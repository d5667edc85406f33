* cmfb.sp  --  common-mode loop gain and phase margin of both integrators

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/gm1.spice
.include ../ip/gm2.spice
.include ../ip/gm3.spice
.include ../ip/captrim.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.90

* Each loop is closed inside its block, so the loop gain L is taken from the
* response T of the output common mode to the reference pin, L = T / (1 - T).
* The pin feeds only the sense pairs, so T is exactly L / (1 + L). The pin
* keeps its own DC through a 1 F coupling.

* ----------------------------------------------------------------------------
* supplies, bias and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
ib1   vdda  ib1   10u
ib2   vdda  ib2   10u
ib3   vdda  ib3   10u
ib4   vdda  ib4   10u
ib5   vdda  ib5   10u
ib6   vdda  ib6   10u
vinp  inp   0     {vcm}
vinn  inn   0     {vcm}

* ----------------------------------------------------------------------------
* first integrator loop, injected at vcm1
* ----------------------------------------------------------------------------
xga1  vdda  0     inp   inn   a1p   a1n   avcm1 ib1   pd  gm1
xca1p a1p   0     vddd  0     captrim cnom=9.9p
xca1n a1n   0     vddd  0     captrim cnom=9.9p
xcadp a1p   0     cap_cmim w=10u l=10u
xcadn a1n   0     cap_cmim w=10u l=10u
xga2  vdda  0     a1p   a1n   a2p   a2n   avcm2 ib2   pd  gm2
xca2p a2p   0     vddd  0     captrim cnom=1.17p
xca2n a2n   0     vddd  0     captrim cnom=1.17p
xga3  vdda  0     a2n   a2p   a1p   a1n   ib3   pd  gm3
vac1  aac1  0     dc 0 ac 1
cac1  aac1  avcm1 1

* ----------------------------------------------------------------------------
* second integrator loop, injected at vcm2
* ----------------------------------------------------------------------------
xgb1  vdda  0     inp   inn   b1p   b1n   bvcm1 ib4   pd  gm1
xcb1p b1p   0     vddd  0     captrim cnom=9.9p
xcb1n b1n   0     vddd  0     captrim cnom=9.9p
xgb2  vdda  0     b1p   b1n   b2p   b2n   bvcm2 ib5   pd  gm2
xcb2p b2p   0     vddd  0     captrim cnom=1.17p
xcb2n b2n   0     vddd  0     captrim cnom=1.17p
xcbdp b2p   0     cap_cmim w=6u  l=6u
xcbdn b2n   0     cap_cmim w=6u  l=6u
xgb3  vdda  0     b2n   b2p   b1p   b1n   ib6   pd  gm3
vac2  aac2  0     dc 0 ac 1
cac2  aac2  bvcm2 1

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

let t2 = (v(b2p) + v(b2n)) / 2 / v(bvcm2)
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
