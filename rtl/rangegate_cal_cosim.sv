// ----------------------------------------------------------------
// rangegate_cal_cosim.sv
// Single-vector wrapper of the trim search for d_cosim
// ----------------------------------------------------------------

// The shim ticks at this module's time unit, so keep it at 1 ps or the
// reference and ring edges are moved onto a coarse grid.
`timescale 1ps / 1ps

module rangegate_cal_cosim (
    input  logic [8:0]  inputs,
    output logic [15:0] outputs
);

    // Vector bits run from the most significant down, in the order of the
    // d_cosim instance's pins.
    logic       clk_ref;
    logic       rst_n;
    logic       cal_req;
    logic       ring_clk;
    logic [4:0] code_in;
    logic [5:0] trim;
    logic       ring_en;
    logic [4:0] dac_code;
    logic       cal_done;
    logic [2:0] gain;

    assign {clk_ref, rst_n, cal_req, ring_clk, code_in} = inputs;
    assign outputs = {trim, ring_en, dac_code, cal_done, gain};

    rangegate_cal calibration (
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

endmodule
