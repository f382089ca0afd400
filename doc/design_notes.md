# Seclift design notes

## 1 Design

The stage follows the plan's block split. The OTA is a PMOS-input folded cascode with 0.44 mA of tail and 0.28 mA in each cascode branch, so a full-scale step never cuts a branch off. C_s and C_f are single 1 pF MIM units per side, C_LS is 1.0 pF per side, and C_ch is C_0 + code·C_u with C_0 = 0.04 pF and C_u = 0.12 pF. Every switch is a low-threshold transmission gate, and the output switch that opens as E ends has a half-size dummy. The CMFB is switched-capacitor with 40 fF sense and 80 fF refresh caps, and it resets the OTA outputs to vcm and cmc to vcmb in every S. The OTA sits outside seclift_core in the stage file, so that the loop, noise and held-phase benches open the loop at the OTA pins with the phases held by sources.

Figures in these notes come from the schematic. Each names the bench and the corner that made it.

## 2 Block figures

FIGURES_AXBETA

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
16. The trim code range did not bracket zero. At every code and corner the gain sat 0.005 % to 0.049 % above 2 at the trim point, and C_ch moved it only 0.017 % over the seven codes. Doubling E and L with a 40 MHz clock left the error unchanged (0.0349 % against 0.0339 % at typical, code 4), so it was charge and not settling. Removing the next-stage load, shrinking the top-plate switch and lowering the source resistance each moved it by under 0.005 %, while halving the output switch (oap to voutp, open in L) removed 0.019 %. That gate is a 24/54 µm transmission gate whose channel charge grows with the output level on both devices. The charge it leaves on voutp when E ends is held on C_LS in L, so the OTA output must stand off by that amount and the finite gain turns it into gain error. The output switch is now 12/27 µm with a 6/13.5 µm dummy on voutp, clocked in antiphase, which takes back the voutp half of the charge. The error at code 4, typical, fell from +0.034 % to −0.0005 % (stage bench at 27 °C), and C_0 was lowered from 0.16 to 0.04 pF so that the crossing sits mid-range.
17. At slow, 125 °C and code 7, the loop bench's level-shift loop gain was negative at 10 kHz and the margin measure stopped. The loop is a clean integrator from 300 kHz up (−90° at 1 MHz, 35 MHz crossing), and the pole pair below 100 kHz comes from the 1 GΩ ties that stand in for charge-held nodes. A phase of 37.5 ns cannot act below 1 MHz, so the margin is now read from 1 MHz up, with the sign checked there.
18. The E residual first read 0.064 % at typical from three samples 1 ns apart. The last 4 ns of E settle with about 4 ns, and a 10 µV kick from the clock edge 0.5 ns ahead of pe made the step ratio near 1, which read five times the tail. The samples are now 2 ns apart and end 0.6 ns ahead of pe. With 2 ns and 3 ns spacing the estimates agree within 2 %, at 0.0118 % for the design before item 16.
19. In the signoff run ngspice wrote the saved branch currents as i(@m...[id]) rather than @m...[id], so the stage bench's post stopped on a missing vector. The raw reader now looks a device parameter up under both names.
20. The noise bench first took the sampled noise as the .noise of the differential summing node in S, 112 µV. That node also carries the bottom plates' own noise, which the capacitors follow without any change of charge, so it is not what the top plates hold when pse opens. The bench now reads the charge on C_s and C_f over their sum through high-impedance probes, 58 µV at typical, against 61 µV for 2kT over the 2.2 pF on each summing node (noise bench, schematic, an estimate from .noise).
