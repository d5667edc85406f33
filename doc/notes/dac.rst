DAC notes
=========

Each DAC unit is a cascoded NMOS source (source device 6.8 um by 8.8 um at
gm/ID 6, cascode 6.8 um by 0.75 um), and each cell steers its units with
three NMOS switches to outp, outn or the dump node. The pulsed PMOS
compensation sources half the full scale into each side during the pulse
and into the dump node in the return-to-zero half, where a two-stage buffer
holds the dump node at vcm. Figures are from schematic runs of
dac_match.sp, tb_dac.sp and tb_dumpbuf.sp.

1. Unit sigma near the limit
----------------------------

dac_match.sp at tt (30 samples) gave 0.392% with a 3.4 um by 0.5 um cascode
and 0.27 V across the source device. The source device sat at the knee of
its output curve (0.066% per mV of drain voltage), so the 3 mV threshold
spread of the small cascode moved the unit current by 0.2%. The cascode is
now 5.1 um^2 and the cascode line leaves 0.29 V across the source device,
which gives 0.346%.

2. Compensation output resistance
---------------------------------

tb_dac.sp at tt gave 170 kOhm per side for the DAC1 compensation source, so
the DAC1 cells and the compensation together leave only about 0.3 MOhm on
v1 (time-averaged over the HRZ cycle) against the 1 MOhm intended. A cascode
biased from vgpc itself was tried and gave 230 kOhm, because the source
device then runs in triode. A cascode needs its own gate line, which
dacpcomp and vtoi do not have as pins. This is unmet.

3. Dump buffer margin
---------------------

tb_dumpbuf.sp at tt gave 29 deg of phase margin with a 0.15 pF Miller
capacitor and a 5 kOhm nulling resistor. They are now 0.34 pF and 10 kOhm,
which gives 74 deg.

4. DAC2 compensation at the top of v2
-------------------------------------

tb_dac.sp at ss_cold showed the DAC2 compensation current 8.2% lower with v2
at 0.90 V than at 0.66 V, because only 0.14 V is then left across the source
device, which runs at gm/ID 8 like the vgpc diode. The DAC1 compensation
loses 1.3% at v1 = 0.78 V. Keeping the DAC2 sources saturated to 0.90 V needs
a lower current density than vgpc sets, so this is unmet.
