// ----------------------------------------------------------------
// rangegate_cal.sv
// Successive-approximation trim search and gain choice
// ----------------------------------------------------------------

`timescale 1ps / 1ps

module rangegate_cal #(
    parameter int          TARGET_COUNT = 237,
    parameter int          COUNT_WIDTH  = 9,
    // Gain thresholds on the code-31 count, GAIN_LIMIT[0] in the top field
    // and falling from there. The gain is the number of them that the count
    // lies at or below, so set them again from the ring's measured period.
    parameter logic [49:0] GAIN_LIMIT   = {10'd182, 10'd168, 10'd159, 10'd153, 10'd148}
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       ring_clk,
    input  logic [4:0] code_in,
    output logic [5:0] trim,
    output logic       ring_en,
    output logic [4:0] dac_code,
    output logic       cal_done,
    output logic [2:0] gain
);

    // ------------------------------------------------------------
    // Sequence lengths in reference cycles
    // ------------------------------------------------------------

    localparam int SETTLE_CYCLES      = 8;
    localparam int WINDOW_CYCLES      = 20;
    localparam int GAIN_SETTLE_CYCLES = 1;
    localparam int GAIN_WINDOW_CYCLES = 6;
    localparam int GAIN_CYCLES        = GAIN_SETTLE_CYCLES + GAIN_WINDOW_CYCLES;
    localparam int RELEASE_CYCLES     = 6;
    localparam int START_CYCLES       = 8;
    localparam int GAIN_STEPS         = 5;
    localparam int SUM_WIDTH          = COUNT_WIDTH + 1;

    typedef enum logic [2:0] {
        SEARCH,
        GAIN,
        RELEASE,
        DONE,
        START
    } state_t;

    state_t                 state;
    logic [4:0]             step;
    logic [2:0]             bit_index;
    logic                   window_ref;
    logic                   rst_meta_n;
    logic                   rst_sync_n;
    logic                   req_meta;
    logic                   req_sync;
    logic                   req_last;
    logic [1:0]             done_age;
    logic                   search_clk;
    logic                   clock_enable;
    logic [COUNT_WIDTH-1:0] rise_count;
    logic [COUNT_WIDTH-1:0] fall_count;
    logic [COUNT_WIDTH-1:0] rise_base;
    logic [COUNT_WIDTH-1:0] fall_base;
    logic [SUM_WIDTH-1:0]   period_count;
    logic [2:0]             gain_choice;

    // Settle cycles of each trim bit. The shorter settles of bits 4 to 1,
    // where the trim step is small, pay for the gain window, so the search
    // keeps its 174 cycles. Bit 0 follows the code-31 window and gets the
    // full settle to bring the bias line back.
    function automatic logic [4:0] settle_cycles(input logic [2:0] index);
        case (index)
            3'd5, 3'd0: return 5'(SETTLE_CYCLES);
            3'd4:       return 5'(SETTLE_CYCLES - 1);
            default:    return 5'(SETTLE_CYCLES - 2);
        endcase
    endfunction

    function automatic logic [9:0] gain_limit(input int k);
        return GAIN_LIMIT[10 * (GAIN_STEPS - 1 - k) +: 10];
    endfunction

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
    // Clock gate of the search
    // ------------------------------------------------------------

    // Everything below on search_clk stops once DONE is reached. The enable
    // holds the clock on through reset and opens it for the cycle of a
    // request, which is all the search needs to restart.
    assign clock_enable = !rst_sync_n || (state != DONE) || request;

    rangegate_clock_gate search_gate (
        .clk    (clk_ref),
        .enable (clock_enable),
        .gated  (search_clk)
    );

    // ------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------

    wire [4:0] settle       = settle_cycles(bit_index);
    wire       last_step    = (step == settle + 5'(WINDOW_CYCLES));
    wire       last_bit     = (bit_index == 3'd0);
    wire       last_gain    = (step == 5'(GAIN_CYCLES - 1));
    wire       last_release = (step == 5'(RELEASE_CYCLES - 1));
    wire       last_start   = (step == 5'(START_CYCLES - 1));
    wire       search_ends  = (state == SEARCH) && last_step && last_bit;
    wire       gain_starts  = (state == SEARCH) && last_step && (bit_index == 3'd1);
    wire       gain_ends    = (state == GAIN) && last_gain;
    wire       release_ends = (state == RELEASE) && last_release;

    // The gain is taken at the end of bit 0's first settle cycle, when the
    // counters have stopped after the code-31 window and before bit 0's
    // own window opens.
    wire       gain_decides = (state == SEARCH) && last_bit && (step == 5'd0);

    always_ff @(posedge search_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= SEARCH;
            step      <= 5'd0;
            bit_index <= 3'd5;
        end else begin
            case (state)
                SEARCH: begin
                    step <= last_step ? 5'd0 : step + 5'd1;
                    if (last_step) begin
                        bit_index <= last_bit ? bit_index : bit_index - 3'd1;
                        if (last_bit)
                            state <= RELEASE;
                        else if (gain_starts)
                            state <= GAIN;
                    end
                end
                GAIN: begin
                    step <= last_gain ? 5'd0 : step + 5'd1;
                    if (last_gain)
                        state <= SEARCH;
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
                    if (request) begin
                        state     <= START;
                        step      <= 5'd0;
                        bit_index <= 3'd5;
                    end
                end
            endcase
        end
    end

    // A bit's window spans the steps after its settle cycles up to the
    // decision step, and the gain window the six steps after its one
    // settle cycle. The register puts each one cycle after its condition.
    always_ff @(posedge search_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            window_ref <= 1'b0;
        else
            window_ref <= ((state == SEARCH) &&
                           (step >= settle - 5'd1) &&
                           (step <= settle + 5'(WINDOW_CYCLES - 2))) ||
                          ((state == GAIN) &&
                           (step >= 5'(GAIN_SETTLE_CYCLES - 1)) &&
                           (step <= 5'(GAIN_CYCLES - 2)));
    end

    // The ring enable samples the first synchroniser stage so that the
    // ring runs one cycle before the sequencer leaves reset. That gives
    // the first bit its full eight settle cycles within the 182-cycle
    // budget. A late resolution only shortens that first settle by one.
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n)
            ring_en <= 1'b0;
        else
            ring_en <= rst_meta_n && (!rst_sync_n || request || (state == START) ||
                                      (state == GAIN) || ((state == SEARCH) && !search_ends));
    end

    // ------------------------------------------------------------
    // Window counts
    // ------------------------------------------------------------

    // The counters are never cleared. Each window's count is the rise of
    // both counters since the last read, taken modulo 2^COUNT_WIDTH, which
    // holds because no window sees 2^COUNT_WIDTH edges of one kind.
    wire counts_read = ((state == SEARCH) && last_step) || gain_decides;

    always_ff @(posedge search_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rise_base <= '0;
            fall_base <= '0;
        end else if (counts_read) begin
            rise_base <= rise_count;
            fall_base <= fall_count;
        end
    end

    assign period_count = SUM_WIDTH'(COUNT_WIDTH'(rise_count - rise_base)) +
                          SUM_WIDTH'(COUNT_WIDTH'(fall_count - fall_base));

    // ------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------

    always_ff @(posedge search_clk or negedge rst_sync_n) begin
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
    // Gain choice
    // ------------------------------------------------------------

    always_comb begin
        gain_choice = 3'd0;
        for (int k = 0; k < GAIN_STEPS; k++)
            if (SUM_WIDTH'(period_count) <= SUM_WIDTH'(gain_limit(k)))
                gain_choice = gain_choice + 3'd1;
    end

    always_ff @(posedge search_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            gain <= 3'd0;
        else if (request)
            gain <= 3'd0;
        else if (gain_decides)
            gain <= gain_choice;
    end

    // ------------------------------------------------------------
    // Outputs on the free-running clock
    // ------------------------------------------------------------

    // The code is 0 through every search phase but the gain window, which
    // runs the ring at code 31.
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
        end else begin
            dac_code <= (gain_starts || ((state == GAIN) && !gain_ends)) ? 5'd31 : 5'd0;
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
// Window synchroniser and edge counter
// ----------------------------------------------------------------

module rangegate_edge_counter #(
    parameter int WIDTH = 9
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             window,
    output logic [WIDTH-1:0] count
);

    logic             window_meta;
    logic             window_sync;
    logic             prescale;
    logic             carry;
    logic             upper_clk;
    logic [WIDTH-2:0] upper;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
        end
    end

    // The lowest bit divides the counted edges by two. carry is set one
    // edge ahead of each edge on which that bit falls and opens the upper
    // bits' clock for that edge alone. They are therefore clocked on every
    // other edge at most, and their increment is timed over two ring
    // periods (a multicycle path in the constraints).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prescale <= 1'b0;
            carry    <= 1'b0;
        end else begin
            if (window_sync)
                prescale <= ~prescale;
            carry <= window_meta && (window_sync ? !prescale : prescale);
        end
    end

    rangegate_clock_gate upper_gate (
        .clk    (clk),
        .enable (carry),
        .gated  (upper_clk)
    );

    always_ff @(posedge upper_clk or negedge rst_n) begin
        if (!rst_n)
            upper <= '0;
        else
            upper <= upper + 1'b1;
    end

    assign count = {upper, prescale};

endmodule

// ----------------------------------------------------------------
// Latch-based clock gate
// ----------------------------------------------------------------

module rangegate_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    // The flow keeps the kit's integrated gate, which its platform lists as
    // do-not-use for synthesis, because it is instantiated here by name.
`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_latch;

    always_latch
        if (!clk)
            enable_latch <= enable;

    assign gated = clk && enable_latch;
`endif

endmodule
