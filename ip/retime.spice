* ============================================================================
* retime.spice  --  retiming latch and switch driver of one cell position
* ============================================================================
* Latch transparent while ck is high. While ck is low, sp (sel high) or sn
* (sel low) steers the current of cell k of both DACs to the integrators; sd
* dumps it otherwise.
* The three drivers are the same NOR, with fast rise and slow fall, so each
* switch turns on before its partner turns off at both pulse edges and the
* pulse keeps the width of the clock's low phase.

.subckt retime vddd vssd ck ckb sel sp sn sd

* latch
xtn   sel  ck   x    vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ pass gate, settles in 0.1 ns
xtp   sel  ckb  x    vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ pass gate
xi1p  xb   x    vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   $ storage inverter
xi1n  xb   x    vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ storage inverter
xf1p  fp   xb   vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ weak keeper
xf2p  x    ck   fp   vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ keeper on while ck is low
xf2n  x    ckb  fn   vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ keeper on while ck is low
xf1n  fn   xb   vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ weak keeper
xi2p  y    xb   vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u   $ buffered copy of x
xi2n  y    xb   vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ buffered copy of x

* sp = x and not ck
xp1p  pm   ck   vddd vddd sg13_lv_pmos w=3u   l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ strong series pull-up, fast turn-on
xp2p  sp   xb   pm   vddd sg13_lv_pmos w=3u   l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ strong series pull-up
xp1n  sp   ck   vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ weak pull-down, slow turn-off
xp2n  sp   xb   vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ as xp1n

* sn = not x and not ck
xn1p  nm   ck   vddd vddd sg13_lv_pmos w=3u   l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ as xp1p
xn2p  sn   y    nm   vddd sg13_lv_pmos w=3u   l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ as xp2p
xn1n  sn   ck   vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ as xp1n
xn2n  sn   y    vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ as xp1n

* sd = not ckb, the same NOR with its second input held low
xd1p  dm   ckb  vddd vddd sg13_lv_pmos w=3u   l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ as xp1p
xd2p  sd   vssd dm   vddd sg13_lv_pmos w=3u   l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ as xp2p, always on
xd1n  sd   ckb  vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ as xp1n
xd2n  sd   vssd vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u   $ as xp2n, always off

* wiring
Cwsp  sp   vssd 6f                                                                          $ estimated wiring to both cells
Cwsn  sn   vssd 6f                                                                          $ estimated wiring to both cells
Cwsd  sd   vssd 6f                                                                          $ estimated wiring to both cells

.ends retime
