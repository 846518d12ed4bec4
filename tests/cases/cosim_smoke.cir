* ----------------------------------------------------------------------------
* cosim_smoke.cir    SAR shared object under d_cosim, behavioural comparator
* ----------------------------------------------------------------------------
.param vdd=1.2

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------
Vclk  clk   0  PULSE(0 {vdd} 62n 0.5n 0.5n 49.5n 100n)
Vrst  rstn  0  PWL(0 0 130n 0 131n {vdd})
Vrng  rng   0  PWL(0 0 3.03u 0 3.031u {vdd})
Vtgt  tgt   0  PWL(0 37.7 3.03u 37.7 3.031u 70)

* ----------------------------------------------------------------------------
* Logic and bridges
* ----------------------------------------------------------------------------
aadc [clk rstn rng cmp] [dclk drst drng dcmp] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adut [dclk drst drng dcmp] [d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0 rdy sat rsel sen] null sar
.model sar d_cosim simulation="./sar_cosim.so"
adac [d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0 rdy sat rsel sen]
+    [a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 ardy asat arsel asen] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* ----------------------------------------------------------------------------
* Comparator, target 37.7 codes, then 70 beyond the range
* ----------------------------------------------------------------------------
* The level is the mean of the two sides' codes.
Bcode code 0 V = (32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}
Bcodn codn 0 V = (32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/{vdd}
Bcmp  cmp  0 V = 0.5*(v(code) + v(codn)) < v(tgt) ? {vdd} : 0

.control
set num_threads=1
tran 1n 4.5u
wrdata smoke.txt v(clk) v(code) v(codn) v(ardy) v(asat) v(arsel) v(asen)
.endc
.end
