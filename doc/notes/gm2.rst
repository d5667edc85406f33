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

These readings came from the search with 936 Ohm across v2, which reads about 16% low
(captrim notes, section 4). With about 94 kOhm, the int2 searches of the sign-off run of
2026-12-21 (schematic) read 40.67, 32.90, 35.34 and 50.77 MHz at code 0 (tt, ss_hot,
ss_cold, ff_cold), so tt is now nominal at code 0 and ss_hot and ss_cold stay slow.

7. Cascoded Gm2, withdrawn
--------------------------

int2_leak reads about 0.12 per cycle against 0.03. An operating point of Gm2
alone (hand run at tt) gave 24.5 uS of output conductance a side: about 16.6 uS
from the degenerated pair (gds of 101 uS over 1 + (gm + gds) R = 6.1) and about
9.5 uS from the L = 1 um output sources. A longer pair lowered its share by 16%
to 35% only, so both sides were cascoded. PMOS cascodes sat below xmf and xmq
with their gate 10 uA x 22 kOhm below vdda. NMOS cascodes sat above the pair
with their gate line rebuilding twice the pair's source voltage from an eighth
of the replica current, so the pair kept its own source voltage across it at
every corner. The replica took vcm1 from Gm1, and the common-mode reference of
Gm2 and of dump buffer 2 was the ladder's centre tap t3. C2's fixed part fell
to 0.80 pF, so that code 1 gave 1.17 pF over the 0.54 pF of devices on v2.

On the block benches this version met its rows. `signoff sim` gave int2_leak
0.021, 0.024, 0.013 and 0.028 per cycle (tt, ss_hot, ss_cold, ff_cold),
gm2_droop_pct 0.69%, 1.32%, 1.24% and 0.52%, and cmfb2_phase_margin 48.9 deg
or more. Three attempts went before it, all hand runs of a Gm2-only deck. A
fixed cascode drop from the bias current put the pair drains anywhere from
0.32 V to 0.47 V over the corners. With 5/8 of the source voltage across the
pair the droop read 16.5% at tt, and with 7/8 of it 2.8% at ss_hot.

The whole modulator then failed. From power-up with a half-scale input the
codes sat at 3 and 4 while v1 went to its rails (0.96 V and 0.15 V) and both
sides of v2 stayed near 0.45 V, 0.19 V below t3. At ss_cold the loop never
left that state (DC error 50% FS over codes 65 to 128), and at tt it left it
near code 80 (8.5% FS). The same failure showed with the former gm1, and with
the former clkbuf and dacpcomp, and did not show with the former Gm2 (hand
runs of tools/modulator.py at ss_cold, 2026-12-21). Gm2 alone, with its
inputs held at 0.964 V and 0.150 V and t3 from the real ladder, gave 1.08 V
and 0.18 V at its outputs (operating point at ss_cold), so the block alone
does respond.

A 70-cycle run at ss_cold that saved Gm2's inner nodes showed the cause. The
replica branch and the NMOS cascode line feed each other: the line vbn
takes its current from a copy of the replica's PMOS diode rd, and the
replica conducts only through its own cascode, whose gate is vbn. After
power-up both stayed off. At cycle 69 vbn sat at 0.151 V against about
0.76 V in the operating point, rd at 0.902 V (1.08 V supply), and both pair
drains near 0 V, so the pair had no path to the outputs and the loop ran
open while v1 went to its rails. The operating point finds the conducting
state, so the block benches, which start from it, never showed this.

A start-up device was tried: an NMOS from vdda to vbn with its gate on rd,
which conducts only while rd sits near vdda, with a PMOS switch that opens it
in power-down. With it powerdown_current read 1.81 uA at tt and 85 C,
gm2_droop_pct 1.32% at ss_hot and cmfb2_phase_margin 48.9 deg at ff_cold,
but the operating point of the int_leak bench at ss_cold no longer
converged ("timestep too small" in the transient operating point). No
whole-modulator run with it finished in the time left, so the cascoded Gm2
stays withdrawn and int2_leak stands open.
