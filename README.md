# Seclift

Seclift is a fully differential ×2 flip-around switched-capacitor gain stage on SKY130 for the 12-bit telemetry ADC of a power-management chip. It converts at 10 MS/s with a 1.6 Vpp differential output from 1.62 V to 1.98 V over −40 °C to 125 °C. Charge-compensated correlated level shifting (CC-CLS) around a single-stage folded-cascode OTA raises the loop gain toward the square of the OTA's own, and a 3-bit C_ch trim array sets the charge balance. The code is trimmed once at 27 °C and 1.8 V and then held.

The stage is drawn as transistors only in this release. Every figure below comes from the schematic.

## 1 Block diagram

The signal path and the clocking are shown below.

```
 clk (80 MHz), rst_n --> [seq] --rs,re,rl--> [clkgen] --ps,pse,pe,pl,pa (+ bars)--> every switch
                                                                          \--> pa, pae to the next stage
 vinp ---[tg]--+-- Cs --+                                     +--[tg E]--+
               +-- Cf --+-- ota.inn    ota.outp (oap) --------+          +-- voutp --> next stage
                        |   [ota]  xp,xn --> [chch] ----------+-- C_LS --+   (1 pF + tg)
 vinn  (mirror image)   +-- vcmi in S     cmc <-- [cmfb]            t2..t0
 ibias --> [bias] --> vbn, vbp, vcn, vcp, vcmb, vcmi
```

A conversion takes eight 12.5 ns slots: S (sample, slots 0 and 1), E (estimate, slots 2 to 4) and L (level shift, slots 5 to 7). The next stage samples on pa and opens on pae, before L ends.

## 2 Results

The table below lists the schematic figures of `signoff run signoff/seclift.toml` as `bash .ci/run` ran it on a clean clone of this release, at the corners of signoff/seclift.limits.toml and at both temperature ends where a row asks for them. Every figure comes from the schematic, as no layout is drawn yet. Rows not met stand in signoff/pending with their best figure.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain error after trim, code held | ≤ 0.08 % | 0.060 % | slow, 125 °C | met |
| Gain error after trim, 6 mismatch samples | ≤ 0.08 % | 0.016 % | typical, −40 °C, sample 6 | met |
| Gain error after trim (stretch) | ≤ 0.04 % | 0.060 % | slow, 125 °C | missed |
| Code range brackets zero at the trim point | ≥ 0 % | 0.0058 % | fast | met |
| Balance C_ch, positive | ≥ 0 fF | 508 fF | slow, 125 °C | met |
| Gain error before trim, code 4 | ≤ 0.3 % | 0.018 % | fast, 125 °C | met |
| Function, typical | ≤ 4 mV | 0.010 mV | typical | met |
| Function, every corner | ≤ 4 mV | 0.148 mV | fast, 125 °C | met |
| Phase margin, level shift | ≥ 60° | 88.0° | fast, −40 °C | met |
| Phase margin, estimation | ≥ 45° | 86.7° | fast, −40 °C | met |
| Phase margin, common mode | ≥ 45° | 68.0° | slow, −40 °C | met |
| Start-up, output common mode | ≤ 25 mV | 21.1 mV | fast, 125 °C | met |
| Power at 10 MS/s | ≤ 2.2 mW | 2.14 mW | typical | met |
| Input-referred noise (estimate from .noise) | ≤ 150 µV | 120 µV | typical | met |
| E residual | ≤ 0.02 % | 0.0057 % | typical | met |
| Sampling switch R_on | ≤ 900 Ω | 701 Ω | slow | met |
| Model agreement, SNDR, logic bench, reset test, flow | | | | not built |

The clock generator's non-overlap gaps (0.74 to 1.47 ns) and early-phase leads (0.48 ns at least) meet the project's own rows.

The plot below shows the stage bench at typical, code 4, from the same run: the differential output against twice the input, one conversion later, and the phases. doc/plot_stage.py makes it from the bench's raw file.

![Stage bench at typical](doc/stage_conversion.png)

## 3 Pins

The stage's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm |
| voutp, voutn | out | differential output, ±0.8 V about vcm at full scale |
| vcm | in | output common mode, vdd/2 from an external reference |
| ibias | in | 10 µA bench current, flowing into the pin |
| clk | in | 80 MHz clock |
| rst_n | in | synchronous reset to S, active low |
| t2, t1, t0 | in | C_ch trim code, code 0 the smallest C_ch |
| pa, pab, pae, paeb | out | amplify phase and its early copy, for the next stage's switches |
| vdd, vss | supply | 1.62 V to 1.98 V |

## 4 Building and testing

The project needs ngspice (with libngspice), Yosys, Python 3 with NumPy and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. `make build` synthesises the sequencer to kit cells and writes build/seclift_seq.spice. `make test` runs the tests of the measurement code (`python3 -m pytest -q tests`). `make signoff` runs `signoff run signoff/seclift.toml`, whose last line is its verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending. One bench at one corner is run with `make bench BENCH=stage CORNER=typical`. `bash .ci/run` does all of this on a fresh machine.

## 5 Documents

The datasheet sections are in doc/: the design review table (doc/design_review.rst) and the design notes (doc/design_notes.md), which hold the block figures, the switch sweep, the CPU budget and every design failure met so far.
