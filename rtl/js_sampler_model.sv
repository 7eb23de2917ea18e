// Sampling path, real-number model

`timescale 1ps / 1fs

module js_sampler_model #(
    parameter real GAIN            = 0.25,
    parameter real ISLAND_LEVEL    = 0.40,
    parameter real TAU_BIAS        = 4.4e-6,
    parameter real TAU_SOURCE      = 55e-12,
    parameter real TAU_SOURCE_RAIL = 55e-12,
    parameter real TAU1            = 25e-12,
    parameter real TAU1_RAIL       = 50e-12,
    parameter real TAU2            = 12e-12,
    parameter real APERTURE_DELAY  = 60e-12,
    parameter real PEDESTAL        = -0.070,
    parameter real DROOP_RATE      = 0.0,
    parameter real BUFFER_GAIN     = 0.85,
    parameter real BUFFER_SHIFT    = 0.0,
    parameter real OFFSET          = 0.0,
    parameter real DECISION_NOISE  = 0.0,
    parameter int  SEED            = 1,
    parameter real STEP            = 1e-12
) (
    input  real  vrail,
    input  real  vtest,
    input  logic test_sel,
    input  logic strobe,
    input  logic cmp_clk,
    input  real  vref,
    output real  hold,
    output real  hold_out,
    output logic cmp_out
);

    localparam real STEP_PS = STEP * 1e12;

    real source;
    real rail_source;
    real rail_mean;
    real test_mean;
    real island;
    real track;
    real sum;
    integer count;
    real first;
    real last;
    real fall_time;
    logic closed;
    logic averaging;
    logic started;
    integer noise_seed;

    initial begin
        source      = 0.0;
        rail_source = 0.0;
        rail_mean   = 0.0;
        test_mean   = 0.0;
        island      = ISLAND_LEVEL;
        track       = ISLAND_LEVEL;
        hold        = ISLAND_LEVEL + PEDESTAL;
        sum         = 0.0;
        count       = 0;
        fall_time   = -1.0;
        closed      = 1'b0;
        averaging   = 1'b0;
        started     = 1'b0;
        cmp_out     = 1'b0;
        noise_seed  = SEED;
    end

    // Find the window of the aperture around the sampling instant
    always @(negedge strobe) fall_time = $realtime * 1e-12;

    // Advance the path by one step
    // The source and bias filters run on every step, because each divided
    // node follows its input whether the switch is open or not.
    always #(STEP_PS) begin : path
        real now;
        now = $realtime * 1e-12;

        // Start the filters settled, as after the power-up wait
        if (!started) begin
            source      = vtest;
            rail_source = vrail;
            rail_mean   = vrail;
            test_mean   = vtest;
            started     = 1'b1;
        end

        // Apply the source poles, the tester's 50 ohm and the rail input resistor
        if (TAU_SOURCE > 0.0)
            source = source + (vtest - source) * (1.0 - $exp(-STEP / TAU_SOURCE));
        else
            source = vtest;
        if (TAU_SOURCE_RAIL > 0.0)
            rail_source = rail_source + (vrail - rail_source) * (1.0 - $exp(-STEP / TAU_SOURCE_RAIL));
        else
            rail_source = vrail;

        // Restore each divided node through its own bias resistor
        rail_mean = rail_mean + (rail_source - rail_mean) * (1.0 - $exp(-STEP / TAU_BIAS));
        test_mean = test_mean + (source - test_mean) * (1.0 - $exp(-STEP / TAU_BIAS));

        // Select the attenuator, with its flat gain about the island's rest level
        island = test_sel ? ISLAND_LEVEL + GAIN * (source - test_mean)
                          : ISLAND_LEVEL + GAIN * (rail_source - rail_mean);

        // Track while the switch conducts, up to the end of the aperture
        // The tracked level lags the input by tau1, so the window sits tau1
        // after the effective sampling instant.
        first = fall_time + APERTURE_DELAY + TAU1 - TAU2;
        last  = fall_time + APERTURE_DELAY + TAU1 + TAU2;
        closed = strobe || (fall_time >= 0.0 && now <= last);
        if (closed)
            track = track + (island - track) * (1.0 - $exp(-STEP / (test_sel ? TAU1 : TAU1_RAIL)));

        // Average the tracked level over the aperture, then hold it with its pedestal
        if (fall_time >= 0.0 && now > first && now <= last) begin
            sum = sum + track;
            count = count + 1;
            averaging = 1'b1;
            hold = track;
        end else if (averaging) begin
            hold = sum / count + PEDESTAL;
            sum = 0.0;
            count = 0;
            averaging = 1'b0;
        end else if (closed) begin
            hold = track;
        end else begin
            hold = hold + DROOP_RATE * STEP;
        end

        hold_out = BUFFER_GAIN * hold + BUFFER_SHIFT;
    end

    // Decide on the rising comparator clock, and keep the decision through reset
    // The decision noise is drawn in microvolt steps, because $dist_normal
    // returns an integer.
    always @(posedge cmp_clk) begin : decide
        real noise;
        noise = DECISION_NOISE * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
        cmp_out = (hold + noise > vref + OFFSET);
    end

endmodule
