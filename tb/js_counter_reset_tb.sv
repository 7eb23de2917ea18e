// Counter reset test

`timescale 1ps / 1fs

module js_counter_reset_tb;

    localparam int WINDOW = 256;
    localparam int PERIOD = 10000;
    localparam int CHECK  = 100;
    localparam int TRIALS = 40;

    logic clk;
    logic rst_n;
    logic start;
    logic cmp;
    logic [8:0] ones;
    logic done;

    int   low;
    int   high;
    logic expected_done;
    logic counting;
    int   taken;
    int   closed;

    int   seed;
    logic armed;
    int   failures;
    int   unknown_outputs;
    int   hits[4];
    int   previous;

    js_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .ones(ones),
        .done(done)
    );

    js_counter_reference #(.WINDOW(WINDOW)) reference (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .decision(cmp),
        .ambiguous(1'b0),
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

    // Run the clock at 100 MHz, falling 4 ns after it rises
    // A random decision follows each rise, as CMP_OUT does.
    initial begin
        clk = 1'b0;
        cmp = 1'b0;
        forever begin
            #2000 clk = 1'b1;
            #300 cmp = pick(0, 1);
            #3700 clk = 1'b0;
            #4000;
        end
    end

    // Compare the outputs with the expected ones
    task automatic check(input string where);
        // Reduce with XOR, because Icarus 13 returns 1 from $isunknown of a fully known concatenation
        if ((^{ones, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("counter_reset_tb: UNKNOWN at %t, %s: ones %b done %b", $realtime, where, ones, done);
        end else if (ones < low || ones > high || done !== expected_done) begin
            failures++;
            if (failures <= 20)
                $display("counter_reset_tb: FAIL at %t, %s: ones %0d done %b, expected ones %0d done %b",
                         $realtime, where, ones, done, low, expected_done);
        end
    endtask

    always @(negedge clk) begin
        if (armed) begin
            #CHECK;
            check("after a falling edge");
        end
    end

    // Catch an unknown output between the edges too
    always @(ones or done) begin
        if (armed && (^{ones, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("counter_reset_tb: UNKNOWN at %t, output change: ones %b done %b", $realtime, ones, done);
        end
    end

    // Pick a release phase after a falling edge, within 20 ps of an edge in every other trial
    function automatic int release_phase(input int trial);
        if (trial % 2 == 0)
            return pick(1, PERIOD - 2);
        else if (pick(0, 1) == 1)
            return pick(1, 20);
        else
            return pick(PERIOD - 20, PERIOD - 2);
    endfunction

    // Cut the counter with reset at a random point and check the outputs through its release
    // Kinds: 0 inside the start synchroniser, 1 inside a window, 2 after a
    // window has closed, 3 a pulse shorter than one clock period inside a window.
    task automatic reset_trial(input int trial);
        int kind;
        int wait_edges;

        kind = trial % 4;

        // Lower a start left high by the trial before, and let its window run out
        if (start) begin
            @(negedge clk);
            #(pick(CHECK + 1, PERIOD - 1));
            start = 1'b0;
        end
        wait (!counting);

        // Raise start at a random phase
        repeat (pick(1, 3)) @(negedge clk);
        #(pick(CHECK + 1, PERIOD - 1));
        start = 1'b1;

        // Wait for the point that this kind of trial cuts
        case (kind)
            0:       wait_edges = pick(1, 2);
            2:       wait_edges = pick(WINDOW + 4, WINDOW + 14);
            default: wait_edges = pick(4, WINDOW + 1);
        endcase
        repeat (wait_edges) @(negedge clk);
        #CHECK;

        // Lower start before reset in half the trials, otherwise hold it through the release
        if (pick(0, 1) == 1)
            start = 1'b0;

        // Assert reset at a random phase before the next falling edge
        if (kind == 3)
            #(pick(1, PERIOD / 2 - CHECK));
        else
            #(pick(1, PERIOD - 2 * CHECK));
        if ((kind == 0 && !counting) || (kind == 2 && !counting && expected_done)
                || ((kind == 1 || kind == 3) && counting))
            hits[kind]++;
        rst_n = 1'b0;
        $display("counter_reset_tb: trial %0d, kind %0d, reset asserted at %t", trial, kind, $realtime);
        #CHECK;
        check("after reset was asserted");

        // Release it at a random phase, before the next falling edge for a short pulse
        if (kind == 3) begin
            #(pick(1, PERIOD / 2 - 3 * CHECK));
        end else begin
            repeat (pick(1, 3)) @(negedge clk);
            #(release_phase(trial));
        end
        rst_n = 1'b1;
        $display("counter_reset_tb: trial %0d, reset released at %t", trial, $realtime);
        #1;
        check("after reset was released");

        // Follow the edges where the synchroniser releases the counter and a held start opens a window
        repeat (pick(6, 9)) @(negedge clk);
        #CHECK;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        $timeformat(-9, 3, " ns", 0);
        $display("counter_reset_tb: seed %0d", seed);

        rst_n           = 1'b1;
        start           = 1'b0;
        armed           = 1'b0;
        failures        = 0;
        unknown_outputs = 0;
        foreach (hits[kind])
            hits[kind] = 0;

        // Assert reset before the first falling edge, then release it at a random phase
        #(pick(CHECK, 5000));
        rst_n = 1'b0;
        armed = 1'b1;
        #CHECK;
        check("after the first reset");
        repeat (pick(1, 3)) @(negedge clk);
        #(pick(CHECK + 1, PERIOD - 1));
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // Cut the counter with reset in every kind of state
        for (int trial = 0; trial < TRIALS; trial++)
            reset_trial(trial);

        // Count one last window to its end
        previous = closed;
        repeat (2) @(negedge clk);
        #(pick(CHECK + 1, PERIOD - 1));
        start = 1'b0;
        repeat (2) @(negedge clk);
        #(pick(CHECK + 1, PERIOD - 1));
        start = 1'b1;
        wait (closed > previous);
        repeat (3) @(negedge clk);
        #(2 * CHECK);
        $display("counter_reset_tb: last window ones %0d done %b, expected %0d", ones, done, low);

        // Check that the resets hit every kind of state
        $display("counter_reset_tb: resets in the synchroniser %0d, in a window %0d, after a window %0d, short %0d",
                 hits[0], hits[1], hits[2], hits[3]);
        foreach (hits[kind]) begin
            if (hits[kind] < TRIALS / 4) begin
                failures++;
                $display("counter_reset_tb: FAIL, only %0d of %0d resets of kind %0d hit their state",
                         hits[kind], TRIALS / 4, kind);
            end
        end

        $display("counter_reset_tb: failures = %0d unknown_outputs = %0d", failures, unknown_outputs);
        $finish;
    end

    // Stop a test that runs away, with no summary
    initial begin
        #200_000_000;
        $display("counter_reset_tb: ERROR, still running at %t", $realtime);
        $finish;
    end

endmodule
