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

The figures below come from one run of `signoff run signoff/hodrin.toml` on this revision (2026-12-20), all on
the schematic netlists in transistors, with the DWA logic in Verilator through d_cosim. The corners are tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with rppd and cap_cmim at their
high extreme in the slow corners and their low extreme in the fast one.

| row                     | limit       | tt      | ss_hot  | ss_cold | ff_cold | status                      |
|-------------------------|-------------|---------|---------|---------|---------|-----------------------------|
| dc_half_scale_typ (% FS)| <= 1.5      | 0.00    |         |         |         | met                         |
| dc_half_scale (% FS)    | <= 3        | 0.00    | 1.79    | 1.34    | 1.79    | met                         |
| power (mW)              | <= 6        | 3.33    |         |         |         | met, logic not included     |
| powerdown_current (uA)  | <= 3        | 1.69 at 85 C |    |         |         | met                         |
| ugf_trimmed (%)         | <= 10       | 4.41    | 3.71    | 6.14    | 5.01    | met                         |
| ugf_untrimmed (%)       | reported    | 4.41    | 16.65   | 6.14    | 33.02   | stretch, reported           |
| gm1_hd3 (dBc)           | <= -62      | -63.40  | -59.29  | -66.88  | -63.25  | missed at ss_hot, pending   |
| dac_unit_sigma (%)      | <= 0.4      | 0.387   |         |         |         | met on the schematic, 30 samples; the array is not drawn |
| vtoi_phase_margin (deg) | >= 60       | 67.2    | 73.9    | 88.3    | 58.8    | missed at ff_cold, pending  |
| cmfb1_phase_margin (deg)| >= 45       | 49.2    | 53.2    | 53.1    | 44.5    | missed at ff_cold, pending  |
| cmfb2_phase_margin (deg)| >= 45       | 65.6    | 66.5    | 66.5    | 63.8    | met                         |
| bias_startup (ns)       | <= 200      | 161.9   | 195.8   | 199.1   | 175.6   | met                         |
| sndr_peak, model_agreement, DWA bench, reset and flow rows | |   |         |         |         | not built, pending          |

The project adds three rows of its own for the second review's cases. Their figures come from `signoff sim` of each
bench at each corner on this revision, schematic.

| row                     | limit       | tt      | ss_hot  | ss_cold | ff_cold | status                      |
|-------------------------|-------------|---------|---------|---------|---------|-----------------------------|
| gm2_full_swing (%)      | -3 to 3     | 0.55    | 0.60    | 0.96    | 0.50    | met                         |
| gm3_distortion (dBFS)   | <= -75      | -106.1  | -108.1  | -105.8  | -104.1  | met                         |
| gm1_hd3_input_cm (dBc)  | <= -62      |         |         | -65.97 at 0.85 V, -67.56 at 0.95 V | | met             |

The power figure covers both supplies of the transistor circuit. The DWA logic runs in Verilator, so its power is
not in it. Yosys maps it to 6 flip-flops and 77 generic gates; at 3 fF a cell with a third of the cells switching
each cycle that is about 0.02 mW, an estimate that no simulation has checked yet.

The modulator bench also prints the design review's evidence, taken over codes 65 to 128 of the same run.

| figure                              | tt      | ss_hot  | ss_cold | ff_cold |
|-------------------------------------|---------|---------|---------|---------|
| trim codes C1, C2                   | 1, 1    | 0, 0    | 1, 0    | 3, 3    |
| mean code (ideal 5.25)              | 5.250   | 5.188   | 5.297   | 5.313   |
| v1 common mode, mV pp (R1)          | 10.7    | 21.5    | 25.4    | 5.6     |
| v2 common mode, mV pp (R1)          | 23.0    | 38.4    | 40.5    | 17.4    |
| v1 range, V (R2)                    | 0.586 to 0.711 | 0.556 to 0.701 | 0.533 to 0.669 | 0.606 to 0.736 |
| v2 range, V (R2)                    | 0.572 to 0.717 | 0.498 to 0.688 | 0.541 to 0.718 | 0.602 to 0.769 |
| differential tap step, mV (R7)      | 41.7    | 41.6    | 41.4    | 41.8    |
| clock low phase at the DAC, ps (R10)| 3133    | 3120    | 3125    | 3124    |
| sel before the falling edge, ns (R9)| 1.067   | 1.094   | 1.077   | 1.064   |
| CPU time of the transient, s        | 825     | 756     | 838     | 865     |

The plan bounds the modulator transient at 12 minutes of CPU time at one corner. Inside the sign-off run, with
other benches beside it on the machine, it took 12.6 to 14.4 minutes; an earlier run of the same deck at tt alone
(before the last change of Rv) took 10.9 minutes. Both are recorded, and the bound is not met under load.

The effective DAC pulse width, charge over current, is 3126.9 ps at tt against 3125 ps in benches/tb_retime.sp,
which drives a stand-in switch trio.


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
| `make BENCH CORNER=X` | one sign-off bench at one corner (modulator, powerdown, ugf_trim, gm1_hd3, dac_match, bias_loop, cmfb, startup, gm2_swing, gm3_hd3, int_leak) |
| `make layout`         | draws the DAC array into build/gds/dacarray.gds; `make layout-png` also redraws doc/dacarray.png |
| `make dc-levels`      | the whole modulator at tt with DC inputs of -0.5, +0.25 and +0.5 FS, side by side (kept out of CI) |
| `make spectrum CORNER=X` | the whole modulator with a -6 dBFS sine, 512 codes after 64, SNDR, HD2 and HD3 beside their floors (kept out of CI, about 1.7 h of one core) |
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

Design failures met so far, with cause and fix, are in doc/notes; the review table is doc/design_review.rst.
