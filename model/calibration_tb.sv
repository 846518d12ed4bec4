// ----------------------------------------------------------------------------
// calibration_tb.sv    SAR calibration at rest around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_tb;

    localparam int EDGE_LIMIT = 40;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // CLK is high in phi2 and the model decides when it falls. The logic
    // clock rises 12 ns later and stays high through phi1.
    logic clk = 1'b0;
    logic logic_clk = 1'b0;

    initial begin
        forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    initial begin
        #62;
        forever begin
            logic_clk = 1'b1;
            #38.6 logic_clk = 1'b0;
            #61.4;
        end
    end

    // ------------------------------------------------------------------------
    // SAR and model
    // ------------------------------------------------------------------------
    logic       rst_n = 1'b0;
    real        imbalance_pf = 0.0;
    real        offset_mv = 0.0;
    logic       cmp;
    logic       model_cmp;
    logic [5:0] dac;
    logic [5:0] dac_n;
    logic       ready;
    logic       range_sel;
    logic       strobe_en;
    real        vout_v;

    sar logic_block (
        .clk       (logic_clk),
        .rst_n     (rst_n),
        .range_in  (1'b0),
        .cmp       (cmp),
        .dac       (dac),
        .dac_n     (dac_n),
        .ready     (ready),
        .calsat    (),
        .range_sel (range_sel),
        .strobe_en (strobe_en)
    );

    frontend_model #(
        `include "model_params.svh"
    ) model (
        .phase2    (clk),
        .range_sel (range_sel),
        .dac       (dac),
        .dac_n     (dac_n),
        .dc_pf     (imbalance_pf),
        .vout_v    (vout_v),
        .cmp       (model_cmp)
    );

    // Each case draws its own comparator offset, which a parameter of the
    // model can't follow, so the decision is taken here from the model's
    // output and the model's own comparator is left unused.
    always @(vout_v, offset_mv)
        cmp = (vout_v + offset_mv * 1.0e-3) > 0.0;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Reads "dc_pf offset_mv" lines from cases.txt. Every case starts from a
    // reset asserted 20 ns into phi2 and released 20 ns after a logic edge,
    // and its output at rest is taken at the first strobe after READY.
    initial begin
        int file, count, index, edges;
        real imbalance, offset;

        file = $fopen("cases.txt", "r");
        if (file == 0) begin
            $display("error: no cases.txt");
            $finish;
        end

        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", imbalance, offset);
            if (count != 2) begin
                $display("error: unreadable case %0d", index);
                $finish;
            end

            @(posedge clk);
            #20 rst_n = 1'b0;
            imbalance_pf = imbalance;
            offset_mv    = offset;
            repeat (2) @(posedge logic_clk);
            #20 rst_n = 1'b1;

            edges = 0;
            while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
                @(posedge logic_clk);
                #1 edges++;
            end
            if (ready !== 1'b1) begin
                $display("case %0d no_ready", index);
            end else begin
                @(negedge clk);
                #1 $display("case %0d code %0d edges %0d vout_v = %.9f",
                            index, dac, edges, vout_v);
            end
            index++;
        end
        $fclose(file);
        $display("cases = %0d", index);
        $finish;
    end

endmodule
