* ============================================================================
* vtoi.spice  --  V-to-I reference for the DAC, compensation and ladder
* ============================================================================

.subckt vtoi vdda vssa vref pd ib vgdac vcdac vgpc vcpc vgpc2 vcpc2 ilad

* power-down inverter
XMpdbp     pdb     pd      vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdbn     pdb     pd      vssa    vssa    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        ad=0.102p      as=0.102p      pd=1.28u       ps=1.28u

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* bias diode, 10 uA, and tail, 20 uA
XMbias     ib      ib      vssa    vssa    sg13_lv_nmos w=4u l=2u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMtail     tail    ib      vssa    vssa    sg13_lv_nmos w=8u l=2u ng=1
+        ad=2.72p       as=2.72p       pd=16.68u      ps=16.68u

* input pair, gm/ID 18 at L 4 um
XMinr      vg      vref    tail    vssa    sg13_lv_nmos w=20u l=4u ng=2
+        ad=3.4p        as=3.4p        pd=20u         ps=20u
XMinf      nd      fb      tail    vssa    sg13_lv_nmos w=20u l=4u ng=2
+        ad=3.4p        as=3.4p        pd=20u         ps=20u

* mirror load, diode on the feedback side, Vsg matched to the pass device
XMloadd    nd      nd      vdda    vdda    sg13_lv_pmos w=4.6u l=1u ng=1
+        ad=1.564p      as=1.564p      pd=9.88u       ps=9.88u
XMloado    vg      nd      vdda    vdda    sg13_lv_pmos w=4.6u l=1u ng=1
+        ad=1.564p      as=1.564p      pd=9.88u       ps=9.88u

* pass device, 14 uA into Rv, gm/ID 8 at L 1 um, one unit of every PMOS mirror here
XMpass     fb      vg      vdda    vdda    sg13_lv_pmos w=6.4u l=1u ng=1
+        ad=2.176p      as=2.176p      pd=13.48u      ps=13.48u

* Rv, 28.5 units of the Gm1 degeneration resistor in series. 27 units read
* 2.7% FS low at half scale in the whole modulator at tt. The charge that
* the switched DAC nodes carry from v1 to the dump node each cycle is the
* likely part of it, not yet separated, so Rv sets the DAC step against Gm1
* with that loss taken in.
XRv1       fb      r1      vssa    rppd         w=1u l=5.97u b=0
XRv2       r1      r2      vssa    rppd         w=1u l=5.97u b=0
XRv3       r2      r3      vssa    rppd         w=1u l=5.97u b=0
XRv4       r3      r4      vssa    rppd         w=1u l=5.97u b=0
XRv5       r4      r5      vssa    rppd         w=1u l=5.97u b=0
XRv6       r5      r6      vssa    rppd         w=1u l=5.97u b=0
XRv7       r6      r7      vssa    rppd         w=1u l=5.97u b=0
XRv8       r7      r8      vssa    rppd         w=1u l=5.97u b=0
XRv9       r8      r9      vssa    rppd         w=1u l=5.97u b=0
XRv10      r9      r10     vssa    rppd         w=1u l=5.97u b=0
XRv11      r10     r11     vssa    rppd         w=1u l=5.97u b=0
XRv12      r11     r12     vssa    rppd         w=1u l=5.97u b=0
XRv13      r12     r13     vssa    rppd         w=1u l=5.97u b=0
XRv14      r13     r14     vssa    rppd         w=1u l=5.97u b=0
XRv15      r14     r15     vssa    rppd         w=1u l=5.97u b=0
XRv16      r15     r16     vssa    rppd         w=1u l=5.97u b=0
XRv17      r16     r17     vssa    rppd         w=1u l=5.97u b=0
XRv18      r17     r18     vssa    rppd         w=1u l=5.97u b=0
XRv19      r18     r19     vssa    rppd         w=1u l=5.97u b=0
XRv20      r19     r20     vssa    rppd         w=1u l=5.97u b=0
XRv21      r20     r21     vssa    rppd         w=1u l=5.97u b=0
XRv22      r21     r22     vssa    rppd         w=1u l=5.97u b=0
XRv23      r22     r23     vssa    rppd         w=1u l=5.97u b=0
XRv24      r23     r24     vssa    rppd         w=1u l=5.97u b=0
XRv25      r24     r25     vssa    rppd         w=1u l=5.97u b=0
XRv26      r25     r26     vssa    rppd         w=1u l=5.97u b=0
XRv27      r26     r27     vssa    rppd         w=1u l=5.97u b=0
XRv28      r27     r28     vssa    rppd         w=1u l=5.97u b=0
XRv29      r28     vssa    vssa    rppd         w=1u l=2.985u b=0

* Miller compensation, 1 pF with a 10 kOhm nulling resistor
XRzero     vg      nr      vssa    rppd         w=1u l=40u b=0
XCcomp     nz      fb      cap_cmim     w=25.8u l=25.8u

* The gate switch opens the Miller branch in power-down and nz is held at
* vssa, so the capacitor starts near its final charge and the amplifier does
* not slew 1.2 V when pd falls.
XMccn      nr      pdb     nz      vssa    sg13_lv_nmos w=2u l=0.13u ng=1
+        ad=0.68p       as=0.68p       pd=4.68u       ps=4.68u
XMccp      nr      pd      nz      vdda    sg13_lv_pmos w=2u l=0.13u ng=1
+        ad=0.68p       as=0.68p       pd=4.68u       ps=4.68u
XMpdnz     nz      pd      vssa    vssa    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u

* ----------------------------------------------------------------------------
* DAC gate lines
* ----------------------------------------------------------------------------

* feed of the reference diode, eight units, so the line settles with 30 ns
XMfdac     vgdac   vg      vdda    vdda    sg13_lv_pmos w=51.2u l=1u ng=8
+        ad=8.704p      as=8.704p      pd=51.2u       ps=51.2u

* reference diode, eight dacunit copies
XMrsrc     nrs     vgdac   vssa    vssa    sg13_lv_nmos w=54.4u l=8.8u ng=8
+        ad=9.248p      as=9.248p      pd=54.4u       ps=54.4u
XMrcas     vgdac   vcdac   nrs     vssa    sg13_lv_nmos w=54.4u l=0.75u ng=8
+        ad=9.248p      as=9.248p      pd=54.4u       ps=54.4u

* cascode line, 28 uA, 0.30 V on Rc under a cascode replica
XMfcas     vcdac   vg      vdda    vdda    sg13_lv_pmos w=12.8u l=1u ng=2
+        ad=2.176p      as=2.176p      pd=12.8u       ps=12.8u
XMccas     vcdac   vcdac   nrc     vssa    sg13_lv_nmos w=13.6u l=0.75u ng=2
+        ad=2.312p      as=2.312p      pd=13.6u       ps=13.6u
XRc        nrc     vssa    vssa    rppd         w=1u l=41.5u b=0

* ----------------------------------------------------------------------------
* Compensation gate lines and ladder current
* ----------------------------------------------------------------------------

* DAC1 source line, four replica units into four copies of one dacpcomp side
* at 4/14 width, with a pulse switch held on. The replicas have a quarter of
* the unit's area, so the line charges its 5 pF of compensation gates in the
* start-up time without loading vgdac much. At the unit's W/L they carried 16%
* less than the unit (narrow-width effect of the 3.4 um fingers, startup bench
* at tt), so they are 19% wider.
XMqsrc     nqs     vgdac   vssa    vssa    sg13_lv_nmos w=16.24u l=4.4u ng=4
+        ad=2.761p      as=2.761p      pd=16.24u      ps=16.24u
XMqcas     vgpc    vcdac   nqs     vssa    sg13_lv_nmos w=27.2u l=0.75u ng=8
+        ad=4.624p      as=4.624p      pd=27.2u      ps=27.2u
XMpcs      xr      vgpc    vdda    vdda    sg13_lv_pmos w=112u l=1u ng=16
+        ad=19.04p      as=19.04p      pd=112u      ps=112u
XMpcw      vgpc    vssa    xrw     vdda    sg13_lv_pmos w=13.6u l=0.13u ng=4
+        ad=2.312p      as=2.312p      pd=13.6u      ps=13.6u
XMpcc      xrw     vcpc    xr      vdda    sg13_lv_pmos w=160u l=1u ng=16
+        ad=27.2p      as=27.2p      pd=160u      ps=160u

* DAC1 cascode line, four quarter-area replica units through Rb into a diode
* at the cascode density, so the sources keep a drop near 0.17 V at every
* corner and the line settles with the source line
XMbsrc     nbs     vgdac   vssa    vssa    sg13_lv_nmos w=16.24u l=4.4u ng=4
+        ad=2.761p      as=2.761p      pd=16.24u      ps=16.24u
XMbcas     vcpc    vcdac   nbs     vssa    sg13_lv_nmos w=27.2u l=0.75u ng=8
+        ad=4.624p      as=4.624p      pd=27.2u      ps=27.2u
XRb        vdda    nb      vssa    rppd         w=1u l=15.6u b=0
XMpcb      vcpc    vcpc    nb      vdda    sg13_lv_pmos w=160u l=1u ng=16
+        ad=27.2p      as=27.2p      pd=160u      ps=160u

* The switched cascode drains kick the line every clock edge, and the line
* is about 30 kOhm, so it is held to vdda by 2 pF.
XCdc       vcpc    vdda    cap_cmim     w=36u l=36u

* DAC2 lines, for dacpcomp units=4 at 49 uA a side, so its sources run in weak
* inversion with 0.09 V across them, because v2 at 0.90 V leaves the
* compensation 0.18 V at 1.08 V
XMq2src    nq2     vgdac   vssa    vssa    sg13_lv_nmos w=16.24u l=4.4u ng=4
+        ad=2.761p      as=2.761p      pd=16.24u      ps=16.24u
XMq2cas    vgpc2   vcdac   nq2     vssa    sg13_lv_nmos w=27.2u l=0.75u ng=8
+        ad=4.624p      as=4.624p      pd=27.2u      ps=27.2u
XMpcs2     xr2     vgpc2   vdda    vdda    sg13_lv_pmos w=448u l=1u ng=64
+        ad=76.16p      as=76.16p      pd=448u      ps=448u
XMpcw2     vgpc2   vssa    xrw2    vdda    sg13_lv_pmos w=54.4u l=0.13u ng=8
+        ad=9.248p      as=9.248p      pd=54.4u      ps=54.4u
XMpcc2     xrw2    vcpc2   xr2     vdda    sg13_lv_pmos w=640u l=1u ng=64
+        ad=108.8p      as=108.8p      pd=640u      ps=640u
XMb2src    nb2s    vgdac   vssa    vssa    sg13_lv_nmos w=8.12u l=4.4u ng=2
+        ad=1.38p      as=1.38p      pd=8.12u      ps=8.12u
XMb2cas    vcpc2   vcdac   nb2s    vssa    sg13_lv_nmos w=13.6u l=0.75u ng=4
+        ad=2.312p      as=2.312p      pd=13.6u      ps=13.6u
XRb2       vdda    nb2     vssa    rppd         w=1u l=18u b=0
XMpcb2     vcpc2   vcpc2   nb2     vdda    sg13_lv_pmos w=320u l=1u ng=32
+        ad=54.4p      as=54.4p      pd=320u      ps=320u
XCdc2      vcpc2   vdda    cap_cmim     w=36u l=36u

* ladder current, one unit
XMflad     ilad    vg      vdda    vdda    sg13_lv_pmos w=6.4u l=1u ng=1
+        ad=2.176p      as=2.176p      pd=13.48u      ps=13.48u

* ----------------------------------------------------------------------------
* Start-up booster
* ----------------------------------------------------------------------------

* replica comparison, on below 60% of the replica current, a narrow replica
* reads 2.3 uA where a quarter unit would carry 3.5 uA
XMcmpn     ncmp    vgdac   vssa    vssa    sg13_lv_nmos w=1.7u l=8.8u ng=1
+        ad=0.578p      as=0.578p      pd=4.08u       ps=4.08u
XMcmpp     ncmp    vg      vdda    vdda    sg13_lv_pmos w=0.64u l=1u ng=1
+        ad=0.218p      as=0.218p      pd=1.96u       ps=1.96u

* enable, nbg low while ncmp is high and pd is low
XMnap1     nbg     ncmp    vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMnap2     nbg     pdb     vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMnan1     nbg     ncmp    nna     vssa    sg13_lv_nmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMnan2     nna     pdb     vssa    vssa    sg13_lv_nmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u

* booster, about 0.5 mA onto the gate line
XMboost    vgdac   nbg     vdda    vdda    sg13_lv_pmos w=3u l=0.5u ng=1
+        ad=1.02p       as=1.02p       pd=6.68u       ps=6.68u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

XMpdib     ib      pd      vssa    vssa    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdvg     vg      pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdnd     nd      pdb     vdda    vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u
XMpdgd     vgdac   pd      vssa    vssa    sg13_lv_nmos w=2u l=0.13u ng=1
+        ad=0.68p       as=0.68p       pd=4.68u       ps=4.68u
XMpdcd     vcdac   pd      vssa    vssa    sg13_lv_nmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdgp     vgpc    pdb     vdda    vdda    sg13_lv_pmos w=2u l=0.13u ng=1
+        ad=0.68p       as=0.68p       pd=4.68u       ps=4.68u
XMpdcp     vcpc    pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdgp2    vgpc2   pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdcp2    vcpc2   pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

Cwvgdac  vgdac  vssa   1p     $ estimated wiring
Cwvcdac  vcdac  vssa   0.3p   $ estimated wiring
Cwvgpc   vgpc   vdda   0.3p   $ estimated wiring
Cwvcpc   vcpc   vdda   0.3p   $ estimated wiring
Cwvgpc2  vgpc2  vdda   0.1p   $ estimated wiring
Cwvcpc2  vcpc2  vdda   0.1p   $ estimated wiring
Cwilad   ilad   vssa   0.1p   $ estimated wiring

.ends vtoi
