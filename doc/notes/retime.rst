Retiming and clock notes
========================

These notes cover the clock buffer and the retiming latch with its switch
drivers. The bench is benches/tb_retime.sp, which drives a stand-in switch
trio from an ideal 42 uA sink, so it measures the drivers alone.

1. Pulse width against overlap
------------------------------

The switches must overlap at both pulse edges, so the cascode source never
sees all three open, yet the charge of the pulse must stay that of the
clock's low phase. The three drivers are therefore one NOR cell with fast
rise and slow fall, the dump driver taking ckb where the data drivers take
ck. At both edges the switch that turns on rises fast while its partner
falls slowly, and the two edges are mirror images, so the effective width
(charge over current) is 3126.9 ps at tt against 3125 ps, 3126.0 ps at
ss_cold and 3119.5 ps at ff_cold. The common node dips by 43 mV at tt and
by 0.17 V at ss_cold during the overlap.

2. One retiming cell for two DACs
---------------------------------

The first top level had fourteen retiming cells, one a DAC cell. Its first
whole-modulator run took 317 s for 20 cycles (reltol 1e-4), so the 130
cycles of the modulator bench would have taken half an hour, and the
retiming cells were 39% of the transistors. Cell k of DAC1 and cell k
of DAC2 take the same sel bit on the same edge, so one retiming cell now
drives both, which also gives both DACs the same pulse edges.

3. Clock load of the compensation switches
------------------------------------------

The cascoded compensation sources brought about 170 um of PMOS switch gate
onto ck and ckb. The last stages of both phases are now 32 um and 16 um,
in fingers of 8 um, since a single wide finger is wrong in the kit's PSP
model.

4. Clock drivers on their loads
-------------------------------

The ck and ckb phases each carry the seven retiming cells and the pulse or
dump switches of both compensation units (168 um of PMOS gate a phase),
with the charge-cancelling dummies of the other phase (84 um).
The comparator phase ckc carries the seven comparator tails and resets, and
ckl and ckf one logic clock pin each. The bench benches/tb_clkbuf.sp loads
clkbuf with exactly these, biased from the bias block, the V-to-I and the
ladder, with the DAC1 and DAC2 cells on the retiming outputs and the dump
buffers on both dump nodes. The clock arrives through 50 Ohm with 50 ps
edges, as in the modulator bench. Edges are taken at vddd/2 and averaged
over cycles 3 to 6, which is enough because the widths settle from the
first cycle.

The first sizing gave a ck low phase of 3139.4 ps at tt in this bench
(3139.6 ps in the modulator) against 3125 ps. The last ck inverter rose
14.2 ps slower than it fell. A compensation switch conducts while its gate
is below about 0.6 V (its source near 1.0 V less the PMOS threshold), so
most of its channel charge is taken below vddd/2. The loads drew 184 fC
below vddd/2 on the rising edge and 126 fC above it on the falling edge,
and 220 fC against 162 fC with the 60 fF of wiring (these charges were
taken before the compensation units had their dummies). A P/N ratio of 2,
which balances a linear load, was therefore slow on the rise. The ckb phase
carries the same switches, but its pass gate delivers db 13 ps later on the
rise than on the fall, which cancelled the effect there (ckb high
3126.5 ps).

Widening the last ck PMOS to 40 um gave 3125.6 ps at tt, but once the dc
and ckb stages had been resized around it the other corners read 3102 to
3116 ps. The gate node g then drove about 76 um of gate from a NOR with
1 um pull-downs, with edges of 200 ps at tt and 330 ps at ss_hot. On such
slow edges the trip point of the dc inverter, which moves with the corner's
P/N ratio, put up to 37 ps between the rise and fall delays of dc at
ss_hot. Doubling the input inverter and the NOR
sharpened g and cut the corner spread to a few ps. The last ckb stage
sees the same effect on db, whose edge comes through the pass gate, so a
wider xb2n lowers the trip point and both delays the ckb rise and advances
its fall. The pass gate and xb2n were set by block runs so that ckb's high
phase sits inside ck's low phase at both edges at tt, and the compensation
source always has a switch on. The charge equation asks for 43.5 um of ck
PMOS, but part of the stage delay is the input edge, which does not scale,
and 40 um balances the edges in the bench. The changed sizes are listed
below.

=========  ================  ================  ==================================
device     before            after             reason
=========  ================  ================  ==================================
xi1        2 / 1 um          4 / 2 um          drives the doubled NOR
xg1, xg2   4 / 1 um          8 / 2 um          fan-out of 7.6 on g instead of 14
xd1        8 / 4 um          9.4 / 4.7 um      fan-out of four onto xd2
xd2p       32 um             40 um             charge below vddd/2 on the rise
xtp, xtn   8 / 4 um          9 / 4.5 um        sharper db, centres ckb on ck
xb2n       16 um             22 um             nests ckb inside ck (block run)
=========  ================  ================  ==================================

The results of the final sizing are listed below. Each row is a hand run of
benches/tb_clkbuf.sp (5 ps step, cycles 3 to 6) at the corner's model
sections, temperature and supplies. Skews are the ckb edge less the ck edge
at the pulse's start (ck falling) and end (ck rising), so make before break
needs a positive start skew and a negative end skew.

=========  ========  =========  ==========  ========  ========  ========  ========
corner     ck low    ckb high   start skew  end skew  ck fall   ckc       ckf
                                                      20-80%    delay     delay
=========  ========  =========  ==========  ========  ========  ========  ========
tt         3126.2    3108.2     +4.2        -13.8     71.9      0.300     1.511
ss_hot     3121.0    3103.6     +4.3        -13.1     103.0     0.463     2.272
ss_cold    3128.4    3124.0     +6.2        +1.8      93.7      0.460     1.836
ff_cold    3120.6    3103.8     +4.6        -12.2     53.3      0.202     1.027
=========  ========  =========  ==========  ========  ========  ========  ========

Widths, skews and edge times are in ps, delays in ns after the rising edge
of clk. At ss_cold the ckb fall comes 1.8 ps after the ck rise, so both
compensation switches are briefly past their midpoint together at the end
of the pulse. The faster NOR brings ckc and ckf about 130 ps earlier at tt,
and the lead of ckf over ckc shrinks from 1.218 ns to 1.211 ns at tt and by
about 25 ps at ss_cold (against the sizing before the NOR change), which
comes off the margin of the flash-word register over the slowest
comparator decision.

5. Setup margin of sel
----------------------

The retiming latches close on the falling edge of ck, so sel from the DWA
logic must settle before that edge. The modulator bench reads the margin
with setup_margins in tools/waves.py. Cycle n runs from rising edge n of ck
to rising edge n + 1, and every sel move inside it serves falling edge n.
The margin of cycle n is that falling edge less the last move of any sel
line in the cycle, so a move after the falling edge reads negative. A cycle
in which no sel line moves has no margin, and a window with no falling edge
between two rising edges fails. The earlier reading looked only from the
last rising edge to the falling one, so a late move was dropped and the
margin could never read negative (design review, section "Review of the
repaired circuit", finding G1).

tests/test_waves.py checks the reading on a 6.25 ns square clock. One move
1.0 ns after each rising edge gives T/2 - 1.0 ns in every cycle, and one
move 0.4 ns after each falling edge gives -0.4 ns. Two lines moving at
1.0 ns and 2.5 ns give the later move's margin in either order, and a line
whose move alternates between a late and an early cycle gives both margins
in their cycles, whichever comes first. A short, NaN-holding or empty input
and a window without a falling edge fail (pytest, 2026-12-21). No
modulator run has been made here with the new reading.

6. Switch edges at their thresholds
-----------------------------------

The clock bench prints the overlap of the pulse and dump switches of each
compensation unit at their thresholds (comp1_overlap_start_ps,
comp1_overlap_end_ps, comp2_overlap_start_ps, comp2_overlap_end_ps and
comp_overlap_min_ps). A switch conducts while its source xp exceeds its
gate by more than its own threshold, read from the device in the run. The
start overlap is the dump switch turning off less the pulse switch turning
on, and the end overlap the pulse switch turning off less the dump switch
turning on, so make before break reads positive. Cycles 3 to 6 are
averaged. The overlap should be at least 5 ps at both edges.

The table below gives the crossings at each corner. The cell switches are
read as v(sp) or v(sd) less the common node ns less the switch's threshold,
and the cell's charge edges as the times that, with the plateau current,
give the charge before and after the middle of the pulse. Times are in ps
from ck at vddd/2, falling for the start and rising for the end. The runs
are hand runs of the sign-off deck of the clock bench (extracted array,
the rest schematic, the corner's supplies, 2026-12-22) with the present
sizes, and their widths agree with `signoff sim` to 0.1 ps.

==========================================  ========  ========  ========  ========
figure                                      tt        ss_hot    ss_cold   ff_cold
==========================================  ========  ========  ========  ========
ck low phase at vddd/2                      3126.1    3120.7    3127.4    3120.5
ckb high phase at vddd/2                    3108.0    3103.7    3125.1    3103.5
start skew at vddd/2                        +4.1      +4.1      +5.2      +4.6
end skew at vddd/2                          -14.0     -12.9     +2.8      -12.4
ck fall, 20-80%                             71.7      102.8     93.0      53.1
ckb rise, 20-80%                            105.6     151.6     136.6     77.5
DAC1 compensation threshold / vddd          0.43      0.36      0.29      0.49
DAC1 cell, sp on                            113.1     197.3     196.8     66.9
DAC1 cell, sd off                           162.2     223.8     214.8     128.2
DAC1 cell, sd on                            100.0     184.4     197.6     54.3
DAC1 cell, sp off                           143.8     197.8     187.4     112.7
DAC1 cell, charge start                     389.2     494.5     423.8     294.8
DAC1 cell, charge end                       373.6     467.0     402.8     284.0
DAC1 cell width                             3110.5    3093.2    3106.4    3109.7
DAC2 cell, charge start                     393.2     485.8     421.2     308.1
DAC2 cell, charge end                       379.1     471.5     394.6     292.3
DAC2 cell width                             3112.0    3106.4    3100.7    3104.7
DAC1 compensation, pulse switch on          3.8       14.2      21.0      -1.5
DAC1 compensation, dump switch off          -1.7      -20.3     -32.0     6.6
DAC1 compensation, dump switch on           -8.1      7.4       29.3      -14.1
DAC1 compensation, pulse switch off         -3.1      -15.3     -24.0     1.6
DAC1 compensation overlap, start            -5.5      -34.5     -53.0     +8.1
DAC1 compensation overlap, end              +5.0      -22.7     -53.3     +15.7
DAC2 compensation overlap, start            +11.4     -14.8     -34.9     +20.4
DAC2 compensation overlap, end              +21.4     -3.3      -36.6     +27.8
DAC1 compensation width                     3105.6    3107.0    3119.8    3096.3
DAC2 compensation width                     3127.5    3177.6    3127.6    3078.2
DAC1 cell charge (fC)                       131.9     118.6     121.2     146.9
DAC2 cell charge (fC)                       44.0      39.6      40.4      49.0
DAC1 compensation charge (fC)               455.6     411.8     422.0     506.3
DAC2 compensation charge (fC)               147.3     132.2     136.9     164.1
==========================================  ========  ========  ========  ========

At the start of the pulse sp turns on 18 ps (ss_cold) to 61 ps (ff_cold)
before sd turns off. At the end sd turns on 13 ps to 58 ps before sp turns
off at tt, ss_hot and ff_cold, but at ss_cold sp turns off 10.2 ps before
sd turns on, so the cell's common node is briefly left without a switch.
The cell's charge follows the switch that breaks. The pulse starts as sd falls through
its threshold (ckb rising through the NOR) and ends as sp falls through its
threshold (ck rising), so the width is about the ck low phase less the
start skew less the extra delay of the sd path. The sd path reaches its
threshold 14 ps (tt), 22 ps (ss_hot and ss_cold) and 11 ps (ff_cold) later
than the sp path beyond the start skew, because ckb's edges are about 1.5
times slower than ck's and the NOR, with its 0.3 um pull-down, trips high
on the input. The cell itself adds a few ps more, which gives the widths of
3093 ps to 3112 ps and their spread by corner.

The compensation switches trip low, at 0.29 vddd (ss_cold) to 0.49 vddd
(ff_cold). On ckb's slow edges that point comes early on the rise and late
on the fall, so at both slow corners the pulse and dump switches of DAC1's
unit are off together for 23 ps to 53 ps at each edge, and at tt for
5.5 ps at the start. The skews at vddd/2 in section 4 do not show this.

Changes to the ck and ckb drivers were tried in hand runs of the same deck
(2026-12-22). None yet meets both the widths and the overlap at every
corner, and the sizes in ip/clkbuf.spice are unchanged. The first three
keep the present topology.

=============================  ========  =============  ==============  ==============  ==================
change                         corner    DAC1 overlap   DAC1 width      DAC2 width      reading
                                         start / end
=============================  ========  =============  ==============  ==============  ==================
xd2n 24 um, xd2p 32 um         ss_hot    -12.3 / -8.2   3124.6          3137.1          ck low +45 ps
xd1p 14 um, xd2n 32 um,        ss_cold   +7.4 / -14.0   3150.2          3137.7          ck low +96 ps,
xb2n 32 um                                                                              ckb high -35 ps
xd2n 32 um, xb2n 32 um         tt        +8.4 / +32.3   3102.2          3101.8          widths fall at tt
xd2n 32 um, xb2n 32 um         ss_cold   -33.3 / -19.5  3115.3          3110.0          and rise at ss_cold
=============================  ========  =============  ==============  ==============  ==================

Moving ck's falling edge earlier helps the start overlap but widens the
cells by about 0.6 ps for each ps, because sp then shares the current with
sd for longer before sd falls. A wider xb2n sharpens ckb's fall but loads
db, so ckb's rise slows and the start overlap at ss_cold gets worse. The
common cause of both misses is ckb's slow edge, which comes from db, driven
by g through the pass gate onto 54 um of gate.

The next attempts give ckb the same chain as ck and make the two phases
non-overlapping in their high states. Each phase has its own NOR (8 um
stacked PMOS, 2 um NMOS), followed by an inverter (9.4 um / 4.7 um) and a
last stage of 40 um / 16 um. The NOR of ck takes gn (g through an inverter
of 4 um / 2 um) and the NOR of ckb takes gd (g through an always-on pass
gate). With each NOR fed back from the other phase's last stage, the
overlap read 162 ps to 179 ps at tt and the operating point failed at
ss_cold. With each NOR fed back from the other NOR's output, the loop
holds only the NORs, and the overlap tracks the corners.

===========================  ========  ========  ========  ========  ========  ========
figure                       fed back from the   fed back from the   as before, pass
                             last stage          other NOR           gate 2 um / 1 um
---------------------------  ------------------  ------------------  ------------------
                             tt        ss_cold   tt        ss_cold   tt        ss_cold
===========================  ========  ========  ========  ========  ========  ========
ck low phase at vddd/2       3311.3    no op     3210.7    3261.2    3231.7    3294.7
ckb high phase at vddd/2     2946.7    no op     3054.4    3023.0    3074.9    3055.8
DAC1 overlap, start          162.4     no op     55.6      50.7      56.3      51.5
DAC1 overlap, end            164.6     no op     59.4      56.6      59.3      56.3
DAC2 overlap, start          176.5     no op     70.6      70.9      71.4      71.8
DAC2 overlap, end            178.6     no op     74.5      76.7      74.4      76.5
DAC1 cell width              3116.4    no op     3114.5    3120.3    3135.8    3153.9
DAC2 cell width              3094.3    no op     3105.5    3115.1    3126.6    3148.5
DAC1 compensation width      3062.5    no op     3103.7    3127.2    3125.0    3160.8
DAC2 compensation width      2961.0    no op     3034.8    3056.4    3055.9    3090.0
ckc delay (ns)               0.216     no op     0.216     0.330     0.205     0.311
===========================  ========  ========  ========  ========  ========  ========

With each NOR fed back from the other NOR's output and the pass gate at
4 um / 2 um, the same deck at ss_hot read DAC1 and DAC2 widths of 3109.9 ps
and 3121.1 ps with overlaps of 66.3 ps and 86.7 ps or more, and at ff_cold
3119.8 ps and 3105.8 ps with 44.8 ps and 54.9 ps or more, so its cells span
3105.5 ps to 3121.1 ps over the four corners.

Two more runs widened the feedback NORs to 12 um of stacked PMOS and 3 um
of NMOS, and the gn inverter to 6 um / 3 um, for their 15 um of NOR input.
The table below gives them with the pass gate at 3 um / 1.5 um and at
4.5 um / 2.25 um.

===========================  ========  ========  ========  ========
figure                       pass gate 3 / 1.5   pass gate 4.5 / 2.25
---------------------------  ------------------  ------------------
                             tt        ss_cold   tt        ss_cold
===========================  ========  ========  ========  ========
ck low phase at vddd/2       3227.2    3289.0    3212.8    3265.9
ckb high phase at vddd/2     3093.6    3086.9    3079.9    3064.8
DAC1 overlap, start          46.0      36.0      45.2      35.0
DAC1 overlap, end            47.4      39.1      47.5      39.2
DAC2 overlap, start          60.8      55.0      60.0      54.0
DAC2 overlap, end            62.2      57.7      62.2      57.9
DAC1 cell width              3143.9    3169.2    3129.1    3146.3
DAC2 cell width              3138.4    3165.2    3123.8    3142.5
DAC1 compensation width      3140.3    3178.0    3125.6    3155.2
DAC2 compensation width      3089.0    3131.1    3074.7    3108.2
ckc delay (ns)               0.224     0.341     0.232     0.356
===========================  ========  ========  ========  ========

The faster NORs cut the overlap by about 10 ps and brought DAC1 and DAC2
within 4 ps to 6 ps of each other. With the 4.5 um pass gate both cells
meet the row at tt, but ss_cold reads 17 ps to 19 ps wider than tt and
misses by up to 11.3 ps. At ss_hot the same circuit read 3135.1 ps and
3147.0 ps with an overlap of at least 50.8 ps.

In these runs the cell width follows the difference between the delays of
the pass gate and the gn inverter. Halving the pass gate added 21 ps at tt
and 34 ps at ss_cold, so the width window of 20 ps leaves little room for
that ratio. The overlap of 50 ps to 77 ps is ten times the 5 ps needed, and
DAC1 and DAC2 now differ by 9 ps at tt against 1.5 ps before. The current
that the cell switches share during the overlap is a likely cause, which
these runs do not separate. A faster feedback NOR would shorten it. The lighter load on g moves ckc
about 86 ps earlier at tt, which the flash clock notes would have to take
up. The pass gate's delay grows faster than the inverter's toward ss_cold, so
the next step is a split of g whose two branches track over the corners,
for example matched gates in both branches instead of a pass gate against
an inverter. None of these circuits has been run in any other bench.

7. Power-down current with a running clock
------------------------------------------

The clock buffer's input inverter (xi1) and the NOR input that takes cn
(xg1) sit ahead of the pd gate, so a running clk keeps switching about
23 fF at the clock rate while ck and ckb are held. A transistor run of the
whole top level outside the project's benches (netlist view not recorded) at tt, 1.2 V and 85 C with clk at 160 MHz through 50 Ohm drew 6.24 uA
in power-down (vdda 1.83 uA, vddd 4.41 uA, one mismatch sample), against
1.91 uA with clk held low; the power-down bench holds clk low, as the
specification's row asks ("with the clock gated"). The datasheet (section
3) stated that the clock may run during power-down. Fix: the datasheet and
the README now say that clk must be stopped during power-down; the circuit
is unchanged.
