// Expected counter outputs

`timescale 1ps / 1fs

module js_counter_reference #(
    parameter int WINDOW = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic decision,
    input  logic ambiguous,
    output int   low,
    output int   high,
    output logic done,
    output logic counting,
    output int   taken,
    output int   closed
);

    // The counter ignores the first two falling edges after rst_n rises, and
    // a window opens two edges after the first active edge that sees start
    // high after low.
    int released;
    logic [3:0] history;

    initial closed = 0;

    // Clear everything when reset is asserted
    always @(negedge rst_n) begin
        released = 0;
        history  = '0;
        low      = 0;
        high     = 0;
        done     = 1'b0;
        counting = 1'b0;
        taken    = 0;
    end

    // Follow the counter on each falling edge
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            released = released + 1;
            if (released > 2)
                history = {history[2:0], start};

            if (history[3:2] == 2'b01) begin
                low      = 0;
                high     = 0;
                done     = 1'b0;
                counting = 1'b1;
                taken    = 0;
            end else if (counting) begin
                taken = taken + 1;
                low   = low + (decision && !ambiguous);
                high  = high + (decision || ambiguous);
                if (taken == WINDOW) begin
                    counting = 1'b0;
                    done     = 1'b1;
                    closed   = closed + 1;
                end
            end
        end
    end

endmodule
