// ----------------------------------------------------------------------------
// ramp_tb.sv    model outputs for a list of points
// ----------------------------------------------------------------------------
// Reads "range code dc_pf" lines from points.txt and prints the model's
// output at the strobe for each. The parameters come from model_params.svh,
// which the model bench writes for the corner being judged.
`timescale 1ns / 1ps

module ramp_tb;

    logic       phase2 = 1'b0;
    logic       range_sel = 1'b0;
    logic [5:0] dac = 6'd32;
    real        dc_pf = 0.0;
    real        vout_v;
    logic       cmp;

    frontend_model #(
        `include "model_params.svh"
    ) dut (
        .phase2    (phase2),
        .range_sel (range_sel),
        .dac       (dac),
        .dac_n     (dac),
        .dc_pf     (dc_pf),
        .vout_v    (vout_v),
        .cmp       (cmp)
    );

    initial begin
        int file, count, point, rng, code;
        real imbalance;

        file = $fopen("points.txt", "r");
        if (file == 0) begin
            $display("error: no points.txt");
            $finish;
        end

        point = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %f\n", rng, code, imbalance);
            if (count != 3) begin
                $display("error: unreadable point %0d", point);
                $finish;
            end
            range_sel = rng[0];
            dac       = code[5:0];
            dc_pf     = imbalance;
            #50 phase2 = 1'b1;
            #50 phase2 = 1'b0;
            #1 $display("point %0d vout_v = %.9f", point, vout_v);
            point++;
        end
        $fclose(file);
        $display("points = %0d", point);
        $finish;
    end

endmodule
