# Seclift design notes

## 1 Design

The stage follows the plan's block split. The OTA is a PMOS-input folded cascode with 0.44 mA of tail and 0.28 mA in each cascode branch, so a full-scale step never cuts a branch off. C_s and C_f are single 1 pF MIM units per side. C_LS is 1.0 pF per side, drawn as four 0.25 pF units, and each output node has a 9.2 fF MIM to the other side's OTA output that cancels the coupling across the output switch (section 2.3). C_ch is code·C_u with C_u = 0.15 pF and no fixed part, drawn as units of C_u/2. Every switch is a low-threshold transmission gate, and the output switch that opens as E ends has a half-size dummy. The CMFB is switched-capacitor with 40 fF sense and 80 fF refresh caps, and it resets the OTA outputs to vcm and cmc to vcmb in every S. The vcmi diode runs at 30 µA, and the vcmb replica at 20 µA in single-finger instances (section 7). The sequencer's reset is asynchronous, so S is held from power-up on (section 10, item 31). A power-down pin, pd, holds the sequencer in reset and clamps every bias line to the rail that turns its devices off (section 14). The OTA sits outside seclift_core in the stage file, so that the loop, noise and held-phase benches open the loop at the OTA pins with the phases held by sources.

The OTA, the C_ch array and C_LS with its switches are drawn (section 6). Their configurations of kind analog simulate the extracted netlists, and so does every bench of signoff/seclift.toml, with the bias block, the CMFB, the switches, the clock generator and the sequencer as schematics. signoff labels those figures "on the schematic" because some cells are not drawn, but the core in them is extracted. Each figure below says which netlist made it.

The stage and trim benches hold reset for 180 ns. The sequencer's reset is asynchronous, so S is on from the operating point on and the summing nodes start at vcmi. Their common mode still settles over about five conversions at ss (section 10, item 32).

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

On the kit's settings the code moves the gain by the letter's first-order C_ch term, the change of 1 + λ by C_u(A_xβ − 1)/C_LS a step over G². Two runs on the previous release's extracted core (before the neutralising capacitors of section 2.3) at typical, 27 °C and 1.8 V, with the trim bench's own sequence, show it. With the 80 MHz clock, codes 0 and 7 gave −0.00929 % and −0.00103 %, a span of 0.0083 %. With every slot doubled (40 MHz), they gave −0.00783 % and −0.00258 %, a span of 0.0052 %, against 0.0050 % from span_pct scaled to the extracted C_u of 0.158 pF. The static span therefore agrees with the first-order term within 4 %. The rest of the span at 80 MHz, 0.003 %, is the E residual carried into L by C_ch (the plan's section 2), which grows with the code because C_ch loads E twice. The 13-fold span of the previous release came from the trim bench's missing kit settings (design review D1) and from reading code 0 before the summing nodes had settled.

The drift with the code held follows from the same term. span_pct rises by 30 % from 27 °C to 125 °C at typical (G falls from 241 to 210), and the trimmed error, which sits near zero at 27 °C, is estimated to move by less than half the span, under 0.003 %. The held errors of the trim rows (section 2.4) are larger at 125 °C, because the E residual grows at hot and part of it reaches the output through C_ch as above. Section 2.6 measures that part.

The code scans at 1.62, 1.8 and 1.98 V at typical (`make scans`) are in section 2.5.

### 2.3 Range of the code

The trim bench's scans on the schematic after the kit-settings fix, with C_0 = 0.12 pF and C_u = 0.12 pF, put the balance (zero error) at 0.18 pF at the slow corner's trim point, 0.57 pF at fast and 0.64 pF at typical. The range therefore starts at zero, and C_u = 0.15 pF leaves one code at the top. A span of 0.005 % cannot reach capacitor mismatch. C_s against C_f gives 0.011 % of differential gain error at one sigma, and covering three sigma each way would take about 20 times the present C_ch, which E cannot settle. That mismatch stays in the error budget, and the trim covers the process spread of the balance, which is what C_ch sets.

On the first extracted core the code-0 error moved from −0.0043 % to −0.0093 % at typical, and the balance to 1.23 pF at typical and 1.46 pF at fast, both above code 7 (1.1 pF). Runs at typical with one cell extracted at a time (trim bench sequence, Python sessions) placed the shift in C_LS, and within it in the 11 fF that the extraction found from each OTA output to its own output node, across the open E switch: with only those two kept, code 0 read −0.0089 %, and with only the 75 fF from each top plate to its output, or only the 9.5 fF across each L switch, it read −0.0041 % and −0.0044 %.

The output node floats in L, so its charge is held from the end of E. When L begins, the OTA output falls by the whole output step V_d, from the E value to about vcm, while the output node stays put. A capacitance C_a from the OTA output to the output node then draws C_a·V_d from the node, which the loop returns through C_LS, and the output ends C_a·V_d/(C_LS·G) short. That is a gain error of C_a/(C_LS·G), first order in 1/G, where C_ch acts only through the second-order term. With C_a = 11 fF, C_LS = 1 pF and G = 241 it is 0.0046 %, against the 0.0046 % measured. It equals four codes of the span at 80 MHz, or 0.6 pF. A capacitance across the L switch is shorted in L, and one from the top plate to the output is part of C_LS, which is why those moved nothing. The cure is to cancel C_a, not to widen the range, since a range that reaches 1.6 pF puts 0.9 pF at mid code, and the stage bench at code 7 on that core left 0.091 % in E against 0.017 % at code 4.

C_LS now has the kit's smallest MIM (2 µm, 9.2 fF) from each output node to the other side's OTA output, which falls by the opposite step and returns the charge. The extraction finds 11.6 fF from each OTA output to its own output node, with the new capacitors' risers, and 0.75 fF from the other OTA output, so about 1.6 fF is left uncancelled, about a code. A layout with the level-shift bus between the two buses cut the coupling to 7.5 fF, but the capacitor then overcorrected by 2.4 fF, the slow corner's balance fell to code 0, and the trim bench's first pair at ss (section 4) read it above the range. The buses therefore stay side by side. In the whole `signoff run signoff/seclift.toml` of this release the trim bench brackets zero on the extracted core at every corner: code 0 reads −0.0054 % at typical, −0.0010 % at slow and −0.0046 % at fast, code 7 reads +0.0026 %, +0.0080 % and +0.0028 %, and the codes chosen are 5, 1 and 4 (section 2.4). The schematic of C_LS carries the neutralising capacitors but not the coupling they cancel, so the schematic's balance lies lower than the drawn core's, and only the extracted core is signed off.

### 2.4 Trim at the corners

The table below lists the trim bench's figures from the whole `signoff run signoff/seclift.toml` in the clean-clone CI run of this release, with the six drawn cells extracted. Each point is trimmed at 27 °C and 1.8 V on its own process, and the code is then held at the corner's supply and each temperature end.

| Corner | Code 0 (%) | Code 7 (%) | Code | Held at −40 °C (%) | Held at 125 °C (%) | Bracket (%) |
|---|---|---|---|---|---|---|
| Typical | −0.00574 | +0.00339 | 4 | +0.0037 | +0.0073 | 0.0034 |
| Slow | −0.00217 | +0.00815 | 1 | +0.0065 | −0.0286 | 0.0022 |
| Fast | −0.00540 | +0.00287 | 5 | −0.0018 | +0.0179 | 0.0029 |

With the sampling network, the CMFB and the bias block drawn, the slow corner's balance moved from just above code 0 (bracket 0.0005 % in the previous release) to code 1, with a bracket of 0.0022 %, and its held error at 125 °C fell from −0.035 % to −0.029 %. A run at slow with the CMFB and a first cut of the bias block extracted and the sampling network still a schematic gave a bracket of 0.0007 % and −0.035 % at 125 °C (`signoff sim signoff/seclift.toml trim --corner slow`), so most of the move came with the sampling network's extraction. The six mismatch samples of the locked row hold within 0.019 % at both temperature ends (typical, 125 °C, sample 4).

The comparison below was made on the previous release and has not been run again on this one. The trim bench and the stage bench were compared at the same code, corner, supply and temperature, with the stage bench run at each corner's chosen code (`signoff sim signoff/seclift.toml stage --corner slow --at code=1`, `--corner typical --at code=5` and `--corner fast --at code=4`). The trim bench reads one ±0.4 V pair, and the stage bench now also prints the fit over its ±0.4 V levels alone (pair_error_signed_pct), beside its five-level fit. The table below compares the trim bench's held error with that pair.

| Corner | Temperature | Trim, held (%) | Stage, ±0.4 V pair (%) | Apart (%) | Stage, five levels (%) |
|---|---|---|---|---|---|
| Typical | −40 °C | +0.00747 | +0.00725 | 0.0002 | +0.00700 |
| Typical | 125 °C | +0.01206 | +0.01229 | 0.0002 | +0.01314 |
| Slow | −40 °C | +0.01318 | +0.01268 | 0.0005 | +0.01570 |
| Slow | 125 °C | −0.02788 | −0.02800 | 0.0001 | −0.02365 |
| Fast | −40 °C | −0.00216 | −0.00215 | 0.00001 | −0.00236 |
| Fast | 125 °C | +0.01808 | +0.01825 | 0.0002 | +0.01820 |

The two benches agree within 0.0005 % on the same pair, against the 0.005 % asked. The five-level fit differs from the pair by up to 0.004 % at slow, because the ±0.2 V levels carry a larger relative error there than the ±0.4 V ones (the stage's curvature). In the previous release the 0.0075 % between the benches at slow, −40 °C was this difference of definition, not of the benches.

### 2.5 Code scans against the supply

The scans below are the trim bench's codes 0 and 7 at typical and 27 °C with the trim point at each supply (`make scans`, extracted core, run as its three trims and one axbeta run in parallel), beside span_pct from axbeta at the same point.

| Supply | Code 0 (%) | Code 7 (%) | Span (%) | span_pct (%) | Ratio |
|---|---|---|---|---|---|
| 1.62 V | −0.00475 | +0.00626 | 0.0110 | 0.0056 | 1.96 |
| 1.80 V | −0.00544 | +0.00262 | 0.0081 | 0.0048 | 1.69 |
| 1.98 V | −0.00422 | +0.00322 | 0.0074 | 0.0042 | 1.77 |

The first-order term predicts each span within a factor of two and the rise toward low supply, where G falls from 258 to 220. The excess is the E residual carried by C_ch (section 2.2), which grows as the OTA slows at low supply and grows with the code.

### 2.6 E residual and its share at the output

The E residual, what E leaves unsettled at its end, is 0.02 % or less at typical and 27 °C but not at 125 °C. The table below is from the stage bench on the extracted core at mid code (code 4), in the whole `signoff run signoff/seclift.toml` of the clean-clone CI run of this release.

| Corner | Code | −40 °C (%) | 27 °C (%) | 125 °C (%) |
|---|---|---|---|---|
| Typical | 4 (trimmed) | 0.0027 | 0.0183 | 0.102 |
| Slow | 4 | 0.046 | | 0.303 |
| Fast | 4 | 0.0010 | | 0.041 |

During E no NMOS cascode branch cuts off. On the schematic OTA, whose devices keep their names, the least cascode current over the ±0.4 V levels at slow is 117 µA at −40 °C and 121 µA at 125 °C, against the 0.44 mA tail and 0.28 mA branches (`make branches`, benches/branches.sp).

The residual grows with the code, because C_ch loads E twice, and at 125 °C, because the OTA's GBW in the amplify configuration falls from 118 to 95 MHz at typical, and to 84 MHz at slow, at the same current (section 2.1). Its share at the output was measured at slow and 125 °C on the previous release's extracted core. The trim bench's sequence was run in a Python session on the netlist and header of the whole run, once at 80 MHz and once with every slot doubled (40 MHz), which leaves 0.0002 % in E. At this release's code 1 the held error moved from −0.0298 % at 40 MHz to −0.0279 % at 80 MHz, so 0.0019 % of the 0.049 % residual, about 0.04 of it, reaches the output. On the core before the bus order and reset changes of sections 2.3 and 10, at code 2, the same runs gave −0.0219 % and −0.0114 %: 0.0105 % of a 0.097 % residual, about 0.11. The runs at typical and 27 °C of section 2.2 give the same order (0.0015 % at code 0 and −0.0016 % at code 7, of opposite signs, since the part carried by C_ch changes sign across the range). The plan's estimate C_ch(A_x − g_m1/g_mc)β/C_LS gives about 1 for this case, ten times the measurement, so it is no bound. The held error after trim on the extracted core, which contains this share, is within 0.035 % at every corner and temperature in this release (section 2.4), inside both the 0.08 % row and the 0.04 % stretch row. This is the second alternative of design review D4.

The project row e_residual_corners, 0.02 % at every corner and temperature at mid code, stays open in signoff/pending. Section 2.7 names the cause at slow, −40 °C and records three further attempts from the previous release. The first three attempts were run at slow, 125 °C and code 2 on the schematic of an earlier state of this release (synchronous reset, vcmi at 20 µA), with `signoff sim signoff/seclift.toml stage --corner slow --at temp=125 --at code=2 --schematic` on copies of the tree, against 0.0655 % for that state:

| Attempt | E residual (%) | Cost |
|---|---|---|
| Tail raised from 0.44 to 0.50 mA | 0.0285 | 0.11 mW at typical, which leaves 0.02 mW under the power limit |
| C_LS lowered to 0.75 pF (three units) | 0.0452 | a smaller C_LS slows L (spice/seclift_cls.spice) |
| Pair doubled in width and C_LS at 0.75 pF (previous release, typical, 27 °C, code 4, extracted) | halved (0.0082 against 0.017) | a larger C_IN lowers β, and the range moved |

None reaches 0.02 % at mid code, where the extracted core leaves 0.27 % at slow, 125 °C. By the attempts, that needs well over the 14 % of extra tail current that the power margin cannot give. A tail current that rises with temperature would give it without more power at 27 °C, where the power row is judged, but the bias block takes a fixed bench current, and that change is not made here.

### 2.7 E at every corner

The runs below are the stage bench at mid code on the extracted core (`signoff sim signoff/seclift.toml stage --corner CORNER --at temp=T`, on the previous release's tree or on copies of it where a change was tried), each read at the end of E as the E residual row reads it.

At slow, −40 °C the OTA's GBW in the amplify configuration is higher than at typical, 27 °C (123 against 118 MHz), yet E leaves 0.038 % against 0.016 %. The cause is headroom at the ends of the swing, not bandwidth. The ±0.4 V levels leave 0.038 % and the ±0.2 V levels 0.0135 %, and the same corner and temperature at 1.8 V instead of 1.62 V leave 0.0115 %. At 1.62 V each output swings from 0.41 V to 1.21 V, and at the end of E at +0.4 V the schematic OTA's stacks sit at the edge of saturation: the low side's NMOS cascode has 0.094 V against a vdsat of 0.087 V, and the high side's PMOS load 0.208 V against 0.151 V (`--schematic`, device operating points). The large step's last millivolts then settle on the high side with a slower tail than the small-signal loop. Lowering the folding nodes by 0.11 V (the vcn triode device at 0.84 µm instead of 0.42 µm) gave the cascode room but took it from the sinks, and the residual rose to 0.048 %. The slow corner also leaves 0.088 % at 27 °C, so at 125 °C headroom and the lower GBW add up. There the triode reference's drop grows with the falling mobility, the folding nodes rise to 0.37 to 0.45 V, and the low side's NMOS cascode is left with 0.055 V.

Three further attempts were made, each on a copy of the previous release's tree. Their figures are given in the table below, in %, with the present design for comparison. A blank was not run for that design.

| Design | E residual at slow, −40 °C | at slow, 125 °C | at typical, 125 °C | Trim at the slow point, codes 0 and 7 | Held after trim at slow, 125 °C | Power at typical |
|---|---|---|---|---|---|---|
| Present (S two slots, E three) | 0.038 | 0.273 | 0.089 | −0.0010, +0.0080 | −0.0279 | 2.092 mW |
| 1: E four slots, S one, top-plate switch 16 µm | 0.00097 | 0.0306 | 0.0051 | +0.0042, +0.0138 (with the share of 3) | | 2.092 mW |
| 2: as 1, with the vcp triode device at 4.5 µm and the vcn one at 0.84 µm | 0.0011 | 0.0204 | | code 4 at typical moved from −0.0016 to −0.0091 | | 2.108 mW |
| 3: as 1, with the top-plate switch at 8 µm, a reset switch on a half-slot phase, and a bias share rising above 27 °C | | 0.0146 | | −0.0008, +0.0126 | −0.0546 | 2.109 mW |

Attempt 1 gives E a fourth slot of 12.5 ns, taken from S, in the sequencer's decode. E then settles at every corner except slow, 125 °C. With the top-plate switch at its 8 µm, the summing nodes did not recover from the bottom plates' kick within the single slot of S at slow, 125 °C. They kept 0.3 mV of the previous output when pse opened, and the gain read 0.056 % low there. A 16 µm switch cures that, but its channel charge splits between vcmi and the summing node in a ratio that follows the input switches' R_on, so it moves the gain with process. At the slow corner's trim point code 0 read +0.0042 %, so the code range no longer brackets zero there, which the locked bracket row forbids. Switches of 10 and 12 µm, and pfets of 36 to 72 µm to cancel the nfet's charge, moved the slow and typical balances apart. With 16/54 µm slow's code 0 read −0.0008 % but typical's code 7 read −0.0009 % (stage bench pairs at the trim points).

Attempt 2 adds headroom at hot to attempt 1, by widening the two triode devices that set the cascode levels. Slow, 125 °C comes to 0.0204 %, but the OTA's gain at 27 °C falls with it, and typical's error at code 4 moves out of the code range.

Attempt 3 keeps the 8 µm top-plate switch and adds a 16/36 µm reset switch on a new phase pr. The sequencer raises pr with S and drops it at the falling clock edge inside slot 0, so it opens half a slot before the top plates sample. A bias share, a PTAT pair against a threshold that follows the reference, adds up to 13 % to the reference above a knee near 27 °C at typical. E settles to 0.0146 % at slow, 125 °C, and every bracket is positive (0.0008, 0.0047 and 0.0043 % at slow, typical and fast). The held error after trim improves at typical and fast, 125 °C (−0.0014 % and +0.0104 %), but at slow, 125 °C it doubles to −0.0546 %, past the 0.04 % stretch row. The share alone moves slow, 125 °C by −0.011 % at code 4. The trim and stage benches there disagree by 0.018 % at code 0 (−0.0546 % against −0.0367 %). Power rises by 0.017 mW, and the share's excess path, at tens of nanoamperes, would take microseconds to settle after a supply or power-down step. E exists as a row to protect the held error after trim, which this design makes worse at its worst corner, so it was not kept.

None of the three is built. The row stays in signoff/pending, where this release, with six cells drawn, leaves 0.303 % at slow, 125 °C (section 2.6). A fourth slot for E needs a summing-node reset whose charge does not reach the sample, and a share at hot needs its effect on the held drift trimmed out, both beyond this release.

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

The settled pairs agree within 0.00002 %, and after the long reset the first pair lies within 0.0002 % of them, so the trim bench takes one warm-up conversion and one held pair. The stage, trim and startup benches now print every 0.5 ns, as the power-down bench does, and the startup bench lets its time step grow to 5 ns on the supply ramp, where no clock runs. Against 0.2 ns, side by side with `signoff sim signoff/seclift.toml BENCH --corner typical` on this release: the trim bench chose the same code in all 14 runs at typical (nominal and six mismatch samples, each at −40 and 125 °C) and held gain errors within 0.00004 % of the 0.2 ns runs, in 85.6 against 92.4 CPU minutes with both sets sharing the 8 cores; the stage bench at typical gave a gain error of −0.001668 % against −0.001660 % and an E residual of 0.01816 % against 0.01825 %, in 342 s against 411 s; the startup bench gave 1.5663 mV against 1.5641 mV at −40 °C and 0.0787 against 0.0784 mV at 125 °C, in 3.5 against 5.8 CPU minutes for the two runs. A 1 ns print step gave the stage bench no more speed (348 s) and moved its E residual to 0.01860 %, so the step is where the local truncation error, not the print step, sets the time step. The sweeps outside CI (`make crossings`, `make mismatch`, `make tracking`) recorded in sections 8, 9 and 15 were run on the 0.2 ns step. Among ngspice's options, device bypass is on by default (off took 10 % longer on a 400 ns stage run), Gear integration took 38 % longer, and a looser trtol of 20 took 18 % less time but loosens the truncation error check that the gain error rests on, so none is used. That holds at typical; at the slow corner's trim point the first pair lies 0.0014 % from the settled value, because the summing nodes' common mode settles over about five conversions (section 10, item 32). Two more warm-up conversions would bring it to about 0.0004 % (same runs) but add half again to the simulated conversions of each trim run, so the bench keeps one, and that offset stays part of the trim's error at ss. The trim bench now steps codes 0 and 7 and chooses on the line through them. With the kit's settings the scans are straight (section 2.2), and the choice lands within half a step, 0.0004 %.

The stage, trim, startup and loop benches solve with KLU instead of ngspice's default sparse solver, because the extracted core has a matrix many times larger than the schematic's. A 330 ns stage run at typical took 87 s against 113 s, and the whole stage run at typical gave the same figures within 0.000002 % of gain error and 0.00001 % of E residual (gain error +0.000470 % against +0.000471 %, E residual 0.01808 % against 0.01809 %). The noise bench keeps the default solver, which KLU breaks for .noise. The startup bench prints every 0.2 ns instead of 0.1 ns, which gave 28.525 mV against 28.526 mV (slow, −40 °C, before the reset change of section 10, item 31) in 319 s against 370 s. The loop bench finds the cmc level in four sweeps of 21 points (50, 5, 0.5 and 0.05 mV) instead of one coarse sweep of 101 points and one fine one of 61, since each operating point of the extracted core costs about a second. It gave the same margins within 0.02° at typical. Its check that the output common mode sits within 10 mV of vcm found 12 mV at typical, 125 °C after a last step of 0.5 mV, the old fine step, so the fourth sweep was added. The four entries of a run (E and L, each at two code bits) put cmc at the same level within 1 µV, so the bench now makes that search, 21 points at 50 mV and then 13 each at 5, 0.5 and 0.05 mV around the crossing before, at its first entry only, and at the other three tries one sweep of 11 points at 0.05 mV around the level found, falling back to the whole search if it holds no crossing: 93 operating points a run instead of 336. `signoff sim signoff/seclift.toml loop` at typical gave the previous search's six margins to the printed digit (85.78 and 86.17°, 87.75 and 88.00°, 76.71 and 77.59° at −40 and 125 °C) in 1.7 minutes against about 6, and at slow and fast the worst margins of the README's table to its digit. The noise bench's search now takes sweeps at 50, 5 and 0.2 mV, 109 points, instead of 10 and 0.2 mV, 382.

## 5 CPU time

The table below lists the runs of `signoff run signoff/seclift.toml` in the last clean-clone CI run of this release (`CI=true HOME=$(mktemp -d) bash .ci/run` on a fresh clone of its final code beside the project, 8 cores, nothing else running), with the six drawn cells extracted. Each time runs from a run's first file to its last, one thread a ngspice run. The model bench runs its block decks as batch processes beside its trim, so it holds two threads for part of its time.

| Bench | Runs | Mean per run | Total |
|---|---|---|---|
| trim | 18 | 4.6 min | 82.9 min |
| stage | 7 | 3.3 min | 23.1 min |
| startup | 6 | 2.3 min | 14.0 min |
| powerdown | 2 | 5.3 min | 10.6 min |
| loop | 6 | 1.2 min | 7.4 min |
| clkgen | 3 | 2.1 min | 6.2 min |
| model | 1 | 4.2 min | 4.2 min, two threads for part of it |
| axbeta | 6 | 0.46 min | 2.7 min |
| flow | 1 | 1.7 min | 1.7 min, on two cores |
| noise | 1 | 1.2 min | 1.2 min |
| pdcurrent | 2 | 0.41 min | 0.8 min |
| switch_ron and logic | 3 | under 0.1 min | under 0.1 min |

The runs sum to 155 minutes. The spec check took 22.7 minutes of wall time, the planted faults 50 s after it, and the whole CI run 24.0 minutes (1440 s from the start of `bash .ci/run` to its exit), under the 35 asked. The six cells' own configurations ran beside it; the OTA's, the longest, took 144 s for its rows. Two clean-clone runs before it, on the same benches before the power-down decks and posts shared their code pins, stopped-clock window and run reader and the OTA script drew both cascodes with one procedure (the same geometry), took 24.3 and 24.5 minutes, their runs 154 and 159 minutes, with the same figures in every row. The clean-clone CI run of the six drawn cells before the changes below took 48.1 minutes, its runs 293 minutes. The bench changes of sections 4 and 14 account for part of the difference, as measured side by side on this release: the loop bench searches cmc once a run (1.7 against about 6 minutes a run), the noise bench in 109 operating points instead of 382 (1.3 against 3.7 minutes), the trim, stage and startup benches print every 0.5 ns (7 %, 17 % and 24 % less CPU time), the power-down bench runs at two corners instead of three, and the planted clamp fault runs the 130 ns power-down current bench instead of the whole 1.11 µs transient (50 s for all four faults against 370 s). Applied to the earlier table, those ratios give about 230 minutes of runs, so the machine ran about 1.5 times faster on the day of these runs than on that of the earlier one; that split is an estimate, not measured.

## 6 Drawn core

Six analog blocks are drawn: the OTA, the C_ch array, C_LS with its switches, the sampling network (C_s, C_f and their switches), the CMFB and the bias block. Each has its own script in layout/, which places the kit's device generators at explicit coordinates and wires them on straight tracks, with the helpers they share in layout/seclift_helpers.tcl. `make layout` runs one Magic session a cell and writes build/layout/CELL.gds. A script exits non-zero if Magic's DRC count is not zero, and the C_ch array's script also if any net's capacitor units are not centred on their array. Each cell has a configuration of kind analog with the three corners and one bench on the extracted netlist. The clock generator and the sequencer are not drawn, and the wiring between the cells is still an estimate in seclift_core. The table below is from `signoff run` on each configuration in the clean-clone CI run of this release.

| Cell | Area (µm²) | Matching | LVS | Row, typical / slow / fast (extracted) |
|---|---|---|---|---|
| seclift_ota | 3493 | pair as a cross-quad of 15-finger halves with end dummies, sinks swapped row by row, both halves mirrored, xp and xn trunks of equal length (91 fF each) | 13 devices, 13 ports | ota_gain 54.53 / 54.63 / 53.88 dB (at least 46) |
| seclift_chch | 8808 | 28 units of 0.075 pF in a 10 × 6 array with a dummy ring, every net point-symmetric, bit wiring scaled with weight | 86 devices, 12 ports | chch_steps 0.0022 / 0.0020 / 0.0026 LSB (at most 0.2) |
| seclift_cls | 11250 | each side four 0.25 pF units, ABBA / BAAB with a dummy ring, switches beside their plates, a 2 µm neutralising MIM on each side above the output short, their risers nested | 36 devices, 13 ports | cls_match 0.050 / 0.045 / 0.062 % (at most 0.5) |
| seclift_samp | 19839 | C_s, C_f, C_f, C_s in one row, the sides mirrored about the centre, a ring of dummies tied to vss, summing nodes on metal4 up the middle of their side, bottom-plate switches under their plates | 24 devices, 16 ports | samp_ratio −0.0000013 / −0.0000042 / −0.0000011 % (within ±0.002) |
| seclift_cmfb | 1231 | refresh and sense units alternating P N P N, the sense pair mirrored about the cmc riser on the centre line, every switch in one finger | 26 devices, 11 ports | cmfb_share 0.426 / 0.490 / 0.392 (at least 0.35) |
| seclift_bias | 3842 | every device a lone finger in the OTA's finger widths, the n mirror outputs interdigitated about the reference diode, replica sinks about their cascode, the wake-up detector at the channel end of its rows | 54 devices, 10 ports | bias_levels within 0.0005 mV of the schematic, supply current within 0.0000002 % (at most 2 mV and 1 %) |

The extracted C_u of the C_ch array is 158 fF at typical, 5 % above the drawn 150 fF, and the n side 0.3 % above the p side, because the xp bar crosses the bottom dummy row. C_LS extracts at 1.086 pF per side at typical, of which 75 fF lies from the top plate to its own output in parallel with the unit capacitors. Each OTA output has 11.6 fF to its own output node, which the neutralising MIM cancels to within 1.6 fF (section 2.3).

Magic's extraction rules count the metal4 that covers a MIM's top plate as metal3 to metal4 overlap with the bottom plate, 44 fF on each 1 pF unit, although the plate shields it. C_s and C_f therefore extract at 1.043 pF each at typical. The excess is equal on every unit, so the gain ratio does not move, but the stage benches see about 4 % more capacitance on C_s and C_f than the silicon would have, which is pessimistic for settling and optimistic by about 2 % for the sampled noise. The only couplings into a summing node are its own C_s and C_f bottom plates (44.05 fF each, equal), vcmi (3.6 fF), vss (11.7 fF) and the top-plate switch's gates (0.7 fF), so samp_ratio stays within 0.000005 % of 2. The samp_ratio bench drives the two sides differentially, so that a coupling from one side into the other's summing node would count with its sign in the stage.

On the CMFB, cmc carries 18.5 fF of wiring, of which about 9 fF goes to outp, outn and the refresh plates and raises the share, so the drawn share is above the schematic's. In the bias block the lines carry 28 to 38 fF each and vcmb 79 fF, most of it on the trunks of the routing channel. The wake-up detector's wd and wk carry 20 and 14 fF, against the 2 fF that the schematic estimated, and this set its current (section 10, item 45). Plots: doc/layout_seclift_*.png, made by `make layout-png`.

## 7 Power

The table below gives the supply current by block at typical, 27 °C and 1.8 V. The OTA and the bias block come from axbeta (`signoff sim signoff/seclift.toml axbeta --corner typical --at temp=27`, both blocks extracted, each on its own supply), and the clock generator and the sequencer from the clkgen bench of the CI run, which drives the stage's own switches.

| Block | Current | Power |
|---|---|---|
| OTA (extracted) | 1.000 mA | 1.800 mW |
| Bias block, with the 10 µA bench current (extracted) | 0.105 mA | 0.190 mW |
| Clock generator, on the stage's own switches | 0.046 mA | 0.082 mW |
| Sequencer | 0.010 mA | 0.017 mW |

The bias block's 0.105 mA is the 10 µA reference, 10 µA each into the vbp, vcp, vcn and vbn diodes, 30 µA into the vcmi diode, 20 µA in the vcmb replica and the wake-up detector's 5 µA (section 10, item 45). The power-down clamps draw nothing measurable. The blocks sum to 2.09 mW, against 2.098 mW from every supply pin in the stage bench of the CI run at code 4, which leaves 0.102 mW under the 2.2 mW limit. The clock generator draws 0.046 mA on the drawn sampling network's switches, against 0.043 mA on their schematics in the previous release. axbeta holds the OTA at one static level.

## 8 Crossings

`make crossings` runs each block's shortest bench, and now the stage and trim benches too, at the crossings that the specification's ranges allow and CI does not reach, from benches/crossings.toml: ff at 1.62 V and 125 °C (ff_low_hot), ss at 1.98 V (ss_high), ss with low resistors and capacitors (ss_passive_low) and ff with high ones (ff_passive_high), each at both temperature ends where the row asks. The table below is from its run on this release, with the six drawn cells extracted. The trim bench was started by hand with the target's command and `-j 5` once the other sweeps had freed their cores. The stage bench runs at code 4, and the trim bench trims at 27 °C and 1.8 V on the crossing's process and passives and holds the code at the crossing's supply and temperature.

| Crossing | Temperature | A (dB) | Balance C_ch (fF) | cmc − vcmb (mV) | PM, level shift | Start-up (mV) | R_on (Ω) | Gain error, code 4 (%) | E residual (%) | Held after trim (%) | Bracket (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | −40 °C | 54.0 | 653 | −0.32 | 88.2° | 0.01 | 232 | +0.0019 | 0.0014 | +0.0027 | 0.0029 |
| ff_low_hot | 125 °C | 52.0 | 651 | −0.59 | 88.4° | 1.74 | 224 | +0.0012 | 0.0643 | +0.0040 | 0.0029 |
| ss_high | −40 °C | 55.9 | 555 | −0.37 | 87.4° | 1.58 | 209 | +0.0038 | 0.0057 | +0.0024 | 0.0022 |
| ss_high | 125 °C | 54.5 | 530 | −0.62 | 87.7° | 1.00 | 210 | +0.0109 | 0.1638 | −0.0002 | 0.0022 |
| ss_passive_low | −40 °C | 54.6 | 588 | −0.18 | 93.9° | 1.87 | 701 | +0.0116 | 0.0079 | +0.0093 | 0.0032 |
| ss_passive_low | 125 °C | 52.0 | 528 | −0.43 | 89.7° | 0.48 | 345 | −0.0108 | 0.0788 | −0.0217 | 0.0032 |
| ff_passive_high | −40 °C | 55.0 | 619 | −0.47 | 86.8° | 1.67 | 127 | −0.0007 | 0.0066 | −0.0019 | 0.0037 |
| ff_passive_high | 125 °C | 53.9 | 642 | −0.73 | 87.3° | 1.36 | 154 | +0.0183 | 0.1586 | +0.0108 | 0.0037 |

Every row of the specification is met at every crossing. The held gain error after trim is within 0.022 % (ss_passive_low, 125 °C) and the code range brackets zero by 0.0022 % at least. The estimation and common-mode margins are 85.3° and 70.3° at worst, and the clock generator's gaps lie between 0.60 and 1.35 ns with leads of 0.40 ns at least. Three project rows print as missed in the run, because `--corner` applies every row at every crossing: power (2.44 mW at ff_passive_high, 1.98 V) and the E residual at typical (0.159 %) are rows of the typical corner alone, at 1.8 V and 27 °C, and the E residual at every corner, 0.164 % at worst (ss_high, 125 °C), is the open row of signoff/pending, whose worst figure lies at the slow corner. The loop bench's mend of the previous release (section 10, item 36) still holds.

## 9 Mismatch sweep

The table below is `make mismatch` on this release: the trim bench over 30 fixed-seed mismatch samples at typical, with the trim point and the point both at 27 °C and 1.8 V, with the six drawn cells extracted and the clock generator and sequencer as schematics. The first line is the run without mismatch. benches/trim_table.py writes the table from the runs' logs.

| Run | Code 0 (%) | Code 7 (%) | Chosen code | Bracket (%) | Held error (%) |
|---|---|---|---|---|---|
| typical_temp_27.0 | -0.0057 | +0.0034 | 4 | +0.0034 | -0.0015 |
| typical_temp_27.0_sample_1 | +0.0039 | +0.0128 | 0 | -0.0039 | +0.0039 |
| typical_temp_27.0_sample_2 | -0.0092 | -0.0006 | 7 | -0.0006 | -0.0002 |
| typical_temp_27.0_sample_3 | -0.0084 | -0.0001 | 7 | -0.0000 | +0.0004 |
| typical_temp_27.0_sample_4 | -0.0114 | -0.0013 | 7 | -0.0013 | -0.0007 |
| typical_temp_27.0_sample_5 | +0.0060 | +0.0155 | 0 | -0.0060 | +0.0060 |
| typical_temp_27.0_sample_6 | -0.0031 | +0.0064 | 2 | +0.0031 | -0.0014 |
| typical_temp_27.0_sample_7 | -0.0032 | +0.0069 | 2 | +0.0032 | -0.0013 |
| typical_temp_27.0_sample_8 | +0.0138 | +0.0257 | 0 | -0.0138 | +0.0138 |
| typical_temp_27.0_sample_9 | -0.0016 | +0.0081 | 1 | +0.0016 | -0.0008 |
| typical_temp_27.0_sample_10 | +0.0024 | +0.0113 | 0 | -0.0024 | +0.0024 |
| typical_temp_27.0_sample_11 | -0.0137 | -0.0046 | 7 | -0.0046 | -0.0042 |
| typical_temp_27.0_sample_12 | +0.0021 | +0.0114 | 0 | -0.0021 | +0.0021 |
| typical_temp_27.0_sample_13 | +0.0029 | +0.0126 | 0 | -0.0029 | +0.0029 |
| typical_temp_27.0_sample_14 | -0.0034 | +0.0057 | 3 | +0.0034 | -0.0003 |
| typical_temp_27.0_sample_15 | -0.0132 | -0.0031 | 7 | -0.0031 | -0.0026 |
| typical_temp_27.0_sample_16 | -0.0056 | +0.0031 | 5 | +0.0031 | +0.0000 |
| typical_temp_27.0_sample_17 | +0.0129 | +0.0222 | 0 | -0.0129 | +0.0129 |
| typical_temp_27.0_sample_18 | -0.0086 | -0.0005 | 7 | -0.0005 | -0.0000 |
| typical_temp_27.0_sample_19 | -0.0042 | +0.0060 | 3 | +0.0042 | -0.0010 |
| typical_temp_27.0_sample_20 | -0.0039 | +0.0054 | 3 | +0.0039 | -0.0008 |
| typical_temp_27.0_sample_21 | -0.0132 | -0.0022 | 7 | -0.0021 | -0.0017 |
| typical_temp_27.0_sample_22 | +0.0007 | +0.0104 | 0 | -0.0007 | +0.0007 |
| typical_temp_27.0_sample_23 | +0.0008 | +0.0091 | 0 | -0.0008 | +0.0008 |
| typical_temp_27.0_sample_24 | -0.0077 | +0.0012 | 6 | +0.0012 | -0.0004 |
| typical_temp_27.0_sample_25 | -0.0011 | +0.0092 | 1 | +0.0011 | -0.0003 |
| typical_temp_27.0_sample_26 | +0.0002 | +0.0085 | 0 | -0.0002 | +0.0002 |
| typical_temp_27.0_sample_27 | -0.0183 | -0.0077 | 7 | -0.0077 | -0.0072 |
| typical_temp_27.0_sample_28 | -0.0005 | +0.0079 | 0 | +0.0005 | -0.0005 |
| typical_temp_27.0_sample_29 | -0.0167 | -0.0080 | 7 | -0.0080 | -0.0076 |
| typical_temp_27.0_sample_30 | -0.0062 | +0.0020 | 5 | +0.0020 | -0.0010 |

The code-0 error spreads from −0.018 % to +0.014 % over the samples, against a code span of about 0.009 %. 19 of the 30 samples lie outside the range, so their bracket is negative and their code sits at an end (9 at code 7, 10 at code 0). They are the misses of this sweep, and each is the capacitor mismatch of C_s against C_f, which section 2.3 puts outside the trim's reach. Sample 3 misses by 0.00005 % only. The held error stays within 0.014 % (sample 8), and every sample inside the range holds within 0.0014 %. The samples differ from those of the previous release, whose netlist held the sampling network and the other undrawn blocks as schematics. There the spread was −0.030 % to +0.014 %, 23 samples lay outside and the held error stayed within 0.020 %.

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
21. The output common mode after power-up sat 59 mV off vcm at fast, −40 °C and 54 mV at slow, −40 °C, and it did not shrink from the second conversion to the third. The switched-capacitor CMFB passes only 0.375 of the output common mode to cmc, so the error is the offset between vcmb and the cmc level that the OTA needs, multiplied by 2.7. Most of that offset came from the vcmb replica's single 1.2 µm sink fingers, which the kit's ss and ff models shifted about 5 mV more than the OTA's fifty-finger sinks. With only those sinks redrawn at the OTA's geometry, the offset fell from ±8.7 mV to ±1.6 mV in an axbeta run. The replica also carried no share of the tail, which left about 1.6 mV of the opposite sign. It now carries the half-tail share through pair fingers on vcmi, has four fingers on each sink, and is held on 1 pF, because vcmb is sampled onto cmc just after pse kicks vcmi. cmc now sits within 1.8 mV of vcmb at every corner (axbeta), and the startup figure fell to 21 mV at worst (fast, 125 °C). The startup bench reads the output 0.3 ns before pae crosses mid-supply (seclift/startup.py, with the stage bench's EDGE_GUARD), ahead of the 5 to 8 mV spike that the next stage's switch adds at that edge at the fast corner, so the spike is not part of the figure.
22. The trim bench opened its own ngspice session through libngspice without the kit's ngbehavior=hsa, which signoff's .spiceinit gives every deck. Multi-finger devices were read wrongly (25 mV on a four-finger PMOS diode at ss, 125 °C), the replicas missed the OTA, and every trim figure was off, by 0.05 % at the slow corner. Every library session now starts with signoff's .spiceinit lines, and tests/test_ngspice.py compares a session with a batch run under the kit's spinit.
23. The trim bench measured code 0 in the first pair after three warm-up conversions, while the summing nodes were still settling from the operating point, where every phase is off and they sit near ground. Code 0 read up to 0.007 % low (slow corner), and the scans looked bent. The fixture now holds reset, and so S, for 180 ns, and one warm-up conversion is enough (section 4).
24. The chosen C_ch range first kept a fixed C_0 of 0.12 pF. With the kit's settings the slow corner's balance lay at 0.18 pF, half a code above code 0, so C_0 was removed and C_u raised to 0.15 pF.
25. Against the drawn OTA, the vcmb replica left cmc 7.5 mV off vcmb at ss and ff, where it had sat within 0.2 mV of the schematic OTA. Magic extracts a multi-finger device as one device a finger, and the kit's models read a finger of a four-finger device differently from a lone finger. Replicas built from single-finger instances brought the offset under 0.2 mV on the extracted OTA (axbeta, slow and fast). Now that the stage benches simulate the drawn OTA, every replica finger is its own instance. With lone fingers on both sides the finger count no longer matters, so the vcmb replica was halved to 20 µA for the power margin, and cmc sits within 0.72 mV of vcmb at every corner (axbeta).
26. Magic's device generators name a cell by a short hash of its parameters, and two different devices can get the same name (an NMOS of w 12, nf 1 and one of w 16, nf 2), in which case the second is drawn into the first. The layout script keeps a table of the cells it made and respells the width until the name is free.
27. The axbeta bench's cmc search left its crossing in a vector of the .dc plot, which the later .op and .ac plots no longer hold, so a guard on it stopped the deck. The level is now kept in a shell variable. The search itself spans each bracket at a 25th of the step before, about 200 points instead of 1000, because the extracted OTA made the old search take 3 minutes.
28. The C_LS configuration first held C_LS to 0.95 to 1.10 pF. The kit's MIM corners move the capacitance by +13 % and −12 %, so no size fits both ends. The row holds the two sides' match instead, 0.03 % against 0.5 %.
29. On the extracted core the trim balance moved above code 7 (section 2.3). The cause was the 11 fF from each OTA output to its own output node across the open output switch: when L begins the OTA output falls by the whole output step while the output node holds its charge, so that coupling acts as a gain error of C_a/(C_LS·G), first order in 1/G. A 9.2 fF MIM from each output node to the other side's OTA output now cancels all but about 1.6 fF of it. The balance is back inside the range at every corner, and the stage benches simulate the extracted core.
30. The startup figure on the extracted core was 28.5 mV at slow, −40 °C against 25 mV, and 36 mV on the schematic, where the single-finger replica no longer matches the multi-finger schematic OTA. The sequencer's reset was synchronous, and the clock only starts after the supply ramp, so during the ramp the phases were whatever the flip-flops powered up to. The summing nodes then followed the input plates to about vdd/2 instead of vcmi, and vcmi, which only sinks its 20 µA, took four conversions of 25 ns of S to pull 4.4 pF back down. A 30 µA vcmi diode gave 25.4 mV and a 40 µA replica 27.3 mV.
31. The sequencer's reset is now asynchronous (rtl/seclift_seq.sv), so S and its early top-plate switch are on from the moment the supply can turn them on, and the summing nodes follow vcmi through the ramp. The startup figure at slow, −40 °C fell to 0.26 mV.
32. With the reset change, the trim bench's code 0 at the slow corner's trim point read +0.0008 % and the bracket row failed there. Python sessions that ran six ±0.4 V pairs at code 0 at that point showed that neither reset settles by the first pair: +0.0008 % falling to −0.0009 % with the asynchronous reset, −0.0029 % rising to −0.0014 % with the synchronous one. The summing nodes' common mode takes about five conversions to settle, because vcmi, a diode at 20 µA, takes up their charge in every S. At 30 µA the first pair lies 0.0014 % from the settled value instead of 0.0018 %, and the power margin allows it. The rest was met by the bus order of section 2.3, which moved the balance about a code up. The synthesised sequencer now uses dfrtp and dfstp flip-flops, and the clock generator's gaps and leads were measured again (clkgen bench).
33. The whole `signoff run signoff/seclift.toml` on the extracted core first took 36.7 minutes of wall time and 279 CPU minutes, against 12.9 and 97 on the schematic. The extracted OTA is 492 single-finger devices with their wiring. The loop bench spent most of its 10 minutes a run in 162 operating points of its cmc search, and the transient benches in the default solver. KLU, a search of 84 points and a 0.2 ns startup step brought the run to the times of section 5.
34. With the model, logic and flow benches added, the spec check of the whole run took 32.2 minutes. signoff starts runs in the order of the rows, so the model bench, the only run of its row, started after 24 minutes and ran alone for its last 6 of 8.4 minutes. Its block runs now go on as batch processes beside its trim, its trim takes the held pair in the same transient, and the axbeta search takes four sweeps of 21 points instead of five of 51 (the same figures to the printed digit, 50 s against 107 s). The model bench takes 5.0 minutes, and the drawn cells' configurations run beside the stage's in CI (section 5).
35. The model's first E step took τ over the first decade of linear settling of the OTA's transient, from 1 % to 0.1 %. At 125 °C the transient has a slow part of about 1 % that creeps over hundreds of nanoseconds after E, the 1 % to 0.1 % decade fell in it, τ read 40 to 80 ns, and the model's gain error read −0.5 to −1 % in `make linearity`. The bench now reads the end of E as the stage bench does, from three samples 2 ns apart, and the model scales that residual to other steps and E times with the local τ.
36. At ss, 1.98 V and 125 °C (a crossing), the loop bench stopped with the output common mode 82 mV off vcm. Its last cmc sweep had one point that converged to another state after gmin stepping failed (+0.79 V of common-mode error between +0.001 V and −0.086 V), and meas took that false crossing. The output common mode moves about 0.9 V a millivolt of cmc there. When the last sweep's level misses by more than 10 mV, the bench now takes the level of the sweep before, which put the common mode within 1 mV at that crossing. The other corners never reach that branch.
37. `make linearity` reported success once while its spectrum step had failed, because a recipe that pipes into tee takes tee's exit status. The Makefile now runs its recipes in bash with pipefail. The linearity sweep itself exits non-zero by design, since its runs print no agreement figures without the trim, so that one line tolerates it and benches/model_table.py checks that every run printed its figures.

38. The clkgen bench loaded each phase line and its complement with equal estimated capacitors, 4.8 pF in all, and read the gaps on the true lines only (design review F3). On the stage's own switches the lines draw the charge of 1.53 pF in all at typical, from 15 fF on pse to 0.30 pF on psb, so psb's edge is 0.15 ns at typical and 0.18 ns at slow, not about 0.7 ns, and the gaps on the real load are 0.2 to 0.4 ns shorter than on the estimate because the edges are faster. The bench now drives the core, with the clock generator and the sequencer on supplies of their own, and reads every gap and lead on the true lines and on the complements. The model bench, which runs the clkgen deck for its S-to-E gap, rebuilt each deck with only the includes under benches/ and build/, so it now keeps the stage file, the parent of the core, as well.
39. The clock generator's drivers were then sized to those loads to save power. A 1.4/0.42 µm pse driver moved the gain error at code 4, typical, from −0.002 % to +0.016 %, because the top-plate switch's channel charge splits between vcmi and the summing node in a ratio that follows the speed of pse's falling edge and the input switches' R_on. A smaller pe driver narrowed the slow corner's bracket from 0.0011 % to 0.0007 %, through the E residual. pse, pseb, pe and peb keep their drivers, and the other lines' drivers are sized to their loads (clkgen, stage and trim benches, typical and slow).
40. With pd high at the fast corner the stage first drew 12.9 µA, 11.5 µA of it leakage through the clock generator's 0.15 µm pfets, which hold the low lines off with the whole supply across them, and 1.35 µA through the C_ch array's decoders. The output pfets of psb, pe, pl, pa and pae are now 0.18 µm long and a fifth wider, which leaks about a hundredth as much for the same drive. pseb's pfets stay at 0.15 µm, because its rising edge opens the top-plate switch's pfet: at 0.18 µm the gain error at code 4, typical, moved by −0.0037 %, which would take typical's code 7, +0.0030 %, below zero (estimated from that shift, not run with the trim bench).
41. With the stage powered down most nodes are held by leakage alone, and KLU found no operating point by any method. The power-down bench puts a 1e14 Ω shunt on every node (.option rshunt), which adds about 0.04 nA to the supply current. A gmin of 1e-10 also converged but added 0.06 µA.
42. The first wake-up took 0.79 µs at slow, −40 °C, set not by the bias lines, which settle within 0.25 µs, but by the summing nodes, which rest at vdd with vcmi in power-down and which XR3's 30 µA alone lowers only while S lasts, about 0.15 V a conversion. A detector (a pfet on vcmi as wide as the vcmi diode against a 2 µA copy of the reference, both changed in item 45) now drives a sink of 0.3 to 0.7 mA on vcmi while vcmi is 0.26 to 0.39 V above its level, which the 0.17 V kick of pse never reaches. It costs 3.9 µW and moves the gain error at typical by −0.00016 percentage points.
43. The sampled-noise probe counted only the charge on C_s and C_f (design review F2), while the whole charge frozen on the summing node reaches the output, that on the OTA's input capacitance, the switches' junctions and the wiring included. The noise bench now measures the node's whole capacitance differentially with the top plates open, 2220 fF at typical against 2 × 999 fF of C_s and C_f, and weights the summing-node voltages by their ratio, 1.111.
44. The bias block's multi-finger devices (the reference diode and its n mirrors with two and six fingers, the vcmi diode with three) are drawn as lone fingers, and the kit's models read a lone finger differently from a finger of a multi-finger device. The schematic now writes every finger as its own instance, so that it says what is drawn. At typical the levels did not move, but vcmi moved by −7.0 mV at slow and +6.1 mV at fast, and the bias current by −0.45 % and +0.32 % (bias_levels bench on the schematic, before and after).
45. With the bias block drawn the wake-up sink no longer fired at slow. wd and wk carry 19 and 14 fF of wiring as drawn, against the 2 fF estimated, and the detector's 2 µA took longer than one S to pull wd down, so vcmi brought the summing nodes down at XR3's 30 µA alone. The wake-up took 0.79 µs, and the power-down bench's record at slow held only one settled conversion ahead of its overrange input, so pd_wake and pd_overrange could not be read. The detector now runs at 5 µA (one reference finger) and its pfet is 2.5 times wider, which keeps the ratio that sets the trip point, and the detector's devices sit at the channel end of their rows. The wake-up now takes 0.39 µs at slow and 0.29 µs at typical and fast (`signoff sim signoff/seclift.toml powerdown --corner typical,slow,fast`), as before the block was drawn, and the change costs 3.2 µA.
46. The detector pfet's comment called it one finger of the vcmi diode carrying 10 µA, while it was as wide as the whole diode. The comment now gives its width and current.
47. The first samp_ratio bench drove both sides in phase, so a coupling from one side's input or output into the other side's summing node would have counted with the wrong sign. It now drives them differentially. The drawn cell has no such coupling, and the figure did not move.
48. The two planted faults in the bias block patched the schematic alone. With the block drawn the stage benches simulate its extracted netlist, so such a patch no longer reaches them. Each fault now changes the schematic and the layout script together, as a slip in the design would, and the configuration rebuilds the layout before the fault's run.
49. The clean-clone CI run with six cells extracted took 48.1 minutes, over the 35 asked. The loop bench spent 336 operating points a run on a cmc level that its four entries share within 1 µV, the noise bench 382 on its own search, the trim, stage and startup benches held their time step to a 0.2 ns print step where the truncation error allows 0.5 ns, and the planted clamp fault reran the whole 1.11 µs power-down transient after every other run, for a current read in its first 50 ns. The loop bench now makes its search once a run, the noise bench in three sweeps, those benches print every 0.5 ns (section 4), and the current rows read a 130 ns bench of their own (section 14). The three CI runs after it took 24.3, 24.5 and 24.0 minutes (section 5).
50. A reading of the loop bench's new search took its `let searching = 1` after each sweep for a leftover and removed it, and the bench stopped with "no assignment found" at both temperatures (typical). A vector lives in the plot of the analysis that made it, so after each .dc the loop's test no longer saw the flag made before it. The line is back, with a comment that says why, and the bench gives its margins of section 4 again.

## 11 Model

The model (model/seclift_stage_model.sv) computes each conversion from the charge equations, one step a line, when the sequencer's rl falls. The sequencer's own requests time it, so E lasts the re request less the S-to-E gap of the clock generator. The steps are given below, for a target output V = (1 + C_s/C_f)·v_in − (C_s/C_f)·v_sub.

| Step | Equation |
|---|---|
| Feedback factor and loop gain | β = C_f/(C_s + C_f + C_IN), G = A·β |
| E residual | V_left = e_E·V_b·exp((V − V_b)/(SR·τ))·exp(−(t_E − t_b)/τ), from the residual e_E that the OTA's transient leaves with a step V_b in a time t_b |
| Code dependence of E | SR, τ and log e_E interpolated on C_ch between codes 0 and 7 |
| L, static level shift | λ = [(C_s + C_IN)β + C_L − C_ch(A_xβ − 1)]/C_LS, error (1 + λ)/G² |
| Output coupling | C_a/(C_LS·G), with C_a the uncancelled coupling from each OTA output to its own output node |
| E residual through L | V_left·(1 + λ_late)/G, λ_late = λ + C_ch(A_x − A_x,fast)β/C_LS |

The code's trim mechanism is the first-order C_ch term of λ (section 2.2). A larger step slews for (V − V_b)/SR longer and so leaves exp((V − V_b)/(SR·τ)) more, and a longer E leaves exp(−Δt/τ) less. The last line carries the E residual into L. At the end of E the folding node has reached only A_x,fast = g_m1/g_mc of the input, and it moves to A_x as the output current dies, so C_ch carries the difference onto the floating output node, where the L loop returns it up to 1/G.

The model bench (benches/model_bench.py, bench model) takes every parameter from block runs at its own corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so on the six extracted cells. The table below lists them with the figures of its run at typical in the clean-clone CI run of this release (extracted core).

| Parameter | Block run | Typical |
|---|---|---|
| A, A_x, C_IN | axbeta, the OTA in the amplify configuration | 532.7, 8.06, 212 fF |
| A_x,fast | axbeta, folding-node gain at 10 MHz | 0.50 |
| C_s, C_f, C_L | one 22.2 µm MIM unit at 1 MHz | 0.999 pF |
| C_ch at each code | chch_cap | 0 to 1.107 pF, 158 fF a step |
| C_LS | cls_cap | 1.087 pF |
| C_a | capacitors of the C_LS netlist, less the neutralising MIM measured at 1 MHz | 1.71 fF |
| S-to-E gap | clkgen | 0.78 ns |
| SR, τ and e_E at codes 0 and 7 | ota_settle, E of the OTA with its C_ch, C_LS, next stage and flip switches, a ±0.4 V level, read at the end of E as the stage bench reads it | 115 and 67 V/µs, 5.9 and 4.2 ns, 0.0010 % and 0.063 % |

SR is read between 10 % and 50 % of the step, and τ and e_E from three samples 2 ns apart that end 0.6 ns before the end of E, as in the stage bench. τ is therefore the local time constant at the end of E, which at code 0 is a slow tail (5.9 ns) after a faster first settling (2.5 ns from 1 % to 0.1 %). The transient holds cmc at the level that axbeta finds, without the CMFB. At 125 °C it leaves more than the stage does (0.44 % at code 0 at typical, against the stage bench's 0.089 % at code 4), and its output creeps by about 1 % over the next few hundred nanoseconds, which the stage's own E never sees. The model's figures at 125 °C in `make linearity` carry that excess, reduced through L by about (1 + λ_late)/G.

The bench then runs the trim bench's procedure (benches/trim.py) at the same corner, and the model at every code over the trim bench's ±0.4 V pair (model/seclift_model_tb.sv). At typical the trim point is the corner's own point, so the bench takes one more pair at the chosen code in the same transient instead of starting a second one, and the block runs go on as batch processes beside it. That brought the bench from 8.4 to 5.0 minutes. The comparison is given below.

| Code | Transistors (%) | Model (%) | Apart (pp) |
|---|---|---|---|
| 0 | −0.00574 | −0.00484 | 0.0009 |
| 4 (trimmed) | −0.00213 | −0.00231 | 0.0002 |
| 7 | +0.00339 | −0.00103 | 0.0044 |

The trimmed pair read −0.00016 % when the bench still started a second transient for it, after a new reset and warm-up, so the pair that follows the code change reads 0.0005 % lower.

The model's span over the seven codes is 0.0038 %, against 0.0091 % on the transistors. Section 2.2 put the rest of the transistor span in the E residual carried by C_ch, which the model's last step gives as under 0.001 % at code 7 from the OTA transient's E residual. The model therefore lacks a code-dependent term of about 0.003 %, which it does not yet name. Every difference is within the 0.02 pp of the specification's agreement row and of the two project rows at codes 0 and 7.

The same model is the residue amplifier of a 1.5-bit first stage in model/seclift_pipeline.sv, with two ideal comparators at ±VR/4 (VR = 0.8 V differential), reference subtraction through C_s and an ideal 11-bit backend over ±VR. A coherent sine at −0.5 dBFS of 4096 points and 127 cycles gives an SNDR of 73.62 dB at the trimmed code, the figure of an ideal 12-bit quantiser for that input (73.62 dB), because the stage's error of 0.002 % is far under an LSB. The FFT and SNDR are in seclift/spectrum.py. The stage's noise is not modelled.

`make linearity` runs the model bench without the transistor trim at every corner and temperature end, each at its corner's own supply, and a longer spectrum of 65536 points and 2053 cycles at typical. The table below is its run on the previous release, with three cells drawn, and was not run again on this one (benches/model_table.py writes it from the runs' logs). The code scans are the model's gain error over the ±0.4 V pair.

| Run | Code 0 (%) | Code 1 (%) | Code 2 (%) | Code 3 (%) | Code 4 (%) | Code 5 (%) | Code 6 (%) | Code 7 (%) | tau, codes 0/7 (ns) | E left by the OTA, codes 0/7 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_temp_-40.0 | -0.0053 | -0.0047 | -0.0042 | -0.0036 | -0.0031 | -0.0025 | -0.0020 | -0.0014 | 1.71/3.07 | 0.0001/0.0039 |
| fast_temp_125.0 | -0.0091 | -0.0085 | -0.0078 | -0.0072 | -0.0065 | -0.0059 | -0.0053 | -0.0046 | 22.54/6.19 | 0.2347/0.1965 |
| fast_temp_27.0 | -0.0056 | -0.0050 | -0.0044 | -0.0038 | -0.0032 | -0.0027 | -0.0022 | -0.0017 | 6.76/3.78 | 0.0003/0.0227 |
| slow_temp_-40.0 | -0.0039 | -0.0033 | -0.0026 | -0.0020 | -0.0014 | -0.0009 | -0.0005 | -0.0005 | 3.51/4.32 | 0.0004/0.0890 |
| slow_temp_125.0 | -0.0135 | -0.0133 | -0.0133 | -0.0135 | -0.0140 | -0.0148 | -0.0159 | -0.0175 | 15.19/7.78 | 0.4917/1.0816 |
| slow_temp_27.0 | -0.0047 | -0.0039 | -0.0032 | -0.0026 | -0.0021 | -0.0018 | -0.0018 | -0.0022 | 6.75/5.21 | 0.0121/0.2337 |
| typical_temp_-40.0 | -0.0044 | -0.0038 | -0.0032 | -0.0027 | -0.0021 | -0.0015 | -0.0010 | -0.0005 | 1.92/3.45 | 0.0001/0.0148 |
| typical_temp_125.0 | -0.0113 | -0.0108 | -0.0103 | -0.0099 | -0.0094 | -0.0090 | -0.0086 | -0.0083 | 20.60/7.21 | 0.4461/0.5206 |
| typical_temp_27.0 | -0.0048 | -0.0042 | -0.0035 | -0.0029 | -0.0023 | -0.0018 | -0.0013 | -0.0011 | 5.92/4.22 | 0.0010/0.0634 |

The longer spectrum gives an SNDR of 73.52 dB. Two things set the model apart from the transistors here. At 27 °C the model's span is about half the transistors' (section 2.2), and at the slow corner its scan bends down at the top codes, where the OTA transient leaves 0.23 % at code 7 at 1.62 V. At 125 °C the model reads −0.005 to −0.018 %, while the trim bench holds +0.012 % (typical), −0.028 % (slow) and +0.018 % (fast). The OTA transient without the CMFB leaves 0.2 to 1.1 % at 125 °C, several times what the stage leaves, and the model's E term carries that excess. The model is therefore held to the transistors only where its rows put it, at typical and 27 °C.

## 12 Sequencer bench and reset test

The sequencer is checked by two testbenches in Icarus (benches/logic.py, bench logic), each run on the RTL and on the synthesised netlist with the PDK's functional cell models. The self-checking bench (rtl/seclift_seq_tb.sv) drives the sequencer at 80 MHz together with the stage model, with the model figures of tests/cases/seclift_model_params.svh. It runs 40 conversions over ten input levels within ±0.4 V differential and codes 0, 2, 4 and 7. It checks the state during reset (rs high, re and rl low), including before the first clock edge, so a synchronous reset fails, and until the first clock edge after release. After release exactly one request must be high in every slot, no two requests may be high together at any change, the phases must follow S, E, L with 2, 3 and 3 slots, and every conversion must last 8 slots. Every model output must lie within 0.64 mV (0.08 % of the 0.8 V full-scale output) of twice its level. The bench also asserts pd twice between clock edges. The first cuts an E with the clock running for four clocks. The second cuts an L, stops the clock low for 50 ns and releases pd before the clock restarts. The reset state is checked before the next edge and throughout, after every release E must begin at the second rising edge, and the model's first output is checked as after reset. The reset test (rtl/seclift_seq_reset_tb.sv) starts with every register unknown, holds rst_n low for four clocks with the clock running, releases it and counts the outputs that are X or Z at every clock edge over four conversions. A second sequencer is reset the same way by pd alone, with rst_n high. In the clean-clone CI run of this release the bench made 1634 checks with no failure, and the reset test found no unknown output in 768 samples, 384 after rst_n and 384 after pd.

## 13 Sequencer flow

flow/flow.py takes the sequencer through the stock OpenROAD flow on sky130hd, with flow/config.mk, flow/seclift_seq.sdc and a 12.5 ns clock. The flow repairs setup and hold at two views, ss at −40 °C and 1.60 V (slow) and ff at −40 °C and 1.95 V (fast), with a 0.1 ns hold margin. The fast view is the cold one because the flip-flops are quickest there. The PDK has no views at the project's own supplies. The routed block is then timed at each view in its own session (flow/timing.tcl), with the flow's extracted parasitics and a 5 % derate (0.95 early, 1.05 late) on cells and nets. Routing, antenna and KLayout DRC violations are summed. rst_n and pd are timed as released in the clock domain, with recovery and removal at the registers' set and reset pins, so whatever drives them must release them synchronously to clk. In the CI run of this release the block has 27 cells and 344 µm² of cell area with no violation. The worst setup slack is 7.60 ns at the slow view and the worst hold slack 0.191 ns at the fast view (7.71 and 0.201 ns without derate, `signoff sim signoff/seclift.toml flow`). pd's recovery and removal slacks are 9.61 and 2.01 ns. A run takes about 75 s on two cores, and the placed and routed databases are the same from run to run.

## 14 Power-down

While pd is high the sequencer is held in reset, so the phases rest in S, and the bias block clamps the reference gate, vbn, vcn and vcmb to vss and vbp, vcp and vcmi to vdd. Every branch of the OTA, the bias block and the CMFB is then off. The clamps are 0.42/0.5 µm devices, driven by an inverter in the bias block, and they change neither the power nor the gain measurably with pd low (stage bench at typical, with and without them). A detector and sink on vcmi bring the summing nodes down from vdd after pd falls (section 10, item 42).

The power-down bench (benches/powerdown.sp, bench powerdown) is one transient of 1.11 µs. It starts from an operating point with pd high, clk low and the bench current off, and reads the supply current from 20 to 50 ns. It refuses a window whose halves differ by more than 1 %. It then runs clk for three whole periods and reads the current again, drops pd 1.25 ns ahead of a clock edge, as rst_n is released, and switches the bench current on with it. It converts eight inputs alternating between +0.4 and −0.4 V differential, one at +0.6 V, half again full scale, and one at −0.4 V. The wake-up is the time from pd falling to the read of the first conversion within the function row's 4 mV from which every later one is within it too. The recovery figure is the error of the conversion after the overrange input. The supply current is that of vsup alone. The vcm reference's current is printed beside it and is under 0.01 µA. The bench current's 10 MΩ output resistance returns to a node that follows the reference's enable, because a shunt to vdd would feed 0.18 µA into the clamped reference gate. The power-down current rows read the same two currents from a bench of their own (benches/pdcurrent.sp, bench pdcurrent): the first 130 ns of the same fixture, with the input held at +0.4 V, ending just after pd falls. It read 0.0090 and 5.23 µA at typical and 8.00 and 14.4 µA at fast (`signoff sim`, this release), as the whole transient does, in half a minute instead of about seven, so the rows and the planted clamp fault, which reads 67.0 µA on it, no longer wait for the wake-up and the recovery. The power-down bench now runs at typical and slow, for its wake-up and recovery rows.

The table below is from the power-down bench on the extracted core with the six drawn cells extracted: typical and slow from the CI run of this release, whose power-down current bench read the same currents at typical and the fast corner's at fast, and the fast corner's wake-up and recovery from `signoff sim signoff/seclift.toml powerdown --corner fast` on the same code.

| Corner | Current, clk stopped (µA) | Current, clk at 80 MHz (µA) | Wake-up (µs) | Error after +0.6 V (mV) |
|---|---|---|---|---|
| Typical, 27 °C | 0.0090 | 5.23 | 0.29 | 0.020 |
| Slow, −40 °C | 0.0006 | 4.47 | 0.39 | 0.029 |
| Fast, 125 °C | 8.00 | 14.4 | 0.29 | 0.117 |

At the fast corner most of the current is leakage through the clock generator's drivers and the C_ch array's decoders (section 10, item 40). The bias lines reach 90 % of their levels within 4 ns (ibias), 47 ns (vcp), 97 ns (vbp), 134 ns (vbn and vcn) and 233 ns (vcmb) at slow. The summing nodes set the wake-up, and the sink last fires within the first conversion. The conversion after the overrange input reads the same error as the wake-up's tail without it, so the overrange input leaves nothing behind. The planted fault tests/faults/bias_vcmi_clamp_vss.patch clamps vcmi to vss instead of vdd, and the stage then draws about 67 µA with pd high at typical, which the power-down current row catches.

## 15 Tracked input

The stage and trim benches step the input while the input switches are open, so S always starts from a settled input. benches/tracking.sp instead drives a full-scale differential sine (±0.4 V) through 50 Ω for 34 conversions at code 4, with the sampling network drawn, and benches/tracking_post.py takes the held outputs of the last 32, read as the stage bench reads them, into an FFT. The input makes 1, 3 or 15 cycles in the record (0.31, 0.94 and 4.69 MHz), so the record is coherent and HD3 folds onto bins 3, 9 and 13. ngspice's devices make no noise in a transient, so the SNDR is distortion alone. The table below is `make tracking` on this release (benches/tracking.toml, typical at 27 °C and slow at −40 °C), and benches/tracking_table.py finds the frequency at which HD3 reaches −74 dBc on a straight line in log frequency.

| Corner | Input (MHz) | HD2 (dBc) | HD3 (dBc) | SNDR (dB) |
|---|---|---|---|---|
| Typical, 27 °C | 0.31 | −137.7 | −96.6 | 96.2 |
| Typical, 27 °C | 0.94 | −137.4 | −87.1 | 86.7 |
| Typical, 27 °C | 4.69 | −134.1 | −73.2 | 72.8 |
| Slow, −40 °C | 0.31 | −119.5 | −72.2 | 72.0 |
| Slow, −40 °C | 0.94 | −120.3 | −62.7 | 62.5 |
| Slow, −40 °C | 4.69 | −109.6 | −49.0 | 48.8 |

HD3 rises by 19.6 to 20.0 dB a decade at both corners, as a signal-dependent R_on in series with the sampling capacitance predicts. It reaches −74 dBc at 4.25 MHz at typical (interpolated) and at 0.26 MHz at slow, −40 °C, extrapolated below the lowest point at the slope measured between 0.31 and 0.94 MHz. Every HD3 is 0.8 to 1.3 dB above the sine run of the schematic stage that design review F6 quotes (−64 and −50 dBc at 0.94 and 4.69 MHz at slow, −88 and −74 dBc at typical). The 4 % that the drawn C_s and C_f extract above their drawn value (section 6) accounts for about 0.35 dB of it. At slow the sampling switch's R_on runs from 115 to 701 Ω over the signal range (section 3), so a moving input at that corner needs a bootstrapped input switch, which the present power margin does not hold, or a track-and-hold ahead of the stage.
