// =============================================================================
// trim_search.sv  binary trim search against a reference window
// =============================================================================
`timescale 1ns / 1ps

module trim_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_clk,
    input  logic [15:0] window,
    input  logic [15:0] target,
    output logic [6:0]  trim,
    output logic        done,
    output logic        fail
);

    localparam logic [6:0] MID_CODE = 7'd64;
    localparam logic [6:0] TOP_CODE = 7'd127;

    // -------------------------------------------------------------------------
    // Reset release, one synchroniser per domain
    // -------------------------------------------------------------------------

    // Both domains reset at once and leave reset on their own clock. With a
    // stopped oscillator the osc_clk side stays in reset, which keeps its
    // active flag low and lets the clk_ref timeout end the search.
    logic [1:0] ref_reset_sync;
    logic [1:0] osc_reset_sync;
    logic       ref_rst_n;
    logic       osc_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge osc_clk or negedge rst_n)
        if (!rst_n) osc_reset_sync <= 2'b00;
        else        osc_reset_sync <= {osc_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign osc_rst_n = osc_reset_sync[1];

    // -------------------------------------------------------------------------
    // Oscillator domain counter
    // -------------------------------------------------------------------------

    logic        count_enable;
    logic [1:0]  enable_sync;
    logic        active;
    logic [16:0] count;

    always_ff @(posedge osc_clk or negedge osc_rst_n)
        if (!osc_rst_n) enable_sync <= 2'b00;
        else            enable_sync <= {enable_sync[0], count_enable};

    // The first enabled edge loads 1 rather than clearing, so the count is
    // the number of osc_clk edges inside the window. Seventeen bits that
    // saturate keep a count above twice any 16-bit target visible.
    always_ff @(posedge osc_clk or negedge osc_rst_n)
        if (!osc_rst_n) begin
            active <= 1'b0;
            count  <= '0;
        end else if (enable_sync[1]) begin
            active <= 1'b1;
            if (!active)
                count <= 17'd1;
            else if (count != '1)
                count <= count + 17'd1;
        end else begin
            active <= 1'b0;
        end

    // -------------------------------------------------------------------------
    // Stopped flag back to the reference domain
    // -------------------------------------------------------------------------

    logic [1:0] active_sync;
    logic       active_ref;
    logic       active_last;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            active_sync <= 2'b00;
            active_last <= 1'b0;
        end else begin
            active_sync <= {active_sync[0], active};
            active_last <= active_sync[1];
        end

    assign active_ref = active_sync[1];

    // -------------------------------------------------------------------------
    // Search sequencer
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {
        IDLE,
        COUNT,
        DRAIN,
        FINISH
    } state_t;

    state_t      state;
    logic        start_last;
    logic [15:0] timer;
    logic        answered;
    logic [2:0]  bit_index;
    logic        comparing;
    logic [6:0]  code;
    logic [16:0] count_low;
    logic [16:0] count_high;

    // The count is read as a quasi-static value. It stops changing on the
    // osc_clk edge that clears active, and the two clk_ref flops of the
    // stopped flag pass before it is sampled, so every bit is settled.
    logic [16:0] count_read;
    assign count_read = count;

    function automatic logic [16:0] distance(input logic [16:0] value, input logic [15:0] goal);
        distance = (value > {1'b0, goal}) ? value - {1'b0, goal} : {1'b0, goal} - value;
    endfunction

    logic        window_end;
    logic        out_of_range;
    logic        kept;
    logic [16:0] final_low;
    logic [16:0] final_high;
    logic        nearer_high;

    // Compared with >= so that a window input lowered during a count still
    // ends the window instead of running the timer through 65536 cycles.
    assign window_end   = ({1'b0, timer} + 17'd1 >= {1'b0, window});
    assign out_of_range = ({count_read, 1'b0} < {2'b00, target})
                       || (count_read > {target, 1'b0});
    assign kept         = (count_read <= {1'b0, target});

    // Final pair, code and code + 1
    assign final_low    = (trim == code) ? count_read : count_low;
    assign final_high   = (trim == code) ? count_high : count_read;
    assign nearer_high  = distance(final_high, target) < distance(final_low, target);

    // The range check applies to every window. The whole trim range spans a
    // frequency ratio of about 1.56, so a working oscillator stays well
    // inside half to twice the target at any code and only a broken one is
    // rejected.
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state        <= IDLE;
            start_last   <= 1'b0;
            timer        <= '0;
            answered     <= 1'b0;
            bit_index    <= 3'd6;
            comparing    <= 1'b0;
            code         <= '0;
            count_low    <= '0;
            count_high   <= '0;
            count_enable <= 1'b0;
            trim         <= MID_CODE;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE, FINISH: begin
                    if (start && !start_last) begin
                        state        <= COUNT;
                        timer        <= '0;
                        answered     <= 1'b0;
                        bit_index    <= 3'd6;
                        comparing    <= 1'b0;
                        code         <= '0;
                        count_enable <= 1'b1;
                        trim         <= MID_CODE;
                        done         <= 1'b0;
                        fail         <= 1'b0;
                    end
                end

                // Count over one window
                COUNT: begin
                    timer <= timer + 16'd1;

                    // Only a rising flag answers. A flag left high by an
                    // oscillator that stopped in an earlier search does not.
                    if (active_ref && !active_last)
                        answered <= 1'b1;
                    if (window_end) begin
                        count_enable <= 1'b0;
                        timer        <= '0;
                        if (answered) begin
                            state <= DRAIN;
                        end else begin
                            state <= FINISH;
                            trim  <= MID_CODE;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end
                    end
                end

                // Wait for the stopped flag, then judge the count
                DRAIN: begin
                    timer <= timer + 16'd1;
                    if (!active_ref) begin
                        timer <= '0;
                        if (out_of_range) begin
                            state <= FINISH;
                            trim  <= MID_CODE;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end else if (comparing) begin
                            state <= FINISH;
                            done  <= 1'b1;
                            trim  <= nearer_high ? code + 7'd1 : code;
                        end else begin
                            if (kept) begin
                                code      <= trim;
                                count_low <= count_read;
                            end else begin
                                count_high <= count_read;
                            end

                            if (bit_index != 3'd0) begin
                                bit_index    <= bit_index - 3'd1;
                                trim         <= (kept ? trim : code) | (7'd1 << (bit_index - 3'd1));
                                answered     <= 1'b0;
                                count_enable <= 1'b1;
                                state        <= COUNT;
                            end else if (kept && trim == TOP_CODE) begin
                                state <= FINISH;
                                done  <= 1'b1;
                            end else if (kept) begin
                                trim         <= trim + 7'd1;
                                comparing    <= 1'b1;
                                answered     <= 1'b0;
                                count_enable <= 1'b1;
                                state        <= COUNT;
                            end else if (code != 7'd0) begin
                                state <= FINISH;
                                done  <= 1'b1;
                                trim  <= nearer_high ? code + 7'd1 : code;
                            end else begin
                                trim         <= 7'd0;
                                comparing    <= 1'b1;
                                answered     <= 1'b0;
                                count_enable <= 1'b1;
                                state        <= COUNT;
                            end
                        end
                    end else if (window_end) begin
                        state <= FINISH;
                        trim  <= MID_CODE;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end
                end
            endcase
        end

endmodule
