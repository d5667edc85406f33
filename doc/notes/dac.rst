DAC notes
=========

Each DAC unit is a cascoded NMOS source (source device 6.8 um by 8.8 um at
gm/ID 6, cascode 6.8 um by 0.75 um), and each cell steers its units with
three NMOS switches to outp, outn or the dump node. The pulsed PMOS
compensation sources half the full scale into each side during the pulse
and into the dump node in the return-to-zero half. Its sources (L = 1 um)
are cascoded (L = 1 um) from their own gate lines, and the pulse and dump
switches follow the cascodes. DAC1 runs dacpcomp with units=3 on vgpc and
vcpc. DAC2 runs it with units=4 on vgpc2 and vcpc2 at 49 uA a side, so its
sources run in weak inversion with about 0.11 V across them. A one-stage
buffer with a 1 pF reservoir holds each dump node at vcm. Figures are from
schematic runs of dac_match.sp, tb_dac.sp and tb_dumpbuf.sp.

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
ck         clock, the pulse switches conduct while it is low
ckb        inverted clock, the dump switches conduct while it is low
=========  ==================================================================

The schematic figures below come from tb_dac.sp (static part, and the HRZ
transient of 100 ns), tb_dumpbuf.sp and dac_match.sp. Output resistance is
per side during the pulse, and twice that averaged over the cycle. The
compensation loss compares v1 at 0.78 V with 0.64 V, and v2 at 0.90 V with
0.66 V.

=========================================  ======  =======  =======  =======
figure                                     tt      ss_cold  ss_hot   ff_cold
=========================================  ======  =======  =======  =======
DAC1 compensation Rout, per side (MOhm)    3.05    1.88     1.07     3.35
DAC1 compensation Rout, averaged (MOhm)    6.10    3.75     2.14     6.69
DAC1 compensation loss at 0.78 V (%)       0.04    0.13     0.33     0.03
DAC2 compensation loss at 0.90 V (%)       0.09    0.20     0.87     0.06
DAC1 source drop at 0.78 V (V)             0.198   0.185    0.189    0.195
DAC1 cascode drop at 0.78 V (V)            0.202   0.091    0.088    0.326
DAC2 source drop at 0.90 V (V)             0.114   0.106    0.109    0.113
DAC2 cascode drop at 0.90 V (V)            0.182   0.070    0.067    0.304
cells and compensation on v1, DC (MOhm)    1.74    3.22     1.24     1.53
dump1 swing (mV pp)                        61.7    36.0     39.7     75.1
dump2 swing (mV pp)                        25.3    17.5     21.9     28.9
dump1 offset from vcm1 (mV)                55.6    21.4     28.0     55.4
v1 common-mode ripple (mV pp)              7.8     8.3      8.7      6.9
v2 common-mode ripple (mV pp)              20.9    16.7     16.7     26.4
compensation supply (uA)                   430     389      390      471
dump buffer phase margin (deg)             86.6    87.1     88.5     84.5
dump buffer supply (uA)                    32.5    21.7     32.0     31.9
=========================================  ======  =======  =======  =======

dac_match.sp at tt gave a unit sigma of 0.343% over 30 samples (sign-off
tool, schematic).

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
so it sinks and sources up to 30 uA, and the compensation dump switches are
4 um per unit. tb_dac.sp then gives 36 mV to 75 mV pp on dump1 over the
corners (table above), and 45 mV at tt once the lines have settled
(section 7). ff_cold and the unsettled tt run stay above 50 mV.

6. Switched cascode drains leak v1 to the dump node
---------------------------------------------------

A clocked run of DAC1's compensation at tt with its outputs held 0.1 V away
from the dump node moved 3.8 uA a side between the pulse and the dump half.
The cascode drains are switched between v1 and the dump node, so their
capacitance (about 250 fF a side) carries C(vdump - v1) into v1 every cycle.
This acts as a conductance of about 38 uS from each side of v1 to the dump
node, which swamps the 2 MOhm of the cascoded sources. The NMOS cells'
common nodes are switched the same way. Moving the switches below the cascodes removed the leak (1 uS
a side), but the idle branch's cascode then discharged its own source each
half cycle, and recharging that node through the large cascode gate made
tb_dac.sp at tt show 90 mV pp of common mode on v2 and 27 mV on v1. A
keep-alive current for the idle cascode is needed. This is unmet.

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

8. Common-mode ripple on v2
---------------------------

The settled run above still shows 19 mV pp of common mode on v2 against
4.5 mV with the first compensation. The DAC2 compensation is four unit
sizes wide, so its switched cascode drains carry more charge between v2 and
dump2 each cycle (section 6), and C2 is only 1.17 pF. The ripple is within
the 30 mV of the design review, but a keep-alive fix for section 6 would
remove it as well.
