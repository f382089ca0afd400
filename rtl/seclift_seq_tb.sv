// =============================================================================
// seclift_seq_tb.sv -- self-checking bench of the sequencer and stage model
// =============================================================================

`timescale 1ns/1fs

module seclift_seq_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real HALF_PERIOD      = 6.25;
    localparam int  RESET_CLOCKS     = 4;
    localparam int  PD_CLOCKS        = 4;
    localparam int  STOP_CHECKS      = 8;
    localparam int  POWER_DOWNS      = 2;
    localparam int  CUT_E_AFTER      = 13;
    localparam int  CUT_L_AFTER      = 26;
    localparam int  S_SLOTS          = 2;
    localparam int  E_SLOTS          = 3;
    localparam int  L_SLOTS          = 3;
    localparam int  CONVERSION_SLOTS = S_SLOTS + E_SLOTS + L_SLOTS;

    // 0.08 % of the 0.8 V full-scale output, the bar of the trimmed gain error
    localparam real FULL_SCALE       = 0.8;
    localparam real TOLERANCE        = 0.0008 * FULL_SCALE;

    localparam int  LEVEL_COUNT      = 10;
    localparam int  CODE_COUNT       = 4;
    localparam int  CONVERSIONS      = LEVEL_COUNT * CODE_COUNT;

    // Slots to the last result, and a margin, before the watchdog ends the run.
    // Each power-down costs its own clocks and the conversion it cuts.
    localparam int  WATCHDOG_CLOCKS  = RESET_CLOCKS + (CONVERSIONS + 2) * CONVERSION_SLOTS
                                       + POWER_DOWNS * (PD_CLOCKS + STOP_CHECKS + 2 * CONVERSION_SLOTS);

    real        levels [LEVEL_COUNT] = '{0.4, -0.4, 0.2, -0.2, 0.0, 0.3, -0.1, 0.05, -0.35, 0.37};
    logic [2:0] codes  [CODE_COUNT]  = '{3'd0, 3'd2, 3'd4, 3'd7};

    // -------------------------------------------------------------------------
    // Sequencer and model
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n;
    logic       pd = 1'b0;
    logic       rs, re, rl;
    logic [2:0] code;
    real        vin;
    real        vsub = 0.0;
    real        vout;
    logic       valid;

    seclift_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .rs    (rs),
        .re    (re),
        .rl    (rl)
    );

    seclift_stage_model model (
        .rs    (rs),
        .re    (re),
        .rl    (rl),
        .code  (code),
        .vin   (vin),
        .vsub  (vsub),
        .vout  (vout),
        .valid (valid)
    );

    // A stopped clock rests low, and restarts on the same grid
    always #(HALF_PERIOD) clk = clock_running ? ~clk : 1'b0;

    // -------------------------------------------------------------------------
    // Check bookkeeping
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit passed, input string message);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic string phases(input logic s, input logic e, input logic l);
        return $sformatf("rs %b re %b rl %b", s, e, l);
    endfunction

    // -------------------------------------------------------------------------
    // Reset state
    // -------------------------------------------------------------------------

    bit released = 1'b0;

    task automatic check_reset_state(input string when);
        check(rs === 1'b1 && re === 1'b0 && rl === 1'b0,
              $sformatf("%s: %s, expected rs 1 re 0 rl 0", when, phases(rs, re, rl)));
    endtask

    // The reset is asserted between clock edges and checked before the next
    // one, so a synchronous reset fails here.
    initial begin
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;
        #2.0 check_reset_state("reset asserted, before a clock edge");

        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            #1.5 check_reset_state("reset held, after a rising edge");
            @(negedge clk);
            check_reset_state("reset held, at a falling edge");
        end

        #2.0 rst_n = 1'b1;
        restart_tracking();
        #1.5 check_reset_state("reset released, before the next edge");
        @(posedge clk);
        check_reset_state("reset released, at the first rising edge");
    end

    // -------------------------------------------------------------------------
    // Non-overlap, at every change of a request
    // -------------------------------------------------------------------------

    // Sampled a picosecond after the change, so that registers updated in the
    // same time step have all settled
    always @(rs or re or rl) begin
        #0.001;
        check(int'(rs === 1'b1) + int'(re === 1'b1) + int'(rl === 1'b1) <= 1,
              $sformatf("requests overlap: %s", phases(rs, re, rl)));
    end

    // -------------------------------------------------------------------------
    // Phase order and slot counts, sampled mid-slot
    // -------------------------------------------------------------------------

    typedef enum int {PHASE_NONE, PHASE_S, PHASE_E, PHASE_L, PHASE_BAD} phase_t;

    function automatic phase_t phase_of(input logic s, input logic e, input logic l);
        case ({s, e, l})
            3'b100:  return PHASE_S;
            3'b010:  return PHASE_E;
            3'b001:  return PHASE_L;
            default: return PHASE_BAD;
        endcase
    endfunction

    function automatic phase_t phase_after(input phase_t phase);
        case (phase)
            PHASE_S: return PHASE_E;
            PHASE_E: return PHASE_L;
            default: return PHASE_S;
        endcase
    endfunction

    function automatic int slots_of(input phase_t phase);
        case (phase)
            PHASE_S: return S_SLOTS;
            PHASE_E: return E_SLOTS;
            default: return L_SLOTS;
        endcase
    endfunction

    function automatic string name_of(input phase_t phase);
        case (phase)
            PHASE_S: return "S";
            PHASE_E: return "E";
            PHASE_L: return "L";
            default: return "none";
        endcase
    endfunction

    phase_t phase_run    = PHASE_NONE;
    int     run_slots    = 0;
    bit     first_run    = 1'b1;
    int     slot_index   = 0;
    int     last_s_start = -1;

    // The first S run holds the reset as well, and a run after a bad sample
    // starts part-way, so neither has its length checked
    always @(negedge clk) begin
        phase_t phase;

        if (released) begin
            phase = phase_of(rs, re, rl);
            check(phase != PHASE_BAD,
                  $sformatf("not exactly one request high: %s", phases(rs, re, rl)));

            if (phase_run == PHASE_NONE) begin
                check(phase == PHASE_S,
                      $sformatf("first slot after release: %s, expected S", phases(rs, re, rl)));
                phase_run = phase;
                run_slots = 1;
            end else if (phase == phase_run) begin
                run_slots++;
            end else if (phase == PHASE_BAD || phase_run == PHASE_BAD) begin
                first_run = 1'b1;
                phase_run = phase;
                run_slots = 1;
            end else begin
                check(phase == phase_after(phase_run),
                      $sformatf("%s follows %s", name_of(phase), name_of(phase_run)));
                if (!first_run)
                    check(run_slots == slots_of(phase_run),
                          $sformatf("%s lasted %0d slots, expected %0d",
                                    name_of(phase_run), run_slots, slots_of(phase_run)));
                if (phase == PHASE_S) begin
                    if (last_s_start >= 0)
                        check(slot_index - last_s_start == CONVERSION_SLOTS,
                              $sformatf("conversion lasted %0d slots, expected %0d",
                                        slot_index - last_s_start, CONVERSION_SLOTS));
                    last_s_start = slot_index;
                end
                first_run = 1'b0;
                phase_run = phase;
                run_slots = 1;
            end

            slot_index++;
        end
    end

    // -------------------------------------------------------------------------
    // First conversion after a release
    // -------------------------------------------------------------------------

    // After a release the slot counter must start from slot 0, so E begins
    // at exactly the S_SLOTS-th rising edge
    bit awaiting_e    = 1'b0;
    int release_edges = 0;

    task automatic restart_tracking();
        phase_run     = PHASE_NONE;
        first_run     = 1'b1;
        last_s_start  = -1;
        release_edges = 0;
        awaiting_e    = 1'b1;
        released      = 1'b1;
    endtask

    always @(posedge clk) if (awaiting_e) begin
        release_edges++;
        if (release_edges > S_SLOTS) begin
            check(1'b0, $sformatf("no E by rising edge %0d after release", release_edges));
            awaiting_e = 1'b0;
        end
    end

    always @(posedge re) if (awaiting_e) begin
        check(release_edges == S_SLOTS,
              $sformatf("first E after release began at rising edge %0d, expected %0d",
                        release_edges, S_SLOTS));
        awaiting_e = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Model outputs
    // -------------------------------------------------------------------------

    int  results = 0;
    int  applied = 0;
    real worst_error = 0.0;

    task automatic apply(input int index);
        vin  = levels[index % LEVEL_COUNT];
        code = codes[(index / LEVEL_COUNT) % CODE_COUNT];
    endtask

    initial begin
        apply(0);
        applied = 1;
    end

    // valid rises after the model has written vout and used the code, so the
    // next level and code are applied here, while S is already high. The
    // model also takes the X-to-0 step of rl at reset as the end of L, so
    // anything it gives before the release is skipped.
    always @(posedge valid) begin
        real expected;
        real error;

        if (released) begin
            expected = 2.0 * levels[results % LEVEL_COUNT];
            error    = vout - expected;
            if ($abs(error) > worst_error) worst_error = $abs(error);
            check($abs(error) <= TOLERANCE,
                  $sformatf("conversion %0d, code %0d: vout %0.6f V, expected %0.6f V, error %0.3f mV over %0.3f mV",
                            results, code, vout, expected, error * 1e3, TOLERANCE * 1e3));
            results++;

            if (applied < CONVERSIONS) begin
                apply(applied);
                applied++;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Power-down
    // -------------------------------------------------------------------------

    int power_downs = 0;

    // pd is asserted and released between clock edges, and the state is
    // checked before the next edge, so a synchronous power-down fails. The
    // ADC may stop the clock while pd is high, so the second power-down
    // stops it low and releases pd before it runs again.
    task automatic power_down(input int running_clocks, input bit stop_clock);
        #2.0;
        released = 1'b0;
        pd       = 1'b1;
        power_downs++;
        #1.5 check_reset_state("power-down asserted, before a clock edge");

        repeat (running_clocks) begin
            @(posedge clk);
            #1.5 check_reset_state("power-down held, after a rising edge");
            @(negedge clk);
            check_reset_state("power-down held, at a falling edge");
        end

        if (stop_clock) begin
            clock_running = 1'b0;
            repeat (STOP_CHECKS)
                #(HALF_PERIOD) check_reset_state("power-down held, clock stopped");
            #2.0 pd = 1'b0;
            restart_tracking();
            #1.5 check_reset_state("power-down released, clock stopped");
            #(HALF_PERIOD) check_reset_state("power-down released, clock stopped");
            clock_running = 1'b1;
        end else begin
            #2.0 pd = 1'b0;
            restart_tracking();
            #1.5 check_reset_state("power-down released, before the next edge");
        end

        @(posedge clk);
        check_reset_state("power-down released, at the first rising edge");
    endtask

    // One power-down cuts an E with the clock running, the other an L with
    // the clock stopped. The conversion cut gives no result, and the model's
    // output after the release is checked as after reset.
    initial begin
        wait (results == CUT_E_AFTER);
        @(posedge re);
        @(negedge clk);
        power_down(PD_CLOCKS, 1'b0);

        wait (results == CUT_L_AFTER);
        @(posedge rl);
        @(negedge clk);
        power_down(1, 1'b1);
    end

    // -------------------------------------------------------------------------
    // End of run
    // -------------------------------------------------------------------------

    initial begin
        wait (results == CONVERSIONS);
        #(4 * HALF_PERIOD);
        check(power_downs == POWER_DOWNS,
              $sformatf("%0d power-downs, expected %0d", power_downs, POWER_DOWNS));
        $display("worst output error %0.4f mV", worst_error * 1e3);
        $display("SUMMARY checks=%0d failures=%0d power_downs=%0d", checks, failures, power_downs);
        $finish;
    end

    // Too few results by the last slot: the run is closed with what it has.
    // The watchdog counts periods rather than edges, so a clock that never
    // restarts ends the run too.
    initial begin
        repeat (WATCHDOG_CLOCKS) #(2.0 * HALF_PERIOD);
        check(1'b0, $sformatf("%0d results from the model by period %0d, expected %0d",
                              results, WATCHDOG_CLOCKS, CONVERSIONS));
        $display("worst output error %0.4f mV", worst_error * 1e3);
        $display("SUMMARY checks=%0d failures=%0d power_downs=%0d", checks, failures, power_downs);
        $finish;
    end

endmodule
