* ============================================================================
* clkbuf.spice  --  clock input buffer, gating and distribution
* ============================================================================
* pd high holds every output phase with ck low and ckb high

.subckt clkbuf vddd vssd clk pd ckc ck ckb ckl

* input stage
xi1p  cn   clk  vddd vddd sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ fan-out of 1.7 into the NOR
xi1n  cn   clk  vssd vssd sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ half the PMOS for a centred trip point

* gate, g = clk and not pd
xg1p  gm   cn   vddd vddd sg13_lv_pmos w=8u   l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u   $ stacked, fan-out of 7.6 onto 76 um of gate
xg2p  g    pd   gm   vddd sg13_lv_pmos w=8u   l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u   $ stacked
xg1n  g    cn   vssd vssd sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ a quarter of the stacked PMOS
xg2n  g    pd   vssd vssd sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ as xg1n

* comparator phase, seven tails and wire
xc1p  cc   g    vddd vddd sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ fan-out of four
xc1n  cc   g    vssd vssd sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ fan-out of four
xc2p  ckc  cc   vddd vddd sg13_lv_pmos w=8u   l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u   $ 40 fF of tails and wire in 40 ps
xc2n  ckc  cc   vssd vssd sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ half the PMOS

* DAC phase ck, two inverters
* The compensation switches conduct while ck is below about 0.6 V, so their
* channel charge lies below vddd/2. The loads took 220 fC below vddd/2 on the
* rise against 162 fC above it on the fall (tt, with the wiring, before the
* compensation dummies), and a P/N ratio of 2 let ck rise 14 ps slower than
* it fell. The charge ratio alone asks for 2 x 1.36 x 16 um = 43.5 um of
* PMOS, but part of the stage delay is the input edge, which does not scale,
* and 40 um (five 8 um fingers) balances the edges in the clock buffer bench.
xd1p  dc   g    vddd vddd sg13_lv_pmos w=9.4u l=0.13u ad=3.2p  as=3.2p  pd=19.5u ps=19.5u   $ fan-out of four onto xd2's 56 um
xd1n  dc   g    vssd vssd sg13_lv_nmos w=4.7u l=0.13u ad=1.6p  as=1.6p  pd=10.1u ps=10.1u   $ half the PMOS
xd2p  ck   dc   vddd vddd sg13_lv_pmos w=40u  l=0.13u ng=5 ad=6.8p  as=6.8p  pd=40u ps=40u   $ see above
xd2n  ck   dc   vssd vssd sg13_lv_nmos w=16u  l=0.13u ng=2 ad=2.72p as=2.72p pd=16u ps=16u   $ seven retime cells, compensation switches and dummies

* DAC phase ckb, a pass gate in place of the first inverter keeps it aligned with ck
* The pass gate and xb2n were set by block runs so that ckb's high phase sits
* a few ps inside ck's low phase at vddd/2. At the compensation switches'
* thresholds it does not, because ckb's edges are about 1.5 times slower than
* ck's (retiming and clock notes, section 6).
xtp   db   vssd g    vddd sg13_lv_pmos w=9u   l=0.13u ad=3.06p as=3.06p pd=18.7u ps=18.7u   $ always on, delay of one inverter
xtn   db   vddd g    vssd sg13_lv_nmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u   $ always on, half of xtp
xb2p  ckb  db   vddd vddd sg13_lv_pmos w=32u  l=0.13u ng=4 ad=5.44p as=5.44p pd=32u ps=32u   $ same load as ck
xb2n  ckb  db   vssd vssd sg13_lv_nmos w=22u  l=0.13u ng=3 ad=3.74p as=3.74p pd=22u ps=22u   $ block run, see above

* logic phase, into the digital block
xl1p  lc   g    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ light load
xl1n  lc   g    vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ light load
xl2p  ckl  lc   vddd vddd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ one clock pin and wire
xl2n  ckl  lc   vssd vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ half the PMOS

* wiring
Cwg   g    vssd 5f                                                                          $ estimated wiring
Cwck  ck   vssd 60f                                                                         $ estimated wiring along the DAC array
Cwckb ckb  vssd 60f                                                                         $ estimated wiring along the DAC array
Cwckc ckc  vssd 20f                                                                         $ estimated wiring along the flash

.ends clkbuf
