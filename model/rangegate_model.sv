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
    input  logic [2:0] gain,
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

    // RING_CLK's share high, measured at ss_cold on a 3.387 ns period
    real ring_duty = 0.443;

    // Code weights in units, binary as drawn. The mismatch records move
    // them by hierarchical assignment.
    real weight [5] = '{1.0, 2.0, 4.0, 8.0, 16.0};

    integer seed = SEED;

    // ------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------

    localparam int PARAM_COUNT = 9;

    // Names are read into vectors, as Icarus scans no strings. Each name
    // sets its own bit, so a name left out or given twice is refused.
    function automatic int param_index(input reg [8*32-1:0] name);
        case (name)
            "fixed_ns":      return 0;
            "charge_fc":     return 1;
            "unit_ua":       return 2;
            "base_units":    return 3;
            "trim_exponent": return 4;
            "overhead_ns":   return 5;
            "rise_ns":       return 6;
            "jitter_ps":     return 7;
            "ring_scale":    return 8;
            default:         return -1;
        endcase
    endfunction

    function automatic reg [8*32-1:0] param_name(input int index);
        case (index)
            0:       return "fixed_ns";
            1:       return "charge_fc";
            2:       return "unit_ua";
            3:       return "base_units";
            4:       return "trim_exponent";
            5:       return "overhead_ns";
            6:       return "rise_ns";
            7:       return "jitter_ps";
            default: return "ring_scale";
        endcase
    endfunction

    task automatic load_params(input reg [8*256-1:0] path);
        integer               file, status, index;
        reg [8*256-1:0]       line;
        reg [8*32-1:0]        name;
        reg [PARAM_COUNT-1:0] found;
        string                missing;
        real                  value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rangegate_model: cannot open %0s", path);
        found = '0;
        while ($fgets(line, file) != 0) begin
            name = "";
            status = $sscanf(line, "%s %f", name, value);
            if (status <= 0 || name == "#")
                continue;
            if (status != 2)
                $fatal(1, "rangegate_model: %0s: unreadable line: %0s", path, line);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "rangegate_model: %0s: unknown parameter %0s", path, name);
            if (found[index])
                $fatal(1, "rangegate_model: %0s: parameter %0s given twice", path, name);
            found[index] = 1'b1;
            case (index)
                0: fixed_ns      = value;
                1: charge_fc     = value;
                2: unit_ua       = value;
                3: base_units    = value;
                4: trim_exponent = value;
                5: overhead_ns   = value;
                6: rise_ns       = value;
                7: jitter_ps     = value;
                8: ring_scale    = value;
            endcase
        end
        $fclose(file);
        if (found != '1) begin
            missing = "";
            for (int k = 0; k < PARAM_COUNT; k++)
                if (!found[k])
                    missing = {missing, " ", $sformatf("%0s", param_name(k))};
            $fatal(1, "rangegate_model: %0s: parameter missing:%0s", path, missing);
        end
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

    // I = I_u (B + d (1 + G / 8)) g(t), in uA, with d summed from the
    // code's weights. The gain scales the switched units alone.
    function automatic real starve_ua(input logic [4:0] d, input logic [5:0] t, input logic [2:0] g);
        real units;
        units = 0.0;
        for (int k = 0; k < 5; k++)
            if (d[k])
                units += weight[k];
        return unit_ua * (base_units + units * (1.0 + g / 8.0)) * trim_gain(t);
    endfunction

    // delay = t_f + Q / I, in ns (fC / uA = ns)
    function automatic real delay_ns(input logic [4:0] d, input logic [5:0] t, input logic [2:0] g);
        return fixed_ns + charge_fc / starve_ua(d, t, g);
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
            fall_after(fire, delay_ns(code, trim, gain) + jitter_ps * 1.0e-3 * gauss());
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

    // The ring runs at the code and gain applied to the shared bias line, so
    // the calibration holds it at code 0 outside the gain window. Each phase
    // is taken at the trim of its own start, high for ring_duty of the
    // period.
    initial ring_clk = 1'b0;

    function automatic real ring_period_ns();
        return ring_scale * delay_ns(code, trim, gain) + overhead_ns;
    endfunction

    always @(posedge ring_en) begin
        while (ring_en === 1'b1) begin
            if (ring_clk)
                #(ring_duty * ring_period_ns());
            else
                #((1.0 - ring_duty) * ring_period_ns());
            ring_clk = ring_en ? ~ring_clk : 1'b0;
        end
        ring_clk = 1'b0;
    end

endmodule
