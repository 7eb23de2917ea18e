// Offset calibration through the sampler model and the counter

`timescale 1ps / 1fs

// Take the model's parameters from the command line, as .NAME(value) pairs
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS .STEP(1e-12)
`endif

module js_model_calibration_tb #(
    parameter real SWEEP_LOW  = 0.28,
    parameter real SWEEP_HIGH = 0.42,
    parameter real SWEEP_STEP = 0.01,
    parameter real RESOLUTION = 50e-6,
    parameter real CURVE_SPAN = 3e-3,
    parameter real CURVE_STEP = 0.25e-3
);

    // Compare mode at 100 MHz, times in ps within each strobe period
    localparam int PERIOD     = 10000;
    localparam int STROBE_LOW = 1000;
    localparam int CLOCK_RISE = 2000;
    localparam int CLOCK_FALL = 6000;
    localparam int WINDOW     = 256;
    localparam int HALF       = WINDOW / 2;
    localparam int PATIENCE   = WINDOW + 16;

    real  vrail;
    real  vtest;
    real  vref;
    real  hold;
    real  hold_out;
    real  decided;
    logic test_sel;
    logic strobe;
    logic cmp_clk;
    logic cmp_out;
    logic rst_n;
    logic start;
    logic [8:0] ones;
    logic done;

    js_sampler_model #(`MODEL_PARAMETERS) model (.*);

    js_counter counter (
        .clk(cmp_clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp_out),
        .ones(ones),
        .done(done)
    );

    // Run STROBE and CMP_CLK from one period
    initial begin
        strobe = 1'b1;
        cmp_clk = 1'b0;
        forever begin
            #(STROBE_LOW) strobe = 1'b0;
            #(CLOCK_RISE - STROBE_LOW) cmp_clk = 1'b1;
            #(CLOCK_FALL - CLOCK_RISE) cmp_clk = 1'b0;
            #(PERIOD - CLOCK_FALL) strobe = 1'b1;
        end
    end

    // Keep the held level that each decision sees
    always @(posedge cmp_clk) decided = hold;

    // Count one window at a given VREF
    task automatic count_at(input real level, output int result);
        int edges;
        vref = level;
        start = 1'b0;
        repeat (4) @(negedge cmp_clk);
        start = 1'b1;

        // Wait for the window to open, then for its last decision
        edges = 0;
        while (done !== 1'b0 && edges < PATIENCE) begin
            @(negedge cmp_clk);
            edges++;
        end
        while (done !== 1'b1 && edges < PATIENCE) begin
            @(negedge cmp_clk);
            edges++;
        end
        if (done !== 1'b1) begin
            $display("calibration: error, no count after %0d clock edges at VREF %.4f V", edges, level);
            $finish;
        end
        #1;
        if ($isunknown(ones)) begin
            $display("calibration: error, unknown count at VREF %.4f V", level);
            $finish;
        end
        result = ones;
        $display("calibration: vref_mv = %.4f ones = %0d hold_mv = %.4f", level * 1e3, result, decided * 1e3);
    endtask

    initial begin
        real level;
        real below;
        real above;
        real middle;
        int points;
        int count;
        int below_count;
        int above_count;
        logic found;

        vrail = 1.8;
        vtest = 0.9;
        vref = SWEEP_LOW;
        test_sel = 1'b1;
        start = 1'b0;
        rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;

        // Sweep VREF upward until the count falls below half
        found = 1'b0;
        below = SWEEP_LOW;
        below_count = -1;
        points = $rtoi((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP + 0.5);
        for (int k = 0; k <= points; k++) begin
            level = SWEEP_LOW + k * SWEEP_STEP;
            count_at(level, count);
            if (count >= HALF) begin
                below = level;
                below_count = count;
            end else if (below_count >= 0) begin
                above = level;
                above_count = count;
                found = 1'b1;
                break;
            end else begin
                break;
            end
        end
        if (!found) begin
            $display("calibration: error, the count does not cross %0d between %.1f and %.1f mV",
                     HALF, SWEEP_LOW * 1e3, SWEEP_HIGH * 1e3);
            $finish;
        end

        // Halve the bracket down to the resolution
        while (above - below > RESOLUTION) begin
            middle = 0.5 * (below + above);
            count_at(middle, count);
            if (count >= HALF) begin
                below = middle;
                below_count = count;
            end else begin
                above = middle;
                above_count = count;
            end
        end

        // Interpolate the half count within the last bracket
        level = below + (above - below) * (below_count - HALF) / (below_count - above_count);
        $display("calibration: trip_mv = %.4f", level * 1e3);
        $display("calibration: bracket_mv = %.4f", (above - below) * 1e3);

        // Trace the count about the half count, where the decision noise shows
        middle = level;
        points = $rtoi(CURVE_SPAN / CURVE_STEP + 0.5);
        $display("calibration: curve");
        for (int k = -points; k <= points; k++)
            count_at(middle + k * CURVE_STEP, count);
        $finish;
    end

endmodule
