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
