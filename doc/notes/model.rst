Behavioural model
=================

1. Equations
------------

The model (model/hodrin.py) holds the Gm-C loop in physical units. With
v1 = v1p - v1n and v2 = v2p - v2n, each integrator obeys the state equation
of one side:

.. code-block:: text

    C1 dv1/dt = i_gm1(u) - i_gm3(v2) - g1(v1) v1 - i_dac1(t)
    C2 dv2/dt = Gm2 v1               - g2(v2) v2 - i_dac2(t)

A linear transconductor gives i = Gm x (differential input), so the
unity-gain frequency of the trim search is Gm/(2 pi C). The leaks are kept
as g T / C, the leak per cycle that int_leak prints. Each cycle is cut into
16 sub-steps with the input held over each and stepped by fourth-order
Runge-Kutta. With the physical values of tools/ctdt.py's coefficients the
model gives the same codes as the exact stepping of tools/loop.py over a
300-cycle sine and the same v2 at every edge within 1 uV.

The flash samples v2 at each rising edge against seven thresholds,
(k - 3) times the tap step plus the offset of comparator k. The flash word
goes to the DWA reference (tools/dwa_ref.py), which gives the output code
and the cells of both DACs. Each DAC drives its cells' current I (2n - 7)/7
for code n in a pulse that ends at the next rising edge, weighted by each
cell's own units. A sub-step that an edge cuts carries the share of the
pulse that falls in it, so the charge of a moved edge is exact.

The nominal values are those of the architecture's first-cut table:
Gm1 0.4993 mS, C1 9.9 pF, Gm2 300 uS, C2 1.17 pF, Gm3 12.9 uS, DAC1 294 uA,
DAC2 98 uA and a tap step of 42.86 mV differential, with an input full
scale of 0.3 V peak differential. They give c g = 0.01305, c k1 = 1.983,
k2 = 3.490 and c b1 = 1.0103, within 1.5% of the mapping's coefficients, and
an ideal peak SQNR of 67.2 dB at -2 dBFS (bin 37 of 8192 codes) against
67.3 dB from tools/loop.py.

2. Impairments
--------------

Each impairment is switched on alone or with the others
(model/corner.py). The table below lists what each one changes and the block
run or record that it comes from.

==========  ===========================================================  =============================================
impairment  model element                                                source
==========  ===========================================================  =============================================
spread      Gm1/C1 and Gm2/C2 at the picked trim codes, Gm3, C1 and C2   trim search of both integrators (trim.py,
                                                                         trim.pick), node capacitances of int_leak,
                                                                         Gm3 sweep
reference   DAC1 and DAC2 full scale, tap step                           operating point of V-to-I, ladder and DAC
                                                                         cells
leak        g1(v1) and g2(v2)                                            int_leak, leak per cycle at each point of
                                                                         the swing
gm1_hd3     normalised transfer of Gm1                                   DC sweep in the gm1_hd3 configuration
gm3         normalised transfer of Gm3 over +-0.3 V                      DC sweep in the tb_gm3 configuration
offsets     seven comparator offsets and Gm1's input offset              typed-in sigmas, seeded draws
decision    a comparator within the overdrive limit keeps its bit        decision deck at 0.1, 1 and 10 mV
pulse       DAC1 and DAC2 widths (charge over cell current)              tb_clkbuf
mismatch    unit errors, three units a DAC1 cell, one a DAC2 cell        typed-in sigma, seeded draws
noise       input-referred thermal and flicker noise                     .noise of the integrators, an estimate
jitter      2 ps rms on both edges of each pulse, both DACs alike        seeded draws
==========  ===========================================================  =============================================

The trim search's unity-gain frequencies give Gm1/C1 and Gm2/C2 at the
code that trim.pick takes. C1 and C2 at that code are the node
capacitances that int_leak reads at code 1, scaled by the frequency ratio
of the two codes, and the leaks are rescaled to that capacitance.

int_leak gives the local conductance at each point of the swing, so g(v)
is the integral of that leak from zero over v. Between points the local
leak is interpolated linearly, and beyond the outer points g(v) holds its
last value.

Gm1's transfer comes from a DC sweep of the input over +-0.36 V with v1
held across about 200 Ohm of rppd, so v1 stays within 20 mV and the sweep
reads the input stage alone. Gm1's output conductance against the swing of
v1 is already in g1(v1). Both transfers are normalised to a slope of 1 at
the origin by a fifth-order fit over +-0.3 V, and Gm3's own slope is its
transconductance.

The mismatch sigmas come from the CI sign-off run of 2026-12-21
(revision 309c126). The model bench types them in and does not simulate
them. The offsets bench gave them with 30 fixed seeds at tt, and dac_match
gave the unit sigma with 30 samples on the extracted array.

==============  ============
block           sigma
==============  ============
Gm1, input      2.75 mV
comparator 0    20.1 mV
comparator 1    14.3 mV
comparator 2    13.9 mV
comparator 3    16.0 mV
comparator 4    14.3 mV
comparator 5    13.6 mV
comparator 6    16.9 mV
DAC unit        0.223%
==============  ============

The decision time t against overdrive is fitted as t0 + tau ln(1/overdrive)
from the centre comparator's latest decision at three overdrives, and the
overdrive limit is where t reaches the flash register's clock ckf. Below it
a comparator keeps its previous bit, so the output code and both DACs carry
the same bit.

3. Noise estimate
-----------------

ngspice has no periodic noise analysis, so the noise is an estimate from
.noise with the sparse solver. The integrators run as in the trim search
(benches/core.inc, hodrin_core) with the DAC switches held in
return-to-zero, and ngspice refers the noise at v1p - v1n to the input.
That covers Gm1 and its degeneration, the DAC1 cascodes and keep-alive
sinks, the compensation's keep-alive sources and Gm3, which feed v1 in both
halves of the cycle. The source and reference resistors of the bench are
noiseless.

The DAC1 units and the compensation sources feed v1 only in the pulse half.
A second circuit in the same deck holds the outputs of seven DAC1 cells and
the DAC1 compensation behind 1 Ohm each, on a V-to-I of its own, and its
differential current noise is taken in the pulse state (code 4) less the
return-to-zero state. A 50% pulse keeps a quarter of that density at each
frequency and folds a quarter of its white level into the band. The same
deck's AC responses to the input and to a current on v1 refer it to the
input. The model adds the sum to its input as one seeded value a cycle with
that density.

4. Results
----------

The model bench is `signoff sim signoff/hodrin.toml model --corner X`
(tools/model_bench.py). It runs its blocks two at a time through the
corner's header and cell netlist, sweeps the input from -12 dBFS to 0 dBFS
in 1 dB steps (bin 73 of 8192 codes after 256 settling codes, 1.426 MHz)
with every impairment, and at the peak amplitude runs each impairment
alone. The block figures below come from the runs at tt and ss_hot of
2026-12-21, schematic except the extracted DAC array.

==================================  ================  ================
figure                              tt                ss_hot
==================================  ================  ================
trim codes C1, C2                   1, 1              0, 0
Gm1/C1 unity gain (MHz)             8.53              8.10
Gm2/C2 unity gain (MHz)             39.74             35.50
C1, C2 at the code (pF)             9.25, 1.16        8.55, 1.13
Gm3 (uS)                            12.99             11.30
int1 leak, outer point (per cycle)  0.0044            0.0066
int2 leak, outer point (per cycle)  0.064             0.092
Gm1 HD3 at -3 dBFS, DC transfer     -66.8 dBc         -67.0 dBc
tap step (mV)                       42.73             42.65
DAC1, DAC2 full scale (uA)          296.1, 98.7       267.8, 89.2
DAC1, DAC2 width (ps)               3181.8, 3182.5    3183.0, 3153.5
flash clock ckf after clk (ns)      0.897             1.393
decision tau (ps)                   29.6              62.8
overdrive limit (uV)                67.5              463
input noise at 1 MHz (nV/rtHz)      52.7              59.8
input noise in band (dBFS)          -65.2             -64.1
==================================  ================  ================

The SNDR budget at the peak amplitude follows, each impairment alone on the
nominal loop, then all together. The ideal loop's record reads 66.6 dB to
68.7 dB over 20 start phases at -2 dBFS, so differences of about 1 dB
between single records are not significant.

====================  =========  =========
SNDR (dB)             tt         ss_hot
====================  =========  =========
ideal loop            67.7       67.7
spread                68.1       66.8
reference             68.0       66.9
leak                  63.3       58.8
gm1_hd3               63.1       63.3
gm3                   67.3       67.2
offsets               64.2       64.2
decision              68.7       68.3
pulse                 67.2       68.1
mismatch              67.2       67.2
noise (estimate)      61.5       60.5
jitter                66.1       66.1
all, peak             58.0       55.4
peak amplitude        -2 dBFS    -2 dBFS
====================  =========  =========

At tt the model meets the specification's 57 dB and misses the 60 dB
stretch row. At ss_hot it misses 57 dB. The largest terms there are the
second integrator's leak, 0.092 per cycle at 0.27 V of v2 against 0.024 at
zero, and the input noise of the integrators, whose largest sources in the
.noise run at tt are the current sources inside Gm1 (its PMOS fold and
common-mode sources and its NMOS tails).
The block runs took 868 s of CPU at tt and 889 s at ss_hot, and the sweep
41 s and 44 s. A second run at tt gave the same SNDR figures to the last
digit.

5. Use by other benches
-----------------------

Model.run(u, cycles, state) runs the model on an input in volts
differential, one value a cycle or a sub-step, from a given state (zero by
default), and returns the codes, v1p - v1n and v2p - v2n at every sub-step
edge and the state at the end. sine() gives that input from an amplitude,
a frequency and a start phase. sndr_spread() gives the SNDR of one
record over 20 or more start phases. tools/model_bench.py measure() runs
the block runs of the corner and returns the corner's figures, from which
Corner.parameters() builds the model.

6. What the model leaves out
----------------------------

The following are not in the model: Gm2's distortion, the comparators'
threshold gain from the common mode of v2 (0.92 in the comparator notes),
kickback, the delay of the pulse edges after the clock, the common mode
of v1 and v2, and the noise of the second integrator. The compensation
widths are printed but act on the common mode only, which the model does
not hold.

7. Failures met
---------------

7.1 Model against transistors before the loop had started
.........................................................

model_match first compared cycles 40 to 104. In the CI run of revision
52d5062 (2026-12-21) it read 2.15%, 1.57% and 2.97% at tt, ss_hot and
ff_cold but 20.89% at ss_cold, where the transistors' v1 rms was 108.6 mV
against the model's 85.9 mV. A look at that run's own waveform showed the
cause: at ss_cold the codes overload from cycle 28 to 51 (seven, then zero
for eleven cycles), the ladder's centre tap stands at 0.542 V of its 0.637 V
at cycle 40, and three sel moves in the window come after ck falls, by up to
65 ps, because the replica flash clock follows the slow ladder (flash clock
notes, section 3). Over cycles 40 to 56 the rms is 173.8 mV and over 56 to 72
and 88 to 104 it is 52.3 and 53.5 mV. The window now starts at cycle 64, as
the DC bench's does, and the transient runs 130 cycles.
