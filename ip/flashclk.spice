* ============================================================================
* flashclk.spice  --  flash register clock from replica comparators
* ============================================================================
* ckf rises once two replica comparators in series have decided, so the
* logic registers the flash word on an edge that follows the comparators'
* regeneration over the corners.

.subckt flashclk vddd vssd ckc inp inn ref ckf

* Decision times at 1 mV against one replica at 128.6 mV (block run of the
* decision deck, 2026-12-21): 0.82 / 0.60 ns at tt, 1.36 / 0.93 ss_hot,
* 1.67 / 0.98 ss_cold, 0.55 / 0.41 ff_cold after clk. The gap is tau ln(128)
* of the regeneration, 46 to 142 ps of tau, which no inverter chain follows
* from hot to cold. A second replica clocked by the first adds one more
* replica delay less the clock buffer's, which does (0.90 ns at tt, 1.49 ns
* at ss_cold). A third put ckf at 2.00 ns at ss_cold, and the routed logic
* then missed sel's setup at the slow corner, so there are two.
xra   vddd vssd ckc inp inn ref da  flashclk_stage
xrb   vddd vssd da  inp inn ref ckf flashclk_stage

.ends flashclk

* ----------------------------------------------------------------------------
* One replica comparator and its completion gate
* ----------------------------------------------------------------------------
* The replica sees the outer taps against the centre tap, 128.6 mV of
* overdrive, because its own offset sigma is 14 to 20 mV and a small
* overdrive could cancel and leave it metastable every cycle.

.subckt flashclk_stage vddd vssd ck inp inn ref done

* front end, devices as in the comparator
xmt   tail ck    vssd vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as the comparator
xmi1  xa   inp   tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as the comparator
xmr1  xa   ref   tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as the comparator
xmi2  xb   inn   tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as the comparator
xmr2  xb   ref   tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as the comparator
xmn1  oa   ob    xa   vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as the comparator
xmn2  ob   oa    xb   vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as the comparator
xmp1  oa   ob    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as the comparator
xmp2  ob   oa    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as the comparator
xms1  oa   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the comparator
xms2  ob   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the comparator
xms3  xa   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the comparator
xms4  xb   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the comparator
xmb1  ia   oa    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the comparator
xmb2  ia   oa    vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u     $ as the comparator
xmb3  ib   ob    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the comparator
xmb4  ib   ob    vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u     $ as the comparator

* completion, low once either side has regenerated
xd1   dm   ia    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ stacked, as the output latch's NOR
xd2   dn   ib    dm   vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ stacked
xd3   dn   ia    vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the output latch's NOR
xd4   dn   ib    vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ as the output latch's NOR

* output
xo1p  done dn    vddd vddd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ a clock pin or the next tail and resets, and wire
xo1n  done dn    vssd vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ half the PMOS

* wiring
Cwo   done vssd  2f                                                                            $ estimated wiring
Cwt   tail vssd  1f                                                                            $ estimated wiring

.ends flashclk_stage
