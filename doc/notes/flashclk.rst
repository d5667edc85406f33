Flash clock notes
=================

The logic registers the flash word on ckf. ckf comes from two replica
comparators in series (ip/flashclk.spice): the first is clocked by ckc with
the comparators, the second by the first one's completion, and ckf is the
second one's completion. Each replica has the comparator's own devices and
sees the outer ladder taps against the centre tap, 128.6 mV of overdrive.

1. Decision time against a fixed delay
--------------------------------------

Before this block, clkbuf made ckf from ckl with four inverters of L = 0.8 um.
Those are slowest at ss_hot (2.25 ns after clk) while the comparators are
slowest at ss_cold (1.66 ns at 1 mV of overdrive), so ckf came 0.155 ns after
the decision at ss_cold and left sel 0.378 ns before ck fell at ss_hot with a
1.0 ns stand-in for the logic (design review, finding G1).

The comparators' decision time near the threshold is t0 + tau ln(1 / overdrive),
and tau is what moves over the corners. The decision deck of tools/modulator.py
(flash on the real ladder and clock, C2 on v2, 2026-12-21) gave the figures
below, with one replica and then with two in series.

+---------+-------------+-------------+------------+-------------+
| corner  | decision at | one replica | two, after | two, after  |
|         | 1 mV, ns    | ckf, ns     | clk, ns    | ckl, ns     |
+=========+=============+=============+============+=============+
| tt      | 0.824       | 0.600       | 0.895      | 0.609       |
+---------+-------------+-------------+------------+-------------+
| ss_hot  | 1.357       | 0.933       | 1.392      | 0.940       |
+---------+-------------+-------------+------------+-------------+
| ss_cold | 1.666       | 0.978       | 1.485      | 1.032       |
+---------+-------------+-------------+------------+-------------+
| ff_cold | 0.548       | 0.411       | 0.619      | 0.430       |
+---------+-------------+-------------+------------+-------------+

One replica decides at 128.6 mV, 4.9 tau early, so it runs ahead of the
1 mV decision by 0.14 ns at ff_cold and 0.69 ns at ss_cold. The second replica
adds one more replica delay less the clock buffer's, and that delay scales
with tau. Three in series put ckf at 1.19 ns (tt) and 2.00 ns (ss_cold), 0.33
to 0.49 ns after the 1 mV decision at every corner, but the routed logic then
missed sel's setup at the slow corner by 0.58 ns (dwa_flow, ckf taken 1.95 ns
after ckl). Two in series are kept.

2. Decisions that miss ckf
--------------------------

A comparator that has not decided when ckf rises leaves its previous bit in the
register. The code and both DACs then carry the same bit, so the error enters
at the quantizer and is shaped like quantization noise. The modulator bench
runs the decision deck at 1 mV and 0.1 mV, takes tau from the two, and prints
the overdrive below which a decision misses ckf (miss_overdrive_mv). From the
runs above it is about 3.5 mV at ss_cold (tau 143 ps), 0.53 mV at ss_hot
(55 ps) and below 0.3 mV at tt and ff_cold. The model carries it.

3. Start-up with the ladder
---------------------------

The replicas take their inputs from the ladder, which the V-to-I feeds. Until
the ladder is up, their inputs sit near ground and they do not decide, so ckf
stays low and the flash register keeps its reset word. In a 40-cycle run of
the whole modulator at ss_cold with three replicas in series (trim codes 0 and
0, 2026-12-21) ckf first rose in cycle 30, 4.06 ns after clk, and came 2.64 ns
after clk in cycle 39 with the centre tap at 0.52 V of its 0.64 V. With two
replicas, the modulator bench at ss_cold (signoff sim, 2026-12-21) read a sel
margin of 0.287 ns over codes 65 to 128 and a DC error of 0.89% FS. The replicas follow the ladder's common
mode as the comparators do, so the decision and ckf move together, but the
ladder's slow settling stretches both (signoff/pending, v2_cm_ladder_settling).
