// Comparator ones counter

`timescale 1ns / 1ps

module js_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [8:0] ones,
    output logic       done
);

    localparam int unsigned WINDOW = 256;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] start_sync;
    logic       start_level;
    logic       start_seen;
    logic       counting;
    logic [7:0] decisions;

    // Release reset on a falling edge
    // rst_n is asserted at once but released through two flops, so every
    // flop below leaves reset on the same edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise start, which the tester drives with no relation to clk
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[0], start};
    end

    assign start_level = start_sync[1];

    // Take every decision on the falling edge, where CMP_OUT has settled
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_seen <= 1'b0;
            counting   <= 1'b0;
            decisions  <= '0;
            ones       <= '0;
            done       <= 1'b0;
        end else begin
            start_seen <= start_level;

            // Open a window on a rising start, the decisions after this edge count
            if (start_level && !start_seen) begin
                counting  <= 1'b1;
                decisions <= '0;
                ones      <= '0;
                done      <= 1'b0;
            end else if (counting) begin
                ones      <= ones + {8'd0, cmp};
                decisions <= decisions + 8'd1;

                // Close the window on its last decision
                if (decisions == 8'(WINDOW - 1)) begin
                    counting <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

endmodule
