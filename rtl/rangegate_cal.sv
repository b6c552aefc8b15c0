// ----------------------------------------------------------------
// rangegate_cal.sv
// Successive-approximation trim search on the replica ring
// ----------------------------------------------------------------

`timescale 1ps / 1ps

module rangegate_cal #(
    parameter int TARGET_COUNT = 242,
    parameter int COUNT_WIDTH  = 9
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       ring_clk,
    input  logic [4:0] code_in,
    output logic [5:0] trim,
    output logic       ring_en,
    output logic [4:0] dac_code,
    output logic       cal_done
);

    // ------------------------------------------------------------
    // Sequence lengths in reference cycles
    // ------------------------------------------------------------

    localparam int SETTLE_CYCLES  = 8;
    localparam int WINDOW_CYCLES  = 20;
    localparam int BIT_CYCLES     = SETTLE_CYCLES + WINDOW_CYCLES + 1;
    localparam int RELEASE_CYCLES = 6;
    localparam int START_CYCLES   = 8;
    localparam int SUM_WIDTH      = COUNT_WIDTH + 1;
    localparam int COUNT_MAX      = (1 << COUNT_WIDTH) - 1;

    typedef enum logic [1:0] {
        SEARCH,
        RELEASE,
        DONE,
        START
    } state_t;

    state_t           state;
    logic [4:0]       step;
    logic [2:0]       bit_index;
    logic             window_ref;
    logic             rst_meta_n;
    logic             rst_sync_n;
    logic             req_meta;
    logic             req_sync;
    logic             req_last;
    logic [1:0]       done_age;
    logic [COUNT_WIDTH-1:0] rise_count;
    logic [COUNT_WIDTH-1:0] fall_count;
    logic [SUM_WIDTH-1:0]   period_count;

    // ------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // ------------------------------------------------------------
    // Recalibration request
    // ------------------------------------------------------------

    // A rising request is taken only after two cycles of DONE, so a request
    // raised just before CAL_DONE is dropped rather than cutting CAL_DONE
    // to a one-cycle pulse.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            req_last <= 1'b0;
        end else begin
            req_meta <= cal_req;
            req_sync <= req_meta;
            req_last <= req_sync;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)
            done_age <= 2'd0;
        else if (state != DONE)
            done_age <= 2'd0;
        else if (done_age != 2'd3)
            done_age <= done_age + 2'd1;
    end

    wire request = (state == DONE) && (done_age >= 2'd2) && req_sync && !req_last;

    // ------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------

    wire last_step    = (step == 5'(BIT_CYCLES - 1));
    wire last_bit     = (bit_index == 3'd0);
    wire last_release = (step == 5'(RELEASE_CYCLES - 1));
    wire last_start   = (step == 5'(START_CYCLES - 1));
    wire search_ends  = (state == SEARCH) && last_step && last_bit;
    wire release_ends = (state == RELEASE) && last_release;

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= SEARCH;
            step      <= 5'd0;
            bit_index <= 3'd5;
        end else begin
            case (state)
                SEARCH: begin
                    step <= last_step ? 5'd0 : step + 5'd1;
                    if (last_step) begin
                        if (last_bit)
                            state <= RELEASE;
                        else
                            bit_index <= bit_index - 3'd1;
                    end
                end
                RELEASE: begin
                    step <= step + 5'd1;
                    if (last_release) begin
                        state <= DONE;
                        step  <= 5'd0;
                    end
                end
                START: begin
                    step <= last_start ? 5'd0 : step + 5'd1;
                    if (last_start)
                        state <= SEARCH;
                end
                default: begin
                    step      <= 5'd0;
                    bit_index <= 3'd5;
                    if (request)
                        state <= START;
                end
            endcase
        end
    end

    // Open the window for steps SETTLE_CYCLES to BIT_CYCLES - 2, so the
    // decision step that follows reads counters that have stopped.
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)
            window_ref <= 1'b0;
        else
            window_ref <= (state == SEARCH) &&
                          (step >= 5'(SETTLE_CYCLES - 1)) &&
                          (step <= 5'(BIT_CYCLES - 3));
    end

    // The ring enable samples the first synchroniser stage so that the
    // ring runs one cycle before the sequencer leaves reset. That gives
    // the first bit its full eight settle cycles within the 182-cycle
    // budget. A late resolution only shortens that first settle by one.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ring_en <= 1'b0;
        else
            ring_en <= rst_meta_n && (!rst_sync_n || request || (state == START) ||
                                      ((state == SEARCH) && !search_ends));
    end

    // ------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------

    assign period_count = SUM_WIDTH'(rise_count) + SUM_WIDTH'(fall_count);

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            trim <= 6'b100000;
        end else if (request) begin
            trim <= 6'b100000;
        end else if ((state == SEARCH) && last_step) begin
            if (period_count > SUM_WIDTH'(TARGET_COUNT))
                trim[bit_index] <= 1'b0;
            if (!last_bit)
                trim[bit_index - 3'd1] <= 1'b1;
        end
    end

    // ------------------------------------------------------------
    // Outputs after calibration
    // ------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            cal_done <= 1'b0;
            dac_code <= 5'd0;
        end else if (request) begin
            cal_done <= 1'b0;
            dac_code <= 5'd0;
        end else if (release_ends || (state == DONE)) begin
            cal_done <= 1'b1;
            dac_code <= code_in;
        end
    end

    // ------------------------------------------------------------
    // Period counters
    // ------------------------------------------------------------

    // Each counter brings the window in through its own two flip-flops on
    // its own edge, so the two counted edge sets interleave and their sum
    // resolves half a ring period.
    rangegate_edge_counter #(
        .WIDTH (COUNT_WIDTH)
    ) rise_counter (
        .clk    (ring_clk),
        .rst_n  (rst_sync_n),
        .window (window_ref),
        .count  (rise_count)
    );

    rangegate_edge_counter #(
        .WIDTH (COUNT_WIDTH)
    ) fall_counter (
        .clk    (~ring_clk),
        .rst_n  (rst_sync_n),
        .window (window_ref),
        .count  (fall_count)
    );

endmodule

// ----------------------------------------------------------------
// Window synchroniser and saturating edge counter
// ----------------------------------------------------------------

module rangegate_edge_counter #(
    parameter int WIDTH = 9
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             window,
    output logic [WIDTH-1:0] count
);

    logic window_meta;
    logic window_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
        end
    end

    // Clear on the edge before the first counted one, and hold the count
    // after the window until the next one opens.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (window_meta && !window_sync)
            count <= '0;
        else if (window_sync && (count != '1))
            count <= count + 1'b1;
    end

endmodule
