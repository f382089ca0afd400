# Seclift

Seclift is a fully differential ×2 flip-around switched-capacitor gain stage on SKY130 for the 12-bit telemetry ADC of a power-management chip. It converts at 10 MS/s with a 1.6 Vpp differential output from 1.62 V to 1.98 V over −40 °C to 125 °C. Charge-compensated correlated level shifting (CC-CLS) around a single-stage folded-cascode OTA raises the loop gain toward the square of the OTA's own, and a 3-bit C_ch trim array sets the charge balance. The code is trimmed once at 27 °C and 1.8 V and then held. A power-down pin, pd, turns the stage off between bursts of conversions.

Six analog cells are drawn from Magic's device generators: the OTA, the C_ch array, C_LS with its switches, the sampling network (C_s, C_f and their switches), the CMFB and the bias block. Each passes DRC and LVS in a configuration of its own with a bench on its extracted netlist. Every stage bench simulates those six extracted netlists together with the schematics of the clock generator and the sequencer, and an estimate of the wiring between the cells.

## 1 Block diagram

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

A conversion takes eight 12.5 ns slots: S (sample, slots 0 and 1), E (estimate, slots 2 to 4) and L (level shift, slots 5 to 7). The next stage samples on pa and opens on pae, before L ends.

## 2 Results

The table below lists the figures of `signoff run signoff/seclift.toml` in the clean-clone CI run of this release, at the corners of signoff/seclift.limits.toml and at both temperature ends where a row asks for them. Every stage figure comes from the six extracted cells, with the clock generator and the sequencer as schematics; signoff's own table calls these "on the schematic" because not every cell is drawn. The model figures come from the real-number model fed by block runs on the same netlists, and the logic figures from the sequencer's RTL, its synthesised netlist and its routed block. Rows not met stand in signoff/pending with their best figure. doc/datasheet.md gives every figure with its run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain error after trim, code held (extracted core) | ≤ 0.08 % | 0.029 % | slow, 125 °C | met |
| Gain error after trim, 6 mismatch samples (extracted core) | ≤ 0.08 % | 0.019 % | typical, 125 °C, sample 4 | met |
| Gain error after trim (stretch) | ≤ 0.04 % | 0.029 % | slow, 125 °C | met |
| Code range brackets zero at the trim point | ≥ 0 % | 0.0022 % | slow | met |
| Balance C_ch, positive | ≥ 0 fF | 526 fF | slow, 125 °C | met |
| Gain error before trim, code 4 | ≤ 0.3 % | 0.014 % | fast, 125 °C | met |
| Function, typical | ≤ 4 mV | 0.015 mV | typical | met |
| Function, every corner | ≤ 4 mV | 0.118 mV | fast, 125 °C | met |
| Phase margin, level shift (extracted core) | ≥ 60° | 87.1° | fast, −40 °C | met |
| Phase margin, estimation | ≥ 45° | 85.2° | fast, −40 °C | met |
| Phase margin, common mode | ≥ 45° | 70.5° | slow, −40 °C | met |
| Start-up, output common mode | ≤ 25 mV | 2.99 mV | fast, −40 °C | met |
| Power at 10 MS/s | ≤ 2.2 mW | 2.098 mW | typical | met |
| Input-referred noise (estimate from .noise) | ≤ 150 µV | 117.1 µV | typical | met |
| Model against transistors, trimmed code (model) | ≤ 0.02 pp | 0.0002 pp | typical | met |
| Model against transistors, codes 0 and 7 (model) | ≤ 0.02 pp | 0.0044 pp | typical, code 7 | met |
| SNDR of the model's 12-bit pipeline (stretch, model) | ≥ 68 dB | 73.6 dB | typical | met |
| Sequencer bench, failed checks | 0 | 0 | RTL and netlist | met |
| Reset test, unknown outputs | 0 | 0 | RTL and netlist | met |
| Sequencer flow, violations | 0 | 0 | sky130hd | met |
| Sequencer flow, setup and hold slack with 5 % derate | ≥ 0 ns | 7.60 ns, 0.191 ns | slow view, fast view | met |
| E residual, typical | ≤ 0.02 % | 0.018 % | typical | met |
| E residual, every corner | ≤ 0.02 % | 0.303 % | slow, 125 °C | missed |
| Sampling switch R_on, both temperature ends | ≤ 900 Ω | 701 Ω | slow, −40 °C | met |
| Power-down current, clk stopped | ≤ 1 µA | 0.009 µA | typical | met |
| Power-down current, clk stopped, hot | ≤ 10 µA | 8.0 µA | fast, 125 °C | met |
| Wake-up from power-down | ≤ 1 µs | 0.39 µs | slow, −40 °C | met |
| Error after a ±0.6 V overrange input | ≤ 4 mV | 0.029 mV | slow, −40 °C | met |

The clock generator's non-overlap gaps (0.60 to 1.35 ns) and early-phase leads (0.43 ns at least), read on the stage's own switches on the true and the complement lines, meet the project's own rows. With pd high and clk running the stage draws 5.2 µA at typical, printed beside the power-down row. The drawn cells' own rows, on their extracted netlists, are met at the three corners: OTA gain 53.9 dB at least, C_ch step error 0.003 LSB at most, C_LS match 0.062 % at most, the sampling network's gain ratio within 0.000005 % of 2, the CMFB's share of the output common mode 0.39 at least, and the bias lines within 0.0005 mV of the schematic. A full-scale sine is tracked with HD3 under −74 dBc up to 4.25 MHz at typical and 0.26 MHz at slow, −40 °C (`make tracking`, datasheet section 3). What E leaves unsettled at 125 °C is measured at the output in doc/design_notes.md, section 2.6, and section 2.7 names the cause at slow, −40 °C and records the attempts at the row. The five planted faults in tests/faults/ (a standard-threshold switch, a via missing from the C_LS layout, a slipped width in the bias block's schematic and layout, an overlapping E request in the sequencer, and a power-down clamp of vcmi on the wrong rail, drawn so too) are each caught by their rows.

The plot below shows the gain error against the trim code at the three corners, from the model and the transistor trim of the previous release's runs. doc/plot_model.py makes it and the datasheet's other plots.

![Gain error against code](doc/gain_vs_code.png)

The drawn OTA is shown below. doc/plot_layout.py makes it and the plots of the other five cells from the generated GDS.

![Drawn OTA](doc/layout_seclift_ota.png)

## 3 Pins

The stage's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, driven through at most 0.34 kΩ per side, for which the sampling switch is sized |
| voutp, voutn | out | differential output, ±0.8 V about vcm at full scale |
| vcm | in | output common mode, vdd/2 from an external reference |
| ibias | in | 10 µA bench current, flowing into the pin, switched off by its source while pd is high |
| clk | in | 80 MHz clock |
| rst_n | in | reset to S, active low and asynchronous, so S is held from power-up on |
| pd | in | power-down, active high and asynchronous, holds the phases in S and turns every bias line off; released synchronously to clk, as rst_n |
| t2, t1, t0 | in | C_ch trim code, code 0 the smallest C_ch |
| pa, pab, pae, paeb | out | amplify phase and its early copy, for the next stage's switches |
| vdd, vss | supply | 1.62 V to 1.98 V |

## 4 Building and testing

The project needs ngspice (with libngspice), Yosys, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout, Python 3 with NumPy and pytest (and its klayout module for the layout plots, and matplotlib for the datasheet plots), the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. `make build` synthesises the sequencer to kit cells and writes build/seclift_seq.spice, and runs one Magic script a cell in layout/ (with the helpers they share in layout/seclift_helpers.tcl), which draw the six drawn cells into build/layout/. `make test` runs the tests of the measurement code (`python3 -m pytest -q tests`). `make signoff` runs `signoff run signoff/seclift.toml`, whose last line is its verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending. One bench at one corner is run with `make bench BENCH=stage CORNER=typical`. `bash .ci/run` does all of this on a fresh machine, and runs `signoff run` on each configuration in signoff/: seclift.toml for the stage, its model, logic and flow, and one for each drawn cell. `make crossings`, `make mismatch`, `make tracking`, `make scans`, `make linearity` and `make branches` run the recorded sweeps outside CI, and `make bias-table` remakes the schematic levels that the bias layout's row compares with.

## 5 Documents

doc/datasheet.md is the stage's datasheet: operation, pins, results over corners, temperature and mismatch, the trim procedure, power, the power-down mode, noise, the model and its pipeline, the sequencer, the layout and what is not covered. The design review table is doc/design_review.rst, and doc/design_notes.md holds the block figures, the trim analysis, the switch sweep, the CPU budget, the drawn core, the power breakdown, the crossings, the mismatch sweep, the model, the sequencer's bench and flow, the power-down mode, the tracked-input runs, and every design failure met so far.
