V-to-I notes
============

The V-to-I forces vref across Rv with an NMOS pair (20 uA tail) driving a
PMOS pass device, Miller compensated from its gate to the top of Rv. Rv is
one rppd segment of w = 1 um and l = 166.5 um (42.9 kOhm, 14.0 uA at
0.60 V); the Gm1 degeneration is to be built from the same w = 1 um unit.
The pass device is one unit of a PMOS mirror that feeds the DAC reference
diode (six units), the cascode line (two), the ladder (one) and the booster
comparator. Figures are from schematic runs of tb_vtoi.sp, bias_loop.sp and
startup.sp.

1. Wide single-finger PMOS
--------------------------

tb_vtoi.sp at tt read 8.9 uA from the reference feed that was drawn as one
finger of 51.2 um, against 56 uA expected from its width. The PSP model of
the kit loses accuracy for a single finger far wider than about 13 um. Every
device here is now split into fingers of 6.4 um to 10 um.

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
which lowers the unity-gain frequency at ss_cold, and with the eight-unit
reference the start-up takes 189 ns at ss_cold and 191 ns at ss_hot. The
phase margin at ff_cold is then 61 deg, close to its limit.

5. Phase margin of the first cut
--------------------------------

bias_loop.sp at tt gave 50 deg with the first cut (L = 2 um mirror, 10 uA
tail, 10 kOhm nulling resistor), because the zero of the Miller branch sat
below the output pole. The later changes and the 10 kOhm resistor give
69 deg at tt, 89 deg at ss_cold, 74 deg at ss_hot and 61 deg at ff_cold.

6. Supply current above its share
---------------------------------

tb_vtoi.sp at tt draws 221 uA in the V-to-I (ladder current included) and
85 uA in the bias, 306 uA against the 250 uA share of bias, V-to-I and
ladder. The eight-unit reference (112 uA) and the 28 uA cascode and
compensation lines are what the start-up time needs. This is unmet.
