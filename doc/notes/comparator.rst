Comparator notes
================

These are the failures met while bringing up the comparator, with their
cause and fix. The bench is benches/tb_comparator.sp.

1. Threshold moved by the latch's state
---------------------------------------

The first cut put the SR latch's NAND gates straight on the regeneration
nodes oa and ob. With a +21.4 mV reference the bench tripped at +36.2 mV at
tt, whatever the impedance of the reference (1 Ohm, 5 kOhm and 20 kOhm gave
the same figure). The latch's state set the Miller load of its gates, so oa
and ob saw unequal capacitance, and the comparator kept its last decision
for 15 mV beyond the threshold. Two minimum inverters now buffer oa and ob,
and a NOR latch follows them. The trip point is +21.8 mV at tt and +21.9 mV
at ss_cold (1.08 V, -40 C), within the bench's 0.6 mV ramp step.

2. Too little gain before regeneration
--------------------------------------

With a 4 um tail the input pairs discharged xa and xb to ground in about
50 ps, before the regenerative pair had turned on, so the decision rested
on a few millivolts of kickback rather than on the input. The tail is now
1 um wide. The decision delay near the threshold (0.6 mV of overdrive) is
0.53 ns at tt and 1.28 ns at ss_cold, inside the high half-cycle.

3. Timestep too small at a source's corner
------------------------------------------

The bench stopped with 'timestep too small' at the first corner of its
input PWL source with method=gear and reltol=1e-4. abstol=1e-10 with
chgtol=1e-15, or reltol=1e-3, ran through; the bench sets the former.

4. Offsets with the clock buffer and the ladder
-----------------------------------------------

benches/offsets.sp drives each of the seven comparators with its own ramp of +-90 mV
about its nominal threshold, riding on v2 so that the inputs sit at the common mode that
Gm2 gives v2, with the real clock buffer and the ladder fed by the V-to-I. The offset is
the trip point less the comparator's own tap difference, so the ladder's mismatch is not
in it. A run at reltol 1e-4 moved no trip point by more than 0.001 mV against the bench's
1e-3. The first ramp of +-24 mV let the first sample's comparators trip on the ramp's
first edge, and +-60 mV still left a sample within 7 mV of its end, so the ramp is now
+-90 mV. The output latches come out of the operating point near half supply, and in
one sample of the 30-sample run (sample 12) the latch of comparator 4 settled high on the
first edge, which the bench then read as a trip 187 mV low. Decisions now count from
9 ns, after the second edge, so a trip outside the ramp fails its measure.

Without mismatch the bench (then +-60 mV in 4 mV steps) gives a threshold gain near 0.77
against the taps at tt:
+34.3, +26.6, +18.9, +3.2, -4.6, -20.3 and -28.0 mV for comparators 0 to 6 (the 4 mV
ramp step leaves +-2 mV on each). v2 sits at 0.683 V and the ladder's centre tap at
0.637 V, and the two input pairs of each comparator then work at different
transconductance. With the ramps at a fixed 0.66 V common mode the same bench gave
+18.3 mV to -20.0 mV, a gain near 0.85, so the threshold gain moves by about 0.4% per mV
of common-mode difference. The quantizer gain must stay within 10% of 1, so the ladder's
centre and v2's common mode must be placed together. Neither is changed here.


The table below gives the 30-sample run at tt (`signoff sim signoff/hodrin.toml offsets
--samples 30`), schematic, of which samples 12 and 20 were voided by the latch start-up
described above, before the bench counted decisions from 9 ns. Full scale is the
quantizer's 0.15 V differential.

+------------+-----------+------------+-----------+------------------+
| comparator | mean, mV  | sigma, mV  | sigma, FS | range, mV        |
+============+===========+============+===========+==================+
| 0          | +36.10    | 13.70      | 9.14%     | +13.1 to +73.3   |
+------------+-----------+------------+-----------+------------------+
| 1          | +27.75    | 17.89      | 11.92%    | -15.4 to +63.0   |
+------------+-----------+------------+-----------+------------------+
| 2          | +13.71    | 13.78      | 9.19%     | -16.4 to +43.6   |
+------------+-----------+------------+-----------+------------------+
| 3          | +6.09     | 15.72      | 10.48%    | -26.0 to +44.0   |
+------------+-----------+------------+-----------+------------------+
| 4          | -6.87     | 13.61      | 9.07%     | -35.7 to +24.3   |
+------------+-----------+------------+-----------+------------------+
| 5          | -18.42    | 13.25      | 8.83%     | -36.0 to +5.0    |
+------------+-----------+------------+-----------+------------------+
| 6          | -26.41    | 14.50      | 9.67%     | -45.7 to +4.7    |
+------------+-----------+------------+-----------+------------------+

The sigma of 13 mV to 18 mV is what the devices give. With the kit's 3.9 mV um for the
NMOS threshold, each 2 um by 0.2 um input device has 6.2 mV of sigma, and all four
enter the input difference, so the pairs alone give 12.3 mV. The latch NMOS (1 um by
0.13 um, 10.8 mV each) and PMOS (6.1 mV each) give 15.3 mV and 8.6 mV as pairs,
divided by the input pairs' gain before regeneration, and the input devices' current
factors (0.8% each at gm/ID 8) about 2 mV. The measured 13.1 mV to 19.0 mV of the CI
run of revision 52d5062 therefore leave 5 mV to 14 mV in quadrature for the latch,
which puts that gain between one and three. The comment beside the input devices once
gave 5.5 mV, which left out two of the four devices and the latch. Halving the sigma
would take four times the input area and its load on v2, which the second
integrator's trim range cannot carry (captrim notes, section 4), and the model's
budget gives the offsets 64.2 dB alone at tt against 61.5 dB for the noise (model
bench, CI run of revision 52d5062), so the sizes stay. The means follow the
threshold gain of the common-mode difference above.
With decisions counted from 9 ns, a hand run of seed 12 (the draw of sample 12) gives
+3.4 mV for comparator 4 and values within the table's ranges for the others.

5. Threshold gain with v2 at the ladder centre
----------------------------------------------

Gm2 now holds v2's common mode at the ladder's centre tap t3 (gm2 notes, section 8).
The 30-sample offsets run of the CI sign-off run of 2026-12-21 (tt, schematic) reads
v2's common mode at 0.66 V and mean offsets of +14.99, +10.19, +8.07, +4.62, +6.50,
-3.29 and -7.42 mV for comparators 0 to 6, with sigmas of 13.6 mV to 20.1 mV. A
least-squares line through the means against the taps (-128.6 mV to +128.6 mV in
42.86 mV steps) gives a slope of -0.080 and a common offset of +4.8 mV, so the
thresholds read 0.92 of their taps, within the 10% that the quantizer gain may take.

