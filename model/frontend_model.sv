// ----------------------------------------------------------------------------
// frontend_model.sv    real-number model of the Bobrec front end
// ----------------------------------------------------------------------------
// One conversion a cycle. The charge is formed at the start of phi2, the
// output is taken when phi2 ends (the strobe) and the comparator decides on
// it. The defaults are the design's values at the typical corner; the model
// bench replaces them with figures fitted at the corner being judged.
//
// Left out: noise, the swing dependence of the output common mode, the charge that a sample leaves for the next one, slew
// limiting, capacitor voltage coefficients, the comparator's decision time
// and its hysteresis.
module frontend_model #(
    // excitation and capacitors
    parameter real VEXC_V      = 0.6,     // rotor and reference step
    parameter real CF0_PF      = 0.75,    // feedback, 0.5 pF range
    parameter real CF1_PF      = 3.0,     // feedback, 2 pF range
    parameter real CU_FF       = 4.71,    // DAC unit
    parameter real CSUM_PF     = 4.6,     // summing node without Cf

    // amplifier
    parameter real GAIN_VV     = 3500.0,  // open-loop DC gain
    parameter real SWING_V     = 10.0,    // output v = SWING_V tanh(GAIN_VV vin / SWING_V)
    parameter real TSAMPLE_NS  = 49.0,    // phi2 start to strobe
    parameter real TAU0_NS     = 5.0,     // main settling constant, 0.5 pF range
    parameter real TAIL0       = 0.0,     // tail share of the step, 0.5 pF range
    parameter real TAIL0_NS    = 20.0,    // tail constant, 0.5 pF range
    parameter real TAU1_NS     = 4.0,
    parameter real TAIL1       = 0.0,
    parameter real TAIL1_NS    = 20.0,

    // summing nodes' common mode, phi2 against phi1
    parameter real VCM0_MV     = 0.0,     // 0.5 pF range
    parameter real VCM1_MV     = 0.0,     // 2 pF range

    // offsets
    parameter real VOS_AMP_MV  = 0.0,     // amplifier, input referred
    parameter real QINJ_FC     = 0.0,     // differential charge injection
    parameter real VOS_CMP_MV  = 0.0      // comparator, at its inputs
) (
    input  logic       phase2,     // high in the amplification phase
    input  logic       range_sel,  // 1 for the 2 pF range
    input  logic [5:0] dac,        // INP side of the DAC
    input  logic [5:0] dac_n,      // INN side
    input  real        dc_pf,      // sensor imbalance, Cp - Cn
    output real        vout_v,     // differential output at the strobe
    output logic       cmp
);

    // ------------------------------------------------------------------------
    // DAC
    // ------------------------------------------------------------------------
    // Each side's code D stands for sum((2 b_k - 1) 2^k) units, so 2 D - 63,
    // and equal codes on both sides give 2 (2 D - 63).
    function automatic real dac_pf(input logic [5:0] code_p, input logic [5:0] code_n);
        return (2.0 * real'(code_p) + 2.0 * real'(code_n) - 126.0) * CU_FF * 1.0e-3;
    endfunction

    // ------------------------------------------------------------------------
    // Closed loop
    // ------------------------------------------------------------------------
    function automatic real feedback_pf(input logic rng);
        return rng ? CF1_PF : CF0_PF;
    endfunction

    function automatic real beta(input logic rng);
        return feedback_pf(rng) / (feedback_pf(rng) + CSUM_PF);
    endfunction

    // share of the final value still missing at time t
    function automatic real unsettled(input logic rng, input real t_ns);
        real tau, tail, tail_ns;
        tau     = rng ? TAU1_NS  : TAU0_NS;
        tail    = rng ? TAIL1    : TAIL0;
        tail_ns = rng ? TAIL1_NS : TAIL0_NS;
        return (1.0 - tail) * $exp(-t_ns / tau) + tail * $exp(-t_ns / tail_ns);
    endfunction

    // ------------------------------------------------------------------------
    // One cycle
    // ------------------------------------------------------------------------
    // differential input that holds the output at v
    function automatic real amplifier_input(input real v);
        real x;
        x = v / SWING_V;
        return 0.5 * SWING_V / GAIN_VV * $ln((1.0 + x) / (1.0 - x));
    endfunction

    // Charge in pC from pF and V, output in V. The sensor sees the rotor's
    // step less the summing nodes' common-mode shift; the DAC's two sides have
    // equal capacitance whatever their codes, so the shift takes no
    // differential charge from them. The output
    // falls short of charge over Cf by the amplifier's input over beta.
    function automatic real sample(input logic rng, input logic [5:0] code_p,
                                   input logic [5:0] code_n, input real imbalance_pf);
        real shift_v, charge_pc, target, offset, final_value, low, high, middle;
        shift_v   = (rng ? VCM1_MV : VCM0_MV) * 1.0e-3;
        charge_pc = (VEXC_V - shift_v) * imbalance_pf - VEXC_V * dac_pf(code_p, code_n);
        offset    = VOS_AMP_MV * 1.0e-3 / beta(rng) + QINJ_FC * 1.0e-3 / feedback_pf(rng);
        target    = charge_pc / feedback_pf(rng) + offset;

        // v + vin(v) / beta = target, by bisection inside the swing
        low  = -SWING_V * (1.0 - 1.0e-12);
        high =  SWING_V * (1.0 - 1.0e-12);
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (middle + amplifier_input(middle) / beta(rng) > target)
                high = middle;
            else
                low = middle;
        end
        final_value = 0.5 * (low + high);
        return final_value * (1.0 - unsettled(rng, TSAMPLE_NS));
    endfunction

    initial begin
        vout_v = 0.0;
        cmp    = 1'b0;
    end

    always @(negedge phase2) begin
        vout_v = sample(range_sel, dac, dac_n, dc_pf);
        cmp    = (vout_v + VOS_CMP_MV * 1.0e-3) > 0.0;
    end

endmodule
