* ============================================================================
* dumpbuf.spice  --  buffer holding a DAC dump node at vcm
* ============================================================================

.subckt dumpbuf vdda vssa dump vcm ib pd

* power-down inverter
XMpdbp     pdb     pd      vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdbn     pdb     pd      vssa    vssa    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        ad=0.102p      as=0.102p      pd=1.28u       ps=1.28u

* bias diode and tail, 10 uA each
XMbias     ib      ib      vssa    vssa    sg13_lv_nmos w=4u l=2u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMtail     tail    ib      vssa    vssa    sg13_lv_nmos w=4u l=2u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u

* input pair, gm/ID 18 at L 1 um
XMinp      n1      vcm     tail    vssa    sg13_lv_nmos w=10u l=1u ng=1
+        ad=3.4p        as=3.4p        pd=20.68u      ps=20.68u
XMinn      nd      dump    tail    vssa    sg13_lv_nmos w=10u l=1u ng=1
+        ad=3.4p        as=3.4p        pd=20.68u      ps=20.68u

* mirror load, diode on the feedback side
XMloadd    nd      nd      vdda    vdda    sg13_lv_pmos w=4u l=1u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMloado    n1      nd      vdda    vdda    sg13_lv_pmos w=4u l=1u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u

* output stage, 20 uA sink
XMdrive    dump    n1      vdda    vdda    sg13_lv_pmos w=12u l=0.5u ng=1
+        ad=4.08p       as=4.08p       pd=24.68u      ps=24.68u
XMsink     dump    ib      vssa    vssa    sg13_lv_nmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=17.36u      ps=17.36u

* Miller compensation, 0.34 pF with a 10 kOhm nulling resistor
Xzero      n1      nz      vssa    rppd         w=1u l=40u b=0
Xcomp      nz      dump    cap_cmim     w=15u l=15u

* power-down clamps
XMpdib     ib      pd      vssa    vssa    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdn1     n1      pdb     vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u

Cwdump   dump vssa 50f   $ estimated wiring

.ends dumpbuf
