==========================
Seclift design review table
==========================

1 Findings
==========

Each finding below is a failing case worked through the plan, with its
severity, the fix taken, and the test or run that covers it. Rows R1 to R7
come from the review of the plan before design. Rows C1 and C2 come from a
second reading of the plan and are checked here against the circuit.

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
