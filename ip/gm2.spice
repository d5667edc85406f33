* ============================================================================
* gm2.spice  --  second-integrator transconductor with common-mode feedback
* ============================================================================

.subckt gm2 vdda vssa inp inn outp outn vcm1 vcm2 ib pd
* vcm1 and vcm2 are inputs, the first integrator's common-mode reference and
* the ladder's centre tap.
.param lrs=9.3u

* input pair, source resistors to vssa
xm1   dn    inp   sp    vssa sg13_lv_nmos w=64u l=0.5u ng=16 ad=21.76p as=21.76p pd=128.7u ps=128.7u    $ gm/ID 16 at L 0.5, 105 uA
xm2   dp    inn   sn    vssa sg13_lv_nmos w=64u l=0.5u ng=16 ad=21.76p as=21.76p pd=128.7u ps=128.7u    $ matches xm1

* cascodes
xmc1  outn  vbn   dn    vssa sg13_lv_nmos w=160u l=0.5u ng=40 ad=54.4p as=54.4p pd=320.7u ps=320.7u   $ 4 um fingers as xm1
xmc2  outp  vbn   dp    vssa sg13_lv_nmos w=160u l=0.5u ng=40 ad=54.4p as=54.4p pd=320.7u ps=320.7u   $ matches xmc1
xmk1  outp  vbk   up    vdda sg13_lv_pmos w=110u l=0.5u ng=22 ad=37.4p as=37.4p pd=220.7u ps=220.7u   $ 5 um fingers as xmf1
xmk2  outn  vbk   un    vdda sg13_lv_pmos w=110u l=0.5u ng=22 ad=37.4p as=37.4p pd=220.7u ps=220.7u   $ matches xmk1

* cascode gate lines
* The NMOS line rebuilds the pair's source voltage with an eighth of the
* pair current and doubles it, so the pair keeps its own source voltage
* across it as v1's common mode and the corner move. A fixed drop from the
* bias current moved the pair drains from 0.32 V to 0.47 V over the corners.
* The eighth comes from its own replica without a cascode. Taken from rd, it
* formed a loop with the cascoded replica that stayed off after power-up.
xmr8  p8    vcm1  s8    vssa sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u        $ eighth of xm1
xmp8  p8    p8    vdda  vdda sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ density of xmrd, 13.5 uA
xmcp  vbn   p8    vdda  vdda sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ copy of xmp8
xmcd  vbn   vbn   cd    vssa sg13_lv_nmos w=20u l=0.5u ng=5 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ xmc1 / 8 at 13.5 uA, so dp sits at cd
xmks  vbk   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ copy of xmb, 10 uA
xmkd  vbk   vbk   ks    vdda sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u         $ xmk1 / 11 at 10 uA, so up sits at ks

* replica of one side at the v1 common mode
xmr   rx    vcm1  sr    vssa sg13_lv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u       $ quarter of xm1
xmrd  ru    rd    vdda  vdda sg13_lv_pmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ 27 uA
xmrc  rd    vbk   ru    vdda sg13_lv_pmos w=25u l=0.5u ng=5 ad=8.5p as=8.5p pd=50.68u ps=50.68u         $ xmk1 / 4, so xmrd sees the drain voltage of xmf1
xmrn  rd    vbn   rx    vssa sg13_lv_nmos w=40u l=0.5u ng=10 ad=13.6p as=13.6p pd=80.68u ps=80.68u      $ xmc1 / 4, so xmr sees the drain voltage of xm1

* output sources, replica part and common-mode part
xmf1  up    rd    vdda  vdda sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u         $ 2 x xmrd, half of the pair current
xmf2  un    rd    vdda  vdda sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u         $ matches xmf1
xmq1  up    cmx   vdda  vdda sg13_lv_pmos w=30u l=1u ng=6 ad=10.2p as=10.2p pd=60.68u ps=60.68u         $ 3 x xmx, half of the pair current
xmq2  un    cmx   vdda  vdda sg13_lv_pmos w=30u l=1u ng=6 ad=10.2p as=10.2p pd=60.68u ps=60.68u         $ matches xmq1

* sense tails scaled from the replica
xmrs  nd    rd    vdda  vdda sg13_lv_pmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ copy of xmrd
xmnd  nd    nd    vssa  vssa sg13_lv_nmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u          $ 27 uA
xmta1 ta1   nd    vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ 9 uA at tt, tracks the pair
xmta2 ta2   nd    vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xmta1
xmtb1 tb1   nd    vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xmta1
xmtb2 tb2   nd    vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xmta1

* common-mode sense, split-tail pairs against vcm2
xma1  cmy   outp  ta1   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ gm/ID 18 at L 1
xma2  cmx   vcm2  ta2   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmb1  cmy   outn  tb1   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmb2  cmx   vcm2  tb2   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmx   cxu   cmx   vdda  vdda sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ 18 uA at tt
xmxc  cmx   vbk   cxu   vdda sg13_lv_pmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ density of xmk1, so xmx sees the drain voltage of xmq1
xmy   cyu   cmy   vdda  vdda sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ balances the drains of xma1 and xmb1
xmyc  cmy   vbk   cyu   vdda sg13_lv_pmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ matches xmxc

* bias
xmb   ib    ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA input

* power-down
xmi1  pdb   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ inverter
xmi2  pdb   pd    vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ inverter
xmd1  ib    pd    vssa  vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmd2  nd    pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ gate line off
xmd3  outp  pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ output to ground
xmd4  outn  pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ output to ground
xmu2  rd    pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu3  cmx   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu4  vbk   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ cascode off
xmd5  vbn   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ cascode off
xmu5  p8    pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off

* degeneration, one rppd per side to vssa
xrs1  sp    vssa  vssa rppd w=1u l={lrs}                                                              $ 2.4 kOhm, no tail device so the gates may fall to 0.50 V at ss_cold
xrs2  sn    vssa  vssa rppd w=1u l={lrs}
xrr1  sr    sr2   vssa rppd w=1u l={lrs}                                                             $ four in series, quarter current
xrr2  sr2   sr3   vssa rppd w=1u l={lrs}
xrr3  sr3   sr4   vssa rppd w=1u l={lrs}
xrr4  sr4   vssa  vssa rppd w=1u l={lrs}

xr81  s8    s82   vssa rppd w=1u l={lrs}                                                             $ eight in series, eighth current
xr82  s82   s83   vssa rppd w=1u l={lrs}
xr83  s83   s84   vssa rppd w=1u l={lrs}
xr84  s84   s85   vssa rppd w=1u l={lrs}
xr85  s85   s86   vssa rppd w=1u l={lrs}
xr86  s86   s87   vssa rppd w=1u l={lrs}
xr87  s87   s88   vssa rppd w=1u l={lrs}
xr88  s88   vssa  vssa rppd w=1u l={lrs}

* sense degeneration
xrda  ta1   ta2   vssa rppd w=1u l=46u                                                               $ 12 kOhm
xrdb  tb1   tb2   vssa rppd w=1u l=46u                                                               $ matches xrda

* cascode drops
xrc1  cd    cd2   vssa rppd w=1u l={lrs}                                                             $ sixteen units at an eighth of the pair current, so cd = dp = 2 sp
xrc2  cd2   cd3   vssa rppd w=1u l={lrs}
xrc3  cd3   cd4   vssa rppd w=1u l={lrs}
xrc4  cd4   cd5   vssa rppd w=1u l={lrs}
xrc5  cd5   cd6   vssa rppd w=1u l={lrs}
xrc6  cd6   cd7   vssa rppd w=1u l={lrs}
xrc7  cd7   cd8   vssa rppd w=1u l={lrs}
xrc8  cd8   cs    vssa rppd w=1u l={lrs}
xrc9  cs    cs2   vssa rppd w=1u l={lrs}
xrc10 cs2   cs3   vssa rppd w=1u l={lrs}
xrc11 cs3   cs4   vssa rppd w=1u l={lrs}
xrc12 cs4   cs5   vssa rppd w=1u l={lrs}
xrc13 cs5   cs6   vssa rppd w=1u l={lrs}
xrc14 cs6   cs7   vssa rppd w=1u l={lrs}
xrc15 cs7   cs8   vssa rppd w=1u l={lrs}
xrc16 cs8   vssa  vssa rppd w=1u l={lrs}
xrkp  vdda  ks    vssa rppd w=1u l=85u                                                               $ 22 kOhm x 10 uA, 0.22 V across xmf1 and xmq1

* wiring
Cwop  outp  vssa  10f                                                                                $ estimated wiring
Cwon  outn  vssa  10f                                                                                $ estimated wiring
Cwib  ib    vssa  10f                                                                                $ estimated wiring

.ends gm2
