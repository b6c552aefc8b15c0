// ----------------------------------------------------------------
// rangegate_records_tb.sv
// Calibration and code sweep of many mismatch samples
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module rangegate_records_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       trig    = 1'b1;
    logic [4:0] code_in = '0;
    logic [5:0] trim;
    logic [4:0] dac_code;
    logic [2:0] gain;
    logic       ring_en;
    logic       ring_clk;
    logic       cal_done;
    logic       out;

    always #10 clk_ref = ~clk_ref;

    rangegate_cal calibration (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .cal_req  (1'b0),
        .ring_clk (ring_clk),
        .code_in  (code_in),
        .trim     (trim),
        .ring_en  (ring_en),
        .dac_code (dac_code),
        .cal_done (cal_done),
        .gain     (gain)
    );

    rangegate_model model (
        .trig     (trig),
        .trim     (trim),
        .code     (dac_code),
        .gain     (gain),
        .ring_en  (ring_en),
        .out      (out),
        .ring_clk (ring_clk)
    );

    // ------------------------------------------------------------
    // One line of the sample table per run
    // ------------------------------------------------------------

    // Columns: sample number, charge scale, ring scale, then the five
    // code weights in units.
    reg [8*256-1:0] table_path;
    integer         table_file, status, number, cycles;
    real            charge_scale, ring_scale, charge_fc;
    real            w0, w1, w2, w3, w4;
    real            fall_at, delay_ns;

    initial begin
        if (!$value$plusargs("samples=%s", table_path))
            $fatal(1, "rangegate_records_tb: no +samples=FILE");
        table_file = $fopen(table_path, "r");
        if (table_file == 0)
            $fatal(1, "rangegate_records_tb: cannot open %0s", table_path);

        // jitter off, so each delay is the sample's own
        #1;
        model.jitter_ps = 0.0;
        charge_fc = model.charge_fc;

        forever begin
            status = $fscanf(table_file, "%d %f %f %f %f %f %f %f\n", number, charge_scale, ring_scale,
                             w0, w1, w2, w3, w4);
            if (status != 8)
                break;
            model.charge_fc  = charge_fc * charge_scale;
            model.ring_scale = ring_scale;
            model.weight     = '{w0, w1, w2, w3, w4};

            // reset and calibrate
            code_in = '0;
            rst_n = 1'b0;
            repeat (10) @(posedge clk_ref);
            #3 rst_n = 1'b1;
            cycles = 0;
            while (!cal_done && cycles < 400) begin
                @(posedge clk_ref);
                cycles++;
            end
            if (!cal_done)
                $fatal(1, "rangegate_records_tb: sample %0d: no cal_done after 400 cycles", number);

            $write("sample %0d trim %0d cycles %0d delays", number, trim, cycles);
            for (int d = 0; d < 32; d++) begin
                code_in = 5'(d);
                repeat (3) @(posedge clk_ref);
                #5 trig = 1'b0;
                fall_at = $realtime;
                fork : wait_fall
                    @(negedge out);
                    #20 $fatal(1, "rangegate_records_tb: sample %0d code %0d: no output edge", number, d);
                join_any
                disable wait_fall;
                delay_ns = $realtime - fall_at;
                $write(" %.5f", delay_ns);
                #10 trig = 1'b1;
            end
            $write("\n");
        end
        $fclose(table_file);
        $display("records done");
        $finish;
    end

endmodule
