* ============================================================================
* dacarray.spice  --  unit current sources of both DACs, one array
* ============================================================================
* d1_K_J is unit J of DAC1 cell K, d2_K the unit of DAC2 cell K, and p1s_J,
* p1c_J, p2s_J and p2c_J the ring units, two to a line, that feed the
* compensation lines vgpc, vcpc, vgpc2 and vcpc2 in vtoi. The level above joins the drains of a cell or
* a line; layout/dacarray.py places the units.

.subckt dacarray vgdac vssa
+ d1_0_0 d1_0_1 d1_0_2 d1_1_0 d1_1_1 d1_1_2 d1_2_0 d1_2_1 d1_2_2 d1_3_0 d1_3_1 d1_3_2
+ d1_4_0 d1_4_1 d1_4_2 d1_5_0 d1_5_1 d1_5_2 d1_6_0 d1_6_1 d1_6_2
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+ p1s_0 p1s_1 p1c_0 p1c_1 p2s_0 p2s_1 p2c_0 p2c_1

* Unit source, gm/ID 6. Area 83.2 um^2: 6 x 3.9 mV um / sqrt(83.2 um^2) gives
* 0.26% from the threshold and 0.05% from the current factor, which scales the
* 0.387% read at 59.8 um^2 to about 0.33%. W/L stays at the old 0.77, so the
* gate line keeps its voltage.

* cell 0
XM1_0_0  d1_0_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_0_1  d1_0_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_0_2  d1_0_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_0    d2_0    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cell 1
XM1_1_0  d1_1_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_1_1  d1_1_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_1_2  d1_1_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_1    d2_1    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cell 2
XM1_2_0  d1_2_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_2_1  d1_2_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_2_2  d1_2_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_2    d2_2    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cell 3
XM1_3_0  d1_3_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_3_1  d1_3_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_3_2  d1_3_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_3    d2_3    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cell 4
XM1_4_0  d1_4_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_4_1  d1_4_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_4_2  d1_4_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_4    d2_4    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cell 5
XM1_5_0  d1_5_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_5_1  d1_5_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_5_2  d1_5_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_5    d2_5    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cell 6
XM1_6_0  d1_6_0  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_6_1  d1_6_1  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM1_6_2  d1_6_2  vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_6    d2_6    vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Compensation feeds, 8 units of the ring. They sit in its top and bottom
* rows, each line's pair placed symmetrically about the centre, so their
* currents follow the unit over the corners and a linear gradient cancels.
* The ring has no dummy beyond them, so an edge offset of theirs is not
* cancelled.
XMp1s_0  p1s_0   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp1s_1  p1s_1   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp1c_0  p1c_0   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp1c_1  p1c_1   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp2s_0  p2s_0   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp2s_1  p2s_1   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp2c_0  p2c_0   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMp2c_1  p2c_1   vgdac  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* dummies, the other 18 places of the ring, held off
XMdum0   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum1   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum2   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum3   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum4   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum5   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum6   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum7   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum8   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum9   vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum10  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum11  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum12  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum13  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum14  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum15  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum16  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdum17  vssa  vssa  vssa  vssa  sg13_lv_nmos w=8u l=10.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends dacarray
