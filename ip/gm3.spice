* ============================================================================
* gm3.spice  --  feedback transconductor from v2 to v1
* ============================================================================

.subckt gm3 vdda vssa inp inn outp outn ib pd
.param lrs=134.5u

* input pair, split tail
xm1   d1    inp   sp    vssa sg13_lv_nmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ gm/ID 18 at L 1, 20 uA
xm2   d2    inn   sn    vssa sg13_lv_nmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ matches xm1
xmt1  sp    ib    vssa  vssa sg13_lv_nmos w=32u l=2u ng=2 ad=10.88p as=10.88p pd=64.68u ps=64.68u       $ 2 x xmb, 20 uA, weak inversion for headroom
xmt2  sn    ib    vssa  vssa sg13_lv_nmos w=32u l=2u ng=2 ad=10.88p as=10.88p pd=64.68u ps=64.68u       $ matches xmt1

* output mirrors, 4 to 1
xmd1  d1    d1    vdda  vdda sg13_lv_pmos w=48u l=1u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u      $ gm/ID 15, keeps d1 above the swing of inp
xmd2  d2    d2    vdda  vdda sg13_lv_pmos w=48u l=1u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u      $ matches xmd1
xmo1  outp  d1    vdda  vdda sg13_lv_pmos w=12u l=1u ng=3 ad=4.08p as=4.08p pd=24.68u ps=24.68u         $ 5 uA into v1p
xmo2  outn  d2    vdda  vdda sg13_lv_pmos w=12u l=1u ng=3 ad=4.08p as=4.08p pd=24.68u ps=24.68u         $ 5 uA into v1n

* bias
xmb   ib    ib    vssa  vssa sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u              $ 10 uA input

* power-down
xmi1  pdb   pd    vssa  vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ inverter
xmi2  pdb   pd    vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ inverter
xmz1  ib    pd    vssa  vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu1  d1    pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off
xmu2  d2    pdb   vdda  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ gate line off

* degeneration
xrs   sp    sn    vssa rppd w=1u l={lrs}                                                             $ 35 kOhm, 2/Gm of the pair less 2/gm

* wiring
Cwop  outp  vssa  20f                                                                                $ estimated wiring
Cwon  outn  vssa  20f                                                                                $ estimated wiring
Cwib  ib    vssa  10f                                                                                $ estimated wiring

.ends gm3
