* ============================================================================
* gm2.spice  --  second-integrator transconductor with common-mode feedback
* ============================================================================

.subckt gm2 vdda vssa inp inn outp outn vcm2 ib pd
.param lrs=9.3u

* input pair, source resistors to vssa
xm1   outn  inp   sp    vssa sg13_lv_nmos w=64u l=0.5u ng=16 ad=21.76p as=21.76p pd=128.7u ps=128.7u    $ gm/ID 16 at L 0.5, 105 uA
xm2   outp  inn   sn    vssa sg13_lv_nmos w=64u l=0.5u ng=16 ad=21.76p as=21.76p pd=128.7u ps=128.7u    $ matches xm1

* replica of one side at the v1 common mode
xmr   rd    vcmr  sr    vssa sg13_lv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u       $ quarter of xm1
xmrd  rd    rd    vdda  vdda sg13_lv_pmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ 27 uA

* output sources, replica part and common-mode part
xmf1  outp  rd    vdda  vdda sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u         $ 2 x xmrd, half of the pair current
xmf2  outn  rd    vdda  vdda sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u         $ matches xmf1
xmq1  outp  cmx   vdda  vdda sg13_lv_pmos w=30u l=1u ng=6 ad=10.2p as=10.2p pd=60.68u ps=60.68u         $ 3 x xmx, half of the pair current
xmq2  outn  cmx   vdda  vdda sg13_lv_pmos w=30u l=1u ng=6 ad=10.2p as=10.2p pd=60.68u ps=60.68u         $ matches xmq1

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
xmx   cmx   cmx   vdda  vdda sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ 18 uA at tt
xmy   cmy   cmy   vdda  vdda sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ balances the drains of xma1 and xmb1

* bias
xmb   ib    ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA input
xmn1  vbp   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmbp  vbp   vbp   vdda  vdda sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u              $ 10 uA
xmp4  vgd   vbp   vdda  vdda sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u               $ 5 uA, so xmgd carries 15 uA as in gm1
xmgd  vgd   vgd   vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ foot of the dividers
xmpd  vtp   pd    vdda  vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u              $ opens the dividers in power-down

* power-down
xmi1  pdb   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ inverter
xmi2  pdb   pd    vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ inverter
xmd1  ib    pd    vssa  vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmd2  nd    pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ gate line off
xmd3  outp  pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ output to ground
xmd4  outn  pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ output to ground
xmu1  vbp   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu2  rd    pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu3  cmx   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off

* degeneration, one rppd per side to vssa
xrs1  sp    vssa  vssa rppd w=1u l={lrs}                                                              $ 2.4 kOhm, no tail device so the gates may fall to 0.50 V at ss_cold
xrs2  sn    vssa  vssa rppd w=1u l={lrs}
xrr1  sr    sr2   vssa rppd w=1u l={lrs}                                                             $ four in series, quarter current
xrr2  sr2   sr3   vssa rppd w=1u l={lrs}
xrr3  sr3   sr4   vssa rppd w=1u l={lrs}
xrr4  sr4   vssa  vssa rppd w=1u l={lrs}

* sense degeneration
xrda  ta1   ta2   vssa rppd w=1u l=46u                                                               $ 12 kOhm
xrdb  tb1   tb2   vssa rppd w=1u l=46u                                                               $ matches xrda

* common-mode references, from one gate-source voltage toward vdda
xrct  vtp   vcm2  vssa rppd w=1u l=411.4u                                                            $ 106 kOhm
xrcb  vcm2  vgd   vssa rppd w=1u l=208.3u                                                            $ 54 kOhm, 0.66 V at tt
xrrt  vtp   vcmr  vssa rppd w=1u l=465u                                                              $ as xrct in gm1
xrrb  vcmr  vgd   vssa rppd w=1u l=155u                                                              $ as xrcb in gm1

* wiring
Cwop  outp  vssa  10f                                                                                $ estimated wiring
Cwon  outn  vssa  10f                                                                                $ estimated wiring
Cwib  ib    vssa  10f                                                                                $ estimated wiring

.ends gm2
