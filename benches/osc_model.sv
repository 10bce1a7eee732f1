// =============================================================================
// osc_model.sv  behavioural oscillator for the trim-search testbench
// =============================================================================
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Frequency law
// -----------------------------------------------------------------------------
//
// Taken from the transistor runs on the extracted core, README section 3
// (Results), rows freq_trimmed, trim_reach, step_min and step_max.
//
//   corner   code at 4 MHz   step per code
//   slow     125             0.30 to 0.40 %
//   tt        67             0.30 to 0.40 %
//   fast       5             0.30 to 0.40 %
//
// The step grows linearly from 0.30 % (code 0 to 1) to 0.40 % (code 126
// to 127), about 0.35 % on average, and f(code) is 4 MHz x scale at the
// anchor code. Anchors outside 0 to 127 and fractional anchors model an
// oscillator that is off its nominal trim range.

package osc_law;

    localparam real NOMINAL_HZ = 4.0e6;
    localparam real LOG_STEP_0 = 0.0029915;
    localparam real LOG_SLOPE  = 7.9087e-6;

    // Integral of the log step from code 0 to code x
    function automatic real log_rise(input real x);
        return LOG_STEP_0 * x + 0.5 * LOG_SLOPE * x * x;
    endfunction

    function automatic real frequency(input real code, input real anchor, input real scale);
        return NOMINAL_HZ * scale * $exp(log_rise(code) - log_rise(anchor));
    endfunction

endpackage

// -----------------------------------------------------------------------------
// Oscillator
// -----------------------------------------------------------------------------

module osc_model (
    input  logic [6:0] trim,
    output logic       osc_clk
);

    real anchor  = 67.0;
    real scale   = 1.0;
    bit  stopped = 1'b0;
    real half_period_ns;

    initial osc_clk = 1'b0;

    // The period follows trim at every half cycle, and a stop holds the
    // clock at its present level.
    always begin
        if (stopped)
            wait (!stopped);
        half_period_ns = 0.5e9 / osc_law::frequency(real'(trim), anchor, scale);
        #(half_period_ns);
        if (!stopped)
            osc_clk = ~osc_clk;
    end

endmodule
