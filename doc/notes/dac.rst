DAC notes
=========

The unit current sources of both DACs sit in one array (dacarray, 28 units
of 8 um by 10.4 um at gm/ID 6, with 26 dummies). A DAC1 cell joins three
units on its node ns and a DAC2 cell one. Each cell (daccell) steers ns with
three NMOS switches, and above each switch a cascode (gate vcdac) goes to
outp, outn or the dump node. The cascode drains therefore stay on their own
output, and the switched nodes (ns and the three cascode sources) are
shielded from the integrators. Every cascode source carries a keep-alive
sink of a quarter of the cell current (gate vgdac), so an idle cascode stays
on and its source moves by about 60 mV between the on and idle states.

The pulsed PMOS compensation (dacpcomp) sources half the full scale into
each side during the pulse and into the dump node in the return-to-zero
half. On each side the source (L = 1 um, gate vgpc) feeds a pulse switch and
a dump switch, and each switch feeds its own cascode (L = 0.35 um, gate
vcpc) to the output or to the dump node. A dummy switch of half the width,
gated by the opposite clock, sits on each cascode source and cancels the
switch's clock charge (section 10). PMOS keep-alive sources on the
cascode sources balance the NMOS keep-alive sinks, so the integrators'
common-mode loops and the dump buffers carry none of it. Their gate line
(vgkeep, vgkeep2 for DAC2) comes from copies of the sinks in the V-to-I
(section 13), and the source lines from full-size units in the array's ring
(section 12). A side carries 3.5 cells, so

    Ika(output) = 7 Icell / 4 = Iside / 2,   Ika(dump) = Iside / 4 per side.

DAC1 runs dacpcomp with units=3 on vgpc, vcpc and vgkeep, DAC2 with
units=4 on vgpc2, vcpc2 and vgkeep2 at 49 uA a side, so its sources run in weak inversion with
about 0.13 V across them. A one-stage buffer with a 1 pF reservoir holds
each dump node near vcm. Figures are from schematic runs of int_leak.sp,
tb_dumpbuf.sp, tb_dac.sp and dac_match.sp.

The daccell pins are listed below in order.

=========  ==================================================================
pin        meaning
=========  ==================================================================
outp       positive integrator node (v1p or v2p)
outn       negative integrator node (v1n or v2n)
dump       dump node of the same DAC
ns         the cell's unit drains in the array
sp         steer to outp, high during the pulse for sel high
sn         steer to outn, high during the pulse for sel low
sd         steer to dump, high in the return-to-zero half
vgdac      unit gate line, biases the keep-alive sinks
vcdac      cascode gate line
vssa       analog ground
=========  ==================================================================

The dacpcomp pins are listed below in order.

=========  ==================================================================
pin        meaning
=========  ==================================================================
vdda       analog supply
outp       positive integrator node (v1p or v2p)
outn       negative integrator node (v1n or v2n)
dump       dump node of the same DAC
vgpc       source gate line (vgpc for DAC1, vgpc2 for DAC2)
vcpc       cascode gate line (vcpc for DAC1, vcpc2 for DAC2)
vgkeep     keep-alive source gate line (vgkeep for DAC1, vgkeep2 for DAC2)
ck         clock, the pulse switches conduct while it is low
ckb        inverted clock, the dump switches conduct while it is low
=========  ==================================================================

The schematic figures below come from the int_leak and dumpbuf benches
(sign-off tool, signoff sim at each corner). The leak is the conductance
per side times T over the node capacitance per side at trim code 1, with
Gm, Gm3, captrim, the DAC cells, the compensation, the dump buffers, the
flash on v2 and the real clock path switching codes 3 and 4 in turn.

The figures below were run (2026-12-21) with the cascoded Gm2 and the C2
of 0.80 pF, before Gm2's cascode line took its own replica (gm2 notes,
section 7). The sign-off run's figures of the present circuit are in the
README's tables.

=========================================  ======  =======  =======  =======
figure                                     tt      ss_hot   ss_cold  ff_cold
=========================================  ======  =======  =======  =======
int1_leak, per cycle                       0.0041  0.0055   0.0033   0.0046
int2_leak, per cycle                       0.021   0.024    0.016    0.026
conductance on v1, per side (uS)           6.11    8.96     5.19     6.22
conductance on v2, per side (uS)           3.94    4.87     3.06     4.70
v1 capacitance, trim code 1 (pF)           9.27    10.10    9.96     8.49
v2 capacitance, trim code 1 (pF)           1.17    1.26     1.21     1.14
v1 common-mode ripple (mV pp)              4.7     4.8      10.0     4.4
v2 common-mode ripple (mV pp)              27.9    25.1     27.6     32.2
dump1 mean (V)                             0.652   0.626    0.592    0.670
dump2 mean (V)                             0.647   0.639    0.627    0.652
dump1 buffer phase margin (deg)            90.4    93.5     90.6     88.4
dump2 buffer phase margin (deg)            88.4    90.8     88.9     86.3
=========================================  ======  =======  =======  =======

The dump buffer figures come from tb_dumpbuf.sp, where each buffer drives
its DAC's seven dump cascodes and the two compensation dump cascodes in the
return-to-zero state, biased from the bias block and the V-to-I. tb_dac.sp
at tt (hand run, 100 ns from the operating point) reads a DAC1 step of
38.1 mV against 39.8 mV for 9.9 pF, 3.7 mV pp of common mode on v1 and
30.2 mV pp on v2, 23.9 mV pp on dump1 and 52.3 mV pp on dump2, and 703 uA of
compensation supply (392 uA of compensation and 294 uA of keep-alive). Its
static part gives 2.6 MOhm for one DAC1 cell and 0.78 MOhm a side for the
DAC1 compensation at tt, and a current loss under 0.21% at the window edges
for every cell and compensation.

1. Unit sigma near the limit
----------------------------

dac_match.sp at tt (30 samples) gave 0.392% with a 3.4 um by 0.5 um cascode
and 0.27 V across the source device. The source device sat at the knee of
its output curve (0.066% per mV of drain voltage), so the 3 mV threshold
spread of the small cascode moved the unit current by 0.2%. The cascode is
now 5.1 um^2 and the cascode line leaves 0.29 V across the source device.

2. Compensation output resistance
---------------------------------

tb_dac.sp at tt gave 173 kOhm per side for the uncascoded DAC1
compensation, so it dominated the output resistance on v1. A cascode biased
from vgpc itself gave 230 kOhm, because the source then ran in triode. The
sources are now cascoded from their own line vcpc, made by a diode under a
resistor so the source keeps about 0.19 V at every corner. With the cascode
at L = 0.5 um, tb_dac.sp at ss_hot gave only 0.56 MOhm per side, because the
source (gm/ID 14) at 0.16 V is at the knee of its output curve there. The
cascode at L = 1 um and 0.19 V across the source give the figures below.

3. Dump buffer margin
---------------------

tb_dumpbuf.sp at tt gave 29 deg of phase margin for the first two-stage
buffer with a 0.15 pF Miller capacitor and a 5 kOhm nulling resistor. It
was raised to 74 deg with 0.34 pF and 10 kOhm before the buffer was
replaced (section 5).

4. DAC2 compensation at the top of v2
-------------------------------------

tb_dac.sp at ss_cold showed the first DAC2 compensation losing 8.2% of its
current with v2 at 0.90 V against 0.66 V, because only 0.14 V was left
across its source. Sharing DAC1's cascoded lines made it worse (2.3% at
ss_cold, 5.6% at ss_hot), because three devices do not fit in 0.18 V at the
density DAC1 needs. DAC2 now has its own lines, which leave its sources
about 0.11 V, and its compensation is four unit sizes wide so the sources
run in weak inversion. At units=3 it still lost 1.3% at ss_hot.

5. Dump node swing
------------------

tb_dac.sp at the four corners gave 140 mV to 210 mV pp on dump1 with the
first buffer (a 20 uA class-A sink under a PMOS drive), and 250 mV at tt once
the wider cascoded compensation switches were in. The switch charge of each
clock edge kicked the node by up to 175 mV, and the fixed sink pulled it back
far more slowly than the drive pushed. The buffer is now one stage (30 uA
tail) driving the node directly with a 1 pF reservoir as its dominant pole,
so it sinks and sources up to 30 uA, and the compensation dump switches
were made 4 um per unit. tb_dac.sp then gave 36 mV to 75 mV pp on dump1 over
the corners of the first cut. With the switches below the cascodes the
dump switches no longer touch the dump node and are sized as the pulse
switches, and the dump node only has to keep the dump cascodes saturated.

6. Switched cascode drains leak the integrators to the dump node
-----------------------------------------------------------------

In the first cut the switches followed the cascodes, so the cascode drains
of dacpcomp and the common nodes of the NMOS cells were carried between
each integrator node and the dump node every cycle. Each carried C (v - vdump)
per cycle, a conductance of C f to the dump node. A clocked run of DAC1's
compensation at tt moved 3.8 uA a side with its outputs 0.1 V from the dump
node, about 38 uS a side on v1 (0.024 of v1 per cycle). DAC2's compensation,
four units wide on C2, gave about 50 uS and 0.27 of v2 per cycle, a pole
inside the band.

The switches now sit below the cascodes in both the cells and the
compensation, with a keep-alive current in every idle branch. The charge
that a cascode source takes when its branch turns on is returned when it
turns off and does not depend on the output voltage, so it leaves no leak.
A static breakdown at tt (operating point and a 1 kHz admittance per block,
hand run) gives per side on v1 0.74 uS for Gm1, 0.44 uS for Gm3, 3.2 uS for
the DAC1 cells and 0.59 uS for the compensation, with the unit drains at
0.30 V. The unit was then in the knee of its output curve (5.4 uS at 14 uA),
and vcdac now puts the unit drains near 0.35 V (vtoi notes, section 10).
The clocked int_leak bench gives the figures in the table above.

On v2 the same breakdown gives 25 uS a side for Gm2, against 1.1 uS for the
DAC2 cells, 0.2 uS for the compensation and nothing measurable for the flash
at DC. int2_leak is therefore set by Gm2's output resistance (about 40 kOhm a
side, an uncascoded pair and PMOS loads), and it missed the 0.03 row at
every corner by a factor of about 4. The DAC side of v2 adds about 1.5 uS,
0.007 per cycle. Gm2 is now cascoded on both sides, which brought int2_leak under 0.03 at
every corner (table above, and gm2 notes, section 7).

The int_leak bench holds each integrator's differential voltage with a
floating source, so the common mode stays with its own CMFB, and takes three
runs from the operating point. A step inside one run left a slow tail from
Gm1's cascode boosters for more than ten cycles (0.77 to 0.49 uA), so each
value of dv has its own run. The node capacitance comes from the same
sources' admittance at 5 MHz, so it includes every load on the node. With
the trim code 1 of the current captrim it reads 9.26 pF a side on v1 and
1.32 pF a side on v2 at tt. A breakdown of v2 at tt with the earlier captrim
(hand run) put about 0.3 pF of it in the L = 1 um compensation cascodes,
0.13 pF in Gm2, 0.08 pF in the cells and 0.02 pF in the flash; the cascodes
at L = 0.35 um took about 0.2 pF off.

7. Compensation current high while its lines settle
---------------------------------------------------

tb_dac.sp at tt (100 ns from the operating point) read 430 uA of
compensation supply against 392 uA, which left 56 mV of offset on dump1
and 21 mV pp of common mode on v2. The first clock edges pull vgpc down by
about 13 mV and vcpc by tens of millivolts, and both lines recover with
tens of nanoseconds. The same deck run for 300 ns read 397 uA, 45 mV pp on
dump1 and 31 mV of offset at cycles 44 and 45. The figures in the table are
from the 100 ns deck, so they carry this settling. The dump buffer's
one-stage output moves about 4 mV per microampere of mismatch current, so
the offset follows the excess current.

8. Common-mode ripple from the keep-alive swing
-----------------------------------------------

The first version with the switches below the cascodes kept the
compensation cascodes of the first cut (L = 1 um, 140 um per unit). Their
gate area sits on the switched cascode source, and on DAC2 the 2.6 pF
settled with about 1 ns after each edge. A clocked run at tt (DAC2 with
codes 3 and 4 in turn, hand run) read 56 mV pp of common mode on v2. The
charge that the PMOS cascode sources give up at the end of the pulse was
not matched by the NMOS cascode sources, which are far smaller. At L = 0.5
um the run read 30 mV pp, and at L = 0.35 um (same W/L) 21 mV pp, with
dump2 at 37 mV pp. The int_leak bench, with the flash's kickback, reads
17.8 mV to 37.1 mV pp on v2 over the corners, so ff_cold missed the 30 mV of
the design review. Most of the remaining charge came from the pulse switches
themselves (section 10).

9. Compensation replica with a keep-alive source
------------------------------------------------

The first replica of a dacpcomp side in vtoi included a keep-alive source
beside its source device. The replica units' 56 uA was then shared between
the two, and vgpc set the compensation 32% low (99.5 uA against 147 uA a
side for DAC1, operating point at tt). The replica has no keep-alive source
now, and its cascode is sized for the density of the cell's output cascode.

10. Clock charge of the compensation pulse switches
---------------------------------------------------

A clocked hand run at tt (int_leak circuit with a series source at every
output cascode drain, codes 5 and 6 in turn, both differentials held at
zero) read 25.0 mV pp of common mode on v2 and 3.3 mV pp on v1. Each edge of
ck moved the compensation cascode source yp by about 38 mV before the
current changed (1.065 V to 1.104 V when the pulse ended, 1.027 V to
0.990 V when it began), through the channel and overlap charge of the pulse
switch. The cascode passed that charge to v2, so the net charge into v2 was
+36 fC in the nanosecond after the pulse and -43 fC after its start.

Each cascode source now carries a dummy switch half as wide as the pulse
switch, with source and drain tied and its gate on the opposite clock, so
its channel and overlap charge cancel those of the switch. The same run then
read 8.9 mV pp on v2 and 4.5 mV pp on v1. The edges of DAC1 are now set by
its NMOS cells, which settle more slowly than its compensation.

With the flash clocked in the same deck, v2 read 27.7 mV pp before the
change and 26.2 mV pp after it. The comparators move v2's common mode by
about 20 mV when they start to evaluate and back when they reset, and the
DAC's edge charge had partly cancelled that step at the start of the pulse.
The flash's kickback now sets the ripple on v2.

The int_leak bench with the first cascoded Gm2 (schematic, hand runs of the
sign-off deck with the previous dacpcomp) read 42.9 mV pp on v2 at ff_cold
and 22.2 mV pp at ss_hot without the dummies, against 32.2 mV pp and
25.1 mV pp with them (table above). The worst corner is therefore 10.7 mV
lower, but ff_cold still misses the 30 mV of the design review, and the
remaining ripple comes from the comparators.

A first attempt matched the edges the other way, with 120 fF on each NMOS
cascode source of DAC2 (18.2 mV pp in the same run). It was dropped because
an idle branch then recovers on its 3.5 uA keep-alive current with about
2 ns, so part of a pulse's charge would reach the integrator in the next
cycle.

The common-mode ripple of these hand runs is listed below. They are schematic
runs with the uncascoded Gm2 and 1.17 pF for C2.

=============================  ======  ===========  ===========
deck                           corner  v1 (mV pp)   v2 (mV pp)
=============================  ======  ===========  ===========
cm_tt, without dummies         tt      3.3          25.0
cm2_tt, 120 fF on DAC2 cells   tt      3.3          18.2
cm3_tt, dummy switches         tt      4.5          8.9
cmf_tt, no dummies, flash on   tt      3.1          27.7
cm3f_tt, dummies, flash on     tt      4.6          26.2
=============================  ======  ===========  ===========


11. Pulse width as charge
-------------------------

A DAC pulse enters the loop as the charge that a cell delivers, so the clock
buffer bench (benches/tb_clkbuf.sp) reads each pulse as charge over current.
A 0 V source is placed in series with the pulsed output of cell 0 of each DAC
(outp, with sel0 held high) and with the positive output of each
compensation source. Each cycle is integrated from 0.55 ns before ck falls
to the same point a cycle later, less a baseline. The baseline is the mean
current over 0.8 ns to 0.3 ns before ck falls, late in the return-to-zero
half, taken at both ends of the cycle and averaged. The width is that charge
over the plateau, which is the mean current over 0.5 ns about the middle of
the pulse less the same baseline. Cycles 3 to 6 are averaged, as for the
clock edges. The row dac_pulse_width reads the DAC1 cell and
dac2_pulse_width the DAC2 cell, both against 3115 ps to 3135 ps. The
compensation widths are printed beside them and are not rows.

The figures below come from `signoff sim signoff/hodrin.toml clkbuf` at tt
and ss_hot (schematic, 2026-12-21), with the bench's clock starting low.
They carry a transient of the gate line (section 12), so they are kept only
as the record of that run.

=====================================  ========  ========
figure                                 tt        ss_hot
=====================================  ========  ========
ck low phase at vddd/2 (ps)            3126.3    3121.0
DAC1 cell width (ps)                   3181.8    3182.9
DAC2 cell width (ps)                   3182.5    3153.5
DAC1 compensation width (ps)           2927.3    2923.7
DAC2 compensation width (ps)           3029.9    3003.8
DAC1 cell charge (fC)                  147.1     136.2
DAC1 cell plateau (uA)                 46.2      42.8
DAC2 cell charge (fC)                  49.2      45.4
DAC2 cell plateau (uA)                 15.4      14.4
DAC1 compensation charge (fC)          432.9     386.1
DAC1 compensation plateau (uA)         147.8     132.0
DAC2 compensation charge (fC)          155.7     143.0
DAC2 compensation plateau (uA)         51.5      47.7
=====================================  ========  ========

Both cell rows miss. A hand run of the same deck at tt (31.25 ns, cycle 3)
shows where the extra charge comes from. Taken as charge, the DAC1 cell
current lags ck by about 0.21 ns at the start of the pulse and by about
0.29 ns at its end, so the pulse is about 75 ps wider than the low phase.
The branch then recovers on its keep-alive current for about 2 ns, which
adds about 20 ps more (3215.9 ps in that cycle). The DAC2 cell shows the
same pattern. The drivers alone read 3126.9 ps in
benches/tb_retime.sp (retiming notes, section 1), whose ideal sink has no
unit array or cascodes behind the switches.

The compensation reads 170 ps to 200 ps short of the clock's low phase, but
its current falls by about 4 uA per ns through the pulse (228 uA to 218 uA
over 2.4 ns at tt), so its width depends on where the plateau is read. The
design review's run at ss_hot read 389 fC for the DAC1 compensation, close
to the 386.1 fC above, over a plateau of 125.8 uA against 132.0 uA here,
hence 3093 ps. Over cycles 3 to 6 the compensation lines are still settling
(section 7), and the DAC1 compensation baseline fell from 86.1 uA to
82.5 uA across cycle 3 at tt.

The transient now runs to 50 ns, so that the baseline at the end of cycle 6
lies inside it. The bench took 3.8 minutes of one core at tt and 5.1 minutes
at ss_hot.

12. Compensation from full-size units
-------------------------------------

The compensation lines were first fed from replica units of a quarter of the
unit's area (4.7 um by 5.2 um fingers), sized to carry the unit's current at
tt. At the operating point with every cell steered to one side and the
outputs held at the common mode (hand run, schematic), the DAC1
compensation side then read 0.52%, 0.40%, -8.20% and 0.26% against DAC1's
half scale at tt, ss_hot, ss_cold and ff_cold, and DAC2's 0.63%, 0.67%,
-8.04% and 0.31%. The lines are now fed from full-size units in the array's
ring, two to a line (vtoi notes, section 16), and the same run reads 0.10%,
-0.17%, -0.09% and 0.27% for DAC1 and 0.22%, 0.14%, 0.08% and 0.32% for
DAC2.

The clock bench started from an operating point in which the retiming
latches held every switch off, so the unit drains sat near 0.1 V with the
units in triode. The first clock edge then raised the drains to 0.3 V and
kicked vgdac up by 26 mV through the units' gate charge, and the line was
still 7 mV high at 49 ns (hand run at tt, 2026-12-22). Over cycles 3 to 6
the cells' plateaus therefore read 9% (tt) and 12% (ss_hot) above three
times the settled unit current, while the compensation lines, which move
more slowly, had not followed. Most of the shortfall that the review of the
repaired circuit found at ss_hot (finding G5, 125.8 uA against 145.3 uA)
came from this start. The bench's clock now starts high, so the operating
point is the return-to-zero state and vgdac stays within 0.1 mV of
0.5026 V through the run (hand run at tt).

The bench prints DAC1's half scale as 3.5 times the plateau of cell 0 and
the compensation's plateau against it. The figures below come from `signoff
sim signoff/hodrin.toml clkbuf` at each corner (extracted array, the rest
schematic, 2026-12-22). The rows before the present circuits are hand runs of
the same deck on the quarter-area replicas (schematic array), with the
clock starting high.

==========================================  ========  ========  ========  ========
figure                                      tt        ss_hot    ss_cold   ff_cold
==========================================  ========  ========  ========  ========
ck low phase at vddd/2 (ps)                 3126.1    3120.7    3127.4    3120.5
DAC1 cell width (ps)                        3110.6    3093.2    3106.4    3109.7
DAC2 cell width (ps)                        3112.1    3106.5    3100.8    3104.7
DAC1 compensation width (ps)                3105.6    3107.0    3119.8    3096.3
DAC2 compensation width (ps)                3126.8    3177.8    3127.3    3078.2
DAC1 half scale, 3.5 cells (uA)             148.39    134.22    136.58    165.30
DAC1 compensation plateau (uA)              146.70    132.53    135.26    163.53
DAC1 compensation against half scale (%)    -1.14     -1.27     -0.97     -1.07
the same, quarter-area replicas (%)         -2.48     -3.66     -15.97    -2.74
DAC2 half scale, 3.5 cells (uA)             49.46     44.58     45.61     55.20
DAC2 compensation plateau (uA)              47.11     41.62     43.77     53.33
DAC2 compensation against half scale (%)    -4.76     -6.63     -4.03     -3.40
the same, quarter-area replicas (%)         -4.72     -6.73     -10.18    -3.55
==========================================  ========  ========  ========  ========

DAC1's compensation now stays within 1.3% of its half scale in the pulse.
DAC2's reads 3% to 7% low in the pulse although it matches within 0.4% at
the operating point, so the shortfall is not in its bias. A hand run at
ss_hot (2026-12-22) shows its output still rising through the pulse, from
42.8 uA 0.3 ns after ck falls to 65.8 uA at its end over a baseline of
22.8 uA, with a time constant near 1 ns. Its cascode sources move by 43 mV
between the two states (0.904 V and 0.947 V) on the small currents of
sources in weak inversion, so the plateau in the middle of the pulse reads
below the settled current. This has not been changed here.

With the clock starting high the cell widths read 3093.2 ps to 3112.1 ps, so
both cell rows now miss below 3115 ps, where the earlier start read them
near 3182 ps. The extra charge and the tail described above for the earlier
figures came largely from the gate line's decay through the cycles.

13. Keep-alive lines
--------------------

The PMOS keep-alive sources of dacpcomp took their gate from vgpc, so they
followed the unit current, while the NMOS sinks opposite them (1.3 um by
5.2 um fingers) do not track the unit over the corners. The difference
flowed into Gm1's and Gm2's common-mode loops and into the dump buffers.
Each DAC's keep-alive sources now have a gate line of their own, the diode
of a copy of one idle branch in vtoi (vtoi notes, section 17), six sink
fingers for DAC1 and seven for DAC2.

tb_dac.sp holds a third array and all fourteen cells in the return-to-zero
state, with both compensation sources on their dump switches and the
integrator and dump nodes held at 0.64 V and 0.66 V through meters. It
prints the NMOS sinks on one output side (keep1_sink_ua, keep2_sink_ua),
the keep-alive sources less the sinks a side (keep1_diff_ua,
keep2_diff_ua) and the net current into each dump node. The figures below
are from its operating point at each corner (hand runs, schematic,
2026-12-22), before and after the change.

==========================================  ========  ========  ========  ========
figure                                      tt        ss_hot    ss_cold   ff_cold
==========================================  ========  ========  ========  ========
DAC1 sinks a side (uA)                      74.40     67.34     57.38     82.36
DAC1 sources less sinks, before (uA)        1.37      1.34      6.47      1.79
DAC1 sources less sinks, now (uA)           0.09      -0.02     -0.05     0.21
DAC2 sinks a side (uA)                      24.80     22.45     19.13     27.46
DAC2 sources less sinks, before (uA)        0.49      0.55      2.10      0.58
DAC2 sources less sinks, now (uA)           0.04      0.01      -0.01     0.07
dump1 net, before (uA)                      6.58      5.54      -13.11    7.52
dump1 net, now (uA)                         1.48      0.73      0.48      2.23
dump2 net, before (uA)                      2.49      2.31      -4.20     2.86
dump2 net, now (uA)                         0.59      0.57      0.29      0.72
==========================================  ========  ========  ========  ========

The review of the repaired circuit (finding G4) gives 79 uA to 92 uA of
sinks a side at ss_hot, against 67.34 uA here with the outputs at their
common mode. That difference was not traced in these runs.

The dump sources of dacpcomp were drawn in 3.5 um fingers against the
copy's 7 um, and carried 76.5 uA against 73.6 uA of sinks on dump1 at tt.
They are now drawn in fingers near 7 um.

The clock bench holds the integrator nodes only through 400 kOhm and
200 kOhm, so the difference also moved its common modes. At its operating
point at tt (hand runs, 2026-12-22) v1 sat at 0.918 V and v2 at 0.762 V
before the change, against 0.669 V and 0.668 V now. On that bench, with the
clock starting high and the schematic array, the DAC1 cell width moved from
3122.3 ps to 3111.1 ps and the DAC2 cell width from 3117.4 ps to 3111.3 ps
at tt with the change. These runs do not separate how much of that shift
comes from the common mode and how much from the lines themselves.
