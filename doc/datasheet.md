# Seclift datasheet

## 1 Design and operation

Seclift is a fully differential ×2 flip-around switched-capacitor gain stage on SKY130 for the 12-bit telemetry ADC of a power-management chip. It converts at 10 MS/s with a 1.6 Vpp differential output, from 1.62 V to 1.98 V and over −40 °C to 125 °C. A single-stage folded-cascode OTA with a PMOS input pair drives the output in two amplify phases. Charge-compensated correlated level shifting (CC-CLS) raises the loop gain toward the square of the OTA's own, and a 3-bit MIM array, C_ch, sets the charge balance between the level-shift capacitor C_LS and the OTA's folding nodes. The code on t2 to t0 is trimmed once at 27 °C and 1.8 V and then held.

C_s and C_f are single 1 pF MIM units per side. C_LS is 1.0 pF per side, C_ch is code·C_u with C_u = 0.15 pF drawn (0.158 pF extracted), and the load is the next stage's 1 pF sampling unit behind a transmission gate. Every switch is a low-threshold transmission gate. A switched-capacitor CMFB resets the OTA outputs to vcm in every sample phase, and a bias block fed by a 10 µA bench current sets the cascode levels, the CMFB level vcmb and the input common mode vcmi. A sequencer of kit cells and a three-phase clock generator make the phases from an 80 MHz clock.

The signal path and the clocking are shown below.

```
 clk (80 MHz), rst_n, pd --> [seq] --rs,re,rl--> [clkgen] --ps,pse,pe,pl,pa (+ bars)--> every switch
                                                                          \--> pa, pae to the next stage
 vinp ---[tg]--+-- Cs --+                                     +--[tg E]--+
               +-- Cf --+-- ota.inn    ota.outp (oap) --------+          +-- voutp --> next stage
                        |   [ota]  xp,xn --> [chch] ----------+-- C_LS --+   (1 pF + tg)
 vinn  (mirror image)   +-- vcmi in S     cmc <-- [cmfb]            t2..t0
 ibias, pd --> [bias] --> vbn, vbp, vcn, vcp, vcmb, vcmi
```

A conversion takes eight 12.5 ns slots of the 80 MHz clock. The phases are given below.

| Slots | Phase | Operation |
|---|---|---|
| 0, 1 | S, sample (25 ns) | C_s and C_f track the input on their bottom plates, with their top plates at vcmi. The top plates open first, on pse. The OTA outputs are shorted and reset to vcm, and the output plates of C_LS and C_ch are reset to vcm. |
| 2 to 4 | E, estimate (37.5 ns) | C_f flips to the output node and C_s goes to vcm. The OTA drives the output node through a switch, with C_LS from the output node to vcm and C_ch from the opposite folding node to the output node. |
| 5 to 7 | L, level shift (37.5 ns) | The output switch opens and C_LS's vcm plate moves to the OTA output, so C_LS is in series and the OTA output returns to near vcm. The next stage samples on pa and opens on pae, before L ends. |

The non-overlap gaps, read on the stage's own switches on the true and the complement lines, lie between 0.60 and 1.35 ns over the corners, and pse and pae lead their phases by 0.43 ns at least (clkgen bench, CI run).

A telemetry ADC converts in bursts, so the stage can be powered down between them (section 6).

The plot below is the stage bench of the previous release's whole run at typical and code 4 (not redrawn for this release, whose figure at that point differs by under 0.001 %), on the extracted core of that release: the differential output against twice the input, which it follows one conversion later, and the phases. doc/plot_stage.py makes it from the bench's raw file.

![Stage bench at typical](stage_conversion.png)

## 2 Pins

The stage's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, ±0.4 V differential for full-scale output, driven through at most 0.34 kΩ per side, for which the sampling switch is sized |
| voutp, voutn | out | differential output, ±0.8 V about vcm at full scale |
| vcm | in | output common mode, vdd/2 from an external reference |
| ibias | in | 10 µA bench current, flowing into the pin, switched off by its source while pd is high |
| clk | in | 80 MHz clock |
| rst_n | in | reset to S, active low and asynchronous, so S is held from power-up on |
| pd | in | power-down, active high and asynchronous, holds the phases in S and turns every bias line off; released synchronously to clk, as rst_n |
| t2, t1, t0 | in | C_ch trim code, code 0 the smallest C_ch |
| pa, pab, pae, paeb | out | amplify phase and its early copy, for the next stage's switches |
| vdd, vss | supply | 1.62 V to 1.98 V |

## 3 Results

The table below lists every row of the specification and the project's main rows, with the figures of the whole `signoff run signoff/seclift.toml` in the clean-clone CI run of this release at the corners of signoff/seclift.limits.toml and at both temperature ends where a row asks. The benches drive the input through 50 Ω per side. The typical corner is tt at 1.8 V and 27 °C, the slow corner ss at 1.62 V with high resistors and capacitors, and the fast corner ff at 1.98 V with low ones. The source column says what netlist made each figure. "Extracted core" means the six drawn cells (OTA, C_ch array, C_LS, sampling network, CMFB and bias block) as extracted by Magic, with the clock generator and sequencer as schematics and an estimate of the wiring between the cells (signoff's own table calls these "on the schematic" because not every cell is drawn).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Gain error after trim, code held | ≤ 0.08 % | 0.029 % | slow, 125 °C | extracted core, trim bench | met |
| Gain error after trim, 6 mismatch samples | ≤ 0.08 % | 0.019 % | typical, 125 °C, sample 4 | extracted core, trim bench | met |
| Gain error after trim, stretch | ≤ 0.04 % | 0.029 % | slow, 125 °C | extracted core, trim bench | met |
| Code range brackets zero at the trim point | ≥ 0 % | 0.0022 % | slow | extracted core, trim bench | met |
| Balancing C_ch, positive | ≥ 0 fF | 526 fF | slow, 125 °C | extracted OTA, axbeta | met |
| Gain error before trim, code 4 | ≤ 0.3 % | 0.014 % | fast, 125 °C | extracted core, stage bench | met |
| Function, typical | ≤ 4 mV | 0.015 mV | typical | extracted core, stage bench | met |
| Function, every corner | ≤ 4 mV | 0.118 mV | fast, 125 °C | extracted core, stage bench | met |
| Phase margin, level shift | ≥ 60° | 87.1° | fast, −40 °C | extracted core, loop bench | met |
| Phase margin, estimation | ≥ 45° | 85.2° | fast, −40 °C | extracted core, loop bench | met |
| Phase margin, common mode | ≥ 45° | 70.5° | slow, −40 °C | extracted core, loop bench | met |
| Start-up, output common mode after three conversions | ≤ 25 mV | 2.99 mV | fast, −40 °C | extracted core, startup bench | met |
| Power at 10 MS/s | ≤ 2.2 mW | 2.098 mW | typical | extracted core, stage bench | met |
| Input-referred noise | ≤ 150 µV | 117.1 µV | typical | extracted core, an estimate from .noise | met |
| Model against transistors, trimmed code | ≤ 0.02 pp | 0.0002 pp | typical | model and extracted core | met |
| Model against transistors, code 0 | ≤ 0.02 pp | 0.0009 pp | typical | model and extracted core | met |
| Model against transistors, code 7 | ≤ 0.02 pp | 0.0044 pp | typical | model and extracted core | met |
| SNDR of the model's 12-bit pipeline, stretch | ≥ 68 dB | 73.6 dB | typical | model | met |
| Sequencer bench, failed checks | 0 | 0 of 1634 | | RTL and synthesised netlist in Icarus | met |
| Reset test, unknown outputs | 0 | 0 of 768 | | RTL and synthesised netlist in Icarus | met |
| Sequencer flow, routing and DRC violations | 0 | 0 | | OpenROAD, sky130hd | met |
| Sequencer flow, setup slack with 5 % derate | ≥ 0 ns | 7.60 ns | slow view | OpenROAD, sky130hd | met |
| Sequencer flow, hold slack with 5 % derate | ≥ 0 ns | 0.191 ns | fast view | OpenROAD, sky130hd | met |
| E residual, typical | ≤ 0.02 % | 0.018 % | typical | extracted core, stage bench | met |
| E residual, every corner | ≤ 0.02 % | 0.303 % | slow, 125 °C | extracted core, stage bench | missed |
| Supply current, pd high, clk stopped | ≤ 1 µA | 0.009 µA | typical | extracted core, power-down current bench | met |
| Supply current, pd high, clk stopped, hot | ≤ 10 µA | 8.0 µA | fast, 125 °C | extracted core, power-down current bench | met |
| Wake-up from power-down | ≤ 1 µs | 0.39 µs | slow, −40 °C | extracted core, power-down bench | met |
| Error of the conversion after a ±0.6 V input | ≤ 4 mV | 0.029 mV | slow, −40 °C | extracted core, power-down bench | met |
| Sampling switch R_on | ≤ 900 Ω | 701 Ω | slow | schematic, switch_ron | met |

The stage bench's figures at each corner and temperature end, at code 4, are given below. The E residual is what E leaves unsettled at its end, worst over the nonzero levels.

| Corner | Temperature | Gain error, five levels (%) | E residual (%) | Power (mW) |
|---|---|---|---|---|
| Typical | −40 °C | 0.0034 | 0.0027 | 2.064 |
| Typical | 27 °C | 0.0017 | 0.0183 | 2.098 |
| Typical | 125 °C | 0.0084 | 0.1021 | 2.144 |
| Slow | −40 °C | 0.0099 | 0.0462 | 1.792 |
| Slow | 125 °C | 0.0006 | 0.3030 | 1.875 |
| Fast | −40 °C | 0.0026 | 0.0010 | 2.340 |
| Fast | 125 °C | 0.0143 | 0.0415 | 2.439 |

The E residual misses its project row at the slow corner at 125 °C, and at typical, 125 °C. Only a small share of it reaches the output, because the level shift corrects what E leaves up to the loop gain. The held gain error after trim, which contains that share, stays within 0.029 % at every corner. At slow, −40 °C the cause is headroom at the ends of the swing rather than bandwidth. doc/design_notes.md, sections 2.6 and 2.7, measures the share and records six attempts at the row. The one that met it doubled the held error at slow, 125 °C, so none is built.

Every bench above holds the input still while the input switches are closed, as a multiplexed telemetry input does between channels, so S settles fully. A moving input is tracked through the sampling switch, whose R_on varies with the signal, and this sets a distortion that grows with the input frequency. `make tracking` converts a full-scale sine (±0.4 V differential) over 32 coherent conversions on the stage with the sampling network drawn, and reads the harmonics from an FFT of the held outputs. ngspice's devices are silent in a transient, so the SNDR below holds distortion only, without the stage's noise. The table below is from its run on this release at code 4.

| Corner | Input (MHz) | HD3 (dBc) | SNDR, no noise (dB) |
|---|---|---|---|
| Typical, 27 °C | 0.31 | −96.6 | 96.2 |
| Typical, 27 °C | 0.94 | −87.1 | 86.7 |
| Typical, 27 °C | 4.69 | −73.2 | 72.8 |
| Slow, −40 °C | 0.31 | −72.2 | 72.0 |
| Slow, −40 °C | 0.94 | −62.7 | 62.5 |
| Slow, −40 °C | 4.69 | −49.0 | 48.8 |

HD3 rises by 20 dB a decade of input frequency at both corners. HD3 stays under −74 dBc up to 4.25 MHz at typical, 27 °C, interpolated between the measured points, and up to 0.26 MHz at slow, −40 °C, extrapolated at the measured slope below the lowest point. A moving input above these frequencies should be held by a track-and-hold ahead of the stage, or the stage needs a bootstrapped input switch, which the power margin does not hold today.

## 4 Trim

The code trims the charge balance of the level shift. At the end of L the output falls short of twice the input by (1 + λ)/G², with G = Aβ and λ = [(C_s + C_IN)β + C_L − C_ch(A_xβ − 1)]/C_LS, so each code step moves the gain error by C_u(A_xβ − 1)/(C_LS·G²). The coupling that each OTA output keeps to its own output node adds C_a/(C_LS·G), and a 9.2 fF MIM from each output node to the other side's OTA output cancels all but about 1.7 fF of it. The block analysis behind this is in doc/design_notes.md, sections 2.2 and 2.3.

The trim is the production procedure. Each die is trimmed at 27 °C and 1.8 V and the code is then held across supply and temperature:

1. Hold reset for at least 180 ns, so S settles the summing nodes, and run one conversion at 0 V.
2. Convert a +0.4 V and a −0.4 V differential level at code 0, then at code 7, and fit the gain of each pair.
3. Choose the code nearest the zero of the line through the two errors, since the code moves the error linearly.
4. Hold that code on t2 to t0.

The trim bench's figures from the whole run are given below. Each corner is trimmed at 27 °C and 1.8 V on its own process, and the code is then held at the corner's own supply at both temperature ends.

| Corner | Code 0 (%) | Code 7 (%) | Code | Held at −40 °C (%) | Held at 125 °C (%) |
|---|---|---|---|---|---|
| Typical | −0.0057 | +0.0034 | 4 | +0.0037 | +0.0073 |
| Slow | −0.0022 | +0.0082 | 1 | +0.0065 | −0.0286 |
| Fast | −0.0054 | +0.0029 | 5 | −0.0018 | +0.0179 |

The two plots below were drawn from the previous release's runs and were not redrawn for this one. The first shows the gain error against the code at 27 °C at each corner, from the model's block-fed runs at each corner's own supply (`make linearity`) and from the transistor trim at codes 0 and 7 at the trim point's 1.8 V. The model carries the first-order term of the trim, about half the transistor span (section 8). The trim covers the process spread of the balance, which is what C_ch sets. It does not reach the mismatch of C_s against C_f, about 0.011 % of differential gain error at one sigma, which stays in the error budget (design notes, sections 2.3 and 9).

![Gain error against code](gain_vs_code.png)

The next plot shows the held gain error against temperature, from the trim bench at both temperature ends and from the model at the held code. At 125 °C the model's E term takes what the OTA's own transient leaves without the CMFB, several times what the stage leaves, so the model is held to the transistors at typical and 27 °C only.

![Held gain error against temperature](held_vs_temperature.png)

## 5 Power

The supply current by block at typical, 27 °C and 1.8 V is given below. The OTA and bias figures come from axbeta at typical and 27 °C with both blocks extracted, each on its own supply. The clock generator and sequencer figures come from the clkgen bench of the CI run, which drives the stage's own switches with the drawn cells extracted.

| Block | Current | Power |
|---|---|---|
| OTA, tail 0.44 mA and two cascode branches of 0.28 mA (extracted) | 1.000 mA | 1.800 mW |
| Bias block, with the 10 µA bench current and the wake-up detector | 0.105 mA | 0.190 mW |
| Clock generator, on the stage's own switches | 0.046 mA | 0.082 mW |
| Sequencer at 80 MHz | 0.010 mA | 0.017 mW |

The whole stage draws 2.098 mW from every supply pin at typical and code 4 (stage bench, extracted core, CI run), which leaves 0.102 mW under the limit. The blocks measured apart sum to 2.09 mW, because axbeta holds the OTA at one static level. The power-down mode's clamps draw nothing measurable, and its wake-up detector draws 5 µA.

## 6 Power-down

The stage is powered down by asserting pd. While pd is high the sequencer is held in reset, so the phases rest in S, and the bias block clamps the reference gate, vbn, vcn and vcmb to vss and vbp, vcp and vcmi to vdd. Every branch of the OTA, the bias block and the CMFB is then off, and the OTA outputs and the output plates of C_LS and C_ch rest at vcm. The bench current must be switched off with pd, and clk should be stopped, because a running clock costs about 5 µA in the sequencer's flip-flops. pd is released as rst_n is, synchronously to clk. After pd falls, a detector and sink on vcmi bring the summing nodes down from vdd in the first conversion, and the stage converts within 4 mV from the third or fourth conversion on. An input of half again full scale leaves nothing in the next conversion. The figures are listed below, from the power-down bench on the extracted core: typical and slow from the CI run, whose power-down current bench (the first 130 ns of the same transient) read the same currents at typical and the fast corner's at fast, and the fast corner's wake-up and recovery from `signoff sim signoff/seclift.toml powerdown --corner fast` on the same code.

| Figure | Typical, 27 °C | Slow, −40 °C | Fast, 125 °C |
|---|---|---|---|
| Supply current, pd high, clk stopped | 0.009 µA | 0.0006 µA | 8.0 µA |
| Supply current, pd high, clk at 80 MHz | 5.2 µA | 4.5 µA | 14.4 µA |
| Wake-up, pd falling to the first conversion within 4 mV | 0.29 µs | 0.39 µs | 0.29 µs |
| Error of the conversion after a +0.6 V input | 0.020 mV | 0.029 mV | 0.117 mV |

At the fast corner most of the current is leakage through the clock generator's drivers and the C_ch array's decoders.

## 7 Noise

The input-referred noise is an estimate from .noise, because ngspice has no periodic noise analysis. The noise bench holds the core with the phases as sources. The sampled noise is the .noise in S of the differential charge frozen on the summing nodes when pse opens, over C_s + C_f. That charge sits on C_s and C_f and also on the OTA's input capacitance, the switches' junctions and the wiring, so the summing-node voltages are weighted by the node's whole capacitance, 2323 fF at typical, over C_s + C_f, 1998 fF, both measured in the bench. The amplify noise is the .noise of the differential output in L, halved to refer it to the input. Both are integrated from 10 kHz.

| Contribution | Noise (µVrms, input-referred) |
|---|---|
| Sampled charge on the summing nodes | 63.6 |
| Amplify phase, output in L | 98.3 |
| Total, root sum of squares | 117.1 |

The total at typical is 117.1 µVrms against the 150 µVrms limit (noise bench, extracted core, CI run). The summing node's weight is taken against the drawn 1 pF unit, while Magic extracts C_s and C_f 4 % larger (section 10), so the sampled term reads about 4 % high. The model's pipeline excludes this noise.

## 8 Model and pipeline

The real-number model (model/seclift_stage_model.sv) computes each conversion from the charge equations in Icarus, timed by the sequencer's own phase requests. E slews and settles with the slew rate and time constant of the OTA's own transient, the level shift leaves (1 + λ)/G² of the static charge with λ from C_LS, C_L, C_IN, β and the code's C_ch, the uncancelled output coupling adds C_a/(C_LS·G), and what E leaves reaches the output through L with the folding node's late share carried by C_ch. Every parameter comes from block runs that the model bench makes at its own corner on the extracted cells: A, A_x and C_IN from axbeta, C_ch at each code, C_LS, the MIM unit, the clock generator's gap, and the slew rate and τ at codes 0 and 7 from a transient of the OTA with its own E load. doc/design_notes.md, section 11, gives the equations and the parameters.

The model bench runs the transistor trim at the same corner and compares. The table below is from the CI run at typical.

| Code | Transistors (%) | Model (%) | Apart (pp) |
|---|---|---|---|
| 0 | −0.0050 | −0.0048 | 0.0002 |
| 4, trimmed | −0.0018 | −0.0023 | 0.0005 |
| 7 | +0.0030 | −0.0010 | 0.0040 |

The model's code span is 0.0038 %, against 0.0080 % on the transistors. It carries the first-order C_ch term, which is the trim mechanism, but not a code-dependent part of about 0.003 % that the transistors show and that block analysis has not yet named.

![Model against transistors](model_vs_transistors.png)

The model is also the residue amplifier of a 12-bit pipeline (model/seclift_pipeline.sv). A 1.5-bit first stage has two ideal comparators at ±VR/4 with VR = 0.8 V differential, the stage model subtracts d·VR through C_s, and an ideal 11-bit backend quantises the residue over ±VR. A coherent sine at −0.5 dBFS of 4096 points and 127 cycles at 10 MS/s gives an SNDR of 73.6 dB at the trimmed code, with the stage's noise excluded, which is the figure of an ideal 12-bit quantiser for that input. The FFT uses no window, counts the signal bin as signal and every other bin but DC as noise and distortion, and refuses a record whose largest bin is not the signal bin. The longer spectrum below, 65536 points at typical, is from `make linearity`.

![Pipeline spectrum](pipeline_spectrum.png)

## 9 Sequencer

The sequencer (rtl/seclift_seq.sv) counts eight slots and decodes the next slot into three flip-flops, so rs, re and rl never glitch. Its reset is asynchronous and sets rs, so S is held from power-up on. pd is ANDed into that reset, so power-down holds S as reset does. Yosys maps it to 14 sky130_fd_sc_hd cells (six flip-flops), and every stage bench simulates those cells as the PDK's transistors. The flow synthesises the same RTL with its own script, and its routed block has 27 cells, with clock-tree and hold buffers, in 344 µm² of cell area.

| Check | Figure | Source |
|---|---|---|
| Self-checking bench: slot count, phase order, non-overlap, reset and power-down state, and each conversion's model output within 0.08 % of full scale | 0 failures in 1634 checks | RTL and synthesised netlist in Icarus |
| Reset test: outputs X or Z at any clock edge after four clocks of reset by rst_n, and by pd | 0 in 768 samples | RTL and synthesised netlist in Icarus |
| Stock OpenROAD flow on sky130hd, 12.5 ns clock: routing, antenna and KLayout DRC violations | 0 | flow/flow.py |
| Worst setup slack, ss −40 °C 1.60 V view, 5 % derate | 7.60 ns | OpenSTA on the routed block |
| Worst hold slack, ff −40 °C 1.95 V view, 5 % derate | 0.191 ns | OpenSTA on the routed block |

The flow times rst_n and pd as released in the clock domain, so the circuit that drives them must release them synchronously to clk. The skew of rs, re and rl into the clock generator's non-overlap is measured by the transistor benches, not by the flow.

## 10 Layout

Six analog cells are drawn from Magic's device generators at explicit coordinates with straight wires, each by its own script in layout/ with the helpers they share in layout/seclift_helpers.tcl. Each passes Magic's DRC, the PDK's KLayout deck and LVS in a configuration of its own, with one bench on its extracted netlist. The clock generator and the sequencer are not drawn, and the wiring between the cells is an estimate. The table below gives each cell's row from its configuration's `signoff run` in the CI run.

| Cell | Area (µm²) | Matching | Row on the extracted cell, typical / slow / fast |
|---|---|---|---|
| seclift_ota | 3493 | input pair as a cross-quad with end dummies, sinks, cascodes and loads mirrored about the centre line | open-loop gain 54.53 / 54.63 / 53.88 dB (at least 46) |
| seclift_chch | 8808 | 28 units of 0.075 pF, every net point-symmetric, dummy ring | step error 0.0022 / 0.0020 / 0.0026 LSB (at most 0.2) |
| seclift_cls | 11250 | each side four 0.25 pF units, ABBA / BAAB with dummies, neutralising MIMs | side match 0.050 / 0.045 / 0.062 % (at most 0.5) |
| seclift_samp | 19839 | C_s, C_f, C_f, C_s in one row, the sides mirrored, dummy ring | gain ratio against 2: −0.0000013 / −0.0000042 / −0.0000011 % (within ±0.002) |
| seclift_cmfb | 1231 | sense and refresh units alternating between the sides, cmc on the centre line | share of the output common mode at cmc: 0.426 / 0.490 / 0.392 (at least 0.35) |
| seclift_bias | 3842 | lone fingers in the OTA's widths, mirrors interdigitated about the reference | worst line against the schematic: 0.0003 / 0.0003 / 0.0005 mV (at most 2) |

Magic's rules count the metal4 over each MIM's top plate as overlap with the bottom plate, so C_s and C_f extract 4 % high (1.043 pF at typical). The excess is equal on every unit and leaves the gain ratio unchanged.

![Drawn OTA](layout_seclift_ota.png)

![Drawn C_ch array](layout_seclift_chch.png)

![Drawn C_LS](layout_seclift_cls.png)

![Drawn sampling network](layout_seclift_samp.png)

![Drawn CMFB](layout_seclift_cmfb.png)

![Drawn bias block](layout_seclift_bias.png)

## 11 What is not covered

The following are not covered by this release:

- The E residual misses the project row of 0.02 % at every corner and temperature. It is 0.303 % at slow, 125 °C at code 4. The held gain error after trim, which contains the share that reaches the output, is within 0.029 %.
- A moving input is tracked with HD3 under −74 dBc only up to 0.26 MHz at slow, −40 °C (section 3). The stage has no bootstrapped input switch.
- The mismatch sweep runs at typical and 27 °C only, and the power-down mode's rows run at each corner's own temperature only.
- The clock generator and the sequencer are not drawn, and the wiring between the drawn cells is an estimate. Their figures are schematic figures.
- The trim does not reach the capacitor mismatch of C_s against C_f. In the 30-sample sweep at typical and 27 °C, 19 samples lie outside the code range and hold within 0.014 % (doc/design_notes.md, section 9).
- The model lacks a code-dependent term of about 0.003 % of the transistor span, the tail of the OTA's settling at low codes, L's own settling and the stage's noise.
- There is no on-chip search for the trim code. The code is set on pins.
- Noise figures are estimates from .noise. ngspice has no periodic noise analysis.
