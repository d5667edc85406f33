Top-level notes
===============

These are the failures met while closing the whole modulator in
tools/modulator.py, each with its cause and fix.

1. Lost sel updates in the co-simulation
----------------------------------------

A 130-cycle run at tt ran away to code 7 from cycle 41 on. The flash word
was 1111111 there while sel read 0100000, although the RTL gives all ones for
that word (an Icarus run of the RTL gave all ones at pointers 1 to 6). In
that cycle the seven flash bits reached the logic over 15.6 ps, and only the
sel update of the first one reached the analog side; in cycle 39 of the same
run the bits arrived within 2.5 ps and all of sel moved. d_cosim is written
without support for abandoning a timestep, and several input changes inside
one analog step lose all but one output update. The bench now
samples the flash word into the logic at one instant with XSPICE flip-flops
clocked 1.1 ns after the logic clock's rising edge, so the logic sees one
input event a cycle. The delay from the flash to the logic is then set by
that strobe rather than by each comparator, which the R9 margin printed by
the bench (sel_margin_ns) includes.

2. Flash word registered on a transistor clock
----------------------------------------------

The sampler of section 1 was an ideal element between the flash and the
logic, and its 1.1 ns strobe came before the comparator's 1.28 ns decision
near threshold at ss_cold. The logic now registers the flash word itself,
on ckf, the rising edge of ckl delayed by four slow inverters in clkbuf. With
the word in a register, a flash bit that arrives late moves no sel bit, so
the lost updates of section 1 can no longer reach the DAC.

A trial of the chain on clkbuf (tt, ss_cold, ss_hot, ff_cold, from clk's
rising edge) gave 1.06, 1.45, 1.62 and 0.71 ns at L 0.5 um and 2.14, 2.56,
3.21 and 1.46 ns at L 1 um. L 0.8 um places the edge between the latest
decision and the latest edge that still lets sel, 1.0 ns of logic later,
meet the retiming latches before ck falls.

The modulator bench runs the flash on the real ladder, clock and C2 before
its transient, with v2 held 1 mV from the centre threshold and the sign
changed every two cycles, and prints the latest decision after clk
(cmp_decision_ns), the flash clock edge (flash_clock_ns) and their
difference (flash_margin_ns). A first run at tt gave 0.95 ns, 1.63 ns and
0.68 ns; at ss_cold 1.85 ns, 2.03 ns and 0.18 ns (tools/modulator.py,
decision deck alone, schematic).

3. Outer thresholds in a bench with one input node a comparator
---------------------------------------------------------------

A first form of the decision deck gave each comparator its own input nodes
(1 kOhm and 1.17 pF a side, as in tb_comparator.sp) and found the outer
comparators tripping about 18 mV and 20 mV inside their thresholds at tt.
Each input node then took the kickback of one comparator, while the ladder
taps took that of two, and the two pairs of an outer comparator sit at gate
voltages 128 mV apart, so the unequal kicks no longer cancel. With all seven
comparators on one pair of v2 nodes, as in the modulator, comparator 0
tripped between -1 mV and +1 mV of its threshold at tt (static overdrives of
-10, -3, -1, +1, +3, +10 and +20 mV). The deck now uses the shared nodes.
