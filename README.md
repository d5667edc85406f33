# Hodrin

Hodrin is a second-order, 3-bit continuous-time delta-sigma modulator for IHP SG13G2. It digitises one I or Q
channel of a duty-cycled zero-IF receiver for 10 MHz WLAN channels: a 160 MHz clock, an oversampling ratio of 16 and
a 5 MHz signal band, from 1.08 V to 1.32 V supplies on sg13_lv devices. The loop filter is a Gm-C resonator. Both
feedback DACs are half-return-to-zero current-steering arrays whose cells have a third switch to a dump node, so
the unit source stays saturated through the return-to-zero half. The switches sit below one cascode for each
branch, so no node is carried between an integrator and the dump node, and a keep-alive current holds each idle
cascode on. Transistor retiming latches and switch drivers set both pulse edges from one clock path, and pulsed
PMOS sources compensate the common mode of the pulse. Data-weighted averaging (DWA) in SystemVerilog rotates the
DAC cells and registers the flash word on a delayed clock that the clock buffer makes.

Every analog block is in transistors and the whole modulator converts in ngspice with the DWA logic in the loop.
The 28 DAC unit sources are drawn as one interleaved common-centroid array (layout/dacarray.py) and simulated
after extraction; every other block is schematic.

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
```

## 2. Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of revision 309c126 (2026-12-21, 1691 s
on an idle machine), whose circuits this revision keeps. All are schematic in
transistors except the DAC unit array, which is extracted. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with rppd and cap_cmim at their high extreme in the
slow corners and their low extreme in the fast one.

### 2.1 Rows of the specification

| row                      | limit     | tt      | ss_hot  | ss_cold | ff_cold | status                          |
|--------------------------|-----------|---------|---------|---------|---------|---------------------------------|
| ugf_trimmed (%)          | <= 10     | 6.29    | 0.97    | 7.26    | 2.49    | met                             |
| ugf_untrimmed (%)        | reported  | 6.29    | 14.57   | 9.56    | 33.48   | stretch, reported               |
| gm1_hd3 (dBc)            | <= -62    | -61.43  | -54.40  | -57.27  | -64.30  | missed, pending, three attempts |
| dac_unit_sigma (%)       | <= 0.4    | 0.223   |         |         |         | met, extracted array, 30 samples |
| vtoi_phase_margin (deg)  | >= 60     | 66.6    | 68.6    | 77.7    | 62.9    | met                             |
| cmfb1_phase_margin (deg) | >= 45     | 63.2    | 63.0    | 69.3    | 61.4    | met                             |
| cmfb2_phase_margin (deg) | >= 45     | 50.9    | 55.2    | 50.7    | 47.8    | met                             |
| bias_startup (ns)        | <= 200    | 155.6   | 175.7   | 169.5   | 137.5   | met                             |
| sndr_peak, model_agreement, DWA bench, reset and flow rows | | |  |         |         | not built, pending              |

The DC, power and power-down rows are in section 2.3. The trim residual at tt grew from 2.5% to 6.3% with Gm1's
faster start-up feeds (doc/notes/gm1.rst, section 12). cmfb2_phase_margin fell from 63 to 67 deg to 48 to 55 deg
with Gm2's cascodes (gm2 notes, section 10). By hand, `signoff sim` of dac_match with 30 samples on the
extracted array gave 0.190%, 0.159%, 0.241% and 0.230% at tt, ss_hot, ss_cold and ff_cold.

### 2.2 Rows of the project

The project adds rows of its own: the second review's cases, the integrator leaks of review finding F1, the dump
buffers' stability and the DAC pulse width.

| row                        | limit     | tt      | ss_hot  | ss_cold | ff_cold | status                      |
|----------------------------|-----------|---------|---------|---------|---------|-----------------------------|
| int1_leak (per cycle)      | <= 0.009  | 0.0042  | 0.0056  | 0.0033  | 0.0047  | met                         |
| int2_leak (per cycle)      | <= 0.03   | 0.0208  | 0.0240  | 0.0158  | 0.0234  | met                         |
| dumpbuf1_phase_margin (deg)| >= 45     | 90.4    | 93.5    | 90.6    | 88.4    | met                         |
| dumpbuf2_phase_margin (deg)| >= 45     | 88.4    | 90.8    | 88.9    | 86.3    | met                         |
| dac_pulse_width (ps)       | 3115 to 3135 | 3126.2 | 3121.0 | 3128.3  | 3120.6  | met, clock buffer bench     |
| gm2_full_swing (%)         | -3 to 3   | 0.78    | 1.71    | 1.94    | 0.54    | met                         |
| gm3_distortion (dBFS)      | <= -75    | -106.5  | -108.5  | -100.1  | -103.7  | met                         |
| gm1_hd3_input_cm (dBc)     | <= -62    |         |         | -56.42 at 0.85 V, -57.60 at 0.95 V | | missed with gm1_hd3 |
| array_unit_sigma (%)       | <= 0.4    | 0.223   |         |         |         | met, signoff/dacarray.toml  |

The offsets bench prints the mismatch sigma of Gm1's input offset and of the seven comparators (30 fixed seeds
at tt) as stretch rows.

| block         | sigma (mV) | sigma (% of its full scale) |
|---------------|------------|-----------------------------|
| Gm1, input    | 2.75       | 0.92 of 300 mV              |
| comparator 0  | 20.1       | 13.4 of 150 mV              |
| comparator 1  | 14.3       | 9.5                         |
| comparator 2  | 13.9       | 9.3                         |
| comparator 3  | 16.0       | 10.6                        |
| comparator 4  | 14.3       | 9.5                         |
| comparator 5  | 13.6       | 9.0                         |
| comparator 6  | 16.9       | 11.3                        |

The comparators' offsets are a third of a threshold step and are not trimmed; the model of the next step takes
them.

### 2.3 Whole modulator

The modulator rows and the design review's evidence come from the same sign-off run (SIGNOFF OPEN for
signoff/hodrin.toml, SIGNOFF PASS for signoff/dacarray.toml), taken over codes 65 to 128 of each corner's
transient.

| row or figure                         | limit      | tt      | ss_hot  | ss_cold | ff_cold |
|---------------------------------------|------------|---------|---------|---------|---------|
| dc_half_scale_typ (% FS)              | <= 1.5     | 0.45    |         |         |         |
| dc_half_scale (% FS)                  | <= 3       | 0.45    | 2.23    | 1.34    | 1.34    |
| power (mW)                            | <= 6       | 4.37    |         |         |         |
| powerdown_current (uA), 1.2 V, 85 C   | <= 3       | 1.89    |         |         |         |
| dac_unit_sigma (%), extracted array   | <= 0.4     | 0.223   |         |         |         |
| trim codes C1, C2                     |            | 1, 1    | 0, 0    | 0, 0    | 3, 3    |
| mean code (ideal 5.25)                |            | 5.234   | 5.172   | 5.203   | 5.297   |
| v1 common mode, mV pp (R1)            | 30         | 4.2     | 6.3     | 6.8     | 2.7     |
| v2 common mode, mV pp (R1)            | 30         | 48.2    | 57.7    | 57.5    | 39.3    |
| v2 common mode less t3, mV pp         |            | 16.7    | 19.2    | 22.5    | 15.4    |
| v1 range, V (R2)                      |            | 0.557 to 0.687 | 0.547 to 0.673 | 0.522 to 0.658 | 0.572 to 0.694 |
| v2 range, V (R2)                      |            | 0.531 to 0.772 | 0.539 to 0.747 | 0.533 to 0.769 | 0.561 to 0.778 |
| differential tap step, mV (R7)        | 42.9       | 42.6    | 42.4    | 42.2    | 42.7    |
| DAC pulse width, ps (R10)             | 3125 +- 10 | 3126.5  | 3121.6  | 3128.9  | 3120.7  |
| sel before the falling edge, ns (R9)  |            | 0.955   | 0.378   | 0.806   | 1.333   |
| latest decision at 1 mV after clk, ns |            | 0.820   | 1.352   | 1.661   | 0.544   |
| flash clock ckf after clk, ns         |            | 1.497   | 2.250   | 1.816   | 1.018   |
| flash margin, ns (F4)                 | > 0        | 0.677   | 0.898   | 0.155   | 0.473   |
| CPU time of the transient, s          | 720 (plan) | 1303    | 1109    | 1315    | 1366    |

v2's common mode now follows the ladder's centre tap t3, which still settles over codes 65 to 128 with a time
constant near 110 ns, so its span over the window misses the design review's 30 mV at every corner while its span
less t3 stays within it (gm2 notes, section 11, and signoff/pending). v1's common mode stays within 30 mV at every
corner. The clock drivers balance the pulse edges on their real loads (doc/notes/retime.rst, section 4).

`make dc-levels` (2026-12-21, this revision's circuits, tt, trim codes 1 and 1 from the search, hand header)
gives the DC transfer at three levels.

| input (FS) | mean code | ideal code | error (% FS) |
|------------|-----------|------------|--------------|
| -0.5       | 1.766     | 1.750      | 0.45         |
| +0.25      | 4.359     | 4.375      | 0.45         |
| +0.5       | 5.250     | 5.250      | 0.00         |

The +0.5 FS run reads 0.00% FS where the sign-off run reads 0.45%: one code step in the 64-code window is
0.446% FS, and the hand header and the sign-off header differ in their simulator options.

The power figure covers both supplies of the transistor circuit. The DWA logic runs in Verilator, so its power is
not in it; Yosys maps it to about 80 cells, an estimate of 0.02 mW that no simulation has checked yet. The
transient of 130 cycles took 1109 s to 1366 s of CPU a corner in the sign-off run, against the plan's 12 minutes
(doc/notes/tools.rst, section 4).

`make spectrum` drives the whole modulator with a -6 dBFS sine at 1.5625 MHz (bin 5 of 512 codes after 64
settling codes) and prints the SNDR and the second and third harmonics beside the mean of the noise bins around
each. It ran at tt and ss_cold side by side on this revision's circuits (2026-12-21, schematic, trtol 1), and
before that on the circuits of revision 2709b0e, whose Gm2 had no cascodes.

| circuits        | corner  | trim codes | SNDR (dB) | HD2 (dBc) | its floor (dBc) | HD3 (dBc) | its floor (dBc) | CPU (s) |
|-----------------|---------|------------|-----------|-----------|-----------------|-----------|-----------------|---------|
| this revision   | tt      | 1, 1       | 64.76     | -76.91    | -74.94          | -68.22    | -64.93          | 5826    |
| this revision   | ss_cold | 0, 0       | 59.11     | -63.03    | -77.93          | -64.18    | -60.27          | 6269    |
| 2709b0e         | tt      | 1, 0       | 62.36     | -71.06    | -76.25          | -67.07    | -65.87          | 6144    |
| 2709b0e         | ss_cold | 0, 0       | 57.69     | -63.23    | -67.52          | -62.24    | -60.85          | 6061    |

With Gm2 cascoded, the floor around the second harmonic fell by 10 dB at ss_cold and the SNDR rose by 2.4 dB at tt
and 1.4 dB at ss_cold. At tt neither harmonic stands above its floor. At ss_cold the second harmonic stands
14.9 dB above its floor, and it was 4.3 dB above it before. Its source is not found yet. The same run's v1p - v1n,
sampled once a cycle, carries the second harmonic about 5 dB above the bins around it, and the common mode of v1
and of v2 carries a component at twice the signal frequency that is 3.5 and 5 times larger than at tt. The item
stands in signoff/pending.

### 2.4 Crossings

`signoff run crossings/crossings.toml` (2026-12-21, revision 2709b0e's circuits) ran each block's shortest bench
at the three crossings of the ranges. After the cascoded Gm2 went in, `signoff sim crossings/crossings.toml` of
int_leak, cmfb and the DC bench ran again at each crossing (2026-12-21, this revision's circuits), with the
decks at trtol 1. The rows marked (a) come from those runs, the others from the earlier run, whose blocks this
revision does not change.

| figure                        | bar          | ff, 1.08 V, 85 C | ss, bcs, 1.08 V, 85 C | ff, wcs, 1.32 V, -40 C |
|-------------------------------|--------------|------------------|-----------------------|------------------------|
| dc_error_pct_fs (% FS) (a)    | <= 3         | 1.34             | 2.23                  | 2.68                   |
| gm1_hd3 (dBc)                 | <= -62       | -50.54           | -51.40                | -65.39                 |
| vtoi_phase_margin (deg)       | >= 60        | 62.8             | 55.8                  | 72.3                   |
| cmfb1_phase_margin (deg) (a)  | >= 45        | 35.8             | 57.3                  | 63.9                   |
| cmfb2_phase_margin (deg) (a)  | >= 45        | 60.2             | 52.9                  | 52.2                   |
| bias_startup (ns)             | <= 200       | 172.2            | 166.3                 | 142.4                  |
| int1_leak (per cycle) (a)     | <= 0.009     | 0.0064           | 0.0104                | 0.0034                 |
| int2_leak (per cycle) (a)     | <= 0.03      | 0.046            | 0.038                 | 0.017                  |
| ugf_trimmed (%)               | <= 10        | 1.61             | 4.85                  | 3.64                   |
| dac_pulse_width (ps)          | 3115 to 3135 | 3113.3           | 3121.0                | 3120.5                 |
| flash margin (ns) (a)         | > 0          | 0.94             | 0.91                  | 0.47                   |
| v1 / v2 common mode (mV pp) (a) |            | 6.0 / 44.2       | 6.6 / 35.8            | 2.8 / 68.1             |
| v2 common mode less t3 (mV pp) (a) |         | 14.9             | 16.4                  | 23.3                   |

The misses stand in signoff/pending under the crossing keys. Gm2's cascodes took int2_leak from 0.146, 0.168 and
0.101 per cycle to the figures above; at 85 C and 1.08 V it still misses. v2's common mode follows the ladder's
centre tap t3, which is still settling over codes 65 to 128 (section 2.3), so its peak-to-peak is given both
ways.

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
| ckf            | output    | delayed clock, on which the DWA logic registers therm     |
| dout[2:0]      | output    | output code 0 to 7 from the DWA logic, one per cycle      |

## 4. Using it

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, GNU make, Python 3.11 with venv, the IHP
SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), and the sign-off command `signoff`. `signoff` is the project's sign-off:
only a run whose last line reads SIGNOFF PASS is signed off. Each command below installs what it needs (the
Python packages of requirements.txt into build/venv, and the Verilator library of the DWA logic into build/cosim).

| command               | what it does                                                                  |
|-----------------------|-------------------------------------------------------------------------------|
| `make run`            | the whole modulator at tt in transistors: trim search, transient from power-up at half-scale DC, codes and DC error |
| `make test`           | builds the layout, pytest, then `signoff run` on signoff/hodrin.toml and signoff/dacarray.toml, whole (the command CI runs) |
| `make BENCH CORNER=X` | one sign-off bench at one corner (modulator, powerdown, ugf_trim, gm1_hd3, dac_match, bias_loop, cmfb, startup, gm2_swing, gm3_hd3, int_leak, dumpbuf, offsets, clkbuf) |
| `make layout`         | draws the DAC array into build/gds/dacarray.gds; `make layout-png` also redraws doc/dacarray.png |
| `make dc-levels`      | the whole modulator at tt with DC inputs of -0.5, +0.25 and +0.5 FS, side by side (kept out of CI) |
| `make spectrum CORNER=X` | the whole modulator with a -6 dBFS sine, 512 codes after 64, SNDR, HD2 and HD3 beside their floors (kept out of CI, about 1.6 h of one core) |
| `make tables`         | regenerates the gm/ID tables in tables/ from the kit's models                  |

Block benches (benches/tb_*.sp) run by hand from benches/ with `SPICE_USERINIT_DIR=$PWD/../spice ngspice -b
tb_NAME.sp`; mk/*.mk holds their targets. `signoff run crossings/crossings.toml` runs each block's shortest bench
and the DC bench at the three crossings of the ranges, outside CI. Open items stand in signoff/pending.

## 5. Layout of the repository

| folder        | contents                                                         |
|---------------|------------------------------------------------------------------|
| ip/           | one SPICE subcircuit a block, and the top level hodrin.spice      |
| rtl/          | dwa.sv                                                           |
| benches/      | ngspice decks: sign-off benches and block benches (tb_*)          |
| tools/        | gm/ID tables, CT-to-DT mapping, ideal loop, SNDR, raw files, trim search, modulator bench |
| tests/        | pytest; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| tables/       | gm/ID tables, generated by tools/gmid.py                          |
| layout/       | gdstk script of the DAC unit array                               |
| signoff/      | sign-off configurations, the specification's rows, pending list  |
| crossings/    | configuration of the crossing runs, kept out of CI               |
| doc/          | design review table, design notes and the layout picture          |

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
| Gm1's start-up feeds of 320, 40 and 20 uA                | its bias lines settle well before code 65 at ss_cold  |

Design failures met so far, with cause and fix, are in doc/notes; the review table is doc/design_review.rst.
