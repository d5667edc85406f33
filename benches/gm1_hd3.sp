* gm1_hd3.sp  --  Gm1 third harmonic at -3 dBFS and 1 MHz, loaded as in the loop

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
.param vcm=0.90 vpeak=0.106 fin=1meg

* ----------------------------------------------------------------------------
* supplies, bias currents and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
ib1   vdda  ib1   10u
ib2   vdda  ib2   10u
ib3   vdda  ib3   10u

* ----------------------------------------------------------------------------
* input, -3 dBFS differential through 100 Ohm per side
* ----------------------------------------------------------------------------
vinp  sp    0     sin({vcm} {vpeak} {fin})
vinn  sn    0     sin({vcm} {-vpeak} {fin})
rinp  sp    inp   100
rinn  sn    inn   100

* ----------------------------------------------------------------------------
* first integrator with its loop loads
* ----------------------------------------------------------------------------
xgm1  vdda  0     inp   inn   v1p   v1n   vcm1  ib1   pd  gm1
xc1p  v1p   0     vddd  0     captrim cnom=9.9p
xc1n  v1n   0     vddd  0     captrim cnom=9.9p
xrl   v1p   v1n   0     rppd  w=1u l=21.5u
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

* second integrator held small by a resistor, so Gm3 stays linear
xgm2  vdda  0     v1p   v1n   v2p   v2n   vcm2  ib2   pd  gm2
xc2p  v2p   0     vddd  0     captrim cnom=1.17p
xc2n  v2n   0     vddd  0     captrim cnom=1.17p
xr2   v2p   v2n   0     rppd  w=1u l=3.6u
xgm3  vdda  0     v2n   v2p   v1p   v1n   ib3   pd  gm3

.control
set num_threads=1
option method=gear reltol=1e-4
save v(v1p) v(v1n)
tran 1n 4u 0 1n

* harmonic amplitudes over the last two whole periods
let v1d = v(v1p) - v(v1n)
let c1 = v1d * cos(2*pi*1e6*time)
let s1 = v1d * sin(2*pi*1e6*time)
let c3 = v1d * cos(6*pi*1e6*time)
let s3 = v1d * sin(6*pi*1e6*time)
meas tran a1 integ c1 from=2u to=4u
meas tran b1 integ s1 from=2u to=4u
meas tran a3 integ c3 from=2u to=4u
meas tran b3 integ s3 from=2u to=4u
let v1_peak = sqrt(a1^2 + b1^2) / 1u
let hd3_dbc = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
print v1_peak hd3_dbc
.endc
.end
