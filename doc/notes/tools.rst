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
