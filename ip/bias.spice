* ============================================================================
* bias.spice  --  beta-multiplier bias with start-up and power-down
* ============================================================================

.subckt bias vdda vssa pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2

* power-down inverter
XMpdbp     pdb     pd      vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdbn     pdb     pd      vssa    vssa    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        ad=0.102p      as=0.102p      pd=1.28u       ps=1.28u

* core, 10 uA per branch, NMOS ratio 4, Rs 10.8 kOhm (42 squares)
XMn1       vbn     vbn     vssa    vssa    sg13_lv_nmos w=4u l=2u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMn2       vbp     vbn     ns      vssa    sg13_lv_nmos w=16u l=2u ng=2
+        ad=2.72p       as=2.72p       pd=16u         ps=16u
XRs        ns      vssa    vssa    rppd         w=1u l=42u b=0
XMp1       vbn     vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u
XMp2       vbp     vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u

* start-up, released once vbn rises, Cstart kicks it during a supply ramp
XMstpu     nst     pd      vdda    vdda    sg13_lv_pmos w=0.5u l=5u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMstoff    nst     vbn     vssa    vssa    sg13_lv_nmos w=2u l=1u ng=1
+        ad=0.68p       as=0.68p       pd=4.68u       ps=4.68u
XMstkick   vbp     nst     vssa    vssa    sg13_lv_nmos w=1u l=0.5u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XCstart    vdda    nst     cap_cmim     w=6u l=6u

* power-down clamps
XMpdp      vbp     pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdn      vbn     pd      vssa    vssa    sg13_lv_nmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdst     nst     pd      vssa    vssa    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u

* outputs, 10 uA each, gm/ID 8 at L 2 um, tables/gmid_pmos_tt.csv
XMogm1     ib_gm1  vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u
XMogm2     ib_gm2  vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u
XMogm3     ib_gm3  vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u
XMovtoi    ib_vtoi vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u
XModmp1    ib_dmp1 vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u
XModmp2    ib_dmp2 vbp     vdda    vdda    sg13_lv_pmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u

Cwvbp    vbp    vdda   200f  $ estimated wiring

.ends bias
