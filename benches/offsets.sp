* offsets.sp  --  input-referred offsets of Gm1 and the seven comparators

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
.include ../ip/comparator.spice
.include ../ip/clkbuf.spice
.include ../ip/flashclk.spice

.param vdd=1.2 vddd=1.2
.param sweep=0.18 cycles=36
.csparam vhalf={vddd/2}
.csparam sweep={sweep}
.csparam cycles={cycles}

* ----------------------------------------------------------------------------
* supplies, reference and trim code 1
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vdd1  vddd  0     {vddd}
vpd   pd    0     0
vrefs vrefs 0     0.60
rref  vrefs vref  1k

* ----------------------------------------------------------------------------
* bias, V-to-I and ladder
* ----------------------------------------------------------------------------
* The DAC units sink from vdda in place of their cells, which the ladder
* current does not see; the ring units feed the compensation lines.
xbias vdda  0     pd    ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xvtoi vdda  0     vref  pd    ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi
xarr  vgdac 0     vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda
+      vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda  vdda
+      p1s   p1s   p1c   p1c   p2s   p2s   p2c   p2c   dacarray
xlad  0     t0    t1    t2    t3    t4    t5    t6    ladder

* ----------------------------------------------------------------------------
* Gm1 into C1, Gm2 and Gm3, v1 held by 5.6 kOhm and v2 by 0.94 kOhm
* ----------------------------------------------------------------------------
* The DAC cells and their compensation are left out: their keep-alive
* currents balance, and their own mismatch belongs to the DAC figures.
vinp  sp    0     0.90
vinn  sn    0     0.90
rinp  sp    inp   100
rinn  sn    inn   100
xgm1  vdda  0     inp   inn   v1p   v1n   vcm1  ib_gm1 pd  gm1
xgm3  vdda  0     v2n   v2p   v1p   v1n   ib_gm3 pd gm3
xc1p  v1p   0     vddd  0     captrim cnom=9.9p
xc1n  v1n   0     vddd  0     captrim cnom=9.9p
xgm2  vdda  0     v1p   v1n   v2p   v2n   vcm1  t3    ib_gm2 pd  gm2
xc2p  v2p   0     vddd  0     captrim cnom=1.11p fixed=0.30
xc2n  v2n   0     vddd  0     captrim cnom=1.11p fixed=0.30
xrl   v1p   v1n   0     rppd  w=1u l=21.5u
xr2   v2p   v2n   0     rppd  w=1u l=3.6u

* ----------------------------------------------------------------------------
* flash on the real ladder and clock buffer, one input ramp per comparator
* ----------------------------------------------------------------------------
* Each comparator sees its own differential ramp of +-90 mV about its nominal
* threshold (2k - 6) x 21.4 mV over 36 cycles, 5 mV a cycle, through the
* 1 kOhm and 1.17 pF of v2. The ramps ride on v2 itself, so the comparators
* work at the common mode that Gm2 gives v2 in the loop. The ramp holds the
* systematic part of up to 35 mV and four sigma more, and the step adds
* 1.4 mV rms, which moves a sigma near 12 mV by 0.7%. The output latches
* come out of the operating point near half supply and settle on the first
* edge, so a decision counts from 9 ns, after the second edge. A trip below
* the ramp's second step or above its top then fails its measure, so a
* sample outside the ramp never passes as a figure. The clock buffer's DAC and logic phases are left
* unloaded, which does not move the comparator phase.
vck   cks   0     pulse(0 {vddd} 0.5n 30p 30p 3.095n 6.25n)
rck   cks   clk   50
xclk  vddd  0     clk   pd    ckc   ck    ckb   ckl   clkbuf

vip0  ip0s  v2p   pwl(0 {-0.0643-sweep/2} {cycles*6.25n} {-0.0643+sweep/2})
vin0  in0s  v2n   pwl(0 {0.0643+sweep/2} {cycles*6.25n} {0.0643-sweep/2})
vip1  ip1s  v2p   pwl(0 {-0.0429-sweep/2} {cycles*6.25n} {-0.0429+sweep/2})
vin1  in1s  v2n   pwl(0 {0.0429+sweep/2} {cycles*6.25n} {0.0429-sweep/2})
vip2  ip2s  v2p   pwl(0 {-0.0214-sweep/2} {cycles*6.25n} {-0.0214+sweep/2})
vin2  in2s  v2n   pwl(0 {0.0214+sweep/2} {cycles*6.25n} {0.0214-sweep/2})
vip3  ip3s  v2p   pwl(0 {-sweep/2} {cycles*6.25n} {sweep/2})
vin3  in3s  v2n   pwl(0 {sweep/2} {cycles*6.25n} {-sweep/2})
vip4  ip4s  v2p   pwl(0 {0.0214-sweep/2} {cycles*6.25n} {0.0214+sweep/2})
vin4  in4s  v2n   pwl(0 {-0.0214+sweep/2} {cycles*6.25n} {-0.0214-sweep/2})
vip5  ip5s  v2p   pwl(0 {0.0429-sweep/2} {cycles*6.25n} {0.0429+sweep/2})
vin5  in5s  v2n   pwl(0 {-0.0429+sweep/2} {cycles*6.25n} {-0.0429-sweep/2})
vip6  ip6s  v2p   pwl(0 {0.0643-sweep/2} {cycles*6.25n} {0.0643+sweep/2})
vin6  in6s  v2n   pwl(0 {-0.0643+sweep/2} {cycles*6.25n} {-0.0643-sweep/2})
rip0  ip0s  ip0   1k
rin0  in0s  in0   1k
rip1  ip1s  ip1   1k
rin1  in1s  in1   1k
rip2  ip2s  ip2   1k
rin2  in2s  in2   1k
rip3  ip3s  ip3   1k
rin3  in3s  in3   1k
rip4  ip4s  ip4   1k
rin4  in4s  in4   1k
rip5  ip5s  ip5   1k
rin5  in5s  in5   1k
rip6  ip6s  ip6   1k
rin6  in6s  in6   1k
xcip0 ip0   0     cap_cmim w=27.9u l=27.9u
xcin0 in0   0     cap_cmim w=27.9u l=27.9u
xcip1 ip1   0     cap_cmim w=27.9u l=27.9u
xcin1 in1   0     cap_cmim w=27.9u l=27.9u
xcip2 ip2   0     cap_cmim w=27.9u l=27.9u
xcin2 in2   0     cap_cmim w=27.9u l=27.9u
xcip3 ip3   0     cap_cmim w=27.9u l=27.9u
xcin3 in3   0     cap_cmim w=27.9u l=27.9u
xcip4 ip4   0     cap_cmim w=27.9u l=27.9u
xcin4 in4   0     cap_cmim w=27.9u l=27.9u
xcip5 ip5   0     cap_cmim w=27.9u l=27.9u
xcin5 in5   0     cap_cmim w=27.9u l=27.9u
xcip6 ip6   0     cap_cmim w=27.9u l=27.9u
xcin6 in6   0     cap_cmim w=27.9u l=27.9u

xcmp0 vddd  0     ckc   ip0   in0   t0    t6    q0    qb0   comparator
xcmp1 vddd  0     ckc   ip1   in1   t1    t5    q1    qb1   comparator
xcmp2 vddd  0     ckc   ip2   in2   t2    t4    q2    qb2   comparator
xcmp3 vddd  0     ckc   ip3   in3   t3    t3    q3    qb3   comparator
xcmp4 vddd  0     ckc   ip4   in4   t4    t2    q4    qb4   comparator
xcmp5 vddd  0     ckc   ip5   in5   t5    t1    q5    qb5   comparator
xcmp6 vddd  0     ckc   ip6   in6   t6    t0    q6    qb6   comparator
xfck  vddd  0     ckc   t6    t0    t3    ckf   flashclk
cckf  ckf   0     2f
cq0   q0    0     5f
cq1   q1    0     5f
cq2   q2    0     5f
cq3   q3    0     5f
cq4   q4    0     5f
cq5   q5    0     5f
cq6   q6    0     5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

* Gm1, from the slope of v1 across +-2 mV at the input
dc vinp 0.898 0.902 0.002
let v1d = v(v1p) - v(v1n)
let slope = (v1d[2] - v1d[0]) / 0.004
let gm1_offset_mv = v1d[1] / slope * 1000
let gm1_offset_pct_fs = gm1_offset_mv / 300 * 100
print gm1_offset_mv gm1_offset_pct_fs
let v2_cm = (v(v2p)[1] + v(v2n)[1]) / 2
print v2_cm

* comparators, from the first decision high on each rising ramp. The
* transient runs at reltol 1e-3, which moved no trip point by more than
* 0.1 mV and halves the run.
option reltol=1e-3
tran 50p 225n
let period = 6.25e-9
let ramp = cycles * period
let step = 2 * sweep / cycles
let lag = 1.17e-9
meas tran ref0 avg v(t0) from=10n
meas tran ref1 avg v(t1) from=10n
meas tran ref2 avg v(t2) from=10n
meas tran ref3 avg v(t3) from=10n
meas tran ref4 avg v(t4) from=10n
meas tran ref5 avg v(t5) from=10n
meas tran ref6 avg v(t6) from=10n
meas tran tq0 when v(q0)=$&vhalf rise=1 from=9n
meas tran tq1 when v(q1)=$&vhalf rise=1 from=9n
meas tran tq2 when v(q2)=$&vhalf rise=1 from=9n
meas tran tq3 when v(q3)=$&vhalf rise=1 from=9n
meas tran tq4 when v(q4)=$&vhalf rise=1 from=9n
meas tran tq5 when v(q5)=$&vhalf rise=1 from=9n
meas tran tq6 when v(q6)=$&vhalf rise=1 from=9n

* sampling edge before each decision, and the ramp's value there less half a step
compose decided values $&tq0 $&tq1 $&tq2 $&tq3 $&tq4 $&tq5 $&tq6
compose upper values $&ref0 $&ref1 $&ref2 $&ref3 $&ref4 $&ref5 $&ref6
compose lower values $&ref6 $&ref5 $&ref4 $&ref3 $&ref2 $&ref1 $&ref0
let edge = 0.515e-9 + period * floor((decided - 0.515e-9) / period)
let nominal = (2 * vector(7) - 6) * 0.02143
let trip = nominal - sweep + 2 * sweep * (edge - lag) / ramp - step / 2
let reference = upper - lower
let offset = (trip - reference) * 1000
let cmp0_offset_mv = offset[0]
let cmp1_offset_mv = offset[1]
let cmp2_offset_mv = offset[2]
let cmp3_offset_mv = offset[3]
let cmp4_offset_mv = offset[4]
let cmp5_offset_mv = offset[5]
let cmp6_offset_mv = offset[6]
let cmp0_offset_pct_fs = offset[0] / 150 * 100
let cmp1_offset_pct_fs = offset[1] / 150 * 100
let cmp2_offset_pct_fs = offset[2] / 150 * 100
let cmp3_offset_pct_fs = offset[3] / 150 * 100
let cmp4_offset_pct_fs = offset[4] / 150 * 100
let cmp5_offset_pct_fs = offset[5] / 150 * 100
let cmp6_offset_pct_fs = offset[6] / 150 * 100
print cmp0_offset_mv cmp1_offset_mv cmp2_offset_mv cmp3_offset_mv cmp4_offset_mv cmp5_offset_mv cmp6_offset_mv
print cmp0_offset_pct_fs cmp1_offset_pct_fs cmp2_offset_pct_fs cmp3_offset_pct_fs cmp4_offset_pct_fs cmp5_offset_pct_fs cmp6_offset_pct_fs
.endc
.end
