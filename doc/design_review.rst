=============================
Hodrin design review findings
=============================

The plan of the modulator was reviewed before any design work by reviewers
who had only the requirements and the plan. They worked concrete cases by
reading and arithmetic, with an ideal model of the loop, and ran no circuit.
A second review of the plan added cases S1 to S3, and a review of the first
cut, by reading its netlists and results and by runs of the whole modulator,
added F1 to F6. A review of the repaired circuit added G1 to G10, of which
G1 to G8 and G10 are answered here, and G9 stands open. Each finding below has its
failing case, its severity, the fix taken in the plan or the design, and the
test or run that covers it. Where the covering part is not built yet, the
finding names that part, and the part stands in signoff/pending.

1. Findings
===========

The table lists every finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A half-return-to-zero DAC sinks only in the pulse half, so a
       constant compensation current leaves a common-mode triangle of about
       46 mV pp on v1 and 87 mV pp on v2. A floating capacitor holds no
       common mode at all.
     - blocks the rows at the slow corners
     - Grounded cap_cmim on each side (captrim). PMOS compensation (dacpcomp)
       pulsed on the DAC's own clock edges, meeting the NMOS cells at a dump
       node held by dumpbuf in the return-to-zero half.
     - modulator bench prints v1_cm_pp_mv and v2_cm_pp_mv at every corner
   * - R2
     - At ss_cold (1.08 V) the v2 stack needs 1.2 V, and v1 leaves no room
       for cascoded loads.
     - blocks the rows at the slow corners
     - v1 scaled to 0.2 V pp per side and the quantizer to 0.15 V
       differential; Gm1 folded into PMOS cascodes.
     - block benches (tb_gm1, tb_gm2, tb_dac) print their stack voltages;
       modulator bench prints the v1 and v2 extremes at every corner
   * - R3
     - Gm1 driving its bare integrator swings v1 to 3.4 V peak at 1 MHz, so
       an FFT measures clipping, not Gm1.
     - blocks gm1_hd3
     - Bench load C1 with about 5.6 kOhm rppd differential and the real
       loads of DAC1, Gm2 and Gm3.
     - gm1_hd3 bench prints v1_peak beside hd3_dbc
   * - R4
     - The pulse ramps v1 inside each cycle, so its rms at the clock edges is
       16% below its continuous rms.
     - blocks model_agreement
     - The figure is the continuous rms over the same whole cycles, with 16
       or more model steps per cycle.
     - tools/loop.py keeps the continuous v1 trace (Result.v1_rms); the
       model_match bench is not built yet
   * - R5
     - b1 = (k1/2)/0.98716 gives a DC gain of 0.9943, so half scale reads
       low before any circuit error.
     - costs most of the typical DC margin
     - b1 = g/NTF(1), so b1 c = 1.00107.
     - tests/test_loop.py: the ideal loop reads 0.5000 +- 0.0005 over 4000
       codes, and the uncorrected b1 reads low
   * - R6
     - A first integrator of finite gain leaks, which costs DC accuracy at
       half scale.
     - blocks the DC rows
     - Gm2 Rout1 of 110 or more at every corner; finite gain in the mapping
       routine.
     - benches/tb_int1_ac.sp prints rout1_kohm and a1 per corner;
       tests/test_ctdt.py checks the 1/A1 law of the mapping
   * - R7
     - A ladder current from the beta multiplier drifts against the DAC
       steps, so the quantizer gain leaves the stable range at -40 C.
     - blocks sndr_peak at the cold corners
     - Ladder current from the V-to-I, so every threshold is vref times a
       ratio of rppd units, as the DAC steps are.
     - modulator bench prints tap_step_mv at every corner; the quantizer
       gain sweep of tools/loop.py
   * - R8
     - The DAC gate line carries about 14 pF and settles too slowly from pd
       or a supply ramp.
     - blocks bias_startup and the DC rows
     - Start-up booster in the V-to-I, off by a replica.
     - startup bench, from pd and from a supply ramp, at every corner, with
       every unit on the line
   * - R9
     - Three 1 ns defaults of d_cosim's bridges put an extra cycle of delay in
       the loop; the pointer and the retiming latches share the falling edge.
     - blocks the DC rows in CI
     - Bridge and d_cosim delays sum to 1.0 ns and none keeps a default;
       minimum output delay on sel in the flow's constraints.
     - benches/tb_dwa.sp prints sel_delay_ns; modulator bench prints
       sel_margin_ns; the hold check waits for the dwa_flow bench
   * - R10
     - The 64-code window residue and the pulse width were missing from the
       DC budget.
     - blocks dc_half_scale_typ
     - Budget redone with the residue and a pulse-width term.
     - modulator bench prints pulse_width_ps; loop.window_mean gives the
       ideal residue from the same start
   * - R11
     - The plan had no power-down current budget.
     - misleads
     - Budget of 1.5 uA at 85 C.
     - powerdown bench at 85 C
   * - R12
     - The thermal noise line was optimistic and flicker noise had no line.
     - costs margin
     - SNDR budget redone at about 62 dB.
     - the model's noise input from .noise, not built yet
   * - S1
     - Gm2's input pair may not fit the v1 window at 1.08 V: an NMOS pair at
       a 0.58 V gate leaves too little for its tail.
     - blocks the rows at ss_cold
     - See section 2.
     - row gm2_full_swing: benches/tb_gm2.sp at full v1 swing, every corner
   * - S2
     - Gm3 drives v1, so its distortion is not shaped; a small pair near weak
       inversion clips at the cycle average of v2.
     - costs SNDR
     - See section 2.
     - row gm3_distortion: benches/tb_gm3.sp, large-signal transfer at every corner
   * - S3
     - An input common mode of 0.80 V leaves Gm1's tail out of saturation on
       negative peaks at ss_cold.
     - costs linearity
     - Input common-mode range moved to 0.90 V +-50 mV.
     - row gm1_hd3_input_cm: gm1_hd3 at 0.85 V and 0.95 V at ss_cold
   * - F1
     - The cascode drains of dacpcomp and the common nodes of the DAC cells
       were switched between each integrator node and the dump node every
       cycle, a conductance of C f: 0.024 of v1 and about 0.28 of v2 per
       cycle. The ideal loop loses about 10 dB of peak SQNR at these leaks.
     - blocks sndr_peak
     - Switches below the cascodes in daccell and dacpcomp, so every cascode
       drain stays on its own output, with keep-alive currents in the idle
       cascodes.
     - int_leak bench at every corner, rows int1_leak (0.009) and int2_leak
       (0.03); test_loop.py carries a v2 leak
   * - F2
     - Rv was moved from 27 to 28.5 units because the DC row read 2.7% FS
       low, with the cause left open; the Rv unit was not Gm1's
       degeneration unit and 2/gm was not in its equation.
     - hides faults
     - Rv = 10.697 (2 Ru + 2/gm) from the loop coefficients, in Gm1's unit,
       with 2/gm from tb_gm1; the ladder follows in the same unit.
     - DC rows at every corner, `make dc-levels` at tt
   * - F3
     - The crossings of the specification's ranges were never run, and the
       code gain goes as Ru/(2 Ru + 2/gm), which the locked corners barely
       move.
     - corners not closed
     - Each block's shortest bench and the DC bench run at three crossings.
     - crossings/crossings.toml, table in the README
   * - F4
     - The bench sampled the flash word on an ideal 1.1 ns strobe, later
       than the comparator's 1.28 ns decision near threshold at ss_cold.
     - misleads the loop-delay figures
     - rtl/dwa.sv registers the flash word on ckf, a delayed clock that
       clkbuf makes from transistors.
     - modulator bench prints cmp_decision_ns, flash_clock_ns and
       flash_margin_ns at every corner
   * - F5
     - The trim search, gm1_hd3 and cmfb ran Gm1 and Gm2 from an ideal
       10 uA with only captrim on v1.
     - can pick the wrong trim code
     - Bias from ip/bias.spice, v1 and v2 loaded by their real next stages.
     - ugf_trimmed, gm1_hd3 and cmfb rows
   * - F6
     - No run drove the whole modulator on transistors with a sine, so
       noise shaping and loop distortion were never seen.
     - the model is unchecked on transistors
     - `make spectrum`, kept out of CI.
     - spectrum at tt and ss_cold in the README
   * - G1
     - ckf came from four slow inverters, slowest at ss_hot (2.25 ns) while
       the comparators are slowest at ss_cold, and setup_margins could not
       read a late sel as negative.
     - a late sel adds a cycle of loop delay
     - ckf from two replica comparators in series; the flash word itself
       rotated and the pointer on ckf; margins paired with the edge they
       serve.
     - setup_margins tests; sel_margin_ns and miss_overdrive_mv of the
       modulator bench; dwa_flow slack
   * - G2
     - int_leak held v2 at +-25 mV a side, where the loop swings it about
       +-0.12 V and Gm2's cascodes leave saturation.
     - int2_leak proved less than it said
     - int_leak reads each point of the loop's swing and prints the worst
     - int1_leak and int2_leak rows; the model takes leak against swing
   * - G3
     - dac_pulse_width read ck at half supply, not a pulse.
     - the pulse term of the DC budget was unchecked
     - widths taken as charge over plateau current of one cell of each DAC
       and of both compensation sources
     - dac_pulse_width and dac2_pulse_width rows
   * - G6
     - The int1_leak bar of 0.009 left out the first integrator's time
       constant.
     - correction of the review's own figure
     - the row stays; the ideal loop gives 0.085% FS of DC error for each
       0.001 of v1 leak a cycle
     - test_loop.py, leak against DC error
   * - G10
     - A 512-code record has 16 in-band bins, so its SNDR is a draw.
     - the spectrum comparison can mislead
     - the model prints the spread of the same record over 20 start phases
     - `make spectrum`
   * - G4
     - The gm1_hd3 bench swung v1 1.8 times the loop's own v1, and its
       pending reason blamed a cascode that changes no current.
     - a binding row blocked on an untested cause
     - bench load from the loop's v1 at -3 dBFS; loads added one at a
       time at ss_hot; Gm1's output branch at 320 uA; keep-alives from
       copies of the sinks
     - gm1_hd3 and gm1_hd3_input_cm rows; tb_dac keep-alive balance
   * - G5
     - The compensation replicas were a quarter of a unit's area and
       tracked the unit only at tt.
     - common-mode ripple on v1 and v2
     - compensation lines fed from full-size units in the array's ring
     - clock buffer bench, compensation against DAC1's half scale
   * - G7
     - C2's code 0 was 13% slow at ss_hot.
     - int2 trim range
     - C2's fixed part lowered to 0.30 of cnom with larger steps
     - int2 trim search at every corner
   * - G8
     - CI took 1639 s with duplicated transients and block runs.
     - CI time
     - identical decks of several benches run once a build
     - .ci/run prints its time
   * - G9
     - Whole-modulator sines at the slow corners read near or below 57 dB
       with the second harmonic above its floor.
     - sndr_peak at the slow corners
     - not answered on transistors in this revision
     - signoff/pending, spectrum_slow_corners
   * - D1
     - The datasheet let clk run in power-down (6.24 uA) and gave DAC
       start-up without its switch state (240.5 ns dumping, ss_hot).
     - documents
     - clk stopped; start-up narrowed
     - signoff/pending, bias_startup_dumping

2. Results of the second review
===============================

The second review's cases were each run at the corner where they bite.
All figures below are schematic.

S1, fixed. Gm2 has no tail device: each source goes to vssa through
2.4 kOhm of rppd, and its PMOS loads are set half by a replica of one side
and half by its common-mode loop, so the lowest gate needs only a gate-source
voltage above its source. The row gm2_full_swing (benches/tb_gm2.sp, `signoff
sim` at each corner) reads the slope droop at 0.2 V differential from v1:
0.55% at tt, 0.60% at ss_hot, 0.96% at ss_cold with the sources at 0.21 V,
and 0.50% at ff_cold, against a bar of 3%.

S2, fixed. Gm3 now has 20 uA split tails, 35 kOhm of rppd between its
sources and 4:1 output mirrors. The row gm3_distortion (benches/tb_gm3.sp,
`signoff sim` at each corner) gives its third harmonic, for 171 mV peak
differential at 1 MHz against Gm1's 150 uA full scale, at -106.1, -105.8,
-108.1 and -104.1 dBFS at tt, ss_cold, ss_hot and ff_cold, against a bar of
-75 dBFS. The model does not carry it yet, since the model is not built; the
SNDR budget's Gm3 line waits for it.

S3, fixed. The input common-mode range is now 0.90 V +-50 mV. The row
gm1_hd3_input_cm (`signoff sim signoff/hodrin.toml gm1_hd3 --corner ss_cold
--at vcm=0.85,0.95`) gives -65.97 dBc at 0.85 V and -67.56 dBc at 0.95 V,
and the sign-off run gives -66.88 dBc at 0.90 V.

3. Results of the review of the first cut
=========================================

The figures below are schematic, except the DAC array, which is extracted.
Each names the run that gave it.

F1, fixed. daccell and dacpcomp put their switches below one cascode for
each branch, and a keep-alive current holds each idle cascode on. Dummy
switches on the compensation cascode sources cancel the charge of the pulse
switches' edges (DAC notes, section 10). The int_leak bench (`signoff sim
signoff/hodrin.toml int_leak` at each corner) meets int1_leak at every
corner. With the DAC fixed, Gm2's own output conductance, about 25 uS a
side, held int2_leak near 0.12 per cycle, so Gm2 is now cascoded on both
sides (gm2 notes, section 7). The first cascoded version met the row on its
block benches but left the whole modulator stuck at codes 3 and 4 after
power-up, because its replica and its NMOS cascode line fed each other and
both stayed off. The line now takes its current from a replica of its own
that does not depend on the line. The sign-off figures are in the README,
section 2.2. At the two hot crossings int2_leak still misses (README,
section 2.4). tests/test_loop.py carries a v2 leak: 0.28 per cycle costs
more than 5 dB of peak SQNR and 0.03 less than 1 dB.

F2, fixed. Rv = 10.697 (2 Ru + 2/gm) from k1/b1 = 1.9631, with 2 Ru + 2/gm =
3996 Ohm from tb_gm1 at tt and Ru = 1632 Ohm, gives 26.19 units of Gm1's
degeneration unit, built as 26 in series and 5 in parallel. The ladder is
built from the same unit and fed 0.936 of a unit current, so its step stays
42.9 mV. The whole modulator at tt then read a mean code of 5.234 and a DC
error of 0.45% FS (tools/modulator.py, 2026-12-21). `make dc-levels` gives
the transfer at three levels in the README.

F3, run. crossings/crossings.toml runs each block's shortest bench, the
clock buffer bench and the modulator's DC bench at ff 1.08 V 85 C, at ss with
bcs passives 1.08 V 85 C, and at ff with wcs passives 1.32 V -40 C. Its run
on this revision's circuits (2026-12-21) is tabled in the README, and its
misses stand in signoff/pending under the crossing keys.

F4, fixed. rtl/dwa.sv registers the flash word on ckf, which clkbuf makes
from ckl with four slow inverters. The modulator bench first runs the flash
on the real ladder, clock and C2 with v2 1 mV from the centre threshold and
prints the latest decision and the ckf edge after clk. At tt it read
0.947 ns and 1.632 ns, a margin of 0.68 ns; the decision deck alone at
ss_cold read 1.85 ns and 2.03 ns, a margin of 0.18 ns.

F5, fixed. The trim search, gm1_hd3, cmfb and tb_int1_ac now run on
benches/core.inc: both integrators biased by ip/bias.spice and the V-to-I,
loaded by Gm2, Gm3, the unit array, fourteen DAC cells, both compensation
blocks, both dump buffers and the flash, with the switches held in the
return-to-zero state. On these loads cmfb1_phase_margin reads 63.1 deg or
more and ugf_trimmed 3.82% or less at every corner, and gm1_hd3 misses at
three corners (signoff/pending).

F6, run. `make spectrum` drives the whole modulator with a -6 dBFS sine and
prints the SNDR and both harmonics beside their floors. On this revision's
circuits (2026-12-21) it read 64.76 dB at tt with both harmonics within
their floors, and 59.11 dB at ss_cold with the second harmonic 14.9 dB
above its floor (README, section 2.3). That harmonic's source is not found
yet and stands in signoff/pending.

4. Results of the review of the repaired circuit
================================================

G1, fixed. ckf now comes from two replica comparators in series
(ip/flashclk.spice), and the decision deck of the modulator bench put it
0.895, 1.392, 1.485 and 0.619 ns after clk at tt, ss_hot, ss_cold and
ff_cold against 1 mV decisions at 0.824, 1.357, 1.666 and 0.548 ns
(2026-12-21). rtl/dwa.sv registers the pointer with the flash word on ckf
and rotates the word itself, so the routed path from ckf to sel is
1.820 ns at the slow corner, with 0.115 ns of setup slack (dwa_flow,
2026-12-21). The modulator bench sets its bridges to that path and prints
sel_margin_ns, which read 0.287 ns at ss_cold (signoff sim, 2026-12-21), and
miss_overdrive_mv, the overdrive below which a decision misses ckf: 3.53 mV
at ss_cold. tools/waves.py pairs each sel move with the falling edge that it
serves, and tests/test_waves.py checks a late move as a negative margin.

G2, run. int_leak reads the leak at the common mode and at +-0.16 V of v1
and +-0.27 V of v2 differential, and the model takes the leak against swing.
int2_leak reads 0.0788, 0.1001, 0.0205 and 0.0951 per cycle at tt, ss_hot,
ss_cold and ff_cold (signoff sim, 2026-12-22). Gm2's usable output window at
ss_hot is about 0.18 V wide and its best point follows vdda, so raising t3
or lowering the cascode line helps one corner and hurts another; four
attempts are recorded in the gm2 notes, section 13, and the row stands in
signoff/pending. The ladder's tap capacitors were cut, so it now settles
with 51.5 ns at tt against 103.7 ns (gm2 notes, section 14).

G3, run. The clock buffer bench takes each pulse as its charge over its
plateau current. DAC1's cell reads 3181.8 ps at tt and 3182.9 ps at ss_hot,
DAC2's 3182.5 and 3153.5 ps, and the DAC1 compensation 2927.3 and 2923.7 ps,
so both rows miss their 3135 ps and stand in signoff/pending. The model
takes the measured widths.

G6, fixed. tests/test_loop.py fits the ideal loop's DC error against v1
leak and reads 0.0842% FS for each 0.001 per cycle. The int1_leak bar stays
at 0.009, and the pending item on the first integrator's gain definition is
closed.

G10, fixed. `make spectrum` prints the model's SNDR of the same record over
20 start phases beside the transistors' figure, and the transient runs at
the sign-off header's reltol. The runs of this revision are in the README.

G4, fixed. The gm1_hd3 bench loads v1 with 11.8 um of rppd (3.12 kOhm), so
v1 swings 161 mV peak differential at tt, as the loop's v1p - v1n does at
-3 dBFS (162.1 mV, model_match transient of the CI run of revision cb7115e).
With the loads added one at a time at ss_hot, the DAC1 cells and their
compensation cost 1.9 dB at that swing and the keep-alive difference is not
the cause; at ss_cold Gm1 alone read -58.8 dBc, because its bias falls with
temperature while the signal current does not (gm1 notes, section 14). The
output branch now carries 320 uA, and gm1_hd3 reads -68.62, -63.56, -63.41
and -68.14 dBc at tt, ss_hot, ss_cold and ff_cold, with 0.8 dB of margin at
worst (signoff sim, 2026-12-22). The keep-alive sources now come from copies
of one idle branch's sinks, and the sources less the sinks read 0.09, -0.02,
-0.05 and 0.21 uA a side for DAC1 (tb_dac, 2026-12-22). Gm1's extra current
raised its noise, which 60 mV of rppd degeneration on its current sources
more than took back (gm1 notes, section 15).

G5, fixed. Two full-size units of the array's ring feed each compensation
line. The pulsed DAC1 compensation reads -1.14, -1.27, -0.97 and -1.07% of
DAC1's half scale at tt, ss_hot, ss_cold and ff_cold (clock buffer bench,
signoff sim, 2026-12-22), against -2.48 to -15.97% with the quarter-area
replicas in the same bench. Most of the review's 13% at ss_hot came from the
bench's start, where every switch was off and the first clock edge kicked
vgdac; the bench now starts with the clock high. DRC, LVS and the array row
stay clean.

G7, fixed. C2 is 0.33 pF fixed under steps of 0.16 and 0.32 pF, fitted to the
int2 trim search, so the best code lands within -4.80, +4.63, -2.96 and
+4.14% of nominal at tt, ss_hot, ss_cold and ff_cold (captrim notes,
section 5). tt's code is now 2.

G8, run. Decks that several benches run at a corner (the trim searches, the
decision decks and the model's block runs) now run once a build and are
copied to each bench (tools notes, section 5), and model_match starts its
transient beside its block runs. .ci/run prints its time; the time of this
revision's run is in the README.

G9, open. The make spectrum transients of the repaired circuit were not run
in this revision. The model's budget at ss_hot gives the v2 leak over the
swing 58.75 dB alone, the first cause to remove; Gm2's window at 1.08 V is
too narrow for it (gm2 notes, section 13), and the item stands in
signoff/pending.
