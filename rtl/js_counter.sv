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

    logic       start_seen;
    logic       counting;
    logic [7:0] decisions;

    // Take every decision on the falling edge, where CMP_OUT has settled
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            counting   <= 1'b0;
            decisions  <= '0;
            ones       <= '0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;

            // Open a window on a rising start, the decisions after this edge count
            if (start && !start_seen) begin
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
