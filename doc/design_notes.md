# Seclift design notes

## 1 Design

The stage follows the plan's block split. The OTA is a PMOS-input folded cascode with 0.44 mA of tail and 0.28 mA in each cascode branch, so a full-scale step never cuts a branch off. C_s and C_f are single 1 pF MIM units per side, C_LS is 1.0 pF per side, and C_ch is C_0 + code·C_u with C_0 = 0.04 pF and C_u = 0.12 pF. Every switch is a low-threshold transmission gate, and the output switch that opens as E ends has a half-size dummy. The CMFB is switched-capacitor with 40 fF sense and 80 fF refresh caps, and it resets the OTA outputs to vcm and cmc to vcmb in every S. The OTA sits outside seclift_core in the stage file, so that the loop, noise and held-phase benches open the loop at the OTA pins with the phases held by sources.

Figures in these notes come from the schematic. Each names the bench and the corner that made it.

## 2 Block figures

The axbeta bench holds the OTA in the amplify configuration with the bias block and prints the open-loop gain A, the folding-node gain A_x, G = Aβ, S = C_ch·A_x·β/C_LS and the C_ch that balances the charge (the letter's eq. 7). The table below is from `signoff sim signoff/seclift.toml axbeta --corner typical,slow,fast --at temp=-40,27,125` on this release, at each corner's own supply (1.8, 1.62 and 1.98 V). The last column is the drift after a trim at 27 °C, S·|ΔA_x/A_x|/G², taken from each temperature end to 27 °C on the same corner.

| Corner | Temperature | A (dB) | A_x | G | S | Balance C_ch (fF) | GBW (MHz) | Drift S·|ΔA_x/A_x|/G² |
|---|---|---|---|---|---|---|---|---|
| Typical | -40 °C | 55.0 | 7.97 | 258 | 2.34 | 579 | 141 | 3.5e-05 % |
| Typical | 27 °C | 54.5 | 8.05 | 246 | 2.37 | 568 | 117 | (trim point) |
| Typical | 125 °C | 53.3 | 8.00 | 214 | 2.37 | 570 | 94 | 3.4e-05 % |
| Slow | -40 °C | 54.6 | 8.11 | 248 | 2.38 | 566 | 123 | 1.6e-04 % |
| Slow | 27 °C | 54.0 | 8.46 | 230 | 2.49 | 531 | 102 | (trim point) |
| Slow | 125 °C | 52.0 | 8.71 | 184 | 2.58 | 508 | 83 | 2.3e-04 % |
| Fast | -40 °C | 55.0 | 7.74 | 258 | 2.27 | 604 | 162 | 1.8e-05 % |
| Fast | 27 °C | 54.7 | 7.70 | 251 | 2.27 | 605 | 133 | (trim point) |
| Fast | 125 °C | 53.9 | 7.49 | 229 | 2.21 | 625 | 107 | 1.2e-04 % |

The drift stays under 0.0003 %, so finding R1 of the review table does not bind at G near 250. A_x moves by 4.1 % at most over temperature (slow corner).

The balance C_ch spans 508 to 625 fF over every corner and temperature, and 531 to 605 fF at 27 °C across process (74 fF). The code range, 7·C_u = 0.84 pF with C_u = 0.12 pF, is more than ten times that spread. It is that wide because the gain error does not cross zero at the balance C_ch, as the plan's analysis of λ = −1 predicts, and because charges that the block analysis does not hold (item 16 of section 6) move the crossing by process and by mismatch sample. C_0 was therefore placed from the trim bench's own code scans at 27 °C and 1.8 V on each process, so that code 0 lies below zero and code 7 above it at every process corner.

The code scans below are the signed gain errors at the trim point (27 °C, 1.8 V) that the trim bench printed when `bash .ci/run` ran on a clean clone of this release, in percent. The trim bench steps codes 0 and 7, the interpolated code and its neighbour within one transient.

| Process | Code 0 | Codes near zero | Code 7 | Chosen code |
|---|---|---|---|---|
| tt | −0.0363 | −0.0047 (4), +0.0021 (5) | +0.0154 | 5 |
| ss | −0.0413 | −0.0066 (3), +0.0018 (4) | +0.0251 | 4 |
| ff | −0.0406 | −0.0002 (6), +0.0058 (7) | +0.0058 | 6 |

The range brackets zero at every process corner, with 0.0058 % of margin at the fast corner. All six fixed-seed mismatch samples at tt bracket zero too, at codes 4 to 7. C_0 was set to 0.04 pF when the crossing sat between codes 1 and 2 (−0.0064 % at code 0 and +0.0083 % at code 7 at tt). The last change to the vcmb replica (item 21 of section 6) moved the output common mode in E and L and, with it, the trim point by about −0.03 %, so the crossing now sits near the top of the range. C_0 must go back up toward 0.16 pF to center it, which was not run in this release.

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

The run was `signoff sim signoff/seclift.toml switch_ron --corner slow` on this release.

## 4 Simulation tolerances

The benches run with reltol = 1e-5 and ngspice's other defaults. One run at half the tolerance (reltol = 5e-6) showed that this resolves 0.005 % of gain error. Three ±0.4 V pairs of the whole stage at typical, code 4, on the design before the vcmi and CMFB changes of section 6, gave the signed errors below.

| Pair | reltol 1e-5 | reltol 5e-6 | reltol 1e-5, Gear |
|---|---|---|---|
| 1 | +0.00971 % | +0.00971 % | +0.00977 % |
| 2 | +0.02284 % | +0.02282 % | +0.02288 % |
| 3 | +0.03230 % | +0.03231 % | +0.03235 % |

The halved tolerance moves the error by 0.00002 % at most. A tighter set (vntol = 0.1 µV, abstol = 0.1 pA, chgtol = 1e-17) took four times as long for a 120 ns run and moved the held output by 9 µV, which is 0.001 %.

## 5 CPU time

The times below are the wall times of each single-threaded ngspice run in a whole `signoff run signoff/seclift.toml` on this release's design one bias change before the last (item 21 of section 6), on 8 cores that were all busy (a ninth and tenth run of another job shared them). With one thread a run and no idle core, wall time stands for CPU time.

| Bench | Runs | Mean per run | Total |
|---|---|---|---|
| trim | 18 | 9.1 min | 164 min |
| stage | 7 | 5.5 min | 38 min |
| startup | 6 | 2.9 min | 17 min |
| loop | 6 | 2.3 min | 14 min |
| axbeta | 6 | 30 s | 3 min |
| noise | 1 | 35 s | 0.6 min |
| clkgen and switch_ron | 4 | 25 s | 1.2 min |

One conversion (100 ns) of the whole stage took 40 s in the stage bench under that load, twice the 21 s measured on an idle core. One trim run took 9.1 min, and the spec check took 30.5 min of wall time. The whole CI run, `bash .ci/run` on a clean clone with an empty HOME, took 27.4 min on the same 8 cores for that design and 27.2 min for the final one, of which the spec check took 27.1 min. Two runs of another job shared the cores during the first two of these runs.

The plan's budget of 110 CPU minutes assumed 2 min a stage run and 4 min a trim run. The measured total is 238 CPU minutes, of which the trim runs take 69 %. At 8 cores that fills 30 minutes before the model (6 min a run), the flow (5 min) and the planted faults are added. The redone budget therefore moves CPU out of the trim bench: its 12 mismatch runs can step the codes from a shorter warm-up, and the planted faults must aim at the short benches (axbeta, loop and noise, under 1 min each) and the model, as the plan says. Until then the CI run will exceed the 30-minute aim by the model and flow times.

## 6 Design failures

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
