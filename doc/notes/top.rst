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

4. Common mode after power-up
-----------------------------

The modulator bench read a common-mode swing over codes 65 to 128 of 9.9,
43.6, 144.8 and 2.5 mV pp on v1 and 39.1, 101.6, 214.9 and 44.0 mV pp on v2
(tt, ss_hot, ss_cold, ff_cold). Within one cycle the ripple is far smaller.
At ss_cold, from cycle 80 on, it is 4.9 mV pp on v1 and 22 mV pp on v2. The
swing is the tail of the start-up. At ss_cold v1 stays below 0.3 V until
cycle 33, rises to 0.87 V at cycle 49 and settles at 0.59 V near cycle 77,
and v2 moves the other way. The same sequence ends near cycle 60 at tt.

A block run shows the same sequence with the loop open. It is the int_leak
circuit with the supply ramp of the modulator bench and both differentials
held at zero by floating sources (ss_cold, 78 cycles, hand run). Gm1 stays
off until its line vbp has been pulled down from vdda, because xmn1 slews
the fold gates with 160 uA (about 45 pF, 0.46 V, until cycle 33). The DAC1
cells already sink while the compensation's cascode line vcpc is still
settling, so v1 falls to near ground meanwhile. When the fold sources turn
on, the sinks are not yet carrying their current. Their gate line nbs is
charged from a 5 uA reference (about 1.6 pF, final 0.38 V near cycle 63) and
the cascode boosters slew gkp with their 5 uA tails (about 2.2 pF, 0.45 V
at cycle 78). The fold sources then drive v1 up to the triode edge of the
PMOS cascodes, and the common-mode loop, which acts on only 120 uA of the
fold current, cannot hold it there.

Each of these lines must settle in a fraction of the 400 ns before code 65,
so its feed follows from I = C dV / t. A copy of gm1 with booster tails of
20 uA (2.2 pF, 0.48 V, 60 ns), an nbs reference of 40 uA and a vbp feed of
320 uA, with the nbs and vbp diodes scaled to keep their density, settled v1
at 0.590 V by cycle 45 in the same run, and held v1 and v2 within 0.2 mV from
cycle 48 to cycle 69. It costs about 0.23 mA. These sizes are now in gm1
(gm1 notes, section 12). With them, `signoff sim` gave gm1_hd3 -54.41 dBc at
ss_hot (-54.64 before), cmfb1_phase_margin 61.3 deg at ff_cold and
powerdown_current 1.81 uA at tt and 85 C, with the first cascoded Gm2 in the tree,
whose cascode line later took its own replica (gm2 notes, section 7). The sign-off figures of this
revision are in the README.
