// ----------------------------------------------------------------------------
// sar_cosim.sv    one-vector wrapper of sar for d_cosim
// ----------------------------------------------------------------------------
// vlnggen orders the ports of the top module itself, so the wrapper keeps
// exactly one input vector and one output vector.
module sar_cosim (
    input  logic [3:0]  in,
    output logic [15:0] out
);

    sar core (
        .clk       (in[3]),
        .rst_n     (in[2]),
        .range_in  (in[1]),
        .cmp       (in[0]),
        .dac       (out[15:10]),
        .dac_n     (out[9:4]),
        .ready     (out[3]),
        .calsat    (out[2]),
        .range_sel (out[1]),
        .strobe_en (out[0])
    );

endmodule
