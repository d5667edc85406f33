* ============================================================================
* comparator.spice  --  StrongARM comparator with SR output latch
* ============================================================================
* q high when v(inp)-v(inn) > v(refp)-v(refn) at the rising edge of ck

.subckt comparator vddd vssd ck inp inn refp refn q qb

* tail
xmt   tail ck    vssd vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ slow enough integration for gain before regeneration

* input pairs, signal and reference
xmi1  xa   inp   tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ gm/ID 8 at eval start; 6.2 mV sigma of VT each, 12.3 mV for the four
xmr1  xa   refn  tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ matches xmi1
xmi2  xb   inn   tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ matches xmi1
xmr2  xb   refp  tail vssd sg13_lv_nmos w=2u   l=0.2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ matches xmi1

* regenerative pair
xmn1  oa   ob    xa   vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ minimum L for regeneration speed
xmn2  ob   oa    xb   vssd sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ matches xmn1
xmp1  oa   ob    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ minimum L for regeneration speed
xmp2  ob   oa    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ matches xmp1

* reset while ck is low
xms1  oa   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ precharge in well under 3 ns
xms2  ob   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ matches xms1
xms3  xa   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ clears the memory of xa
xms4  xb   ck    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ clears the memory of xb

* buffers, so the latch's state loads oa and ob alike
xmb1  ia   oa    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ minimum inverter
xmb2  ia   oa    vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u     $ minimum inverter
xmb3  ib   ob    vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ matches xmb1
xmb4  ib   ob    vssd vssd sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u     $ matches xmb2

* SR latch of NOR gates, set by ia, reset by ib
xml1  q    ib    sa   vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ stacked PMOS, twice the NMOS
xml2  sa   qb    vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ stacked PMOS
xml3  q    ib    vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ minimum NOR
xml4  q    qb    vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ minimum NOR
xml5  qb   ia    sb   vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ mirror of xml1
xml6  sb   q     vddd vddd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ mirror of xml2
xml7  qb   ia    vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ mirror of xml3
xml8  qb   q     vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ mirror of xml4

* wiring
Cwq   q    vssd  2f                                                                            $ estimated wiring
Cwqb  qb   vssd  2f                                                                            $ estimated wiring
Cwt   tail vssd  1f                                                                            $ estimated wiring

.ends comparator
