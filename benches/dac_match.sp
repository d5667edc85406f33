* dac_match.sp  --  DAC unit current against the array mean

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/dacarray.spice

.param vdd=1.2 vddd=1.2

* supplies
vdda   vdda 0 {vdd}
vpd    pd   0 0

* reference through its source impedance
vref   vrefs 0 0.6
rref   vrefs vref 1k

* bias and V-to-I driving the gate line
xbias  vdda 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xvtoi  vdda 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+      p1s p1c p2s p2c ilad vtoi
rgpc   vgpc  vdda 100k
rlad   ilad  0    40k

* The cell cascodes sit above the switches, so each unit drain sees only the
* cascode source. The drains are held there, at 0.3 V, through meters.
vcas   ncas 0 0.3
vm1    ncas d1_0_0 0
vm2    ncas d1_0_1 0
vm3    ncas d1_0_2 0
vm4    ncas d1_1_0 0
vm5    ncas d1_1_1 0
vm6    ncas d1_1_2 0
vm7    ncas d1_2_0 0
vm8    ncas d1_2_1 0
vm9    ncas d1_2_2 0
vm10   ncas d1_3_0 0
vm11   ncas d1_3_1 0
vm12   ncas d1_3_2 0
vm13   ncas d1_4_0 0
vm14   ncas d1_4_1 0
vm15   ncas d1_4_2 0
vm16   ncas d1_5_0 0
vm17   ncas d1_5_1 0
vm18   ncas d1_5_2 0
vm19   ncas d1_6_0 0
vm20   ncas d1_6_1 0
vm21   ncas d1_6_2 0
vm22   ncas d2_0   0
vm23   ncas d2_1   0
vm24   ncas d2_2   0
vm25   ncas d2_3   0
vm26   ncas d2_4   0
vm27   ncas d2_5   0
vm28   ncas d2_6   0

* unit array, drawn
xarr   vgdac 0 d1_0_0 d1_0_1 d1_0_2 d1_1_0 d1_1_1 d1_1_2 d1_2_0 d1_2_1 d1_2_2
+      d1_3_0 d1_3_1 d1_3_2 d1_4_0 d1_4_1 d1_4_2 d1_5_0 d1_5_1 d1_5_2 d1_6_0
+      d1_6_1 d1_6_2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+      p1s p1s p1c p1c p2s p2s p2c p2c dacarray

.control
set num_threads=1
op
let units = vector(28)
let units[0] = i(vm1)
let units[1] = i(vm2)
let units[2] = i(vm3)
let units[3] = i(vm4)
let units[4] = i(vm5)
let units[5] = i(vm6)
let units[6] = i(vm7)
let units[7] = i(vm8)
let units[8] = i(vm9)
let units[9] = i(vm10)
let units[10] = i(vm11)
let units[11] = i(vm12)
let units[12] = i(vm13)
let units[13] = i(vm14)
let units[14] = i(vm15)
let units[15] = i(vm16)
let units[16] = i(vm17)
let units[17] = i(vm18)
let units[18] = i(vm19)
let units[19] = i(vm20)
let units[20] = i(vm21)
let units[21] = i(vm22)
let units[22] = i(vm23)
let units[23] = i(vm24)
let units[24] = i(vm25)
let units[25] = i(vm26)
let units[26] = i(vm27)
let units[27] = i(vm28)
let unit_mean       = mean(units)
let unit_dev_pct    = (units[0]/unit_mean - 1)*100
let unit_ua         = unit_mean*1e6
let array_sigma_pct = sqrt(mean((units/unit_mean - 1)^2))*100
print unit_dev_pct unit_ua array_sigma_pct
.endc
.end
