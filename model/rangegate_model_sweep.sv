// ----------------------------------------------------------------
// rangegate_model_sweep.sv
// Model delay at every code and one trim
// ----------------------------------------------------------------

`timescale 1ns / 1fs

module rangegate_model_sweep;

    logic       trig = 1'b1;
    logic [5:0] trim;
    logic [4:0] code = '0;
    logic       out;
    logic       ring_clk;

    real fall_at;
    int  trim_value;

    rangegate_model model (
        .trig     (trig),
        .trim     (trim),
        .code     (code),
        .gain     (3'd0),
        .ring_en  (1'b0),
        .out      (out),
        .ring_clk (ring_clk)
    );

    // Jitter is zeroed so each printed delay is the law's own.
    initial begin
        if (!$value$plusargs("trim=%d", trim_value))
            $fatal(1, "rangegate_model_sweep: no +trim=N");
        trim = 6'(trim_value);
        #1;
        model.jitter_ps = 0.0;

        for (int d = 0; d < 32; d++) begin
            code = 5'(d);
            #20;
            trig = 1'b0;
            fall_at = $realtime;
            @(negedge out);
            $display("code %0d %.6f", d, $realtime - fall_at);
            #10;
            trig = 1'b1;
            #10;
        end
        $finish;
    end

endmodule
