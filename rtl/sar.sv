// ----------------------------------------------------------------------------
// sar.sv    6-bit successive-approximation offset calibration
// ----------------------------------------------------------------------------
module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_in,
    input  logic       cmp,
    output logic [5:0] dac,
    output logic [5:0] dac_n,
    output logic       ready,
    output logic       calsat,
    output logic       range_sel,
    output logic       strobe_en
);

    localparam logic [4:0] RESET_WAIT = 5'd16;
    localparam logic [4:0] RANGE_WAIT = 5'd2;
    localparam logic [5:0] MIDSCALE   = 6'b100000;
    localparam logic [5:0] LOWEST     = 6'b000000;
    localparam logic [5:0] HIGHEST    = 6'b111111;

    logic [1:0] reset_stages;
    logic       rst_n_sync;
    logic       range_meta;
    logic       range_sync;
    logic       booting;
    logic [4:0] wait_count;
    logic [2:0] bit_index;
    logic       range_change;
    logic [5:0] decided;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // RST_N is asserted at once and released through two flops, so the wait
    // counter and the search always leave reset in the same cycle. The
    // 16-cycle wait counts from that release. With the pin released between
    // two edges, the first decision falls on the 19th edge after it and
    // READY rises on the 24th.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign rst_n_sync = reset_stages[1];

    // ------------------------------------------------------------------------
    // RANGE synchroniser
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else begin
            range_meta <= range_in;
            range_sync <= range_meta;
        end
    end

    // A change seen during the post-reset wait only moves range_sel. The
    // search still starts 16 cycles after reset, because the synchroniser
    // leaves reset at 0 and would otherwise report a change when RANGE is
    // held high through reset.
    assign range_change = (range_sync != range_sel) && !booting;

    // ------------------------------------------------------------------------
    // Decision and next trial
    // ------------------------------------------------------------------------
    always_comb begin
        decided = dac;
        decided[bit_index] = cmp;
        if (bit_index != 3'd0)
            decided[bit_index - 3'd1] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // The INN side of the DAC runs one code below the INP side while a bit is
    // tried, so every trial level sits half a step under the code's own
    // level and the search rounds. Both sides take the result at the end.
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            dac        <= MIDSCALE;
            dac_n      <= MIDSCALE;
            ready      <= 1'b0;
            calsat     <= 1'b0;
            range_sel  <= 1'b0;
            strobe_en  <= 1'b0;
            booting    <= 1'b1;
            wait_count <= RESET_WAIT;
            bit_index  <= 3'd5;
        end else begin
            range_sel <= range_sync;

            if (range_change) begin
                dac        <= MIDSCALE;
                dac_n      <= MIDSCALE;
                ready      <= 1'b0;
                calsat     <= 1'b0;
                strobe_en  <= 1'b0;
                wait_count <= RANGE_WAIT;
                bit_index  <= 3'd5;
            end else if (wait_count != 5'd0) begin
                wait_count <= wait_count - 5'd1;
                if (wait_count == 5'd1) begin
                    booting   <= 1'b0;
                    strobe_en <= 1'b1;
                    dac_n     <= MIDSCALE - 6'd1;
                end
            end else if (strobe_en) begin
                dac <= decided;
                if (bit_index != 3'd0) begin
                    dac_n     <= decided - 6'd1;
                    bit_index <= bit_index - 3'd1;
                end else begin
                    dac_n     <= decided;
                    ready     <= 1'b1;
                    calsat    <= (decided == LOWEST) || (decided == HIGHEST);
                    strobe_en <= 1'b0;
                end
            end
        end
    end

endmodule
