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

4. Second integrator
--------------------

C2 uses the same bank with cnom = 0.80 pF, sized in the gm2 notes (section 9) so that
code 1 gives 1.17 pF a side at tt with the devices on v2. The table below gives C2 at
each code from the operating point and 5 MHz admittance of the int_leak deck (hand runs)
and the unity-gain frequency Gm2/(2 pi C2), with Gm2 from tb_gm2 at the same corner,
against the nominal 40.81 MHz (300 uS on 1.17 pF).

+-----------+------------------------------+----------------------------------+------+-----------+-------------+
| corner    | C2 at codes 0 to 3, pF       | unity gain at codes 0 to 3, MHz  | code | trimmed   | untrimmed   |
+===========+==============================+==================================+======+===========+=============+
| tt        | 1.058, 1.171, 1.286, 1.399   | 44.28, 40.00, 36.42, 33.47       | 1    | 1.99%     | 1.99%       |
+-----------+------------------------------+----------------------------------+------+-----------+-------------+
| ss_hot    | 1.131, 1.256, 1.383, 1.508   | 36.02, 32.44, 29.47, 27.03       | 0    | 11.74%    | 20.50%      |
+-----------+------------------------------+----------------------------------+------+-----------+-------------+
| ss_cold   | 1.082, 1.207, 1.333, 1.458   | 40.07, 35.93, 32.52, 29.74       | 0    | 1.80%     | 11.95%      |
+-----------+------------------------------+----------------------------------+------+-----------+-------------+
| ff_cold   | 1.036, 1.138, 1.241, 1.343   | 52.41, 47.72, 43.73, 40.42       | 3    | 0.95%     | 16.93%      |
+-----------+------------------------------+----------------------------------+------+-----------+-------------+

ss_hot stays 11.7% slow at code 0. There Gm2 is 13% low and the capacitor 10% high, and
about 0.56 pF of the load on v2 does not scale with the code, so code 0 takes only 9.9%
off C2 while the corner needs 20.5%. With code 1 at nominal at tt, one step must then be
near a fifth of C2, and the residual at the other corners grows toward half a step. A
finer reach needs either a third bit or a nominal code between 1 and 2, which are
changes of the bank and of the trim plan rather than of cnom.

The trim search of the tools (int2, AC run at 1 MHz with 936 Ohm of rppd across v2, hand
runs) picks code 0 at every corner and reads 29.99, 24.33, 27.38 and 36.23 MHz there (tt,
ss_hot, ss_cold, ff_cold), 27.96 MHz at code 1 at tt. The resistor's conductance is about 290 times the capacitor's
admittance at 1 MHz, so a phase lag of 0.7 mrad in Gm2 alone takes 16% off the reading.
With 936 kOhm in its place the same deck read 36.22, 33.29, 30.77 and 28.64 MHz. The step
between codes then gives 296 uS, as tb_gm2 does, but the level gives 1.41 pF at code 1,
0.24 pF more than the int_leak deck.

The int2 search now holds v2 with about 94 kOhm (rppd, l = 360 um), near C2's own
admittance at 1 MHz, where the phase term falls to about 0.1% of the reading. At tt it
read 43.73, 39.54, 36.03 and 33.14 MHz at codes 0 to 3 (hand run, 2026-12-21), so code 1
at 1.185 pF, within 1.2% of the int_leak deck. The int1 search keeps 936 Ohm on v2,
because there v2 must stay near zero so that Gm3 feeds nothing back into v1. A first
version that used the larger resistor for both searches read int1 at 38.6 MHz at code 1
at tt instead of about 8.5 MHz and picked code 3 at ss_cold, and the modulator then sat at
codes 3 and 4 with a half-scale input (DC error 50% FS, hand run at ss_cold).

5. Second integrator's bank
---------------------------

About half of C2 at code 0 is the load of the devices on v2, which does not scale with the
code, so with the shared bank (0.64 cnom fixed) code 3 of C2 was only 1.32 times code 0,
while Gm2/C2 spreads by 1.52 from ss_hot to ff_cold. The bank therefore takes a parameter
fixed, the fixed part as a fraction of cnom (0.64 by default, which C1 keeps), and C2 has
a smaller fixed part under larger steps.

The sizes come from a fit of the int2 search at each corner with C2 at cnom = 0.80 pF
(hand runs, 2026-12-22, with v2's centre at 0.70 V, a change later taken back, so ss_hot
read 19.8% slow at code 0 there). Each corner's four codes give 1/f = A + B k. With the
nominal fixed part over one step of 0.64/0.145, the load's share is A - 4.41 B, and a bank
at cnom = s x 0.80 pF with a fixed part p gives 1/f = (A - 4.41 B) + (p / 0.145 + k) s B.
A search over s and p for the smallest worst residual of the best code gave s = 1.39 and
p = 0.30, so C2 is cnom = 1.11 pF with a fixed part of 0.30 cnom (0.33 pF) and steps of
0.16 pF and 0.32 pF. tb_captrim gives the bank alone at 0.340, 0.498, 0.658 and 0.816 pF
for codes 0 to 3 (tt).

The table below gives the int2 search before and after on the present circuits (hand runs
of the search, 2026-12-22, with the integrator fixture's C2 set as in the top level for
the second column), against the nominal 40.81 MHz.

+-----------+----------------------------------+------+----------+---------------------------------+------+----------+
| corner    | cnom 0.80 pF, codes 0 to 3, MHz  | code | error    | cnom 1.11 pF, fixed 0.30, MHz   | code | error    |
+===========+==================================+======+==========+=================================+======+==========+
| tt        | 43.96, 39.72, 36.17, 33.25       | 1    | -2.66%   | 52.83, 44.81, 38.85, 34.33      | 2    | -4.80%   |
+-----------+----------------------------------+------+----------+---------------------------------+------+----------+
| ss_hot    | 35.36, 31.87, 28.97, 26.59       | 0    | -13.35%  | 42.70, 36.06, 31.16, 27.47      | 0    | +4.63%   |
+-----------+----------------------------------+------+----------+---------------------------------+------+----------+
| ss_cold   | 38.81, 34.85, 31.58, 28.91       | 0    | -4.91%   | 47.22, 39.60, 34.04, 29.90      | 1    | -2.96%   |
+-----------+----------------------------------+------+----------+---------------------------------+------+----------+
| ff_cold   | 53.74, 48.83, 44.67, 41.22       | 3    | +1.00%   | 63.87, 54.73, 47.81, 42.50      | 3    | +4.14%   |
+-----------+----------------------------------+------+----------+---------------------------------+------+----------+

Every corner now lands within 4.8% of nominal. Two costs come with it. At tt the search
picks code 2, and code 1 reads 9.8% fast. C2 at code 1 is 12% smaller, so a leak read at
code 1 per cycle rises by as much (gm2 notes, section 13).

Raising Gm2 was tried first, with v2's centre at 0.70 V. With 6.6% more Gm2 (degeneration
unit 8.65 um in place of 9.3 um) and 17 kOhm in place of 22 kOhm above the PMOS output
sources, code 0 at ss_hot read -9.3% and code 3 at ff_cold +9.1%, at the edge of the 10%
that the first integrator's row allows, and `signoff sim` of int_leak at ss_cold read
0.0506 per cycle, so the bank was changed instead.
