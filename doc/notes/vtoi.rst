V-to-I notes
============

The V-to-I forces vref across Rv with an NMOS pair (20 uA tail) driving a
PMOS pass device, Miller compensated from its gate to the top of Rv with
1 pF and a 15.6 kOhm nulling resistor behind an 8 um switch. Rv is a string
of rppd units of the Gm1 degeneration, so the DAC current follows the rppd
corner as Gm1 does (14.1 uA at 0.60 V and tt). The pass device is one unit of a PMOS mirror
that feeds the DAC reference diode (sixteen units), the cascode line (four),
the ladder and the booster comparator.

The reference diode is sixteen array units (8 um by 10.4 um) under a
steering switch held on and a cascode at the density of the cells'
cascodes, so its drain sits within 2 mV of the array's drains at every
corner. The cascode line vcdac is a cascode replica over Rc (0.366 V at
56 uA), which puts the unit drains near 0.35 V. The gate line carries about
38 pF by gate area: the 28 array units, the eight compensation feeds of the
array's ring, the reference and the cells' keep-alive sinks and their
copies.

The compensation gate lines are fed from full-size units in the ring of the
unit array (dacarray notes, section 1), two to each line, each under a
steering switch held on as the reference diode's. Each line pair drives a copy of one dacpcomp side in the cell's order (source, a pulse
switch held on, cascode) whose cascode gate is set by a diode at the density
of the cell's output cascode under a resistor Rb, so the source keeps a drop
of about vref*Rb/Rv. DAC1 uses vgpc and vcpc, DAC2 its own vgpc2 and vcpc2,
because v2 at 0.90 V leaves its compensation 0.18 V at 1.08 V.

The keep-alive sources of dacpcomp take their own lines, vgkeep for DAC1 and
vgkeep2 for DAC2. Each is the diode of a copy of one idle branch: keep-alive
sink fingers of the cells (1.3 um by 5.2 um on vgdac), an NMOS cascode on
vcdac, a PMOS cascode on the DAC's vcpc line and a keep-alive source. Every
device of the copy has the width that dacpcomp and the cells give each sink
finger, so the PMOS keep-alive sources carry what the NMOS sinks take at
every corner (section 17).

The pins are listed below in order.

=========  ==================================================================
pin        meaning
=========  ==================================================================
vdda       analog supply
vssa       analog ground
vref       reference voltage, draws no DC current
pd         power-down, high is off
ib         10 uA bias current into the block's own diode
vgdac      DAC unit source gate line
vcdac      DAC unit cascode gate line
vgpc       DAC1 compensation source gate line
vcpc       DAC1 compensation cascode gate line
vgpc2      DAC2 compensation source gate line
vcpc2      DAC2 compensation cascode gate line
vgkeep     DAC1 compensation keep-alive gate line
vgkeep2    DAC2 compensation keep-alive gate line
p1s        drains of the two ring units that feed vgpc
p1c        drains of the two ring units that feed vcpc
p2s        drains of the two ring units that feed vgpc2
p2c        drains of the two ring units that feed vcpc2
ilad       ladder current, sourced into the ladder's top node
=========  ==================================================================

The schematic figures below come from bias_loop.sp and startup.sp (sign-off
tool, signoff sim at each corner).

===================================  ======  =======  =======  =======
figure                               tt      ss_cold  ss_hot   ff_cold
===================================  ======  =======  =======  =======
DAC unit current (uA)                14.13   12.98    12.77    15.74
loop phase margin (deg)              66.6    77.7     68.6     62.9
unit current within 1% (ns)          155.6   169.5    175.7    137.5
===================================  ======  =======  =======  =======

Both rows are met at every corner (section 15). The phase margin at
ff_cold keeps less than 3 deg over its 60 deg.

In power-down at 85 C tb_vtoi.sp reads 0.084 uA for the V-to-I and 0.085 uA
for the bias at 1.2 V (tt models), and 0.042 uA and 0.029 uA at ss_hot.

1. Wide single-finger PMOS
--------------------------

tb_vtoi.sp at tt read 8.9 uA from the reference feed that was drawn as one
finger of 51.2 um, against 56 uA expected from its width. The PSP model of
the kit loses accuracy for a single finger far wider than about 13 um. Every
device here is now split into fingers of 10 um or less.

2. Booster held half on
-----------------------

tb_vtoi.sp at tt showed the booster gate at 0.57 V in steady state, so about
60 uA flowed onto the gate line. The narrow comparator replica (w = 1.7 um)
carried 2.3 uA rather than the quarter unit (3.5 uA) its width suggests,
which put the threshold above the replica current. The comparator reference
was cut to 60% of the measured replica current.

3. Slow settling from pd and from a supply ramp
-----------------------------------------------

The first startup.sp run at tt settled in 401 ns from pd and 366 ns from a
ramp, with 47% and 105% overshoot of the unit current. Three causes were
found and fixed. The Miller capacitor held 1.2 V in power-down and had to be
slewed by the tail current, so a switch now opens the Miller branch in
power-down and holds the capacitor near its final charge. The mirror gate
carried about 3 pF at L = 2 um and was slewed by a 10 uA tail, so the mirror
moved to L = 1 um and the tail to 20 uA. The gate line settled with 55 ns
through a four-unit reference diode, which is now eight units (112 uA).

4. Ringing at the slow corners
------------------------------

After those fixes startup.sp still gave 242 ns at ss_cold and 220 ns at
ss_hot. The bias overshoots while it starts, so the amplifier tail runs at
about three times its final current and the loop rang with a 20 ns period
for about 100 ns. The nulling resistor was lowered from 18 kOhm to 10 kOhm,
which lowers the unity-gain frequency at ss_cold.

5. Phase margin of the first cut
--------------------------------

bias_loop.sp at tt gave 50 deg with the first cut (L = 2 um mirror, 10 uA
tail, 10 kOhm nulling resistor), because the zero of the Miller branch sat
below the output pole. The later changes and the 10 kOhm resistor cured it.

6. Cascode line at half current
-------------------------------

To save power the cascode line was cut from 28 uA to 14 uA with Rc doubled.
startup.sp at tt then settled in 179 ns against 152 ns, because the line
impedance doubled and vcdac settled with about 45 ns. The line is back at
28 uA.

7. Compensation cascode line pulled by the clock
------------------------------------------------

A clocked run of DAC1's compensation at tt (fixed outputs, 60 ns) left vcpc
50 mV below its operating point, because the switched cascode drains kick
the line at every clock edge and the line is about 30 kOhm (Rb under a
diode carrying half a unit). A 2 pF cap_cmim now holds vcpc and vcpc2 to
vdda. The line then stays within about 13 mV of its operating point after
300 ns, but it settles with about 70 ns.

8. Supply current above its share
---------------------------------

tb_vtoi.sp at tt draws 232 uA in the V-to-I (ladder current included) and
85 uA in the bias, 317 uA against the 250 uA share of bias, V-to-I and
ladder. The eight-unit reference (112 uA) and the 28 uA cascode line are
what the start-up time needs (section 6), and the compensation lines add
about 40 uA. This is unmet. The sixteen-unit reference (224 uA) and the
56 uA cascode line of section 11 add another 140 uA.

9. Compensation lines slow in the whole modulator
-------------------------------------------------

The first whole-modulator runs at tt (tools/modulator.py, 60 and 70 cycles)
held v1 near 0.1 V for 300 ns after power-up, so the loop had not started
by code 65. The DAC cells sank their full current in every pulse while the
compensation gate line vgpc was still near vdda: one replica unit of 14 uA
charged about 5 pF of compensation gates, and the cascode line vcpc took
its 7 uA through Rb into about 9 pF. In the startup bench the compensation
current reached 1% of its final value 829 ns after pd fell, with a 644 uA
overshoot on the way. Both lines are now fed by four replica units, each
with the unit's W/L at a quarter of its area so vgdac carries little more
gate. At the unit's W/L they carried 16% less than the unit, from the
narrow-width effect of their 3.4 um fingers, so they are 19% wider. The
startup bench now gives 150 ns for DAC1's compensation and 221 ns for
DAC2's from pd at tt, with the unit-current figure unchanged at 160 ns.

10. Unit drains in the knee
---------------------------

With Rc at 0.30 V the unit drains sat at 0.30 V behind the steering switch,
and a static breakdown of v1 at tt gave 5.4 uS of output conductance for one
unit at 14 uA. A DC sweep of one unit at ss_hot read 11 uS at 0.30 V, 4.6 uS
at 0.35 V and 2.4 uS at 0.40 V. Rc now drops 0.366 V, which puts the unit
drains near 0.35 V. The reference diode's cascode then keeps about 0.11 V at
ff_cold (vgdac 0.464 V against 0.354 V on its source), so the drains cannot
go much higher. The reference and the array's drains agree within 2 mV at
every corner (operating point in the bias_loop bench).

11. Start-up with the heavier gate lines
----------------------------------------

The larger unit, the keep-alive sinks and the cell cascodes made the gate
line about 35 pF and put 21 cascodes (about 8 pF) on vcdac. startup.sp at
ss_cold first read 227 ns from pd and 252 ns from a ramp. vcdac, behind
about 15 kOhm of Rc and diode, rose with about 50 ns while the units ran in
triode. A booster on vcdac, driven with the gate line's booster, gave 144 ns
at ss_cold, but then 258 ns at tt and 311 ns at ss_hot: the gate line
settled with about 50 ns through the eight-unit reference (0.67 mS). The
reference is now sixteen units (1.3 mS, 112 uA more), and the cascode line
runs at 56 uA with Rc halved, so its own booster can be a third of the gate
line's. An overshoot of vcdac put the reference cascode in triode and held
the unit current high until vcdac came back, which is why the vcdac booster
is small. A booster threshold of 85% of the replica current (comparator
PMOS 1.15 um) was also tried. At ss_cold the comparator output then rested
at 0.45 V, near the gate's threshold, and the booster fired again at 70 ns,
so the threshold is back at about 50%.

12. Phase margin with the sixteen-unit feed
-------------------------------------------

The sixteen-unit feed puts about 1 pF on vg, the first stage's output, and
the output pole at the top of Rv moved near the unity-gain frequency. The
attempts are listed below (bias_loop.sp and startup.sp by hand, then the
sign-off tool for the last).

========================================  =======  ======  =======  ======  ========
nulling resistor                          ff_cold  tt      ss_cold  ss_hot  start-up
========================================  =======  ======  =======  ======  ========
10 kOhm, as in the first cut              56.6     60.6    --       --      --
22 kOhm, zero on the output pole          72.8     78.3    70.7     82.6    196 ns
15.6 kOhm                                 66.1     72.4    81.6     76.6    220 ns
========================================  =======  ======  =======  ======  ========

The phase margins are in degrees, and the start-up column gives the worst
corner. The first two rows were run by hand with the supply at 1.2 V at
every corner (section 14), the last by the sign-off tool. The zero on the pole (Rz = (1 + (Cvg + Cfb)/Cc + Cvg Cfb/Cc^2)/gm,
with Cvg 1.05 pF, Cfb 0.52 pF and gm 138 uS at ff_cold) rang through start-up
at the slow corners, so the resistor sits between the two.

13. Compensation replica with a keep-alive source
-------------------------------------------------

See the DAC notes, section 9. The replica of a dacpcomp side has no
keep-alive source, and its cascode (37 um at L = 0.35 um for DAC1, 149 um for
DAC2) and the cascode-line diodes (37 um and 75 um) follow the density of the
cell's output cascode, which carries 1.5 Iside.

14. Hand runs at the wrong supply, and start-up at 1.08 V
---------------------------------------------------------

The hand runs of the benches above loaded a corner header before the deck's
own `.param vdd=1.2 vddd=1.2`, which then won, so every hand run at ss_cold,
ss_hot and ff_cold ran at 1.2 V. They read 169 ns and 170 ns of start-up at
ss_cold and ss_hot and 68.2 deg at ff_cold. The sign-off tool, at 1.08 V and
1.32 V, reads 219.7 ns at ss_cold, 201.4 ns at ss_hot and 66.1 deg at
ff_cold. At 1.08 V the V-to-I rings for about 100 ns after the booster
stops (fb between 0.53 V and 0.64 V), and vgdac and vcdac come down from an
overshoot with the unit current about 10% high at 100 ns. Halving the vcdac
booster changed nothing (219.6 ns, hand run at 1.08 V). bias_startup is
unmet at ss_cold and ss_hot. The next step is a smaller nulling resistor
with more Miller capacitance, checked at 1.08 V, with a booster threshold
nearer the final current.

15. Miller switch nearly off at 1.08 V
--------------------------------------

The gate switch of the Miller branch passes vg, which sits near 0.46 V. At
1.08 V and ss_cold the NMOS has about 0.6 V of gate drive against a
threshold raised by body effect, and the PMOS has 0.46 V, so both 2 um
devices were close to off. The voltage division across the branch at 5 MHz
in bias_loop.sp put the switch at 0.48 times the nulling resistor at
ss_cold and 0.13 times at ff_cold. The branch resistance therefore rose by
half at the slow corners, which is why the phase margin was highest there,
and it grew further whenever vg rose during start-up, which opened the
Miller branch. That is the ring at 1.08 V of section 14. At 1.2 V the gate
drive is 0.12 V higher, which is why the hand runs of section 14 did not
show it. Both devices are now 8 um wide (two fingers), and the switch reads
0.09 times the resistor at ss_cold and 0.03 times at ff_cold.

The attempts are listed below. All were hand runs of startup.sp and
bias_loop.sp under the sign-off corner header, supply included (section
14). Start-up is in ns and phase margin in degrees.

==========================================  ========  ========  ========  ========
change                                      start-up  start-up  PM        PM
                                            ss_cold   ss_hot    ff_cold   ss_cold
==========================================  ========  ========  ========  ========
none (check of the hand run)                219.7     --        66.1      81.6
switch 8 um, Rz 15.6 kOhm                   169.5     175.7     62.9      77.7
switch 8 um, Rz 18 kOhm                     180.5     --        67.3      80.3
Rz 18 kOhm, vcdac booster halved            181.3     --        --        --
Rz 18 kOhm, cascode line at 112 uA          182.9     --        --        78.3
switch 8 um, Rz 16.8 kOhm                   175.2     181.5     65.3      --
==========================================  ========  ========  ========  ========

Rz at 18 kOhm restores the old branch resistance at ff_cold (15.6 kOhm plus
the 2 kOhm of the old switch) and gave 71.6 deg at tt and 73.9 deg at
ss_hot, but start-up then missed 180 ns. Halving the vcdac booster and
doubling the cascode line (Rc halved, diode and feed doubled, same voltage)
changed nothing, so vcdac is not what limits the tail. After the fix the
V-to-I slews from vdda for about 35 ns, overshoots once (vg 35 mV low at 170 ns at
ss_cold), and the gate line is then left about 27 mV high, 22% of unit
current. It decays with the line's own 28 ns (35 pF on the 1.3 mS
reference), and vcdac follows it. The nulling resistor is kept at
15.6 kOhm, which loses about 6 deg of phase margin at tt and ss_hot and
3 deg at ff_cold against the old switch.
The power-down current of the V-to-I and bias alone (op, tt, 85 C, 1.2 V,
10 kOhm on ilad) rose from 0.127 uA to 0.134 uA with the wider switch.

The sign-off tool gives the figures below (signoff sim, one corner a run).

===================================  ======  =======  =======  =======
figure                               tt      ss_cold  ss_hot   ff_cold
===================================  ======  =======  =======  =======
unit current within 1% (ns)          155.6   169.5    175.7    137.5
loop phase margin (deg)              66.6    77.7     68.6     62.9
===================================  ======  =======  =======  =======

The remaining time is the slew of the amplifier from vdda (20 uA tail into
about 2 pF on vg) and the decay of the gate line after the overshoot that
follows it. A shorter start-up would need vg brought near its operating
point when pd falls, or a larger reference diode.

16. Compensation feeds from full-size units
-------------------------------------------

The quarter-area replicas of section 9 carried the unit's current at tt
only, and left the DAC1 compensation 8.2% below DAC1's half scale at
ss_cold (DAC notes, section 12). The four lines are now fed from full-size
units in the array's ring. A first version kept four units a line (two for
vcpc2), so 14 units of 83.2 um2 took the place of 14 fingers of 24.4 um2 and
added about 7 pF to vgdac. startup.sp at ss_hot (hand run, 2026-12-22) then
read 207.3 ns from the supply ramp against 145.3 ns before, because the
gate line came up slowly from below once the booster stopped. Each line now
takes two units (28 uA), and its copy of a dacpcomp side, Rb and the
cascode diodes are scaled to match::

    copy width = 28 uA / Iside x dacpcomp side width
      DAC1: 28 / 147 x 294 um = 56 um,  DAC2: 28 / 49 x 392 um = 224 um
    Rb = drop / 28 uA, twice the length of the 56 uA line (31.2 um)

The replica branches draw 112 uA in all against 196 uA before, and the
keep-alive lines of section 17 add 45.5 uA. tb_vtoi.sp at tt (hand runs,
2026-12-22) reads 492.6 uA in the V-to-I against 532.2 uA before, 39.6 uA
less, and 0.038 uA in power-down at 27 C against 0.044 uA. bias_loop.sp
with the new ports (hand runs) reads 66.7 deg at tt and 62.9 deg at ff_cold,
as before. The same
bench then reads the figures below (hand runs of startup.sp with the new
ports, schematic, 2026-12-22). The compensation column is the time for the
current of both compensation sources, keep-alives included, to stay within
1% after pd falls.

=====================================  ======  =======  =======  =======
figure                                 tt      ss_hot   ss_cold  ff_cold
=====================================  ======  =======  =======  =======
unit within 1%, from pd (ns)           80.1    174.1    164.5    108.5
unit within 1%, from the ramp (ns)     167.5   98.4     171.4    144.6
DAC1 compensation within 1% (ns)       201.6   248.3    224.3    169.9
DAC2 compensation within 1% (ns)       166.9   213.0    196.6    142.1
=====================================  ======  =======  =======  =======

The sign-off tool read 155.6 ns, 175.7 ns, 169.5 ns and 137.5 ns for the
unit before the change, and a hand run of the earlier circuit at ss_hot gave
176.0 ns from pd, 145.3 ns from the ramp, 191.5 ns for the DAC1 compensation
and 202.5 ns for DAC2's. The DAC1 compensation now settles about 57 ns later
at ss_hot.

17. Keep-alive lines
--------------------

vgkeep and vgkeep2 each come from a copy of one idle branch of both sides in
series, whose PMOS keep-alive source is diode-connected through its
cascode: sink fingers of the cells (1.3 um by 5.2 um on vgdac), an NMOS
cascode on vcdac at the cells' 13.6 um a finger, a PMOS cascode on vcpc or
vcpc2, and the keep-alive source. The PMOS devices take dacpcomp's width for
each sink finger that they balance:

    DAC1: 147 um / 21 fingers = 7 um a finger,  6 fingers: 42 um
    DAC2: 196 um / 7 fingers = 28 um a finger,  7 fingers: 196 um

DAC1's copy carries 21 uA and DAC2's 24.5 uA at tt. With seven fingers
vgkeep2 has about as much current for each picofarad of its keep-alive gates
(about 6 pF) as vgpc2 had when it drove them. The DAC notes (section 13) give the balance at each
corner.

18. Start-up with the cells dumping
-----------------------------------

startup.sp holds every cell steered to an integrator node at 0.55 V. In the
top level each cell spends the return-to-zero half of a cycle dumping into
the dump node, which the dump buffer holds and which starts from pd as
well. A transistor run of the top level's analog blocks outside the
project's benches (netlist view not recorded) at ss_hot with the clock held
in the return-to-zero state and v1 and v2 at their common modes put a DAC1
unit's current 15.6% above its final value 150 ns after pd falls, within 1%
only after 240.5 ns; the same deck with the cells steered to v1p gave
175.2 ns. The cause is not separated by a block run yet, and no fix is
made: the datasheet and the README give bias_startup for the steered state
only, and the dumping state stands in signoff/pending
(bias_startup_dumping).
