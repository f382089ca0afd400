==========================
Seclift design review table
==========================

1 Findings
==========

Each finding below is a failing case worked through the plan, with its
severity, the fix taken, and the test or run that covers it. Rows R1 to R7
come from the review of the plan before design. Rows C1 and C2 come from a
second reading of the plan and are checked here against the circuit. Rows D1
to D6 come from the review of the first whole circuit, and rows E1 to E5
from the review of the plan's sections on the drawn core, the model and the
logic.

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
       C_LS of 1.0 pF. The drift estimate S·|ΔA_x/A_x|/G² is recorded in the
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
     - gain_error_pct is 100·|gain/2 − 1| in the stage and trim benches. The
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
     - E is not settled to 0.02 % at 125 °C (0.27 % at slow, 125 °C, mid
       code, extracted). The share that reaches the output was measured by
       doubling every slot: at slow, 125 °C, 0.04 of the residual at the
       trimmed code 1 (0.0019 %), and 0.11 at code 2 on an earlier state.
       The held gain error after trim on the extracted core, which contains
       it, is within 0.028 % at every corner and
       temperature. The project row e_residual_corners stays open in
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
       draws 0.100 mA. The breakdown by block is in the design notes. On the
       extracted core the stage draws 2.092 mW, 0.108 mW under the
       limit.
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
     - make layout (layout/seclift_layout.tcl exits non-zero).

