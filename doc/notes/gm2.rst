gm2 design notes
================

gm2 is an NMOS pair with one rppd of 2.4 kOhm from each source to vssa and no tail
device. NMOS cascodes sit above the pair and PMOS cascodes below the output sources, so
the output conductance is about 2 uS a side. Half of each output current comes from a
quarter-size replica of one side whose gate is the first integrator's reference vcm1, and
the other half from the common-mode loop, which holds v2 at vcm2. vcm2 is the ladder's
centre tap t3, so v2 sits where the comparators take their thresholds. The ports are
given in the table below.

+-------------+-----------+----------------------------------------------------------+
| port        | direction | function                                                 |
+=============+===========+==========================================================+
| inp, inn    | input     | v1                                                       |
+-------------+-----------+----------------------------------------------------------+
| outp, outn  | output    | v2, current into C2                                      |
+-------------+-----------+----------------------------------------------------------+
| vcm1        | input     | common-mode reference of v1 (gm1), gate of the replica   |
+-------------+-----------+----------------------------------------------------------+
| vcm2        | input     | common-mode reference of v2, the ladder tap t3           |
+-------------+-----------+----------------------------------------------------------+
| ib          | input     | 10 uA from the bias block                                |
+-------------+-----------+----------------------------------------------------------+
| pd          | input     | power-down, high is off                                  |
+-------------+-----------+----------------------------------------------------------+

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
so the bank of C2 would need a fixed part near 0.25 cnom to reach ss_hot. It was left at
the shared 0.64 cnom then, and section 9 sets C2's own fixed part.

These readings came from the search with 936 Ohm across v2, which reads about 16% low
(captrim notes, section 4). With about 94 kOhm, the int2 searches of the sign-off run of
2026-12-21 (schematic) read 40.67, 32.90, 35.34 and 50.77 MHz at code 0 (tt, ss_hot,
ss_cold, ff_cold), so tt is now nominal at code 0 and ss_hot and ss_cold stay slow.
Those runs were made with the uncascoded Gm2 of sections 1 to 5.

7. Output conductance
---------------------

int2_leak read 0.126 per cycle at tt with the first cut. An operating point of gm2 alone
(inputs at 0.62 V, outputs held by a floating source, 1 kHz admittance, hand run at tt)
gave 24.5 uS a side. The degenerated pair gave about 16.6 uS of it (gds of 101 uS over
1 + (gm + gds) R = 6.1) and the L = 1 um output sources xmf and xmq about 9.5 uS. A
longer pair does not help. With W scaled with L, L = 1 um and 1.5 um lowered the
degenerated conductance by 16% and 24% only (hand run at 0.65 V of drain), so both sides
are cascoded.

- xmk1 and xmk2 (PMOS, L = 0.5 um) sit below xmf and xmq. Their gate line is a diode
  xmkd at the cascode's density under 22 kOhm from vdda, fed with 10 uA copied from ib,
  so the output sources keep 10 uA x 22 kOhm = 0.22 V across them.
- xmc1 and xmc2 (NMOS, L = 0.5 um) sit above the pair. Their gate line is a diode xmcd
  at the cascode's density over sixteen source-resistor units, fed with the current of an
  eighth of a pair device (13.5 uA, from a replica of its own, see below). Eight units at an eighth of the current
  rebuild the pair's source voltage, so the pair drains sit at twice the source voltage
  and the pair keeps its own source voltage (0.27 V at tt, 0.21 V at ss_cold) across it.
- The replica branch and the common-mode diodes carry the same cascodes (xmrn, xmrc,
  xmxc, xmyc), so every mirror sees the drain voltage of the device it copies.

Three attempts went before this one, all hand runs of a Gm2-only deck (outputs held by a
floating source, DC sweep of the output difference) and of the droop part of tb_gm2.

- A fixed drop from the bias current (42 kOhm x 10 uA) put the pair drains at 0.32 V at
  ss_cold and 0.47 V at ss_hot, because the beta multiplier's I R grows with temperature.
- With 5/8 of the source voltage across the pair (0.16 V at tt) the pair left saturation
  at the ends of the input swing: gm2_droop_pct read 16.5% at tt. At 0.1 V a side the
  source moves by about 0.08 V and the pair needs 0.13 V of saturation voltage on top.
- With 7/8 of it the droop read 1.0% at tt and 2.8% at ss_hot, too close to the 3% row.

The cascode width does not set the figure: 96 um, 144 um and 192 um gave the same
conductance within 3%, because the cascode works near its saturation voltage at the
common mode. It is 160 um (4 um fingers, so xmcd is an exact eighth).

The table below gives the differential conductance a side of gm2 alone against the
output swing, with v1 and vcm1 at 0.63 V and vcm2 at 0.637 V (hand run, small-signal
slope of the output current at each point).

+-----------+-------------+------------+------------+-------------+
| corner    | at the CM   | +-0.04 V   | +-0.06 V   | +-0.12 V    |
+===========+=============+============+============+=============+
| tt        | 2.38 uS     | 3.19 uS    | 4.17 uS    | 7.77 uS     |
+-----------+-------------+------------+------------+-------------+
| ss_hot    | 2.68 uS     | 3.39 uS    | 4.41 uS    | 11.03 uS    |
+-----------+-------------+------------+------------+-------------+
| ss_cold   | 1.71 uS     | 1.74 uS    | 1.77 uS    | 2.03 uS     |
+-----------+-------------+------------+------------+-------------+
| ff_cold   | 2.44 uS     | 3.74 uS    | 5.03 uS    | 8.27 uS     |
+-----------+-------------+------------+------------+-------------+

The rise toward the ends of the swing is the NMOS cascode leaving saturation below
about 0.6 V. The stack from vssa holds 0.27 V of degeneration, 0.27 V across the pair
and 0.1 V across the cascode, so v2 cannot swing much lower at 1.08 V without giving up
the droop row. At ss_cold the output sources keep only 0.16 V (the bias current falls
there) and the PMOS cascode 0.28 V at the common mode.

The NMOS cascode line first took its 13.5 uA from a copy of the replica's PMOS diode
rd. The replica conducts only through its own cascode xmrn, whose gate is that line, so
the two fed each other and both could rest at zero current. The operating point finds
the conducting state, so the block benches never showed it, but the whole modulator from
power-up stayed in the other one. At ss_cold, in a 70-cycle run that saved Gm2's inner
nodes, vbn sat at 0.151 V at cycle 69 against about 0.76 V in the operating point, rd at
0.902 V (1.08 V supply) and both pair drains near 0 V. The pair then had no path to the
outputs, v1 went to its rails (0.96 V and 0.15 V) and the codes sat at 3 and 4 (DC
error 50% FS over codes 65 to 128). At tt the loop left that state near code 80.

An NMOS start-up device from vdda to vbn with its gate on rd, opened by a PMOS switch
in power-down, freed the line, but the operating point of the int_leak bench at ss_cold
then stopped with "timestep too small". The line's current now comes from its own
replica, an eighth of a pair device (xmr8, W = 8 um) on eight source-resistor units with
its gate on vcm1 and no cascode, through the PMOS diode xmp8 and its copy xmcp. Nothing
in that path depends on vbn, so no zero-current state is left. Without a cascode the
replica's drain sits at vdda less one PMOS gate-source voltage rather than at the pair's
drain voltage, so its current, and with it the line, may read a few percent high. The
branch adds 13.5 uA. `signoff sim` of int_leak at ss_cold then converged and read
int2_leak 0.0158 per cycle, and the modulator bench at ss_cold from power-up read a DC
error of 1.34% FS over codes 65 to 128, as the uncascoded Gm2 did.

8. Common-mode references
-------------------------

vcm2 is now the ladder's centre tap t3, an input of gm2 in place of the divider xrct and
xrcb, and dump buffer 2 takes t3 as well. The ladder follows vref, so t3 stays between
0.631 V and 0.641 V at the four corners. The sense pairs and the dump buffer load t3 with
gates only.

The first attempt kept gm2's own copy of the vcm1 divider (xrrt, xrrb) for the replica's
gate, and v2 settled 37 mV below t3 in int_leak at tt (hand run). The copy sat 30 mV (tt)
to 39 mV (ss_hot) below gm1's own vcm1, around which gm1 holds v1. Because the pair has no
tail, v2's common mode moves about 1.3 to 1.5 times any difference between v1's common
mode and the replica's gate, and the common-mode loop corrects only part of it. The
replica now takes vcm1 from gm1, and the divider, its foot xmgd and the mirror that fed it
are gone. v1's common mode still sits 18 mV below vcm1 at ss_cold with the DACs clocked,
which is most of what is left there.

The comparators kick t3 by 13 mV to 23 mV peak to peak each cycle. To see what that does,
a hand run of int_leak at tt fed gm2 and dump buffer 2 from t3 through a 1 MOhm and 100 pF
filter. v2's common mode then rippled 30.2 mV pp and sat 15.6 mV above t3, against
33.5 mV pp and 8.0 mV with t3 itself, so the kick adds about 3 mV pp to the ripple and
moves the mean by 7.6 mV. The table below gives v2's common mode against t3 in the
clocked int_leak deck (hand runs, mean of the last six cycles of the third transient) and
in tb_gm2, where v1 sits exactly at vcm1.

+-----------+--------+--------+------------------+-------------+-------------------+
| corner    | t3, V  | v1 CM  | v2 CM less t3,   | t3 ripple,  | v2 CM less t3,    |
|           |        | less   | int_leak, mV     | mV pp       | tb_gm2, mV        |
|           |        | vcm1   |                  |             |                   |
+===========+========+========+==================+=============+===================+
| tt        | 0.634  | -4 mV  | +8.0             | 17.9        | +4.3              |
+-----------+--------+--------+------------------+-------------+-------------------+
| ss_hot    | 0.634  | -4 mV  | +0.2             | 14.3        | -6.2              |
+-----------+--------+--------+------------------+-------------+-------------------+
| ss_cold   | 0.631  | -18 mV | +23.6            | 13.3        | +0.2              |
+-----------+--------+--------+------------------+-------------+-------------------+
| ff_cold   | 0.634  | -5 mV  | +16.8            | 22.7        | +12.7             |
+-----------+--------+--------+------------------+-------------+-------------------+

The v1 column compares the clocked mean of v1 with vcm1 at the operating point.

9. C2's fixed part
------------------

With the cascodes on v2, int_leak at tt read 1.462 pF a side at trim code 1 with cnom at
1.17 pF and 1.171 pF with cnom at 0.80 pF (hand runs, operating point and the 5 MHz
admittance of the bench). The bank therefore adds 0.787 cnom at code 1, and the devices
on v2 add 0.541 pF. cnom = (1.17 pF - 0.541 pF) / 0.787 = 0.80 pF puts the plan's 1.17 pF
at code 1, and C2's instances now carry cnom = 0.80 pF. The trim codes are given in the
captrim notes, section 4.

10. Sign-off figures
--------------------

The table below gives the rows of `signoff sim` at each corner, schematic, after the
changes of sections 7 to 9 and before the cascode line took its own replica. The
sign-off run's figures of the present circuit are in the README, section 2.2.

+------------------------------+---------+---------+---------+---------+
| figure                       | tt      | ss_hot  | ss_cold | ff_cold |
+==============================+=========+=========+=========+=========+
| int2_leak, per cycle         | 0.0214  | 0.0232  | 0.0132  | 0.0278  |
+------------------------------+---------+---------+---------+---------+
| int2_g_us, uS                | 4.02    | 4.67    | 2.56    | 5.06    |
+------------------------------+---------+---------+---------+---------+
| int2_c_pf, pF                | 1.172   | 1.257   | 1.207   | 1.138   |
+------------------------------+---------+---------+---------+---------+
| int1_leak, per cycle         | 0.0042  | 0.0056  | 0.0032  | 0.0047  |
+------------------------------+---------+---------+---------+---------+
| gm2_droop_pct                | 0.69    | 1.32    | 1.24    | 0.52    |
+------------------------------+---------+---------+---------+---------+
| Gm2 (gm2_us), uS             | 294.3   | 256.1   | 272.4   | 341.1   |
+------------------------------+---------+---------+---------+---------+
| cmfb2_phase_margin, deg      | 51.6    | 56.0    | 51.2    | 48.9    |
+------------------------------+---------+---------+---------+---------+
| cmfb1_phase_margin, deg      | 64.3    | 64.2    | 69.9    | 62.6    |
+------------------------------+---------+---------+---------+---------+
| v2_ripple_mv (int_leak)      | 33.5    | 21.9    | 24.4    | 44.1    |
+------------------------------+---------+---------+---------+---------+

Gm2 is 1.4% to 1.8% below the first cut (298.5, 259.7, 277.3 and 346.0 uS), because the
pair now works with 0.27 V across it in place of about 0.4 V. tb_gm2 draws 375.8 uA from
its supply at tt with its bias block, against 379.2 uA before. cmfb2_phase_margin fell
from 63 to 67 deg to 49 to 56 deg. C2 is 11% smaller, so the loop crosses unity higher
(23.0 MHz at tt, 29.3 MHz at ff_cold), and the cascodes add nodes inside the loop.

11. Common mode of v2 after power-up
------------------------------------

v2's common mode now follows t3, and t3 settles slowly after power-up. The ladder is
fed by a current and carries 0.29 pF of decoupling on each of its seven taps, about
2.1 pF on 30 units of about 1.6 kOhm, so its common mode settles with a time
constant near 110 ns. The modulator bench at ss_cold (`signoff sim` of modulator,
2026-12-21) read t3 at 0.611 V at code 65 and 0.636 V at code 125, and v2's common
mode followed it 21 mV to 24 mV above. Over codes 65 to 128 v2's common mode therefore
spans 57.5 mV pp at ss_cold and 48.2 mV pp at tt, while each cycle's own ripple is
29.3 mV pp and 26.4 mV pp. Within a cycle, t3 steps by about 11 mV at each clock edge and
holds. The step takes under 0.3 ns against the ladder's 110 ns, so it is charge from the
clocked comparators rather than a change of the ladder current, though no run has
separated it further. v2's common mode steps by about 20 mV at the same edges. The modulator bench prints
v2's common mode both as it is and less t3 (v2_cm_t3_pp_mv). Section 14 gives the
ladder's repair.


12. Leak over the loop's swing
------------------------------

The loop swings v2 over about 0.12 V a side, where Gm2's NMOS cascodes leave saturation
(section 7), while int_leak read one conductance over 25 mV a side about the common mode
(design review, section "Review of the repaired circuit", finding G2). The bench now reads
each integrator's leak as its local conductance at three points, dv1 = -0.16, 0 and
+0.16 V with dv2 = -0.27, 0 and +0.27 V (differential, v1 and v2 of the same sign), and
the rows take the worst point. With the same sign, the NMOS cascode on the low side of v2
carries the larger share of the pair current, because xm1 on inp drives outn.

The points come from the sign-off run of revision 309c126 (2026-12-21), whose modulator
bench gave single-ended ranges over codes 65 to 128 that span at most 0.136 V on v1
(ss_cold) and 0.241 V on v2 (tt). With the common mode nearly still, the span bounds the
differential swing. The points add the offset between the middle of those ranges and the
bench's own common mode, so that each side also reaches the ranges' ends. At tt the bench
holds v1 and v2 at 0.622 V and 0.640 V of common mode, so its sides reach 0.542 V to
0.702 V and 0.505 V to 0.775 V against the loop's 0.557 V to 0.687 V and 0.531 V to
0.772 V. At ss_hot they reach 0.530 V to 0.690 V and 0.501 V to 0.771 V against
0.547 V to 0.673 V and 0.539 V to 0.747 V. The bench was not run at ss_cold or ff_cold.

Each point takes two transients from their own operating points, with v1 held 20 mV
differential below the point in the first and above it in the second. A step of v1 inside
a run left a tail from Gm1's cascode boosters that read about three times the settled
conductance over the next three cycles (hand run at tt), so v1 is never stepped. v2
settles within a cycle, so each run steps it by 40 mV at 4.25 T, up in the first run and
down in the second. The mean currents are taken over cycles 2 and 3 and over cycles 5 and
6, because codes 3 and 4 alternate. The conductance per side is twice the change of the
floating source's current over the change of voltage, from both transitions of each
integrator, and the mirrored order cancels the drift of v2's common mode while the ladder
settles. The leak is that conductance times T over the capacitance per side at the common
mode, from the 5 MHz admittance.

The table below gives the leaks of `signoff sim signoff/hodrin.toml int_leak` at tt and
ss_hot (schematic, 2026-12-21).

+---------------------------------+----------+----------+----------+----------+
| figure                          | tt       | ss_hot   | bar      | status   |
+=================================+==========+==========+==========+==========+
| int1 leak at dv1 = -0.16 V      | 0.00435  | 0.00658  |          |          |
+---------------------------------+----------+----------+----------+----------+
| int1 leak at the common mode    | 0.00424  | 0.00556  |          |          |
+---------------------------------+----------+----------+----------+----------+
| int1 leak at dv1 = +0.16 V      | 0.00434  | 0.00662  |          |          |
+---------------------------------+----------+----------+----------+----------+
| int1_leak, worst                | 0.00435  | 0.00662  | 0.009    | met      |
+---------------------------------+----------+----------+----------+----------+
| int2 leak at dv2 = -0.27 V      | 0.0636   | 0.0917   |          |          |
+---------------------------------+----------+----------+----------+----------+
| int2 leak at the common mode    | 0.0213   | 0.0241   |          |          |
+---------------------------------+----------+----------+----------+----------+
| int2 leak at dv2 = +0.27 V      | 0.0637   | 0.0919   |          |          |
+---------------------------------+----------+----------+----------+----------+
| int2_leak, worst                | 0.0637   | 0.0919   | 0.03     | missed   |
+---------------------------------+----------+----------+----------+----------+
| conductance per side, v1 (uS)   | 6.44     | 10.70    |          |          |
+---------------------------------+----------+----------+----------+----------+
| conductance per side, v2 (uS)   | 11.80    | 18.39    |          |          |
+---------------------------------+----------+----------+----------+----------+
| capacitance per side, v1 (pF)   | 9.246    | 10.102   |          |          |
+---------------------------------+----------+----------+----------+----------+
| capacitance per side, v2 (pF)   | 1.157    | 1.251    |          |          |
+---------------------------------+----------+----------+----------+----------+

The conductances are those of the worst point. At the ends of the swing the second
integrator leaks three times (tt) and 3.8 times (ss_hot) as much as at the common mode,
so int2_leak misses 0.03 at both corners. The two signs agree within 0.3%, as the
bench's symmetry requires. int1_leak rises by 2% (tt) and 19% (ss_hot) over the swing and
is met. A hand run at tt of a five-point form of the deck (0.14 V and 0.25 V of swing, at
-1, -1/2, 0, 1/2 and 1 of it) read int2 leaks of 0.0216 at the common mode, 0.0308 at half
the swing and 0.0582 at the ends, so the leak grows about as the square of the swing. It
took 11.4 minutes of one core, against 5.6 minutes (tt) and 5.8 minutes (ss_hot) for the
three points, each with a second simulation on the machine.


13. Output window
-----------------

The loop swings v2 by about 0.12 V a side, and int_leak reads each side out to 0.135 V
from the common mode (section 12). A deck of gm2 alone with its bias block (hand runs,
2026-12-22) held v1 at 0.16 V and v2 at 0.27 V differential of the same sign, stepped
vcm2, and read the small-signal conductance a side at 10 kHz. The table below gives that
conductance in uS at the end of the swing against vcm2. In this deck v2's common mode sits
10 mV to 30 mV below vcm2.

+-----------+--------+--------+--------+--------+--------+--------+
| vcm2, V   | 0.62   | 0.64   | 0.66   | 0.68   | 0.70   | 0.72   |
+===========+========+========+========+========+========+========+
| tt        | 11.69  | 8.67   | 6.45   | 4.79   | 3.78   | 3.58   |
+-----------+--------+--------+--------+--------+--------+--------+
| ss_hot    | 16.58  | 13.39  | 12.33  | 13.16  | 15.89  | 20.66  |
+-----------+--------+--------+--------+--------+--------+--------+
| ss_cold   | 1.89   | 1.90   | 2.00   | 2.22   | 2.67   | 3.75   |
+-----------+--------+--------+--------+--------+--------+--------+
| ff_cold   | 9.70   | 8.04   | 6.34   | 4.57   | 3.10   | 2.25   |
+-----------+--------+--------+--------+--------+--------+--------+

The middle of the window follows the supply, because the PMOS side hangs from vdda. It
lies near 0.70 V at tt and near 0.63 V at ss_hot, where the window itself is only about
0.18 V wide: from about 0.55 V (pair drain at 0.44 V and 0.1 V across the NMOS cascode)
to about 0.73 V (0.25 V across the output sources and 0.1 V across the PMOS cascode
below 1.08 V). No centre puts both ends of a 0.27 V swing inside it at ss_hot, and t3 at
0.64 V already sits where int_leak's v2 (about 6 mV below t3 at ss_hot) is best there.
Four changes were run and none was kept.

- Ladder centre raised. With the bottom leg at 30 units (t3 at 0.71 V), the lower NMOS
  line of the next item and the C2 of the captrim notes (section 5), `signoff sim` of
  int_leak read 0.0361 per cycle at tt but 0.147 at ss_hot. Hand runs of two of the
  bench's points at ss_hot with the same line and C2 read 0.0913 with t3 at 0.641 V and
  0.101 at 0.663 V. Raising t3 helps tt and ff_cold and costs ss_hot, the worst corner.
- NMOS cascode line lowered. Fifteen drop units in place of sixteen put the pair drains at
  15/8 of the source voltage and give the cascode about 30 mV more. The scan above then
  read 11.25 uS in place of 12.33 uS at the best ss_hot point and 7.11 uS in place of
  8.67 uS at tt (vcm2 0.64 V), but tb_gm2 read gm2_droop_pct at 3.14% (ss_hot) and 3.72%
  (ss_cold), against 1.71% and 1.94% with sixteen units and the row's 3%.
- PMOS sources given less drop. 17 kOhm in place of 22 kOhm (0.17 V at tt) read 11.22 uS
  at the best ss_hot point. `signoff sim` of int_leak at ss_cold then read 0.0506 per
  cycle against 0.0251, in a run that also had t3 at 0.71 V and 6.6% more Gm2, so the
  share of each change there is not separated.
- Wider cascodes. PMOS cascodes of 220 um read 11.76 uS at the best ss_hot point, NMOS
  cascodes of 320 um 13.12 uS.

gm2 needs about 0.1 V more window at 1.08 V to meet 0.03 per cycle at ss_hot, which its
stack of degeneration, pair and cascode below v2 and two PMOS devices above it does not
leave. int2_leak therefore stays open. C2's smaller fixed part (captrim notes, section 5)
lowers C2 at trim code 1, at which int_leak runs, by 12% at ss_hot, and the leak per
cycle rises by as much. The table below gives `signoff sim signoff/hodrin.toml int_leak`
on the present circuits (2026-12-22, schematic).

+----------------------------------+----------+----------+----------+----------+
| figure                           | tt       | ss_hot   | ss_cold  | ff_cold  |
+==================================+==========+==========+==========+==========+
| int2 leak at dv2 = -0.27 V       | 0.0786   | 0.0993   | 0.0205   | 0.0951   |
+----------------------------------+----------+----------+----------+----------+
| int2 leak at the common mode     | 0.0255   | 0.0266   | 0.0178   | 0.0334   |
+----------------------------------+----------+----------+----------+----------+
| int2 leak at dv2 = +0.27 V       | 0.0788   | 0.1001   | 0.0201   | 0.0951   |
+----------------------------------+----------+----------+----------+----------+
| int2_leak, worst (bar 0.03)      | 0.0788   | 0.1001   | 0.0205   | 0.0951   |
+----------------------------------+----------+----------+----------+----------+
| int2_leak, CI run of 52d5062     | 0.0637   | 0.0919   | 0.0251   | 0.0744   |
+----------------------------------+----------+----------+----------+----------+
| conductance per side, v2 (uS)    | 12.91    | 17.71    | 3.47     | 14.81    |
+----------------------------------+----------+----------+----------+----------+
| capacitance per side, v2 (pF)    | 1.023    | 1.106    | 1.060    | 0.973    |
+----------------------------------+----------+----------+----------+----------+
| v2 common mode, V                | 0.628    | 0.634    | 0.630    | 0.624    |
+----------------------------------+----------+----------+----------+----------+
| v2_ripple_mv                     | 32.6     | 30.4     | 28.6     | 33.5     |
+----------------------------------+----------+----------+----------+----------+
| int1_leak                        | 0.0040   | 0.0066   | 0.0033   | 0.0042   |
+----------------------------------+----------+----------+----------+----------+

int2_leak meets 0.03 at ss_cold only. The conductance a side at the ends reads close to
the CI run's (11.80 uS at tt and 18.39 uS at ss_hot there), so most of the rise is C2's
smaller value at code 1. At the codes that the trim search picks (2 at tt, 0 at ss_hot,
3 at ff_cold) C2 is larger at tt and ff_cold and smaller at ss_hot than at code 1.


14. Ladder settling
-------------------

The ladder is fed by a current, so its common mode settles with the tap capacitance on
the resistance below it, and neither can fall without more current from the V-to-I. The
kick that the decoupling holds is mostly differential on the outer taps, and there it
relaxes through a few units within the cycle, while t3 carries Gm2's common-mode reference
and the centre comparator's two reference inputs. The outer six taps now carry 0.1 pF
(8 um by 8 um) and t3 keeps 0.29 pF.

tb_ladder runs the ladder from the V-to-I with its bias block and the DAC gate line it
drives, under the seven comparators and the flash clock's replicas with their clock held
low, and steps pd low at 200 ns. It takes the time constant from the fall of t3's error
from 20 mV to 2 mV, and t3's drift between the modulator's codes 65 and 128 (406 ns and
800 ns after pd). The table below gives hand runs of 2026-12-22.

+-------------------------------+-----------+-----------+-----------+-----------+
| figure                        | before,   | after,    | before,   | after,    |
|                               | tt        | tt        | ss_cold   | ss_cold   |
+===============================+===========+===========+===========+===========+
| time constant, ns             | 103.7     | 51.5      | 119.7     | 59.2      |
+-------------------------------+-----------+-----------+-----------+-----------+
| settled to 1 mV after pd, ns  | 673       | 321       | 765       | 317       |
+-------------------------------+-----------+-----------+-----------+-----------+
| t3 drift, codes 65 to 128, mV | 13.0      | 0.17      | 19.4      | 0.22      |
+-------------------------------+-----------+-----------+-----------+-----------+
| t3, V                         | 0.641     | 0.641     | 0.637     | 0.637     |
+-------------------------------+-----------+-----------+-----------+-----------+
| tap step, mV                  | 42.73     | 42.73     | 42.47     | 42.47     |
+-------------------------------+-----------+-----------+-----------+-----------+

In the decision deck of the modulator bench at ss_cold (hand run with the earlier V-to-I,
before the compensation's keep-alive lines, 1 mV of overdrive), the latest decision read
1.668 ns after clk and ckf 1.499 ns, against 1.666 ns and 1.488 ns with 0.29 pF on every
tap. t6 - t0 read 126.5 mV to 126.9 mV at the clock edges against 126.8 mV to 126.9 mV,
although within the cycle it now kicks by 21.1 mV pp against 4.7 mV pp, and t3 dips by
36.6 mV pp against 28.0 mV pp. The deeper dip on t3 reaches v2's common mode through
Gm2's reference. The modulator bench was not run, so v2's common-mode span over codes
65 to 128 is not measured yet. t3's part of it falls from about 25 mV at ss_cold to under
1 mV, and v2's span less t3 read 14 mV to 22 mV in the last sign-off run.
