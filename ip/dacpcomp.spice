* ============================================================================
* dacpcomp.spice  --  pulsed cascoded PMOS compensation of one DAC
* ============================================================================

.subckt dacpcomp vdda outp outn dump vgpc vcpc ck ckb params: units=3

* The gate lines set the current, units only the size. DAC1 runs units=3 at
* 147 uA a side, DAC2 units=4 at 49 uA a side to keep 0.18 V of headroom.

* sources, gm/ID 14 at L 1 um with units=3, tables/gmid_pmos_tt.csv
XMsourcep  xp      vgpc    vdda    vdda    sg13_lv_pmos w={98u*units} l=1u ng={14*units}
+        ad={98u*units*0.17u} as={98u*units*0.17u} pd={98u*units} ps={98u*units}
XMsourcen  xn      vgpc    vdda    vdda    sg13_lv_pmos w={98u*units} l=1u ng={14*units}
+        ad={98u*units*0.17u} as={98u*units*0.17u} pd={98u*units} ps={98u*units}

* cascodes, gm/ID 19 at L 1 um so 0.1 V holds them near saturation at 85 C
XMcascp    yp      vcpc    xp      vdda    sg13_lv_pmos w={140u*units} l=1u ng={14*units}
+        ad={140u*units*0.17u} as={140u*units*0.17u} pd={140u*units} ps={140u*units}
XMcascn    yn      vcpc    xn      vdda    sg13_lv_pmos w={140u*units} l=1u ng={14*units}
+        ad={140u*units*0.17u} as={140u*units*0.17u} pd={140u*units} ps={140u*units}

* The switches follow the cascodes, so the cascode drain capacitance is
* carried between v1 and the dump node each cycle, about 38 uS a side at
* 160 MHz with units=3.

* pulse switches, on while ck is low, 12 um per unit keeps the drop near 15 mV
XMpulsep   outp    ck      yp      vdda    sg13_lv_pmos w={12u*units} l=0.13u ng={2*units}
+        ad={12u*units*0.17u} as={12u*units*0.17u} pd={12u*units} ps={12u*units}
XMpulsen   outn    ck      yn      vdda    sg13_lv_pmos w={12u*units} l=0.13u ng={2*units}
+        ad={12u*units*0.17u} as={12u*units*0.17u} pd={12u*units} ps={12u*units}

* return-to-zero switches, on while ck is high, 4 um per unit, because the
* dump node sits at vcm and a narrow switch injects less charge into it
XMdumpp    dump    ckb     yp      vdda    sg13_lv_pmos w={4u*units} l=0.13u ng={units}
+        ad={4u*units*0.34u} as={4u*units*0.34u} pd={2*(4u*units+0.34u*units)} ps={2*(4u*units+0.34u*units)}
XMdumpn    dump    ckb     yn      vdda    sg13_lv_pmos w={4u*units} l=0.13u ng={units}
+        ad={4u*units*0.34u} as={4u*units*0.34u} pd={2*(4u*units+0.34u*units)} ps={2*(4u*units+0.34u*units)}

Cwvgpc     vgpc    vdda    50f     $ estimated wiring
Cwvcpc     vcpc    vdda    50f     $ estimated wiring
Cwdump     dump    vdda    50f     $ estimated wiring

.ends dacpcomp
