// ----------------------------------------------------------------------------
// sar_model_tb.sv    self-checking testbench of the SAR around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_model_tb #(
    parameter int  SEED         = 1517,
    parameter int  RANDOM_CASES = 240,
    parameter real VOS_CMP_MV   = 5.0     // lanes 1 and 2 take + and -
);

    localparam int         LANES       = 3;
    localparam int         SYNC_RESET  = 2;
    localparam int         SYNC_RANGE  = 3;
    localparam int         RESET_WAIT  = 16;
    localparam int         RANGE_WAIT  = 2;
    localparam int         BITS        = 6;
    localparam int         NEVER       = 32'h7fff_ffff;
    localparam logic [5:0] MIDSCALE    = 6'b100000;
    localparam real        TOLERANCE   = 0.01;    // of a step, either side of a threshold

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // CLK is high in phi2 and the model decides when it falls. The logic
    // clock rises 12 ns later and stays high through phi1.
    logic clk;
    logic logic_clk;

    initial begin
        clk = 1'b0;
        forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    initial begin
        logic_clk = 1'b0;
        #62;
        forever begin
            logic_clk = 1'b1;
            #38.6 logic_clk = 1'b0;
            #61.4;
        end
    end

    // ------------------------------------------------------------------------
    // Lanes
    // ------------------------------------------------------------------------
    // Every lane has its own SAR, model and imbalance, and all share reset
    // and RANGE. Lane 0 has no comparator offset.
    logic       rst_n;
    logic       range_in;
    real        imbalance_pf [LANES];
    logic       cmp          [LANES];
    logic [5:0] dac          [LANES];
    logic [5:0] dac_n        [LANES];
    logic       ready        [LANES];
    logic       calsat       [LANES];
    logic       range_sel    [LANES];
    logic       strobe_en    [LANES];
    real        vout_v       [LANES];

    function automatic real offset_mv(input int lane);
        return lane == 0 ? 0.0 : (lane == 1 ? VOS_CMP_MV : -VOS_CMP_MV);
    endfunction

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes

        sar dut (
            .clk       (logic_clk),
            .rst_n     (rst_n),
            .range_in  (range_in),
            .cmp       (cmp[lane]),
            .dac       (dac[lane]),
            .dac_n     (dac_n[lane]),
            .ready     (ready[lane]),
            .calsat    (calsat[lane]),
            .range_sel (range_sel[lane]),
            .strobe_en (strobe_en[lane])
        );

        frontend_model #(
            .VOS_CMP_MV (offset_mv(lane))
        ) model (
            .phase2    (clk),
            .range_sel (range_sel[lane]),
            .dac       (dac[lane]),
            .dac_n     (dac_n[lane]),
            .dc_pf     (imbalance_pf[lane]),
            .vout_v    (vout_v[lane]),
            .cmp       (cmp[lane])
        );
    end

    // ------------------------------------------------------------------------
    // Ideal code
    // ------------------------------------------------------------------------
    // The imbalance in DAC steps from the level of code 0, with every offset
    // of the model referred to the imbalance. The model's own design values
    // are read so that the bench follows them.
    function automatic real ideal_level(input real imbalance, input real comparator_mv,
                                        input logic range_value);
        real feedback, summing, unit, offset_pf;
        feedback  = range_value ? lanes[0].model.CF1_PF : lanes[0].model.CF0_PF;
        summing   = lanes[0].model.CSUM_PF;
        unit      = lanes[0].model.CU_FF * 1.0e-3;
        offset_pf = (comparator_mv * feedback
                     + lanes[0].model.VOS_AMP_MV * (feedback + summing)
                     + lanes[0].model.QINJ_FC) * 1.0e-3 / lanes[0].model.VEXC_V;
        return ((imbalance + offset_pf) / (2.0 * unit) + 63.0) / 2.0;
    endfunction

    // The search rounds, so the ideal is the nearest code within the range.
    function automatic int rounded(input real level);
        if (level <= 0.0)
            return 0;
        if (level >= 63.0)
            return 63;
        return int'($floor(level + 0.5));
    endfunction

    // A code is right when it is the ideal, or the ideal of a level moved by
    // the tolerance, so that the model's finite gain and settling may tip a
    // decision that lies right on a threshold.
    function automatic logic code_right(input int code, input real level);
        return code >= rounded(level - TOLERANCE) && code <= rounded(level + TOLERANCE);
    endfunction

    function automatic real span_pf();
        return 2.0 * 63.0 * lanes[0].model.CU_FF * 1.0e-3;
    endfunction

    // ------------------------------------------------------------------------
    // Random numbers
    // ------------------------------------------------------------------------
    int unsigned random_state = SEED;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'(next_random()) / 4294967296.0;
    endfunction

    // ------------------------------------------------------------------------
    // Expected timing
    // ------------------------------------------------------------------------
    // Edges of the logic clock are numbered from the start. The sequence
    // below says when it acts and the monitor holds the SAR to the edges
    // that follow from it.
    int   edge_number = 0;
    logic in_reset    = 1'b1;
    int   ready_edge  = NEVER;    // READY rises on this edge
    int   wait_from   = 0;        // code held at midscale from this edge
    int   boot_end    = NEVER;    // last edge of the post-reset wait
    logic range_level = 1'b0;     // RANGE as the search must see it
    int   pending_seen  [$];      // range changes not seen yet
    int   pending_ready [$];

    int checks       = 0;
    int failures     = 0;
    int rail_results = 0;

    always @(posedge logic_clk) edge_number++;

    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t, edge %0d: %s", $realtime, edge_number, message);
        end
    endtask

    function automatic string lane_state(input int lane);
        return $sformatf("lane %0d dac=%b dac_n=%b ready=%b calsat=%b range_sel=%b strobe_en=%b",
                         lane, dac[lane], dac_n[lane], ready[lane], calsat[lane],
                         range_sel[lane], strobe_en[lane]);
    endfunction

    task automatic check_reset_values(input string label);
        for (int lane = 0; lane < LANES; lane++)
            check(dac[lane] === MIDSCALE && dac_n[lane] === MIDSCALE && ready[lane] === 1'b0
                  && calsat[lane] === 1'b0 && range_sel[lane] === 1'b0
                  && strobe_en[lane] === 1'b0,
                  $sformatf("%s: reset values, %s", label, lane_state(lane)));
    endtask

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------
    // Samples 2 ns after CLK rises, half a cycle after the logic edge. The
    // outputs before the first edge are left out, because Verilator starts
    // every flop at zero and RST_N, low from the start, has no falling edge.
    always @(posedge clk) begin
        #2;
        if (in_reset) begin
            if (edge_number > 0)
                check_reset_values("in reset");
        end else begin
            while (pending_seen.size() > 0 && edge_number >= pending_seen[0]) begin
                wait_from  = pending_seen.pop_front();
                ready_edge = pending_ready.pop_front();
            end
            for (int lane = 0; lane < LANES; lane++) begin
                if (ready[lane] === 1'b1 && edge_number < ready_edge)
                    check(1'b0, $sformatf("READY early, due on edge %0d, %s",
                                          ready_edge, lane_state(lane)));
                else
                    check(ready[lane] === (edge_number >= ready_edge),
                          $sformatf("READY missing, due on edge %0d, %s",
                                    ready_edge, lane_state(lane)));
                check(strobe_en[lane] === (edge_number >= ready_edge - BITS
                                           && edge_number < ready_edge),
                      $sformatf("strobe_en, READY due on edge %0d, %s",
                                ready_edge, lane_state(lane)));
                if (edge_number >= wait_from && edge_number < ready_edge - BITS)
                    check(dac[lane] === MIDSCALE && dac_n[lane] === MIDSCALE,
                          $sformatf("code not at midscale in the wait, %s", lane_state(lane)));
                else if (edge_number >= ready_edge - BITS && edge_number < ready_edge)
                    check(int'(dac_n[lane]) == int'(dac[lane]) - 1,
                          $sformatf("INN side not one code below in the search, %s",
                                    lane_state(lane)));
                else if (edge_number >= ready_edge)
                    check(dac_n[lane] === dac[lane],
                          $sformatf("INN side differs after READY, %s", lane_state(lane)));
                check(calsat[lane] === (ready[lane] === 1'b1
                                        && (dac[lane] == 6'd0 || dac[lane] == 6'd63)),
                      $sformatf("CALSAT against the code, %s", lane_state(lane)));
                if (edge_number == ready_edge) begin
                    real level;
                    level = ideal_level(imbalance_pf[lane], offset_mv(lane), range_level);
                    check(range_sel[lane] === range_level,
                          $sformatf("range_sel against RANGE %b, %s", range_level,
                                    lane_state(lane)));
                    check(code_right(int'(dac[lane]), level),
                          $sformatf("code %0d for %.4f pF and %.1f mV, ideal %0d (%.3f), %s",
                                    dac[lane], imbalance_pf[lane], offset_mv(lane),
                                    rounded(level), level, lane_state(lane)));
                    if (dac[lane] == 6'd0 || dac[lane] == 6'd63)
                        rail_results++;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic new_imbalances();
        for (int lane = 0; lane < LANES; lane++)
            imbalance_pf[lane] = uniform(-span_pf(), span_pf());
    endtask

    // Places each lane's imbalance at the given level in steps from code 0,
    // its own offset included, in the range that the search will run in.
    task automatic place_levels(input real levels [LANES]);
        real unit;
        unit = lanes[0].model.CU_FF * 1.0e-3;
        for (int lane = 0; lane < LANES; lane++)
            imbalance_pf[lane] = 2.0 * unit * (2.0 * levels[lane] - 63.0)
                                 - 2.0 * unit * (2.0 * ideal_level(0.0, offset_mv(lane),
                                                                   range_level) - 63.0);
    endtask

    // Asserts RST_N 20 ns into phi2, away from the logic edge.
    task automatic assert_reset(input string label);
        @(posedge clk);
        #20 rst_n = 1'b0;
        in_reset   = 1'b1;
        ready_edge = NEVER;
        boot_end   = NEVER;
        pending_seen.delete();
        pending_ready.delete();
        #1 check_reset_values(label);
    endtask

    // Releases RST_N the given time after a logic edge, after two edges in
    // reset.
    task automatic release_reset(input realtime after_edge);
        repeat (2) @(posedge logic_clk);
        #(after_edge) rst_n = 1'b1;
        in_reset   = 1'b0;
        wait_from  = edge_number;
        boot_end   = edge_number + SYNC_RESET + RESET_WAIT;
        ready_edge = boot_end + BITS;
    endtask

    // Moves RANGE 7 ns into phi2. A change seen in the post-reset wait only
    // moves range_sel, and any other starts a new search.
    task automatic change_range(input logic level, output int seen);
        @(posedge clk);
        #7 range_in = level;
        range_level = level;
        seen = edge_number + SYNC_RANGE;
        if (seen > boot_end) begin
            pending_seen.push_back(seen);
            pending_ready.push_back(seen + RANGE_WAIT + BITS);
        end
    endtask

    task automatic wait_for_edge(input int target);
        while (edge_number < target)
            @(posedge clk);
        #5;
    endtask

    // Runs to two edges past READY, so that the result has been checked.
    task automatic finish_search();
        do begin
            @(posedge clk);
            #5;
        end while (pending_seen.size() > 0 || edge_number < ready_edge + 2);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int resets = 0;
    int range_changes = 0;

    real rail_levels [6][LANES] = '{
        '{64.5, -1.5, 90.0},
        '{-30.0, 66.0, -0.6},
        '{62.7, 0.3, 62.55},
        '{0.45, 62.9, 0.05},
        '{62.3, 0.7, 62.45},
        '{0.55, 61.8, 1.2}
    };

    initial begin
        int seen;

        $timeformat(-9, 2, " ns", 0);
        rst_n    = 1'b0;
        range_in = 1'b0;
        new_imbalances();

        // first release, away from the edges
        release_reset(20.0);
        finish_search();

        // releases 10 ps either side of a logic edge
        new_imbalances();
        assert_reset("reset before a release 10 ps ahead of an edge");
        release_reset(99.99);
        finish_search();
        new_imbalances();
        assert_reset("reset before a release 10 ps after an edge");
        release_reset(0.01);
        finish_search();

        // RANGE held high through reset
        new_imbalances();
        assert_reset("reset with RANGE high");
        range_in    = 1'b1;
        range_level = 1'b1;
        release_reset(40.0);
        finish_search();

        // range changes in the post-reset wait: early, on its last edge and
        // one edge after it
        new_imbalances();
        assert_reset("reset before a change in the wait");
        release_reset(30.0);
        wait_for_edge(wait_from + 4);
        change_range(1'b0, seen);
        finish_search();
        for (int late = 0; late < 2; late++) begin
            new_imbalances();
            assert_reset("reset before a change at the end of the wait");
            release_reset(30.0);
            wait_for_edge(boot_end - SYNC_RANGE + late - 1);
            change_range(~range_level, seen);
            finish_search();
        end

        // A change of RANGE on the cycle after another is seen on the first
        // edge of the range wait. One made once the first is seen lands
        // after two decisions.
        new_imbalances();
        change_range(~range_level, seen);
        change_range(~range_level, seen);
        finish_search();
        new_imbalances();
        change_range(~range_level, seen);
        wait_for_edge(seen + 1);
        change_range(~range_level, seen);
        finish_search();

        // reset in the search, after three decisions
        new_imbalances();
        change_range(~range_level, seen);
        wait_for_edge(seen + RANGE_WAIT + 3);
        assert_reset("reset in the search");
        new_imbalances();
        release_reset(50.0);
        finish_search();

        // random imbalances, a new search by RANGE or by reset
        for (int trial = 0; trial < RANDOM_CASES; trial++) begin
            new_imbalances();
            if (next_random() % 4 == 0) begin
                realtime after_edge;
                case (next_random() % 4)
                    0:       after_edge = 0.01;
                    1:       after_edge = 99.99;
                    default: after_edge = uniform(0.01, 99.99);
                endcase
                assert_reset("random reset");
                if (next_random() % 2 == 0) begin
                    range_in    = ~range_in;
                    range_level = range_in;
                end
                release_reset(after_edge);
                resets++;
            end else begin
                change_range(~range_level, seen);
                range_changes++;
            end
            finish_search();
        end

        // Ends of the range, each started by a change of RANGE: beyond either
        // end, within half a step of it, and just inside it. A level of 62.5
        // or more rounds to 63, and one under 0.5 to 0.
        foreach (rail_levels[index]) begin
            change_range(~range_level, seen);
            place_levels(rail_levels[index]);
            finish_search();
        end

        $display("random cases = %0d (%0d by reset, %0d by RANGE), lanes = %0d, offset = +-%.1f mV",
                 RANDOM_CASES, resets, range_changes, LANES, VOS_CMP_MV);
        $display("results at either end of the range = %0d", rail_results);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10ms;
        $display("FAIL: timeout");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
