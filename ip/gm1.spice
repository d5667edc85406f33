* ============================================================================
* gm1.spice  --  first-integrator transconductor with common-mode feedback
* ============================================================================

.subckt gm1 vdda vssa inp inn outp outn vcm1 ib pd
.param lrs=6.08u

* input pair, split tail
xm1   fn    inp   sp    vssa sg13_lv_nmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=96.7u ps=96.7u      $ W from block runs, so Gm1 into a short stays 0.497 mS at tt (tb_gm1) with the fold sources degenerated
xm2   fp    inn   sn    vssa sg13_lv_nmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=96.7u ps=96.7u      $ matches xm1
xmt1  sp    ib    vssa  vssa sg13_lv_nmos w=100u l=2u ng=25 ad=34p as=34p pd=200.7u ps=200.7u           $ 25 x xmb, 250 uA, gm/ID 10 at L 2
xmt2  sn    ib    vssa  vssa sg13_lv_nmos w=100u l=2u ng=25 ad=34p as=34p pd=200.7u ps=200.7u           $ matches xmt1

* fold sources, fixed part and common-mode part
* The current sources run near weak inversion to fit 1.08 V, so their channel
* noise set most of Gm1's input noise. Each one on vbp, cmx and nbs has 60 mV
* of rppd in its source. At gm R near 1 this divides the transistor's noise by
* about 4 and adds a quarter of the resistor's 4kT/R.
xmp1  fp    vbp   fsp   vdda sg13_lv_pmos w=3340u l=2u ng=167 ad=1135.6p as=1135.6p pd=6681u ps=6681u   $ 482 uA at tt, pair 261 + branch 340 less xmq1's 119; W from block runs so xmq1 keeps its 120 uA
xmp2  fn    vbp   fsn   vdda sg13_lv_pmos w=3340u l=2u ng=167 ad=1135.6p as=1135.6p pd=6681u ps=6681u   $ matches xmp1
xmq1  fp    cmx   qsp   vdda sg13_lv_pmos w=120u l=0.5u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u     $ 6 x xmx, 120 uA nominal, L 0.5 keeps the cmx pole above the loop's crossover
xmq2  fn    cmx   qsn   vdda sg13_lv_pmos w=120u l=0.5u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u     $ matches xmq1

* output cascodes
xmc1  outp  vcp   fp    vdda sg13_lv_pmos w=1024u l=0.7u ng=64 ad=348.2p as=348.2p pd=2049u ps=2049u    $ gm/ID 19 at 320 uA, twice the width so the fold nodes stay put
xmc2  outn  vcp   fn    vdda sg13_lv_pmos w=1024u l=0.7u ng=64 ad=348.2p as=348.2p pd=2049u ps=2049u    $ matches xmc1
xmk1  outp  gkp   xp    vssa sg13_lv_nmos w=320u l=2u ng=32 ad=108.8p as=108.8p pd=641.4u ps=641.4u     $ weak inversion at L 2, gate boosted; kept at this size so gkp keeps its 2.2 pF
xmk2  outn  gkn   xn    vssa sg13_lv_nmos w=320u l=2u ng=32 ad=108.8p as=108.8p pd=641.4u ps=641.4u     $ matches xmk1
xms1  xp    nbs   ssp   vssa sg13_lv_nmos w=256u l=2u ng=64 ad=87.04p as=87.04p pd=513.4u ps=513.4u     $ 8 x xmbs, 320 uA, so 53 uA of signal is a sixth of it at tt and a quarter at ss_cold
xms2  xn    nbs   ssn   vssa sg13_lv_nmos w=256u l=2u ng=64 ad=87.04p as=87.04p pd=513.4u ps=513.4u     $ matches xms1

* cascode boosters, PMOS pairs holding the sink drains at vxr
xbt1  btp   vbp   bts1  vdda sg13_lv_pmos w=160u l=2u ng=8 ad=54.4p as=54.4p pd=322.7u ps=322.7u        $ 20 uA, slews the 2.2 pF of gkp by 0.48 V in 60 ns at start-up
xba1  gkp   xp    btp   vdda sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u               $ W/L 2 keeps its source well above gkp; 16 times the former area, its flicker noise sat on xp
xbb1  bdp   vxr   btp   vdda sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u               $ matches xba1
xbm1  gkp   bdp   vssa  vssa sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ mirror load, 4 times the former area
xbd1  bdp   bdp   vssa  vssa sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ matches xbm1
xbt2  btn   vbp   bts2  vdda sg13_lv_pmos w=160u l=2u ng=8 ad=54.4p as=54.4p pd=322.7u ps=322.7u        $ matches xbt1
xba2  gkn   xn    btn   vdda sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u               $ matches xba1
xbb2  bdn   vxr   btn   vdda sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u               $ matches xba1
xbm2  gkn   bdn   vssa  vssa sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ matches xbm1
xbd2  bdn   bdn   vssa  vssa sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ matches xbm1

* common-mode sense, split-tail pairs against vcm1
xma1  cmy   outp  ta1   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ gm/ID 18 at L 1, 10 uA
xma2  cmx   vcm1  ta2   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmb1  cmy   outn  tb1   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmb2  cmx   vcm1  tb2   vssa sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u               $ matches xma1
xmta1 ta1   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmta2 ta2   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmtb1 tb1   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmtb2 tb2   ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA
xmx   cmd   cmx   qsx   vdda sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ 20 uA nominal, drain held near the fold node's level by xrcd
xmy   cmy   cmy   vdda  vdda sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ balances the drains of xma1 and xmb1

* bias
xmb   ib    ib    vssa  vssa sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u                 $ 10 uA input, gm/ID 10 at L 2
xmn1  vbp   ib    vssa  vssa sg13_lv_nmos w=128u l=2u ng=32 ad=21.76p as=21.76p pd=258.8u ps=258.8u     $ 320 uA, takes the 45 pF of vbp down 0.46 V in 65 ns; 160 uA left v1 unsettled at code 65
xmbp  vbp   vbp   bps   vdda sg13_lv_pmos w=2560u l=2u ng=128 ad=435.2p as=435.2p pd=5122u ps=5122u     $ 320 uA, sixteen times the 10 uA density reference
xmn2  vcp   ib    vssa  vssa sg13_lv_nmos w=32u l=2u ng=8 ad=5.44p as=5.44p pd=64.7u ps=64.7u           $ 80 uA, for the 3 pF of cascode gates
xmvp  vcp   vcp   vrp   vdda sg13_lv_pmos w=160u l=1u ng=16 ad=54.4p as=54.4p pd=321.4u ps=321.4u       $ same density as xmc1, so the fold nodes sit xrvp below vdda
xmp3  vxr   vbp   p3s   vdda sg13_lv_pmos w=40u l=2u ng=2 ad=13.6p as=13.6p pd=80.68u ps=80.68u         $ 5 uA into xrx
xmp5  nbs   vbp   p5s   vdda sg13_lv_pmos w=320u l=2u ng=16 ad=108.8p as=108.8p pd=645.4u ps=645.4u     $ 40 uA, brings the 1.6 pF of nbs to 0.38 V within 20 ns
xmbs  nbs   nbs   bss   vssa sg13_lv_nmos w=32u l=2u ng=8 ad=5.44p as=5.44p pd=64.7u ps=64.7u           $ sink reference at half the density of xmb
xmp4  vgd   vbp   p4s   vdda sg13_lv_pmos w=80u l=2u ng=4 ad=27.2p as=27.2p pd=160.7u ps=160.7u         $ 10 uA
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

* fold node spacing, 80 uA through 2.26 kOhm
xrvp  vdda  vrp   vssa rppd w=1u l=8.5u                                                              $ 0.18 V at 80 uA, the former 0.12 V plus the fold sources' 60 mV

* sink drain reference, 5.5 uA into 48 kOhm
xrx   vxr   vssa  vssa rppd w=1u l=186.5u                                                            $ 37.5 kOhm x (0.213 V + 60 mV) / 0.213 V, 0.26 V at tt, so the sinks keep their voltage over xrgs

* common-mode reference, a quarter of the way from one gate-source voltage to vdda
xrct  vtp   vcm1  vssa rppd w=1u l=465u                                                              $ 120 kOhm
xrcb  vcm1  vgd   vssa rppd w=1u l=155u                                                              $ 40 kOhm, 0.60 V at every corner

* current source degeneration, 60 mV in every source
* rppd w 1 um, l 11.4 um is 3.0 kOhm at tt (257 Ohm/um plus 69 Ohm of heads),
* 60 mV at 20 uA, so W = I / 20 uA. xmp3 and xmp4 use length instead.
xrgp1 vdda  fsp   vssa rppd w=22.9u l=11.4u                                                          $ 131 Ohm, 63 mV at 482 uA
xrgp2 vdda  fsn   vssa rppd w=22.9u l=11.4u                                                          $ matches xrgp1
xrgq1 vdda  qsp   vssa rppd w=6u l=11.4u                                                             $ 500 Ohm, 120 uA
xrgq2 vdda  qsn   vssa rppd w=6u l=11.4u                                                             $ matches xrgq1
xrgx  vdda  qsx   vssa rppd w=1u l=11.4u                                                             $ 3.0 kOhm, 20 uA
xrgbp vdda  bps   vssa rppd w=16u l=11.4u                                                            $ 187 Ohm, 320 uA
xrgp3 vdda  p3s   vssa rppd w=1u l=46.4u                                                             $ 12 kOhm, 5 uA
xrgp4 vdda  p4s   vssa rppd w=1u l=23.1u                                                             $ 6.0 kOhm, 10 uA
xrgp5 vdda  p5s   vssa rppd w=2u l=11.4u                                                             $ 1.5 kOhm, 40 uA
xrgt1 vdda  bts1  vssa rppd w=1u l=11.4u                                                             $ 3.0 kOhm, 20 uA
xrgt2 vdda  bts2  vssa rppd w=1u l=11.4u                                                             $ matches xrgt1
xrgbs bss   vssa  vssa rppd w=2u l=11.4u                                                             $ 1.5 kOhm, 40 uA
xrgs1 ssp   vssa  vssa rppd w=16u l=11.4u                                                            $ 187 Ohm, 320 uA
xrgs2 ssn   vssa  vssa rppd w=16u l=11.4u                                                            $ matches xrgs1

* wiring
Cwop  outp  vssa  30f                                                                                $ estimated wiring
Cwon  outn  vssa  30f                                                                                $ estimated wiring
Cwfp  fp    vssa  10f                                                                                $ estimated wiring
Cwfn  fn    vssa  10f                                                                                $ estimated wiring
Cwib  ib    vssa  20f                                                                                $ estimated wiring

.ends gm1
