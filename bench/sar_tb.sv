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
    logic [5:0] dac_n;
    logic       ready;
    logic       calsat;
    logic       range_sel;
    logic       strobe_en;
    logic [15:0] wrapped;

    int failures = 0;
    int checks = 0;
    int edge_count = 0;

    // Target in hundredths of a DAC step, so that fractional residuals can be
    // placed on either side of a code and of a half step. The first six lie
    // beyond, on and just inside either end of the range.
    int target_centi = 3750;
    int targets[16] = '{-900, 50, 51, 7000, 6251, 6249,
                        1, 6399, 6350, 3201, 3199, 3701, 3799, 3749, 2150, 4299};

    sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .range_in  (range_in),
        .cmp       (cmp),
        .dac       (dac),
        .dac_n     (dac_n),
        .ready     (ready),
        .calsat    (calsat),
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
    // The two sides each carry half of the level, so a code pair stands for
    // 50 (dac + dac_n) hundredths. The output is positive while that level
    // lies below the target, and the decision is latched on the clock fall,
    // as the strobe does.
    always @(negedge clk) cmp <= (target_centi > 50 * (int'(dac) + int'(dac_n)));

    // The rounded code of a target, as the search must find it.
    function automatic int rounded(input int target);
        for (int code = 63; code > 0; code--)
            if (target > 100 * code - 50)
                return code;
        return 0;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t, edge %0d: %s (dac=%b dac_n=%b ready=%b calsat=%b range_sel=%b strobe_en=%b)",
                     $time, edge_count, message, dac, dac_n, ready, calsat, range_sel, strobe_en);
        end
    endtask

    task automatic step();
        @(posedge clk);
        #1;
        edge_count++;
        check(wrapped === {dac, dac_n, ready, calsat, range_sel, strobe_en}, "wrapper bit order");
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
        check(dac === 6'b100000 && dac_n === 6'b100000 && ready === 1'b0 && calsat === 1'b0
              && range_sel === 1'b0 && strobe_en === 1'b0, "reset values");
        repeat (3) @(posedge clk);
        @(negedge clk);
        #20 rst_n = 1'b1;
        edge_count = 0;
    endtask

    // Runs from the edge that starts a calibration (edge count zero) to a few
    // edges past READY, checking strobe_en and READY at every edge.
    // The INN side runs one code below the INP side while a bit is tried, and
    // equals it otherwise. CALSAT is low until READY and then high only for
    // a result at either end of the range.
    task automatic expect_calibration(input int wait_edges, input int target, input string label);
        int expected_code;
        int residual;
        expected_code = rounded(target);
        for (int k = 1; k <= wait_edges + BITS + 4; k++) begin
            step();
            check(strobe_en === (k >= wait_edges && k < wait_edges + BITS),
                  $sformatf("%s: strobe_en at edge %0d", label, k));
            check(ready === (k >= wait_edges + BITS),
                  $sformatf("%s: READY at edge %0d", label, k));
            check(calsat === (k >= wait_edges + BITS
                              && (expected_code == 0 || expected_code == 63)),
                  $sformatf("%s: CALSAT at edge %0d", label, k));
            if (k < wait_edges)
                check(dac === 6'b100000 && dac_n === 6'b100000,
                      $sformatf("%s: code held during the wait", label));
            else if (k < wait_edges + BITS)
                check(int'(dac_n) == int'(dac) - 1,
                      $sformatf("%s: INN side one code below in the search", label));
            else
                check(int'(dac) == expected_code && dac_n === dac,
                      $sformatf("%s: result %0d, expected %0d", label, dac, expected_code));
        end
        residual = target - 100 * int'(dac);
        if (dac != 6'd0 && dac != 6'd63)
            check(residual > -50 && residual <= 50,
                  $sformatf("%s: residual %0d/100 within half a step", label, residual));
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
        check(dac === 6'b100000 && dac_n === 6'b100000,
              $sformatf("%s: code back to midscale", label));
        check(calsat === 1'b0, $sformatf("%s: CALSAT dropped", label));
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

        // CALSAT set by a range change and dropped by the next one
        target_centi = 6600;
        change_range(1'b1, "change to a target beyond the range");
        expect_calibration(RANGE_WAIT, target_centi, "calibration beyond the range");
        target_centi = 3333;
        change_range(1'b0, "change after a calibration beyond the range");
        expect_calibration(RANGE_WAIT, target_centi, "calibration back inside the range");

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
