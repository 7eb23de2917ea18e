// Equivalent-time step through the sampler model

`timescale 1ps / 1fs

// Take the model's parameters from the command line, as .NAME(value) pairs
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS .STEP(1e-12)
`endif

module js_model_step_tb #(
    parameter real    VDD        = 1.8,
    parameter real    FIRST_EDGE = 1.8e-9,
    parameter integer STROBES    = 64,
    parameter integer SQUARE     = 1
);

    // Tester pulses and strobes of the transistor step
    localparam real TSTROBE    = 10.02e-9;
    localparam real TSQUARE    = 10e-9;
    localparam real WIDTH      = 1e-9;
    localparam real EDGE       = 100e-12;
    localparam real PULSE_EDGE = 20e-12;
    localparam real HIGH       = 3e-9;
    localparam real STEP_LOW   = 0.7;
    localparam real STEP_HIGH  = 1.1;
    localparam real ROW        = 5e-12;

    real vrail;
    real vtest;
    real vref;
    real hold;
    real hold_out;
    real strobe_level;
    logic test_sel;
    logic strobe;
    logic cmp_clk;
    logic cmp_out;
    integer file;

    js_sampler_model #(`MODEL_PARAMETERS) model (.*);

    // Trapezoid of a SPICE pulse, one period
    function automatic real trapezoid(real t, real delay, real rise, real fall,
                                      real high_time, real period, real low, real high);
        real phase;
        if (t < delay)
            return low;
        phase = t - delay - period * $floor((t - delay) / period);
        if (phase < rise)
            return low + (high - low) * phase / rise;
        if (phase < rise + high_time)
            return high;
        if (phase < rise + high_time + fall)
            return high - (high - low) * (phase - rise - high_time) / fall;
        return low;
    endfunction

    initial begin
        real now;
        integer step;
        integer stop;
        vrail = 1.8;
        vref = 0.42;
        test_sel = 1'b1;
        cmp_clk = 1'b0;
        file = $fopen(SQUARE ? "step.dat" : "quiet.dat", "w");
        stop = $rtoi((WIDTH + STROBES * TSTROBE) * 1e12);

        // Drive the sources on a 1 ps step and write every fifth step
        for (step = 0; step < stop; step = step + 1) begin
            now = step * 1e-12;
            vtest = trapezoid(now, FIRST_EDGE, PULSE_EDGE, PULSE_EDGE, HIGH,
                              SQUARE ? TSQUARE : TSTROBE, STEP_LOW, STEP_HIGH);
            strobe_level = trapezoid(now, WIDTH, EDGE, EDGE, TSTROBE - WIDTH - 2 * EDGE,
                                     TSTROBE, VDD, 0.0);
            strobe = strobe_level > VDD / 2;
            if (step % 5 == 0)
                $fdisplay(file, "%.6e %.6e %.6e %.9e", now, strobe_level, vtest, hold_out);
            #1;
        end
        $fclose(file);
        $display("model step: %0d strobes written", STROBES);
        $finish;
    end

endmodule
