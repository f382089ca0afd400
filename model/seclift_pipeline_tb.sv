// =============================================================================
// seclift_pipeline_tb.sv -- coherent sine through the model pipeline
// =============================================================================

`timescale 1ns/1fs

module seclift_pipeline_tb;

    localparam real CLOCK_PERIOD = 12.5;
    localparam real TWO_PI       = 6.283185307179586;
    localparam int  SLOTS        = 8;

    int     points    = 4096;
    int     cycles    = 127;
    int     ch_code   = 4;
    real    amplitude = 0.755;
    string  record    = "pipeline_codes.txt";

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  code;
    real         vin;
    logic [11:0] dout;
    logic        ready;

    int     sample;
    int     handle;
    longint clocks = 0;

    seclift_pipeline dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .vin   (vin),
        .dout  (dout),
        .ready (ready)
    );

    function automatic real sine_at(input int index);
        return amplitude * $sin(TWO_PI * cycles * index / points);
    endfunction

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("code=%d", ch_code));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("record=%s", record));
        if (points < 4 || cycles < 1 || 2 * cycles >= points)
            $fatal(1, "pipeline: %0d cycles in %0d points is no record", cycles, points);
        if (ch_code < 0 || ch_code > 7)
            $fatal(1, "pipeline: C_ch code %0d out of range", ch_code);

        code   = 3'(ch_code);
        sample = 0;
        vin    = sine_at(0);
        handle = $fopen(record, "w");
        if (handle == 0)
            $fatal(1, "pipeline: cannot open %s", record);

        #(2.0 * CLOCK_PERIOD - 5.0) rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Clock and watchdog
    // -------------------------------------------------------------------------

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Two spare conversions cover the reset and the first S phase
    always @(posedge clk) begin
        clocks = clocks + 1;
        if (clocks > longint'(points + 2) * SLOTS)
            $fatal(1, "pipeline: %0d of %0d codes after %0d clocks", sample, points, clocks);
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    // The next input is applied as the conversion ends, a whole S phase ahead
    // of the fall of rs that samples it.
    always @(posedge ready) begin
        $fdisplay(handle, "%0d %0d", sample, dout);
        sample = sample + 1;
        if (sample == points) begin
            $fclose(handle);
            $display("pipeline: %0d codes written", sample);
            $finish;
        end
        vin = sine_at(sample);
    end

endmodule
