* dac_match.sp  --  DAC unit current against the array mean

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vtoi.spice
.include ../ip/dacunit.spice

.param vdd=1.2 vddd=1.2

* supplies
vdda   vdda 0 {vdd}
vpd    pd   0 0

* reference through its source impedance
vref   vrefs 0 0.6
rref   vrefs vref 1k

* bias and V-to-I driving the gate lines
xbias  vdda 0 pd ibgm1 ibgm2 ibgm3 ibvtoi ibdmp1 ibdmp2 bias
xvtoi  vdda 0 vref pd ibvtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 ilad vtoi
rgpc   vgpc  vdda 100k
rlad   ilad  0    40k

* DAC1 units at v1 and DAC2 units at v2, less the switch drop
vv1    v1 0 0.60
vv2    v2 0 0.62
vm1   v1 d1   0
vm2   v1 d2   0
vm3   v1 d3   0
vm4   v1 d4   0
vm5   v1 d5   0
vm6   v1 d6   0
vm7   v1 d7   0
vm8   v1 d8   0
vm9   v1 d9   0
vm10  v1 d10  0
vm11  v1 d11  0
vm12  v1 d12  0
vm13  v1 d13  0
vm14  v1 d14  0
vm15  v1 d15  0
vm16  v1 d16  0
vm17  v1 d17  0
vm18  v1 d18  0
vm19  v1 d19  0
vm20  v1 d20  0
vm21  v1 d21  0
vm22  v2 d22  0
vm23  v2 d23  0
vm24  v2 d24  0
vm25  v2 d25  0
vm26  v2 d26  0
vm27  v2 d27  0
vm28  v2 d28  0

xu1   d1   vgdac vcdac 0 dacunit
xu2   d2   vgdac vcdac 0 dacunit
xu3   d3   vgdac vcdac 0 dacunit
xu4   d4   vgdac vcdac 0 dacunit
xu5   d5   vgdac vcdac 0 dacunit
xu6   d6   vgdac vcdac 0 dacunit
xu7   d7   vgdac vcdac 0 dacunit
xu8   d8   vgdac vcdac 0 dacunit
xu9   d9   vgdac vcdac 0 dacunit
xu10  d10  vgdac vcdac 0 dacunit
xu11  d11  vgdac vcdac 0 dacunit
xu12  d12  vgdac vcdac 0 dacunit
xu13  d13  vgdac vcdac 0 dacunit
xu14  d14  vgdac vcdac 0 dacunit
xu15  d15  vgdac vcdac 0 dacunit
xu16  d16  vgdac vcdac 0 dacunit
xu17  d17  vgdac vcdac 0 dacunit
xu18  d18  vgdac vcdac 0 dacunit
xu19  d19  vgdac vcdac 0 dacunit
xu20  d20  vgdac vcdac 0 dacunit
xu21  d21  vgdac vcdac 0 dacunit
xu22  d22  vgdac vcdac 0 dacunit
xu23  d23  vgdac vcdac 0 dacunit
xu24  d24  vgdac vcdac 0 dacunit
xu25  d25  vgdac vcdac 0 dacunit
xu26  d26  vgdac vcdac 0 dacunit
xu27  d27  vgdac vcdac 0 dacunit
xu28  d28  vgdac vcdac 0 dacunit

.control
set num_threads=1
op
let units = vector(28)
let k = 0
while k < 28
  let units[k] = 0
  let k = k + 1
end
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
let unit_mean    = mean(units)
let unit_dev_pct = (units[0]/unit_mean - 1)*100
let unit_ua      = unit_mean*1e6
let array_sigma_pct = sqrt(mean((units/unit_mean - 1)^2))*100
print unit_dev_pct unit_ua array_sigma_pct
.endc
.end
