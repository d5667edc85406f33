* ============================================================================
* dacpcomp.spice  --  pulsed cascoded PMOS compensation of one DAC
* ============================================================================

.subckt dacpcomp vdda outp outn dump vgpc vcpc vgkeep ck ckb params: units=3

* The gate lines set the current, units only the size. DAC1 runs units=3 at
* 147 uA a side, DAC2 units=4 at 49 uA a side to keep 0.18 V of headroom.

* sources, gm/ID 14 at L 1 um with units=3, tables/gmid_pmos_tt.csv
XMsourcep  xp      vgpc    vdda    vdda    sg13_lv_pmos w={98u*units} l=1u ng={14*units}
+        ad={98u*units*0.17u} as={98u*units*0.17u} pd={98u*units} ps={98u*units}
XMsourcen  xn      vgpc    vdda    vdda    sg13_lv_pmos w={98u*units} l=1u ng={14*units}
+        ad={98u*units*0.17u} as={98u*units*0.17u} pd={98u*units} ps={98u*units}

* pulse switches, on while ck is low, 12 um per unit keeps the drop near 15 mV
XMpulsep   yp      ck      xp      vdda    sg13_lv_pmos w={12u*units} l=0.13u ng={2*units}
+        ad={12u*units*0.17u} as={12u*units*0.17u} pd={12u*units} ps={12u*units}
XMpulsen   yn      ck      xn      vdda    sg13_lv_pmos w={12u*units} l=0.13u ng={2*units}
+        ad={12u*units*0.17u} as={12u*units*0.17u} pd={12u*units} ps={12u*units}

* return-to-zero switches, on while ck is high, sized as the pulse switches
XMdumpp    zp      ckb     xp      vdda    sg13_lv_pmos w={12u*units} l=0.13u ng={2*units}
+        ad={12u*units*0.17u} as={12u*units*0.17u} pd={12u*units} ps={12u*units}
XMdumpn    zn      ckb     xn      vdda    sg13_lv_pmos w={12u*units} l=0.13u ng={2*units}
+        ad={12u*units*0.17u} as={12u*units*0.17u} pd={12u*units} ps={12u*units}

* Output cascodes, W/L 140 per unit as in the first cut but at L 0.35 um,
* because their gate area sits on the switched source node. At L 1 um the
* 2.6 pF of DAC2's cascode gates settled with about 1 ns and left 56 mV pp
* of common mode on v2, and 30 mV pp at L 0.5 um.
XMcascp    outp    vcpc    yp      vdda    sg13_lv_pmos w={49u*units} l=0.35u ng={7*units}
+        ad={49u*units*0.17u} as={49u*units*0.17u} pd={49u*units} ps={49u*units}
XMcascn    outn    vcpc    yn      vdda    sg13_lv_pmos w={49u*units} l=0.35u ng={7*units}
+        ad={49u*units*0.17u} as={49u*units*0.17u} pd={49u*units} ps={49u*units}

* dump cascodes
XMcasdp    dump    vcpc    zp      vdda    sg13_lv_pmos w={49u*units} l=0.35u ng={7*units}
+        ad={49u*units*0.17u} as={49u*units*0.17u} pd={49u*units} ps={49u*units}
XMcasdn    dump    vcpc    zn      vdda    sg13_lv_pmos w={49u*units} l=0.35u ng={7*units}
+        ad={49u*units*0.17u} as={49u*units*0.17u} pd={49u*units} ps={49u*units}

* Charge-cancelling dummies on the cascode sources, half a switch wide with
* source and drain tied, gated by the opposite clock. Without them each edge
* of ck kicked yp by about 38 mV through the pulse switch (channel and
* overlap), and the cascodes passed that charge to the integrator, which left
* 25 mV pp of common mode on v2 at tt.
XMdummyp   yp      ckb     yp      vdda    sg13_lv_pmos w={6u*units} l=0.13u ng={units}
+        ad={6u*units*0.17u} as={6u*units*0.17u} pd={6u*units} ps={6u*units}
XMdummyn   yn      ckb     yn      vdda    sg13_lv_pmos w={6u*units} l=0.13u ng={units}
+        ad={6u*units*0.17u} as={6u*units*0.17u} pd={6u*units} ps={6u*units}
XMdummydp  zp      ck      zp      vdda    sg13_lv_pmos w={6u*units} l=0.13u ng={units}
+        ad={6u*units*0.17u} as={6u*units*0.17u} pd={6u*units} ps={6u*units}
XMdummydn  zn      ck      zn      vdda    sg13_lv_pmos w={6u*units} l=0.13u ng={units}
+        ad={6u*units*0.17u} as={6u*units*0.17u} pd={6u*units} ps={6u*units}

* Keep-alive sources on their own line vgkeep, made in vtoi from copies of
* the cells' NMOS keep-alive sinks, so each PMOS source carries what the sinks
* opposite it take. The seven NMOS cells sink a quarter of their current in
* every branch, and a side carries 3.5 cells, so
*   output:  Ika = 7 x Icell / 4       = Iside / 2
*   dump:    Ika = 7 x Icell / 4 / 2   = Iside / 4  (each side)
* and neither the integrator's common mode nor the dump buffer carries the
* keep-alive current. The widths are those that carried it from vgpc. The
* dump sources are drawn in fingers near 7 um, as the copy in vtoi: in 3.5 um
* fingers they carried 4% more than the sinks opposite (operating point at
* tt, 76.5 uA against 73.6 uA).
XMkeepp    yp      vgkeep  vdda    vdda    sg13_lv_pmos w={49u*units} l=1u ng={7*units}
+        ad={49u*units*0.17u} as={49u*units*0.17u} pd={49u*units} ps={49u*units}
XMkeepn    yn      vgkeep  vdda    vdda    sg13_lv_pmos w={49u*units} l=1u ng={7*units}
+        ad={49u*units*0.17u} as={49u*units*0.17u} pd={49u*units} ps={49u*units}
XMkeepdp   zp      vgkeep  vdda    vdda    sg13_lv_pmos w={24.5u*units} l=1u ng={ceil(3.5*units)}
+        ad={24.5u*units*0.17u} as={24.5u*units*0.17u} pd={24.5u*units} ps={24.5u*units}
XMkeepdn   zn      vgkeep  vdda    vdda    sg13_lv_pmos w={24.5u*units} l=1u ng={ceil(3.5*units)}
+        ad={24.5u*units*0.17u} as={24.5u*units*0.17u} pd={24.5u*units} ps={24.5u*units}

Cwvgpc     vgpc    vdda    50f     $ estimated wiring
Cwvcpc     vcpc    vdda    50f     $ estimated wiring
Cwvgkeep   vgkeep  vdda    50f     $ estimated wiring
Cwdump     dump    vdda    50f     $ estimated wiring

.ends dacpcomp
