# Hodrin datasheet

Hodrin is a second-order, 3-bit continuous-time delta-sigma modulator for one I or Q channel of a duty-cycled
zero-IF receiver for 10 MHz WLAN channels, on IHP SG13G2 sg13_lv devices. It samples at 160 MHz with an
oversampling ratio of 16, so its signal band is 5 MHz. The loop filter is a Gm-C resonator, the quantizer a flash
of seven StrongARM comparators on a resistor ladder, and both feedback DACs are half-return-to-zero current-steering
arrays whose cells keep their sources saturated through the return-to-zero half with a third switch to a dump node.
Data-weighted averaging (DWA) logic rotates the flash word onto the DAC cells. Every analog block is a transistor
netlist; the DAC unit array is drawn and simulated after extraction, and the DWA logic is SystemVerilog routed
through the kit's stock OpenROAD flow.

## 1. Ports

The top level is ip/hodrin.spice. The DWA logic (rtl/dwa.sv) sits beside it and closes the loop through therm,
ckf, ckl and sel.

| port           | direction | description                                                                 |
|----------------|-----------|-----------------------------------------------------------------------------|
| vdda, vssa     | supply    | analog supply                                                               |
| vddd, vssd     | supply    | clock, comparator, retiming and logic supply                                |
| inp, inn       | input     | differential input, 300 mV peak full scale                                  |
| vref           | input     | 0.60 V reference for the DAC and ladder currents; the V-to-I draws no DC from it |
| clk            | input     | 160 MHz clock, 50% duty; the flash samples on its rising edge               |
| pd             | input     | power-down, high is off; it also resets the DWA pointer                     |
| trim1[1:0]     | input     | capacitor trim of the first integrator                                      |
| trim2[1:0]     | input     | capacitor trim of the second integrator                                     |
| therm[6:0]     | output    | flash word to the DWA logic                                                 |
| ckf            | output    | flash clock from two replica comparators; the logic registers therm on it   |
| ckl            | output    | logic clock                                                                 |
| sel[6:0]       | input     | DAC cell selection from the DWA logic                                       |
| dout[2:0]      | output    | output code 0 to 7 from the DWA logic, one a cycle                          |

## 2. Operating conditions

The IP is specified over the conditions below. The sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the kit's resistors and capacitors at their high
extreme in the slow corners and their low extreme in the fast one.

| condition                    | value                                           |
|------------------------------|-------------------------------------------------|
| supplies vdda and vddd       | 1.08 V to 1.32 V                                |
| temperature                  | -40 C to 85 C                                   |
| clock                        | 160 MHz, 50% duty, edges of 50 ps               |
| input common mode            | 0.90 V +-50 mV                                  |
| input full scale             | 300 mV peak differential                        |
| input source impedance       | 50 Ohm a side, as in the benches               |
| reference                    | 0.60 V through up to 1 kOhm                     |
| code                         | y = (2 n - 7) / 7 of full scale for code n      |

## 3. Start-up, power-down and wake

While pd is high every bias line is cut, the clock phases are held with ck low and ckb high, the ladder and DAC
references are off, and the DWA pointer is held at zero. When pd falls, the bias block starts and the V-to-I brings
the DAC gate line to within 1% of its final current, then the ladder settles and the replica comparators start to
give ckf. Stop clk during power-down. The power-down current of section 5 holds with clk stopped. A running clock
adds the switching of the clock buffer's input stage, which sits ahead of the pd gate, and the current then exceeds
the 3 uA limit (6.24 uA at tt, 1.2 V and 85 C with clk at 160 MHz, in a transistor run of the whole top level
outside the project's benches, whose netlist view is not recorded; no bench of the project runs the clock in
power-down). The codes are valid once the loop has left its start-up overload;
the modulator bench prints this time as settle_from_pd_ns, counted from power-up with pd low, which is the worst
case of a wake because the supplies ramp as well. The table in section 5 gives both times at each corner. Its DAC
current start-up figure holds with the cells steered to the integrators, the state that the start-up bench holds.
With the cells in the return-to-zero state, dumping into the dump node, the unit current overshoots: at ss_hot it
stands 15.6% above its final value 150 ns after pd falls and comes within 1% only after 240.5 ns, against 175.2 ns
with the cells steered to v1p in the same deck (a transistor run of the top level's analog blocks with the clock
held in the return-to-zero state and v1 and v2 held at their common modes, outside the project's benches, whose
netlist view is not recorded). The codes' settle_from_pd_ns comes from the whole modulator with its clock running
from power-up. A receiver that wakes for a packet must discard the codes before that time.

## 4. Trim

Each integrator capacitor has a 2-bit trim on pins, trim1 for C1 and trim2 for C2. The sign-off benches pick the
codes at each corner with the trim search of tools/trim.py, which simulates each integrator's unity-gain frequency
at the four codes and takes the code nearest nominal; a receiver calibrates the same way from its own measurement.
C1's nominal code is 1. C2's bank is 0.33 pF fixed under steps of 0.16 pF and 0.32 pF, so that its code 0 is fast
enough at ss_hot, and its nominal code at tt is 2. The comparator and Gm1 offsets are not trimmed.

## 5. Performance

Every figure in this section comes from the sign-off run of `.ci/run` on a clean clone of revision ca1d6ca
(2026-12-22), whose last line for signoff/hodrin.toml is SIGNOFF OPEN, every miss on the open list, and for
signoff/dacarray.toml SIGNOFF PASS. The SNDR rows are the behavioural model's, with its parameters from block runs
at the same corner; the others are transistors, schematic except the extracted DAC unit array. The rows of the
specification read as follows.

| row                                   | limit        | tt      | ss_hot  | ss_cold | ff_cold | status          |
|---------------------------------------|--------------|---------|---------|---------|---------|-----------------|
| peak SNDR in 5 MHz, model (dB)        | >= 57        | 58.26   | 55.77   | 56.96   | 58.53   | missed at ss_hot and ss_cold |
| peak SNDR at tt, stretch (dB)         | >= 60        | 58.26   |         |         |         | missed          |
| half-scale DC error at tt (% FS)      | <= 1.5       | 0.45    |         |         |         | met             |
| half-scale DC error (% FS)            | <= 3         | 0.45    | 1.34    | 0.45    | 0.89    | met             |
| power at tt (mW)                      | <= 6         | 5.36    |         |         |         | met, with 0.65 of logic estimate |
| power-down current, 1.2 V, 85 C, clk stopped (uA) | <= 3 | 1.91 |     |         |         | met             |
| Gm1/C1 unity gain after trim (%)      | <= 10        | 0.57    | 6.35    | 1.30    | 2.03    | met             |
| the same untrimmed (%)                | reported     | 0.57    | 19.83   | 13.82   | 26.09   | reported        |
| Gm1 HD3, -3 dBFS, 1 MHz (dBc)         | <= -62       | -68.62  | -63.58  | -63.42  | -68.14  | met             |
| DAC unit sigma, extracted (%)         | <= 0.4       | 0.287   |         |         |         | met, 30 samples |
| V-to-I phase margin (deg)             | >= 60        | 66.6    | 68.7    | 77.8    | 62.9    | met             |
| first CMFB phase margin (deg)         | >= 45        | 65.0    | 66.0    | 66.8    | 62.8    | met             |
| second CMFB phase margin (deg)        | >= 45        | 49.2    | 53.5    | 48.9    | 46.6    | met             |
| DAC current start-up, cells steered to the integrators (ns) | <= 200 | 169.8 | 173.1 | 171.2 | 146.1 | met       |
| model against transistors (%)         | <= 10        | 3.30    | 3.09    | 1.37    | 3.14    | met             |
| DWA bench failures                    | 0            | 0       |         |         |         | met             |
| DWA reset, unknown outputs            | 0            | 0       |         |         |         | met             |
| DWA routed violations                 | 0            | 0       |         |         |         | met             |
| DWA setup and hold slack (ns)         | >= 0         | 0.115 and 0.269 |  |         |         | met             |

The project's own rows, which guard the loop's assumptions, read as follows.

| row                                   | limit        | tt      | ss_hot  | ss_cold | ff_cold | status          |
|---------------------------------------|--------------|---------|---------|---------|---------|-----------------|
| first integrator leak (per cycle)     | <= 0.009     | 0.0040  | 0.0066  | 0.0033  | 0.0042  | met             |
| second integrator leak (per cycle)    | <= 0.03      | 0.0788  | 0.1001  | 0.0205  | 0.0951  | missed          |
| DAC1 pulse width by charge (ps)       | 3115 to 3135 | 3110.6  | 3093.2  | 3106.5  | 3109.7  | missed          |
| DAC2 pulse width by charge (ps)       | 3115 to 3135 | 3112.0  | 3106.5  | 3100.9  | 3104.8  | missed          |
| dump buffer 1 phase margin (deg)      | >= 45        | 91.2    | 94.3    | 91.5    | 89.2    | met             |
| dump buffer 2 phase margin (deg)      | >= 45        | 88.5    | 91.0    | 88.8    | 86.5    | met             |
| Gm2 slope droop at 0.2 V (%)          | -3 to 3      | 0.78    | 1.71    | 1.94    | 0.54    | met             |
| Gm3 HD3 (dBFS)                        | <= -75       | -106.5  | -108.5  | -100.1  | -103.7  | met             |
| Gm1 HD3 at 0.85 V and 0.95 V input common mode (dBc) | <= -62 | | | -62.90, -63.89 | | met  |

The whole modulator on transistors, from power-up at half-scale DC over codes 65 to 128, gives the figures below.

| figure                                  | tt      | ss_hot  | ss_cold | ff_cold |
|-----------------------------------------|---------|---------|---------|---------|
| trim codes C1, C2                       | 1, 2    | 0, 0    | 0, 1    | 3, 3    |
| codes settled after power-up (ns)       | 293.8   | 337.5   | 381.3   | 200.0   |
| sel before the retiming edge (ns)       | 0.745   | 0.429   | 0.323   | 2.347   |
| overdrive that misses ckf (mV)          | 0.046   | 0.48    | 3.26    | 0.006   |
| v1 common mode (mV pp)                  | 4.3     | 8.9     | 11.8    | 2.6     |
| v2 common mode (mV pp)                  | 29.5    | 36.3    | 50.0    | 30.8    |
| input noise in band, .noise estimate (dBFS) | -66.3 | -65.1 | -66.9   | -67.7   |

## 6. Crossings

The crossings of the specification's ranges (ff at 1.08 V and 85 C, ss with bcs passives at 1.08 V and 85 C, ff
with wcs passives at 1.32 V and -40 C) were run with each block's shortest bench and the DC bench on revision
ca1d6ca (`signoff run crossings/crossings.toml`, 2026-12-22). They read as follows.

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

Gm1's third harmonic, the first integrator's leak at the ss crossing, the V-to-I's phase margin at the ss crossing,
the second integrator's leak and the pulse widths miss there; they stand in section 11.

## 7. Power

The table below gives each block's power in a 50-cycle whole-modulator transient at tt with a half-scale DC input
and trim codes 1 and 1, averaged over cycles 32 to 48 (`make power CORNER=tt`, tools/power.py, revision ca1d6ca,
2026-12-22). A 0 V meter sits between each top-level instance's supply pin and its supply net. The DAC unit array
and cells draw their current from the integrator nodes, which the compensation sources and the integrators' own
loads feed, so the DACs' current appears under the compensation. The DWA logic is not in ngspice's supplies: its
power is the flow's estimate at the typical Liberty with each flash bit toggling every other cycle.

| block                                   | power (mW) |
|-----------------------------------------|------------|
| bias and V-to-I                         | 0.695      |
| Gm1                                     | 1.901      |
| Gm2                                     | 0.448      |
| Gm3                                     | 0.060      |
| DAC1 compensation and dump buffer       | 0.667      |
| DAC2 compensation and dump buffer       | 0.246      |
| flash comparators                       | 0.043      |
| flash clock (replica comparators)       | 0.020      |
| clock buffer                            | 0.322      |
| retiming latches and switch drivers     | 0.092      |
| all blocks in ngspice (vdda 4.017, vddd 0.477) | 4.494 |
| DWA logic, estimate                     | 0.652      |
| total                                   | 5.146      |

The power row of section 5 reads 5.36 mW at tt from the modulator bench, which takes C2's code 2 from its trim
search and averages over codes 65 to 128; its transistors read 4.71 mW, 0.21 mW above this table's sum. The cause
of the difference has not been separated.

## 8. SNDR and spectrum

The model's SNDR against input amplitude at the four corners is drawn below from the model bench of the sign-off run
(`make plot-sndr`, tools/plots.py). The model carries the measured leaks over the swing, Gm1's DC transfer, the
comparator offsets, late decisions, the pulse widths, DAC mismatch with DWA, 2 ps rms jitter and the .noise
estimate.

![SNDR against amplitude](sndr_amplitude.png)

The output spectrum below is the model's on the stimulus of `make spectrum` (-6 dBFS at 1.5625 MHz, 512 codes
after 64), run in the clean clone of the sign-off run with block runs of its own under the hand-run header
(`make spectrum-corners SPECTRUM_ARGS=--no-transistors`, then `make plot-spectrum PLOT_ARGS="--sides model"`,
2026-12-22). The transistors'
transients of this revision take more than 3.5 h of one core each at the sign-off header's reltol and have not
been run, so the transistor spectra are those of earlier circuits (README, section 2.7).

![Output spectrum, model](spectrum.png)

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

## 9. Layout

The 28 DAC unit sources and the ring of 26 units around them are drawn as one interleaved common-centroid array
(layout/dacarray.py); eight ring units feed the compensation and keep-alive lines and 18 are dummies. The picture is
rendered from the GDS with KLayout's own renderer (`make layout-png`). DRC is clean, LVS matches and the extracted
array's unit sigma is 0.287% (signoff/dacarray.toml, SIGNOFF PASS in the run of section 5).

![DAC unit array](dacarray.png)

## 10. Estimates and untrimmed quantities

The following figures are estimates or carry no trim, and a receiver must allow for them.

| quantity                         | status                                                                          |
|----------------------------------|---------------------------------------------------------------------------------|
| thermal noise                    | a .noise estimate of both integrators with the DACs held; ngspice has no periodic noise analysis, so the clocked path's noise is not simulated |
| DWA logic power                  | 0.652 mW, the flow's estimate at the typical Liberty                            |
| comparator offsets               | untrimmed, 13.0 mV to 23.0 mV sigma (30 fixed seeds at tt)                      |
| Gm1 input offset                 | untrimmed, 2.24 mV sigma                                                        |
| wiring                           | estimated capacitances on the schematic blocks; only the DAC unit array is extracted |

## 11. Open items

The items below are open in this revision, each with its figure and cause in signoff/pending.

| item                              | figure                                                              |
|-----------------------------------|---------------------------------------------------------------------|
| peak SNDR at ss_hot and ss_cold   | 55.77 dB and 56.96 dB against 57 dB (model)                         |
| second integrator leak            | 0.079 to 0.100 per cycle at tt, ss_hot and ff_cold against 0.03, from Gm2's output window at 1.08 V |
| DAC pulse widths                  | 3093 to 3112 ps against 3115 to 3135 ps, from ckb's slower edges    |
| compensation switch overlap       | both switches of a side off for up to 53 ps at ss_cold              |
| v2 common mode                    | 36.3 mV and 50.0 mV pp at ss_hot and ss_cold against 30 mV          |
| crossings                         | Gm1 HD3 -55.3 dBc, first integrator leak 0.0149, V-to-I margin 55.8 deg at 1.08 V and 85 C |
| transistor spectra                | not run on this revision                                            |
| DAC current start-up, cells dumping | 15.6% above final 150 ns after pd, within 1% after 240.5 ns at ss_hot against 200 ns |
