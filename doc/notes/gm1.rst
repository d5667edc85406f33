gm1 design notes
================

1. Mirror ratio of the tails
----------------------------

The first cut of gm1 drew 319 uA in each tail against 250 uA designed (tb_gm1 at tt).
The tails used 10 um fingers while the reference diode xmb is a single 4 um finger, and
the narrow-width effect of sg13_lv_nmos moved the ratio. Every mirrored device now uses the
finger width of its reference.

2. Offset of the common-mode sense
----------------------------------

The v1 common mode sat 30 mV to 44 mV above vcm1 at tt. The sense devices on the v1 side
drained into vdda and those on the vcm1 side into the diode xmx, and with an intrinsic gain
near 27 the 0.5 V difference in drain voltage shifted their currents by a third. A matching
diode xmy now loads the v1 side.

3. Third harmonic into the loaded integrator
--------------------------------------------

The first gm1_hd3 run gave -50.8 dBc at tt. With the outputs held by sources the input pair
alone measured -70 dBc, so the loss came from the fold node: 53 uA of signal on a 112 uA
cascode swung the fold node, and the fold sources, close to the triode edge, took a
nonlinear part of the signal. The fold sources are now L 2 um devices in weak inversion,
the cascode carries 160 uA at gm/ID 19, and the fold nodes sit a fixed rppd drop below vdda
(xrvp). The bench now gives -62.8 dBc at tt and -69.2 dBc at ss_cold.

The row is still open at ss_hot (-59.4 dBc) and ff_cold (-61.5 dBc). At ss_hot the bench
swings v1 by 0.28 V peak differential around 0.60 V, so the output peaks near 0.74 V
against fold nodes at 0.91 V, and moving the fold nodes up costs the fold sources their
headroom at ff_cold. The figure is sensitive to the v1 common mode at both corners: an
earlier cut gave -58.6 dBc at ss_hot with v1 at 0.62 V and -62.3 dBc at ff_cold with v1 at
0.59 V, where v1 now sits at 0.66 V. The rppd load of the bench adds about 2 dB by its own
voltage coefficient (an ideal 5.6 kOhm resistor gave -61.0 dBc at ss_hot on an earlier cut).

4. Output resistance
--------------------

tb_int1_ac first gave Rout1 = 168 kOhm and A1 = 50 at tt. The sink cascode was limited by
the intrinsic gain of sg13_lv_nmos (about 30 at every length). The NMOS cascodes are now
gate-boosted by small PMOS-pair amplifiers holding the sink drains at vxr (0.28 V), and the
PMOS cascodes use L 0.7 um. A1 is now 132 or more at every corner, with DAC1 in its
return-to-zero state on v1.

5. Common-mode loop phase margin
--------------------------------

With the common-mode part of the fold sources at L 2 um the cmfb bench gave 34 deg at tt.
The 2 mm of gate on the cmx line put a pole near 3.5 MHz, at the loop's crossover. Those
devices are now L 1 um, and the margin is 51.6 deg to 59.4 deg.

The loop has a DC gain of only 15 to 22, so the v1 common mode ends 23 mV below vcm1 at
ss_cold and 19 mV above it at ff_cold (tb_gm1).

6. Common-mode reference
------------------------

vcm1 was first 10 uA of the bias current into 54 kOhm of rppd. Run with the bias block in
place of the bench current source, tb_gm1 at ss_cold gave vcm1 = 0.43 V and v1 at 0.34 V,
because the bias current falls by 30% there. vcm1 is now taken a quarter of the way from
one NMOS gate-source voltage (xmgd) to vdda, which gives 0.61 V to 0.64 V at every corner
with the bias block. A divider from vdda alone (0.556 vdda) was tried first and cost 1.3 dB
to 2.2 dB of third harmonic at tt and ff_cold, where it put v1 near 0.67 V and 0.73 V.
