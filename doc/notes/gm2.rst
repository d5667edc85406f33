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
