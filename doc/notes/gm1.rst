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

7. Bench loads and bias
-----------------------

The integrator benches (gm1_hd3, cmfb, tb_int1_ac and the trim search) first ran Gm1 and
Gm2 from an ideal 10 uA with ideal DAC sinks on v1. They now share one fixture,
benches/core.inc, that holds both integrators as in the modulator: the bias block, the
V-to-I with the ladder on its ladder output, Gm1, Gm2, Gm3, both capacitor banks, the unit
array with the fourteen DAC cells, both compensation blocks and both dump buffers. The
seven comparators load v2 with their clock held low. The DAC switches are held in their
return-to-zero state and the compensation with ck high, which a 1 MHz tone or an AC run
cannot tell from the pulsed loop apart from the switched charge. In that state every
DAC1 cascode on v1 carries only its keep-alive current.

8. Third harmonic with the real loads
-------------------------------------

With the real loads the first cut read -51.9 dBc at ss_hot (hand run of gm1_hd3.sp).
Without the DAC1 cells and the compensation block it read -58.5 dBc, so two limits
meet at 1.08 V: Gm1's own stack and the DAC loads on v1. At ss_hot the idle DAC1 cascodes
hold their sources at 0.36 V to 0.40 V and the compensation cascodes at 0.82 V, so
neither stays saturated over the bench's 0.28 V peak-to-peak swing per side, whatever
the common mode. A sweep of vcm1 at ss_hot (0.51 V to 0.60 V of v1 common mode) gave
-47.9 dBc to -58.3 dBc with the optimum near 0.58 V. Three attempts were made on Gm1.

The table below lists them. "Gm1 only" is the same bench without the DAC1 cells and the
compensation block, which leaves their balanced keep-alive currents out. Runs marked
with an asterisk were made before the V-to-I's DAC cascode line was raised, which moved
the idle DAC1 cascode sources from 0.36 V to 0.40 V.

+---------------------------------------------+----------+----------+----------+----------+---------------+
| attempt                                     | tt       | ss_hot   | ss_cold  | ff_cold  | Gm1 only      |
+=============================================+==========+==========+==========+==========+===============+
| first cut, real loads                       |          | -51.9 *  |          |          | -58.5 ss_hot *|
+---------------------------------------------+----------+----------+----------+----------+---------------+
| 1. sink at vxr 0.22 V, own reference        | -65.0 *  | -58.3 *  | -60.3 *  | -65.6 *  | -63.8 ss_hot *|
+---------------------------------------------+----------+----------+----------+----------+---------------+
| 2. as 1, v1 held at vcm1 (xrcd)             |          | -54.4    | -58.9    |          | -61.5 ss_hot, |
|                                             |          |          |          |          | -63.4 ss_cold,|
|                                             |          |          |          |          | -64.8 tt,     |
|                                             |          |          |          |          | -65.0 ff_cold |
+---------------------------------------------+----------+----------+----------+----------+---------------+
| 3. as 2, vcm1 a fifth of the way to vdda    | -56.8    | -52.9    | -54.9    | -59.0    |               |
+---------------------------------------------+----------+----------+----------+----------+---------------+
| 3b. as 2, cascode branch 120 uA             |          |          |          |          | -59.2 ss_hot  |
+---------------------------------------------+----------+----------+----------+----------+---------------+

Attempt 1 gave the NMOS sinks their own reference diode at half the density of xmb, so
they are twice as wide at the same 160 uA, and lowered vxr from 0.28 V to 0.22 V, with
the gate-boosted cascodes twice as wide. Before it, a v1 low point of 0.42 V at ss_hot
(vcm1 forced to 0.56 V) gave -48.6 dBc from the sinks alone. Its v1 settled 25 mV to
37 mV below vcm1 (section 10), which by chance sat near the optimum at 1.08 V. Attempt 2
removed that error, and the DAC1 loads then limited the top of the swing. Attempt 3 moved
vcm1 down to recover it, but by then the raised DAC cascode line had moved the bottom
limit up, and every corner lost. Attempt 3b cut the cascode branch to 120 uA with the
fold sources scaled to match, so as to lower both PMOS saturation voltages. The common
mode rose by 14 mV and the figure fell by 2 dB, so it was not kept.

The block keeps attempt 2. The unit is within 1 dB of its own best at every corner, and
the rest of the figure depends on where the DAC1 cascodes leave room. With the loads of
the current DAC cells, v1 needs about 0.49 V below and 0.72 V above at ss_hot, a window
of 0.23 V against the 0.28 V that the bench swings, so gm1_hd3 stays unmet at the slow
corners until the idle cascode sources or the compensation cascode line move.

9. Common-mode loop phase margin
--------------------------------

After the fold and cascode bias lines were strengthened for start-up, cmfb gave 44.5 deg
at ff_cold. With the real loads on v1 it read 45.2 deg there (hand run), with the loop's
crossover at 8.7 MHz. The second pole is the cmx line, whose 520 um^2 of PMOS gate sat
on the 20 uA diode. The common-mode part of the fold sources (xmq1, xmq2) and both sense
diodes now use L 0.5 um at the same W/L, a quarter of the gate area, and the same run
gives 67.7 deg at a 10.2 MHz crossover. The sign-off figures are in section 12.

10. Common mode of v1 against vcm1
----------------------------------

At L 0.5 um the diode xmx (0.46 V across it) carried about 17% more per unit width than
xmq1 and xmq2, which the fold nodes leave with about 0.17 V. The sense pairs then balanced
with v1 22 mV (tt) to 37 mV (ss_cold) below vcm1. A 14.5 kOhm rppd (xrcd) now takes
0.29 V off the diode's drain, and v1 settles 4.8 mV to 6.7 mV below vcm1 at the four
corners (operating point of the gm1_hd3 fixture).

11. Offset
----------

benches/offsets.sp measures the offset of Gm1 referred to its input, from the slope of
v1 across +-2 mV at the input with v1 held by 5.6 kOhm. Gm1 runs from the bias block with
Gm2 and Gm3 on v1. The DAC1 cells and the compensation block are left out, because their
keep-alive currents balance and their mismatch belongs to the DAC. Three seeds by hand gave
+6.1 mV, -2.4 mV and -1.6 mV. The 30-sample run of `signoff sim signoff/hodrin.toml
offsets --samples 30` at tt gave 28 usable samples (two were voided by the comparator
part of the bench, comparator notes section 4): mean +0.25 mV, sigma 2.79 mV, which is
0.93% of the 300 mV peak differential full scale, from -4.2 mV to +6.1 mV. The offsets
are untrimmed.

12. Sign-off figures
--------------------

The table below gives the rows of this block from `signoff sim signoff/hodrin.toml BENCH
--corner C`, schematic, with the DAC cells of the current DAC1 design on v1.

+-----------------------------+---------+---------+---------+---------+-------------+
| figure                      | tt      | ss_hot  | ss_cold | ff_cold | limit       |
+=============================+=========+=========+=========+=========+=============+
| gm1_hd3.hd3_dbc             | -61.81  | -54.78  | -57.44  | -64.25  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| the same, vcm 0.85 V        | -62.09  | -54.54  | -56.62  | -64.16  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| the same, vcm 0.95 V        | -61.42  | -54.81  | -57.85  | -64.20  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| v1 peak, V differential     | 0.287   | 0.277   | 0.283   | 0.295   |             |
+-----------------------------+---------+---------+---------+---------+-------------+
| cmfb.int1_pm_deg            | 66.38   | 66.14   | 71.58   | 64.66   | 45 min      |
+-----------------------------+---------+---------+---------+---------+-------------+
| cmfb.int2_pm_deg            | 66.08   | 67.30   | 66.77   | 63.96   | 45 min      |
+-----------------------------+---------+---------+---------+---------+-------------+

The gm1_hd3 figures come from runs with the resized capacitor bank (captrim notes,
section 2), the cmfb figures from runs before it. The row gm1_hd3_input_cm (ss_cold at
0.85 V and 0.95 V) reads -56.62 dBc at worst. Without the DAC1 cells and the
compensation block the same bench gave -64.8 dBc at tt and -61.5 dBc at ss_hot (section
8), so the DAC1 loads cost 3 dB to 7 dB here.


12. Bias lines at start-up
--------------------------

The line vbp carries about 45 pF of fold-source gates, nbs about 1.6 pF and
the booster outputs gkp about 2.2 pF. With 160 uA, 5 uA and 5 uA they were
still moving at code 65 of the modulator bench at ss_cold, so the common mode
of v1 and v2 was still settling in the DC window (top notes, section 4).
Each feed now follows from I = C dV / t with t well inside the 400 ns before
code 65: xmn1 320 uA (0.46 V in 65 ns), xmp5 40 uA and the booster tails
xbt1 and xbt2 20 uA each. The diodes xmbp and xmbs are scaled with them, so
the densities and the operating point do not move. The change costs about
0.23 mA. The booster tails set the booster gain, so gm1_hd3 and cmfb were
run again (top notes, section 4).

The trim search at tt then read 8.53 MHz at code 1 against 8.23 MHz with the
former feeds and the same other cells (hand runs, 2026-12-21), while Gm1 at
1 MHz into a short stayed at 0.4975 mS (tb_gm1). The likely cause is the
booster's bandwidth: a slow booster makes the boosted output impedance fall
with frequency, which looks like extra capacitance on v1 at 1 MHz, and four
times the tail current moves that roll-off up. This was not measured. The
trim residual at tt is now 6.3% at code 1.
