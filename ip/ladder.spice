* ============================================================================
* ladder.spice  --  rppd threshold ladder of the flash quantizer
* ============================================================================
* ilad enters at t6; taps t0..t6, so comparator k takes refp = tk, refn = t(6-k)

.subckt ladder vssa t0 t1 t2 t3 t4 t5 t6

* tap string, one unit a step
xrt0  t1 t0  vssa rppd w=1u l=6.08u                $ Rv unit of vtoi, ilad Ru = 0.936 vref / 26.2: 42.9 mV differential
xrt1  t2 t1  vssa rppd w=1u l=6.08u                $ as xrt0
xrt2  t3 t2  vssa rppd w=1u l=6.08u                $ as xrt0
xrt3  t4 t3  vssa rppd w=1u l=6.08u                $ as xrt0
xrt4  t5 t4  vssa rppd w=1u l=6.08u                $ as xrt0
xrt5  t6 t5  vssa rppd w=1u l=6.08u                $ as xrt0

* bottom leg, 27 units in series so the centre tap sits at 30 x 21.4 mV = 0.64 V
xrb0  t0   b1   vssa rppd w=1u l=6.08u               $ same unit as the taps, so the common mode tracks vref
xrb1  b1   b2   vssa rppd w=1u l=6.08u               $ as xrb0
xrb2  b2   b3   vssa rppd w=1u l=6.08u               $ as xrb0
xrb3  b3   b4   vssa rppd w=1u l=6.08u               $ as xrb0
xrb4  b4   b5   vssa rppd w=1u l=6.08u               $ as xrb0
xrb5  b5   b6   vssa rppd w=1u l=6.08u               $ as xrb0
xrb6  b6   b7   vssa rppd w=1u l=6.08u               $ as xrb0
xrb7  b7   b8   vssa rppd w=1u l=6.08u               $ as xrb0
xrb8  b8   b9   vssa rppd w=1u l=6.08u               $ as xrb0
xrb9  b9   b10  vssa rppd w=1u l=6.08u               $ as xrb0
xrb10 b10  b11  vssa rppd w=1u l=6.08u               $ as xrb0
xrb11 b11  b12  vssa rppd w=1u l=6.08u               $ as xrb0
xrb12 b12  b13  vssa rppd w=1u l=6.08u               $ as xrb0
xrb13 b13  b14  vssa rppd w=1u l=6.08u               $ as xrb0
xrb14 b14  b15  vssa rppd w=1u l=6.08u               $ as xrb0
xrb15 b15  b16  vssa rppd w=1u l=6.08u               $ as xrb0
xrb16 b16  b17  vssa rppd w=1u l=6.08u               $ as xrb0
xrb17 b17  b18  vssa rppd w=1u l=6.08u               $ as xrb0
xrb18 b18  b19  vssa rppd w=1u l=6.08u               $ as xrb0
xrb19 b19  b20  vssa rppd w=1u l=6.08u               $ as xrb0
xrb20 b20  b21  vssa rppd w=1u l=6.08u               $ as xrb0
xrb21 b21  b22  vssa rppd w=1u l=6.08u               $ as xrb0
xrb22 b22  b23  vssa rppd w=1u l=6.08u               $ as xrb0
xrb23 b23  b24  vssa rppd w=1u l=6.08u               $ as xrb0
xrb24 b24  b25  vssa rppd w=1u l=6.08u               $ as xrb0
xrb25 b25  b26  vssa rppd w=1u l=6.08u               $ as xrb0
xrb26 b26  vssa vssa rppd w=1u l=6.08u               $ as xrb0

* tap decoupling against comparator kickback
* The ladder is fed by a current, so its common mode settles with the tap
* capacitance on about 30 units: 104 ns at tt with 0.29 pF on every tap. The
* outer taps' kick is differential and relaxes through a few units within the
* cycle, so they carry 0.1 pF, and t3 keeps 0.29 pF (55 ns, tb_ladder at tt).
xct0  t0   vssa cap_cmim w=8u l=8u                      $ 0.1 pF
xct1  t1   vssa cap_cmim w=8u l=8u                      $ as xct0
xct2  t2   vssa cap_cmim w=8u l=8u                      $ as xct0
xct3  t3   vssa cap_cmim w=14u l=14u                    $ 0.29 pF, kick of the centre comparator and Gm2's reference
xct4  t4   vssa cap_cmim w=8u l=8u                      $ as xct0
xct5  t5   vssa cap_cmim w=8u l=8u                      $ as xct0
xct6  t6   vssa cap_cmim w=8u l=8u                      $ as xct0

* wiring
Cwt0  t0   vssa 10f                                      $ estimated wiring to two comparators
Cwt1  t1   vssa 10f                                      $ as Cwt0
Cwt2  t2   vssa 10f                                      $ as Cwt0
Cwt3  t3   vssa 10f                                      $ as Cwt0
Cwt4  t4   vssa 10f                                      $ as Cwt0
Cwt5  t5   vssa 10f                                      $ as Cwt0
Cwt6  t6   vssa 10f                                      $ as Cwt0

.ends ladder
