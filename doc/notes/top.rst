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
