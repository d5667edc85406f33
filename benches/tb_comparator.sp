* tb_comparator.sp  --  comparator trip point, delay and supply current

.lib cornerMOSlv.lib mos_tt
.include ../ip/comparator.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.66 vstep=0.0214

* supplies and clock
vdd   vddd 0 {vddd}
vck   cks  0 pulse(0 {vddd} 0.5n 30p 30p 3.095n 6.25n)
rck   cks  ck 50

* input ramps 0 to 40 mV differential over 64 cycles, held by v2's capacitors
vip   ins  0 pwl(0 {vcm} 400n {vcm+0.02})
vin   inns 0 pwl(0 {vcm} 400n {vcm-0.02})
rip   ins  inp 1k
rin   inns inn 1k
cip   inp  0 1.17p
cin   inn  0 1.17p

* threshold +21.4 mV, from ladder taps with their impedance and decoupling
vrp   refps 0 {vcm+vstep/2}
vrn   refns 0 {vcm-vstep/2}
rrp   refps refp 20k
rrn   refns refn 20k
crp   refp 0 0.5p
crn   refn 0 0.5p

* the unit under test, loaded like a bridge input and wire
xdut  vddd 0 ck inp inn refp refn q qb comparator
cq    q    0 5f
cqb   qb   0 5f

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
tran 50p 400n
meas tran ttrip when v(q)=0.5 rise=1
meas tran dtrip find v(inp) at=ttrip
meas tran dtripn find v(inn) at=ttrip
meas tran iavg avg i(vdd) from=50n to=350n
let tedge = 0.515e-9 + 6.25e-9*floor((ttrip - 0.515e-9)/6.25e-9)
let delay_ps = (ttrip - tedge)*1e12
let trip_mv = (dtrip - dtripn)*1e3
let current_ua = -iavg*1e6
print delay_ps trip_mv current_ua
.endc
.end
