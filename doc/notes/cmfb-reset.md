# CMFB accuracy, reset recovery and settling tail

The figures of this note come from runs on the circuits of commit f88e3db, with which it was written. The output common-mode loop has changed since (double sampling in 611236b, a control current referenced to VSS in 231f20a) and the core is drawn; the present start-up figures are in the README's results and its design benches.

## 1 Design

The switched-capacitor CMFB holds two 0.1 pF sense capacitors from the outputs to the control node VCMFB, and two 0.2 pF refresh capacitors that are charged to VCMO and VBCM in phi1 and placed in parallel with the sense capacitors in phi2. The refresh capacitors share one top plate node. In steady state every capacitor holds VCMO - VBCM, so the output common mode settles to VCMO + (V_need - VBCM) plus the offset that switch charge injection leaves, where V_need is the control voltage the amplifier really needs. While RST is high the control node is held at VBCM and the outputs are free.

## 2 Output common-mode error

The whole-circuit start-up runs showed the output common mode 38 mV to 57 mV above VCMO when READY rose, and the slow corner failed its 50 mV row. Two causes added up.

The old VBCM replica copied only M9 and M7 and fed them the ideal share of IREF. The real folding nodes sit about 0.1 V below the diodes of the 1:3 mirrors, so at 0.3 um the output units sink less than three times the diode current, and M5 carries 165 uA at the typical corner against the 194 uA the replica assumed. That put V_need about 18 mV above VBCM in the operating point of the ota_ac testbench.

The rest came from charge injection. The refresh turns any charge that its switches leave on the control node each cycle into an offset of q / Cr at the output. With the original network (0.2 pF sense and 0.1 pF refresh capacitors, 2 um switches) the cmreset testbench gave 47 mV at the typical corner, against the 18 mV of the operating point. With the new replica and 0.2 pF refresh capacitors it gave 12.3 mV. Halving every switch width lowered that to 5.5 mV, while shortening the phi2 switches to 0.5 um at 2 um width raised it to 14.8 mV, so the injection grows with width and not with channel area.

The fix has three parts. VBCM now comes from a replica of one amplifier half at one eighth of its width: tail, both input halves at VCMI, the 1:3 mirror and a quarter-size copy of the booster, which holds the replica folding node where the amplifier holds its own. The drain of the M5 and M7 replicas is tied to the gate of the M9 replica. In the operating point with the outputs at VCMO, V_need - VBCM is now -0.7 mV to -1.5 mV at every corner. The refresh capacitors were raised to 0.2 pF with 0.1 pF sense capacitors, which keeps 0.3 pF on each output. The two refresh capacitors share one top plate node (section 4), so only one 1 um by 1 um switch a phase touches the control node side, and the error at the typical corner is 3.9 mV.

## 3 Recovery after reset

After reset release the output common mode fell from 1.04 V to within 5 mV of its final value only after about 11 cycles. The refresh takes out the fraction Cr / (Cs + Cr) of the error each cycle, which was a third with 0.1 pF refresh and 0.2 pF sense capacitors, and the outputs leave reset far from VCMO because the control node is held at a fixed voltage while the common-mode gain is high. With the capacitors swapped the error falls to about a third each cycle. At the typical corner the outputs leave reset 122 mV below VCMO, and the error against the final value at the end of cycles 1 to 5 is -126 mV, -43 mV, -14 mV, -3.5 mV and -0.4 mV. The reset hold of the control node on VBCM stays, so the amplifier still starts biased after a supply ramp.

## 4 Settling tail

The whole-circuit settle runs showed a creep of about 0.2 % after the main settling in both ranges. The output common mode was still 45 mV from its final value at the step, 6 cycles after reset, and each refresh moved it within the amplification phase. With the faster convergence of section 3 it is within 0.4 mV at the step.

The larger refresh capacitors then added a tail of their own. At 0.2 pF behind two 1 um switches per side, the differential output charged them through about 22 kohm at the typical corner, and that 4.4 ns branch on each output slowed the 0.5 pF range to 31 ns. Shortening and widening the phi2 switches fixed the settling but raised the injection offset. Moving the refresh into phi1, where the outputs are shorted, left the 2 pF range with an 80 ns tail, because the weaker common-mode loop in phi2 recovered only slowly from the 65 mV common-mode dip of the full-scale step.

The top plates of the two refresh capacitors are therefore joined. The differential current then passes the two bottom switches only, which are 4 um wide at 0.5 um (about 3 kohm at VCMO at the cold corner), while the top switches carry common-mode charge alone and stay at 1 um by 1 um. Widening the top switches to 2 um made the 2 pF range at the slow corner slower (45.8 ns against 35.5 ns).

## 5 Results

The cmreset testbench runs ota_core, bias, the feedback network, excitation, the DAC at its reset code, comparator and clock generator from an operating point, with 150 ns of reset. It samples the output common mode 48 ns into phi2 of cycles 6, 16 and 28 after release. The table gives its figures, as the magnitude of the error against VCMO.

| corner | cycle 6 (mV) | cycle 16 (mV) | final (mV) | cycle 6 against final (mV) |
|---|---|---|---|---|
| typical | 4.2 | 3.8 | 3.9 | 0.33 |
| slow | 2.4 | 2.0 | 2.1 | 0.32 |
| cold | 1.4 | 1.1 | 1.2 | 0.27 |
| fast | 6.5 | 6.3 | 6.4 | 0.12 |

The whole-circuit settle testbench gave the following settling times to 0.1 %, against 40 ns and the 25 ns stretch.

| corner | range0_ns | range1_ns |
|---|---|---|
| typical | 20.4 | 22.9 |
| slow | 29.5 | 35.5 |
| cold | 25.1 | 35.6 |
| fast | 16.0 | 19.4 |

The stretch is missed at the slow and cold corners, where the 2 pF range still shows a tail of about 1 mV that decays within 40 ns. The whole-circuit startup testbench at the slow corner gave ready_us = 2.37 and vocm_error_mv = 6.0 (before the fix 56.5), with a first offset of 8.1 mV.
