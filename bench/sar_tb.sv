// ----------------------------------------------------------------------------
// sar_tb.sv    directed self-checking testbench of the SAR
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_tb;

    localparam int RESET_SYNC = 2;
    localparam int RESET_WAIT = 16;
    localparam int RANGE_WAIT = 2;
    localparam int BITS       = 6;
    localparam int SYNC_EDGES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_in = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] dac;
    logic       ready;
    logic       range_sel;
    logic       strobe_en;
    logic [8:0] wrapped;

    int failures = 0;
    int checks = 0;
    int edge_count = 0;

    // Target in hundredths of a DAC step, so that fractional residuals can be
    // placed on either side of a code.
    int target_centi = 3750;
    int targets[10] = '{50, 1, 6399, 6350, 3201, 3199, 3701, 3799, 2150, 4299};

    sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .range_in  (range_in),
        .cmp       (cmp),
        .dac       (dac),
        .ready     (ready),
        .range_sel (range_sel),
        .strobe_en (strobe_en)
    );

    sar_cosim wrapper (
        .in  ({clk, rst_n, range_in, cmp}),
        .out (wrapped)
    );

    always #50 clk = ~clk;

    // ------------------------------------------------------------------------
    // Behavioural DAC and comparator
    // ------------------------------------------------------------------------
    // The output is positive while the code has not yet reached the target.
    // The decision is latched on the clock fall, as the strobe does.
    always @(negedge clk) cmp <= (target_centi > 100 * int'(dac));

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t, edge %0d: %s (dac=%b ready=%b range_sel=%b strobe_en=%b)",
                     $time, edge_count, message, dac, ready, range_sel, strobe_en);
        end
    endtask

    task automatic step();
        @(posedge clk);
        #1;
        edge_count++;
        check(wrapped === {dac, ready, range_sel, strobe_en}, "wrapper bit order");
    endtask

    // Reset is applied and released away from the clock edges. The edge
    // count starts at the release at the pin, which the logic sees two edges
    // later through its reset synchroniser, so a calibration after reset
    // waits RESET_SYNC + RESET_WAIT edges.
    task automatic apply_reset(input logic range_value);
        @(negedge clk);
        #13 rst_n = 1'b0;
        range_in = range_value;
        #1;
        check(dac === 6'b100000 && ready === 1'b0 && range_sel === 1'b0 && strobe_en === 1'b0,
              "reset values");
        repeat (3) @(posedge clk);
        @(negedge clk);
        #20 rst_n = 1'b1;
        edge_count = 0;
    endtask

    // Runs from the edge that starts a calibration (edge count zero) to a few
    // edges past READY, checking strobe_en and READY at every edge.
    task automatic expect_calibration(input int wait_edges, input int target, input string label);
        int expected_code;
        int start;
        expected_code = target / 100;
        start = edge_count;
        for (int k = 1; k <= wait_edges + BITS + 4; k++) begin
            step();
            check(strobe_en === (k >= wait_edges && k < wait_edges + BITS),
                  $sformatf("%s: strobe_en at edge %0d", label, k));
            check(ready === (k >= wait_edges + BITS),
                  $sformatf("%s: READY at edge %0d", label, k));
            if (k < wait_edges)
                check(dac === 6'b100000, $sformatf("%s: code held during the wait", label));
            if (k >= wait_edges + BITS)
                check(int'(dac) == expected_code,
                      $sformatf("%s: result %0d, expected %0d", label, dac, expected_code));
        end
        check(target - 100 * int'(dac) >= 0 && target - 100 * int'(dac) < 100,
              $sformatf("%s: residual within one step below the target", label));
    endtask

    // A RANGE change reaches the stored range on the third edge, which is
    // where the new calibration starts.
    task automatic change_range(input logic range_value, input string label);
        @(negedge clk);
        #7 range_in = range_value;
        for (int k = 1; k <= SYNC_EDGES; k++) begin
            step();
            if (k < SYNC_EDGES)
                check(range_sel === ~range_value, $sformatf("%s: range_sel early", label));
        end
        check(range_sel === range_value, $sformatf("%s: range_sel follows RANGE", label));
        check(ready === 1'b0, $sformatf("%s: READY dropped", label));
        check(strobe_en === 1'b0, $sformatf("%s: strobe_en low in the wait", label));
        check(dac === 6'b100000, $sformatf("%s: code back to midscale", label));
        edge_count = 0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 2, " ns", 0);

        // search results after a reset
        foreach (targets[i]) begin
            target_centi = targets[i];
            apply_reset(1'b0);
            expect_calibration(RESET_SYNC + RESET_WAIT, target_centi,
                               $sformatf("target %0d/100", targets[i]));
        end

        // range change after READY
        target_centi = 1210;
        change_range(1'b1, "change after READY");
        expect_calibration(RANGE_WAIT, target_centi, "calibration after a range change");
        check(range_sel === 1'b1, "range_sel after the new calibration");
        target_centi = 5522;
        change_range(1'b0, "change back after READY");
        expect_calibration(RANGE_WAIT, target_centi, "calibration after a second range change");

        // range change during a search
        target_centi = 2733;
        apply_reset(1'b0);
        repeat (RESET_SYNC + RESET_WAIT + 2) begin
            step();
            check(ready === 1'b0, "READY low before the search ends");
        end
        change_range(1'b1, "change during a search");
        expect_calibration(RANGE_WAIT, target_centi, "calibration after a change during a search");

        // RANGE held high through reset
        target_centi = 4444;
        apply_reset(1'b1);
        expect_calibration(RESET_SYNC + RESET_WAIT, target_centi, "RANGE high through reset");
        check(range_sel === 1'b1, "range_sel high after reset with RANGE high");

        // RANGE change one cycle after reset
        target_centi = 1717;
        apply_reset(1'b0);
        fork
            begin
                @(posedge clk);
                @(negedge clk);
                range_in = 1'b1;
            end
            expect_calibration(RESET_SYNC + RESET_WAIT, target_centi,
                               "RANGE change one cycle after reset");
        join
        check(range_sel === 1'b1, "range_sel after a change in the wait");

        // RANGE changes late in the post-reset wait
        target_centi = 999;
        apply_reset(1'b1);
        fork
            begin
                repeat (RESET_SYNC + 9) @(posedge clk);
                @(negedge clk);
                range_in = 1'b0;
            end
            expect_calibration(RESET_SYNC + RESET_WAIT, target_centi, "RANGE change in the wait");
        join

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL: timeout");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
