* ============================================================================
* dumpbuf.spice  --  buffer holding a DAC dump node at vcm
* ============================================================================

.subckt dumpbuf vdda vssa dump vcm ib pd

* power-down inverter
XMpdbp     pdb     pd      vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdbn     pdb     pd      vssa    vssa    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        ad=0.102p      as=0.102p      pd=1.28u       ps=1.28u

* bias diode, 10 uA, and tail, 30 uA
XMbias     ib      ib      vssa    vssa    sg13_lv_nmos w=4u l=2u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMtail     tail    ib      vssa    vssa    sg13_lv_nmos w=12u l=2u ng=2
+        ad=2.04p       as=2.04p       pd=12u         ps=12u

* One stage drives the dump node directly, so the reservoir capacitor is its
* dominant pole and the node sinks or sources up to the full 30 uA tail.

* input pair, gm/ID 18 at L 1 um, tables/gmid_nmos_tt.csv
XMinp      nd      vcm     tail    vssa    sg13_lv_nmos w=14u l=1u ng=2
+        ad=2.38p       as=2.38p       pd=14u         ps=14u
XMinn      dump    dump    tail    vssa    sg13_lv_nmos w=14u l=1u ng=2
+        ad=2.38p       as=2.38p       pd=14u         ps=14u

* mirror load, diode on the vcm side, gm/ID 10 at L 1 um, tables/gmid_pmos_tt.csv
XMloadd    nd      nd      vdda    vdda    sg13_lv_pmos w=12u l=1u ng=2
+        ad=2.04p       as=2.04p       pd=12u         ps=12u
XMloado    dump    nd      vdda    vdda    sg13_lv_pmos w=12u l=1u ng=2
+        ad=2.04p       as=2.04p       pd=12u         ps=12u

* reservoir, 1 pF, takes the switch charge of each clock edge
XCres      dump    vssa    cap_cmim     w=25.8u l=25.8u

* power-down clamps
XMpdib     ib      pd      vssa    vssa    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdnd     nd      pdb     vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u

Cwdump   dump vssa 50f   $ estimated wiring

.ends dumpbuf
