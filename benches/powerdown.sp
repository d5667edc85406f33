* powerdown.sp  --  supply current with pd high, clock held, from a transient

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/hodrin.spice

.param vdd=1.2 vddd=1.2

* supplies and reference from 0 V within 50 ns, pd high throughout
vdda  vdda_s 0 pwl(0 0 50n {vdd})
rdda  vdda_s vdda 0.5
vddd  vddd_s 0 pwl(0 0 50n {vddd})
rddd  vddd_s vddd 0.5
vref  vref_s 0 pwl(0 0 50n 0.6)
rref  vref_s vref 1k
vpd   pd_s   0 pwl(0 0 50n {vddd})
rpd   pd_s   pd 1k

* the clock is stopped upstream in power-down, so its pin is held low
vclk  clk_s  0 0
rclk  clk_s  clk 50

* input at its common mode, trims at the nominal code, sel lines held low
vinp  inp_s  0 0.9
vinn  inn_s  0 0.9
rinp  inp_s  inp 50
rinn  inn_s  inn 50
vt1   t1_s   0 pwl(0 0 50n {vddd})
rt1   t1_s   trim1_0 1k
rt2   t1_s   trim2_0 1k
rt3   0      trim1_1 1k
rt4   0      trim2_1 1k
rs0   0 sel0 1k
rs1   0 sel1 1k
rs2   0 sel2 1k
rs3   0 sel3 1k
rs4   0 sel4 1k
rs5   0 sel5 1k
rs6   0 sel6 1k

xtop  vdda 0 vddd 0 inp inn vref clk pd trim1_0 trim1_1 trim2_0 trim2_1
+     therm0 therm1 therm2 therm3 therm4 therm5 therm6
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 ckl ckf hodrin

* flash outputs into the logic's inputs
cth0  therm0 0 2f
cth1  therm1 0 2f
cth2  therm2 0 2f
cth3  therm3 0 2f
cth4  therm4 0 2f
cth5  therm5 0 2f
cth6  therm6 0 2f
cckl  ckl    0 2f
cckf  ckf    0 2f

.control
set num_threads=1
tran 1n 1u
meas tran ia avg i(vdda) from=800n to=1u
meas tran id avg i(vddd) from=800n to=1u
let i_supply_ua = -(ia + id)*1e6
let i_analog_ua = -ia*1e6
let i_digital_ua = -id*1e6
print i_supply_ua i_analog_ua i_digital_ua
.endc
.end
