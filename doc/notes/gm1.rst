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
section 2), the cmfb figures from runs before it. They were taken with v1 swinging 0.28 V
peak differential and are superseded by section 14. The row gm1_hd3_input_cm (ss_cold at
0.85 V and 0.95 V) reads -56.62 dBc at worst. Without the DAC1 cells and the
compensation block the same bench gave -64.8 dBc at tt and -61.5 dBc at ss_hot (section
8), so the DAC1 loads cost 3 dB to 7 dB here.


13. Bias lines at start-up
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


14. Third harmonic at the loop's swing
--------------------------------------

The bench of sections 8 and 12 swung v1 by 0.28 V peak differential. The loop's own v1p -
v1n at -3 dBFS reads 162.1 mV peak at tt and 158.9 mV at ss_hot (whole modulator on
transistors, model_match transient of the CI run of revision cb7115e, cycles 64 to 128),
with v1p between 0.540 V and 0.702 V at tt. The v1 load of gm1_hd3 is now 11.8 um of rppd
(3.12 kOhm), sized from Gm1 and C1 by the equation in the bench, and it reads 161.9 mV at
tt with the former Gm1. The same resistor is used at every corner.

With that load the loads on v1 were added one at a time at ss_hot, in the gm1_hd3 fixture
with the DAC cells and compensation of revision 0477e29 (hand runs, 2026-12-22). The table
below gives the third harmonic at both swings.

+---------------------------------------+----------------+----------------+
| loads on v1                           | 0.28 V peak    | 0.16 V peak    |
+=======================================+================+================+
| Gm1, C1 and the rppd load only        | -62.12         | -66.08         |
+---------------------------------------+----------------+----------------+
| and Gm2's input                       | -62.07         | -66.07         |
+---------------------------------------+----------------+----------------+
| and Gm3's output                      | -61.15         | -65.69         |
+---------------------------------------+----------------+----------------+
| and the DAC1 cells with the array     | -45.65         | -60.47         |
+---------------------------------------+----------------+----------------+
| and the DAC1 compensation             | -54.40         | -64.15         |
+---------------------------------------+----------------+----------------+
| and DAC2, its compensation and flash  | -54.40         | -64.15         |
+---------------------------------------+----------------+----------------+

The DAC1 cells alone pull 61.6 uA a side out of v1, because their keep-alive is not yet
matched by the compensation's, and v1 then sits 94 mV below vcm1. With the compensation in
place the currents balance at the operating point: the seven DAC1 cells sink 67.3 uA a
side, the compensation sources 68.7 uA, Gm3 sources 5.3 uA, and Gm1's common-mode loop
absorbs the remaining 6.6 uA a side, 5% of its 120 uA common-mode part. The keep-alive
difference is therefore not the cause. At the large swing the idle DAC1 cascodes and the
compensation inject 3f currents of 67 nA and 43 nA against Gm1's 80 nA, but at the loop's
swing they inject 4 nA to 5 nA against Gm1's 49 nA and cost 1.9 dB. Most of the former miss
at ss_hot was the bench's swing.

At ss_cold the bench then read -57.77 dBc, with DAC1 cells and compensation injecting less
than 1 nA of 3f current. Gm1 alone with v1 held near zero by a 0.2 kOhm load read -58.8
dBc. The 3f currents inside Gm1 in that run were 65.9 nA from the input pair (of 102 uA at
1f), 27.6 nA from the fold sources xmp1 and 18.5 nA from xmq1, and 110.6 nA at the output.
The bias current is proportional to absolute temperature, so at ss_cold the output branch
carried 103 uA against 160 uA at tt while the signal stays 48 uA peak. The cascode xmc1
then moves its source nonlinearly, and the fold sources, left 0.12 V of source-drain
voltage there, turn that movement into current. The pair's own share follows the same fall
of the bias current, as the square of the modulation index.

The branch now carries 320 uA (xms1 and xms2 are eight times xmbs, xmc1 and xmc2 twice as
wide). xmp1 and xmp2 were widened for it until v1 sat within 8 mV of vcm1 at ss_cold, and
the pair narrowed from 96 um to 62.4 um so that Gm1 into a short is unchanged, 0.4972 mS
against 0.4975 mS (tb_gm1, tt). The attempts on the way are listed below, all at the
loop's swing with the loads of the fixture.

+----------------------------------------------+---------+---------+---------+---------+
| change to Gm1                                | tt      | ss_hot  | ss_cold | ff_cold |
+==============================================+=========+=========+=========+=========+
| none                                         | -66.21  | -64.15  | -57.77  | -65.47  |
+----------------------------------------------+---------+---------+---------+---------+
| branch 240 uA                                |         |         | -62.37  |         |
+----------------------------------------------+---------+---------+---------+---------+
| fold nodes 50% lower (xrvp 8.4 um)           |         | -62.51  | -58.90  |         |
+----------------------------------------------+---------+---------+---------+---------+
| pair at 1.5 times its current, 48 um wide    |         |         | -57.62  |         |
+----------------------------------------------+---------+---------+---------+---------+
| branch 320 uA, pair 96 um, xmk1 640 um       | -69.91  | -67.02  | -63.88  | -69.27  |
+----------------------------------------------+---------+---------+---------+---------+

The lower fold nodes lost at ss_hot, where the cascodes need the room above v1. The pair
at 1.5 times its current raised Gm1 by 5% at tt, which the DAC reference does not follow,
so it was not kept. xmk1 keeps its former width, so the boosters' load is unchanged.

The table below gives the rows from `signoff sim signoff/hodrin.toml gm1_hd3 --corner C`
(2026-12-22, schematic, with the DAC cells and compensation of the working tree on that
date).

+-----------------------------+---------+---------+---------+---------+-------------+
| figure                      | tt      | ss_hot  | ss_cold | ff_cold | limit       |
+=============================+=========+=========+=========+=========+=============+
| gm1_hd3.hd3_dbc             | -69.17  | -66.55  | -63.79  | -68.73  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| the same, vcm 0.85 V        | -69.15  | -67.06  | -63.22  | -68.46  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| the same, vcm 0.95 V        | -69.15  | -66.08  | -64.31  | -68.96  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| v1 peak, V differential     | 0.161   | 0.157   | 0.160   | 0.165   |             |
+-----------------------------+---------+---------+---------+---------+-------------+

The change costs 342 uA at tt (tb_gm1, 1512 uA to 1855 uA with Gm1's bias block), about
0.41 mW. The larger sinks and fold sources raise the output noise of Gm1 on its load by
2.0 dB over 10 kHz to 5 MHz at tt (98.4 uV against 78.2 uV, .noise, hand runs), and v1
settles 24 mV below vcm1 in tb_gm1 at tt against 15 mV before. With the same tree
`signoff sim signoff/hodrin.toml ugf_trim --corner tt` read 7.84 MHz at code 1 (2.3%),
and the cmfb bench at ss_hot read 64.2 deg for the first integrator.



15. Input noise
---------------

Gm1's current sources set most of the modulator's thermal noise. Its in-band input
noise is read with the core of the model bench's noise deck (both integrators on the
bias block with their loop loads, DAC switches held in return-to-zero), with ngspice
.noise giving each device's contribution. Each contribution is referred to the input by
the deck's gain from the input to v1 and integrated from 10 kHz to 5 MHz, and dBFS is
taken against the 212 mV rms of a 300 mV peak differential sine. The pulse-half noise of
the DAC1 cells, which the model bench adds from its meter, is not included. All figures
of this section come from hand runs in build/run/noise (2026-12-22), except where a
table names `signoff sim`.

The table below gives each group's share before and after the change, in dBFS and as a
fraction of the total power. Both sides of a pair are summed.

+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| devices                          | tt, before      | tt, after       | ss_hot, before  | ss_hot, after   |
+==================================+=================+=================+=================+=================+
| fold sources xmp1, xmp2          | -67.9 (37.1%)   | -75.0 (15.0%)   | -66.8 (37.3%)   | -73.7 (15.4%)   |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| their resistors xrgp1, xrgp2     |                 | -74.6 (16.7%)   |                 | -73.4 (16.6%)   |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| common-mode part xmq1, xmq2      | -71.8 (14.9%)   | -78.1 (7.3%)    | -70.7 (15.2%)   | -76.9 (7.4%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| their resistors xrgq1, xrgq2     |                 | -81.4 (3.4%)    |                 | -80.1 (3.5%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| sinks xms1, xms2                 | -72.3 (13.5%)   | -78.2 (7.2%)    | -71.4 (12.9%)   | -77.0 (7.3%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| their resistors xrgs1, xrgs2     |                 | -77.1 (9.2%)    |                 | -76.2 (8.6%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| boosters xba, xbb, xbm, xbd      | -71.1 (17.8%)   | -79.0 (5.9%)    | -69.8 (18.5%)   | -76.5 (8.1%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| tails xmt1, xmt2                 | -75.5 (6.4%)    | -75.5 (13.4%)   | -74.6 (6.1%)    | -74.7 (12.3%)   |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| pair xm1, xm2 and xrs1, xrs2     | -80.5 (2.0%)    | -80.2 (4.6%)    | -79.2 (2.1%)    | -78.9 (4.7%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| DAC1 compensation (keep-alive)   | -75.7 (6.1%)    | -75.7 (12.8%)   | -74.8 (5.8%)    | -74.8 (11.9%)   |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| all other devices                | -80.2 (2.2%)    | -80.3 (4.4%)    | -79.3 (2.1%)    | -79.4 (4.1%)    |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| total, 10 kHz to 5 MHz           | -63.56          | -66.79          | -62.48          | -65.57          |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+
| total, 39 kHz to 5 MHz           | -63.82          | -66.94          | -62.73          | -65.71          |
+----------------------------------+-----------------+-----------------+-----------------+-----------------+

The fold sources and the sinks run close to weak inversion so that they stay saturated
with 0.18 V and 0.23 V across them at ss_hot, at gm/ID 15 to 17.5 and 11 to 13. Every
current source on the vbp, cmx and nbs lines now has an rppd resistor in its source that
drops 60 mV. At gm R near 1 this divides the transistor's own noise by about 4 and adds
the resistor's 4kT/R, itself scaled by (gm R / (1 + gm R))^2. A mirror keeps its ratio
because every resistor on one gate line drops the same voltage: an rppd of 1 um by
11.4 um is 3.0 kOhm (257 Ohm/um and 69 Ohm of heads at tt), 60 mV at 20 uA, and each
width is the device's current over 20 uA. The fold nodes sit 60 mV further below vdda
(xrvp 8.5 um) and vxr 51 mV higher at tt (xrx 186.5 um), so the transistors keep the
voltage they had. The booster pairs are 8 um by 4 um and their loads 4 um by 4 um, 16
and 4 times the former area, because their flicker noise sat on the sink drains.

The degenerated fold nodes take less of the pair's signal, so Gm1 into a short rose to
0.5039 mS. xmp1 and xmp2 were narrowed to 3340 um so that xmq1 carries 118 uA at tt, and
the pair to 48 um, which gives 0.4972 mS (tb_gm1, tt, against 0.4972 mS before). With v1
left free the gain from the input to v1 is still 3% higher than before, which accounts
for about 0.27 dB of the improvement.

The attempts are listed below. The gm1_hd3 figures at ss_hot are hand runs of the bench
at 0.90 V, except the first row (section 14) and the last, which are from `signoff sim`.

+--------------------------------------------------+----------+----------+---------------+
| change to Gm1                                    | tt       | ss_hot   | gm1_hd3       |
|                                                  | (dBFS)   | (dBFS)   | ss_hot (dBc)  |
+==================================================+==========+==========+===============+
| none                                             | -63.56   | -62.48   | -66.55        |
+--------------------------------------------------+----------+----------+---------------+
| 1. booster devices at 16 and 4 times the area    | -63.92   |          |               |
+--------------------------------------------------+----------+----------+---------------+
| 2. sinks at half width, vxr 55 mV higher         | -63.96   |          |               |
+--------------------------------------------------+----------+----------+---------------+
| 3. as 1, 60 mV on every vbp, cmx and nbs source  | -66.88   | -65.66   |               |
+--------------------------------------------------+----------+----------+---------------+
| 4. as 3, xmp1 narrowed for xmq1's 120 uA         | -66.89   |          | -63.68        |
+--------------------------------------------------+----------+----------+---------------+
| 5. as 4, tails 120 mV on their own line          | -66.69   | -65.47   |               |
+--------------------------------------------------+----------+----------+---------------+
| 6. as 4, sinks at 90 mV                          | -67.00   | -65.78   | -62.68        |
+--------------------------------------------------+----------+----------+---------------+
| 7. as 4, pair 48 um (kept)                       | -66.79   | -65.57   | -63.56        |
+--------------------------------------------------+----------+----------+---------------+

Attempt 5 fed the tails from a 40 uA source on vbp into their own diode, with 120 mV of
rppd in every source. Their share fell from 13% to 6%, but the gain to v1 fell by 5% at
the same tail current, because the tails' own output resistance had been in parallel
with the pair's degeneration, and the input-referred total did not fall. Attempt 6 cost
0.9 dB of third harmonic at ss_hot for 0.2 dB of noise. Neither was kept. Rows 5 and 6
were run with the pair at 48 um and row 4 at 62.4 um.

The table below gives the rows of this block for the kept design from `signoff sim
signoff/hodrin.toml BENCH --corner C` (2026-12-22, schematic, with the other cells of the
working tree on that date).

+-----------------------------+---------+---------+---------+---------+-------------+
| figure                      | tt      | ss_hot  | ss_cold | ff_cold | limit       |
+=============================+=========+=========+=========+=========+=============+
| gm1_hd3.hd3_dbc             | -68.62  | -63.56  | -63.41  | -68.14  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| the same, vcm 0.85 V        | -68.61  | -64.00  | -62.89  | -67.89  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| the same, vcm 0.95 V        | -68.59  | -62.83  | -63.88  | -68.36  | -62 max     |
+-----------------------------+---------+---------+---------+---------+-------------+
| v1 peak, V differential     | 0.162   | 0.158   | 0.161   | 0.165   |             |
+-----------------------------+---------+---------+---------+---------+-------------+
| cmfb.int1_pm_deg            |         | 66.01   |         |         | 45 min      |
+-----------------------------+---------+---------+---------+---------+-------------+
| ugf_trim, MHz at code 1     | 8.07    |         |         |         |             |
+-----------------------------+---------+---------+---------+---------+-------------+

The same noise run gives -67.63 dBFS at ss_cold (-64.85 before) and -68.25 dBFS at
ff_cold (-64.90 before), from 10 kHz to 5 MHz. `signoff sim signoff/hodrin.toml int_leak
--corner ss_hot` reads int1_leak 0.0066 per cycle, as before.

The trim search read 7.84 MHz at code 1 with the former Gm1 and 8.07 MHz with this one
(hand runs of tools/trim.py on the same tree), so the residual at tt fell from 2.3% to
0.57%. The lower fold nodes cost about 3 dB of third harmonic at ss_hot, where xmc1 has
the least room above v1, and the bench keeps 0.8 dB of margin there at vcm 0.95 V. The
row gm1_hd3_input_cm reads -62.89 dBc at worst (ss_cold, 0.85 V). In tb_gm1 at tt, v1
settles 14.8 mV below vcm1 (24.2 mV before) and the supply current of the bias block
and Gm1 is 1835 uA (1855 uA before). The start-up of the vbp line (section 13) was not
run again. Its diode now has 187 Ohm in its source, so vbp settles 60 mV lower.

The noise is still 3.2 dB (tt) and 4.4 dB (ss_hot) above the -70 dBFS of thermal noise
in the budget (Hodrin architecture, section 6). What is left comes from current sources
that carry about 600 uA a side in the fold and 340 uA in the branch. A resistor carrying
a current I with V across it gives 4kT I / V, and a saturated transistor with the same
voltage gives more, so the remaining noise is fixed by those currents and by the 0.24 V
and 0.28 V that 1.08 V leaves them beside v1's swing from 0.52 V to 0.68 V (ss_hot). Of
the total at tt, 12.8% comes from the keep-alive sources of the DAC1 compensation
(xmkeepp and xmkeepn of dacpcomp), which are outside Gm1.
