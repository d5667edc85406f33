* tb_clkbuf.sp  --  clock buffer on its real loads: pulse width and skew

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/ladder.spice
.include ../ip/comparator.spice
.include ../ip/captrim.spice
.include ../ip/dacarray.spice
.include ../ip/daccell.spice
.include ../ip/dacpcomp.spice
.include ../ip/dumpbuf.spice
.include ../ip/retime.spice
.include ../ip/clkbuf.spice
.include ../ip/flashclk.spice

.param vdd=1.2 vddd=1.2
.param tclk=6.25n
.csparam vhalf={vddd/2}
.csparam v20={0.2*vddd}
.csparam v80={0.8*vddd}
.csparam tclk={tclk}

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

* supplies through the same 0.5 Ohm as the modulator bench
vdda_s vdda_s 0 {vdd}
rdda   vdda_s vdda 0.5
vddd_s vddd_s 0 {vddd}
rddd   vddd_s vddd 0.5
vpd    pd 0 0
vref   vrefs 0 0.6
rref   vrefs vref 1k

xbias  vdda 0 pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xd1    ib_gm1 ib_gm1 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ib_gm2 ib_gm2 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ib_gm3 ib_gm3 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvtoi  vdda 0 vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c t6 vtoi
xlad   0 t0 t1 t2 t3 t4 t5 t6 ladder

* ----------------------------------------------------------------------------
* Clock, 160 MHz with 50 ps edges through 50 Ohm, rising edge n at n T
* ----------------------------------------------------------------------------

* The clock starts high, so the operating point has every cell in its
* return-to-zero state. Started low, the retiming latches held every switch
* off, the unit drains sat near 0.1 V with the units in triode, and the first
* edge kicked vgdac up by 26 mV through their gate charge. The line was still
* 7 mV high at 49 ns, which read the cells' plateaus about 9% high.
vclk   clk_s 0 pulse({vddd} 0 {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk   clk_s clk 50

xclk   vddd 0 clk pd ckc ck ckb ckl clkbuf

* DWA logic clock pins and wire
cckl   ckl 0 5f

* ----------------------------------------------------------------------------
* Retiming latches, sel from the logic 1 ns after the rising edge
* ----------------------------------------------------------------------------

vsel0  sel0s 0 {vddd}
vsel1  sel1s 0 0
vsel2  sel2s 0 pulse(0 {vddd} {tclk+1n} 50p 50p {tclk-50p} {2*tclk})
vsel3  sel3s 0 pulse({vddd} 0 {tclk+1n} 50p 50p {tclk-50p} {2*tclk})
vsel4  sel4s 0 pulse(0 {vddd} {tclk+1n} 50p 50p {2*tclk-50p} {4*tclk})
vsel5  sel5s 0 pulse(0 {vddd} {2*tclk+1n} 50p 50p {tclk-50p} {3*tclk})
vsel6  sel6s 0 pulse({vddd} 0 {2*tclk+1n} 50p 50p {2*tclk-50p} {4*tclk})
rsel0  sel0s sel0 1k
rsel1  sel1s sel1 1k
rsel2  sel2s sel2 1k
rsel3  sel3s sel3 1k
rsel4  sel4s sel4 1k
rsel5  sel5s sel5 1k
rsel6  sel6s sel6 1k

xrt0   vddd 0 ck ckb sel0 sp_0 sn_0 sd_0 retime
xrt1   vddd 0 ck ckb sel1 sp_1 sn_1 sd_1 retime
xrt2   vddd 0 ck ckb sel2 sp_2 sn_2 sd_2 retime
xrt3   vddd 0 ck ckb sel3 sp_3 sn_3 sd_3 retime
xrt4   vddd 0 ck ckb sel4 sp_4 sn_4 sd_4 retime
xrt5   vddd 0 ck ckb sel5 sp_5 sn_5 sd_5 retime
xrt6   vddd 0 ck ckb sel6 sp_6 sn_6 sd_6 retime

* ----------------------------------------------------------------------------
* Flash on v2 and the ladder
* ----------------------------------------------------------------------------

xcmp0  vddd 0 ckc v2p v2n t0 t6 q0 qb0 comparator
xcmp1  vddd 0 ckc v2p v2n t1 t5 q1 qb1 comparator
xcmp2  vddd 0 ckc v2p v2n t2 t4 q2 qb2 comparator
xcmp3  vddd 0 ckc v2p v2n t3 t3 q3 qb3 comparator
xcmp4  vddd 0 ckc v2p v2n t4 t2 q4 qb4 comparator
xcmp5  vddd 0 ckc v2p v2n t5 t1 q5 qb5 comparator
xcmp6  vddd 0 ckc v2p v2n t6 t0 q6 qb6 comparator
xfck   vddd 0 ckc t6 t0 t3 ckf flashclk
cckf   ckf 0 5f

* ----------------------------------------------------------------------------
* Both DACs with compensation and dump buffers
* ----------------------------------------------------------------------------

* integrator capacitors, with a resistor standing for Rout and CMFB
xc1p   v1p 0 0 0 captrim cnom=9.9p
xc1n   v1n 0 0 0 captrim cnom=9.9p
xc2p   v2p 0 0 0 captrim cnom=0.80p
xc2n   v2n 0 0 0 captrim cnom=0.80p
r1p    v1p cm1 400k
r1n    v1n cm1 400k
r2p    v2p cm2 200k
r2n    v2n cm2 200k
vcm1   cm1s 0 0.64
vcm2   cm2s 0 0.66
rcm1   cm1s cm1 10k
rcm2   cm2s cm2 10k

xarr   vgdac 0
+      ns1_0 ns1_0 ns1_0 ns1_1 ns1_1 ns1_1 ns1_2 ns1_2 ns1_2 ns1_3 ns1_3 ns1_3
+      ns1_4 ns1_4 ns1_4 ns1_5 ns1_5 ns1_5 ns1_6 ns1_6 ns1_6
+      ns2_0 ns2_1 ns2_2 ns2_3 ns2_4 ns2_5 ns2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray

* Meters on the pulsed side of cell 0 (sel0 held high) and on the positive
* output of each compensation source
vmd1   v1p md1 0
vmc1   mc1 v1p 0
vmd2   v2p md2 0
vmc2   mc2 v2p 0

xs1_0  md1 v1n dump1 ns1_0 sp_0 sn_0 sd_0 vgdac vcdac 0 daccell units=3
xs1_1  v1p v1n dump1 ns1_1 sp_1 sn_1 sd_1 vgdac vcdac 0 daccell units=3
xs1_2  v1p v1n dump1 ns1_2 sp_2 sn_2 sd_2 vgdac vcdac 0 daccell units=3
xs1_3  v1p v1n dump1 ns1_3 sp_3 sn_3 sd_3 vgdac vcdac 0 daccell units=3
xs1_4  v1p v1n dump1 ns1_4 sp_4 sn_4 sd_4 vgdac vcdac 0 daccell units=3
xs1_5  v1p v1n dump1 ns1_5 sp_5 sn_5 sd_5 vgdac vcdac 0 daccell units=3
xs1_6  v1p v1n dump1 ns1_6 sp_6 sn_6 sd_6 vgdac vcdac 0 daccell units=3
xpc1   vdda mc1 v1n dump1 vgpc vcpc vgkeep ck ckb dacpcomp units=3
xdb1   vdda 0 dump1 cm1 ib_dmp1 pd dumpbuf

xs2_0  md2 v2n dump2 ns2_0 sp_0 sn_0 sd_0 vgdac vcdac 0 daccell units=1
xs2_1  v2p v2n dump2 ns2_1 sp_1 sn_1 sd_1 vgdac vcdac 0 daccell units=1
xs2_2  v2p v2n dump2 ns2_2 sp_2 sn_2 sd_2 vgdac vcdac 0 daccell units=1
xs2_3  v2p v2n dump2 ns2_3 sp_3 sn_3 sd_3 vgdac vcdac 0 daccell units=1
xs2_4  v2p v2n dump2 ns2_4 sp_4 sn_4 sd_4 vgdac vcdac 0 daccell units=1
xs2_5  v2p v2n dump2 ns2_5 sp_5 sn_5 sd_5 vgdac vcdac 0 daccell units=1
xs2_6  v2p v2n dump2 ns2_6 sp_6 sn_6 sd_6 vgdac vcdac 0 daccell units=1
xpc2   vdda mc2 v2n dump2 vgpc2 vcpc2 vgkeep2 ck ckb dacpcomp units=4
xdb2   vdda 0 dump2 cm2 ib_dmp2 pd dumpbuf

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
save v(clk) v(ck) v(ckb) v(ckc) i(vmd1) i(vmc1) i(vmd2) i(vmc2) v(xpc1.xp) v(xpc2.xp)
save @n.xpc1.xmpulsep.nsg13_lv_pmos[vth] @n.xpc1.xmdumpp.nsg13_lv_pmos[vth]
save @n.xpc2.xmpulsep.nsg13_lv_pmos[vth] @n.xpc2.xmdumpp.nsg13_lv_pmos[vth]
tran 5p 50n

* ----------------------------------------------------------------------------
* Edges at vddd/2, cycles 3 to 6
* ----------------------------------------------------------------------------

let count = 0
let low_sum = 0
let high_sum = 0
let skew_start_sum = 0
let skew_end_sum = 0
let fall_sum = 0
let rise_sum = 0
let ckc_sum = 0
let n = 3
while n < 7
  meas tran clk_up when v(clk)=$&vhalf rise=$&n
  meas tran clk_down when v(clk)=$&vhalf td=clk_up fall=1
  meas tran ck_down when v(ck)=$&vhalf td=clk_up fall=1
  meas tran ck_up when v(ck)=$&vhalf td=ck_down rise=1
  meas tran ckb_up when v(ckb)=$&vhalf td=clk_down rise=1
  meas tran ckb_down when v(ckb)=$&vhalf td=ckb_up fall=1
  meas tran ck_t80 when v(ck)=$&v80 td=clk_down fall=1
  meas tran ck_t20 when v(ck)=$&v20 td=clk_down fall=1
  meas tran ck_r20 when v(ck)=$&v20 td=ck_down rise=1
  meas tran ck_r80 when v(ck)=$&v80 td=ck_down rise=1
  meas tran ckc_up when v(ckc)=$&vhalf td=clk_up rise=1
  let low_sum = low_sum + ck_up - ck_down
  let high_sum = high_sum + ckb_down - ckb_up
  let skew_start_sum = skew_start_sum + ckb_up - ck_down
  let skew_end_sum = skew_end_sum + ckb_down - ck_up
  let fall_sum = fall_sum + ck_t20 - ck_t80
  let rise_sum = rise_sum + ck_r80 - ck_r20
  let ckc_sum = ckc_sum + ckc_up - clk_up
  let count = count + 1
  let n = n + 1
end

let ck_low_ps        = low_sum/count*1e12
let ckb_high_ps      = high_sum/count*1e12
let skew_fall_ps     = skew_start_sum/count*1e12
let skew_rise_ps     = skew_end_sum/count*1e12
let ck_fall_time_ps  = fall_sum/count*1e12
let ck_rise_time_ps  = rise_sum/count*1e12
let ckc_delay_ns     = ckc_sum/count*1e9
print ck_low_ps ckb_high_ps skew_fall_ps skew_rise_ps
print ck_fall_time_ps ck_rise_time_ps ckc_delay_ns

* ----------------------------------------------------------------------------
* Compensation switch overlap at threshold, cycles 3 to 6
* ----------------------------------------------------------------------------

* A switch conducts while its source xp exceeds its gate by more than its own
* threshold, taken from the device in the run. At 1.08 V that point lies near
* a third of vddd, so the skews at vddd/2 above do not show the overlap.
let pulse1_drive = v(xpc1.xp) - v(ck) - @n.xpc1.xmpulsep.nsg13_lv_pmos[vth]
let dump1_drive  = v(xpc1.xp) - v(ckb) - @n.xpc1.xmdumpp.nsg13_lv_pmos[vth]
let pulse2_drive = v(xpc2.xp) - v(ck) - @n.xpc2.xmpulsep.nsg13_lv_pmos[vth]
let dump2_drive  = v(xpc2.xp) - v(ckb) - @n.xpc2.xmdumpp.nsg13_lv_pmos[vth]

foreach unit 1 2
  let start_sum = 0
  let end_sum = 0
  let n = 3
  while n < 7
    meas tran clk_up when v(clk)=$&vhalf rise=$&n
    meas tran ck_down when v(ck)=$&vhalf td=clk_up fall=1
    meas tran ck_up when v(ck)=$&vhalf td=ck_down rise=1
    let start_from = ck_down - 0.4n
    let end_from = ck_up - 0.4n
    meas tran pulse_on when pulse{$unit}_drive=0 td=start_from rise=1
    meas tran dump_off when dump{$unit}_drive=0 td=start_from fall=1
    meas tran pulse_off when pulse{$unit}_drive=0 td=end_from fall=1
    meas tran dump_on when dump{$unit}_drive=0 td=end_from rise=1
    let start_sum = start_sum + dump_off - pulse_on
    let end_sum = end_sum + pulse_off - dump_on
    let n = n + 1
  end
  let comp{$unit}_overlap_start_ps = start_sum/4*1e12
  let comp{$unit}_overlap_end_ps = end_sum/4*1e12
end

let comp_overlap_min_ps = comp1_overlap_start_ps
if comp1_overlap_end_ps < comp_overlap_min_ps
  let comp_overlap_min_ps = comp1_overlap_end_ps
end
if comp2_overlap_start_ps < comp_overlap_min_ps
  let comp_overlap_min_ps = comp2_overlap_start_ps
end
if comp2_overlap_end_ps < comp_overlap_min_ps
  let comp_overlap_min_ps = comp2_overlap_end_ps
end
print comp1_overlap_start_ps comp1_overlap_end_ps comp2_overlap_start_ps comp2_overlap_end_ps
print comp_overlap_min_ps

* ----------------------------------------------------------------------------
* Pulse widths as charge over plateau current, cycles 3 to 6
* ----------------------------------------------------------------------------

* Each cycle is integrated from late in the return-to-zero half to the same
* point a cycle later, less a baseline (the keep-alive current) taken there
* at both ends. The plateau is the mean over 0.5 ns about the middle of the
* pulse, less the same baseline.
foreach meter vmd1 vmc1 vmd2 vmc2
  let charge_sum = 0
  let plateau_sum = 0
  let width_sum = 0
  let n = 3
  while n < 7
    meas tran clk_up when v(clk)=$&vhalf rise=$&n
    meas tran ck_down when v(ck)=$&vhalf td=clk_up fall=1
    meas tran ck_up when v(ck)=$&vhalf td=ck_down rise=1
    let base_start = ck_down - 0.8n
    let base_stop = ck_down - 0.3n
    let next_start = base_start + $&tclk
    let next_stop = base_stop + $&tclk
    let cycle_start = ck_down - 0.55n
    let cycle_stop = cycle_start + $&tclk
    let middle_start = (ck_down + ck_up)/2 - 0.25n
    let middle_stop = middle_start + 0.5n
    meas tran base_a avg i($meter) from=$&base_start to=$&base_stop
    meas tran base_b avg i($meter) from=$&next_start to=$&next_stop
    meas tran total integ i($meter) from=$&cycle_start to=$&cycle_stop
    meas tran middle avg i($meter) from=$&middle_start to=$&middle_stop
    let base = (base_a + base_b)/2
    let charge = total - base*$&tclk
    let plateau = middle - base
    let charge_sum = charge_sum + charge
    let plateau_sum = plateau_sum + plateau
    let width_sum = width_sum + charge/plateau
    let n = n + 1
  end
  let {$meter}_charge_fc = charge_sum/4*1e15
  let {$meter}_plateau_ua = plateau_sum/4*1e6
  let {$meter}_width_ps = width_sum/4*1e12
end

let dac1_width_ps = vmd1_width_ps
let dac2_width_ps = vmd2_width_ps
let comp1_width_ps = vmc1_width_ps
let comp2_width_ps = vmc2_width_ps
let dac1_charge_fc = vmd1_charge_fc
let dac2_charge_fc = vmd2_charge_fc
let comp1_charge_fc = vmc1_charge_fc
let comp2_charge_fc = vmc2_charge_fc
let dac1_plateau_ua = vmd1_plateau_ua
let dac2_plateau_ua = vmd2_plateau_ua
let comp1_plateau_ua = vmc1_plateau_ua
let comp2_plateau_ua = vmc2_plateau_ua
print dac1_width_ps dac2_width_ps comp1_width_ps comp2_width_ps
print dac1_charge_fc dac2_charge_fc comp1_charge_fc comp2_charge_fc
print dac1_plateau_ua dac2_plateau_ua comp1_plateau_ua comp2_plateau_ua

* Each compensation side must match its DAC's half scale, 3.5 cells
let dac1_half_ua = 3.5*dac1_plateau_ua
let dac2_half_ua = 3.5*dac2_plateau_ua
let comp1_error_pct = (comp1_plateau_ua/dac1_half_ua - 1)*100
let comp2_error_pct = (comp2_plateau_ua/dac2_half_ua - 1)*100
print dac1_half_ua dac2_half_ua comp1_error_pct comp2_error_pct
.endc
.end
