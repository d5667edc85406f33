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
