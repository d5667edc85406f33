gm2 design notes
================

1. Input headroom at ss_cold
----------------------------

With v1 held between 0.50 V and 0.78 V at ss_cold, an NMOS pair with a tail device leaves
no room for the tail, and a PMOS pair has no room for its gate-source voltage. gm2 therefore
has no tail device: each source goes to vssa through 2.4 kOhm of rppd, and the PMOS output
sources take half of their current from a quarter-size replica of one side biased at a copy
of vcm1. tb_gm2 at ss_cold with v1 at 0.60 V and 0.2 V peak differential shows a 1.3%
drop of the slope at the ends of the swing.

2. First sizing
---------------

The first cut measured 133 uS at tt in place of 300 uS. Without a resistor between the
sources, the transconductance of the pair is 1/(R + 1/gm) per side, not half of it, and the
sizing had assumed the split-tail formula of gm1. The source resistors and the currents were
sized again (117 uA per side at tt).

3. Feedforward in the common-mode loop
--------------------------------------

The replica first took its gate voltage from a tap on the vcm2 string. The cmfb bench drives
vcm2 to measure the loop, so the replica opened a second path and voided the figure. The
replica now has its own divider (xrrt, xrrb), a copy of the vcm1 divider in gm1. Both
dividers start at one NMOS gate-source voltage (xmgd) rather than at a bias current into
rppd, because the bias current of the bias block falls by 30% at ss_cold.

4. Transient of the block bench
-------------------------------

tb_gm2 stopped with "timestep too small" at tt while its outputs were shorted for AC through
1 F. The shorting capacitors are now 10 nF.

5. Bias block in the block benches
----------------------------------

tb_gm2 and the integrator fixture (benches/core.inc) now take Gm2's current from the bias
block. The table below gives the figures of `signoff sim` (gm2_swing) and of hand runs of
tb_int1_ac.sp, with the DAC1 cells in their return-to-zero state on v1.

+----------------------------------+---------+---------+---------+---------+
| figure                           | tt      | ss_hot  | ss_cold | ff_cold |
+==================================+=========+=========+=========+=========+
| Gm2, uS (tb_gm2)                 | 298.5   | 259.7   | 277.3   | 346.0   |
+----------------------------------+---------+---------+---------+---------+
| v2 common mode less vcm2, mV     | -16.3   | -65.3   | -59.3   | +22.1   |
+----------------------------------+---------+---------+---------+---------+
| gm2_droop_pct                    | 0.55    | 0.60    | 0.96    | 0.50    |
+----------------------------------+---------+---------+---------+---------+
| Rout1, kOhm (tb_int1_ac)         | 389     | 319     | 420     | 399     |
+----------------------------------+---------+---------+---------+---------+
| A1 = Gm2 Rout1 (tb_int1_ac)      | 116     | 82.5    | 115.7   | 138     |
+----------------------------------+---------+---------+---------+---------+

A1 misses the plan's 110 at ss_hot, because the bias block gives Gm2 13% less than
nominal there and Rout1 falls with the DAC1 cascodes on v1. The v2 common mode moves by
130 mV over the corners, against a ladder whose centre tap stays near 0.637 V (comparator
notes, section 4).

6. Second integrator's trim range
---------------------------------

The trim search on int2 (tools/trim.py, hand runs at each corner) finds Gm2/C2 low at
every code but ff_cold: code 0, the smallest capacitance, gives 34.5 MHz at tt, 28.1 MHz
at ss_hot, 30.9 MHz at ss_cold and 42.6 MHz at ff_cold against 40.8 MHz nominal. The fit
of section 2 of the captrim notes gives about 0.55 cnom of load on each side of v2
(0.65 pF: the compensation cascodes of DAC2, the DAC2 cells, Gm3 and the comparators),
so the bank of C2 would need a fixed part near 0.25 cnom to reach ss_hot. It is left at
the shared 0.64 cnom here.
