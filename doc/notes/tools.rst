Tool notes
==========

The figures below come from tools/ctdt.py and tools/loop.py (ideal model,
no circuit) and differ from the estimates that the design was planned with.
Each is covered by a test in tests/test_ctdt.py or tests/test_loop.py.

1. Leak of the first integrator
-------------------------------

The design review (finding R6) estimated the half-scale error of a finite
first-integrator gain A1 at about 55%/A1 FS. The exact mapping does not
reproduce that figure. The leak is v1/(A1 tau), and tau must be the time
constant that belongs to the definition of A1, as listed in the table below
(the 1/A1 scaling holds within 2% from A1 = 30 to 1000).

============================  ==============  ===========  ============
gain definition               tau (cycles)    error x A1   A1 = 110
============================  ==============  ===========  ============
Gm1 Rout1 (mapping default)   C1/Gm1 = 3.17   27% FS       0.25% FS
Gm2 Rout1 (architecture)      C1/Gm2 = 5.28   16.4% FS     0.15% FS
============================  ==============  ===========  ============

The time-stepped loop agrees with the mapping within 4% at A1 = 30 and 110.
With Gm2 Rout1 of 110 the leak stays inside the 0.30% corner budget.

2. Uncorrected input coefficient
--------------------------------

With b1 = (k1/2)/0.98716 the mapping gives a DC gain of 0.99421 and the
loop reads 0.4970 over 4000 codes at half scale, slightly below the 0.4973
that was estimated. The corrected b1 c = 1.00106 reads 0.49986.

3. Residue of the 64-code window
--------------------------------

From a zero start the ideal loop at exactly half scale settles into a
pattern of period 4 (codes 5, 5, 5, 6), so codes 65 to 128 read 0.5000 with
no residue, against the 0.79% that was estimated. One code step in a
64-code window is 0.446% FS, so the window rounds small errors: an input of
0.505 also reads 0.5000 (residue 0.50%), and an input of 0.51 reads 0.5089.

4. Time step of the modulator transient
---------------------------------------

With the XSPICE bridges and d_cosim in the deck, ngspice lowers trtol from 7
to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in
the log), which nearly doubles the time points: 7949 points for 40 cycles at
tt against 4422 with trtol 7 (set xtrtol=7). A cap of 200 ps on the time step
in place of 100 ps saved only 8%, so the step is set by the truncation error
and not by the print step. The 40-cycle runs (tt, 2026-12-21, the same cells,
side by side) took 402 s of wall time with trtol 1, 231 s with trtol 7 and
214 s with trtol 7 and the KLU solver. Over the first 27 cycles v1 and v2
moved by 1.3 mV or less between trtol 1 and 7.

trtol 7 was not kept. With it and KLU, a 130-cycle run at ss_cold stopped at
682 ns with "timestep too small" after a singular-matrix warning at the
V-to-I's node nr. Without KLU the 130-cycle runs at tt and ss_cold finished
(666 s and 653 s of CPU), but both 578-cycle spectrum runs stopped the same
way, at 951 ns (tt) and 1276 ns (ss_cold). The decks therefore keep trtol 1
and ngspice's default solver. The decision deck now runs beside the
transient on a core of its own, which takes its 2.7 minutes off the bench's
wall time.

5. Block runs shared between benches
------------------------------------

The model bench, model_match and the modulator bench run several of the same
decks at a corner: the two trim searches, the decision decks at 1 mV and
0.1 mV, and model_match repeats every block run of the model bench. A shared
deck (spicerun.start with shared set) now runs once for a build. Its key is
a digest of the deck with every included file put in place and comment lines
left out, with the simulator's .spiceinit, so two benches whose header and
cell files lie in their own folders but hold the same text share a run, and
any other difference runs again. The kit's model files enter the key by
their path and section only, so after a kit update build/run/shared must be
emptied (a clean clone starts without it). The run goes in build/run/shared/KEY.work,
under a lock on KEY, and is renamed to KEY once it has finished without an
error; a second bench that asks for the same key waits on the lock and
copies the files. A failed run leaves no entry, so the next bench runs it
again and fails on its own. A shared deck may include only absolute paths,
because it runs in a folder of its own. The modulator bench's decision decks
now take seven cycles, as the model's do, so the two benches share them.

model_match also runs the trim searches first and starts its transient
before the other block runs, which then go beside it.
