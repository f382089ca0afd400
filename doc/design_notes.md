# Seclift design notes

## 1 Design

The stage follows the plan's block split. The OTA is a PMOS-input folded cascode with 0.44 mA of tail and 0.28 mA in each cascode branch, so a full-scale step never cuts a branch off. C_s and C_f are single 1 pF MIM units per side, C_LS is 1.0 pF per side, and C_ch is C_0 + code·C_u with C_0 = 0.16 pF and C_u = 0.12 pF. Every switch is a low-threshold transmission gate. The CMFB is switched-capacitor with 40 fF sense and 80 fF refresh caps, and it resets the OTA outputs to vcm and cmc to vcmb in every S. The OTA sits outside seclift_core in the stage file, so that the loop, noise and held-phase benches open the loop at the OTA pins with the phases held by sources.

Figures in these notes come from the schematic. Each names the bench and the corner that made it.

## 2 Block figures

FIGURES_AXBETA

## 3 Switch on-resistance

The sweep below is the R_on of seclift_tg at its default 16/36 µm (the sampling switch) and at the sizes used elsewhere, from benches/switch_ron.sp at the slow corner (ss, −40 °C, 1.62 V), in ohms. The worst point lies near 0.86 V, where both devices are weak. The project row switch_ron holds the default gate to 900 Ω there.

| V | 16/36 (default) | 24/54 (output, E) | 8/18 | 4/9 |
|---|---|---|---|---|
| 0.41 | 66 | 44 | 133 | 280 |
| 0.61 | 115 | 76 | 232 | 514 |
| 0.81 | 562 | 368 | 1149 | 2717 |
| 0.86 | 701 | 470 | 1397 | 2846 |
| 1.01 | 369 | 248 | 736 | 1451 |
| 1.21 | 205 | 136 | 411 | 819 |

The 24/54 column was not swept on its own. It is the bench's 48/108 sweep doubled, because the 24/54 gate is half as many fingers of the same width.

## 4 Simulation tolerances

The benches run with reltol = 1e-5 and ngspice's other defaults. One run at half the tolerance (reltol = 5e-6) showed that this resolves 0.005 % of gain error. Three ±0.4 V pairs of the whole stage at typical, code 4, on the design before the vcmi and CMFB changes of section 6, gave the signed errors below.

| Pair | reltol 1e-5 | reltol 5e-6 | reltol 1e-5, Gear |
|---|---|---|---|
| 1 | +0.00971 % | +0.00971 % | +0.00977 % |
| 2 | +0.02284 % | +0.02282 % | +0.02288 % |
| 3 | +0.03230 % | +0.03231 % | +0.03235 % |

The halved tolerance moves the error by 0.00002 % at most. A tighter set (vntol = 0.1 µV, abstol = 0.1 pA, chgtol = 1e-17) took four times as long for a 120 ns run and moved the held output by 9 µV, which is 0.001 %.

## 5 CPU time

FIGURES_CPU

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
