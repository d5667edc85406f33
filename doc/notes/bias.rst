Bias generator notes
====================

The bias block is a beta multiplier (NMOS ratio 4, rppd source resistor of
42 squares at w = 1 um, 10.8 kOhm) whose PMOS gate line feeds six 10 uA
outputs. A weak PMOS pull-up and a kick transistor start it, and pd pulls
both gate lines to their off rails. Figures are from schematic runs of
tb_bias.sp and startup.sp.

1. Late start after a supply ramp
---------------------------------

startup.sp at tt showed the DAC unit current settling 222 ns after the start
of the supply ramp while it took 145 ns from pd. The start-up node was
charged by a PMOS of w/l = 0.3/20 um only, so the kick reached the core
about 15 ns after the supplies had settled. A 54 fF cap_cmim from vdda to
the start-up node now kicks the core during the ramp itself, and the pull-up
was widened to w/l = 0.5/5 um so that the extra capacitance does not delay
the start from pd. The pull-up draws 2.8 uA while the core runs.
