// Long hold through the sampler model

`timescale 1ps / 1fs

// Take the model's parameters from the command line, as .NAME(value) pairs
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS .STEP(1e-12)
`endif

module js_model_droop_tb #(
    parameter int STROBES = 5,
    parameter int HOLD_NS = 10002
);

    // Strobes at 100 MHz, times in ps
    localparam int PERIOD = 10000;
    localparam int HIGH   = 1000;
    localparam int ROW    = 1000;

    real  vrail;
    real  vtest;
    real  vref;
    real  hold;
    real  hold_out;
    logic test_sel;
    logic strobe;
    logic cmp_clk;
    logic cmp_out;
    integer file;

    js_sampler_model #(`MODEL_PARAMETERS) model (.*);

    // Strobe a quiet rail, then hold the last sample
    initial begin
        vrail = 1.8;
        vtest = 0.9;
        vref = 0.42;
        test_sel = 1'b0;
        cmp_clk = 1'b0;
        strobe = 1'b1;
        repeat (STROBES - 1) begin
            #(HIGH) strobe = 1'b0;
            #(PERIOD - HIGH) strobe = 1'b1;
        end
        #(HIGH) strobe = 1'b0;
        $display("droop: last strobe fall at %0d ps", $time);
    end

    // Write the record on a 1 ns grid, half a step after the model's own steps
    initial begin
        int rows;
        rows = ((STROBES - 1) * PERIOD + HIGH) / ROW + HOLD_NS + 1;
        file = $fopen("droop.dat", "w");
        #0.5;
        for (int k = 0; k < rows; k++) begin
            $fdisplay(file, "%.6e %0d %.9e %.9e", k * ROW * 1e-12, strobe, hold, hold_out);
            if (k % 2000 == 0)
                $display("droop: %0d ns written", k);
            #(ROW);
        end
        $fclose(file);
        $display("droop: record done, %0d rows", rows);
        $finish;
    end

endmodule
