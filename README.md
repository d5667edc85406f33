# Hodrin

Hodrin is a second-order, 3-bit continuous-time delta-sigma modulator for IHP SG13G2. It digitises one I or Q
channel of a duty-cycled zero-IF receiver for 10 MHz WLAN channels: a 160 MHz clock, an oversampling ratio of 16 and
a 5 MHz signal band, from 1.08 V to 1.32 V supplies on sg13_lv devices. The loop filter is a Gm-C resonator. Both
feedback DACs are half-return-to-zero current-steering arrays whose cells have a third switch to a dump node, so
the unit source stays saturated through the return-to-zero half. The switches sit below one cascode for each
branch, so no node is carried between an integrator and the dump node, and a keep-alive current holds each idle
cascode on. Transistor retiming latches and switch drivers set both pulse edges from one clock path, and pulsed
PMOS sources compensate the common mode of the pulse. Data-weighted averaging (DWA) in SystemVerilog registers the
flash word on ckf, which two replica comparators in series give once they have decided, and rotates the word itself
onto the DAC cells.

Every analog block is in transistors and the whole modulator converts in ngspice with the DWA logic in the loop.
The 28 DAC unit sources are drawn as one interleaved common-centroid array (layout/dacarray.py) and simulated
after extraction; every other block is schematic. A behavioural model (model/) takes its parameters from block
runs at each corner and gives the peak SNDR, and the DWA logic is routed through the kit's stock OpenROAD flow.

## 1. Block diagram

Every box is a transistor-level subcircuit in ip/ except DWA, which is rtl/dwa.sv.

```
            trim1[1:0]               trim2[1:0]
                |                        |
inp/inn --> [gm1] --> v1 (captrim) --> [gm2] --> v2 (captrim) --+--> [7 x comparator on ladder] --> therm[6:0]
              ^        ^  ^              |          ^           |          ^                            |
              |        |  +----[gm3]-----+----------|-----------+          | ilad                   [dwa, SV]
  vref --> [bias, vtoi] ----------------------------------------------------+                            |
              |        [DAC1: 7 x (3 dacunit + daccell)]  [DAC2: 7 x (dacunit + daccell)]             sel[6:0]
              +------> vgdac      dacpcomp, dumpbuf        dacpcomp, dumpbuf  <-- [7 x retime] <--------+
                                                                                       ^
  clk --> [clkbuf] --> ckc (flash), ck/ckb (retime, dacpcomp), ckl (dwa)              dout[2:0] <-- dwa
                         ckc --> [flashclk: 2 replica comparators on t6, t0, t3] --> ckf (dwa)
```

## 2. Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of revision ca1d6ca (2026-12-22, empty
HOME, 3252 s in all, with a 50-cycle power transient beside it for its first 20 minutes), except where a table names another run. All are schematic in transistors except the DAC unit
array, which is extracted. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), with rppd and cap_cmim at their high extreme in the slow corners and their low extreme
in the fast one. That run read SIGNOFF OPEN for signoff/hodrin.toml, every miss on the pending list, and SIGNOFF
PASS for signoff/dacarray.toml. The aim for CI is 50 minutes (signoff/pending, ci_time).

### 2.1 Rows of the specification

The rows of the specification read as follows.

| row                       | limit     | tt      | ss_hot  | ss_cold | ff_cold | status                          |
|---------------------------|-----------|---------|---------|---------|---------|---------------------------------|
| sndr_peak (dB), model     | >= 57     | 58.26   | 55.77   | 56.96   | 58.53   | missed at ss_hot and ss_cold, pending |
| sndr_peak_stretch (dB)    | >= 60     | 58.26   |         |         |         | stretch, missed                 |
| dc_half_scale_typ (% FS)  | <= 1.5    | 0.45    |         |         |         | met                             |
| dc_half_scale (% FS)      | <= 3      | 0.45    | 1.34    | 0.45    | 0.89    | met                             |
| power (mW)                | <= 6      | 5.36    |         |         |         | met, 4.71 transistors and 0.65 logic estimate |
| powerdown_current (uA)    | <= 3      | 1.91    |         |         |         | met, 1.2 V, 85 C, clk stopped   |
| ugf_trimmed (%)           | <= 10     | 0.57    | 6.35    | 1.30    | 2.03    | met                             |
| ugf_untrimmed (%)         | reported  | 0.57    | 19.83   | 13.82   | 26.09   | stretch, reported               |
| gm1_hd3 (dBc)             | <= -62    | -68.62  | -63.58  | -63.42  | -68.14  | met                             |
| dac_unit_sigma (%)        | <= 0.4    | 0.287   |         |         |         | met, extracted array, 30 samples |
| vtoi_phase_margin (deg)   | >= 60     | 66.6    | 68.7    | 77.8    | 62.9    | met                             |
| cmfb1_phase_margin (deg)  | >= 45     | 65.0    | 66.0    | 66.8    | 62.8    | met                             |
| cmfb2_phase_margin (deg)  | >= 45     | 49.2    | 53.5    | 48.9    | 46.6    | met                             |
| bias_startup (ns)         | <= 200    | 169.8   | 173.1   | 171.2   | 146.1   | met, cells steered to the integrators |
| model_agreement (%)       | <= 10     | 3.30    | 3.09    | 1.37    | 3.14    | met                             |
| dwa_bench (failures)      | 0         | 0       |         |         |         | met, 21792 cycles               |
| dwa_reset (unknown outputs) | 0       | 0       |         |         |         | met, 1256 check points          |
| dwa_routed (violations)   | 0         | 0       |         |         |         | met                             |
| dwa_setup_slack (ns)      | >= 0      | 0.115   |         |         |         | met, slow corner                |
| dwa_hold_slack (ns)       | >= 0      | 0.269   |         |         |         | met, fast corner                |

The power-down current holds with clk stopped; a running clock switches the clock buffer's input stage, which sits
ahead of the pd gate, and takes the current above 3 uA. bias_startup holds with the cells steered to the
integrators, as its bench holds them; with the cells dumping in the return-to-zero state the unit current
overshoots and misses 200 ns at ss_hot (signoff/pending, bias_startup_dumping). The model's SNDR and the logic's
rows are described in sections 2.4 and 2.6. The power row adds the routed
logic's power from the flow's report (0.652 mW at the typical Liberty, an estimate) to the transistors' 4.71 mW.
The datasheet (doc/datasheet.md) gives the power of each block.

### 2.2 Rows of the project

The project adds rows of its own: the second review's cases, the integrator leaks of review findings F1 and G2,
the dump buffers' stability and the DAC pulse widths of review finding G3.

| row                        | limit     | tt      | ss_hot  | ss_cold | ff_cold | status                      |
|----------------------------|-----------|---------|---------|---------|---------|-----------------------------|
| int1_leak (per cycle)      | <= 0.009  | 0.0040  | 0.0066  | 0.0033  | 0.0042  | met, worst of three points  |
| int2_leak (per cycle)      | <= 0.03   | 0.0788  | 0.1001  | 0.0205  | 0.0951  | missed, pending             |
| dumpbuf1_phase_margin (deg)| >= 45     | 91.2    | 94.3    | 91.5    | 89.2    | met                         |
| dumpbuf2_phase_margin (deg)| >= 45     | 88.5    | 91.0    | 88.8    | 86.5    | met                         |
| dac_pulse_width (ps)       | 3115 to 3135 | 3110.6 | 3093.2 | 3106.5 | 3109.7 | missed, pending             |
| dac2_pulse_width (ps)      | 3115 to 3135 | 3112.0 | 3106.5 | 3100.9 | 3104.8 | missed, pending             |
| gm2_full_swing (%)         | -3 to 3   | 0.78    | 1.71    | 1.94    | 0.54    | met                         |
| gm3_distortion (dBFS)      | <= -75    | -106.5  | -108.5  | -100.1  | -103.7  | met                         |
| gm1_hd3_input_cm (dBc)     | <= -62    |         |         | -62.90 at 0.85 V, -63.89 at 0.95 V | | met               |
| array_unit_sigma (%)       | <= 0.4    | 0.287       |         |         |         | met, signoff/dacarray.toml  |

int_leak reads each integrator's leak at its common mode and at +-0.16 V of v1 and +-0.27 V of v2 differential,
and the row takes the worst point. At the common mode int2_leak reads 0.018 to 0.033 per cycle, so the miss is
Gm2's output conductance toward the ends of v2's swing; Gm2's usable window at 1.08 V is narrower than the swing
(gm2 notes, section 13). The bench holds C2 at trim code 1, one step from the code the loop takes at tt and
ss_hot (signoff/pending). The pulse widths are each cell's charge over its plateau current; a cell's pulse ends on
ck's fast edge but starts on ckb's slower one, so the widths fall 3 to 22 ps short (retiming notes, section 6).
The clock bench also prints the compensation's widths (3096 to 3178 ps) and, at each compensation switch's own
threshold, the overlap of its pulse and dump switches, which is negative at the slow corners (signoff/pending,
ckb_end_gap).

The offsets bench prints the mismatch sigma of Gm1's input offset and of the seven comparators (30 fixed seeds at
tt) as stretch rows.

| block         | sigma (mV) | sigma (% of its full scale) |
|---------------|------------|-----------------------------|
| Gm1, input    | 2.24       | 0.7 of 300 mV               |
| comparator 0  | 22.97      | 15.3 of 150 mV              |
| comparator 1  | 14.12      | 9.4                         |
| comparator 2  | 12.99      | 8.7                         |
| comparator 3  | 13.48      | 9.0                         |
| comparator 4  | 17.22      | 11.5                        |
| comparator 5  | 13.45      | 9.0                         |
| comparator 6  | 16.83      | 11.2                        |

The offsets bench now feeds the V-to-I's compensation lines from the unit array, whose 28 devices come before the
comparators in the netlist, so the fixed-seed draws fall differently; these sigmas differ from the 13.1 to 19.0 mV
of the run of revision 52d5062 and from the model's
typed-in table (signoff/pending, model_mismatch_table). The four input devices alone give 12.3 mV (comparator notes,
section 4).

### 2.3 Whole modulator

The modulator bench runs from power-up at half-scale DC and takes its figures over codes 65 to 128.

| row or figure                         | limit      | tt      | ss_hot  | ss_cold | ff_cold |
|---------------------------------------|------------|---------|---------|---------|---------|
| dc_half_scale (% FS)                  | <= 3       | 0.45    | 1.34    | 0.45    | 0.89    |
| power, transistors (mW)               |            | 4.71    | 3.91    | 3.09    | 5.54    |
| trim codes C1, C2                     |            | 1, 2    | 0, 0    | 0, 1    | 3, 3    |
| mean code (ideal 5.25)                |            | 5.234   | 5.203   | 5.234   | 5.281   |
| codes settled after power-up, ns      |            | 293.8   | 337.5   | 381.3   | 200.0   |
| v1 common mode, mV pp (R1)            | 30         | 4.3     | 8.9     | 11.8    | 2.6     |
| v2 common mode, mV pp (R1)            | 30         | 29.5    | 36.3    | 50.0    | 30.8    |
| v2 common mode less t3, mV pp         |            | 35.6    | 27.3    | 44.4    | 45.7    |
| v1 range, V (R2)                      |            | 0.557 to 0.682 | 0.539 to 0.665 | 0.525 to 0.671 | 0.577 to 0.692 |
| v2 range, V (R2)                      |            | 0.551 to 0.768 | 0.538 to 0.771 | 0.450 to 0.881 | 0.558 to 0.769 |
| differential tap step, mV (R7)        | 42.9       | 42.7    | 42.6    | 42.5    | 42.8    |
| ck low width, ps (R10)                |            | 3126.4  | 3121.5  | 3128.4  | 3120.7  |
| latest decision at 1 mV after clk, ns |            | 0.824   | 1.357   | 1.668   | 0.547   |
| flash clock ckf after clk, ns         |            | 0.900   | 1.397   | 1.499   | 0.622   |
| regeneration time constant, ps        |            | 24.7    | 54.7    | 143.2   | 14.8    |
| overdrive that misses ckf, mV         |            | 0.046   | 0.48    | 3.26    | 0.006   |
| routed logic path ckf to sel, ns      |            | 1.820   | 1.820   | 1.820   | 0.395   |
| sel before the falling edge, ns (G1)  | > 0        | 0.745   | 0.429   | 0.323   | 2.347   |
| CPU time of the transient, s          | 720 (plan) | 1266    | 1134    | 1228    | 1274    |

The settle time counts from power-up, with pd low from the start, to the first edge after which every running mean
of eight codes stays within one code of the mean of codes 65 to 128. At ss_cold the codes stay 0 until the ladder
is up and ckf starts, then overload before they settle at cycle 61. v2's common mode no longer drifts with the
ladder, which now settles with 51.5 ns at tt (gm2 notes, section 14), but the smaller tap capacitors let the
comparators' kick through to t3 within each cycle, so the span stays above 30 mV pp at ss_hot and ss_cold
(signoff/pending). The transient of 130 cycles took 1134 s to 1274 s of CPU a corner, against the plan's 12
minutes.

`make dc-levels` (2026-12-21, revision b3e7d66's circuits, which had the inverter-chain ckf, tt, trim codes 1 and
1, hand header) gave the DC transfer at three levels. It has not been run on this revision.

| input (FS) | mean code | ideal code | error (% FS) |
|------------|-----------|------------|--------------|
| -0.5       | 1.766     | 1.750      | 0.45         |
| +0.25      | 4.359     | 4.375      | 0.45         |
| +0.5       | 5.250     | 5.250      | 0.00         |

### 2.4 Model

The model bench (tools/model_bench.py, doc/notes/model.rst) runs its blocks at each corner, sweeps a sine from
-12 to 0 dBFS over 8192 codes, and at the peak amplitude runs each impairment alone on the nominal loop. The
noise is a .noise estimate, and the comparator and DAC unit sigmas are typed in from CI's mismatch runs.

| figure (dB unless named)       | tt      | ss_hot  | ss_cold | ff_cold |
|--------------------------------|---------|---------|---------|---------|
| sndr_peak_db                   | 58.26   | 55.77   | 56.96   | 58.53   |
| amplitude at the peak (dBFS)   | -2      | -2      | -1      | -3      |
| ideal loop at that amplitude   | 67.7    | 67.7    | 67.4    | 67.2    |
| Gm and C spread alone          | 67.5    | 65.9    | 68.0    | 67.1    |
| leak alone                     | 62.8    | 58.8    | 67.4    | 62.4    |
| Gm1 third order alone          | 64.6    | 64.5    | 60.0    | 64.1    |
| comparator and Gm1 offsets alone | 64.2  | 64.2    | 64.6    | 63.6    |
| late decisions alone           | 68.2    | 67.3    | 67.7    | 67.8    |
| noise alone (estimate)         | 62.7    | 61.3    | 63.1    | 62.6    |
| jitter alone                   | 66.1    | 66.1    | 66.2    | 65.5    |
| int2 leak at +-0.27 V (per cycle) | 0.079 | 0.100  | 0.020   | 0.095   |
| input noise in band (dBFS)     | -66.3   | -65.1   | -66.9   | -67.7   |
| Gm1 HD3 at -3 dBFS, DC transfer (dBc) | -69.3 | -69.3 | -63.3 | -68.1 |
| block runs, CPU (s)            | 990     | 914     | 1017    | 1070    |
| sweep, CPU (s)                 | 51      | 65      | 51      | 39      |

At ss_hot the second integrator's leak over the swing holds the SNDR below 57 dB, and Gm2's window at 1.08 V is the
cause (signoff/pending). At ss_cold Gm1's third harmonic in its DC transfer does, because its bias falls with
temperature; the gm1_hd3 row, which reads Gm1 into its integrator at 1 MHz, is met there with 1.4 dB to spare.
The input noise is 2 to 3 dB better than in the previous revision, because Gm1's current sources are degenerated.

### 2.5 Model against transistors

model_match runs the transistors and the model from power-up on a -3 dBFS sine at 2.5 MHz and compares the
continuous rms of v1p - v1n over cycles 64 to 128. It runs the trim searches first, so the transistors take the
model's own codes, and starts the transient beside its other block runs, which the model bench of the same run
shares (tools notes, section 5).

| figure                          | tt      | ss_hot  | ss_cold | ff_cold |
|---------------------------------|---------|---------|---------|---------|
| trim codes C1, C2               | 1, 2    | 0, 0    | 0, 1    | 3, 3    |
| v1 rms, transistors (mV)        | 84.67   | 86.60   | 85.22   | 83.11   |
| v1 rms, model (mV)              | 87.46   | 89.27   | 86.39   | 85.71   |
| swing_error_pct                 | 3.30    | 3.09    | 1.37    | 3.14    |

### 2.6 Logic

The DWA logic (doc/notes/dwa.rst) registers the flash word and the pointer on ckf, rotates the registered word
onto sel through three levels of multiplexers, and counts its ones for the next pointer and for dout on clk's
falling edge. tools/dwa_flow.py takes it through the kit's stock OpenROAD flow: 152 cells, no routing violation,
0.115 ns of setup slack at the slow corner and 0.269 ns of hold slack at the fast one with a 5% derate, a path from
ckf to sel of 1.820 ns (slow) and 0.395 ns (fast), and 0.652 mW at the typical Liberty with each flash bit toggling
every other cycle. dwa_bench compares the RTL in Icarus with tools/dwa_ref.py over every flash word from every
pointer and 20000 seeded cycles with bubbles and pd pulses, and dwa_reset counts unknown outputs after reset.

### 2.7 Spectrum

`make spectrum` drives the whole modulator with a -6 dBFS sine at 1.5625 MHz (bin 5 of 512 codes after 64
settling codes) and prints the SNDR and the second and third harmonics beside the mean of the noise bins around
each. It runs the model on the same stimulus and corner beside the transistors, and gives the spread of the same
record's SNDR over 20 start phases, with and without the model's noise, because a record of 16 in-band bins is a
draw. The transistors' transient runs at the sign-off header's reltol (1e-4).

On this revision only the model's side has run (`make spectrum-corners SPECTRUM_ARGS=--no-transistors` in the
clean clone of the sign-off run above, with its own block runs under the hand-run header, 2026-12-22). The transistors' transients of the
repaired circuit take more than 3.5 h of one core each at the sign-off header's reltol and were not run
(signoff/pending, spectrum_transistors), so the transistors have not been read against the model's spread on this
revision.

The model's figures on this stimulus read as follows (harmonics beside the mean of the noise bins around each).

| figure (dB)                        | tt              | ss_hot          | ss_cold         |
|------------------------------------|-----------------|-----------------|-----------------|
| model trim codes C1, C2            | 1, 2            | 0, 0            | 0, 1            |
| model, SNDR of the record          | 56.10           | 56.05           | 53.94           |
| model, HD2 / its floor (dBc)       | -67.87 / -71.05 | -69.63 / -64.66 | -69.60 / -72.25 |
| model, HD3 / its floor (dBc)       | -58.24 / -57.92 | -59.24 / -56.83 | -55.51 / -57.76 |
| model over 20 phases, min to max   | 53.58 to 60.79  | 52.46 to 59.10  | 52.10 to 59.57  |
| mean over 20 phases                | 56.94           | 56.20           | 56.36           |
| the same without the model's noise | 53.17 to 61.42  | 54.74 to 62.47  | 52.93 to 60.69  |

The runs of earlier revisions, at reltol 1e-3 and without the model, are kept below for comparison.

| circuits        | corner  | trim codes | SNDR (dB) | HD2 (dBc) | its floor (dBc) | HD3 (dBc) | its floor (dBc) | CPU (s) |
|-----------------|---------|------------|-----------|-----------|-----------------|-----------|-----------------|---------|
| b3e7d66         | tt      | 1, 1       | 64.76     | -76.91    | -74.94          | -68.22    | -64.93          | 5826    |
| b3e7d66         | ss_cold | 0, 0       | 59.11     | -63.03    | -77.93          | -64.18    | -60.27          | 6269    |
| 2709b0e         | tt      | 1, 0       | 62.36     | -71.06    | -76.25          | -67.07    | -65.87          | 6144    |
| 2709b0e         | ss_cold | 0, 0       | 57.69     | -63.23    | -67.52          | -62.24    | -60.85          | 6061    |

On revision b3e7d66 the second harmonic at ss_cold stood 14.9 dB above its floor; its source is not found yet
(signoff/pending).

### 2.8 Crossings

`signoff run crossings/crossings.toml` ran each block's shortest bench and the DC bench at the three crossings of
the specification's ranges on revision ca1d6ca (2026-12-22, in the clean clone of the sign-off run of section 2;
its last line is SIGNOFF FAIL, because the crossings have no pending list of their own). The misses stand in
signoff/pending under the crossing keys.

| figure                        | limit        | ff, 1.08 V, 85 C | ss, bcs, 1.08 V, 85 C | ff, wcs, 1.32 V, -40 C |
|-------------------------------|--------------|------------------|-----------------------|------------------------|
| half-scale DC error (% FS)    | <= 3         | 1.79             | 1.79                  | 2.23                   |
| Gm1 HD3 (dBc)                 | <= -62       | -55.34           | -58.76                | -70.09                 |
| V-to-I phase margin (deg)     | >= 60        | 62.8             | 55.8                  | 72.3                   |
| first CMFB phase margin (deg) | >= 45        | 51.6             | 63.3                  | 64.8                   |
| second CMFB phase margin (deg)| >= 45        | 56.9             | 52.2                  | 50.4                   |
| DAC current start-up, cells steered to the integrators (ns) | <= 200 | 194.9 | 194.4            | 148.5                  |
| first integrator leak         | <= 0.009     | 0.0087           | 0.0149                | 0.0031                 |
| second integrator leak        | <= 0.03      | 0.190            | 0.171                 | 0.069                  |
| Gm1/C1 unity gain after trim (%) | <= 10     | 5.41             | 3.29                  | 8.07                   |
| DAC1 pulse width (ps)         | 3115 to 3135 | 3091.6           | 3092.1                | 3110.3                 |
| DAC2 pulse width (ps)         | 3115 to 3135 | 3102.4           | 3101.6                | 3106.3                 |
| codes settled after power-up (ns) |          | 243.8            | 281.3                 | 275.0                  |
| v2 common mode (mV pp)        | 30           | 33.3             | 31.2                  | 38.1                   |

## 3. Ports

The top level is ip/hodrin.spice; the DWA logic sits beside it and closes the loop through therm, ckl and sel.

| port           | direction | description                                               |
|----------------|-----------|-----------------------------------------------------------|
| vdda, vssa     | supply    | analog supply, 1.08 V to 1.32 V                           |
| vddd, vssd     | supply    | clock, comparator, retiming and logic supply, same range  |
| inp, inn       | input     | 300 mV peak differential full scale, common mode 0.90 V +-50 mV |
| vref           | input     | 0.60 V reference for the DAC and ladder currents, no DC load |
| clk            | input     | 160 MHz, 50% duty                                          |
| pd             | input     | power-down, high is off; also resets the DWA pointer      |
| trim1, trim2   | input     | 2-bit capacitor trim codes of C1 and C2, code 1 nominal    |
| therm[6:0]     | output    | flash word to the DWA logic                               |
| sel[6:0]       | input     | DAC cell selection from the DWA logic                     |
| ckl            | output    | clock to the DWA logic                                    |
| ckf            | output    | flash clock from the replica comparators, on which the DWA logic registers therm |
| dout[2:0]      | output    | output code 0 to 7 from the DWA logic, one per cycle      |

## 4. Using it

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, Python 3.11 with venv, the IHP
SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`,
and the sign-off command `signoff`. `signoff` is the project's sign-off:
only a run whose last line reads SIGNOFF PASS is signed off. Each command below installs what it needs (the
Python packages of requirements.txt into build/venv, and the Verilator library of the DWA logic into build/cosim).

| command               | what it does                                                                  |
|-----------------------|-------------------------------------------------------------------------------|
| `make run`            | the whole modulator at tt in transistors: trim search, transient from power-up at half-scale DC, codes and DC error |
| `make test`           | builds the layout, pytest, then `signoff run` on signoff/hodrin.toml and signoff/dacarray.toml, whole (the command CI runs) |
| `make BENCH CORNER=X` | one sign-off bench at one corner (modulator, model_match, model, powerdown, ugf_trim, gm1_hd3, dac_match, bias_loop, cmfb, startup, gm2_swing, gm3_hd3, int_leak, dumpbuf, offsets, clkbuf, and the logic's dwa_bench, dwa_reset and dwa_flow, which have no corner) |
| `make layout`         | draws the DAC array into build/gds/dacarray.gds; `make layout-png` renders doc/dacarray.png from that GDS with KLayout's renderer |
| `make power CORNER=X` | each block's supply power in a 50-cycle modulator transient at half-scale DC (tools/power.py, kept out of CI) |
| `make plots`          | the datasheet's curves (tools/plots.py): SNDR against amplitude from the model bench of the last sign-off run, and the spectra of `make spectrum` |
| `make dc-levels`      | the whole modulator at tt with DC inputs of -0.5, +0.25 and +0.5 FS, side by side (kept out of CI) |
| `make spectrum CORNER=X` | the whole modulator and the model with a -6 dBFS sine, 512 codes after 64, SNDR, HD2 and HD3 beside their floors, and the model's SNDR over 20 start phases, with and without its noise (kept out of CI, more than 3 h of one core at the sign-off header's reltol); `make spectrum-corners` runs tt, ss_hot and ss_cold side by side, and SPECTRUM_ARGS passes `--no-model`, `--no-transistors` or `--codes` to tools/spectrum.py |
| `make dwa-deck`       | the DWA logic through ngspice's bridges, by hand                              |
| `make tables`         | regenerates the gm/ID tables in tables/ from the kit's models                  |

Block benches (benches/tb_*.sp) run by hand from benches/ with `SPICE_USERINIT_DIR=$PWD/../spice ngspice -b
tb_NAME.sp`; mk/*.mk holds their targets. `signoff run crossings/crossings.toml` runs each block's shortest bench
and the DC bench at the three crossings of the ranges, outside CI. Open items stand in signoff/pending.

## 5. Layout of the repository

| folder        | contents                                                         |
|---------------|------------------------------------------------------------------|
| ip/           | one SPICE subcircuit a block, and the top level hodrin.spice      |
| rtl/          | dwa.sv                                                           |
| model/        | behavioural model of the modulator                               |
| flow/         | OpenROAD flow configuration and constraints of the DWA logic      |
| benches/      | ngspice decks: sign-off benches and block benches (tb_*)          |
| tools/        | gm/ID tables, CT-to-DT mapping, ideal loop, SNDR, raw files, trim search, modulator, model, model_match, spectrum and DWA benches, flow script, power by block, datasheet plots |
| tests/        | pytest; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| tables/       | gm/ID tables, generated by tools/gmid.py                          |
| layout/       | gdstk script of the DAC unit array                               |
| signoff/      | sign-off configurations, the specification's rows, pending list  |
| crossings/    | configuration of the crossing runs, kept out of CI               |
| doc/          | datasheet, design review table, design notes, and the layout picture and curves (drawn by tools/plots.py and layout/dacarray.py) |

## 6. Changes from the plan

The design departs from the plan in these points, each with its reason in doc/notes.

| change                                                   | reason                                              |
|----------------------------------------------------------|-----------------------------------------------------|
| input common mode 0.90 V +-50 mV, not 0.85 V             | Gm1's tail keeps saturation at the low end (review case S3) |
| v1 common mode 0.60 V                                    | Gm1's third harmonic is lowest there                 |
| one retiming cell drives cell k of both DACs             | identical edges for both DACs and fewer transistors in the 130-cycle run |
| Rv = 10.697 (2 Ru + 2/gm), 26.2 units of Gm1's rppd unit | the loop coefficients k1/b1 = 1.9631, with 2/gm from tb_gm1 at tt |
| ladder in Gm1's rppd unit, fed 0.936 of a unit current   | keeps the 42.9 mV differential step with the new Rv  |
| DAC2 compensation on its own gate lines                  | headroom above v2 at 1.08 V                          |
| switches below one cascode a branch, keep-alive currents | no switched node between an integrator and the dump node (review finding F1) |
| unit source 8 um by 10.4 um                              | unit sigma with margin against 0.4% (review of the first cut) |
| flash word registered in rtl/dwa.sv on ckf               | no ideal sampler between the flash and the logic (review finding F4) |
| ckf from two replica comparators in series (ip/flashclk.spice) | ckf follows the comparators' regeneration over the corners (review finding G1, flash clock notes) |
| pointer registered on ckf with the flash word, the word itself rotated onto sel | sel moves once a cycle and never at the falling edge, and no count lies on the sel path (DWA notes) |
| Gm1's start-up feeds of 320, 40 and 20 uA                | its bias lines settle well before code 65 at ss_cold  |

Design failures met so far, with cause and fix, are in doc/notes; the review table is doc/design_review.rst.
