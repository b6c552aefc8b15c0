// ----------------------------------------------------------------
// rangegate_cal_tb.sv
// Self-checking bench of the trim search
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module rangegate_cal_tb;

    localparam int  TARGET       = 242;
    localparam real REF_PERIOD   = 20.0;
    localparam real WINDOW_NS    = 20 * REF_PERIOD;
    localparam int  DONE_CYCLE   = 182;
    localparam int  RELEASE_LEAD = 6;

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'bx;
    logic       ring_clk = 1'b0;
    logic [4:0] code_in  = 5'd0;
    wire  [5:0] trim;
    wire        ring_en;
    wire  [4:0] dac_code;
    wire        cal_done;

    int  seed          = 20261;
    int  failures      = 0;
    int  count_checks  = 0;
    int  exact_results = 0;
    real ring_scale    = 1.0;
    real fixed_period  = 0.0;
    real ring_start_ns = 0.5;
    int  interrupt_list[7] = '{1, 5, 20, 40, 176, 181, 200};
    real period_list[6] = '{2.2, 2.71, 3.1, 3.2, 3.333, 4.5};

    rangegate_cal #(
        .TARGET_COUNT (TARGET)
    ) dut (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .cal_req  (1'b0),
        .ring_clk (ring_clk),
        .code_in  (code_in),
        .trim     (trim),
        .ring_en  (ring_en),
        .dac_code (dac_code),
        .cal_done (cal_done)
    );

    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

    // ------------------------------------------------------------
    // Behavioural replica ring
    // ------------------------------------------------------------

    // Round the half period to the 1 ps time step so that the checks below
    // see the period that the ring really runs at.
    function automatic real ring_period(input logic [5:0] trim_code);
        real period;
        if (fixed_period > 0.0)
            period = fixed_period;
        else
            period = 3.6 * ring_scale * 105.26 / (105.26 + real'(trim_code));
        return 2.0 * $rtoi(period * 500.0 + 0.5) / 1000.0;
    endfunction

    always begin
        @(posedge ring_en);
        #(ring_start_ns);
        while (ring_en) begin
            #(ring_period(trim) / 2.0);
            ring_clk = ~ring_clk;
        end
        ring_clk = 1'b0;
    end

    // ------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic real ideal_count(input int trim_code);
        return 2.0 * WINDOW_NS / ring_period(6'(trim_code));
    endfunction

    // The search may settle one code either side of the ideal answer only
    // where the ideal count there lies within one count of the target.
    function automatic bit trim_acceptable(input int result);
        bit below;
        bit above;
        below = (result == 0)  || (ideal_count(result) < TARGET + 1.0);
        above = (result == 63) || (ideal_count(result + 1) > TARGET - 1.0);
        return below && above;
    endfunction

    function automatic int ideal_trim();
        int best;
        best = 0;
        for (int t = 0; t < 64; t++)
            if (ideal_count(t) <= TARGET)
                best = t;
        return best;
    endfunction

    // ------------------------------------------------------------
    // One calibration from reset
    // ------------------------------------------------------------

    task automatic calibrate(input real release_offset, input bit check_result);
        int         edges;
        int         ring_on_edge;
        int         ring_off_edge;
        int         done_edge;
        logic [5:0] window_trim;
        logic [4:0] code_before;
        logic [5:0] model_trim;
        int         model_bit;
        int         expected;

        rst_n = 1'b0;
        #0.2;
        check(trim == 6'b100000 && dac_code == 5'd0 && !cal_done && !ring_en,
              "reset not asserted at once");
        code_in = 5'($urandom(seed));
        repeat (3) @(posedge clk_ref);
        #(release_offset);
        rst_n = 1'b1;

        edges         = 0;
        ring_on_edge  = -1;
        ring_off_edge = -1;
        done_edge     = -1;
        model_trim    = 6'b100000;
        model_bit     = 5;
        while (done_edge < 0 && edges < 400) begin
            code_before = code_in;
            @(posedge clk_ref);
            edges++;
            #1;
            if (ring_en && ring_on_edge < 0)
                ring_on_edge = edges;
            if (!ring_en && ring_on_edge >= 0 && ring_off_edge < 0)
                ring_off_edge = edges;
            if (cal_done) begin
                done_edge = edges;
                check(dac_code == code_before, "dac_code wrong at cal_done");
            end else
                check(dac_code == 5'd0, "dac_code not 0 during calibration");
            if (edges <= 30)
                check(trim == 6'b100000, "first trial is not 100000");
            code_in = 5'($urandom(seed));

            // Read the sum late in the decision cycle, as the search does
            if (dut.state == dut.SEARCH && dut.step == 5'd28) begin
                window_trim = trim;
                #(REF_PERIOD - 3.0);
                count_checks++;
                check((real'(dut.period_count) - ideal_count(window_trim) <= 1.0) &&
                      (ideal_count(window_trim) - real'(dut.period_count) <= 1.0),
                      $sformatf("count %0d against %.3f at period %.4f ns",
                                dut.period_count, ideal_count(window_trim),
                                ring_period(window_trim)));

                // Own successive approximation on the same counts
                if (dut.period_count > TARGET)
                    model_trim[model_bit] = 1'b0;
                if (model_bit > 0)
                    model_trim[model_bit - 1] = 1'b1;
                model_bit--;
            end
        end

        check(done_edge == DONE_CYCLE,
              $sformatf("cal_done at cycle %0d", done_edge));
        check(ring_on_edge == 2, $sformatf("ring_en set at cycle %0d", ring_on_edge));
        check(ring_off_edge == DONE_CYCLE - RELEASE_LEAD,
              $sformatf("ring_en cleared at cycle %0d", ring_off_edge));
        check(!ring_en, "ring_en high at cal_done");
        check(trim == model_trim,
              $sformatf("trim %0d against %0d from the same counts", trim, model_trim));

        if (check_result) begin
            expected = ideal_trim();
            if (trim == 6'(expected))
                exact_results++;
            check(trim_acceptable(trim),
                  $sformatf("trim %0d, ideal %0d, scale %.3f", trim, expected, ring_scale));
        end

        // Code follows the input one cycle later
        repeat (12) begin
            code_before = code_in;
            @(posedge clk_ref);
            #1;
            check(dac_code == code_before, "dac_code does not follow code_in");
            check(cal_done && !ring_en, "done state lost");
            code_in = 5'($urandom(seed));
        end
    endtask

    // ------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------

    initial begin

        // Search over process scales, from too fast at trim 0 to too slow at 63
        fixed_period = 0.0;
        for (int run = 0; run < 24; run++) begin
            ring_scale    = 0.85 + 0.026 * run;
            ring_start_ns = 0.1 + 0.37 * (run % 7);
            calibrate(1.0 + 0.77 * run, 1'b1);
        end

        ring_scale = 0.80;
        calibrate(7.0, 1'b1);
        check(trim == 6'd0, "fast ring does not end at trim 0");
        ring_scale = 1.60;
        calibrate(13.0, 1'b1);
        check(trim == 6'd63, "slow ring does not end at trim 63");

        // Reset pulses shorter than a cycle during every phase
        fixed_period = 0.0;
        ring_scale   = 1.0;
        foreach (interrupt_list[i]) begin
            rst_n = 1'b0;
            repeat (2) @(posedge clk_ref);
            #4 rst_n = 1'b1;
            repeat (interrupt_list[i]) @(posedge clk_ref);
            #3 rst_n = 1'b0;
            #3 rst_n = 1'b1;
            #0.5;
            check(trim == 6'b100000 && dac_code == 5'd0 && !cal_done && !ring_en,
                  $sformatf("short reset after %0d cycles", interrupt_list[i]));
            calibrate(5.0, 1'b1);
        end

        // Known periods at several window phases
        foreach (period_list[i]) begin
            fixed_period = period_list[i];
            for (int phase = 0; phase < 8; phase++) begin
                ring_start_ns = 0.1 + fixed_period * phase / 8.0;
                calibrate(2.0 + 2.0 * phase, 1'b0);
            end
        end

        $display("note: %0d window counts checked, %0d searches on the ideal code",
                 count_checks, exact_results);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
