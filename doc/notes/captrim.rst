captrim design notes
====================

1. Trim range
-------------

With the plan's scale (0.86 cnom fixed, steps of 0.14 cnom, code 1 at cnom) the ugf_trim
bench left 10.8% at ss_hot. Gm1 at ss_hot is 11% low and the kit's wcs capacitor 10% high,
so the untrimmed spread is -21% to +31% in place of -20% to +27%, and the output capacitance
of gm1 (about 0.8 pF per side, most of it the Miller capacitance of the boosted cascodes)
shifts every code down. The bank is now 0.74 cnom fixed with steps of 0.13 cnom and
0.26 cnom, so code 1 with the gm1 output lands near the nominal unity-gain frequency, and the
ugf_trim bench leaves at most 6.3% at every corner.

2. Trim range with the real loads
---------------------------------

With the bias block and the real loads on v1 (benches/core.inc: Gm2, Gm3, the DAC1 cells
and the compensation cascodes), the ugf_trim bench read 13.6% at ss_hot on code 0, the
smallest capacitance. The untrimmed spread had moved to -24% (ss_hot), -19% (ss_cold),
-5.7% (tt) and +18% (ff_cold). The four codes of each corner fit 1/f = a (F + P + k S)
with the old F = 0.74 cnom and S = 0.13 cnom, which gives the loads and the lower Gm1 as
P = 0.17 cnom to 0.21 cnom. The bank is now 0.64 cnom fixed with steps of 0.145 cnom and
0.29 cnom. On the same fit it leaves -3.2% (ss_hot, code 0), +3.7% (ss_cold, code 0),
+2.4% (tt, code 1) and -0.5% (ff_cold, code 3). The sign-off figures are in section 3.

3. Sign-off figures
-------------------

The table below gives the ugf_trim bench after the resize (`signoff sim` at each corner,
schematic). The untrimmed figure is code 1.

+-----------+--------------------------------------+------+-----------+-------------+
| corner    | codes 0 to 3, MHz                    | code | trimmed   | untrimmed   |
+===========+======================================+======+===========+=============+
| tt        | 9.651, 8.227, 7.168, 6.352           | 1    | 2.50%     | 2.50%       |
+-----------+--------------------------------------+------+-----------+-------------+
| ss_hot    | 7.778, 6.622, 5.765, 5.104           | 0    | 3.10%     | 17.50%      |
+-----------+--------------------------------------+------+-----------+-------------+
| ss_cold   | 8.334, 7.063, 6.127, 5.411           | 0    | 3.82%     | 12.01%      |
+-----------+--------------------------------------+------+-----------+-------------+
| ff_cold   | 12.067, 10.313, 9.003, 7.989         | 3    | 0.48%     | 28.48%      |
+-----------+--------------------------------------+------+-----------+-------------+

The nominal unity-gain frequency is 8.027 MHz (Gm1 0.4993 mS on 9.9 pF).

4. Resistor across v2 in the trim search
----------------------------------------

The trim search holds v2 with an rppd so that the loop needs no clock. For
int2, where v2 is the measured node, 936 Ohm was about 290 times C2's
admittance at 1 MHz, so a phase lag of 0.7 mrad in Gm2 took about 16% off the
reading (gm2 notes, section 7, hand runs at the four corners). The int2
search now uses about 94 kOhm (l = 360 um), near C2's own admittance, where
that term falls to about 0.1% of the reading. The int1 search keeps 936 Ohm,
because there v2 must stay near zero so that Gm3 feeds nothing back into v1.
A first version that used the larger resistor for both searches read int1 at
38.6 MHz at code 1 at tt instead of about 8.5 MHz.
