// ----------------------------------------------------------------------------
// sar_reset_tb.sv    unknown output bits after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_in = 1'bx;
    logic       cmp = 1'bx;
    logic [8:0] out;
    logic [8:0] unknown = '0;

    sar_cosim dut (
        .in  ({clk, rst_n, range_in, cmp}),
        .out (out)
    );

    always #50 clk = ~clk;

    // Marks every output bit that is x or z now.
    task automatic sample();
        for (int i = 0; i < 9; i++)
            if (out[i] === 1'bx || out[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    initial begin
        int count;

        // clock running, inputs unknown, reset asserted from time zero
        repeat (4) @(posedge clk);
        #1 sample();

        // release with known inputs, then a few edges into the wait
        @(negedge clk);
        range_in = 1'b0;
        cmp      = 1'b0;
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 sample();

        count = 0;
        for (int i = 0; i < 9; i++)
            count += unknown[i];
        $display("unknown_bits = %b", unknown);
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
