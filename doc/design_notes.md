# Seclift design notes

## 1 Design

The stage follows the plan's block split. The OTA is a PMOS-input folded cascode with 0.44 mA of tail and 0.28 mA in each cascode branch, so a full-scale step never cuts a branch off. C_s and C_f are single 1 pF MIM units per side. C_LS is 1.0 pF per side, drawn as four 0.25 pF units. C_ch is code·C_u with C_u = 0.15 pF and no fixed part, drawn as units of C_u/2. Every switch is a low-threshold transmission gate, and the output switch that opens as E ends has a half-size dummy. The CMFB is switched-capacitor with 40 fF sense and 80 fF refresh caps, and it resets the OTA outputs to vcm and cmc to vcmb in every S. The vcmi diode runs at 20 µA. The OTA sits outside seclift_core in the stage file, so that the loop, noise and held-phase benches open the loop at the OTA pins with the phases held by sources.

The OTA, the C_ch array and C_LS with its switches are drawn (section 6). Their configurations of kind analog simulate the extracted netlists. The stage benches of signoff/seclift.toml still simulate the schematics of all blocks, because on the extracted core the trim balance moves above the code range (section 2.3). Each figure below says which netlist made it.

The stage and trim benches hold reset for 180 ns. The sequencer holds S in reset, so the summing nodes, which the operating point leaves near ground with every phase off, reach vcmi before the first conversion. With the short reset of the previous release they took five conversions to come within 0.001 % of gain.

## 2 Block figures and the trim

### 2.1 OTA in the amplify configuration

The axbeta bench holds the OTA in the amplify configuration with the bias block and prints the open-loop gain A, the folding-node gain A_x, G = Aβ, S = C_ch·A_x·β/C_LS, the C_ch that balances the charge (the letter's eq. 7) and span_pct, the code span that the letter's first-order term predicts, 7C_u(A_xβ − 1)/(C_LS·G²). The table below is from `signoff sim signoff/seclift.toml axbeta --corner typical,slow,fast --at temp=-40,27,125` with the drawn OTA extracted and the bias block as schematic, at each corner's own supply (1.8, 1.62 and 1.98 V).

| Corner | Temperature | A (dB) | A_x | G | S | Balance C_ch (fF) | GBW (MHz) | span_pct (%) |
|---|---|---|---|---|---|---|---|---|
| Typical | -40 °C | 55.0 | 7.97 | 253 | 2.30 | 598 | 142 | 0.0043 |
| Typical | 27 °C | 54.5 | 8.06 | 241 | 2.33 | 586 | 118 | 0.0048 |
| Typical | 125 °C | 53.3 | 8.00 | 210 | 2.32 | 588 | 95 | 0.0063 |
| Slow | -40 °C | 54.6 | 8.07 | 243 | 2.33 | 587 | 123 | 0.0047 |
| Slow | 27 °C | 54.0 | 8.42 | 226 | 2.44 | 551 | 103 | 0.0058 |
| Slow | 125 °C | 52.0 | 8.68 | 181 | 2.52 | 526 | 84 | 0.0094 |
| Fast | -40 °C | 55.0 | 7.78 | 254 | 2.24 | 620 | 163 | 0.0041 |
| Fast | 27 °C | 54.7 | 7.73 | 246 | 2.24 | 621 | 135 | 0.0043 |
| Fast | 125 °C | 53.9 | 7.51 | 224 | 2.18 | 643 | 109 | 0.0050 |

The schematic OTA gives the same A and A_x within 0.1 dB and 1 % (the ota_gain row of signoff/seclift_ota.toml, extracted, against the previous release's table).

### 2.2 What the code trims

On the kit's settings the code moves the gain by the letter's first-order C_ch term, the change of 1 + λ by C_u(A_xβ − 1)/C_LS a step over G². Two runs on the extracted core at typical, 27 °C and 1.8 V, with the trim bench's own sequence, show it. With the 80 MHz clock, codes 0 and 7 gave −0.00929 % and −0.00103 %, a span of 0.0083 %. With every slot doubled (40 MHz), they gave −0.00783 % and −0.00258 %, a span of 0.0052 %, against 0.0050 % from span_pct scaled to the extracted C_u of 0.158 pF. The static span therefore agrees with the first-order term within 4 %. The rest of the span at 80 MHz, 0.003 %, is the E residual carried into L by C_ch (the plan's section 2), which grows with the code because C_ch loads E twice. The 13-fold span of the previous release came from the trim bench's missing kit settings (design review D1) and from reading code 0 before the summing nodes had settled.

The drift with the code held follows from the same term. span_pct rises by 30 % from 27 °C to 125 °C at typical (G falls from 241 to 210), and the trimmed error, which sits near zero at 27 °C, is estimated to move by less than half the span, under 0.003 %. The held errors of the trim rows (section 2.4) are larger, 0.017 % at typical and 0.022 % at fast, both at 125 °C, because the E residual grows at hot (0.087 % at typical, 125 °C, on the extracted core), and it reaches the output through C_ch as above.

The code scans at 1.62, 1.8 and 1.98 V at typical (`make scans`) are in section 2.5.

### 2.3 Range of the code

The trim bench's scans on the schematic after the kit-settings fix, with C_0 = 0.12 pF and C_u = 0.12 pF, put the balance (zero error) at 0.18 pF at the slow corner's trim point, 0.57 pF at fast and 0.64 pF at typical. The range therefore starts at zero, and C_u = 0.15 pF leaves one code at the top. A span of 0.005 % cannot reach capacitor mismatch. C_s against C_f gives 0.011 % of differential gain error at one sigma, and covering three sigma each way would take about 20 times the present C_ch, which E cannot settle. That mismatch stays in the error budget, and the trim covers the process spread of the balance, which is what C_ch sets.

On the extracted core the code-0 error moved from −0.0027 % to −0.0093 % at typical, and the balance to 1.23 pF at typical and 1.46 pF at fast, both above code 7 (1.1 pF). Runs at typical with one cell extracted at a time (trim bench sequence, Python sessions) place the shift in C_LS. The extracted OTA alone gives −0.0050 % at code 0, the C_ch array alone −0.0044 %, and C_LS alone −0.0085 %, against −0.0043 % on the schematic. Within C_LS, removing its cross-couplings (9.7 fF from each top plate to the other output, 10 fF between the outputs and 35 fF between the top plates), its gate-line couplings or its capacitance to the supplies and vcm each left code 0 within 0.0002 % of −0.0085 %. Removing every extracted capacitance but the MIM units gave −0.0042 %, and removing only the six that lie in parallel with C_LS in L (75 fF from each top plate to its own output, 11 fF across each E switch and 9.5 fF across each L switch) gave −0.0043 %. The shift therefore comes from those capacitances, although a larger C_LS alone lowers λ. Why they act against the balance has not been worked out. A range that reaches 1.6 pF puts 0.9 pF at mid code, and the stage bench at code 7 (1.1 pF) on the extracted core left 0.091 % in E against 0.017 % at code 4 (0.63 pF). A run with the pair doubled in width and C_LS at 0.75 pF halved the E residual at code 4 (0.0082 %) but moved the balance only to 1.16 pF. This is the open item extracted_core of signoff/pending.

### 2.4 Trim at the corners

The table below lists the trim bench's figures from the whole `signoff run signoff/seclift.toml` of this release, on the schematic. Each point is trimmed at 27 °C and 1.8 V on its own process, and the code is then held at the corner's supply and each temperature end.

| Corner | Code 0 (%) | Code 7 (%) | Code | Held at −40 °C (%) | Held at 125 °C (%) | Bracket (%) |
|---|---|---|---|---|---|---|
| Typical | −0.00432 | +0.00213 | 5 | +0.0098 | +0.0111 | 0.0021 |
| Slow | −0.00404 | +0.00421 | 3 | +0.0048 | −0.0077 | 0.0040 |
| Fast | −0.00319 | +0.00255 | 4 | −0.0006 | +0.0196 | 0.0025 |

The trim bench and the stage bench were compared at the same code, corner, supply and temperature, the stage bench run at the trim's code with `--at code=N`. At fast, where the trim chose code 4, the stage's mid code, the two read −0.00060 % and −0.00083 % at −40 °C and +0.0196 % and +0.0195 % at 125 °C. At typical, code 5, they read +0.0098 % and +0.0097 % at −40 °C and +0.0111 % and +0.0110 % at 125 °C. At slow, code 3, they read −0.0077 % and −0.0080 % at 125 °C, but +0.0048 % and +0.0124 % at −40 °C and 1.62 V, 0.0075 % apart against the 0.005 % asked. That case is a listed miss. Its cause was not run down. The stage bench fits five levels and the trim bench one ±0.4 V pair, so the two differ by the stage's slight curvature as well.

### 2.5 Code scans against the supply

The scans below are the trim bench's codes 0 and 7 at typical and 27 °C with the trim point at each supply (`make scans`, schematic), beside span_pct from axbeta at the same point.

| Supply | Code 0 (%) | Code 7 (%) | Span (%) | span_pct (%) | Ratio |
|---|---|---|---|---|---|
| 1.62 V | −0.00546 | +0.00430 | 0.0098 | 0.0056 | 1.74 |
| 1.80 V | −0.00432 | +0.00213 | 0.0065 | 0.0047 | 1.37 |
| 1.98 V | −0.00439 | +0.00102 | 0.0054 | 0.0042 | 1.30 |

The first-order term predicts each span within a factor of two and the rise toward low supply, where G falls from 263 to 224. The excess is the E residual carried by C_ch (section 2.2), which grows as the OTA slows at low supply.

## 3 Switch on-resistance

The sweep below is the R_on of seclift_tg at its default 16/36 µm (the sampling switch) and at the sizes used elsewhere, from benches/switch_ron.sp at the slow corner (ss, −40 °C, 1.62 V), in ohms. The worst point lies near 0.86 V, where both devices are weak. The project row switch_ron holds the default gate to 900 Ω there.

| V | 16/36 (default) | 12/27 (output, E) | 8/18 | 4/9 |
|---|---|---|---|---|
| 0.41 | 66 | 88 | 133 | 280 |
| 0.61 | 115 | 153 | 232 | 514 |
| 0.81 | 562 | 752 | 1149 | 2717 |
| 0.86 | 701 | 932 | 1397 | 2846 |
| 1.01 | 369 | 492 | 736 | 1451 |
| 1.21 | 205 | 273 | 411 | 819 |

The run was `signoff sim signoff/seclift.toml switch_ron --corner slow` on the previous release. seclift_tg has not changed since.

## 4 Simulation tolerances

The benches run with reltol = 1e-5 and ngspice's other defaults. One run at half the tolerance (reltol = 5e-6) showed that this resolves 0.005 % of gain error. Three ±0.4 V pairs of the whole stage at typical, code 4, on the design before the vcmi and CMFB changes of section 6, gave the signed errors below.

| Pair | reltol 1e-5 | reltol 5e-6 | reltol 1e-5, Gear |
|---|---|---|---|
| 1 | +0.00971 % | +0.00971 % | +0.00977 % |
| 2 | +0.02284 % | +0.02282 % | +0.02288 % |
| 3 | +0.03230 % | +0.03231 % | +0.03235 % |

The halved tolerance moves the error by 0.00002 % at most. A tighter set (vntol = 0.1 µV, abstol = 0.1 pA, chgtol = 1e-17) took four times as long for a 120 ns run and moved the held output by 9 µV, which is 0.001 %.

The stage and trim benches print every 0.2 ns instead of every 0.05 ns, which lifts the cap that the print step puts on ngspice's time step. The output edges are still resolved by the tolerance. Runs at typical, 125 °C, code 4, of the schematic (Python sessions on the trim bench's netlist) compare the two, and the long reset with one warm-up conversion against the short reset with five.

| Run | Pair after warm-up | Next pairs |
|---|---|---|
| 0.05 ns, short reset, 1 warm-up | +0.0379 % | +0.0099, +0.0065, +0.0061, +0.0061, +0.0061 % |
| 0.2 ns, long reset, 1 warm-up | +0.0062 % | +0.0061, +0.0061, +0.0061 % |

The settled pairs agree within 0.00002 %, and after the long reset the first pair lies within 0.0002 % of them, so the trim bench takes one warm-up conversion and one held pair. The trim bench now steps codes 0 and 7 and chooses on the line through them. With the kit's settings the scans are straight (section 2.2), and the choice lands within half a step, 0.0004 %.

## 5 CPU time

The table below lists the runs of the whole `signoff run signoff/seclift.toml` of this release on 8 cores, with the trim scans of section 2.5 sharing the cores for part of it. Each time runs from a run's deck to its last file, one thread a run.

| Bench | Runs | Mean per run | Total |
|---|---|---|---|
| trim | 18 | 3.0 min | 54 min |
| stage | 7 | 2.5 min | 17 min |
| startup | 6 | 2.5 min | 15 min |
| loop | 6 | 1.4 min | 8.5 min |
| clkgen, axbeta, noise and switch_ron | 11 | 0.2 min | 2.3 min |

The spec check took 12.9 minutes of wall time and about 97 CPU minutes, against 30.5 minutes and 238 CPU minutes in the previous release. The trim run fell from 9.1 to 3.0 minutes (one warm-up conversion after a long reset, two codes instead of four, one held pair, a 0.2 ns print step). The stage run fell from 5.5 to 2.5 minutes by the same reset and step. The drawn cells' configurations add about 2 minutes (the OTA's bench on 492 extracted fingers) and seconds for the C_ch array and C_LS. The whole CI run, `bash .ci/run` on a clean clone with an empty HOME, took 15.6 minutes of wall time on 8 cores, with the mismatch sweep and the crossings of sections 8 and 9 sharing the cores for most of it, and 15.7 minutes on the next commit with the runs of section 2.3 sharing them.

## 6 Drawn core

The OTA, the C_ch array and C_LS with its switches are drawn by layout/seclift_layout.tcl, one Magic session that places the kit's device generators at explicit coordinates and wires them on straight tracks. `make layout` writes build/layout/CELL.gds, and the script exits non-zero if Magic's DRC count of any cell is not zero or if any net's capacitor units are not centred on their array. Each cell has a configuration of kind analog with the three corners and one bench on the extracted netlist. The table below is from `signoff run` on each configuration of this release.

| Cell | Area (µm²) | Matching | LVS | Row, typical / slow / fast (extracted) |
|---|---|---|---|---|
| seclift_ota | 3493 | pair as a cross-quad of 15-finger halves with end dummies, sinks swapped row by row, both halves mirrored, xp and xn trunks of equal length (91 fF each) | 13 devices, 13 ports | ota_gain 54.53 / 54.62 / 53.89 dB (at least 46) |
| seclift_chch | 8808 | 28 units of 0.075 pF in a 10 × 6 array with a dummy ring, every net point-symmetric, bit wiring scaled with weight | 86 devices, 12 ports | chch_steps 0.0022 / 0.0020 / 0.0026 LSB (at most 0.2) |
| seclift_cls | 11250 | each side four 0.25 pF units, ABBA / BAAB with a dummy ring, switches beside their plates | 34 devices, 13 ports | cls_match 0.032 / 0.029 / 0.043 % (at most 0.5) |

The extracted C_u of the C_ch array is 158 fF at typical, 5 % above the drawn 150 fF, and the n side 0.3 % above the p side, because the xp bar crosses the bottom dummy row. C_LS extracts at 1.086 pF per side, of which 75 fF lies from the top plate to its own output in parallel with the unit capacitors. Plots: doc/layout_seclift_ota.png, doc/layout_seclift_chch.png and doc/layout_seclift_cls.png, made by `make layout-png`.

## 7 Power

The table below gives the supply current by block at typical, 27 °C and 1.8 V, on the schematic, from axbeta (OTA and bias block, each on its own supply) and the clkgen bench (clock generator with its estimated switch load, and sequencer).

| Block | Current | Power |
|---|---|---|
| OTA | 1.000 mA | 1.800 mW |
| Bias block, with the 10 µA bench current | 0.110 mA | 0.198 mW |
| Clock generator | 0.107 mA | 0.192 mW |
| Sequencer | 0.010 mA | 0.018 mW |

The blocks sum to 2.21 mW, while the stage bench measures 2.097 mW from every supply pin in the whole run. The clkgen bench's switch load is an estimate, not the stage's own, and axbeta holds the OTA at one static level. On the extracted core the stage drew 2.109 mW at code 4 and 2.119 mW at code 7, which leaves 0.09 mW of the 0.1 mW margin that the plan asks for.


## 8 Crossings

`make crossings` runs each block's shortest bench once at the crossings that the specification's ranges allow and CI does not reach, from benches/crossings.toml: ff at 1.62 V and 125 °C (ff_low_hot), ss at 1.98 V (ss_high), ss with low resistors and capacitors (ss_passive_low) and ff with high ones (ff_passive_high), each at both temperature ends where the row asks. The table below is from its run on this release, on the schematic.

| Crossing | Temperature | A (dB) | Balance C_ch (fF) | cmc − vcmb (mV) | PM, level shift | Start-up (mV) | R_on (Ω) |
|---|---|---|---|---|---|---|---|
| ff_low_hot | −40 °C | 53.9 | 635 | +1.97 | 88.7° | 9.2 | 224 |
| ff_low_hot | 125 °C | 52.0 | 634 | +1.93 | 88.6° | 7.2 | |
| ss_high | −40 °C | 55.9 | 535 | −1.94 | 87.8° | 3.6 | 209 |
| ss_high | 125 °C | 54.4 | 512 | −2.00 | 87.8° | 2.4 | |
| ss_passive_low | −40 °C | 54.6 | 566 | −1.71 | 99.0° | 2.9 | 701 |
| ss_passive_low | 125 °C | 52.0 | 508 | −1.78 | 90.5° | 8.0 | |
| ff_passive_high | −40 °C | 55.0 | 603 | +1.74 | 86.7° | 9.7 | 154 |
| ff_passive_high | 125 °C | 53.9 | 625 | +1.71 | 87.2° | 11.8 | |

Every row of these benches is met at every crossing. The estimation and common-mode margins are 85.5° and 65.9° at worst, and the clock generator's gaps lie between 0.74 and 1.47 ns with leads of 0.48 ns at least. The stage and trim benches were not run at the crossings.

## 9 Mismatch sweep

The table below is `make mismatch` on this release: the trim bench over 30 fixed-seed mismatch samples at typical, with the trim point and the point both at 27 °C and 1.8 V, on the schematic. The first line is the run without mismatch. benches/trim_table.py writes the table from the runs' logs.

| Run | Code 0 (%) | Code 7 (%) | Chosen code | Bracket (%) | Held error (%) |
|---|---|---|---|---|---|
| typical_temp_27.0 | -0.0043 | +0.0021 | 5 | +0.0021 | +0.0000 |
| typical_temp_27.0_sample_1 | -0.0204 | -0.0138 | 7 | -0.0138 | -0.0142 |
| typical_temp_27.0_sample_2 | -0.0137 | -0.0066 | 7 | -0.0067 | -0.0068 |
| typical_temp_27.0_sample_3 | +0.0063 | +0.0129 | 0 | -0.0063 | +0.0063 |
| typical_temp_27.0_sample_4 | -0.0151 | -0.0088 | 7 | -0.0088 | -0.0091 |
| typical_temp_27.0_sample_5 | -0.0148 | -0.0080 | 7 | -0.0080 | -0.0083 |
| typical_temp_27.0_sample_6 | -0.0043 | +0.0020 | 5 | +0.0020 | -0.0001 |
| typical_temp_27.0_sample_7 | -0.0170 | -0.0105 | 7 | -0.0105 | -0.0107 |
| typical_temp_27.0_sample_8 | -0.0016 | +0.0048 | 2 | +0.0016 | +0.0001 |
| typical_temp_27.0_sample_9 | +0.0082 | +0.0148 | 0 | -0.0082 | +0.0082 |
| typical_temp_27.0_sample_10 | -0.0037 | +0.0027 | 4 | +0.0027 | -0.0003 |
| typical_temp_27.0_sample_11 | +0.0042 | +0.0103 | 0 | -0.0042 | +0.0042 |
| typical_temp_27.0_sample_12 | -0.0138 | -0.0080 | 7 | -0.0080 | -0.0083 |
| typical_temp_27.0_sample_13 | -0.0141 | -0.0080 | 7 | -0.0080 | -0.0084 |
| typical_temp_27.0_sample_14 | +0.0043 | +0.0103 | 0 | -0.0042 | +0.0042 |
| typical_temp_27.0_sample_15 | +0.0035 | +0.0111 | 0 | -0.0035 | +0.0035 |
| typical_temp_27.0_sample_16 | -0.0002 | +0.0060 | 0 | +0.0002 | -0.0002 |
| typical_temp_27.0_sample_17 | -0.0011 | +0.0052 | 1 | +0.0011 | -0.0002 |
| typical_temp_27.0_sample_18 | -0.0124 | -0.0057 | 7 | -0.0057 | -0.0060 |
| typical_temp_27.0_sample_19 | +0.0024 | +0.0084 | 0 | -0.0024 | +0.0024 |
| typical_temp_27.0_sample_20 | +0.0067 | +0.0125 | 0 | -0.0068 | +0.0068 |
| typical_temp_27.0_sample_21 | -0.0043 | +0.0022 | 5 | +0.0022 | -0.0000 |
| typical_temp_27.0_sample_22 | +0.0056 | +0.0122 | 0 | -0.0056 | +0.0056 |
| typical_temp_27.0_sample_23 | +0.0132 | +0.0189 | 0 | -0.0132 | +0.0132 |
| typical_temp_27.0_sample_24 | +0.0037 | +0.0098 | 0 | -0.0037 | +0.0037 |
| typical_temp_27.0_sample_25 | -0.0090 | +0.0011 | 6 | +0.0011 | -0.0046 |
| typical_temp_27.0_sample_26 | +0.0039 | +0.0106 | 0 | -0.0038 | +0.0038 |
| typical_temp_27.0_sample_27 | -0.0051 | +0.0022 | 5 | +0.0022 | -0.0001 |
| typical_temp_27.0_sample_28 | +0.0138 | +0.0205 | 0 | -0.0138 | +0.0138 |
| typical_temp_27.0_sample_29 | -0.0076 | -0.0009 | 7 | -0.0009 | -0.0012 |
| typical_temp_27.0_sample_30 | -0.0050 | +0.0015 | 5 | +0.0015 | -0.0008 |

The code-0 error spreads from −0.020 % to +0.014 % over the samples, against a code span of 0.0065 %, so 21 of the 30 samples lie outside the range and their code sits at an end. This is the capacitor mismatch of C_s against C_f that section 2.3 puts outside the trim's reach, and the held error stays at 0.014 % at most. In sample 25 the held error (−0.0046 %) lies 0.004 % from the line through codes 0 and 7 at the chosen code, which is more than half a step, and its cause was not run down. The locked mismatch row, six samples at both temperature ends, gives 0.019 % at worst (README, section 2).

## 10 Design failures

Each failure met so far is listed with its cause and fix.

1. The stage bench first read the output where pae crosses mid-supply. The next stage's top-plate switch feeds through to the output during that edge, which read 1.6 mV low at full scale. The output and input are now read 0.3 ns ahead of their edges.
2. L settled with a 6 ns time constant and left 0.1 % of gain error at typical. The OTA output carried 0.47 pF of switch gates and CMFB caps against 0.55 pF of series C_LS load. C_LS was raised from 0.7 to 1.0 pF, the output switch halved to 24/54 µm, and the OTA tail raised from 0.34 to 0.44 mA (branches 0.25 to 0.28 mA).
3. With the plain switched-capacitor CMFB, cmc has no DC path, so the operating point left the sense caps with an arbitrary charge and the outputs sat near ground after the first conversion. The common-mode error fell only to a third on each conversion. The CMFB now resets the OTA outputs to vcm and cmc to vcmb in every S.
4. Removing the refresh caps with that reset cut the share of the output common mode that reaches cmc to 0.15, and the output common mode fell 0.2 V during E and L. That pulled the summing nodes down through C_f, and each S then charge-pumped vcmi, which drifted 0.17 V over seven conversions and moved the gain by 0.01 % a conversion. The refresh caps were put back (share 0.375), and the vcmi diode now runs at 40 µA instead of 10 µA.
5. After the operating point vcmi still settles over about three conversions (0.77 V to 0.71 V at typical), so the stage and trim benches now start with three conversions at 0 V.
6. The ngspice `.noise` analysis does not step gmin for its own operating point, so it failed to converge on the held core. The noise deck raises gmin to 0.1 nS. Its first output node was a subcircuit port named from inside (xcore.inn), which does not exist once the netlist is flattened, and ngspice stopped with "incomplete CKTunsetup()" instead of naming the node. The deck now names top-level nodes.
7. In the loop and noise decks, vectors made with `let` belong to the plot of the last analysis, so a loop counter vanished after the first `.dc`. The loop deck now iterates with `foreach` over encoded entries and uses each vector before the next analysis.
8. Nodes that only capacitors hold (the summing nodes, the outputs in L, cmc) have no DC level in `.op`. The held-phase benches tie them to their charge-set levels through 1 GΩ, which leaves the loop unchanged above 1 kHz, and find cmc by a `.dc` search.
9. The first C_ch array put a static code switch in series with a shared switch on psb. Two gates in series need four times the gate capacitance for the same time constant, so each group now has its own gate, enabled by NAND(bit, psb).
10. A 2 µm nfet at the OTA's current density has 11 mV more gate voltage than a 5 µm finger, which would have shifted vcmb and the output common mode. Every replica in the bias block uses the OTA's own finger widths.
11. At 2.5 µA/µm the PMOS cascode left saturation at 1.15 V at ss, −40 °C. It was widened and the triode device that sets vcp was widened with it, which leaves 45 mV of margin over the full swing at slow.
12. The clock generator's first cut had 0.41 ns rising edges with p at 2.2 times n. p is now 3.3 times n (0.27 ns). Its pae lead was 0.25 ns at the fast corner, because the inverter on rs sits in pae's own path, so the lead chains of pa and pl were lengthened.
13. abc mapped a power-gating buffer (lpflow_isobufsrc) into the sequencer. Synthesis now excludes the lpflow and probe cells.
14. ngspice does not read a `*` after an instance as a comment, so device comments use `$`.
15. In batch mode with a control block, ngspice evaluates `.meas` lines a second time, and every `param=` measure failed on that pass. The clock generator deck ends its control block with `quit`.
16. The trim code range did not bracket zero. At every code and corner the gain sat 0.005 % to 0.049 % above 2 at the trim point, and C_ch moved it only 0.017 % over the seven codes. Doubling E and L with a 40 MHz clock left the error unchanged (0.0349 % against 0.0339 % at typical, code 4), so it was charge and not settling. Removing the next-stage load, shrinking the top-plate switch and lowering the source resistance each moved it by under 0.005 %, while halving the output switch (oap to voutp, open in L) removed 0.019 %. That gate is a 24/54 µm transmission gate whose channel charge grows with the output level on both devices. The charge it leaves on voutp when E ends is held on C_LS in L, so the OTA output must stand off by that amount and the finite gain turns it into gain error. The output switch is now 12/27 µm with a 6/13.5 µm dummy on voutp, clocked in antiphase, which takes back the voutp half of the charge. The error at code 4, typical, fell from +0.034 % to −0.0005 % (stage bench at 27 °C), and C_0 was lowered from 0.16 to 0.04 pF so that the crossing sits mid-range.
17. At slow, 125 °C and code 7, the loop bench's level-shift loop gain was negative at 10 kHz and the margin measure stopped. The loop is a clean integrator from 300 kHz up (−90° at 1 MHz, 35 MHz crossing), and the pole pair below 100 kHz comes from the 1 GΩ ties that stand in for charge-held nodes. A phase of 37.5 ns cannot act below 1 MHz, so the margin is now read from 1 MHz up, with the sign checked there.
18. The E residual first read 0.064 % at typical from three samples 1 ns apart. The last 4 ns of E settle with about 4 ns, and a 10 µV kick from the clock edge 0.5 ns ahead of pe made the step ratio near 1, which read five times the tail. The samples are now 2 ns apart and end 0.6 ns ahead of pe. With 2 ns and 3 ns spacing the estimates agree within 2 %, at 0.0118 % for the design before item 16.
19. In the signoff run ngspice wrote the saved branch currents as i(@m...[id]) rather than @m...[id], so the stage bench's post stopped on a missing vector. The raw reader now looks a device parameter up under both names.
20. The noise bench first took the sampled noise as the .noise of the differential summing node in S, 112 µV. That node also carries the bottom plates' own noise, which the capacitors follow without any change of charge, so it is not what the top plates hold when pse opens. The bench now reads the charge on C_s and C_f over their sum through high-impedance probes, 58 µV at typical, against 61 µV for 2kT over the 2.2 pF on each summing node (noise bench, schematic, an estimate from .noise).
21. The output common mode after power-up sat 59 mV off vcm at fast, −40 °C and 54 mV at slow, −40 °C, and it did not shrink from the second conversion to the third. The switched-capacitor CMFB passes only 0.375 of the output common mode to cmc, so the error is the offset between vcmb and the cmc level that the OTA needs, multiplied by 2.7. Most of that offset came from the vcmb replica's single 1.2 µm sink fingers, which the kit's ss and ff models shifted about 5 mV more than the OTA's fifty-finger sinks. With only those sinks redrawn at the OTA's geometry, the offset fell from ±8.7 mV to ±1.6 mV in an axbeta run. The replica also carried no share of the tail, which left about 1.6 mV of the opposite sign. It now carries the half-tail share through pair fingers on vcmi, has four fingers on each sink, and is held on 1 pF, because vcmb is sampled onto cmc just after pse kicks vcmi. cmc now sits within 1.8 mV of vcmb at every corner (axbeta), and the startup figure fell to 21 mV at worst (fast, 125 °C). The startup bench reads the output exactly as pae crosses mid-supply, where the next stage's switch adds a spike of 5 to 8 mV at the fast corner, so the figure is pessimistic by that much.
22. The trim bench opened its own ngspice session through libngspice without the kit's ngbehavior=hsa, which signoff's .spiceinit gives every deck. Multi-finger devices were read wrongly (25 mV on a four-finger PMOS diode at ss, 125 °C), the replicas missed the OTA, and every trim figure was off, by 0.05 % at the slow corner. Every library session now starts with signoff's .spiceinit lines, and tests/test_ngspice.py compares a session with a batch run under the kit's spinit.
23. The trim bench measured code 0 in the first pair after three warm-up conversions, while the summing nodes were still settling from the operating point, where every phase is off and they sit near ground. Code 0 read up to 0.007 % low (slow corner), and the scans looked bent. The fixture now holds reset, and so S, for 180 ns, and one warm-up conversion is enough (section 4).
24. The chosen C_ch range first kept a fixed C_0 of 0.12 pF. With the kit's settings the slow corner's balance lay at 0.18 pF, half a code above code 0, so C_0 was removed and C_u raised to 0.15 pF.
25. Against the drawn OTA, the vcmb replica left cmc 7.5 mV off vcmb at ss and ff, where it had sat within 0.2 mV of the schematic OTA. Magic extracts a multi-finger device as one device a finger, and the kit's models read a finger of a four-finger device differently from a lone finger. Replicas built from single-finger instances brought the offset under 0.2 mV on the extracted OTA (axbeta, slow and fast). The stage benches still simulate the schematic OTA, so the replicas stay multi-finger until the extracted core is simulated, and then must change with it.
26. Magic's device generators name a cell by a short hash of its parameters, and two different devices can get the same name (an NMOS of w 12, nf 1 and one of w 16, nf 2), in which case the second is drawn into the first. The layout script keeps a table of the cells it made and respells the width until the name is free.
27. The axbeta bench's cmc search left its crossing in a vector of the .dc plot, which the later .op and .ac plots no longer hold, so a guard on it stopped the deck. The level is now kept in a shell variable. The search itself spans each bracket at a 25th of the step before, about 200 points instead of 1000, because the extracted OTA made the old search take 3 minutes.
28. The C_LS configuration first held C_LS to 0.95 to 1.10 pF. The kit's MIM corners move the capacitance by +13 % and −12 %, so no size fits both ends. The row holds the two sides' match instead, 0.03 % against 0.5 %.
29. On the extracted core the trim balance moved above code 7 (section 2.3). It is not yet mended, and the stage benches simulate the schematics until it is.
