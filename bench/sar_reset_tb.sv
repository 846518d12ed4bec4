// ----------------------------------------------------------------------------
// sar_reset_tb.sv    unknown output bits after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_reset_tb;

    // edges from a release to past READY
    localparam int SEARCH_EDGES = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_in = 1'bx;
    logic       cmp = 1'bx;
    logic [15:0] out;
    logic [15:0] unknown = '0;

    sar_cosim dut (
        .in  ({clk, rst_n, range_in, cmp}),
        .out (out)
    );

    always #50 clk = ~clk;

    // Marks every output bit that is x or z now.
    task automatic sample();
        for (int i = 0; i < 16; i++)
            if (out[i] === 1'bx || out[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    // Samples after every edge through the wait and the search, with the
    // decision alternating so that every DAC bit of both sides is written.
    task automatic follow_search();
        repeat (SEARCH_EDGES) begin
            @(posedge clk);
            #1 sample();
            cmp = ~cmp;
        end
    endtask

    // Asserts reset away from the edges, then releases it the given time
    // before (negative: after) a rising edge.
    task automatic release_near_edge(input realtime before_edge);
        @(negedge clk);
        #13 rst_n = 1'b0;
        #1 sample();
        repeat (3) @(posedge clk);
        if (before_edge > 0) begin
            #(100 - before_edge);
        end else begin
            #(-before_edge);
        end
        rst_n = 1'b1;
        follow_search();
    endtask

    initial begin
        int count;

        // clock running, inputs unknown, reset asserted from time zero
        repeat (4) @(posedge clk);
        #1 sample();

        // release with known inputs, then through the search
        @(negedge clk);
        range_in = 1'b0;
        cmp      = 1'b0;
        #20 rst_n = 1'b1;
        follow_search();

        // releases 10 ps either side of a rising edge
        range_in = 1'b1;
        release_near_edge(0.01);
        release_near_edge(-0.01);

        count = 0;
        for (int i = 0; i < 16; i++)
            count += unknown[i];
        $display("unknown_bits = %b", unknown);
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
