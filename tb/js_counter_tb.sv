// Counter bench around the sampler model

`timescale 1ps / 1fs

module js_counter_tb;

    localparam int  WINDOW    = 256;
    localparam int  PERIOD    = 10000;
    localparam int  CHECK     = 100;
    localparam int  WINDOWS   = 6;
    localparam real SINE      = 7.3e6;
    localparam real AMBIGUITY = 1e-6;

    real  vrail;
    real  vtest;
    real  vref;
    real  hold;
    real  hold_out;
    logic test_sel;
    logic strobe;
    logic cmp_clk;
    logic cmp_out;
    logic rst_n;
    logic start;
    logic [8:0] ones;
    logic done;

    logic decision;
    logic ambiguous;
    int   low;
    int   high;
    logic expected_done;
    logic counting;
    int   taken;
    int   closed;

    int   seed;
    real  amplitude;
    real  quiet;
    logic armed;
    int   failures;
    int   unknown_outputs;
    logic covered_zero;
    logic covered_full;
    logic covered_between;

    // Sampling path
    // The model steps at 5 ps to keep the bench short. The expected counts
    // come from its own held samples, so the step does not bias the check.
    js_sampler_model #(.STEP(5e-12)) sampler (
        .vrail(vrail),
        .vtest(vtest),
        .test_sel(test_sel),
        .strobe(strobe),
        .cmp_clk(cmp_clk),
        .vref(vref),
        .hold(hold),
        .hold_out(hold_out),
        .cmp_out(cmp_out)
    );

    js_counter counter (
        .clk(cmp_clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp_out),
        .ones(ones),
        .done(done)
    );

    js_counter_reference #(.WINDOW(WINDOW)) reference (
        .clk(cmp_clk),
        .rst_n(rst_n),
        .start(start),
        .decision(decision),
        .ambiguous(ambiguous),
        .low(low),
        .high(high),
        .done(expected_done),
        .counting(counting),
        .taken(taken),
        .closed(closed)
    );

    // Draw a whole number from the bench's own seed
    function automatic int pick(input int lowest, input int highest);
        return lowest + int'($unsigned($random(seed)) % (highest - lowest + 1));
    endfunction

    // Run STROBE and CMP_CLK at 100 MHz
    // CMP_CLK rises 1 ns after the STROBE fall and falls 4 ns before the next
    // STROBE rise. The expected decision is read from the held sample at the
    // same instant as the model's comparator reads it.
    initial begin
        strobe    = 1'b1;
        cmp_clk   = 1'b0;
        decision  = 1'b0;
        ambiguous = 1'b0;
        forever begin
            #1000 strobe = 1'b0;
            #1000;
            decision  = hold > vref + sampler.OFFSET;
            ambiguous = ((hold - vref - sampler.OFFSET) < AMBIGUITY)
                     && ((vref + sampler.OFFSET - hold) < AMBIGUITY);
            cmp_clk   = 1'b1;
            #4000 cmp_clk = 1'b0;
            #4000 strobe = 1'b1;
        end
    end

    // Drive the rail sine
    always #50 vrail = 1.8 + amplitude * $sin(2.0 * 3.141592653589793 * SINE * $realtime * 1e-12);

    // Compare the outputs with the expected ones
    task automatic check(input string where);
        // Reduce with XOR, because Icarus 13 returns 1 from $isunknown of a fully known concatenation
        if ((^{ones, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("counter_tb: UNKNOWN at %t, %s: ones %b done %b", $realtime, where, ones, done);
        end else if (ones < low || ones > high || done !== expected_done) begin
            failures++;
            if (failures <= 20)
                $display("counter_tb: FAIL at %t, %s: ones %0d done %b, expected ones %0d to %0d done %b",
                         $realtime, where, ones, done, low, high, expected_done);
        end
    endtask

    always @(negedge cmp_clk) begin
        if (armed) begin
            #CHECK;
            check("after a falling edge");
        end
    end

    // Assert reset at once, then release it at a random phase
    task automatic pulse_reset(input int edges);
        rst_n = 1'b0;
        armed = 1'b1;
        #CHECK;
        check("after reset was asserted");
        repeat (edges) @(negedge cmp_clk);
        #(pick(CHECK + 1, PERIOD - 1));
        rst_n = 1'b1;
        $display("counter_tb: reset released at %t", $realtime);
    endtask

    // Open a window at a random phase and follow it until it closes
    // Start is held for a random number of edges, in some windows past the
    // close. With reset_after set, reset cuts the window after that many
    // decisions.
    task automatic run_window(input string name, input int reset_after);
        int previous;
        int held;
        int edges;

        repeat (pick(2, 5)) @(negedge cmp_clk);
        #(pick(1, PERIOD - 1));
        start    = 1'b1;
        previous = closed;
        held     = pick(1, 300);
        edges    = 0;
        $display("counter_tb: %s, start raised at %t, held for %0d edges", name, $realtime, held);

        while (closed == previous || start) begin
            @(negedge cmp_clk);
            #CHECK;
            edges++;

            if (reset_after > 0 && counting && taken == reset_after) begin
                #(pick(1, PERIOD - CHECK - 1));
                $display("counter_tb: %s, reset asserted at %t after %0d decisions", name, $realtime, taken);
                start = 1'b0;
                pulse_reset(pick(1, 3));
                return;
            end

            if (edges >= held && start) begin
                #(pick(1, PERIOD - CHECK - 1));
                start = 1'b0;
            end
        end

        // Record what the window covered
        $display("counter_tb: %s, ones %0d done %b, expected %0d to %0d", name, ones, done, low, high);
        if (high == 0)
            covered_zero = 1'b1;
        else if (low == WINDOW)
            covered_full = 1'b1;
        else if (low > 0 && high < WINDOW)
            covered_between = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        $timeformat(-9, 3, " ns", 0);
        $display("counter_tb: seed %0d", seed);

        rst_n           = 1'b1;
        start           = 1'b0;
        test_sel        = 1'b0;
        vrail           = 1.8;
        vtest           = 0.9;
        vref            = 0.33;
        amplitude       = 0.0;
        armed           = 1'b0;
        failures        = 0;
        unknown_outputs = 0;
        covered_zero    = 1'b0;
        covered_full    = 1'b0;
        covered_between = 1'b0;

        // Reset before the first falling edge
        #(pick(CHECK, 5000));
        pulse_reset(pick(2, 4));

        // Read the held level of the quiet rail
        repeat (10) @(posedge cmp_clk);
        quiet = hold;
        $display("counter_tb: quiet held level %.4f V", quiet);

        // Count on the quiet rail with VREF 50 mV below and above it
        vref = quiet - 0.05;
        run_window("quiet rail, VREF below", 0);
        vref = quiet + 0.05;
        run_window("quiet rail, VREF above", 0);

        // Count on a rail sine of 0.1 V amplitude
        amplitude = 0.1;
        vref = quiet;
        run_window("rail sine, VREF at the quiet level", 0);
        vref = quiet + 0.015;
        run_window("rail sine, VREF 15 mV up", 0);

        // Cut a window with reset, then count again from a clean state
        vref = quiet - 0.01;
        run_window("rail sine, reset inside", pick(20, 240));
        run_window("rail sine after reset", 0);

        // Count on a tester level 0.1 V under the rail, whose step decays with the bias
        amplitude = 0.0;
        vtest = 1.7;
        test_sel = 1'b1;
        vref = quiet - 0.02;
        run_window("tester level", 0);

        // Watch the result hold for a few edges
        repeat (5) @(negedge cmp_clk);
        #(2 * CHECK);

        // Check that the windows covered every kind of count
        if (closed != WINDOWS) begin
            failures++;
            $display("counter_tb: FAIL, %0d windows closed, expected %0d", closed, WINDOWS);
        end
        if (!covered_zero || !covered_full || !covered_between) begin
            failures++;
            $display("counter_tb: FAIL, windows cover zero %b, full %b, between %b",
                     covered_zero, covered_full, covered_between);
        end

        $display("counter_tb: failures = %0d unknown_outputs = %0d", failures, unknown_outputs);
        $finish;
    end

    // Stop a bench that runs away, with no summary
    initial begin
        #40_000_000;
        $display("counter_tb: ERROR, still running at %t", $realtime);
        $finish;
    end

endmodule
