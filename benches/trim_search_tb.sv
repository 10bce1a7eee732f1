// =============================================================================
// trim_search_tb.sv  self-checking testbench of the trim search
// =============================================================================
`timescale 1ns / 1ps

module trim_search_tb;

    localparam int MID_CODE = 64;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [15:0] window  = 16'd512;
    logic [15:0] target  = 16'd2048;
    logic        osc_clk;
    logic [6:0]  trim;
    logic        done;
    logic        fail;

    real ref_hz = 1.0e6;

    always #(0.5e9 / ref_hz) clk_ref = ~clk_ref;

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

    osc_model oscillator (
        .trim    (trim),
        .osc_clk (osc_clk)
    );

    int failures = 0;

    // -------------------------------------------------------------------------
    // Trim steps
    // -------------------------------------------------------------------------

    // A search moves the trim by 64 codes at most, the largest step being
    // to the middle code at start or on a fail. A larger step is a code
    // wrapped past 127 or below 0.
    localparam int LARGEST_STEP = 64;

    int         largest_step = 0;
    logic [6:0] trim_before  = 7'(MID_CODE);

    always @(trim)
        if (!$isunknown(trim)) begin
            if (trim > trim_before && int'(trim - trim_before) > largest_step)
                largest_step = int'(trim - trim_before);
            if (trim < trim_before && int'(trim_before - trim) > largest_step)
                largest_step = int'(trim_before - trim);
            trim_before = trim;
        end

    // -------------------------------------------------------------------------
    // Expected result from the frequency law
    // -------------------------------------------------------------------------

    function automatic real ideal_count(input int code);
        return osc_law::frequency(real'(code), oscillator.anchor, oscillator.scale)
               * real'(window) / ref_hz;
    endfunction

    function automatic bit in_range(input int code);
        real count;
        count = ideal_count(code);
        return count >= 0.5 * real'(target) && count <= 2.0 * real'(target);
    endfunction

    // Walks the same trials as the logic does, with exact counts
    task automatic predict(output int code_out, output bit fail_out);
        int code;
        int trial;
        real low;
        real high;

        code     = 0;
        fail_out = 1'b0;
        for (int b = 6; b >= 0; b--) begin
            trial = code | (1 << b);
            if (!in_range(trial))
                fail_out = 1'b1;
            if (ideal_count(trial) <= real'(target))
                code = trial;
        end

        code_out = code;
        if (code < 127) begin
            if (!in_range(code) || !in_range(code + 1))
                fail_out = 1'b1;
            low  = ideal_count(code) - real'(target);
            high = ideal_count(code + 1) - real'(target);
            if ((high < 0.0 ? -high : high) < (low < 0.0 ? -low : low))
                code_out = code + 1;
        end

        if (fail_out)
            code_out = MID_CODE;
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check_outputs(input string name, input int want_trim,
                                 input bit want_done, input bit want_fail);
        bit good;
        good = (trim === want_trim[6:0]) && (done === want_done) && (fail === want_fail)
               && (largest_step <= LARGEST_STEP);
        if (trim !== want_trim[6:0])        failures++;
        if (done !== want_done)             failures++;
        if (fail !== want_fail)             failures++;
        if (largest_step > LARGEST_STEP)    failures++;
        $display("case %-18s trim %3d (expected %3d)  done %b (%b)  fail %b (%b)  step %3d  %s",
                 name, trim, want_trim, done, want_done, fail, want_fail, largest_step,
                 good ? "pass" : "FAIL");
    endtask

    task automatic pulse_start();
        largest_step = 0;
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
    endtask

    // Nine windows at most, each followed by a drain no longer than a window
    task automatic wait_done(input string name);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < 20 * window + 100) begin
            @(negedge clk_ref);
            cycles++;
        end
        if (done !== 1'b1)
            $display("case %-18s done never rose", name);
    endtask

    task automatic settle();
        #10_000;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic run_case(input string name, input real anchor, input real scale);
        int want;
        bit want_fail;

        oscillator.anchor  = anchor;
        oscillator.scale   = scale;
        oscillator.stopped = 1'b0;
        predict(want, want_fail);
        settle();

        pulse_start();
        if (done !== 1'b0 || fail !== 1'b0) begin
            failures++;
            $display("case %-18s done or fail not cleared at start", name);
        end
        wait_done(name);
        check_outputs(name, want, 1'b1, want_fail);
    endtask

    task automatic run_stopped(input string name, input int stop_cycles);
        oscillator.anchor = 67.0;
        oscillator.scale  = 1.0;
        if (stop_cycles == 0)
            oscillator.stopped = 1'b1;
        settle();

        fork
            begin
                pulse_start();
                wait_done(name);
            end
            if (stop_cycles > 0) begin
                repeat (stop_cycles) @(negedge clk_ref);
                oscillator.stopped = 1'b1;
            end
        join
        check_outputs(name, MID_CODE, 1'b1, 1'b1);
        oscillator.stopped = 1'b0;
    endtask

    task automatic run_reset(input string name);
        int want;
        bit want_fail;

        oscillator.anchor = 67.0;
        oscillator.scale  = 1.0;
        settle();

        // Reset halfway through the third window
        pulse_start();
        repeat (5 * window / 2) @(negedge clk_ref);
        #(0.3e9 / ref_hz) rst_n = 1'b0;
        #1;
        check_outputs({name, " held"}, MID_CODE, 1'b0, 1'b0);
        #5_000 rst_n = 1'b1;

        run_case({name, " again"}, 5.0, 1.0);
    endtask

    initial begin
        #3_000 rst_n = 1'b1;

        // Trimmed code at each corner
        run_case("tt",            67.0, 1.0);
        run_case("slow",         125.0, 1.0);
        run_case("fast",           5.0, 1.0);

        // Ends of the range and beyond
        run_case("best 0",         0.0, 1.0);
        run_case("best 127",     127.0, 1.0);
        run_case("below range",   -5.0, 1.0);
        run_case("above range",  132.0, 1.0);

        // Target between two codes
        run_case("between low",   40.3, 1.0);
        run_case("between high",  90.7, 1.0);

        // Broken oscillator
        run_stopped("stopped",       0);
        run_stopped("stops after bit 3", 9 * window / 2 + 20);
        run_case("twice target",  67.0, 2.2);
        run_case("under half",    67.0, 0.45);

        // Runaway oscillator past the 17-bit count
        window = 16'd15000;
        target = 16'd60000;
        run_case("count overflow", 67.0, 3.5);
        window = 16'd512;
        target = 16'd2048;

        // Reference 25 times the oscillator
        ref_hz = 100.0e6;
        window = 16'd51200;
        run_case("fast reference", 67.0, 1.0);
        ref_hz = 1.0e6;
        window = 16'd512;

        run_reset("reset");

        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
