DAC array notes
===============

The unit current sources of both DACs are drawn as one array of 6 rows by
9 columns of identical sg13_lv_nmos devices (w = 8 um, l = 10.4 um, one
finger). The inner 4 by 7 devices are the 28 units, so every unit has eight
drawn neighbours of the same shape. The outer ring holds 26 devices. Eight
of them, in its top and bottom rows, feed the compensation lines of the
V-to-I (section 1), and the other 18 are dummies. The device follows
the kit's nmos PCell, with its source and drain Metal1 widened from 0.16 um
to 0.26 um so that a Via1 lands on it. The array is 112.2 um by 63.0 um
(7010 um2). layout/dacarray.py draws it with gdstk (`make layout`).

The picture below is KLayout's own rendering of the drawn GDS in the kit's
layer colours, made by layout/dacarray.py with --png from `make
layout-png`.

.. image:: ../dacarray.png

1. Placement
------------

The core placement is given below, top row first. Ak is a unit of DAC1 cell
k (port d1_k_j, j counted from the bottom left) and Bk the unit of DAC2 cell
k (port d2_k).

=====  ====  ====  ====  ====  ====  ====  ====
row    c1    c2    c3    c4    c5    c6    c7
=====  ====  ====  ====  ====  ====  ====  ====
4      A1    A5    A4    B4    A3    A2    A0
3      A6    A0    B2    B1    B6    A6    A4
2      A2    A5    B5    B0    B3    A3    A1
1      A3    A4    A0    A1    A2    A6    A5
=====  ====  ====  ====  ====  ====  ====  ====

The ring's top and bottom rows hold the compensation feeds, listed below
from c1 to c7, with a dash for a dummy. p1s and p1c feed DAC1's source and
cascode lines (vgpc and vcpc), and p2s and p2c those of DAC2 (vgpc2 and
vcpc2), two units each.

======  =====  =====  =====  =====  =====  =====  =====
row     c1     c2     c3     c4     c5     c6     c7
======  =====  =====  =====  =====  =====  =====  =====
5       --     p2c_0  p1c_0  p1s_0  p2s_0  --     --
0       --     --     p2s_1  p1s_1  p1c_1  p2c_1  --
======  =====  =====  =====  =====  =====  =====  =====

Every line's pair lies symmetrically about the centre, so its centroid is
the array's and a linear gradient cancels in it. A feed has no dummy beyond
it, so an offset of the array's edge is not cancelled in the compensation.

The seven DAC2 units take the seven places nearest the centre. Each DAC1
cell takes three of the other 21 places, with no two of its units side by
side. The cells are numbered so that consecutive cells, as DWA selects them,
also keep their summed centroid offset small (at most 4.3 um for DAC1 and
14.2 um for DAC2).

2. Common centroid
------------------

The centroid of every cell, taken from the device origins at a pitch of
12.08 um by 10.40 um, is listed below. The offset from the DAC's own mean is
the one that a linear gradient turns into cell-to-cell mismatch, because a
shift shared by all cells of one DAC is a gain error.

=======  ==================  =====================
cell     from centre x, y    from its DAC's mean
=======  ==================  =====================
d1_0     0.00, +1.73 um      2.48 um
d1_1     0.00, -1.73 um      0.99 um
d1_2     0.00, -1.73 um      0.99 um
d1_3     0.00, -1.73 um      0.99 um
d1_4     0.00, +1.73 um      2.48 um
d1_5     -4.03, -1.73 um     4.15 um
d1_6     +4.03, -1.73 um     4.15 um
d2_0     0.00, -5.20 um      7.43 um
d2_1     0.00, +5.20 um      2.97 um
d2_2     -12.08, +5.20 um    12.44 um
d2_3     +12.08, -5.20 um    14.18 um
d2_4     0.00, +15.60 um     13.37 um
d2_5     -12.08, -5.20 um    14.18 um
d2_6     +12.08, +5.20 um    12.44 um
=======  ==================  =====================

A 4 by 7 core cannot put every centroid on the centre. The rows lie at 0.5
and 1.5 row pitches on either side of it, and three such values never add
up to zero, so each DAC1 cell is at least a sixth of a row pitch (1.73 um)
off. DAC2 holds three of the four places of the centre column, which leaves
two DAC1 cells a third of a column pitch (4.03 um) off in x. A single DAC2
unit can only be as near as its place. A search over every choice of DAC2
places among the twelve nearest the centre found no placement with a
smaller worst offset.

For a linear gradient of 1% per mm in the worst direction, the residual
error is at most 0.0042% on a DAC1 cell and 0.014% on a DAC2 unit, against
their own DAC's mean. A quadratic gradient is not cancelled.

3. Pins and wiring
------------------

The ports are labelled on metal in the top cell as listed below.

=============  ======  ==============================================
port           layer   place
=============  ======  ==============================================
vgdac          Metal3  top edge of the centre column's gate strap
vssa           Metal3  bottom edge of the centre column's supply strap
d1_k_j, d2_k   Metal2  left edge for columns c1 to c3, right edge
                       for columns c4 to c7
p1s_j, p1c_j,  Metal2  as the units, in the ring's top and bottom rows
p2s_j, p2c_j
=============  ======  ==============================================

Each row of devices sits above a substrate tap strip (Activ in pSD, Metal1
and Metal2 over it), and every source runs down into its strip in Metal1.
A 3 um Metal3 strap over every column joins the seven strips to vssa. The
gates of each row from c1 to c7 are joined by a Metal2 bus, and a 1 um
Metal3 strap over every core column joins the six buses to vgdac. Each drain
has its own Metal2 track, one of seven per row, out to the nearer edge. A
dummy has its gate, source and drain joined in Metal1 and tied to its tap
strip.

4. Verification
---------------

The array passes the checks of `signoff run signoff/dacarray.toml`: the
kit's KLayout DRC, LVS on Magic's extraction with netgen, the extraction
that the benches simulate, the matching row and the planted layout fault.
The figures below come from that run on the array with its compensation
feeds (2026-12-22). Its matching deck ran from a copy of
benches/dac_match.sp whose two instances carried the new ports.

====================================================  ===================
check                                                 result
====================================================  ===================
DRC, kit deck and maximal rule set (latch-up too)     0 errors
LVS against ip/dacarray.spice                         match, 54 devices
wiring capacitance, whole array                       657.9 fF
wiring capacitance, vgdac                             521.7 fF
wiring capacitance, vssa                              554.9 fF
wiring capacitance, one drain or feed                 3.1 fF to 8.3 fF
planted open drain (d1_3_1 without its via)           caught by LVS
====================================================  ===================

The capacitance of a net adds every extracted capacitor on it, coupling to
other nets included. The gate line's wiring adds 0.52 pF to the gate
capacitance of the units, against 0.41 pF when the ring's gates were tied
off.

Wire resistance is not part of the sign-off extraction. One extraction with
resistance (parasitics "rc", tt, no mismatch, array_match deck) fed all
0.40 mA through the single vssa label. The unit currents then spread by
0.0035% rms (largest 0.012%, near the simulator's tolerance), and their mean
fell by 0.20% against the capacitance-only extraction. The level above
should therefore join vssa on several straps along the array's edge to
keep the DAC gain from depending on its supply return.

5. Matching
-----------

The figures below come from dac_match.sp on the extracted array, with the
sign-off tool's 30 fixed-seed mismatch samples (`signoff sim
signoff/hodrin.toml dac_match --corner C --samples 30`). The gate line is
driven by the bias block and the V-to-I, and every drain is held at 0.3 V,
the cascode source of the DAC cell. The row figure is the sigma of unit
d1_0_0 against the mean of all 28 units. The array figure is the mean over
the samples of the rms deviation of all 28 units, a steadier estimate of
the unit sigma.

=============================  ======  =======  =======  =======
figure                         tt      ss_hot   ss_cold  ff_cold
=============================  ======  =======  =======  =======
unit_dev_pct sigma (%)         0.190   0.159    0.241    0.230
array_sigma_pct, mean (%)      0.253   0.208    0.325    0.309
unit current, mean (uA)        14.14   12.87    13.01    15.72
=============================  ======  =======  =======  =======

The specification's limit is 0.4%, judged at tt. The array figure agrees
with the kit's mismatch model at gm/ID 6, which gives 0.26% for 83.2 um2.
The same deck on the schematic array gives 0.290% for d1_0_0 and 0.252% for
the array at tt. The single-unit figure moves between the two because
Magic numbers the devices in another order, so each unit takes another
draw. A sigma from 30 samples is known to about 13%.

The array configuration has its own row (array_unit_sigma, the same figure
from the same deck, at most 0.4%), which read 0.190% at tt. With the
compensation feeds drawn it reads 0.287%, and the mean array sigma over the
30 samples 0.256% with a mean unit current of 13.93 uA. Magic numbers the eight
active ring devices among the units, so every unit draws another sample,
while the array figure stayed within 0.003% of the table. Without mismatch the
unit current is 13.963 uA with and without the feeds (operating point, tt).

At tt a unit carries 13.94 uA with its drain at 0.30 V, 14.10 uA at 0.35 V
and 14.21 uA at 0.40 V (drain swept by hand on the extracted array, one
mismatch sample). The 0.3 V of the bench is therefore at the knee of the
unit's saturation, where 50 mV on the cascode source moves the current by
about 1.2%, nearly twice the slope above 0.4 V.

6. Design failures
------------------

No DRC or LVS error was met. The first drawing passed both, and so did the
drawing with the compensation feeds.
