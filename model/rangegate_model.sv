// ----------------------------------------------------------------
// rangegate_model.sv
// Real-number model of the range-gate analog core
// ----------------------------------------------------------------

`timescale 1ns / 1fs

module rangegate_model #(
    parameter int SEED = 1
) (
    input  logic       trig,
    input  logic [5:0] trim,
    input  logic [4:0] code,
    input  logic       ring_en,
    output logic       out,
    output logic       ring_clk
);

    // ------------------------------------------------------------
    // Parameters, one set per corner, from the fit
    // ------------------------------------------------------------

    real fixed_ns;       // t_f, restoring stages and buffers
    real charge_fc;      // Q, ramp charge of both cells
    real unit_ua;        // I_u, one code DAC unit at trim 0
    real base_units;     // B, units always on
    real trim_exponent;  // compression of the trim law at VSTARVE
    real overhead_ns;    // E, ring period less the chain's code-0 delay
    real rise_ns;        // trigger rise to output rise
    real jitter_ps;      // sigma of the chain delay, estimate from .noise
    real ring_scale;     // ring cell delay over chain cell delay (mismatch)

    // Code weights in units, binary as drawn. The mismatch records move
    // them by hierarchical assignment.
    real weight [5] = '{1.0, 2.0, 4.0, 8.0, 16.0};

    integer seed = SEED;

    // Names are read into vectors, as Icarus scans no strings.
    task automatic load_params(input reg [8*256-1:0] path);
        integer         file, status, found;
        reg [8*256-1:0] line;
        reg [8*32-1:0]  name;
        real            value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rangegate_model: cannot open %0s", path);
        found = 0;
        while ($fgets(line, file) != 0) begin
            name = "";
            status = $sscanf(line, "%s %f", name, value);
            if (status <= 0 || name == "#")
                continue;
            if (status != 2)
                $fatal(1, "rangegate_model: %0s: unreadable line: %0s", path, line);
            case (name)
                "fixed_ns":    begin fixed_ns    = value; found++; end
                "charge_fc":   begin charge_fc   = value; found++; end
                "unit_ua":     begin unit_ua     = value; found++; end
                "base_units":  begin base_units  = value; found++; end
                "trim_exponent": begin trim_exponent = value; found++; end
                "overhead_ns": begin overhead_ns = value; found++; end
                "rise_ns":     begin rise_ns     = value; found++; end
                "jitter_ps":   begin jitter_ps   = value; found++; end
                "ring_scale":  begin ring_scale  = value; found++; end
                default: $fatal(1, "rangegate_model: %0s: unknown parameter %0s", path, name);
            endcase
        end
        $fclose(file);
        if (found != 9)
            $fatal(1, "rangegate_model: %0s: %0d of 9 parameters", path, found);
    endtask

    initial begin
        reg [8*256-1:0] path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "rangegate_model: no +params=FILE");
        load_params(path);
    end

    // ------------------------------------------------------------
    // Delay law
    // ------------------------------------------------------------

    // g(t): the ratio mirror's (188 + t) / (252 - t), normalised to trim 0
    // and compressed by the fitted exponent
    function automatic real trim_gain(input logic [5:0] t);
        return ((188.0 + t) / (252.0 - t) * 252.0 / 188.0) ** trim_exponent;
    endfunction

    // I = I_u (B + d) g(t), in uA, with d summed from the code's weights
    function automatic real starve_ua(input logic [4:0] d, input logic [5:0] t);
        real units;
        units = base_units;
        for (int k = 0; k < 5; k++)
            if (d[k])
                units += weight[k];
        return unit_ua * units * trim_gain(t);
    endfunction

    // delay = t_f + Q / I, in ns (fC / uA = ns)
    function automatic real delay_ns(input logic [4:0] d, input logic [5:0] t);
        return fixed_ns + charge_fc / starve_ua(d, t);
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------
    // Delay chain
    // ------------------------------------------------------------

    // A rise of the trigger before the output has fallen re-arms the chain
    // and loses that edge, as in the circuit.
    int fire;

    task automatic fall_after(input int ticket, input real wait_ns);
        #(wait_ns);
        if (ticket == fire && trig === 1'b0)
            out = 1'b0;
    endtask

    task automatic rise_after(input int ticket, input real wait_ns);
        #(wait_ns);
        if (ticket == fire)
            out = 1'b1;
    endtask

    initial out = 1'b1;

    always @(negedge trig) begin
        fire++;
        fork
            fall_after(fire, delay_ns(code, trim) + jitter_ps * 1.0e-3 * gauss());
        join_none
    end

    always @(posedge trig) begin
        fire++;
        fork
            rise_after(fire, rise_ns);
        join_none
    end

    // ------------------------------------------------------------
    // Replica ring
    // ------------------------------------------------------------

    // The ring runs at the code applied to the shared bias line, so the
    // calibration holds it at code 0. Each half period is taken at the
    // trim of its own start.
    initial ring_clk = 1'b0;

    always @(posedge ring_en) begin
        while (ring_en === 1'b1) begin
            #((ring_scale * delay_ns(code, trim) + overhead_ns) / 2.0);
            ring_clk = ring_en ? ~ring_clk : 1'b0;
        end
        ring_clk = 1'b0;
    end

endmodule
