# Comparator input pair and offset

The input pair is NMOS. At the cold corner (ss, 1.14 V, -40 C) the output common mode is 0.57 V, which leaves a PMOS pair of W/L near 50 about 0.52 V of source-gate voltage against a threshold near 0.5 V. On-resistance sweeps at that corner put an NMOS pair at 0.5 um near 0.18 V of overdrive at the same point, and the comparator decides in about 1 ns at the cold corner with 1 mV of input.

The first pair had 12.5 um2 a device (W = 25 um, L = 0.5 um). Over 16 mismatch samples at the cold corner its offset spread was 2.45 mV rms, against a limit of 3 mV rms, so the margin was too small for a 16-sample estimate. Enlarging the latch devices (L from 0.2 um to 0.5 um) changed it only to 2.41 mV rms, which showed that the input pair dominates. The pair is now 24.5 um2 a device (W = 35 um, L = 0.7 um, W/L 50), and the spread over the same samples is 1.8 mV rms. The price is about twice the gate capacitance on each OTA output during evaluation.
