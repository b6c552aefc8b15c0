// ----------------------------------------------------------------
// rangegate_cal_reset_tb.sv
// Unknown-output check of the trim search from reset
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module rangegate_cal_reset_tb;

    localparam real REF_PERIOD  = 20.0;
    localparam real RING_PERIOD = 3.1;

    logic       clk_ref   = 1'b0;
    logic       clk_run   = 1'b0;
    logic       rst_n     = 1'bx;
    logic       cal_req   = 1'b0;
    logic       ring_clk  = 1'bz;
    logic [4:0] code_in   = 5'bx;
    wire  [5:0] trim;
    wire        ring_en;
    wire  [4:0] dac_code;
    wire        cal_done;
    wire  [2:0] gain;

    bit  watching        = 1'b0;
    int  unknown_outputs = 0;
    int  samples         = 0;
    int  request_level;
    int  completions     = 0;

    rangegate_cal dut (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .cal_req  (cal_req),
        .ring_clk (ring_clk),
        .code_in  (code_in),
        .trim     (trim),
        .ring_en  (ring_en),
        .dac_code (dac_code),
        .cal_done (cal_done),
        .gain     (gain)
    );

    // ------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------

    always begin
        #(REF_PERIOD / 2.0);
        if (clk_run)
            clk_ref = ~clk_ref;
    end

    // The ring output floats until the ring is first enabled, then idles low
    always begin
        @(posedge ring_en);
        ring_clk = 1'b0;
        while (ring_en) begin
            #(RING_PERIOD / 2.0);
            ring_clk = ~ring_clk;
        end
        ring_clk = 1'b0;
    end

    // ------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------

    task automatic sample(input string where);
        samples++;
        // The reduction is used because this Icarus returns 1 from
        // $isunknown on a concatenation of known values.
        if ((^{trim, ring_en, dac_code, cal_done, gain}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN at %0t (%s): trim %b ring_en %b dac_code %b cal_done %b gain %b",
                         $time, where, trim, ring_en, dac_code, cal_done, gain);
        end
    endtask

    always @(trim or ring_en or dac_code or cal_done or gain)
        if (watching)
            #0 sample("output change");

    always @(posedge clk_ref)
        if (watching)
            #1 sample("reference edge");

    always @(posedge cal_done)
        completions++;

    always @(ring_clk)
        if (watching)
            #0.1 sample("ring edge");

    // ------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------

    initial begin
        if (!$value$plusargs("cal_req=%d", request_level) || request_level < 0 || request_level > 1)
            $fatal(1, "rangegate_cal_reset_tb: no +cal_req=0 or +cal_req=1");
        cal_req = request_level[0];
        $display("note: cal_req held at %0d through reset", request_level);

        // Reset asserted with the reference clock stopped
        #5 rst_n = 1'b0;
        #0.1 watching = 1'b1;
        sample("reset without clock");
        #50 clk_run = 1'b1;
        repeat (4) @(posedge clk_ref);

        // Calibration with an unknown code until just before done
        #3 rst_n = 1'b1;
        repeat (170) @(posedge clk_ref);
        code_in = 5'd19;
        repeat (30) @(posedge clk_ref);

        // Short reset during a window and one during release
        #7 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        repeat (25) @(posedge clk_ref);
        #11 rst_n = 1'b0;
        repeat (2) @(posedge clk_ref);
        #5 rst_n = 1'b1;
        repeat (178) @(posedge clk_ref);
        #2 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (200) @(posedge clk_ref);

        // Code changes after done
        repeat (40) begin
            @(negedge clk_ref);
            code_in = code_in + 5'd7;
        end
        repeat (5) @(posedge clk_ref);

        // A held request is lowered and raised again for one recalibration
        if (cal_req) begin
            #3 cal_req = 1'b0;
            repeat (3) @(posedge clk_ref);
            #5 cal_req = 1'b1;
            repeat (200) @(posedge clk_ref);
        end

        $display("note: %0d samples, %0d rises of cal_done", samples, completions);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
