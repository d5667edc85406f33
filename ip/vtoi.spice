* ============================================================================
* vtoi.spice  --  V-to-I reference for the DAC, compensation and ladder
* ============================================================================

.subckt vtoi vdda vssa vref pd ib vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+ p1s p1c p2s p2c ilad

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

* Rv sets the unit current vref/Rv against Gm1. The DAC1 step must be k1/b1 =
* 1.9631 times Gm1's full-scale current 2 x 0.3 V / (2 Ru + 2/gm) over its 21
* units, so Rv = 21 (2 Ru + 2/gm) / 1.9631 = 10.697 (2 Ru + 2/gm). tb_gm1 at
* tt gives 2 Ru + 2/gm = 2 / 0.5005 mS = 3996 Ohm with Ru = 1632 Ohm, so
* Rv = 42.74 kOhm = 26.19 Ru: 26 units in series and 5 in parallel (26.2 Ru).
* Every unit is Gm1's degeneration unit, l = 6.08 um.
XRv1       fb      r1      vssa    rppd         w=1u l=6.08u b=0
XRv2       r1      r2      vssa    rppd         w=1u l=6.08u b=0
XRv3       r2      r3      vssa    rppd         w=1u l=6.08u b=0
XRv4       r3      r4      vssa    rppd         w=1u l=6.08u b=0
XRv5       r4      r5      vssa    rppd         w=1u l=6.08u b=0
XRv6       r5      r6      vssa    rppd         w=1u l=6.08u b=0
XRv7       r6      r7      vssa    rppd         w=1u l=6.08u b=0
XRv8       r7      r8      vssa    rppd         w=1u l=6.08u b=0
XRv9       r8      r9      vssa    rppd         w=1u l=6.08u b=0
XRv10      r9      r10     vssa    rppd         w=1u l=6.08u b=0
XRv11      r10     r11     vssa    rppd         w=1u l=6.08u b=0
XRv12      r11     r12     vssa    rppd         w=1u l=6.08u b=0
XRv13      r12     r13     vssa    rppd         w=1u l=6.08u b=0
XRv14      r13     r14     vssa    rppd         w=1u l=6.08u b=0
XRv15      r14     r15     vssa    rppd         w=1u l=6.08u b=0
XRv16      r15     r16     vssa    rppd         w=1u l=6.08u b=0
XRv17      r16     r17     vssa    rppd         w=1u l=6.08u b=0
XRv18      r17     r18     vssa    rppd         w=1u l=6.08u b=0
XRv19      r18     r19     vssa    rppd         w=1u l=6.08u b=0
XRv20      r19     r20     vssa    rppd         w=1u l=6.08u b=0
XRv21      r20     r21     vssa    rppd         w=1u l=6.08u b=0
XRv22      r21     r22     vssa    rppd         w=1u l=6.08u b=0
XRv23      r22     r23     vssa    rppd         w=1u l=6.08u b=0
XRv24      r23     r24     vssa    rppd         w=1u l=6.08u b=0
XRv25      r24     r25     vssa    rppd         w=1u l=6.08u b=0
XRv26      r25     r26     vssa    rppd         w=1u l=6.08u b=0
XRvp1      r26     vssa    vssa    rppd         w=1u l=6.08u b=0
XRvp2      r26     vssa    vssa    rppd         w=1u l=6.08u b=0
XRvp3      r26     vssa    vssa    rppd         w=1u l=6.08u b=0
XRvp4      r26     vssa    vssa    rppd         w=1u l=6.08u b=0
XRvp5      r26     vssa    vssa    rppd         w=1u l=6.08u b=0

* Miller compensation, 1 pF with a 15.6 kOhm nulling resistor. The feed of
* sixteen reference units puts about 1 pF on vg, so the output pole falls
* near the unity-gain frequency. Rz = (1 + (Cvg + Cfb)/Cc + Cvg Cfb/Cc^2)/gm
* of the pass device puts the zero on that pole at 22 kOhm at ff_cold (Cvg
* 1.05 pF, Cfb 0.52 pF, gm 138 uS), but the loop then rang through start-up
* at the slow corners, so the zero sits 1.4 times above the pole.
XRzero     vg      nr      vssa    rppd         w=1u l=60u b=0
XCcomp     nz      fb      cap_cmim     w=25.8u l=25.8u

* The gate switch opens the Miller branch in power-down and nz is held at
* vssa, so the capacitor starts near its final charge and the amplifier does
* not slew 1.2 V when pd falls. It passes vg near 0.46 V, where at 1.08 V
* and ss_cold both devices are close to off. At 2 um it read 0.48 Rz at
* ss_cold and let the Miller branch open as vg rose during start-up, so the
* devices are 8 um wide (0.09 Rz at ss_cold, 0.03 Rz at ff_cold).
XMccn      nr      pdb     nz      vssa    sg13_lv_nmos w=8u l=0.13u ng=2
+        ad=1.36p       as=1.36p       pd=8u          ps=8u
XMccp      nr      pd      nz      vdda    sg13_lv_pmos w=8u l=0.13u ng=2
+        ad=1.36p       as=1.36p       pd=8u          ps=8u
XMpdnz     nz      pd      vssa    vssa    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        ad=0.17p       as=0.17p       pd=1.68u       ps=1.68u

* ----------------------------------------------------------------------------
* DAC gate lines
* ----------------------------------------------------------------------------

* Feed of the reference diode, sixteen units. The gate line carries about
* 35 pF (array, reference, replicas and keep-alive sinks), so the diode's
* 1.3 mS settles it with about 28 ns; eight units left 50 ns.
XMfdac     vgdac   vg      vdda    vdda    sg13_lv_pmos w=102.4u l=1u ng=16
+        ad=17.41p      as=17.41p      pd=102.4u      ps=102.4u

* Reference diode, sixteen array units under a steering switch held on and a
* cascode at the cells' density (13.6 um per 1.25 units), so its drain sits
* where the array's drains sit.
XMrsrc     nrs     vgdac   vssa    vssa    sg13_lv_nmos w=128u l=10.4u ng=16
+        ad=21.76p      as=21.76p      pd=128u        ps=128u
XMrsw      nrw     vdda    nrs     vssa    sg13_lv_nmos w=32u l=0.13u ng=4
+        ad=5.44p       as=5.44p       pd=32u         ps=32u
XMrcas     vgdac   vcdac   nrw     vssa    sg13_lv_nmos w=176.8u l=0.75u ng=26
+        ad=30.06p      as=30.06p      pd=176.8u      ps=176.8u

* Cascode line, 56 uA, 0.366 V on Rc under a cascode replica, so the unit
* drains sit near 0.35 V behind the steering switch. At 0.30 V the unit was
* still in the knee of its output curve (11 uS at ss_hot against 4.6 uS at
* 0.35 V, operating point of one unit at 14 uA). The line carries the 21
* cell cascodes (about 8 pF), and 56 uA halves its 15 kOhm of the first cut.
XMfcas     vcdac   vg      vdda    vdda    sg13_lv_pmos w=25.6u l=1u ng=4
+        ad=4.352p      as=4.352p      pd=25.6u       ps=25.6u
XMccas     vcdac   vcdac   nrc     vssa    sg13_lv_nmos w=40.8u l=0.75u ng=6
+        ad=6.936p      as=6.936p      pd=40.8u       ps=40.8u
XRc        nrc     vssa    vssa    rppd         w=1u l=25.3u b=0

* ----------------------------------------------------------------------------
* Compensation gate lines and ladder current
* ----------------------------------------------------------------------------

* Every compensation line is fed from two full-size units in the array's
* dummy ring (p1s, p1c, p2s, p2c), 28 uA, under a steering switch held on as
* the reference diode's (2 um per unit), and a cascode at the cells' density
* (13.6 um per 1.25 units, 20.4 um). Quarter-area replicas (4.7 um by 5.2 um
* fingers) tracked the unit only at tt and left the DAC1 compensation 8%
* below DAC1's half scale at ss_cold (operating point, hand run). Four units a
* line put 14 units on vgdac, and the extra 7 pF slowed the settling after a
* supply ramp at ss_hot from 145 ns to 207 ns (startup.sp by hand).

* DAC1 source line, two units into a copy of one dacpcomp side at 0.19 of
* its width (28 uA against 147 uA): source, pulse switch held on and cascode,
* in the cell's order. The copy has no keep-alive source, so its cascode is
* 18.5 um wide for the density of the cell's output cascode, which carries
* 1.5 Iside on 147 um at L 0.35 um.
XMqsw      nqw     vdda    p1s     vssa    sg13_lv_nmos w=4u l=0.13u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMqcas     vgpc    vcdac   nqw     vssa    sg13_lv_nmos w=20.4u l=0.75u ng=3
+        ad=3.468p      as=3.468p      pd=20.4u      ps=20.4u
XMpcs      xr      vgpc    vdda    vdda    sg13_lv_pmos w=56u l=1u ng=8
+        ad=9.52p       as=9.52p       pd=56u       ps=56u
XMpcw      xrw     vssa    xr      vdda    sg13_lv_pmos w=6.8u l=0.13u ng=2
+        ad=1.156p      as=1.156p      pd=6.8u       ps=6.8u
XMpcc      vgpc    vcpc    xrw     vdda    sg13_lv_pmos w=18.5u l=0.35u ng=3
+        ad=3.145p      as=3.145p      pd=18.5u      ps=18.5u

* DAC1 cascode line, two units through Rb into a diode at the cascode
* density, so the sources keep a drop near 0.17 V at every corner. The output
* cascode carries 1.5 Iside (keep-alive included) on 49 um / 0.35 um per
* unit, so the diode is W/L = 28 uA / (220.5 uA / 420) = 53 at L 0.35 um, and
* Rb is twice the 15.6 um of a 56 uA line for the same drop.
XMbsw      nbw     vdda    p1c     vssa    sg13_lv_nmos w=4u l=0.13u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMbcas     vcpc    vcdac   nbw     vssa    sg13_lv_nmos w=20.4u l=0.75u ng=3
+        ad=3.468p      as=3.468p      pd=20.4u      ps=20.4u
XRb        vdda    nb      vssa    rppd         w=1u l=31.2u b=0
XMpcb      vcpc    vcpc    nb      vdda    sg13_lv_pmos w=18.5u l=0.35u ng=3
+        ad=3.145p      as=3.145p      pd=18.5u      ps=18.5u

* The cascode sources swing by tens of millivolts each clock edge and kick
* the line through their gates, and the line is about 30 kOhm, so it is held
* to vdda by 2 pF.
XCdc       vcpc    vdda    cap_cmim     w=36u l=36u

* DAC2 lines, for dacpcomp units=4 at 49 uA a side, so its sources run in weak
* inversion with 0.09 V across them, because v2 at 0.90 V leaves the
* compensation 0.18 V at 1.08 V. The source copy is 28/49 of a side, 224 um.
XMq2sw     nq2w    vdda    p2s     vssa    sg13_lv_nmos w=4u l=0.13u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMq2cas    vgpc2   vcdac   nq2w    vssa    sg13_lv_nmos w=20.4u l=0.75u ng=3
+        ad=3.468p      as=3.468p      pd=20.4u      ps=20.4u
XMpcs2     xr2     vgpc2   vdda    vdda    sg13_lv_pmos w=224u l=1u ng=32
+        ad=38.08p      as=38.08p      pd=224u      ps=224u
XMpcw2     xrw2    vssa    xr2     vdda    sg13_lv_pmos w=27.2u l=0.13u ng=4
+        ad=4.624p      as=4.624p      pd=27.2u      ps=27.2u
XMpcc2     vgpc2   vcpc2   xrw2    vdda    sg13_lv_pmos w=74.5u l=0.35u ng=8
+        ad=12.67p      as=12.67p      pd=74.5u      ps=74.5u
XMb2sw     nb2w    vdda    p2c     vssa    sg13_lv_nmos w=4u l=0.13u ng=1
+        ad=1.36p       as=1.36p       pd=8.68u       ps=8.68u
XMb2cas    vcpc2   vcdac   nb2w    vssa    sg13_lv_nmos w=20.4u l=0.75u ng=3
+        ad=3.468p      as=3.468p      pd=20.4u      ps=20.4u
XRb2       vdda    nb2     vssa    rppd         w=1u l=18u b=0
XMpcb2     vcpc2   vcpc2   nb2     vdda    sg13_lv_pmos w=75u l=0.35u ng=8
+        ad=12.75p      as=12.75p      pd=75u       ps=75u
XCdc2      vcpc2   vdda    cap_cmim     w=36u l=36u

* ----------------------------------------------------------------------------
* Keep-alive lines
* ----------------------------------------------------------------------------

* The PMOS keep-alive sources of dacpcomp take their gate from copies of the
* cells' NMOS keep-alive sink (1.3 um by 5.2 um fingers on vgdac), so both
* sides of every idle branch carry the same current at every corner. On
* vgpc the PMOS side followed the unit instead, which the narrow sinks do not:
* the sources gave 1.3 uA to 6.5 uA a side more than the sinks took (tb_dac,
* ss_cold worst), and the common-mode loops of Gm1 and Gm2 carried the rest. Each copy is an idle branch of both sides in
* series: sink fingers, an NMOS cascode on vcdac at the cells' 13.6 um a
* finger, then a PMOS cascode on the line's vcpc and the keep-alive source,
* both at dacpcomp's width for each sink finger that they balance.

* DAC1, six sink fingers (21 uA) against 21 a side, so the source is 6/21 of
* dacpcomp's 147 um
XMk1snk    xk1     vgdac   vssa    vssa    sg13_lv_nmos w=7.8u l=5.2u ng=6
+        ad=2.652p      as=2.652p      pd=19.68u      ps=19.68u
XMk1ncas   vgkeep  vcdac   xk1     vssa    sg13_lv_nmos w=81.6u l=0.75u ng=12
+        ad=13.87p      as=13.87p      pd=81.6u      ps=81.6u
XMk1pcas   vgkeep  vcpc    yk1     vdda    sg13_lv_pmos w=42u l=0.35u ng=6
+        ad=7.14p       as=7.14p       pd=42u        ps=42u
XMk1src    yk1     vgkeep  vdda    vdda    sg13_lv_pmos w=42u l=1u ng=6
+        ad=7.14p       as=7.14p       pd=42u        ps=42u

* DAC2, seven sink fingers (24.5 uA) against 7 a side, so the source is
* dacpcomp's 196 um at units=4. Seven fingers let the line move its 6 pF of
* keep-alive gates as fast as vgpc2 moved them before.
XMk2snk    xk2     vgdac   vssa    vssa    sg13_lv_nmos w=9.1u l=5.2u ng=7
+        ad=3.094p      as=3.094p      pd=22.96u      ps=22.96u
XMk2ncas   vgkeep2 vcdac   xk2     vssa    sg13_lv_nmos w=95.2u l=0.75u ng=14
+        ad=16.18p      as=16.18p      pd=95.2u      ps=95.2u
XMk2pcas   vgkeep2 vcpc2   yk2     vdda    sg13_lv_pmos w=196u l=0.35u ng=28
+        ad=33.32p      as=33.32p      pd=196u       ps=196u
XMk2src    yk2     vgkeep2 vdda    vdda    sg13_lv_pmos w=196u l=1u ng=28
+        ad=33.32p      as=33.32p      pd=196u       ps=196u

* Ladder current, 0.936 of a unit. The quantizer's differential step of 2/7
* of 0.15 V needs ilad Ru = 21.43 mV = vref Ru / (28 Ru), and Rv is 26.2 Ru,
* so ilad = 26.2 / 28 = 0.936 of vref/Rv, 6.0 um of the 6.4 um unit.
XMflad     ilad    vg      vdda    vdda    sg13_lv_pmos w=6u l=1u ng=1
+        ad=2.04p       as=2.04p       pd=12.68u      ps=12.68u

* ----------------------------------------------------------------------------
* Start-up booster
* ----------------------------------------------------------------------------

* replica comparison, on below 60% of the replica current, a narrow replica
* reads 2.3 uA where a quarter unit would carry 3.5 uA
XMcmpn     ncmp    vgdac   vssa    vssa    sg13_lv_nmos w=2u l=10.4u ng=1
+        ad=0.68p       as=0.68p       pd=4.68u       ps=4.68u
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

* The cascode line is boosted with the gate line. An overshoot puts the
* reference cascode in triode, so this booster is a third of the gate line's.
XMboostc   vcdac   nbg     vdda    vdda    sg13_lv_pmos w=1u l=0.5u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u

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
XMpdk1     vgkeep  pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
+        ad=0.34p       as=0.34p       pd=2.68u       ps=2.68u
XMpdk2     vgkeep2 pdb     vdda    vdda    sg13_lv_pmos w=1u l=0.13u ng=1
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
Cwvgkeep  vgkeep  vdda   0.3p   $ estimated wiring
Cwvgkeep2 vgkeep2 vdda   0.1p   $ estimated wiring
Cwilad   ilad   vssa   0.1p   $ estimated wiring

.ends vtoi
