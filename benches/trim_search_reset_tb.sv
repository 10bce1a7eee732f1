// =============================================================================
// trim_search_reset_tb.sv  unknown outputs after reset
// =============================================================================
`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam int SEED   = 20240;
    localparam int CYCLES = 20000;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start;
    logic        osc_clk;
    logic [15:0] window;
    logic [15:0] target;
    logic [6:0]  trim;
    logic        done;
    logic        fail;

    always #500 clk_ref = ~clk_ref;

    trim_search dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .osc_clk (osc_clk),
        .window  (window),
        .target  (target),
        .trim    (trim),
        .done    (done),
        .fail    (fail)
    );

    int  seed = SEED;
    bit  drive_unknown;
    bit  [8:0] seen_unknown = '0;

    // -------------------------------------------------------------------------
    // Input drive
    // -------------------------------------------------------------------------

    // Unknown while drive_unknown is set, seeded random levels otherwise
    always @(negedge clk_ref)
        if (drive_unknown) begin
            start  = 1'bx;
            window = 16'hxxxx;
            target = 16'hxxxx;
        end else begin
            start  = ($random(seed) % 37) == 0;
            window = 16'd8 + ($random(seed) & 16'h3f);
            target = 16'd80 + ($random(seed) & 16'h3f);
        end

    // The oscillator runs at about four times clk_ref with random phase
    // steps and holds an unknown level while the inputs are unknown.
    initial begin
        osc_clk = 1'bx;
        forever begin
            #(100 + ($random(seed) & 63));
            osc_clk = drive_unknown ? 1'bx : (osc_clk === 1'b1 ? 1'b0 : 1'b1);
        end
    end

    // -------------------------------------------------------------------------
    // Output watch
    // -------------------------------------------------------------------------

    bit watching = 1'b0;

    task automatic sample();
        logic [8:0] outputs;
        outputs = {trim, done, fail};
        for (int i = 0; i < 9; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                seen_unknown[i] = 1'b1;
    endtask

    always @(posedge clk_ref or negedge clk_ref)
        if (watching) begin
            #1;
            sample();
        end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every input starts unknown, reset included. Reset is asserted with the
    // inputs still unknown and released after they take random levels.
    task automatic reset_pulse();
        watching      = 1'b0;
        drive_unknown = 1'b1;
        #2_300 rst_n = 1'b0;
        #1;
        watching = 1'b1;
        #5_000 drive_unknown = 1'b0;
        #3_000 rst_n = 1'b1;
    endtask

    initial begin
        rst_n         = 1'bx;
        drive_unknown = 1'b1;
        start         = 1'bx;
        window        = 16'hxxxx;
        target        = 16'hxxxx;

        reset_pulse();
        repeat (CYCLES) @(posedge clk_ref);

        // Second reset in the middle of random searches
        reset_pulse();
        repeat (CYCLES) @(posedge clk_ref);

        $display("unknown output bits (trim[6:0], done, fail): %b", seen_unknown);
        $display("logic.unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
