// ----------------------------------------------------------------
// rangegate_cal_tb.sv
// Trim search around the real-number model
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module rangegate_cal_tb;

    localparam int  TARGET         = 237;
    localparam real REF_PERIOD     = 20.0;
    localparam real WINDOW_NS      = 20 * REF_PERIOD;
    localparam real GAIN_WINDOW_NS = 6 * REF_PERIOD;
    localparam real GAIN_AIM_NS    = 1.0;
    localparam int  IDLE_CYCLES    = 100;
    localparam int  DONE_CYCLE     = 182;
    localparam int  RELEASE_LEAD   = 6;
    localparam int  ACK_LIMIT      = 4;
    localparam int  RECAL_CYCLES   = 191;
    localparam int  QUIET_CYCLES   = 250;
    localparam real CHARGE_STEP    = 1.05;

    localparam logic [49:0] GAIN_LIMIT = {10'd182, 10'd168, 10'd159, 10'd153, 10'd148};

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'bx;
    logic       cal_req  = 1'b0;
    logic [4:0] code_in  = 5'd0;
    wire        ring_clk;
    wire  [5:0] trim;
    wire        ring_en;
    wire  [4:0] dac_code;
    wire        cal_done;
    wire  [2:0] gain;

    int    seed          = 20261;
    int    failures      = 0;
    int    count_checks  = 0;
    int    searches      = 0;
    int    exact_results = 0;
    int    acknowledges  = 0;
    real   done_rise_ns  = 0.0;
    real   done_fall_ns  = 0.0;
    real   shortest_done = 1.0e9;
    real   nominal_scale;
    real   nominal_charge;
    real   nominal_weight [5];
    real   count_tolerance;
    int    gain_checks   = 0;
    int    gain_exact    = 0;
    int    window_trim_last;
    real   window_count_last;
    string params_file;
    int    interrupt_list[7] = '{1, 5, 20, 40, 176, 181, 200};

    rangegate_cal #(
        .TARGET_COUNT (TARGET),
        .GAIN_LIMIT   (GAIN_LIMIT)
    ) dut (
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

    rangegate_model model (
        .trig     (1'b1),
        .trim     (trim),
        .code     (dac_code),
        .gain     (gain),
        .ring_en  (ring_en),
        .out      (),
        .ring_clk (ring_clk)
    );

    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

    // ------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // A fall of cal_done with rst_n high is the acknowledge of a request
    always @(posedge cal_done)
        done_rise_ns = $realtime;

    always @(negedge cal_done)
        if (rst_n === 1'b1) begin
            acknowledges++;
            done_fall_ns = $realtime;
            if (done_fall_ns - done_rise_ns < shortest_done)
                shortest_done = done_fall_ns - done_rise_ns;
            check(done_fall_ns - done_rise_ns > 3.0 * REF_PERIOD - 1.0,
                  $sformatf("cal_done high for only %.1f ns", done_fall_ns - done_rise_ns));
        end

    // ------------------------------------------------------------
    // Delay law of the model
    // ------------------------------------------------------------

    // The law is read from the model instance, so a hierarchical change of
    // its parameters moves the expected trim too.
    function automatic real ring_period(input int trim_code);
        return model.ring_scale * model.delay_ns(5'd0, 6'(trim_code), 3'd0) + model.overhead_ns;
    endfunction

    function automatic real ideal_count(input int trim_code);
        return 2.0 * WINDOW_NS / ring_period(trim_code);
    endfunction

    // The gain window runs the ring at code 31 and gain 0
    function automatic real ring_period_31(input int trim_code);
        return model.ring_scale * model.delay_ns(5'd31, 6'(trim_code), 3'd0) + model.overhead_ns;
    endfunction

    function automatic real ideal_count_31(input int trim_code);
        return 2.0 * GAIN_WINDOW_NS / ring_period_31(trim_code);
    endfunction

    function automatic int gain_limit(input int k);
        return GAIN_LIMIT[10 * (4 - k) +: 10];
    endfunction

    function automatic int gain_from_count(input int count);
        int g;
        g = 0;
        for (int k = 0; k < 5; k++)
            if (count <= gain_limit(k))
                g++;
        return g;
    endfunction

    // The gain whose code-31 delay lies nearest the aim, at the final trim
    function automatic int nearest_gain(input int trim_code);
        int  best;
        real error;
        real best_error;
        best       = 0;
        best_error = 1.0e9;
        for (int g = 0; g < 6; g++) begin
            error = model.delay_ns(5'd31, 6'(trim_code), 3'(g)) - GAIN_AIM_NS;
            error = error < 0.0 ? -error : error;
            if (error < best_error) begin
                best       = g;
                best_error = error;
            end
        end
        return best;
    endfunction

    function automatic int ideal_trim();
        int best;
        best = 0;
        for (int t = 0; t < 64; t++)
            if (ideal_count(t) <= TARGET)
                best = t;
        return best;
    endfunction

    // One code either side of the ideal answer is allowed only where the
    // ideal count there lies within the count tolerance of the window phase.
    function automatic bit trim_acceptable(input int result);
        bit below;
        bit above;
        if (ideal_count(63) <= TARGET)
            return result == 63;
        if (ideal_count(0) >= TARGET + 1.0)
            return result == 0;
        below = (result == 0)  || (ideal_count(result) < TARGET + count_tolerance);
        above = (result == 63) || (ideal_count(result + 1) > TARGET - count_tolerance);
        return below && above;
    endfunction

    task automatic check_trim(input string label);
        int expected;
        expected = ideal_trim();
        searches++;
        if (trim == 6'(expected))
            exact_results++;
        check(trim_acceptable(trim),
              $sformatf("%s: trim %0d, ideal %0d, counts %.2f and %.2f", label, trim, expected,
                        ideal_count(expected), ideal_count(expected < 63 ? expected + 1 : 63)));
    endtask

    // The gain must follow the thresholds from the gain window's ideal
    // count. A neighbour is allowed only where that count lies within the
    // count tolerance of the threshold between the two. Whether the model
    // puts code 31 nearest the aim at that gain is counted, not failed,
    // because the thresholds come from the transistor-level ring and chain.
    task automatic check_gain(input string label);
        int  expected;
        int  boundary;
        bit  near;
        expected = gain_from_count(int'($floor(window_count_last)));
        boundary = (gain < expected) ? int'(gain) : expected;
        near     = (window_count_last - gain_limit(boundary) <= count_tolerance) &&
                   (gain_limit(boundary) - window_count_last <= count_tolerance);
        gain_checks++;
        if (gain == 3'(nearest_gain(trim)))
            gain_exact++;
        check((^gain !== 1'bx) && (gain == 3'(expected) ||
              ((gain == 3'(expected + 1) || gain == 3'(expected - 1)) && boundary < 5 && near)),
              $sformatf("%s: gain %0d, from the thresholds %0d, count %.2f at trim %0d",
                        label, gain, expected, window_count_last, window_trim_last));
    endtask

    // ------------------------------------------------------------
    // One calibration, from reset or from a request
    // ------------------------------------------------------------

    // Edges are counted from the release of rst_n, or from the rise of
    // cal_req, which the caller must set just before the call.
    task automatic observe(input bit from_request, output int ack_edge, output int done_edge);
        int         edges;
        int         ring_on_edge;
        int         ring_off_edge;
        bit         running;
        logic [4:0] code_before;
        logic [5:0] window_trim;
        logic [5:0] shadow_trim;
        int         shadow_bit;
        int         shadow_gain;
        bit         gain_decided;
        real        start_ns;
        real        ack_ns;
        real        rise_ns;

        start_ns      = $realtime;
        edges         = 0;
        ack_edge      = from_request ? -1 : 0;
        done_edge     = -1;
        ring_on_edge  = -1;
        ring_off_edge = -1;
        shadow_trim   = 6'b100000;
        shadow_bit    = 5;
        shadow_gain   = 0;
        gain_decided  = 1'b0;
        while (done_edge < 0 && edges < 400) begin
            code_before = code_in;
            @(posedge clk_ref);
            edges++;
            #1;
            if (ack_edge < 0 && !cal_done) begin
                ack_edge = edges;
                ack_ns   = $realtime - 1.0 - start_ns;
            end
            running = (ack_edge >= 0);

            if (ring_en && ring_on_edge < 0)
                ring_on_edge = edges;
            if (!ring_en && ring_on_edge >= 0 && ring_off_edge < 0)
                ring_off_edge = edges;
            if (ring_off_edge >= 0)
                check(!ring_en, "ring_en rose again before cal_done");

            if (!running) begin
                check(cal_done && !ring_en && dac_code == code_before,
                      "done state lost before the acknowledge");
            end else if (cal_done) begin
                done_edge = edges;
                rise_ns   = $realtime - 1.0 - start_ns;
                check(dac_code == code_before, "dac_code wrong at cal_done");
            end else begin
                if (dut.state == dut.GAIN)
                    check(dac_code == 5'd31, "dac_code not 31 in the gain window");
                else
                    check(dac_code == 5'd0, "dac_code not 0 during calibration");
                if (dut.state == dut.START || (dut.state == dut.SEARCH && dut.bit_index == 3'd5))
                    check(trim == 6'b100000, "first trial is not 100000");
                if (!gain_decided)
                    check(gain === 3'd0, $sformatf("gain %b before its decision", gain));
            end
            code_in = 5'($urandom(seed));

            // Read the code-31 count late in the cycle of the gain decision
            if (running && dut.state == dut.SEARCH && dut.bit_index == 3'd0 && dut.step == 5'd0) begin
                window_trim_last  = trim;
                window_count_last = ideal_count_31(trim);
                #(REF_PERIOD - 3.0);
                count_checks++;
                check((real'(dut.period_count) - window_count_last <= count_tolerance) &&
                      (window_count_last - real'(dut.period_count) <= count_tolerance),
                      $sformatf("code-31 count %0d against %.3f at period %.4f ns",
                                dut.period_count, window_count_last, ring_period_31(trim)));
                shadow_gain  = gain_from_count(dut.period_count);
                gain_decided = 1'b1;
            end

            // Read the sum late in the decision cycle, as the search does
            if (running && dut.state == dut.SEARCH && dut.last_step) begin
                window_trim = trim;
                #(REF_PERIOD - 3.0);
                count_checks++;
                check((real'(dut.period_count) - ideal_count(window_trim) <= count_tolerance) &&
                      (ideal_count(window_trim) - real'(dut.period_count) <= count_tolerance),
                      $sformatf("count %0d against %.3f at period %.4f ns",
                                dut.period_count, ideal_count(window_trim),
                                ring_period(window_trim)));

                if (dut.period_count > TARGET)
                    shadow_trim[shadow_bit] = 1'b0;
                if (shadow_bit > 0)
                    shadow_trim[shadow_bit - 1] = 1'b1;
                shadow_bit--;
            end
        end

        check(done_edge > 0, "cal_done never rose");
        check(!ring_en, "ring_en high at cal_done");
        check(trim == shadow_trim,
              $sformatf("trim %0d against %0d from the same counts", trim, shadow_trim));
        check(gain_decided && gain === 3'(shadow_gain),
              $sformatf("gain %b against %0d from the same count", gain, shadow_gain));
        // Times from the request, whose phase moves them by up to one cycle
        if (from_request) begin
            check(ack_edge > 0 && ack_ns <= ACK_LIMIT * REF_PERIOD,
                  $sformatf("acknowledge %.1f ns after the request", ack_ns));
            check(rise_ns >= (RECAL_CYCLES - 1) * REF_PERIOD && rise_ns <= RECAL_CYCLES * REF_PERIOD,
                  $sformatf("cal_done %.1f ns after the request", rise_ns));
            check(ring_on_edge == ack_edge,
                  $sformatf("ring_en set at cycle %0d, acknowledge at %0d", ring_on_edge, ack_edge));
        end else begin
            check(done_edge == DONE_CYCLE, $sformatf("cal_done at cycle %0d", done_edge));
            check(ring_on_edge == 2, $sformatf("ring_en set at cycle %0d", ring_on_edge));
        end
        check(ring_off_edge == done_edge - RELEASE_LEAD,
              $sformatf("ring_en cleared at cycle %0d, cal_done at %0d", ring_off_edge, done_edge));
    endtask

    task automatic start_reset(input real release_offset);
        rst_n = 1'b0;
        #0.2;
        check(trim == 6'b100000 && dac_code == 5'd0 && !cal_done && !ring_en,
              "reset not asserted at once");
        code_in = 5'($urandom(seed));
        repeat (3) @(posedge clk_ref);
        #(release_offset);
        rst_n = 1'b1;
    endtask

    task automatic calibrate(input real release_offset);
        int ack_edge;
        int done_edge;
        start_reset(release_offset);
        observe(1'b0, ack_edge, done_edge);
    endtask

    // Raise cal_req at a phase of the reference cycle and follow the rerun
    task automatic recalibrate(input real phase, output int ack_edge, output int done_edge);
        @(posedge clk_ref);
        #(phase);
        cal_req = 1'b1;
        observe(1'b1, ack_edge, done_edge);
    endtask

    task automatic follow_code(input int cycles);
        logic [4:0] code_before;
        repeat (cycles) begin
            code_before = code_in;
            @(posedge clk_ref);
            #1;
            check(dac_code == code_before, "dac_code does not follow code_in");
            check(cal_done && !ring_en, "done state lost");
            code_in = 5'($urandom(seed));
        end
    endtask

    // After cal_done the search's clock must stay stopped, with every
    // register behind the gate held, while the code still reaches dac_code.
    task automatic check_gate_idle(input string label);
        int          gated_edges;
        logic [21:0] held;
        logic [4:0]  code_before;
        held        = {dut.state, dut.step, dut.bit_index, dut.trim, dut.gain,
                       dut.window_ref, dut.ring_en};
        gated_edges = 0;
        fork
            begin : watch
                forever begin
                    @(posedge dut.search_clk);
                    gated_edges++;
                end
            end
            repeat (IDLE_CYCLES) begin
                code_before = code_in;
                @(posedge clk_ref);
                #1;
                check(dac_code == code_before, $sformatf("%s: dac_code does not follow code_in", label));
                check({dut.state, dut.step, dut.bit_index, dut.trim, dut.gain,
                       dut.window_ref, dut.ring_en} === held,
                      $sformatf("%s: a gated register moved", label));
                code_in = 5'($urandom(seed));
            end
        join_any
        disable watch;
        check(gated_edges == 0, $sformatf("%s: %0d edges of the gated clock after cal_done",
                                          label, gated_edges));
    endtask

    // Scale the code weights so that the ideal code-31 count of the gain
    // window lands on threshold k. The trim does not move with them.
    task automatic place_on_threshold(input int k);
        int  window_trim;
        real period;
        real unit_current;
        real switched;
        window_trim  = ideal_trim() | 1;
        period       = 2.0 * GAIN_WINDOW_NS / gain_limit(k);
        unit_current = model.starve_ua(5'd0, 6'(window_trim), 3'd0) / model.base_units;
        switched     = model.charge_fc /
                       ((period - model.overhead_ns) / model.ring_scale - model.fixed_ns) /
                       unit_current - model.base_units;
        foreach (nominal_weight[i])
            model.weight[i] = nominal_weight[i] * switched / 31.0;
    endtask

    // No acknowledge and no ring for a while, with cal_done held
    task automatic expect_quiet(input int cycles, input string label);
        int acknowledged;
        acknowledged = acknowledges;
        repeat (cycles) begin
            @(posedge clk_ref);
            #1;
            check(cal_done && !ring_en, $sformatf("%s: done state lost", label));
        end
        check(acknowledges == acknowledged, $sformatf("%s: request taken", label));
    endtask

    task automatic lower_request(input int cycles);
        @(posedge clk_ref);
        #3;
        cal_req = 1'b0;
        repeat (cycles) @(posedge clk_ref);
    endtask

    // ------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------

    initial begin
        int  ack_edge;
        int  done_edge;
        int  acknowledged;
        int  ack_shortest;
        int  ack_longest;
        int  done_shortest;
        int  done_longest;
        int  taken;
        int  trim_before;
        real fast_scale;
        real slow_scale;
        real raise_ns;
        real release_ns;
        real done_ns;

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "rangegate_cal_tb: no +params=FILE");

        // Parameters are read at time 0
        #1;
        nominal_scale   = model.ring_scale;
        nominal_charge  = model.charge_fc;
        foreach (nominal_weight[i])
            nominal_weight[i] = model.weight[i];
        count_tolerance = 1.0 + (1.0 - 2.0 * model.ring_duty < 0.0 ? 2.0 * model.ring_duty - 1.0
                                                                   : 1.0 - 2.0 * model.ring_duty);
        $display("note: %s, ring period %.4f ns at trim 0 and %.4f ns at trim 63, ideal trim %0d",
                 params_file, ring_period(0), ring_period(63), ideal_trim());
        $display("note: code-31 count %.2f at trim %0d, nearest gain %0d, count tolerance %.3f",
                 ideal_count_31(ideal_trim() | 1), ideal_trim() | 1, nearest_gain(ideal_trim()),
                 count_tolerance);

        // ---------------------------------------------------- reset calibration
        calibrate(3.0);
        check_trim("reset");
        check_gain("reset");
        $display("note: gain %0d, code 31 %.4f ns", gain, model.delay_ns(5'd31, trim, gain));
        check_gate_idle("after reset");
        follow_code(12);

        // ---------------------------------------------------- count on a gain threshold
        for (int k = 0; k < 5; k++) begin
            place_on_threshold(k);
            calibrate(2.0 + 3.7 * k);
            check_trim($sformatf("threshold %0d", k));
            check((^gain !== 1'bx) && (gain == 3'(k) || gain == 3'(k + 1)),
                  $sformatf("count %.2f on threshold %0d (%0d) gives gain %b",
                            window_count_last, k, gain_limit(k), gain));
        end
        foreach (nominal_weight[i])
            model.weight[i] = nominal_weight[i];

        // ---------------------------------------------------- ring scale sweep
        // Spreads the bracket and the window phase over the set's own law
        for (int run = 0; run < 16; run++) begin
            model.ring_scale = nominal_scale * (0.94 + 0.008 * run);
            calibrate(1.0 + 1.13 * run);
            check_trim($sformatf("scale %.3f", model.ring_scale));
        end

        // ---------------------------------------------------- target outside the trim range
        fast_scale = 0.98 * (2.0 * WINDOW_NS / (TARGET + 2) - model.overhead_ns) /
                     model.delay_ns(5'd0, 6'd0, 3'd0);
        slow_scale = 1.02 * (2.0 * WINDOW_NS / (TARGET - 2) - model.overhead_ns) /
                     model.delay_ns(5'd0, 6'd63, 3'd0);
        model.ring_scale = fast_scale;
        calibrate(7.0);
        check(trim == 6'd0, "fast ring does not end at trim 0");
        model.ring_scale = slow_scale;
        calibrate(13.0);
        check(trim == 6'd63, "slow ring does not end at trim 63");
        model.ring_scale = nominal_scale;

        // ---------------------------------------------------- short resets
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
            calibrate(5.0);
            check_trim("after a short reset");
            check_gain("after a short reset");
        end

        // ---------------------------------------------------- recalibration after a temperature step
        ack_shortest  = 1000;
        ack_longest   = 0;
        done_shortest = 1000;
        done_longest  = 0;
        calibrate(5.0);
        check_trim("before the charge step");
        follow_code(10);
        model.charge_fc = nominal_charge * CHARGE_STEP;
        for (int phase = 0; phase < 4; phase++) begin
            trim_before = trim;
            recalibrate(2.0 + 4.5 * phase, ack_edge, done_edge);
            check_trim($sformatf("recalibration at phase %0d", phase));
            check_gain($sformatf("recalibration at phase %0d", phase));
            if (phase == 0)
                check_gate_idle("after a recalibration");
            if (phase == 0)
                $display("note: trim %0d before and %0d after the charge step of %.0f%%, ideal %0d",
                         trim_before, trim, 100.0 * (CHARGE_STEP - 1.0), ideal_trim());
            ack_shortest  = ack_edge < ack_shortest ? ack_edge : ack_shortest;
            ack_longest   = ack_edge > ack_longest ? ack_edge : ack_longest;
            done_shortest = done_edge < done_shortest ? done_edge : done_shortest;
            done_longest  = done_edge > done_longest ? done_edge : done_longest;

            // A held request gives one recalibration
            follow_code(6);
            expect_quiet(QUIET_CYCLES, "held request");
            lower_request(2);
            model.charge_fc = (phase % 2) ? nominal_charge * CHARGE_STEP : nominal_charge;
        end
        $display("note: acknowledge %0d to %0d cycles and cal_done %0d to %0d cycles after the request",
                 ack_shortest, ack_longest, done_shortest, done_longest);
        model.charge_fc = nominal_charge;

        // ---------------------------------------------------- request during a recalibration
        @(posedge clk_ref);
        #9 cal_req = 1'b1;
        fork
            observe(1'b1, ack_edge, done_edge);
            begin
                wait (cal_done === 1'b0);
                lower_request(2);
                repeat (60) @(posedge clk_ref);
                #4 cal_req = 1'b1;
            end
        join
        check_trim("request during recalibration");
        expect_quiet(QUIET_CYCLES, "request during recalibration");
        lower_request(2);

        // ---------------------------------------------------- request held from cycle 100 of reset
        start_reset(4.0);
        fork
            observe(1'b0, ack_edge, done_edge);
            begin
                repeat (100) @(posedge clk_ref);
                #6 cal_req = 1'b1;
            end
        join
        check_trim("request held from reset");
        expect_quiet(QUIET_CYCLES, "request held from reset");
        lower_request(2);
        recalibrate(11.0, ack_edge, done_edge);
        check_trim("request raised again");
        lower_request(2);

        // ---------------------------------------------------- request around the rise of cal_done
        // Rises from 4 cycles before to 2 cycles after, in 5 ns steps. A
        // rise on the very edge of cal_done may go either way.
        taken = 0;
        for (int offset = -16; offset <= 8; offset++) begin
            @(posedge clk_ref);
            release_ns = $realtime + 3.0 * REF_PERIOD + 5.0;
            done_ns    = release_ns - 5.0 + DONE_CYCLE * REF_PERIOD;
            raise_ns   = done_ns + 5.0 * offset;
            acknowledged = acknowledges;
            start_reset(5.0);
            fork
                observe(1'b0, ack_edge, done_edge);
                begin
                    #(raise_ns - $realtime);
                    cal_req = 1'b1;
                end
            join
            check(done_rise_ns > done_ns - 0.01 && done_rise_ns < done_ns + 0.01,
                  $sformatf("cal_done rose at %.3f ns, not at %.3f ns", done_rise_ns, done_ns));
            wait (cal_req === 1'b1);
            repeat (ACK_LIMIT + 2) @(posedge clk_ref);
            #1;
            if (acknowledges == acknowledged) begin
                check(offset <= 0, $sformatf("request %0d ns after cal_done not taken", 5 * offset));
                expect_quiet(QUIET_CYCLES, "request before cal_done");
            end else begin
                taken++;
                check(offset >= 0, $sformatf("request %0d ns before cal_done taken", -5 * offset));
                check(acknowledges == acknowledged + 1, "request taken twice");
                check(done_fall_ns - raise_ns <= ACK_LIMIT * REF_PERIOD,
                      $sformatf("acknowledge %.1f ns after the request", done_fall_ns - raise_ns));
                wait (cal_done === 1'b1);
                check(done_rise_ns - raise_ns >= (RECAL_CYCLES - 1) * REF_PERIOD - 0.01 &&
                      done_rise_ns - raise_ns <= RECAL_CYCLES * REF_PERIOD + 0.01,
                      $sformatf("cal_done %.1f ns after the request", done_rise_ns - raise_ns));
                #1;
                check_trim("request after cal_done");
                expect_quiet(QUIET_CYCLES, "request after cal_done");
            end
            lower_request(2);
        end
        $display("note: %0d of 25 requests from 80 ns before to 40 ns after cal_done taken",
                 taken);
        $display("note: shortest cal_done before an acknowledge %.0f cycles",
                 shortest_done / REF_PERIOD);

        // ---------------------------------------------------- reset during a recalibration
        // The request is held through reset and must not start a second run.
        @(posedge clk_ref);
        #5 cal_req = 1'b1;
        repeat (50) @(posedge clk_ref);
        #1;
        check(!cal_done && ring_en, "no recalibration under way");
        #6 rst_n = 1'b0;
        #0.5;
        check(trim == 6'b100000 && dac_code == 5'd0 && !cal_done && !ring_en,
              "reset during recalibration");
        calibrate(5.0);
        check_trim("after reset during recalibration");
        expect_quiet(QUIET_CYCLES, "request held through reset");
        lower_request(2);

        $display("note: %0d window counts checked, %0d of %0d searches on the ideal code",
                 count_checks, exact_results, searches);
        $display("note: %0d of %0d gains on the model's nearest code-31 delay", gain_exact, gain_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
