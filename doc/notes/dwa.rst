DWA logic notes
===============

The DWA logic (rtl/dwa.sv) rotates the seven DAC cells by a modulo-7
pointer and gives the output code. The flash word is registered on ckf, the
registered word itself is turned left by the pointer onto sel, and its ones
are counted only for the next pointer and for dout. The logic has no
corners, so every simulation named here is a single run. The figures of
sections 3 and 4 come from runs of 2026-12-21 on this revision's RTL.

1. Registers
------------

The registers are listed below. pd clears all of them asynchronously.

=========  =====  ===================  ===========================================
register   bits   clock and edge       next value
=========  =====  ===================  ===========================================
flash      7      clk_flash, rising    therm
pointer    3      clk_flash, rising    (pointer + ones(flash)) mod 7
dout       3      clk, falling         ones(flash)
=========  =====  ===================  ===========================================

sel is flash turned left by the pointer, modulo 7, through three levels of
2:1 multiplexers on the pointer bits 0, 1 and 2 (turns of 1, 2 and 4
places). Bit k of the word drives cell (k + pointer) mod 7, so a clean
thermometer word of n ones selects cells pointer to pointer + n - 1, and a
bubble selects the cells of its own bits. The count and the adder hang off
the flash register beside the multiplexers and are not on the path to sel.

2. Timing
---------

At each rising edge of ckf, flash takes the word and the pointer takes the
sum of the previous word's ones. sel therefore moves once a cycle, a
register and three multiplexers after ckf, and holds through the falling
edge, where the retiming latches close, and through the whole low half.
dout takes the count of the held word on the falling edge of clk.

The plan moved the pointer on the falling edge, the edge on which the
retiming latches close, so sel changed right at the latches' closing edge
and needed a hold check against them (design review, finding R9). With
the pointer on ckf, sel next moves at the following ckf edge, more than
three nanoseconds after the latches have closed, and only the setup to
the falling edge remains to be met.

For a clean thermometer word, sel in every cycle is that of the earlier
design. Both RTL versions ran side by side in Icarus on 50000 cycles of
clean words with a pd pulse about every 97 cycles, and sel before the
falling edge and dout after it agreed in every cycle. With random 7-bit
words in the same run, 46362 of the 50000 cycles differed, as they must
where the word has a bubble.

3. Verification
---------------

The benches below run the RTL in Icarus Verilog (iverilog -g2012) and in
ngspice through d_cosim. The reference model is tools/dwa_ref.py.

====================  ==================================================  ========================
bench                 stimulus                                            result
====================  ==================================================  ========================
dwa_bench             all 128 words from each of the 7 pointers,          failures = 0 in 21792
                      then 20000 seeded cycles with 5517 bubble           cycles
                      words and 241 pd cycles; sel read before and
                      after the falling edge, dout after it
dwa_reset             all registers and therm unknown, pd rising with     unknown_outputs = 0 at
                      the clocks held, then running, release in mid       1256 check points
                      cycle, a second pd pulse with the clocks running
tests/test_dwa.py     hand-computed rotation table, 24 cycles             passes
make dwa-deck         the same table through ngspice's bridges            rotation_failures = 0,
                                                                          sel_delay_ns = 1.0005
====================  ==================================================  ========================

dwa_bench and dwa_reset are the results of `signoff sim signoff/hodrin.toml
dwa_bench --corner tt` and the same for dwa_reset. With the pointer wrapping
modulo 8 (tests/faults/dwa_pointer_mod8.patch, in a scratch copy), dwa_bench
counts 15139 failures.

4. Routed logic
---------------

tools/dwa_flow.py runs the stock OpenROAD flow on ihp-sg13g2 with
flow/dwa/config.mk and flow/dwa/constraint.sdc, then times the routed
database with flow/dwa/report.tcl in one session a corner. The slow corner
(1.08 V, 125 C) is timed with the SDC's slow ckf edge and the fast corner
(1.32 V, -40 C) with its fast one, both with 5% derates early and late and
with the flow's extracted parasitics. The constraints are listed below,
all referred to the rising edge of clk at the logic's own pin (ckl).

==========================  ===========  ============================================
figure                      value (ns)   source
==========================  ===========  ============================================
clock period                6.25         specification
ckf rise, fast to slow      0.43, 1.04   flashclk in the decision deck, ff_cold and
                                         ss_cold (flash clock notes, section 1)
therm settled before ckf    0.15         timing budget of the architecture
ck fall after clk fall      0.05, 0.10   tt run below, and the architecture
retiming latch setup        0.20         timing budget of the architecture
retiming latch hold         0.00         -0.04 in the tt run below, taken as zero
dout receiver budget        1.25         assumed, a fifth of the period
pd to every register        3.125        half a cycle
==========================  ===========  ============================================

The hold figure comes from a copy of benches/tb_retime.sp at tt in which
sel fell near the second falling edge of ck. The latch kept its bit when
sel fell 42 ps before ck crossed half supply and lost it at 62 ps before.
The same run put ckl's rise 0.296 ns after the rise of clk at clkbuf's
input and ck's fall 0.049 ns after ckl's fall.

With ckf from the replica comparators, tools/dwa_flow.py (run by hand,
2026-12-21, 2 cores) gave the figures below. The first run, with the
stand-in ckf of 1.95 ns, missed setup at the slow corner by 0.577 ns
(section 5.6).

====================  ===========  ==============================================
figure                value        note
====================  ===========  ==============================================
route_violations      0            detailed-route DRC and antenna nets
setup_slack_ns        0.115        slow corner
setup slack, fast     0.221
hold_slack_ns         0.269        fast corner
hold slack, slow      0.656
ckf_to_sel_slow_ns    1.820        clk_flash pin to a sel pin, latest
ckf_to_sel_fast_ns    0.395        clk_flash pin to a sel pin, earliest
ckf_latest_slow_ns    1.155        latest ckf rise at which setup would close
cell_count            152          without fill cells
logic_power_mw        0.652        typical Liberty, therm at 0.5 transitions a
                                   cycle, pd at 0
====================  ===========  ==============================================

The modulator bench sets its bridge and d_cosim delays to add up to the
two path delays, the slow one at tt and the ss corners and the fast one at
ff_cold, and adds the power figure to its own as an estimate.

5. Failures met
---------------

5.1 Pointer unknown in the Icarus replay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RTL replay of the rotation table (tests/test_dwa.py, Icarus) read the
pointer, sel and dout as unknown in every cycle. The testbench declared pd
high from time zero, and an ``always_ff`` sensitive to ``posedge pd`` sees
no edge on a value that is set at time zero, so the pointer never cleared.
The testbench now raises pd after time zero and releases it before the first
clock. Note that the registers also clear on any clock edge while pd is
high, so a reset test must either give pd an edge or run the clocks during
power-down. dwa_reset gives pd an edge from an unknown start.

5.2 Rotation check that passed without reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of benches/tb_dwa.sp printed zero failures although none of
its per-cycle words had been computed. In an ngspice ``.control`` line a
``>`` is an output redirect, so every comparison failed to parse and the
count kept its starting value. Vectors made before ``linearize`` also
disappeared, because ``linearize`` switches to a new plot. Comparisons now
use ``gt``, ``eq`` and ``ne``, everything after ``tran`` works in the
linearized plot, and the failure count is the number of cycles less the
cycles whose sel and dout were both read and matched, so a reading that
never happens counts as a failure. A deliberately wrong expected word was
run once by hand and gave one failure per wrong word.

5.3 Library named .so
~~~~~~~~~~~~~~~~~~~~~

ngspice's vlnggen script names its library after the first argument ending
in ``.v`` and ignores ``.sv`` sources for that purpose, so the first build
wrote a hidden file ``.so``. mk/logic.mk now writes a ``.v`` stub that
includes the SystemVerilog sources and passes ``-sv`` to Verilator.

5.4 Power-down cycle expected to select cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/tb_dwa.sp expected sel = 7 in cycle 21, where pd is high, although
the rotation table gives 0 there. Rebuilt from the earlier RTL, the deck
printed rotation_failures = 1 for that cycle, so the earlier design had the
same failure. The expected word is now 0, and the deck also reads sel late
in the low half, where the earlier design's pointer had already moved it.

5.5 ckf's spread between two of its own edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first SDC gave ckf a source latency of 0.70 ns with ``-min`` and
1.95 ns with ``-max``. OpenSTA takes these as early and late latencies, so
a path from one ckf register to another launched at 1.95 ns and was
captured at 0.70 ns. The flow then saw 1.25 ns of false hold violations
between the flash and pointer registers and added 104 buffers to repair
them. The SDC now sets one latency, the slow one unless DWA_CKF_EDGE is
fast, and each corner is timed in a session of its own.

5.6 Setup missed with the stand-in ckf
--------------------------------------

The first flow run took ckf 1.95 ns after ckl, the latest comparator
decision plus a lead, before the replica flash clock existed. Setup then
missed at the slow corner by 0.577 ns. From ckf, the clock tree took
0.35 ns, the register 0.32 ns and the count 1.18 ns before dout's register,
which closes at clk's fall plus its own tree (3.41 ns) less 0.19 ns of
setup, and sel missed its required time of 2.975 ns by 0.552 ns. Both paths
close with ckf at 1.373 ns after ckl. The replica flash clock with two
stages rises 1.032 ns after ckl at ss_cold, and a third stage, which put it
at about 1.55 ns, was dropped for this reason (flash clock notes, section 1).
