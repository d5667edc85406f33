* ============================================================================
* gm1.spice  --  first-integrator transconductor with common-mode feedback
* ============================================================================

.subckt gm1 vdda vssa inp inn outp outn vcm1 ib pd
.param lrs=6.08u

* input pair, split tail
xm1   fn    inp   sp    vssa sg13_lv_nmos w=96u l=0.5u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u    $ gm/ID 16 at L 0.5, 2/gm is 0.74 kOhm of 4.0 kOhm at tt
xm2   fp    inn   sn    vssa sg13_lv_nmos w=96u l=0.5u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u    $ matches xm1
xmt1  sp    ib    vssa  vssa sg13_lv_nmos w=100u l=2u ng=25 ad=34p as=34p pd=200.7u ps=200.7u           $ 25 x xmb, 250 uA, gm/ID 10 at L 2
xmt2  sn    ib    vssa  vssa sg13_lv_nmos w=100u l=2u ng=25 ad=34p as=34p pd=200.7u ps=200.7u           $ matches xmt1

* fold sources, fixed part and common-mode part
xmp1  fp    vbp   vdda  vdda sg13_lv_pmos w=2280u l=2u ng=114 ad=775.2p as=775.2p pd=4561u ps=4561u     $ 28.5 x the 80 um unit of xmbp, 305 uA, gm/ID 17 so it stays saturated at 0.2 V
xmp2  fn    vbp   vdda  vdda sg13_lv_pmos w=2280u l=2u ng=114 ad=775.2p as=775.2p pd=4561u ps=4561u     $ matches xmp1
xmq1  fp    cmx   vdda  vdda sg13_lv_pmos w=120u l=0.5u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u     $ 6 x xmx, 120 uA nominal, L 0.5 keeps the cmx pole above the loop's crossover
xmq2  fn    cmx   vdda  vdda sg13_lv_pmos w=120u l=0.5u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u     $ matches xmq1

* output cascodes
xmc1  outp  vcp   fp    vdda sg13_lv_pmos w=512u l=0.7u ng=32 ad=174.1p as=174.1p pd=1025u ps=1025u     $ gm/ID 19 at 160 uA, L 0.7 for output resistance
xmc2  outn  vcp   fn    vdda sg13_lv_pmos w=512u l=0.7u ng=32 ad=174.1p as=174.1p pd=1025u ps=1025u     $ matches xmc1
xmk1  outp  gkp   xp    vssa sg13_lv_nmos w=320u l=2u ng=32 ad=108.8p as=108.8p pd=641.4u ps=641.4u   $ weak inversion at L 2, gate boosted for output resistance
xmk2  outn  gkn   xn    vssa sg13_lv_nmos w=320u l=2u ng=32 ad=108.8p as=108.8p pd=641.4u ps=641.4u   $ matches xmk1
xms1  xp    nbs   vssa  vssa sg13_lv_nmos w=128u l=2u ng=32 ad=43.52p as=43.52p pd=257.4u ps=257.4u    $ 4 x xmbs, 160 uA, gm/ID 11 at ss_hot so it saturates at vxr
xms2  xn    nbs   vssa  vssa sg13_lv_nmos w=128u l=2u ng=32 ad=43.52p as=43.52p pd=257.4u ps=257.4u    $ matches xms1

* cascode boosters, PMOS pairs holding the sink drains at vxr
xbt1  btp   vbp   vdda  vdda sg13_lv_pmos w=160u l=2u ng=8 ad=54.4p as=54.4p pd=322.7u ps=322.7u       $ 20 uA, slews the 2.2 pF of gkp by 0.48 V in 60 ns at start-up
xba1  gkp   xp    btp   vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ narrow, so its source sits well above gkp
xbb1  bdp   vxr   btp   vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xba1
xbm1  gkp   bdp   vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ mirror load
xbd1  bdp   bdp   vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xbm1
xbt2  btn   vbp   vdda  vdda sg13_lv_pmos w=160u l=2u ng=8 ad=54.4p as=54.4p pd=322.7u ps=322.7u       $ matches xbt1
xba2  gkn   xn    btn   vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xba1
xbb2  bdn   vxr   btn   vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xba1
xbm2  gkn   bdn   vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xbm1
xbd2  bdn   bdn   vssa  vssa sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ matches xbm1

* common-mode sense, split-tail pairs against vcm1
xma1  cmy   outp  ta1   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ gm/ID 18 at L 1, 10 uA
xma2  cmx   vcm1  ta2   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmb1  cmy   outn  tb1   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmb2  cmx   vcm1  tb2   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmta1 ta1   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmta2 ta2   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmtb1 tb1   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmtb2 tb2   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmx   cmd   cmx   vdda  vdda sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ 20 uA nominal, drain held near the fold node's level by xrcd
xmy   cmy   cmy   vdda  vdda sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ balances the drains of xma1 and xmb1

* bias
xmb   ib    ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA input, gm/ID 10 at L 2
xmn1  vbp   ib    vssa  vssa sg13_lv_nmos w=128u l=2u ng=32 ad=21.76p as=21.76p pd=258.8u ps=258.8u    $ 320 uA, takes the 45 pF of vbp down 0.46 V in 65 ns; 160 uA left v1 unsettled at code 65
xmbp  vbp   vbp   vdda  vdda sg13_lv_pmos w=2560u l=2u ng=128 ad=435.2p as=435.2p pd=5122u ps=5122u     $ 320 uA, sixteen times the 10 uA density reference
xmn2  vcp   ib    vssa  vssa sg13_lv_nmos w=32u l=2u ng=8 ad=5.44p as=5.44p pd=64.7u ps=64.7u          $ 80 uA, for the 3 pF of cascode gates
xmvp  vcp   vcp   vrp   vdda sg13_lv_pmos w=160u l=1u ng=16 ad=54.4p as=54.4p pd=321.4u ps=321.4u      $ same density as xmc1, so the fold nodes sit xrvp below vdda
xmp3  vxr   vbp   vdda  vdda sg13_lv_pmos w=40u l=2u ng=2 ad=13.6p as=13.6p pd=80.68u ps=80.68u         $ 5 uA into xrx
xmp5  nbs   vbp   vdda  vdda sg13_lv_pmos w=320u l=2u ng=16 ad=108.8p as=108.8p pd=645.4u ps=645.4u     $ 40 uA, brings the 1.6 pF of nbs to 0.38 V within 20 ns
xmbs  nbs   nbs   vssa  vssa sg13_lv_nmos w=32u l=2u ng=8 ad=5.44p as=5.44p pd=64.7u ps=64.7u          $ sink reference at half the density of xmb
xmp4  vgd   vbp   vdda  vdda sg13_lv_pmos w=80u l=2u ng=4 ad=27.2p as=27.2p pd=160.7u ps=160.7u         $ 10 uA
xmgd  vgd   vgd   vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ foot of the vcm1 divider, one gate-source voltage
xmpd  vtp   pd    vdda  vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u              $ opens the divider in power-down

* power-down
xmi1  pdb   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ inverter
xmi2  pdb   pd    vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ inverter
xmd1  ib    pd    vssa  vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmd2  gkp   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ gate line off
xmd6  gkn   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ gate line off
xmd8  nbs   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ gate line off
xmd7  vxr   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ reference to ground
xmd3  outp  pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ output to ground
xmd4  outn  pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ output to ground
xmu1  vbp   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu2  vcp   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu3  cmx   pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off

* degeneration, two rppd units in series between the sources
xrs1  sp    sm    vssa rppd w=1u l={lrs}                                                             $ unit of the DAC reference resistor
xrs2  sm    sn    vssa rppd w=1u l={lrs}                                                             $ unit of the DAC reference resistor

* sense degeneration
xrda  ta1   ta2   vssa rppd w=1u l=19u                                                               $ 5 kOhm
xrdb  tb1   tb2   vssa rppd w=1u l=19u                                                               $ matches xrda

* The fold nodes leave xmq1 and xmq2 about 0.17 V of source-drain voltage,
* and at L 0.5 um a diode at 0.46 V carried 17% more than its share, so v1
* settled 22 mV to 37 mV below vcm1. xrcd takes the difference off xmx.
xrcd  cmd   cmx   vssa rppd w=1u l=55.8u                                                             $ 14.5 kOhm, 0.29 V at 20 uA

* fold node spacing, 10 uA through 11.7 kOhm
xrvp  vdda  vrp   vssa rppd w=1u l=5.6u                                                              $ 0.12 V at 80 uA

* sink drain reference, 5 uA into 38 kOhm
xrx   vxr   vssa  vssa rppd w=1u l=145.5u                                                            $ 0.22 V at tt, leaves xmk 0.25 V at the lowest v1 of gm1_hd3

* common-mode reference, a quarter of the way from one gate-source voltage to vdda
xrct  vtp   vcm1  vssa rppd w=1u l=465u                                                              $ 120 kOhm
xrcb  vcm1  vgd   vssa rppd w=1u l=155u                                                              $ 40 kOhm, 0.60 V at every corner

* wiring
Cwop  outp  vssa  30f                                                                                $ estimated wiring
Cwon  outn  vssa  30f                                                                                $ estimated wiring
Cwfp  fp    vssa  10f                                                                                $ estimated wiring
Cwfn  fn    vssa  10f                                                                                $ estimated wiring
Cwib  ib    vssa  20f                                                                                $ estimated wiring

.ends gm1
