* gm1_hd3.sp  --  Gm1 third harmonic at -3 dBFS and 1 MHz, loaded as in the loop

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
.param vcm=0.90 vpeak=0.106 fin=1meg

* ----------------------------------------------------------------------------
* supplies, reference and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
vrefs vrefs 0     0.60
rref  vrefs vref  1k

* ----------------------------------------------------------------------------
* input, -3 dBFS differential through 100 Ohm per side
* ----------------------------------------------------------------------------
vinp  sp    0     sin({vcm} {vpeak} {fin})
vinn  sn    0     sin({vcm} {-vpeak} {fin})
rinp  sp    inp   100
rinn  sn    inn   100

* ----------------------------------------------------------------------------
* both integrators with their loop loads
* ----------------------------------------------------------------------------
* The DAC cells are held in their return-to-zero state (sd high) and the
* compensation with ck high, which a 1 MHz tone cannot tell from the pulsed
* loop apart from the switched charge. v2 is loaded by 0.94 kOhm, which keeps
* Gm3 in its linear range.
*
* v1 is loaded so that it swings as the loop's own v1 does at -3 dBFS, 162 mV
* peak differential at tt (162.1 mV, 0.540 V to 0.702 V on v1p, whole
* modulator on transistors, model_match transient of the CI run of revision
* cb7115e, cycles 64 to 128). With Gm1 at 0.4975 mS (tb_gm1, tt) and C1 at
* 9.9 pF a side with its loads, the differential load must have
*   |1/Rl + j w C1/2| = (Gm1/2) vin / v1 = 0.249 mS x 0.212 V / 0.162 V = 325.5 uS
*   1/Rl = sqrt(325.5^2 - 31.1^2) uS = 324.0 uS, Rl = 3.09 kOhm
* which is 11.7 um of rppd at 260 Ohm/sq plus its two 35 Ohm heads. That read
* 160.6 mV at tt, so the resistor is 11.8 um (3.12 kOhm), 161.9 mV at tt (hand
* runs, 2026-12-22). It stays the same at every corner and moves with the kit.
xcore vdda 0 vddd inp inn vref pd vddd 0 vddd 0 v1p v1n v2p v2n vcm1 vcm2
+     t0 t1 t2 t3 t4 t5 t6 0 0 vddd vddd 0 hodrin_core
xfl   vddd 0 v2p v2n t0 t1 t2 t3 t4 t5 t6 flash_idle
xrl   v1p   v1n   0     rppd  w=1u l=11.8u
xr2   v2p   v2n   0     rppd  w=1u l=3.6u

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
meas tran v1_high max v(v1p) from=2u to=4u
meas tran v1_low min v(v1p) from=2u to=4u
let v1_peak = sqrt(a1^2 + b1^2) / 1u
let hd3_dbc = 10 * log10((a3^2 + b3^2) / (a1^2 + b1^2))
print v1_peak v1_high v1_low hd3_dbc
.endc
.end
