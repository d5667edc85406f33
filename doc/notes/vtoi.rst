V-to-I notes
============

The V-to-I forces vref across Rv with an NMOS pair (20 uA tail) driving a
PMOS pass device, Miller compensated from its gate to the top of Rv. Rv is
27 rppd units of w = 1 um and l = 5.97 um in series, the unit of the Gm1
degeneration, so the DAC current follows the rppd corner as Gm1 does
(14.0 uA at 0.60 V and tt). The pass device is one unit of a PMOS mirror
that feeds the DAC reference diode (eight units), the cascode line (two),
the ladder (one) and the booster comparator.

The compensation gate lines come from replica units of the DAC. Each line
pair drives a copy of one dacpcomp side (source, cascode and a pulse switch
held on) whose cascode gate is set by a diode at the cascode density under
a resistor Rb, so the source keeps a drop of about vref*Rb/Rv. DAC1 uses
vgpc and vcpc with about 0.19 V across its sources. DAC2 uses its own vgpc2
and vcpc2 with about 0.11 V, because v2 at 0.90 V leaves its compensation
0.18 V at 1.08 V.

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
ilad       ladder current, sourced into the ladder's top node
=========  ==================================================================

The schematic figures below come from tb_vtoi.sp, bias_loop.sp (sign-off
tool) and startup.sp (sign-off tool) at each corner.

===================================  ======  =======  =======  =======
figure                               tt      ss_cold  ss_hot   ff_cold
===================================  ======  =======  =======  =======
DAC unit current (uA)                13.95   12.82    12.59    15.53
loop phase margin (deg)              68.8    89.2     74.4     60.7
unit current within 1% (ns)          158.4   192.3    190.4    149.8
===================================  ======  =======  =======  =======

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
about 40 uA. This is unmet.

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
