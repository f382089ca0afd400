===========================
Seclift design review table
===========================

1 Findings
==========

Each finding below is a failing case worked through the plan, with its
severity, the fix taken, and the test or run that covers it. Rows R1 to R7
come from the review of the plan before design. Rows C1 and C2 come from a
second reading of the plan and are checked here against the circuit. Rows D1
to D6 come from the review of the first whole circuit, and rows E1 to E5
from the review of the plan's sections on the drawn core, the model and the
logic. Rows F1 to F9 come from the review of the release that built the
specification, and rows G1 to G5 from the review of the plan's sections on
the power-down mode and the whole stage drawn. Rows H1 to H4 are cases that
drawing the sampling network, the CMFB and the bias block exposed. Row I1 is a
case found in the documents.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Trim at 27 °C and measurement at 125 °C move 1 + λ by S·ΔA_x/A_x while
       G² halves, so a low OTA gain gives 0.06 to 0.2 % after trim.
     - Blocks the main row
     - OTA gain of 46 dB or more, PMOS input pair for a small A_x drift,
       C_LS of 1.0 pF. The drift estimate S·\|ΔA_x/A_x\|/G² is recorded in the
       design notes.
     - axbeta at −40, 27 and 125 °C at tt, ss and ff (design notes, section
       2). trim rows at both temperature ends.
   * - R2
     - An E residual reaches the output through C_ch at about 0.125 of its
       size, because the folding node follows the input as A_x only once
       the output current has died.
     - Misses the main row
     - Eight 12.5 ns slots (S 25 ns, E and L 37.5 ns each), E settled to
       0.02 %.
     - stage bench prints e_residual_pct at every corner.
   * - R3
     - Standard-threshold gates at vcm, ss, −40 °C, 1.62 V conduct on neither
       side, so S cannot settle.
     - Blocks every slow-corner row
     - Every switch is a low-threshold transmission gate (seclift_tg).
     - switch_ron bench at slow, project row switch_ron (design notes,
       section 3).
   * - R4
     - C_ch's charge returns through the opposite cascode, so E sees up to
       4.2 pF, and a cascode branch under I_tail/2 cuts off on a full-scale
       step.
     - Costs margin
     - Cascode branches of 0.28 mA against a 0.44 mA tail, C_ch's
       folding-node plate kept on its node in S with only its output plate
       reset.
     - stage bench at ±0.4 V prints branch_min_ua, the least NMOS cascode
       current during E. loop bench E margin.
   * - R5
     - The trim step varies five times across the plan's window of A and
       A_x, so eight codes miss the spread or step too coarsely.
     - Misses the bracket row
     - C_u and the code range checked against the axbeta spread of the
       balance C_ch at the three process corners, and C_0 placed from the
       trim bench's code scans at 27 °C on each process (design notes,
       section 2).
     - trim_brackets_zero at every corner, trim rows under mismatch.
   * - R6
     - Function and start-up rows never reach hot at low supply, and the
       phase margin was taken at one code while C_ch triples.
     - Rows miss their worst case
     - The locked rows run at both temperature ends at every corner. The
       loop bench runs codes 0 and 7 and prints the worse.
     - function_corners, startup and pm rows.
   * - R7
     - The CPU budget left out planted faults, and a full code sweep per
       trim point would exceed the CI aim.
     - Misses the CI aim
     - The trim bench steps the code within one transient and measures four
       codes. The budget is redone from measured times.
     - CPU times in the design notes, section 5.
   * - C1
     - In S the OTA outputs are shorted and lightly loaded, so the
       common-mode loop crosses over much higher than in E and L.
     - Stability unshown in S
     - The CMFB now resets the OTA outputs to vcm and cmc to vcmb in S, so no
       common-mode loop is closed in S and the light load there cannot ring.
       pm_cm_deg is the worst over E and L at codes 0 and 7.
     - loop bench, pm_common_mode row. stage bench output common mode.
   * - C2
     - A signed gain error passes a maximum however low the gain falls.
     - Rows pass a failing stage
     - gain_error_pct is 100·\|gain/2 − 1\| in the stage and trim benches. The
       signed error is kept for the code choice and bracket_pct only.
     - tests/test_gain.py and tests/test_conversion.py (gain of 1.996 reads
       0.2 %).
   * - D1
     - The trim bench opened its own ngspice session without the kit's
       ngbehavior=hsa, so multi-finger devices were read wrongly (25 mV on a
       4-finger PMOS diode at ss, 125 °C) and every trim figure was off, by
       0.05 % at the slow corner.
     - Blocks the main row
     - Every library session now starts with the settings that signoff's
       .spiceinit gives its decks (seclift/ngspice.py, KIT_SETTINGS). Every
       trim figure was measured again, and C_0 and C_u were set from the new
       scans.
     - tests/test_ngspice.py compares a library session with a batch run
       under the kit's own spinit and fails without the setting. Trim against
       stage at the trim's code at each corner and temperature end, on the
       extracted core (design notes, section 2.4): the stage bench's ±0.4 V
       pair (pair_error_signed_pct) and the trim bench's held pair agree
       within 0.0005 %, the 0.005 % asked.
   * - D2
     - Six mismatch samples spread the code-0 error over 0.033 %, more than
       the whole code range.
     - Misses the bracket row after extraction
     - On the kit's settings the code moves the gain by about 0.005 % over its
       range, the letter's first-order term (D3). Mismatch of C_s against C_f
       (0.011 % differential, one sigma) would need about 20 times the
       present C_ch, so it stays in the error budget. The range starts at
       zero C_ch (no C_0) with C_u = 0.15 pF and brackets the balance at the
       three process corners. On the first extracted core the balance moved
       above code 7. The cause was a coupling across the output switch that
       acts first order in 1/G. It is cancelled by a neutralising MIM on each
       side and bus order (design notes, section 2.3), and the range brackets
       zero on the extracted core at every corner.
     - trim_brackets_zero at every corner on the extracted core. make
       mismatch (30 samples at typical, design notes, section 9).
   * - D3
     - The code span was 13 times the first-order C_ch term, so the trim
       mechanism and its drift were unnamed.
     - Drift budget unfounded
     - The span was an artefact of D1 and of reading code 0 before the
       summing nodes had settled. With every slot doubled the span on the
       extracted core is 0.0052 %, against 0.0050 % from the first-order
       term 7C_u(A_xβ − 1)/(C_LS·G²), which axbeta prints as span_pct. At
       80 MHz the E residual carried by C_ch adds 0.003 %.
     - axbeta span_pct against the trim bench's code 0 and code 7 errors at
       1.62, 1.8 and 1.98 V (make scans, design notes, section 2).
   * - D4
     - E leaves 0.13 % at ss, 125 °C against the 0.02 % that R2 asks.
     - Costs margin at the slow corner
     - E is not settled to 0.02 % at 125 °C (0.30 % at slow, 125 °C, mid
       code, extracted). The share that reaches the output was measured by
       doubling every slot: at slow, 125 °C, 0.04 of the residual at the
       trimmed code 1 (0.0019 %), and 0.11 at code 2 on an earlier state.
       The held gain error after trim on the extracted core, which contains
       it, is within 0.029 % at every corner and
       temperature in this release. The project row e_residual_corners stays open in
       signoff/pending after three recorded attempts (design notes, section
       2.6).
     - e_residual at typical, e_residual_corners, gain_error_trimmed and its
       stretch row, the 80 and 40 MHz runs of design notes, section 2.6.
   * - D5
     - Power was 2.135 mW against 2.2 mW with the bias block at 0.13 mA, and
       extraction adds switched capacitance.
     - Misses the power row after extraction
     - The vcmi diode runs at 20 µA instead of 40 µA, and the vcmb replica at
       20 µA instead of 40 µA in single-finger instances, so the bias block
       draws 0.100 mA (0.105 mA with the power-down mode's detector). The
       breakdown by block is in the design notes. On the extracted core the
       stage draws 2.098 mW in this release, 0.102 mW under the limit.
     - power row on the extracted stage. axbeta and clkgen currents.
   * - D6
     - Five benches were referenced by no configuration or target.
     - Stale files
     - ota_swing, switch_cls, ota_biasramp, ota_cmloop and chch_code were
       removed. The drawn cells' own configurations and the stage rows cover
       what they measured.
     - signoff/seclift_*.toml, Makefile.
   * - E1
     - A wider code span adds capacitance to the E load and the folding
       nodes at code 7.
     - Costs margin
     - The range starts at zero, so code 7 holds 1.05 pF per side. At
       typical and 27 °C, code 7 leaves 0.094 % in E at 2.084 mW on the
       extracted core and 0.043 % at 2.066 mW on the schematic, against
       0.016 % at code 4 (extracted). The extracted balance was therefore
       brought back into the range (D2) rather than the range widened. The
       trimmed codes are 1 to 5 at the three corners.
     - stage at code 7 (signoff sim signoff/seclift.toml stage --corner
       typical --at temp=27 --at code=7, with and without --schematic),
       design notes, section 2.3.
   * - E2
     - At G ≈ 241 the first-order error at the trimmed code is under
       0.005 %, so a model with no trim mechanism passes agree_pp, and a
       single-pole GBW from .ac misses the folding-node pole.
     - The model row cannot tell a good model from a bad one
     - The model takes the slew rate, the local τ and the E residual at
       codes 0 and 7 from a transistor transient of the OTA with its own E
       load (C_ch, C_LS and the next stage as drawn), read at the end of E
       as the stage bench reads it, and carries the letter's first-order
       C_ch term. Project rows hold the model to the transistors at codes 0
       and 7 as well as at the trimmed code (0.0006 and 0.0037 pp at
       typical).
     - model bench (agree_pp, agree_code0_pp and agree_code7_pp rows),
       benches/ota_settle.sp, design notes, section 11.
   * - E3
     - agree_pp subtracts two trimmed figures that a slip in a model input
       moves together, so it cannot catch a circuit fault that moves the
       model.
     - Blocks the planted model fault
     - The model fault (a slipped decimal point in the bias block's vcn
       triode device) is caught by c_ch_positive at every corner. The same
       axbeta run prints A, A_x, a_x_fast and the model's first-order
       errors at codes 0 and 7 (model_first_code0_pct and
       model_first_code7_pct), which move with it.
     - [[fault]] tests/faults/bias_vcn_triode.patch.
   * - E4
     - The model bench repeats a transistor trim, and the model, the flow
       and the drawn cells' configurations add CPU time to CI.
     - Misses the CI aim
     - The model bench runs at typical only and reuses the trim bench's
       sequence. The model fault aims at the short axbeta bench, and the
       logic fault at the Icarus bench. The CPU table of the design notes
       is redone from the whole run of this release.
     - design notes, section 5. CI time of the clean-clone run.
   * - E5
     - A binary array with one bit-0 unit per side cannot be common centroid.
     - A stated requirement unchecked
     - Every bit is built from units of C_u/2, so bit 0 has two units per
       side. The layout script refuses an array in which any net's units are
       not centred on the array.
     - make layout (layout/seclift_chch.tcl exits non-zero).
   * - F1
     - Review row R4 names a figure, branch_min_ua, that the stage bench
       never computed, so the check it cites was not made.
     - A claimed test that does not exist
     - benches/branches.sp, the stage bench with the OTA's two NMOS
       cascode currents saved, prints branch_min_ua on the schematic OTA,
       whose devices have names. At slow it reads 117 µA at −40 °C
       and 121 µA at 125 °C, over the ±0.4 V levels, against the
       0.44 mA tail, so no branch cuts off.
     - make branches (signoff sim benches/schematic.toml branches --corner
       slow --schematic), design notes, section 2.6.
   * - F2
     - The sampled-noise probe counted only the charge on C_s and C_f,
       while the whole charge frozen on the summing node reaches the
       output.
     - Thins the noise margin, a datasheet figure wrong
     - The noise bench measures each summing node's whole capacitance (an
       AC current into both nodes with the top plates open) and one C_s
       unit, and weights the summing-node voltages by their ratio. At
       typical the node holds 2323 fF against 2 × 999 fF, a weight
       of 1.162, and the sampled term is 63.6 µV, the total 117.1 µV,
       with the sampling network drawn.
     - noise bench (noise row), datasheet section 6.
   * - F3
     - The clock generator's bench loaded each line and its complement
       equally with estimated capacitors and read the gaps on the true
       lines only.
     - The block is unverified against its real load
     - The clkgen bench drives the stage's own core (the extracted OTA,
       C_ch array and C_LS, the switches and the next stage), with the
       clock generator and the sequencer on supplies of their own. Gaps
       and leads are read on the true lines and the complements, and the
       fast rows take the least, the slow rows the greatest
       (gap_*_max_ns). The real load draws the charge of 1.5 pF in all,
       against 4.8 pF of estimate, and the clock generator takes
       0.043 mA.
     - clkgen rows at the three corners, crossings (make crossings), power
       breakdown in the design notes, section 7.
   * - F4
     - The CMFB's comments gave 50 fF on each output and 0.1 pF on cmc,
       where the netlist has 120 fF and about 0.39 pF.
     - Documents disagree with the netlist
     - spice/seclift_cmfb.spice states the 40 fF sense and 80 fF refresh
       caps on each output in E and L, and the 0.39 pF of sink gates on
       cmc. The refresh caps stay (design notes, section 10, item 4).
     - spice/seclift_cmfb.spice.
   * - F5
     - The mismatch rows run at typical only, and a 3σ C_s/C_f sample at
       slow, 125 °C would exceed the 0.04 % stretch row. The trim does not
       reach capacitor mismatch.
     - Yield rests on one model figure
     - Not fixed in this release. A trim that reaches capacitor mismatch,
       and the mismatch sweep at slow, 125 °C, belong to later work.
     - None yet.
   * - F6
     - No bench tracks a moving input, and at slow the sampling switch's
       R_on varies from 115 to 701 Ω over the signal range.
     - A datasheet figure missing
     - benches/tracking.sp converts a full-scale sine over 32 coherent
       conversions on the stage with the sampling network drawn, and
       benches/tracking_post.py reads HD2, HD3 and SNDR from the held
       outputs. HD3 stays under −74 dBc up to 4.25 MHz at typical and
       0.26 MHz at slow, −40 °C, stated in the datasheet, section 3. The
       switch itself is unchanged, since a bootstrapped switch does not fit
       the power margin.
     - make tracking; design notes, section 15; tests/test_tracking.py.
   * - F7
     - The switch_ron row ran at −40 °C only.
     - A row unchecked at one temperature end
     - The row runs at both ends at the slow corner. At 125 °C the
       threshold falls further than the mobility, and the worst R_on is
       345 Ω against 701 Ω at −40 °C.
     - switch_ron at slow, −40 and 125 °C.
   * - F8
     - Design notes item 21 said the startup bench reads at pae's
       mid-supply crossing, which the code no longer does.
     - Documents disagree with the code
     - Item 21 now says that the figure is read 0.3 ns ahead of that
       crossing, as seclift/startup.py does.
     - design notes, section 10, item 21.
   * - F9
     - The stage and trim benches were never run at the crossings.
     - CI time, crossings incomplete
     - `make crossings` now runs the stage and trim benches at the four
       crossings too, with six cells drawn. Every row of the specification
       is met there (held error after trim within 0.022 %). The clean-clone
       run first took 48.1 minutes, over the 35 asked. The loop and noise
       benches now search cmc in fewer points, the trim, stage and startup
       benches print every 0.5 ns, and the power-down current rows and
       their planted fault read a 130 ns bench. The three clean-clone runs
       after took 24.3, 24.5 and 24.0 minutes, and the CPU table is redone
       from the last.
     - make crossings; design notes, sections 5 and 8.
   * - G1
     - A running clk costs more than a microampere through the sequencer's
       flip-flops, so a power-down row with clk running would fail.
     - Breaks a row
     - The power-down current is held with clk stopped, as the ADC stops it
       between bursts, and the current with clk running is printed beside
       it: 5.2 µA at typical.
     - pdcurrent bench at typical (idd_pd_ua, idd_pd_clk_ua).
   * - G2
     - If the bias block blocked the ibias pin, an ideal bench current would
       break the blocker down or return through its n-well unseen.
     - Breaks a row, or passes falsely
     - The fixture switches the bench current off with pd, and the bias
       block clamps the reference gate instead of blocking the pin. The
       bench current's 10 MΩ output resistance returns to a node that
       follows the reference's enable, so it feeds nothing into the clamped
       gate.
     - pdcurrent bench (pd_current_typical, pd_current_fast).
   * - G3
     - With vcmi clamped to vss its diode draws 0.14 to 0.6 mA.
     - Breaks a row
     - vcmi is clamped to vdd, and every line to the rail that turns its
       devices off. The planted fault that clamps vcmi to vss reads about
       67 µA at typical and is caught. At the fast corner the clock
       generator's 0.15 µm pfets first leaked 11.5 µA, so the output pfets
       of the lines that rest low are 0.18 µm long (design notes, section
       10, item 40).
     - pd_current_typical, pd_current_fast, [[fault]]
       tests/faults/bias_vcmi_clamp_vss.patch.
   * - G4
     - E leaves 0.038 % at slow, −40 °C with a higher GBW than at typical,
       and a tail current proportional to absolute temperature cannot
       settle E at 125 °C.
     - Breaks a project row
     - The slow, −40 °C case is headroom at the ends of the swing (0.0115 %
       at 1.8 V against 0.038 % at 1.62 V, same corner and temperature).
       Three further attempts are recorded: a fourth slot for E taken from
       S, the same with headroom from the bias, and the same with a
       half-slot summing-node reset and a bias share rising above 27 °C.
       The last meets the row (0.0146 % worst) but doubles the held error
       after trim at slow, 125 °C, so none is built, and
       e_residual_corners stays in signoff/pending.
     - e_residual_corners, design notes, section 2.7.
   * - G5
     - Separate current and wake-up runs at every corner would take CI
       toward 33 minutes.
     - Costs CI time
     - The wake-up and the overrange recovery come from one transient of
       1.11 µs at typical and slow only, and the currents from its first
       130 ns on their own bench at typical and fast, which the planted
       fault reruns once in about half a minute.
     - CPU table, design notes section 5.
   * - H1
     - The wake-up detector's wd and wk carry 20 and 14 fF of wiring as
       drawn, against 2 fF estimated, so at 2 µA the detector did not trip
       within one S at slow and the sink never fired.
     - Breaks a project row (pd_wake could not be read)
     - The detector runs at 5 µA with its pfet 2.5 times wider, the same
       trip point, and its devices sit at the channel end of their rows.
       The wake-up is 0.39 µs at slow.
     - powerdown bench, pd_wake and pd_overrange; design notes, section
       10, item 45.
   * - H2
     - The bias block's planted faults patched the schematic alone, which
       no stage bench simulates once the block is drawn.
     - A planted fault that no longer reaches its row
     - Each fault now changes the schematic and the layout script together
       and rebuilds the layout before its run.
     - The two bias faults in signoff/seclift.toml.
   * - H3
     - The bias block's multi-finger devices are drawn as lone fingers,
       which the PDK's models read differently, so the schematic and the
       extraction would disagree by up to 7 mV on vcmi.
     - The bias row would compare unlike circuits
     - Every finger is written as its own instance in the schematic.
     - bias_levels row in signoff/seclift_bias.toml (within 0.0005 mV).
   * - H4
     - The gain-ratio bench drove both sides in phase, so a coupling from
       one side into the other's summing node would count with the wrong
       sign.
     - A row that could pass falsely
     - The bench drives both sides differentially.
     - samp_ratio row in signoff/seclift_samp.toml.
   * - I1
     - No document named the input source resistance, though the gain rows
       depend on it.
     - Misleads a user
     - The pins tables allow at most 0.34 kΩ per side, the sampling switch's
       sizing. The results name the benches' 50 Ω.
     - Documents only.
