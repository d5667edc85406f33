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
